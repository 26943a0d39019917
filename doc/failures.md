# Design failures

Each entry is a failure met while designing or integrating a block, with its cause and the fix that was made.

## Modulator running-sum bound

A bound of 2 cycles on the running sum of b minus its mean failed at K = −409, M = 1023 (2.04 cycles). The testbench sums the ratio actually used, which lags the first accumulator by one step because b starts at 0 after reset. The bound is now 3 cycles, the model's worst case of 1.75 plus one step.

## Detector could not detect frequency

A two-stage TSPC flop let `up` fall again when `ref` went low, so with `ref` faster the detector gave `dn` at 8% duty instead of holding `up`. Each flop now has a held third stage with reset. A full keeper latch on that stage gave two operating points, so only its NMOS half was kept.

## Pump current moved with the output voltage

Plain mirrors at twice the minimum length moved the up and down currents by about 8% each way over 0.2 to 0.45 V. A replica of the largest slice with a small op-amp now sets the PMOS gates so that the replica node follows `out`. Widening the PMOS steering switches from 8 to 16 fins took the up/down mismatch at code 31 at ss from 10.8% to 2.9%.

## Operating point of the detector and pump decks

With the default solver the detector decks ended in NaN at ff, and with KLU the pump's DC sweeps and one mismatch seed met a singular matrix. A 1 TΩ shunt on every node (`.option rshunt=1e12`) and start guesses (`.nodeset`) on the pump's internal nodes pass every case and add under 1 pA to `out`.

## Clock sources stopped the simulator

Pulse sources with edges a few picoseconds apart stopped ngspice with "timestep too small". The benches now drive the kit inverters from sources with smooth (tanh) edges of about 20 ps.

## Operating point at the fast corner

At ff (−40 °C) and with mismatch, the operating point of the bias decks sometimes went NaN or singular, because the OSDI model has no voltage limiting. The bias bench now ramps the supply from zero with `uic`, and the decks carry `.option rshunt=1e10`.

## Ring reference drifted with temperature

The first resistor-free `nring` reference, a PTAT core with triode degeneration gated at vdd, moved by −21% at ss and +22% at ff. A branch that grows with temperature, added in parallel, cancels most of the drift (+7.6% at ss, +2.0% at ff).

## Bias mismatch

The first bias cut had a mismatch sigma of 21% on `nring` and 10% on `nbias`. Stacked PMOS mirrors, resistor degeneration on the pump mirrors and larger pairs brought them to 7.5% and 5.3% (20 seeds at tt).

## Binary capacitor banks cannot give equal steps

With plain binary weights, the filter trim steps ran from 21% down to 7%. Two extra pieces, switched by bits 0 and 1 only while bit 2 is set, make the steps 11.2 to 14.8%.

## Every mismatch seed gave the same sample under the sign-off

Inside `signoff`, all 20 seeds of the buffer bench gave the same duty cycle, while they differed outside it. The sign-off header fixes `.option seed=1`, and ngspice kept that seed over the one that the bench added after it. A sample now gets its own copy of the header with the fixed seed replaced (`spice.preamble(..., seed=N)`), and the buffer and detector benches use it.

## Divider decks have no operating point

ngspice found no DC operating point with the divider in a deck (gmin stepping, source stepping and the fallback all failed), because the TSPC nodes float and the static latches are bistable. Decks with the divider start with `uic`, or bring the divider's supply up after the operating point (`pll_core` has its own `vdd_div` pin for that).

## Divider output inside the read window of p

Taking `out` from a modout put its edge inside the window in which cells 0 and 1 read p, so a p change just after the edge landed mid-read. `out` is now the last cell's clkout, buffered, and the chain reads p from about 8 input periods after that edge.

## Divider too slow at twice the minimum length

With every device of the static cells at 40 nm, the delay to `out` reached about 250 ps at ss (more than one 5 GHz period) and moved with p at 10 GHz. The clkout path is now at 20 nm, which gives 184 ps.

## Weak tuning with a current source for each stage

With a source for each stage, the stage rails recharged to the supply between transitions, so the frequency followed the current only as about I^0.35 and ss tuned 5% a band. Shared rails fed by one header and one footer, with low-density sources (1.3 µA a fin), give 14% a band at tt and 8 to 9% at ss.

## Ring stuck in the equal-output state

With the latches at 0.35 of the inverter, the ring stayed in the state with both outputs of every stage equal at ss, and a perfectly symmetric simulation never left it. The latches are now at 0.58 of the inverter, and one-sided stacks on stage 1 pull the pair apart when both outputs sit at one rail.

## Divider count off by one at ss

At ss (5.4 GHz) the divider delay is about one clock period, so its output edges land on clock edges and a plain count of clock edges between output edges gave 17. Each counted cycle is now shifted to start in the middle of a clock gap, and a test covers it.

## Stop time on a time step

A stop time of 6.575 ns ended with "timestep too small" on the last step. The oscillator bench now rounds its stop times up to 10 ps.

## Operating point at ff in the sign-off

Under the sign-off, the `vco` and `loop` benches stopped at ff because the bias block found no operating point (`Transient op failed`). Every deck now carries `.option rshunt=1e12` through `spice.preamble`, which adds under 1 pA to any node.

## Lock drift depends on the channel

On n = 18, K = 77, M = 1000 the settling run read a drift of 3.1 ps at tt, because adding back the divider's quantization phase leaves the loop's own response to the dither in the 32-cycle means. On K = 125 the bit stream repeats every 32 cycles and the drift reads 0.004 ps. The loop bench uses K = 125 for now, and the limitation is on the pending list.

## Behavioural divider from XSPICE gates

A behavioural divider built from XSPICE digital models and bridges stopped ngspice with "timestep too small" near the kit inverters. The settling run now uses an analog phase integral with held thresholds, which drives the kit inverter pair through 1 kΩ and 5 fF.

## Two Icarus co-simulations in one deck

A second Icarus `d_cosim` instance in the same ngspice run failed ("VVP simulation has already run"). Only the modulator is co-simulated, and the divider has no Verilog.

## Co-simulation delay of 1 ps

With `delay=1p`, `d_cosim` cut steps backwards ("time reversal in Icarus Shim VPI"). The delay is 100 ps, so outputs are scheduled ahead of the step.

