Design review
=============

The plan of the synthesizer was reviewed before any block was designed, by
working concrete cases through it: headroom, range, stability and start-up at
the worst corner, the logic's sequences, and the CPU time of the longest run.
A second reading of the plan added cases a to f, and a review of the first
loop added cases 10 to 21, and a review of the logic, the model and the
three-corner benches added cases 22 to 27, and a review of the plan for noise,
spurs and the flow added cases 28 to 32. Each fault below held for the plan as it was
written, and the plan was changed to remove it. Cases 33 and 34 were found on the
built design and are kept here in the same form. No limit of the specification
was eased.

The last column names the test or run that covers each fault. Where that test
belongs to a part that is not built yet, it says so, and the part stands in
``signoff/pending`` under its own key.

.. list-table::
   :header-rows: 1
   :widths: 4 40 9 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The filter zero follows R1·C1, which the corners scale by x0.64 (ff)
       and x1.44 (ss) while the bias holds Icp·R1 constant. Peaking reaches
       1.85 dB at ff against 1.5 dB, and a 50 MHz relock takes 1.2 us at ss
       against 1 us. No fixed filter meets both.
     - serious
     - C1, C2 and C3 are banks under one 3-bit ``ctrim`` (x0.65 to x1.6),
       set by an RC calibration to within 7%.
     - Rows ``bandwidth``, ``peaking`` and ``relock`` at tt, ss and ff
       (model bench, met in the CI run); logic bench cases at each end of
       the trim; the planted fault ``fault_circuit_model`` (a C2 bank value
       one digit off), which the ``peaking`` row catches; the crossings with
       passives against transistors (not run yet).
   * - 2
     - A binary band bank has its largest relative step at the top pair. With
       300 MHz of tuning a band over 3.4 to 6.5 GHz, the top pair overlaps
       12 to 24% at tt and 5% at ss, against 20%.
     - serious
     - Every band tunes at least 9% of its frequency and no code step exceeds
       6% at tt, so 20% holds with the bank 20% high.
     - Row ``band_overlap`` of the ``vco`` bench at every corner, and
       ``band_overlap_hot`` and ``band_overlap_cold`` at the crossings.
   * - 3
     - The ring current came from a resistor reference, so at ff (resistors
       x0.8) the lowest band sits at 4.66 GHz and 4.0 GHz is out of reach.
     - serious
     - ``nring`` comes from a reference with no resistor, and the bank spans
       about 3.3 to 6.6 GHz at tt.
     - Rows ``osc_low`` and ``osc_high`` of the ``vco`` bench at every
       corner, and ``osc_low_hot`` to ``osc_high_cold`` at the crossings.
   * - 4
     - The band search never measures band 0: four binary steps from band 8
       visit 8, 4, 2 and 1, so a target that only band 0 reaches (5.0 GHz at
       ss) ends in ``cal_fail``.
     - serious
     - After the four steps, the unmeasured neighbour of the last pair is
       counted too, band 0 and band 15 included.
     - Logic bench cases ``band_0_only`` and ``band_15_only``, and the
       planted fault ``fault_logic`` that drops the neighbour step.
   * - 5
     - A windowed lock detector misses small frequency errors. An oscillator
       10 MHz short reads 0 or 1 count in 256 cycles, so ``lock`` stays high
       while a cycle slips every 1.8 us.
     - serious
     - A running count of divider minus reference edges, kept from loop
       closure and Gray-coded across the domains. Lock holds it within ±1
       for four windows, and ``lol`` rises when it moves by more than 2.
     - Logic bench cases with the oscillator pinned 10 MHz short, from cold
       start and after lock.
   * - 6
     - A 300-cycle lock run on transistors fails its own row and budget. The
       modulator moves 32-cycle means by 3 to 7 ps rms against 2 ps, and 300
       cycles at 1 to 4 ps a step take 30 to 90 minutes or more.
     - serious
     - Two runs: a 300-cycle settling run with a behavioural oscillator and
       divider, whose drift is taken with the quantization phase added back,
       and ten transistor cycles with a 30 ps phase step.
     - Rows ``lock_typical``, ``lock``, ``lock_start``, ``cycle_count``,
       ``correction`` and ``power_analog`` of the ``loop`` bench, and
       ``model_agreement``, at tt, ss and ff (the ff figures are pending,
       because the runs stop there). The CPU time of each run is in the
       datasheet.
   * - 7
     - Equation 11 with an error power of 1/12 understates a single-bit
       stream, whose variance is p(1-p), 0.21 to 0.25. The modulator adds
       about 12 ps of jitter, not 3.5 ps, and a spectrum tool held to the
       printed equation reads 6 to 14 dB off.
     - serious
     - Jitter is budgeted from the simulated bit stream (13 ps). The spectrum
       tool takes the quantizer's effective gain and error power from the
       quantizer's own samples.
     - Rows ``jitter`` and ``modulator_spectrum``; the spectrum tool's tests
       against a second-order spectrum and a spectrum scaled by two (noise
       estimate and spectrum tool not built yet).
   * - 8
     - The gain calibration was too coarse: over 1024 cycles the count
       difference is 17 to 40, so the gain lands within ±5 to ±17% against a
       15% budget.
     - moderate
     - Counts over 4096 cycles and a 5-bit pump code of 2.5 uA steps, for a
       gain within ±10%.
     - Row ``bandwidth`` at every corner (model bench, met in the CI run);
       the logic bench case at Kvco -30% and n = 20.
   * - 9
     - K and M were checked one write at a time. Going from M = 1000,
       K = 400 to M = 100, K = 38 either raises ``reg_error`` or detours the
       output by 45 MHz.
     - moderate
     - CHANNEL, FRACTION and MODULUS are shadowed, checked as a set and
       committed on ``start``.
     - Logic bench cases writing K before M and M before K, and the
       register testbench.

