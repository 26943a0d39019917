Design review
=============

The plan of the synthesizer was reviewed before any block was designed, by
working concrete cases through it: headroom, range, stability and start-up at
the worst corner, the logic's sequences, and the CPU time of the longest run.
A second reading of the plan added cases 10 to 15. Each fault below held for
the plan as it was written, and the plan was changed to remove it. No limit of
the specification was eased.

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
     - Rows ``bandwidth``, ``peaking`` and ``relock`` at ss and ff (model,
       not built yet); a logic bench case at each end of the trim (not built
       yet); the crossings with passives against transistors (not run yet).
   * - 2
     - A binary band bank has its largest relative step at the top pair. With
       300 MHz of tuning a band over 3.4 to 6.5 GHz, the top pair overlaps
       12 to 24% at tt and 5% at ss, against 20%.
     - serious
     - Every band tunes at least 9% of its frequency and no code step exceeds
       6% at tt, so 20% holds with the bank 20% high.
     - Row ``band_overlap`` of the ``vco`` bench at every corner; the
       crossings (not run yet).
   * - 3
     - The ring current came from a resistor reference, so at ff (resistors
       x0.8) the lowest band sits at 4.66 GHz and 4.0 GHz is out of reach.
     - serious
     - ``nring`` comes from a reference with no resistor, and the bank spans
       about 3.3 to 6.6 GHz at tt.
     - Rows ``osc_low`` and ``osc_high`` of the ``vco`` bench at every
       corner; the crossings (not run yet).
   * - 4
     - The band search never measures band 0: four binary steps from band 8
       visit 8, 4, 2 and 1, so a target that only band 0 reaches (5.0 GHz at
       ss) ends in ``cal_fail``.
     - serious
     - After the four steps, the unmeasured neighbour of the last pair is
       counted too, band 0 and band 15 included.
     - Logic bench cases with the target only in band 0 and only in band 15
       (logic bench not built yet).
   * - 5
     - A windowed lock detector misses small frequency errors. An oscillator
       10 MHz short reads 0 or 1 count in 256 cycles, so ``lock`` stays high
       while a cycle slips every 1.8 us.
     - serious
     - A running count of divider minus reference edges, kept from loop
       closure and Gray-coded across the domains. Lock holds it within ±1
       for four windows, and ``lol`` rises when it moves by more than 2.
     - Logic bench case with the oscillator pinned 10 MHz short (logic bench
       not built yet).
   * - 6
     - A 300-cycle lock run on transistors fails its own row and budget. The
       modulator moves 32-cycle means by 3 to 7 ps rms against 2 ps, and 300
       cycles at 1 to 4 ps a step take 30 to 90 minutes or more.
     - serious
     - Two runs: a 300-cycle settling run with a behavioural oscillator and
       divider, whose drift is taken with the quantization phase added back,
       and ten transistor cycles with a 30 ps phase step.
     - Rows ``lock_typical``, ``lock``, ``lock_start``, ``cycle_count``,
       ``correction`` and ``power_analog`` of the ``loop`` bench;
       ``model_agreement`` (model not built yet). The CPU time of each run is
       in the datasheet.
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
       against a second-order spectrum and a spectrum scaled by two (model
       and tool not built yet).
   * - 8
     - The gain calibration was too coarse: over 1024 cycles the count
       difference is 17 to 40, so the gain lands within ±5 to ±17% against a
       15% budget.
     - moderate
     - Counts over 4096 cycles and a 5-bit pump code of 2.5 uA steps, for a
       gain within ±10%.
     - Row ``bandwidth`` at every corner; a logic bench case at Kvco -30% and
       n = 20 (model and logic bench not built yet).
   * - 9
     - K and M were checked one write at a time. Going from M = 1000,
       K = 400 to M = 100, K = 38 either raises ``reg_error`` or detours the
       output by 45 MHz.
     - moderate
     - CHANNEL, FRACTION and MODULUS are shadowed, checked as a set and
       committed on ``start``.
     - Logic bench cases writing K before M and M before K (not built yet).
   * - 10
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
   * - 11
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
       ss and ff (logic and model not built yet).
   * - 12
     - A channel change that alters M leaves the accumulators holding values
       of the old modulus. From M = 1600 to M = 3 the first accumulator needs
       over 267 cycles to drain while the next sums about 100,000, far
       outside the range found for normal operation, so the average can be
       wrong while lock stays high.
     - serious
     - Clear every accumulator in the divider cycle that loads the new
       words.
     - Logic bench case changing M from 1600 to 3 inside one band and
       checking the mean ratio (channel change not built yet).
   * - 13
     - Relock was measured with a 50 MHz step, but a change inside one band
       can be 250 to 350 MHz. With the slow closed-loop pole near 124 ns, a
       250 MHz step needs about 980 ns at tt and more at the slow corner.
     - serious
     - Measure relock with the largest change that the logic makes without a
       band search, both ways, at every corner, and speed up the slow pole
       or preset ``vctrl`` from the calibration counts until it meets 1 us.
     - Row ``relock`` (model not built yet).
   * - 14
     - ``lock`` stays high while the loop moves to a new channel inside the
       same band, because no cycle slips and the running count moves by
       less than 2.
     - serious
     - Clear ``lock`` (without raising ``lol``) when ``start`` accepts a
       channel, and restart the four lock windows once the divider domain
       has taken the new words.
     - Logic bench case: a channel change inside one band must read
       ``lock`` low until the new channel has settled (not built yet).
   * - 15
     - The model comparison divides by the largest simulated phase error,
       which includes the modulator's dither of up to about 110 ps. A
       transistor oscillator with half the modelled gain differs by 25% of a
       30 ps step but reads as about 7%.
     - serious
     - Run the ten cycles with and without the step, with the same modulator
       bits, in the simulator and the model. Compare the differences as a
       share of the applied step, and normalise the settling run by its
       150 ps step.
     - Row ``model_agreement`` (model not built yet).