## Detector convergence limits the settling step

The transistor detector stops converging when `div` rises after a step of 5 to 10 ps. The settling run uses a maximum step of 2 ps, which is the main reason it takes about 26 minutes of CPU. A 4 ps step was slower because of rejected steps.

## KLU in the closed loop

KLU needed about 9 Newton iterations a time point against 2.2 for the default solver, about four times slower. The loop decks use the default solver.

## Early pump charge after the divider ramp

The divider supply ramp gave a divider edge at 50 ps, and the detector pumped 16 fC down before the first reference edge. The pump code is held at 0 until 0.5 ns after the first edge.

## Oscillator table not monotonic

The ring was still settling by 0.1% at 2 ns, so short and long runs disagreed and the fitted frequency table was not monotonic. The table now comes from one 4.5 ns run, measured after 1.5 ns.

## Start error counted one inverter twice

The reference ended 170 ps late instead of 150 ps, because a 20 ps kit-inverter delay was counted on one path only. The delay is now counted on both paths.

## Logic ports named after keywords

The ports `ref` and `force` are keywords in SystemVerilog, so the first top did not parse. The top declares them as escaped identifiers, and the signal inside is `pump_force`. A Verilog netlist of the logic will show `\force`.

## Reference watchdog tripped in lock

The divider-domain watchdog first watched a toggle that flipped on every reference edge. In lock the divider samples that toggle right at its own edges, and the dithered phase error hid every other flip, so `lock` kept dropping on fractional channels. The toggle now flips on every second reference edge, which the divider always sees.

## Lost register write after reset

In the model the MODULUS write right after reset was lost, because `pll_logic` synchronizes its reset, and fractional channels raised `reg_error`. The model now waits four reference cycles after reset.

## RC calibration with the detector running

The model's first RC calibration picked trim code 0, because detector `dn` pulses during the forced burst took half of its charge away. The model then took `force` as the up current alone, whatever the detector did, while the pump as drawn still sank current on every `dn` pulse, so no model run saw the loss. The model now takes the current under `force` from a block deck at the burst code, once with `dn` low and once with `dn` high. On the pump before the change below that deck read under 0.06 µA with `dn` high against 9.8 to 10.1 µA with it low at tt, and the model bench's cold starts then failed on 16 of 45 channels at tt with 2.22 dB of peaking (development run on the block decks of tt).

In the pump, `force` at first only closed a second up switch, while the sink switch still followed `dn`. With the divider edge 1 ns ahead of the reference the held step came out 26.0 to 26.5% short at the three corners, the share of the burst in which `dn` was high (`burst` bench, schematic, signoff sim before the change). Under `force` the sink slice gates now take 0 V instead of `nbias`, so a `dn` pulse only joins `out` to an idle node, and the same runs after the change read −0.49% at tt, −0.78% at ss and −0.34% at ff. Most of what is left comes from the end of the burst. The slice's current dies away into `out` when `up` is high at that instant and into the dummy node when it is low, which moved the step by 0.6% at ss in a development run with the divider edge on the reference edge and 1 ns behind it.

## In-band changes sent back to the band search

A change to the top of the window in band 8 (0.444 V) was predicted at 0.47 V by a straight line through the two calibrated levels, so the logic ran the whole sequence again. The gain calibration now also counts the lowest and highest `vpre` levels, and a change keeps its band when its target lies between those counts. After such a change the pump code uses the chord slope towards the target, because the far-end slope gave 12.5 MHz of bandwidth.

## Relock compared on shifted bits

On a scaled ss set the model read 5000 ns of relock, because the run with the change and the run on the new channel all along restarted their modulators one divider cycle apart. The model now lines up the divide ratios of the two runs before it compares their phase.

## Slow relock with the planned zero

With R1·C1 at 160 ns a whole-band change in band 8 relocked in 1060 ns, and raising the pump current alone made it worse (1152 ns at code 14). The last picoseconds decay with the filter zero, so the RC calibration now aims at 120 ns and the gain calibration at a 7.0 MHz crossover, which keeps the damping.

## Rings on one shared bias

Twenty rings on one bias block were still 2.5% off in period after 4 ns, because `nring` recovers from the rings' start-up kick much more slowly with twenty loads. Each oscillator in the mismatch bench now has its own bias block.

## Time step collapse at ff

Decks that ramped every supply at once stopped with "timestep too small" at `xbias.pcore_a_1` at ff. The oscillator decks now ramp the bias supply first and the rings and divider 4 ns later, the divider deck keeps 2 ps steps, and the pump decks use gear with 1 ns steps below 0 °C and a pilot source that holds 2 ps steps within 120 ps of every clock edge and code change.

## Too little tuning at ss

With 8 kΩ of degeneration under the `vctrl` device, band tuning at ss was 7.9% against 9%, because the device runs out of drain voltage at 0.45 V. 6.6 kΩ gives at least 9.25% at ss, at the cost of 3.21 GHz/V in band 3 at tt.

## Detector powered up with up asserted

After power-up the detector holds `up`, so releasing the preset pushed charge into the filter. The pump bench sends one warm-up edge pair while the preset still holds `out`.

## Repeated time points

ngspice writes breakpoint times twice, which broke the charge integration of the pump bench. Repeated rows are dropped, keeping the later one.

## Closed loop after the bias redesign

The larger, better matched bias block broke the closed-loop bench. The settling deck's operating point fails at tt, and a power-up from 0 V needs about 0.8 µs of bias start-up, which the whole transistor top cannot afford at a 1 ps step (about 10.7 s of CPU a nanosecond). The powered-up settling run works at tt (3439 s of CPU with its oscillator decks), but the ten transistor cycles do not run yet. The fix still to make is to hold the ring and divider supplies off while the bias starts, and to speed up the bias start-up itself. Until then the bench is out of the sign-off.

## Pump table of the block characterisation

Sweeping `out` up and back down over 150 ns with 62 pumps on one bias block gave no valid pump table: the replica loop lags the ramp by about 20 µA and the sweep moves `nbias` by 25 mV. Stepped levels with settling time and fewer pumps per bias block are the fix.

## Bias start-up limited by the resistor loop's slew