Second reading of the plan
--------------------------

A second reading of the plan, before the first loop was built, found six more
faults. They are lettered to keep them apart from the review of the first loop
below.

.. list-table::
   :header-rows: 1
   :widths: 4 40 9 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - a
     - The ring can power up latched: stage outputs high/high, low/low,
       high/high, low/low reproduce themselves through the swapped pair, and
       only the weak cross-coupled latches oppose that state. No bench
       started the ring from it, so the band search would count no edges.
     - serious
     - The latches are sized at 0.58 of the inverter, which makes the equal
       state unstable (at ss the ring stays latched with 0.35 and leaves it
       with 0.41), and a small stack on stage 1 pulls its pair apart
       whenever both outputs sit at one rail. The ``vco`` bench starts the
       ring once from that state at every corner with the supply ramped, and
       a ring that fails to start counts as a divider error.
     - Row ``divider_count`` of the ``vco`` bench at every corner.
   * - b
     - The RC calibration cannot resolve R1·C1 by counting divider edges.
       Held inside the 0.25 V window, the step Icp·R1 adds less than
       0.25 V × 163 ns × 1.6 GHz/V / 18 = 3.6 edges to a count, so one edge
       is 28% of the step against a ±7% target. No port could force the pump
       on either.
     - serious
     - Measure Kvco first, pump a fixed number of reference cycles through a
       forced pump input, stop, and count the held ``vctrl`` over a long
       window. Icp·R1 is known from the bias, so the shift gives R1·C.
     - Logic bench cases at each end of the trim with the R and C spread of
       ss and ff.
   * - c
     - A channel change that alters M leaves the accumulators holding values
       of the old modulus. From M = 1600 to M = 3 the first accumulator needs
       over 267 cycles to drain while the next sums about 100,000, far
       outside the range found for normal operation, so the average can be
       wrong while lock stays high.
     - serious
     - Clear every accumulator in the divider cycle that loads the new
       words.
     - Logic bench case changing M from 1600 to 3 inside one band and
       checking the mean ratio.
   * - d
     - Relock was measured with a 50 MHz step, but a change inside one band
       can be 250 to 350 MHz. With the slow closed-loop pole near 124 ns, a
       250 MHz step needs about 980 ns at tt and more at the slow corner.
     - serious
     - Measure relock with the largest change that the logic makes without a
       band search, both ways, at every corner, and speed up the slow pole
       or preset ``vctrl`` from the calibration counts until it meets 1 us.
     - Row ``relock`` (model bench, met at every corner in the CI run), and
       relock against the size of the change in the datasheet
       (``make relock-table``).
   * - e
     - ``lock`` stays high while the loop moves to a new channel inside the
       same band, because no cycle slips and the running count moves by
       less than 2.
     - serious
     - Clear ``lock`` (without raising ``lol``) when ``start`` accepts a
       channel, and restart the four lock windows once the divider domain
       has taken the new words.
     - Logic bench case: a channel change inside one band must read
       ``lock`` low until the new channel has settled.
   * - f
     - The model comparison divides by the largest simulated phase error,
       which includes the modulator's dither of up to about 110 ps. A
       transistor oscillator with half the modelled gain differs by 25% of a
       30 ps step but reads as about 7%.
     - serious
     - Run the ten cycles with and without the step, with the same modulator
       bits, in the simulator and the model. Compare the differences as a
       share of the applied step, and normalise the settling run by its
       150 ps step.
     - Row ``model_agreement`` (pending, with the closed-loop bench).

Review of the first loop
------------------------

After the first closed loop was built, its netlists, benches and sign-off
figures were read again, together with the plan for the logic, the model and
the verification, by working concrete cases by hand and with small loop
models. The faults below held for the design or the plan as they were then,
and both were changed to remove them. No limit of the specification was
eased.

.. list-table::
   :header-rows: 1
   :widths: 4 40 9 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - At ff the ``loop`` bench's first deck stopped in its initial operating
       point ("Transient op failed" in the bias core), so the closed loop and
       the ``vco`` rows had no ff figure.
     - serious
     - Every deck powers up: the supplies ramp from 0 V with ``uic``, so the
       bias start-up runs and no deck relies on a DC operating point.
     - Every bench deck powers up from 0 V. The ``vco``, ``vco_mismatch``
       and ``model`` rows have ff figures. The ``pfdcp`` deck of 20 dies
       stops in its power-up at ff, and both closed-loop runs stop at ff,
       where one Newton attempt ends in NaN under the kit's transistor
       cards, so their rows have no ff figure (pending list).
   * - 11
     - The loop ran at a fixed pump code 16, while the built ring gives 2.4 to
       3.2 GHz/V instead of 1.6 GHz/V. Its -3 dB bandwidth is then 10 to
       18 MHz, over 12 MHz, so the transistor loop was not the loop the
       product runs.
     - serious
     - The gain calibration aims at the measured gain, and the closed-loop
       benches run at the codes that the calibration picks for their channel
       and corner.
     - Logic bench cold starts within 10% of the target gain on tt, ss, ff
       and ff-like parameters; row ``bandwidth`` of the model at every corner.
       The closed-loop bench runs at the model's codes (in the sign-off at
       tt, ss and ff, pending ``lock`` at ff).
   * - 12
     - The lock drift was met only on K = 125, M = 1000, whose bits repeat
       every 32 cycles. On K = 77 the same run read 3.1 ps against 2 ps,
       because the loop's own response to the dither moves the window means.
     - serious
     - The loop runs on K = 77, and the loop's response to the known bits,
       computed by the model from the same bits, is taken out of the drift.
     - Rows ``lock`` and ``lock_typical`` on K = 77, with the response to
       the bits taken out by the model (``lock_typical`` in the sign-off,
       ``lock`` at ss and ff pending); a second fraction, K = 311 and
       M = 1597, held 0.185 ps at tt in a development run
       (``make lock-channel``).
   * - 13
     - The ring's fixed current had about 12% mismatch sigma (bias 7.5%, the
       4-fin ``nring`` diode against its 24-fin copy 9.7%). At tt band 0 at
       0.45 V falls to 4.99 GHz at -3 sigma, and at ss bands 0 and 1 stop
       overlapping at +3 sigma.
     - serious
     - Fixed-current sigma of 3% or less.
     - Rows ``osc_low_mismatch``, ``osc_high_mismatch``,
       ``band_overlap_mismatch`` and ``vco_mismatch_samples`` of the
       ``vco_mismatch`` bench (20 seeds, every corner), with the
       fixed-current sigma in its log.
   * - 14
     - The pump current had about 13% sigma, mostly from the 4-fin ``nbias``
       diode. The RC calibration takes Icp·R1 as known, and at code 7 the
       up/down mismatch gives about 28 ps of static phase error at 3 sigma.
     - serious
     - Pump current sigma of 2% or less at the burst code and at every code
       the gain calibration can pick; ``pfdcp`` runs at the lowest and highest
       calibrated code with the real bias block.
     - Rows ``static_phase`` and ``static_phase_samples`` of the ``pfdcp``
       bench (20 dies with the real bias block, at the lowest and highest
       code that the calibration picks at each corner), with the Icp sigma
       at each code and at the burst code 4 in its log. No ff figure
       (pending list).
   * - 15
     - The tuning slope changed fivefold across the window (0.73 to
       3.81 GHz/V in band 5 at tt). At ss, n = 18, K = -160, M = 1000 the loop
       locks at 0.243 V with 0.60 of the target gain and 1.76 dB of peaking,
       because the calibration measured the mean slope over 0.27 to 0.37 V.
     - serious
     - A more linear ``vctrl`` share (slope within ±25% of its mean), eight
       ``vpre`` levels, and a gain calibration on the two levels that
       straddle the predicted lock voltage.
     - The slope spread of every band in the ``vco`` log; logic bench cases
       with the lock voltage near each end of the window; ``bandwidth`` and
       ``peaking`` for each channel of the model's set at every corner. The
       gain calibration now counts every ``vpre`` level and takes the slope
       around each channel's own lock voltage, since a fixed pair left
       1.71 dB of peaking at the top of the window at ss.
   * - 16
     - The RC calibration failed at ss on a nominal die: the burst moved
       ``vctrl`` over a span whose slope differs 7 to 10% from the one
       measured, R1·C read 1.55 to 1.59 against a trim that reached 1.54, and
       ``cal_fail`` rose. Counting 5 µs gave ±4 to 5% a count, and the 3-bit
       trim's 14.8% step rounded to ±7.4% on its own.
     - serious
     - A 4-bit trim in equal steps from x0.6 to x1.7, the slope taken over
       the burst's own span, about 50 µs of counting, and the end code used
       past either end.
     - Logic bench cases with the trim at each end and with ss, ff and
       ff-like parameters; rows ``peaking`` and ``relock`` at ss and ff (model
       bench, met in the CI run).
   * - 17
     - A whole-band change (645 MHz at tt, band 5) took 1.03 µs up and
       1.13 µs down to relock and drove the pump output to 0.50 and 0.16 V,
       outside its window. A pre-steer burst leaves the window at once.
     - serious
     - No pre-steer. The row covers every change inside the band in use, up
       to a whole band, and the loop's calibration targets were chosen with
       the model.
     - Row ``relock`` with the largest change inside one band, both ways, at
       every corner (model bench, met in the CI run).
   * - 18
     - When the reference stops, ``dn`` stays on and the oscillator runs
       away, but lock and loss of lock are clocked by the reference, so
       ``lock`` stays high.
     - serious
     - A watchdog in the divider domain clears ``lock`` and raises ``lol``
       after 8 divider edges with no reference edge.
     - Logic bench case ``reference_stopped``.
   * - 19
     - The bench budgets added up to 228 to 252 minutes of CPU, more than a
       2-core CI machine can run in 120 minutes, and a clean-clone CI run
       already failed on a slower 8-core machine when the tt settling run
       passed the bench's 3600 s time-out.
     - serious
     - A budget for each bench, mismatch samples sharing one deck, and a
       settling run whose time step grows between detector edges.
     - CPU of every bench in its log and in the datasheet, budgets missed in
       the pending list (``bench_cpu``), and the CI wall time in the CI log.
   * - 20
     - A model compared "from the same state" ramps apart on a 0.03% error in
       the oscillator table: 7 ps over the ten cycles, a quarter of the 30 ps
       step.
     - moderate
     - The model starts from the transistor run's own frequency before the
       step, taken against the model's curve at ``vctrl`` in 1 ns windows,
       because the loop swings ``vctrl`` by millivolts within a cycle.
     - Row ``model_agreement`` (pending: 21.3% at tt in development), and
       the tests of the bench's comparison and offset code.
   * - 21
     - The dummy-node buffer sourced at most about 40 µA at tt (33.6 µA at
       ss) with ``out`` above 0.35 V, about the pump current at code 16.
     - moderate
     - Margin at code 31 at every corner.
     - The ``pfdcp`` log with up and down held on at code 31.
   * - 22
     - An off trim capacitor's bottom plate floated on its off switch. At ss
       and code 0, 10 µA that moved ``vctrl`` across the window from 0.445 to
       0.205 V left it 30 mV above the ideal filter, and it crept 82 mV more
       within 1 µs, because the plate was driven below ground and its switch
       conducted backwards.
     - serious
     - Each off capacitor is tied to its top plate by a transmission gate,
       so it holds no charge of its own, and each switch stands on a foot
       that a local inverter lifts to vdd when off, so no switch is driven
       outside the rails.
     - Row ``filter_droop`` of the ``loopfilter`` bench at every corner
       (whole-window moves down and up at codes 0, 8 and 15, then 2 µs
       idle); the planted fault ``fault_circuit_filter`` (the tie gates of
       C1_3 swapped), which that row catches.
   * - 23
     - The trim could not reach the calibration's 120 ns zero at ss: x0.6 of
       the 160 ns nominal at x1.44 gave 138 ns, so every ss cold start ended
       at code 0 with ``trim_at_end``, and the ss relock had 4% margin on one
       band.
     - serious
     - Trim law x0.38 to x1.28 of the nominal banks in steps of 0.06, reset
       code 6, so the nominal die needs code 6, ss code 2 and ff code 13; the
       RC burst shortened to 24 ns so its held step stays inside the
       measured level span. The calibration still reads the step 5% off at
       ss and ff, because the levels follow the supply (failure notes), and
       picks codes 3 and 12.
     - Logic bench cases ``trim_margin_tt``, ``trim_margin_ss`` and
       ``trim_margin_ff`` (cold starts on the measured parameters that fail
       on ``trim_at_end`` or a code outside 2 to 13); row ``relock`` as the
       worst of the bands for 4.0, 4.5 and 5.0 GHz, up and down, at every
       corner.
   * - 24
     - The model switched the pump's table currents in zero time, so it
       carried none of the pump's switching charge or offset (0.11 to
       0.14 fC a cycle, about 4 ps), and the ten transistor cycles missed
       the model agreement at 21.3% (tt) and 30.7% (ss).
     - serious
     - The model's detector and pump law is the net charge per reference
       cycle against the reference-to-divider offset, measured in the block
       decks on the nominal die at codes 7, 13 and 27 over ±450 ps and in
       2 ps steps near zero; the model adds its excess over the zero-time
       pulses at each reset, and prints its static phase.
     - Row ``model_agreement`` of the ``loop`` bench (met at tt and ss in
       the sign-off, pending at ff); the model's static phase in the
       ``model`` bench log beside the ``pfdcp`` bench.
   * - 25
     - At ff every deck with the detector and pump stopped with "timestep
       too small": one Newton attempt of the kit's OSDI cards ends in NaN
       and ngspice retries from it. The bias start-up made such attempts
       likely.
     - serious
     - Every supply of a deck ramps together; each ``pfdcp`` die runs in its
       own deck under the first of trap and two gear attempts that carries
       it. A reworked bias core (2 x 24 µA, no device over 2,048 fins,
       current-limited start) stopped at the same instants and was not
       kept. Minimal decks of what still stops are kept as test inputs.
       With the detector on its behavioural stand-in the closed-loop
       minimal deck runs through 200 ns at ff, so the detector comes
       next.
     - Rows ``static_phase`` and ``static_phase_samples`` at ff; rows
       ``lock``, ``lock_start``, ``cycle_count``, ``correction`` and
       ``model_agreement`` at ff (pending, with the minimal deck
       ``tests/cases/loop/ff_timestep_stop.sp``); ``bias_start`` (pending,
       ``tests/cases/bias/ff_start_stop.sp``).
   * - 26
     - The sign-off did not fit CI on a slower machine: 220 minutes of CPU
       with the loop at tt alone, over 300 with the loop at three corners.
     - serious
     - Ring decks that hold each die's own settled ``nring``, one walk of
       every band a ``vctrl`` level, the first divider cell stood in for by
       its load in the block ring decks (checked by a twin deck), and both
       closed-loop runs started from one power-up deck of the loop bench
       and run side by side. Law decks with one warm-up cycle and longer
       steps away from the edges, pfdcp dies with staged power-up steps and
       gear first at ff, settling-run steps fine only at the detector's
       edges, and the ten transistor cycles at a 1.8 ps maximum step.
     - CPU of every bench and of each closed-loop run in its log and in the
       datasheet; the ``loop`` bench at tt, ss and ff in the sign-off;
       block decks kept by content in ``build/deckcache``, so the ``model``
       and ``loop`` benches run them once a corner and the model fault
       reruns only the decks that hold its patched filter
       (``tests/test_deckcache.py``); the whole run's CPU printed by
       ``.ci/run``; ``bench_cpu`` in the pending list while any bench is
       over its budget.
   * - 27
     - The documents claimed more than the runs showed: block and model
       figures from an earlier run than the committed benches, loop codes
       from the stand-in's table, and "4.0 to 5.0 GHz" where only the integer
       channels and the windows n + 0.3 to n + 0.7 are reachable.
     - moderate
     - Rows tables generated from one named sign-off run's
       ``spec/values.csv``; the loop's codes from a cold start of the
       Verilated logic (``pllmodel codes``); the reachable channel set on
       the datasheet's first page.
     - ``tools/row_tables.py`` and its tests; the loop bench log's codes
       line.