The pump side of the bias block took 0.4 to 0.6 µs to settle from a 30 ns supply ramp. Cause: the resistor loop amplifier ran on a 1.5 µA tail into the 1 pF compensation capacitor, so `preg` slewed at about 1.5 V/µs over its 0.43 V swing. Fix: the tail is four times larger (64 fins, 6 µA) and the load degeneration a quarter (25 kΩ, 75 mV as before), so `preg` slews four times faster while the loop's crossover (near 40 MHz) stays under the pole at `vres`. From a 30 ns ramp the pump side now settles within 150 ns at tt and ff and 200 ns at ss, and the currents moved by under 0.7% (bias bench, schematic, development runs). A supply ramp of 20 ns or less still stops the transient with "timestep too small" in the core's PMOS stack with trapezoidal integration.

## Peaking at the top of the window at ss

After a change inside band 5 to the top of the window (lock at 0.448 V), the model gave 1.71 dB of peaking and 5.38 MHz of bandwidth at ss. The pump was not the cause, since its up and down currents stay flat to 0.5 V at ss. The trim was not either: it sits at code 0 (R1·C1 of 141 ns against the 120 ns target), and a longer zero adds damping. The cause was the loop gain. The tuning slope of band 5 at ss falls from 2.0 GHz/V in mid-window to about 1.2 GHz/V at 0.44 V and lower still at 0.45 V, above the top `vpre` level (0.4275 V, because the ladder follows the supply). The change took its code from the chord between the calibrated pair and level 7 (1.89 GHz/V), so the loop ran at about half its target gain (code 19). The gain calibration now counts every `vpre` level, takes the slope between the two levels around the lock voltage of each channel, and past either end carries the trend of the last two chords on by one level. That gives code 28 and 1.29 dB at the top of band 5. Both searches now run in binary steps, because the relock ran on the old code until the new one was found, and every cycle of that added several nanoseconds.

## Model compared on shifted bits in the closed loop

The loop bench handed the model the simulated bits from the first compared cycle, but `pllmodel trajectory` always runs its first divider cycle at n and gives bit i of its file to cycle i + 1. K = 77 starts with b = 1, so the model ran one oscillator period behind the schematic from the first cycle, and the whole trajectory was off by a phase step of about 216 ps. The comparison now starts at the first simulated cycle with b = 0, from the simulated filter state at that reference edge (`vctrl`, the pump node and the top of C1), and the model's oscillator is matched to the fitted one there.

## Dither response taken out with its quantization phase

`lock_drift_ps` took the model's raw phase error, which still holds the quantization phase of the bits, away from the simulated error with the quantization phase already added back, so the dither went back in instead of out. The quantization phase of the same counts is now added back on the model's side as well, and only the loop's response to it is taken out.

## Pump table of the model bench at ff

The pump deck of the block characterisation stopped at ff with "timestep too small" in the bias core (`xbias.pcore_a_1`, once `xbias.vref` or `xbias.startup`) about 26 ns after `out` came back from the supply to 0.30 V. At that point the up side's loop leaves its rail and its current overshoots to about twice its value. Gear and a 10 GΩ shunt only moved the node named in the message. The start-up is marginal too: with the bias supply ramped over 30 ns, a deck with six pumps on the bias block stopped 62 ns after the ramp whatever the method or shunt, while the same deck with two more pumps ran, and 4 ns steps stopped every deck during the ramp. The pump table now comes from two decks that start at 0.30 V and step outward, one to 0 V and one to the supply, so no deck comes back from a rail. The bias supply ramps over 50 ns, the pumps' supply ramps at 250 ns once the bias has settled, and the preset probes start after that. Both decks run at tt, ss and ff, and their shared 0.30 V level agrees within 0.004% at tt, 0.10% at ss and 0.002% at ff (model bench, schematic, development runs).

## Closed-loop steps set by the XSPICE trtol

After the bias fix the settling run still cost about 15 s of CPU a reference cycle. Inside the edge windows the steps were 0.8 ps rather than the pilot's 2 ps, because ngspice cuts trtol to 1 in any deck with XSPICE devices (the modulator), and the pilot had been sized at trtol 7. Setting `trtol`, `itl4`, `abstol` or `vntol` in `.option` changed nothing. In the settling run the pilot now aims at 3 ps (about 1.2 ps once cut) and grows twice as fast between windows, the reference pulse and the modulator's bridge have 60 ps edges, and the falling edges of both pulses lie inside the fine window of the rising ones. That gives about 650 time points a cycle against 960, and 1208 s of CPU for 151 cycles at tt. Coarser pilots stopped within 100 cycles with "timestep too small" at the detector edges or at the input of a kit inverter. In the transistor run `set xtrtol=7` gives back the trtol of the oscillator decks, so its 1 ps pilot really gives 1 ps, but the ten cycles still take about 1740 s of CPU at tt and ss.

## Mismatch and buffer benches read the bias start-up

Both benches power the bias block up from 0 V in every die and start measuring while it is still settling. In the vco_mismatch bench band 15 is read 2.5 ns after the ring starts, when it still runs 0.02% (tt) to 0.07% (ff) fast: the same die held in band 15 settles to 3.5071 GHz at ff (seed 19), while the bench reads 3.5097 GHz. In the buffer bench the duty of every seed is read 0.02 to 0.04 percentage points away from its settled value, because nring still creeps 1.6 ns after the ring starts. A start from the bias block's operating point removed both errors and a fifth of the CPU in development runs, but every deck must power up from 0 V so that the start-up is exercised, so the benches keep the power-up and carry these errors, which are about 1% of the margins of their rows or less.

## Loss of lock too late after the longer calibration

Counting every `vpre` level made the calibration 57 µs longer, and a loop that closes on a pinned oscillator then raised `lol` only 65.5 µs after closing, at 278 µs from the channel load, past the 250 µs in which the logic bench's case with the oscillator 10 MHz short expects it. The acquire time-out is now 8192 cycles (32.8 µs), still four times the lock detector's own 8 µs, so `lol` rises at 246 µs in that case, and no case's limit moved.

## Closed loop started on a pump that was still turning on

The ten transistor cycles corrected weakly, and at ss the net charge of 7 of 10 cycles ran the wrong way. The charge of each cycle against its phase error showed why: at tt the pump gave 1.5 µA in the first cycle and 23 µA in the tenth against 27.5 µA at code 11, and at ss never more than 9 µA against 40 µA. Two causes added up. The bench applied the pump code only after the first reference edge, and the slices then took about ten cycles to turn on. With the code on from power-up, the up current still rose from 6 to 23 µA over the cycles, because the loop started 5 ns after the ring, 257 ns after power-up, while the pump's up side settles up to 550 ns after its supply (the pfdcp bench's own figure). Both closed-loop runs now hold the pump code from power-up and start the loop at 1.2 µs, where the pfdcp bench's first edge comes, and bench sources hold the filter at the lock voltage until then, so the pump's start-up transient cannot move it. The start-up costs only coarse steps, because the rings and the divider are off.

## Ten transistor cycles started one dither phase off lock

The ten cycles started with the reference one period after the first divider edge, which puts the first error at the quantization phase of that edge's cycle (about 100 ps at K = 77) and not at the mean that a loop long in lock holds, so the cycles showed a 100 ps error that the loop was still correcting. The bench now centres the reference on the mean quantization phase of the compared edges, from the modulator's bit-exact stream from its release, and fails if the run's bits are not that stream. Until three quarters of a period after the first divider edge the reference follows the divider output through the kit pair, so every early divider edge, those of the divider's own power-up too, is answered within about 20 ps and the detector stays reset with the pump on.

## Transient stops at ff under the kit's transistor models

Decks at ff stop with "timestep too small" and a step of 2.5e-22 s, in the bias core during power-up, in the detector or at a kit inverter input at a reference edge, and in the settling run with "cause unrecorded". With `set ngdebug` ngspice reports a NaN node before the stop (for example the input of the reference buffer). One Newton attempt at a steep point ends in NaN, because the kit's OSDI transistor cards have no voltage limiting, and every smaller retry starts from that iterate, so the step falls to its minimum. The same deck without any XSPICE device stops the same way, so the modulator's co-simulation is not the cause. `itl4` up to 100, `xmu` 0.45, gear, a shunt capacitance on every node, other bridge delays and a breakpoint-free reference source only move the stop, and gear or `reltol=1e-4` move the tt static phase of the pfdcp bench by 1.2 and 0.11 ps. Finer steps before each edge help, at a cost: the settling run lasted 112 cycles at ff with them, against 150 needed. No fix is in the benches yet.

## Closed loop over its CPU budget

The closed-loop bench took about 50 minutes of CPU a corner against 30. The ten transistor cycles alone took about 1550 s at tt: the rings run at 1 ps steps for about 55 ns, at 28 to 37 s of CPU a nanosecond, and a third of the points are rejected by the truncation error. Steps of 2 or 3 ps after the ring's start, or no pilot at all, stopped the run within 8 ns with "timestep too small", and `reltol=2e-3` stopped it at the ring's start. `itl4=20` and `xmu=0.45` gave the same iterations, so the rejections come from the truncation error and not from Newton. `set xtrtol=7` with a 2 ps pilot in the settling run stopped it after 6 cycles. The oscillator fit deck (about 180 s, and once stopped at ff) is gone: the settling run's behavioural oscillator now comes from the model's own table of the corner near the predicted lock voltage, and the divider delay from the block decks. At tt the two agreed within 0.4 mV of lock voltage and 0.5% of slope. The bench now runs in the sign-off at tt only, at 49 minutes of CPU in the CI run of a9254b2.

## Off trim capacitors floating below ground

An off trim capacitor's bottom plate floated on its off switch. After a move down the window the plate followed `vctrl` below ground and the switch conducted backwards, so at ss and code 0 the filter sat 7.5 mV (move down) and 15.0 mV (move up) from the ideal filter in the `loopfilter` bench. Off plates are now tied to their top plate by a transmission gate, and each switch stands on a foot that a local inverter lifts to vdd when the bit is low. The worst departure is now 0.55 mV at ss (`loopfilter` bench, development run).

## Tied plates put the off switches across vctrl

Once the plate is tied, each off switch to ground sees `vctrl` across it, and the 232 switch fins would leak about 26 nA at ss and 125 °C (113 pA a fin at 0.45 V). With the foot lifted to vdd the off switch has its gate 0.2 to 0.45 V below its source, and what is left is gate tunnelling of at most 0.45 nA for the whole filter (code 0 at 0.445 V, ff), about 0.1 ps of static phase.

## Filter characterisation on its node shunt

The 10 GΩ node shunt of the characterisation deck pulled the ss operating point of the filter nodes to 0.06 to 0.15 V instead of 0.325 V. Without it, sixteen filters on a 1 GΩ feed failed their operating point at tt and ff. The feed is now 100 MΩ (about 0.1% at 300 kHz), and fitted roots more than ten times past the band are dropped (at ss, codes 14 and 15 showed a spare pole at −120 to −290 GHz).

## RC burst past the measured span

Moving the reset trim from code 8 to code 6 made the burst capacitance 38% smaller, so the 48 ns burst left a held step of 39.7 mV at tt and 62.1 mV with the passives at ×0.8, past the level span whose slope the gain calibration had measured, with a 0.45 V peak at ff. The burst is now 6 cycles (24 ns, `RC_SCALE` 603), and the sequence testbench checks the held step at tt and at both passive spreads.

## Trim one code off at ss and ff

The RC calibration converts the held step to volts with 0.24/7 V a level, but the `vpre` levels follow the supply (−5% at ss, +5% at ff) while Icp·R1 does not. The step therefore reads 5% large at ss and 5% small at ff, and the model with the Verilated logic picks code 3 where 2.2 is ideal at ss (R1·C1 132 ns, +10% of the 120 ns target) and 12 where 13.1 is ideal at ff (113 ns). The logic has no supply reference, so this stays. Relock and peaking still hold at both corners (model bench, development runs), and both corners keep two codes at each end.

## Ring read while its bias still settled

With every supply of a die ramped at once, band 0 at 0.20 V moved 0.56% across its window 2.5 ns after the ramp, because `nring` came down from 25 mV high with a time constant of about 1 ns and then crept. In the buffer bench `nring` was still 5.6 mV high 2.2 ns after a common power-up at ss, and every seed's duty read about 0.3 points low. Each die's bias now powers up in a deck of its own at 1 ns steps, and the same die's ring decks ramp `nring` to that settled level with their supplies.