The plan for noise, spurs and the flow
--------------------------------------

Before the noise work, the plan for it was read against the landed design,
with the modulator's recurrence, a linear loop model and a one-device
``.noise`` deck. The faults below held for that plan and were removed from it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 9 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - The jitter row's channel is a limit cycle. K = ±400 at M = 1000 is an
       input of exactly 2/5 whose bit stream repeats every 20 cycles, so its
       12 ps of quantization error is a comb of lines at multiples of
       12.5 MHz, not noise, and the −45 dBc fractional spur is about 30 dB
       out of reach. The recurrence of the project's own modulator shows
       that every channel is periodic in the end: K = 77, 397 and 399 repeat
       every 4,000 cycles and K = 1 every 8,000, K = 0 every 8.
     - serious
     - Jitter integrates the whole output phase spectrum from 10 kHz to
       100 MHz, lines included, and names its periodic part. The model
       runs the Verilated logic bit for bit; the oscillator, pump and
       resistor noise come from the noise decks and the reference is a
       −150 dBc/Hz floor. Fractional spurs come from the same exact bit
       stream over a short stated sweep (K = 0, ±1, ±199, ±200, ±201, ±399,
       ±400), and the levers (an LFSR dither of the input's least
       significant bits, a larger C3, the pump code and trim) were tried in
       the model. The law reaches ±450 ps.
     - Rows ``jitter`` and ``jitter_integer`` (stretch) of the ``noise``
       bench at tt; ``frac_spur`` (stretch, printed unmet with the lever
       study in the pending list, ``frac_spur_stretch``); the model test
       that reads a −30 dBc line back within 0.5 dB and tells twice its
       amplitude apart; ``make frac-spur-sweep`` and ``make noise-levers``.
   * - 29
     - A 2 dB spectrum row against σe²·\|NTF\|² of a white error can
       neither pass nor reject: the single-bit stream sits 0.9 to 1.9 dB
       under it on average and 2.7 to 4.2 dB rms off.
     - serious
     - The spectrum tool fits the quantizer's gain k from its own input and
       output and predicts \|NTF_k\|² times the measured spectrum of
       e = y − k·v. A stream that repeats within one averaging segment is
       refused.
     - Row ``modulator_spectrum`` (``logic`` bench, n = 18, K = 77,
       M = 1000); ``make spectrum-test``: a spectrum scaled by two
       (3.0 dB), a second-order stream offered as third order (18 dB) and
       13M changed to 19M are rejected, swapped and broken inputs fail, and
       K = 400 is refused. A one-step change of one multiple (0.63 to
       0.65 dB) is not rejected and stays as a listed miss
       (``spectrum_one_step``).
   * - 30
     - ``.noise`` needs an operating point, and a running ring's DC solution
       is its metastable point; the pump conducts for only 40 to 80 ps of
       every 4 ns, so with both switches on it reads 17 to 20 dB high.
     - serious
     - Frozen decks of the ring at 16 phases of its own transient, every
       node held at its transient value, give each device's thermal and
       flicker terms. The pump's noise is taken with both switches on and
       scaled by the on-time that the model reports at lock.
     - The ``noise`` bench's logged checks: frozen-deck device currents
       within 1% of the transient, and pump noise that doubles when the
       on-time doubles; ``tests/test_pumpnoise.py`` and
       ``tests/test_oscnoise.py``.
   * - 31
     - The ISF kicks had no size or step count, so a kick's own breakpoints
       could move the phase as much as the kick, and the DC term that sets
       flicker up-conversion was lost.
     - serious
     - Kicks in + and − pairs at 3 and 5% of q_max, 4 ps wide with 1 ps
       steps across them, 6 cycles apart, and a DC-injection run for the DC
       term.
     - The ``noise`` bench's logged checks at tt: the two kick sizes
       proportional within 5%, the DC term from kicks and injection within
       20%, no step over 1 ps across a kick; the ISF arithmetic on an ideal
       LC tank (cos x within 1%) in ``tests/test_oscnoise.py``. At ff the
       DC-term check is not met (``oscnoise_ff``).
   * - 32
     - The sign-off's CPU: the loop at three corners, the flow, and noise
       inside the ``model`` bench rerun at three corners by the model fault
       would bring it near 320 minutes on the slower machine.
     - serious
     - The noise rows come from a ``noise`` bench of their own at tt, and
       phase noise at ss and ff and the long spur sweep are make targets.
       The second circuit fault (``fault_circuit_filter``) is aimed at the
       ``loopfilter`` bench, while the C2 digit fault stays on a row of the
       model (``peaking``), as the specification asks of one circuit fault,
       although the ``loopfilter`` bench would catch it in seconds (35.85 mV
       at tt in a development run). Every bench and fault has a budget line
       in the datasheet.
     - CPU of every bench in its log and in the datasheet's budget table;
       ``bench_cpu`` in the pending list while the whole run is over
       200 minutes.
   * - 33
     - ``force`` left the sink switch on ``dn``, so a divider leading during
       the RC burst cut the held step by 26% and cold starts failed.
     - serious
     - ``force`` turns the sink slices off.
     - Rows ``burst_charge`` and ``cold_start``.
   * - 34
     - A hot share sized on corners pairing slow with hot ran band 15 at
       5.42 GHz at ff and 125 °C.
     - serious
     - ``nring`` subtracts a hot and a supply sink.
     - The eight crossing rows.
   * - 35
     - The detector ran through the RC calibration's hold, so its pulses
       joined ``out`` to leaking slices and cold starts failed at ss.
     - serious
     - ``pfd_hold`` holds the detector in reset through the hold and count.
     - Rows ``cold_start`` and ``relock`` at ss, on the force deck's
       code-0 currents.