## Settling check tripped by the step grid

At ff band 1 at 0.45 V runs about 39.5 steps of 4 ps a cycle, and its period alternates by 0.7% from cycle to cycle, so a settled ring failed the check that compares the two halves of its window (vco_mismatch seed 7). The check now compares the window with a copy shifted by one cycle, both of an even number of periods.

## Bias power-up decks stopped at ff

Seed 8's bias block alone (50 ns ramp, 1 ns steps, trap) stopped at 28 ns with "timestep too small" in `pcore_a_1`. Gear (maxord 2) carries it and settles to the same `nring` (0.345888 V both ways at tt), so the bias decks of the vco benches run under gear.

## Twin deck too short for its divider

Shortening the ring schedule cut the band 8 twin deck to 4.7 ns, and at ff its ratio-18 divider gave no edge after settling. The twin now waits 0.65 ns a level (5.95 ns in all).

## pfdcp dies stopped with unpowered kit inverters

The 20-die pfdcp deck stopped at tt at 16.4 ns in a reference inverter whose supply stayed at 0 V until 250 ns while the bias ramped. Every supply now shares one 30 ns ramp and each die runs in its own deck. On one ramp trap at 1.3 ns steps stopped every tt die at 9.5 ns, and 0.2 ns steps still stopped 4 of 20. At ff trap stopped every die. Each die now runs under the first of three attempts that carries it (trap with fine steps to 150 ns, gear with fine steps to 150 ns, gear with fine steps to 400 ns), and the log names the attempt. One ff die read −7.39 ps with gear's fine steps to 300 ns and −6.12 ps with them to 150 ns, so step history alone moves a die by up to 1.3 ps.

## Reworked bias core stopped where the old one did

A 2 × 24 µA core with 8-high PMOS stacks, no device over 2,048 fins and a current-limited feed came up gradually and read `nring` within 1.7% of the first cut, but one block still stopped at 152.5 ns at tt and at 10.7 and 31.9 ns at ff, the same instants as the first cut. Removing the `vpre` tree or changing the `nbias` branch moved or cured the stop, so it follows the solver's step history rather than one section of the block. One block runs through at 1 ns steps (`tests/cases/bias/ff_start_stop.sp` stops at 5 ns steps). The rework was not kept.

## Detector and pump law decks

The law deck's kit drivers behind a 1 kΩ / 5 fF source stopped at tt on an unguarded falling edge, so the deck drives the kit inverters straight from its source and gives every falling edge a short window of fine steps. With the detector, pump and drivers ramped over 50 ns at 250 ns, the ff run stopped in a kit inverter at 271 ns, so the detector and pump supply now ramps in 100 ps inside a fine-step window and the drivers sit on the bias supply. A 16 ps pilot period stopped tt at a detector edge and 12 ps stopped ff at code 13, and trap stopped ff at its first measured edge, so the deck runs under gear with 12 ps at tt and ss and 8 ps at ff. Three codes in one deck stopped at ff where one code alone ran, so the law runs one deck a code.

## Simulator scatter set the model's loop gain

Linear interpolation through the 0.01 fC scatter of the law's 2 ps rows raised the model's tt bandwidth by 5% and its peaking by 0.15 dB. Rows within 25 ps of zero now enter through their least-squares line. A 30 mV limit on the spread of `out` at the start of each law cycle failed at tt (53 mV at code 27), because each cycle's charge on C2 is still decaying at the next; the deck now checks that `out` stays inside 0.20 to 0.45 V.

## Closed-loop runs from one power-up

Both closed-loop runs powered the analog top up from 0 V on their own, 1.2 µs each at fine enough steps for the bias start-up. One power-up deck (ring and divider unpowered, filter held at the lock voltage, gear) now runs once, writes the node voltages of its last nanosecond, and both runs start from them with `uic` and `.ic`. ngspice takes no `.ic` on the internal nodes of the OSDI devices (it warns "IC on non-existent node" for nodes such as `#di`), so the saved state leaves them out and the first step solves them.

## Gear with trtol 7 stopped the settling run

Gear with trtol held at 7 gave 2 ps steps at the detector with about a third fewer time points, and ran 20 settling cycles cleanly at tt, but the 150-cycle run stopped at cycle 16 with "timestep too small", because one bad Newton attempt can come at any edge. The settling run stays under trap at trtol 1. Started from the power-up state, the ten transistor cycles stopped at 4.0 ns under trap at a 2 ps pilot, and run under gear at that pilot (48,100 points, about 1,010 s of CPU at tt and ss); a 2.8 ps pilot under gear stopped at 23 ns.

## Every closed-loop run stops at ff

At ff the settling run stops within 3 to 10 cycles under trap or gear, and the ten transistor cycles stop in their second cycle under gear at 2 ps. A deck with fixed divider bits in place of the modulator still stops at `ref_a`, at 5.4 ns under trap and 73.7 ns under gear (`tests/cases/loop/ff_timestep_stop.sp`), so the co-simulation is not the cause. The power-up deck itself runs at ff (115 s).

The stop follows the detector. In the minimal deck at ff, with the bias, the pump or the filter replaced by its behavioural stand-in (`benches/behavioural/standins.sp`) trap still stopped, at 0.11, 1.78 and 1.73 ns, but with the detector replaced it ran all 200 ns (47,306 time points, 568 s of CPU). A smaller maximum step only moved the stop (5.78 ns at 20 and 50 ps), and so did a 100 MΩ shunt on every node (5.43 ns) and the kit inverters' schematic netlist in place of the extracted one (1.60 ns). So did `gmin` at 1e-9 (1.61 ns), `itl4` at 200 (1.61 ns) and `abstol` at 1e-9 with `chgtol` at 1e-16 (5.43 ns), while `reltol` at 1e-4 carried the deck to 53.7 ns. Under backward Euler (gear with `maxord=1`) the same deck ran all 200 ns on the transistor detector, at 90,652 accepted time points and 2,027 s of CPU, about 3.6 times the CPU of the trap run with the stand-in detector. The loop bench itself, run at ff in development with every deck under backward Euler on the committed ff parameter file, took 561 s for its power-up (145 s under gear in the sign-off), and its ten transistor cycles ran through in 923 s with no count error, a correction share of 1.000, 4.78% model agreement and 1.535 mW. Its settling run under backward Euler was still running after 73 minutes of CPU, against 19 minutes under trap at tt, and was stopped before its end, so its result is unknown. In the same deck the detector's nodes stay between −0.10 and +0.77 V after the first 0.2 ns (the reset NAND's stack node is the low one), so no node leaves the rails by more than the usual coupling. The 1.0 V on the arm nodes at the very start is the deck's `uic` start, not the detector's operation. The detector is unchanged for now, and its stop at ff is still to be found.

## Pump and detector decks on a pilot

The pump decks run at 1 ns steps throughout. With steps near 1 ns only through the first 350 ns and each `out` ramp, and up to 10 ns in between, the down deck's bias never started at ff (`nbias` 188 mV from its power-up level), and a 6 ns pilot period stopped both pump decks at 26.6 ns with "timestep too small" in `xbias.pcore_a_1`. Fine steps only near the detector deck's edges stopped it at ff at 41 ps in the same node. Both decks keep their fixed steps.

## Law rows near zero

Dropping the 10 ps law rows lowered the least-squares slope that the model fits within 25 ps by 0.7% at tt (code 13) and the integer-channel bandwidth by 0.06 MHz, because the law bends there, so the rows stay. Changing only the law deck's power-up steps moved the tt zero crossing of code 7 by 0.11 ps, so step history alone sets a floor of about 0.1 to 0.25 ps on the law's zero.

## Static offset at ff repeats to a few tenths of a picosecond

Under gear at ff the static offset of one die moves by 0.2 to 0.4 ps with the settle length or the solver attempt alone (50 ns more settle moved die 2 by 0.20 and 0.36 ps), and 0.85 ps for die 15 at code 7 between gear attempts. So the pfdcp bench's edge steps, which hold 45 to 60% of its CPU, cannot widen: every wider step that was tried moved a static offset or a pump current by up to 1.3 ps or 1%. The bench now steps its power-up in stages, settles 0.7 µs with a check that the pump's control node has stopped moving, and starts under gear at ff.

## Coarser steps in the settling run

The settling run's steps are now fine only where they must be: about 1.2 ps at each rising edge and the detector's reset after it, and about 3 ps where the reference falls, the new divider ratio reaches the kit inverters and the divider output falls. That gives 66% of the time points at tt. Steps of 1.6 ps in the detector windows with a pilot that grows three times faster stopped the run at ss after 48 cycles, 2 ps stopped it at tt after 91 cycles, and trtol held at 7 stopped it at the first divider edge, because the regenerative latch of the behavioural divider fails Newton first. In each case ngspice reported "timestep too small". The ten transistor cycles run under a hard 1.8 ps maximum step after a 2 ns ring recovery (66% of their CPU at tt). Their model agreement moved from 4.09% to 5.04%, with the oscillator's offset from the model's curve 1.8 MHz larger. A later run at a 1.9 ps step moved it again (see the settling pilot below), so the step is one cause.

## Pump noise deck at ff

The pump's `.noise` deck first powered the bias and the pump on one ramp, as every other deck does. At ff that power-up stopped at 105 ns under trap and at 28 ns under gear (1 ns steps), in the bias core. The deck now powers the bias 250 ns before the pump, as the pump decks of the model bench do, and runs under trap at every corner. The noise analysis then found no operating point at ff by gmin or source stepping. With 1 GΩ noiseless shunts (`rshunt`) Newton converges directly at tt and ff, and the tt spectrum moved by 0.06%, so the deck keeps the shunts and checks its operating point against the power-up within 1 mV.

## ISF kicks on their breakpoints

The first kick deck wrote the kicks' PWL times with 7 digits, so ngspice missed the kicks' corners by a few femtoseconds and took a 1.27 ps step across one kick. The deck's own check of the step stopped the run. The times are now written with 11 digits.

## ISF DC term of the stage output at ff

At ff (band 7, `vctrl` 0.314 V) the oscillator noise target stops at its check of the stage output's ISF DC term. The 50 kicks give −0.0070 against −0.0002 from DC injection, and injection gives the same term from 5 to 40 µA. The term is under 2% of the ISF's rms of 0.398, and the kicks resolve it only to about ±0.003 (48 phases gave −0.0036), so a 20% match can't be reached there. The check is kept as it is, and the rails' terms agree within 8%.

## Reference spur cycles come last

Two blocks of lock cycles placed right after the preset released moved the ff static offsets by up to 0.6 ps and the pump currents by up to 1.6%, through the step history alone. The blocks now follow the forced burst and 100 ns of idle, and every figure measured before them is unchanged.

## Gear against trap on one die

At tt dies 12 and 19 stop under trap in the power-up ramp. Under gear they read 1.0 to 1.2 ps and up to 2.8% away from a trap run with 0.3 ns steps through the ramp (die 12 at code 13: −1.588 against −2.696 ps), so the integration method alone moves a die by about 1 ps, and the ff figures, all under gear, carry a bias of that size. Those dies now retry under trap at the finer ramp steps first, at about half the CPU.

## ff dies that stop after the step widens

At ff dies 11, 13 and 15 stop at 196 to 226 ns, when the pilot widens at 150 ns. Holding the 1.5 ns pilot to 400 ns carries all three in 104 to 113 s, where fine-step retries had taken one or two more stops and up to 210 s. Die 15 then reads 0.55 and 0.9 ps and up to 1.7% away from its earlier run.

## Block decks of the model bench

The model bench's block decks took 647 s of CPU at tt, 688 s at ss and 855 s at ff in development runs on a loaded 8-core host. The law decks now run without the 100 and 220 ps rows, the pump passes step from 0.30 V straight to 0.20 and 0.45 V, and the detector deck runs at a 0.6 ns period. Run side by side with the old decks on one worker each, they took 590 against 682 s at tt, 494 against 587 s at ss and 655 against 725 s at ff. The bandwidth moved by 0.59% at most, peaking by 0.006 dB and relock by 0.58%, and the law's zero crossings did not move. The ring decks are unchanged. At a 3 ps step their tables moved by up to 0.12% (band 0, tt). Read from 0.7 ns after power-up and 0.2 ns after every step, bands 14 and 15 moved by 0.018% at ss and the calibration picked pump code 16 instead of 17 for n = 17 (bandwidth −6%), and at tt a 0.008% change moved the window-bottom bandwidth by 3.7%. Dropping `vctrl` levels moved the figures by 11 to 36%, dropping the 40 ps law rows moved the bandwidth by 1.2%, and dropping the 0.15 and 0.50 V pump levels moved relock by 8.7%. Pump decks at a 2 ns step stopped at ff at 105 ns in the bias core.

## Fractional spurs of a single-bit modulator

The worst fractional spur is −12.78 dBc, at 31.25 MHz on K = 0, where the single-bit modulator falls into a cycle of 8 reference cycles; K = ±400 repeats every 20 cycles and reads −14.7 dBc (noise bench, development run of c5ba594 on dev3/loopnoise). The first lines of these short cycles lie near the loop's 10 MHz bandwidth, which passes them almost whole. The levers were tried in the model only: a fixed-seed LFSR dither of the modulator input's 2 to 8 least significant bits, C3 ×1.5 to ×3, and the pump code with its trim. Dither breaks the short cycles but leaves a tone near the fraction's own frequency or near 25 MHz (−27.8 dBc at 8 bits), and C3 ×2 alone gives −14.4 dBc. The best setting that keeps peaking under 1.5 dB and relock under 1 µs is 8 bits of dither with C3 ×2, at −30.5 dBc. Pump code 8 with trim 11, 8 bits of dither and C3 ×3 reach −37.1 dBc, but relock takes 1184 ns and peaking is 1.65 dB. The −45 dBc stretch row stays unmet, and none of the levers is built.

## Settling pilot

The settling run's pilot was one sine, whose truncation error limits the step only near its zero crossings. At trtol 1, which ngspice imposes in a deck with XSPICE devices, the step swung between about 0.07 and 0.12 of the pilot's period, and the truncation test rejected a quarter of the points (21,196 of 83,986 at tt in the CI run of a4c48c3). The pilot is now three sines 60° apart on a 10 V offset, with its period scaled by 0.71 so that the largest step stays where it was: 2.2 to 2.5 ps in the detector's windows and 6 to 7 ps in the input windows. In a deck of the pilot alone no step is rejected while the period is steady. The remaining rejections (9,533 of 51,675 at tt) come where the period shrinks ahead of a window and at the detector's and divider's edges, where Newton fails about as often as before. Run side by side on one host, the old and new settling runs at tt took 1057.5 and 590.7 s of CPU. Two sines in quadrature still rejected 20% of the points, and KLU or a faster-growing pilot period away from the windows gave no measurable gain.

The ten transistor cycles now end half a period after the last compared reference edge (ngspice `stop when` on a bench node timed from the latched divider edge), which saves about 4% of their points. A 1.9 ps maximum step cut 5% more, but it moved the oscillator 0.46 MHz from the model's curve and the model agreement from 5.26 to 2.95% at tt, so the ten cycles keep 1.8 ps, and the step is one cause of the ten cycles' model agreement.

## First divider cell at doubled wire load

With every wire load at 0.3 fF the loop bench's ten transistor cycles at tt lose the divider at its first swallow after the release (5.53 ns): at each falling clock edge the TSPC cell's `swallowb` drops only to 0.32 V (0.37 V at 0.15 fF) and floats through the low phase, `clkoutb` sags to 0.54 to 0.58 V, `pre_y` evaluates only to 0.17 V at 6.03 ns, and the cell's clock never rises again, so the pump drives `vctrl` to 0.6 V. The `vco` bench could not see this, because its divider check ran at ratio 20, where the first cell never swallows. It now runs at ratio 19, so the first two cells swallow at band 0's top speed, and it counts 19 at ff in a development run at 0.15 fF. A weak latch on `swallowb` (a one-fin inverter and a one-fin 80 nm feedback pair) carried the ten cycles through at 0.3 fF (no count error, correction 1.000, 1.331 mW) and left the 0.15 fF divider edges unchanged at tt, but at ff it made the first cell miss its swallow at band 0's top speed (counts of 18 for 19), so it was not kept and the doubled wire load stays unmet for the closed loop.

## Public signals and the Verilated model's destructor

To let the spectrum tool read the modulator's quantizer input and bit, `a3` and `b` were first marked `public_flat_rd` in the RTL. With Verilator 5.046 every `pllmodel` run that destroyed a Verilated model then hung: the model's destructor waited on its context's name mutex in `VerilatedContextImp::scopeErase`, with no CPU used (`pllmodel figures` in a sign-off run and `pllmodel relock-sizes` at ff, found with gdb). The spectrum tool now reads both from the model's own state (`rootp`), with no public signal, and the logic bench still reads 0.038 dB.

## A loop run that failed on another machine

The CI run of 903c441 on the machine that submitted it ended SIGNOFF FAIL: the `loop` bench exited with 1 at tt, so `lock_typical` and `power_analog` had no value. The same commit ran through on a clean clone here (drift 0.420 ps), and again with the same figures in a second run, and a run with libm's AVX2 and FMA paths turned off (`GLIBC_TUNABLES`) also ran through with figures within 0.01 ps and 0.02%. The cause was not found then; it is the race on the run folder's `.spiceinit` described under "Two runs that shared a `.spiceinit`" below. The sign-off quoted the first log line with "error" in it, which was the block decks' `filter fit error` line, and the log itself was not printed. That line now reads `largest filter fit deviation`, and CI prints the last three lines of every bench log that the sign-off names after a failure. The settling run and the ten transistor cycles now each run to their end when the other fails, so one stop no longer takes the other's figures, and a run that a signal ended (an exit code below zero, as from the kernel's out-of-memory killer) is run again once with the same deck. A numerical stop repeats exactly on the same host, so it is not run again.

## Static offsets that follow the pilot's phase

The `pfdcp` bench's static offsets and pump currents move with anything that changes the time steps before a die's first clock edge. Shorter power-up stages (trap at 6 ns from 40 to 150 ns, and under gear a 0.3 ns period only from 10 to 25 ns) moved dies by up to 1.6 ps and 2.7% at ff and by 0.6 ps and 1.3% at tt, although every node of tt die 7 agreed within 22 µV at its first edge. The step pilot's phase at the edges, integrated through the power-up, differed by about 18 cycles between the two (66.97 against 49.34), and an eighth of a cycle added to that phase alone moved die 7 by 0.86 ps and 1.3%. So the die figures carry a numerical uncertainty of that size, which the earlier runs carried too; at ff it moved the lower code's offsets by +0.6 ps on average. The rows keep their margins (static phase 6 to 7 ps against 25 ps, reference spur −88 to −91 dBc against −32 dBc). A pilot whose small steps are tied to each clock edge would remove the dependence (`pfdcp_numerics` in the pending list).

## Oscillator range at the crossings

The ring reference was sized on the three sign-off corners, which pair slow with hot and fast with cold, and its hot-corner share added current that rose steeply with temperature to a core that already rises with it. At fast transistors and 125 °C the block gave 186 µA against 107 µA at tt, so band 15 ran at 5.42 GHz at the bottom of the window (0.735 V, limit 4.0), while at slow transistors and −40 °C it gave 71 µA and band 0 reached only 4.6689 GHz (signoff sim of the `vco` bench on the circuits of fed95d8, schematic). The hot share now takes current away from `nring` under a cascode, a long sram-flavour device gated by the supply takes more at high supply and on fast dies, and the core's mirror grew to 1.7 times the core, so `nring` runs from 75 µA (ss, 125 °C) to 120 µA (ff, −40 °C, 0.665 V) and gives 112 µA at tt (bias block alone, development runs). On the repaired circuits the same bench gives fmin 3.8415 and 3.7619 GHz at ff and 125 °C (0.735 and 0.665 V), fmax 5.2436 GHz at ss and −40 °C and fmax 5.3879 GHz at ss (signoff sim, schematic). A plain subtraction of the hot share left no margin between ss at 125 °C (fmax) and ff at 125 °C and 0.735 V (fmin), because every transistor current here runs about 1.5 times higher on a fast die. The supply sink separates the two, as the ring at one current also runs faster at the higher supply.

## Block decks after the ring reference's sinks

With the hot and supply sinks in the bias block the model bench failed at two corners. At ff the three law decks stopped with a timestep too small at 26.9 ns, in the supply ramp, and the pump and force decks near 105 ns, while the pump reference rose, under trap and gear alike (development runs). A source that only places a corner every 1 ns from 10 to 170 ns now keeps the steps of those decks short through the start-up, and they run under either method. At ss band 15 runs at 2.18 GHz at 0.10 V, so the 0.7 ns window of a ring deck level sometimes held one rising edge, and the twin ring still drifted 0.115% across its first level. The level window is now 1.1 ns and the twin waits 1.6 ns before it.

## Tuning table bulge at the top of the window

After the ring change the logic bench's `lock_near_window_high` case read its crossover 10.7% high (band 6 at 0.430 V, tt, limit 10%). The model's monotone cubic had no point between 0.45 and 0.60 V, where the ring's slope falls to a third, and it bulged to 2.92 GHz/V at 0.435 V against chords of 2.79 and 2.62 GHz/V on either side. The ring decks now also read 0.475 V, the bulge is gone (2.67 GHz/V at 0.435 V), and the case reads +1.3%. The case had passed at +8.1% on the earlier table for the same reason.

## RC calibration's hold through the detector's pulses

The RC calibration holds the filter after its burst and counts the ring over 1024 + 12288 reference cycles with the pump at code 0 and the loop open. The detector kept running through the hold, and every `up` or `dn` pulse closed a steering switch that joined `out` to the source or sink node of the disabled slices. At 125 °C those nodes leak, 20.8 nA into `out` with `up` high and 46.7 nA out of it with `dn` high at ss and 0.30 V (force deck of the model bench, development run of e1508ac), and the model, which gave no current at code 0, could not see it. With those currents in the model every fractional channel at ss failed its RC check (40 of 45 cold starts), while tt and ff held. The sequencer now raises `pfd_hold` from the end of the burst to the end of the count, and the detector holds its reset high while `pfd_hold` is high, so neither switch closes. The model takes the code-0 currents from the force deck and holds its detector with the same pin. A transistor deck of detector, pump and bias at code 0, with the divider 4 MHz off the reference, gave +23.1 nA into `out` with the hold low and −0.07 nA with it high at ss, and +40.9 and −0.003 nA at ff and 125 °C (development runs). The hold adds a footer and a one-fin pull-up to the reset driver, which lengthens the reset pulse by 0.11 ps at tt and 0.18 ps at ss. Its first inverter and pull-up at 20 nm leaked 1.4 nA more at ss, so both use 40 nm. The rise of `pfd_hold` resets the `burst` bench's copy with the divider held low, and at ss that run stopped there with a timestep too small until a guard source placed corners around the edge.

## ff die that stops at the force edge

With the detector's four hold devices every later mismatch draw of the `pfdcp` deck moved, and in the CI run of 1efeec8 die 13 at ff stopped under every attempt: at 187.8 ns under the first gear attempt and at 935.2 ns under the other three, 160 ps after `force` rose and the code stepped to the burst code, in a kit inverter of the reference. The code and force changes are the only edges the step pilot leaves unguarded, so a last attempt now also guards them, and die 13 runs through under it (38.3 s, development run at ff). The attempts before it are unchanged, so every other die keeps its steps and figures.

## Two runs that shared a `.spiceinit`

The CI run of 9fa4d87 on the machine that submitted it ended SIGNOFF FAIL: the `loop` bench's settling run failed at tt and at one more corner with "Error on line 92 or its substitute" and "incomplete or empty netlist", while the same commit ran through on clean clones here, and its `loop` bench alone at tt ran through in a clone at the same path. Line 92 of the kit's cell netlist is the first transistor of `INVx1_ASAP7_75t_R`, and the settling deck of an earlier CI run, run again with an empty `.spiceinit` beside it, stopped with the same line and "Unable to find definition of model nmos_rvt". The settling run and the ten transistor cycles start side by side in one folder, and each start wrote the folder's `.spiceinit` again in place, truncating it first; a settling run whose ngspice read the file in that moment started with no OSDI models. The file is now left alone when it already holds its text and is otherwise replaced whole, and the bench's error now names the refused card and ngspice's reason after "Error on line".
