# Logic

The logic of the synthesizer is the SystemVerilog module `pll_logic` (`rtl/pll_logic.sv` and the modules it instantiates). It runs in two clock domains. The reference domain holds the register port, the sequencer that calibrates the analog blocks and closes the loop, and the lock detector. The divider domain holds the fractional modulator (see the document "Fractional modulator"), a counter of divider edges and a watchdog that notices a stopped reference.

At start-up the loop is open and the filter is held at a `vpre` level. The sequencer first picks the oscillator band by counting divider edges against the reference. It then counts every `vpre` level, which gives the band's tuning curve over the window, and takes the pump code from the slope between the two levels around the lock voltage. Next it gives the filter a short forced pump burst and counts the voltage it holds, which gives R1·C and sets `ctrim`. Finally it closes the loop and leaves the rest to the lock detector. A cold start takes about 217 µs to lock. A later channel change whose target the band in use reaches inside the window only reloads the divider and relocks in under 1 µs.

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| `ref` | in | 1 | Reference clock, 250 MHz |
| `div` | in | 1 | Divider output, clocks the divider domain |
| `rst_n` | in | 1 | Asynchronous reset, active low, released in each domain by its own two-flop synchronizer |
| `channel` | in | 18 | Channel word {`integer`, n[4:0], K[11:0] signed} |
| `channel_load` | in | 1 | The word is taken, with the shadowed M, on the first `ref` edge that sees this input high |
| `reg_addr`, `reg_wdata`, `reg_write` | in | 2, 16, 1 | Register write on a `ref` edge |
| `reg_read` | in | 1 | Read strobe. A `ref` edge with `reg_read` high and `reg_addr` = 3 clears `lol` |
| `reg_rdata` | out | 16 | Register selected by `reg_addr`, combinational |
| `p` | out | 4 | Divider control n − 16 + b, from a `div` flip-flop |
| `band`, `icp`, `ctrim`, `vsel` | out | 4, 5, 4, 3 | Oscillator band, pump code, filter trim, `vpre` level |
| `preset`, `force` | out | 1 each | Filter preset and the pump's forced up current |
| `pfd_hold` | out | 1 | Holds the phase detector in reset through the RC calibration's hold and count |
| `lock`, `lol` | out | 1 each | Lock and loss of lock |

`reg_read` is an addition to the port list of the architecture. Without a read strobe the logic cannot tell a read of STATUS from an address that merely sits at 3. The names `ref` and `force` are keywords in SystemVerilog, so the source declares them as escaped identifiers (`\ref `, `\force `). Verilator and Yosys keep the plain names.

## Registers

| Address | Register | Bits | Reset |
|---|---|---|---|
| 0 | MODULUS | [11:0] M, read and write. The value is a shadow that the next `channel_load` checks and takes. | 0 |
| 1 | CONTROL | [0] autorelock, [1] icp_override, [2] band_override, [3] ctrim_override, [7:4] band, [12:8] icp, read and write | band 8, the rest 0 |
| 2 | TRIM | [3:0] ctrim override value, read and write. [11:8] ctrim in use, read only. | 6 |
| 3 | STATUS | [0] lock, [1] lol, [2] cal_fail, [3] reg_error, [4] trim_at_end, [8:5] band in use, [13:9] icp in use, read only | 0 |

CONTROL has 17 bits of fields, one more than a register holds, so the override value of `ctrim` lives in TRIM. STATUS likewise has 18 bits, so the `ctrim` in use is read from TRIM. Unused bits read as zero.

`reg_error` shows the result of the last `channel_load`. `cal_fail` is set by a failed calibration and cleared when the next sequence starts, and `trim_at_end` comes from the last RC calibration. `lol` is sticky until STATUS is read. A new loss in the same cycle as the read wins.

A channel word is legal when:

- an integer channel has n from 16 to 20 (K and M are ignored);
- a fractional channel has n from 16 to 19, M of at least 3 and 5·|K| ≤ 2·M, which is |K| ≤ floor(2M/5).

A legal word replaces the channel in use and starts the channel change described below. An illegal word raises `reg_error` and changes nothing else. Because M waits in its shadow, a move from M = 1000, K = 400 to M = 100, K = 38 is made by writing M = 100 and then loading K = 38, and the channel in use is never the illegal pair (400, 100).

## Clock domains

A channel crosses to the divider domain by a toggle handshake. The sequencer sets the fields (fractional flag, n, K, M) and toggles a request. The divider domain passes the request through two flip-flops. On the first `div` edge that sees it, the domain loads n and the six words of `channel_words` (K+M, K−M, ±5M, ±13M) together and runs the modulator for that one step with `frac_en` low. That step clears every accumulator and sets `p` to the new n − 16, and the modulator runs the new channel from the next edge. The acknowledge toggles on the same edge and returns through two flip-flops. The sequencer changes the fields only while the request and the synchronized acknowledge agree.

Divider edges are counted by a 16-bit counter in the divider domain whose Gray code is registered there and read in the reference domain through two flip-flops. Between two reference samples the count moves by at most two, each step one bit, so a sample is either the old or the new value. Every window count and the lock detector's running count are differences of this synchronized count.

The watchdog counts divider edges in the divider domain. It is cleared by a toggle from the reference domain that flips on every second reference edge. A toggle at every edge would not work. In fractional lock the divider edge sits on the reference edge, so the sampled toggle depends on the sign of the phase error, and an alternating sign hides every flip. After 8 divider edges without a flip the watchdog raises `reference_stopped`. This clears `lock` and raises `lol` at the outputs directly, because the reference domain is not clocked. The flag is held until the divider domain has seen four flips again, so the reference domain sees it after the reference returns and treats it as a loss of lock. Every flip is sampled as long as the divider period is shorter than the 8 ns between flips, that is above 125 MHz, and the divider never runs below 150 MHz.

For timing, the two clocks are asynchronous groups and every path between them ends in a two-flop synchronizer or in a register loaded only by the handshake. The handshake fields, the Gray count, the toggles and the stopped flag therefore need no timed path across. The reference domain runs at 4 ns. The divider domain must count at the fastest divider rate of the band search, about 6.6 GHz/16 (2.4 ns), and the modulator must close its path within the shortest closed-loop divider cycle (3.2 ns).

## Sequence

Times are in reference cycles of 4 ns.

| Step | Outputs | What happens |
|---|---|---|
| Reset | `icp` 0, `preset` 1, `vsel` 3 (0.313 V), `band` 8, `ctrim` 6, `force` 0, `pfd_hold` 0, `p` 0 | The modulator is cleared and the divider runs at 16. `lock` and `lol` are low. The sequencer waits for a legal channel. |
| Start | `preset` 1, `vsel` 3, `band` 8, `ctrim` 6 | The divider gets n with the modulator off. 512 cycles of settling. A handshake still open after them means that the divider does not run, which is a calibration failure. |
| Band search | `band` trial | For each trial band: 16 cycles of wait, then a count C of divider edges over 512 cycles. Bands 8, then ±4, ±2, ±1 by the sign of the error, then the unmeasured neighbour of the last pair in the direction of the error (band 0 and band 15 included). The measured band with the smallest error wins. |
| Gain calibration | `vsel` 0 to 7, then 2 | 512 cycles of settling at level 0 and 128 at each step up. An 8192-cycle count at levels 2 and 3 and a 3072-cycle count at the others give the tuning curve. The pump code follows from the slope around the lock voltage. |
| RC calibration | 512 cycles of settling at level 2, then `preset` 0, `force` 1, `icp` 4 for 6 cycles, then `icp` 0, `force` 0, `pfd_hold` 1 | 1024 cycles for the charge to share between C1 and C2, then a 12288-cycle count (49.2 µs) of the held voltage, compared with the count at level 2. `pfd_hold` falls when the count ends or a new channel arrives. |
| Close | `preset` 1 at the level nearest the predicted lock voltage, `ctrim` calibrated | 512 cycles of settling. The divider gets the channel with the modulator on, and once the divider domain acknowledges, `preset` falls and `icp` takes the calibrated code. |
| Closed loop | `icp` calibrated | The lock detector runs. If lock has not been reached 8192 cycles (32.8 µs) after closing, `lol` rises as for a loss, and with autorelock the sequence starts again. |
| Calibration failure | `preset` 1, `vsel` 3, `icp` 0, band and `ctrim` of the last good channel | `cal_fail` and `lol` rise. The divider goes back to the last good channel and the loop stays open until the next `channel_load`. |

Band 0 is the fastest band. All three calibrations work with the divider at n and the modulator off, so a count C over W cycles measures the oscillator at C·n/W times the reference.

### Band search

For a channel of ratio N = n + F/D (D = 2M and F = M + K on a fractional channel, D = 1 and F = 0 on an integer one), the error of a trial band is

```
e = D·n·C − 512·(n·D + F)
```

which is positive when the band is too fast, so the search moves to a higher code. No division is needed. The search fails when the best band has |e| above 64·(n·D + F), an eighth of the target count, which is about one band width.

### Gain calibration

We count every `vpre` level of the chosen band from the bottom up. Levels 2 and 3 are counted over 8192 cycles, because the RC calibration takes its slope from them, and the other six over 3072 cycles. Those counts are scaled to 8192 cycles by 43691/16384, and C(i) below is always the scaled count. Level 0 gets the full 512 cycles of settling, since it is reached from the middle level, and every later level 128 cycles, about nine time constants of the preset at ss. The sweep takes 36736 cycles (147 µs).

The lock voltage of a channel of ratio N lies between the levels i − 1 and i for which n·C(i − 1) ≤ 8192·N < n·C(i), with n the divider setting of the counts. A binary search over the eight levels finds i in four cycles. The slope is then S = n·(C(i) − C(i − 1)). Past the top level the slope is taken from the trend of the last two chords, carried on by one level

```
S = n·(2·(C(7) − C(6)) − (C(6) − C(5)))
```

and likewise past level 0 from C(0), C(1) and C(2). That value is never taken below seven eighths of the end chord, so that count noise can't push the code past 31. With S per level step, the oscillator gain is Kvco = S·250 MHz/(8192·34.3 mV), and the pump code is the nearest integer to

```
code = GAIN_SCALE · N / S,   GAIN_SCALE = 2π·fc·(0.24 V/7)·8192 / (R1 · 2.5 µA · 250 MHz)
```

so that Icp·R1·Kvco/(2πN) equals the target crossover fc. The sequencer finds the code one bit a cycle in six cycles, and a code outside 1 to 31 (or a slope of zero or below) is a failure. The target crossover is the one constant of the gain calibration, `CROSSOVER_KHZ` in `rtl/sequencer.sv`:

| Constant | Value |
|---|---|
| `CROSSOVER_KHZ` | 7000, which aims at a −3 dB bandwidth of about 10 MHz |
| `GAIN_SCALE` | 1977, derived from it with π taken as 355/113 |

For example, n = 18, K = 77, M = 1000 at 2.8 GHz/V gives S = 3146 and a code of 1977 × 18.54/3146 = 11.6, so 12. Rounding leaves at most half a code, which is ±4% at code 12.

The extrapolation matters at ss. There the `vpre` ladder tops out at 0.4275 V, while a change inside the band can put the lock at 0.45 V, where the slope of band 5 has fallen to about 1.2 GHz/V against 2.0 GHz/V in mid-window. The chord of levels 6 and 7 (1.52 GHz/V) would still leave the loop 20% short there, and the trend (1.25 GHz/V) brings it to code 28. A 3072-cycle count carries ±1 count in about 40 at the flattest chord, so a single chord is good to about 2.5% and the extrapolated slope to about 5%.

### RC calibration

The burst starts from level 2 with `preset` released, at pump code 4 (10 µA) for 6 cycles (24 ns). That is 240 fC into C1 + C2 + C3, which is 12.2 pF at the reset trim 6 (0.74 of the nominal 16.48 pF), so the held voltage rises by about 20 mV at tt. The pump current follows 1/R and the capacitors follow the spread, so the step is about 14 mV at ss and 31 mV at ff, against a level span of 32.6 and 36.0 mV there. During the burst the output also carries the 100 mV drop across R1. From level 2 the peak is 0.279 + 0.020 + 0.100 = 0.40 V at tt and about 0.42 V at ff, inside the pump's window, and the held step stays inside the span of levels 2 and 3, whose slope was just measured.

The detector keeps running through the burst, because the divider runs on and its phase against the reference is not controlled while the loop is open. The pump turns its sink slices off while `force` is high, so a `dn` pulse only connects `out` to an idle node and the held step does not depend on the divider's phase (row `burst_charge` of the `burst` bench).

From the end of the burst to the end of the count the sequencer raises `pfd_hold`, which holds the detector in reset, so neither `up` nor `dn` closes a steering switch while the held voltage is counted. At code 0 those switches join `out` to the disabled slices, which leak at 125 °C (about 21 nA in with `up` high and 47 nA out with `dn` high at ss). With the divider a few MHz off the reference one of them is high much of the time, and over the 53 µs of hold and count that would move the held voltage by several times the step.

The burst was 12 cycles long while the reset trim was 8. At trim 6 the capacitors are 38% smaller, and 12 cycles would leave 39 mV at tt and 62 mV at ff, past level 3 and with a peak of 0.45 V at ff, so we halved it. The burst runs at code 4 because the pump's current sigma is measured and budgeted at that code (1.48 to 1.71% in the `pfdcp` bench), while one unit alone has about twice the sigma. A shorter burst weighs the edges of `force` more, but 10 ps of skew is 0.04% of 24 ns.

Because Icp·R1 is fixed by the bias, the held step gives R1·C. With Δ = 2·C(held, 12288 cycles) − 3·C(2, 8192 cycles), the trim code c that brings R1·C1 to its target satisfies

```
57 + 9·c = (57 + 9·c_used) · (RC_SCALE/1024) · Δ / (C(3) − C(2))
```

where 57 + 9·c is the trim law 0.38 + 0.06·c in units of 1/150 of the nominal capacitance, and c_used is the trim in force during the burst (6 unless overridden). Only the ratio of the law at two codes enters, so the unit does not matter. A factor of 804/1024, which is 10 kΩ · 16.48 pF · 34.3 mV/(3 · 100 mV · 24 ns) to 0.05%, would bring R1·C1 to the nominal 160 ns. `RC_SCALE` scales it to the target:

| Constant | Value |
|---|---|
| `ZERO_TARGET_NS` | 120, the target R1·C1 (zero at 1.33 MHz) |
| `RC_SCALE` | 603, that is 804 × 120/160 |
| `TRIM_BASE`, `TRIM_STEP` | 57 and 9, the trim law in units of 1/150 |
| `NOMINAL_TRIM` | 6, the code at reset and during the burst |

C1 is 6.08 pF plus 0.96 pF a code, so at tt R1·C1 is 60.8 + 9.6·c ns and the target takes code 6 (118.4 ns). The filter rows that the model bench measures put the ideal code at 6.1 at tt, 2.2 at ss (×1.44) and 13.1 at ff (×0.64), so a nominal die keeps two codes at either end. The logic picks 6, 3 and 12 on them (model bench), which leaves R1·C1 at 119, 132 and 113 ns. The ss and ff codes are one off because the level span follows the supply (see Known limits). The sequencer rounds c by repeated subtraction. A code from −2 to −1 or from 16 to 17 takes the end code (0 or 15) and sets `trim_at_end`. A code below −2 or above 17 is a failure, which takes R1·C1 above ×3.3 or below ×0.52 of the nominal 160 ns.

The widest product is `RC_SCALE` times the trim law times Δ, at most 603 · 192 · 131070, which is under 2^34 and fits the 40-bit signed arithmetic with room to spare. The count of the trim runs from −3 to 18 in a 6-bit signed register.

### Loop targets

The two calibrations aim at a crossover Icp·R1·Kvco/(2πN) of 7.0 MHz and a filter zero R1·C1 of 120 ns. The relock after a change across a whole band must come within 1 ps of the steady phase in 1 µs, and those last picoseconds decay with the time constant of the zero, about seven of them from a nanosecond of error, whatever the pump current. At the first cut's 160 ns the whole-band relock took 1.06 µs. So we moved the zero to 120 ns and raised the crossover from 5.7 to 7.0 MHz along with it. That keeps 2π·fc·R1·C1, which sets the damping, near its old value (5.3 against 5.7), and puts the −3 dB bandwidth near 10 MHz. The distance to the 4 and 12 MHz limits is the margin for the spread that the calibration leaves: code rounding (±4% at code 12), `vpre` levels that follow the supply (±5%) and the slope after a change inside the band (see Channel change). On the example parameters of the loop model, a crossover of 7.3 MHz with a zero of 110 ns already gave 11.6 MHz at the top of a band's window after a change, and a zero of 101 ns at 9.6 MHz gave 1.37 dB of peaking at the bottom. At ff a zero of 115 ns still left 1.44 dB after a change to the bottom of the window, and 120 ns brought that to 1.37 dB.

The trim used to run from ×0.6 to ×1.7 of the nominal capacitors. Its smallest value left R1·C1 at 138 ns on a nominal ss die, so every ss die took code 0 with `trim_at_end` and relocked on 138 ns rather than on the target. The trim now runs from ×0.38 to ×1.28 and is centred on the target.

## Lock detection

The running count is the synchronized divider count minus a count of reference cycles. While the loop is closed, the detector holds an anchor value. Whenever the running count moves more than 1 from the anchor, the anchor is taken again and the four windows of 256 cycles start over. After 1024 cycles within ±1, `lock` rises. After lock, a move of more than 2 from the anchor drops `lock` and raises `lol`, and with autorelock the sequence starts again from the band search. Every cycle slip moves the count by one, so an oscillator 10 MHz short at 4.6 GHz (a slip every 1.85 µs) never holds ±1 for 1024 cycles.

`lock` is forced low whenever the sequencer is not in the closed loop, whenever a channel change is pending and while the watchdog holds `reference_stopped`.

## Channel change

A legal `channel_load` drops `lock` one reference cycle after the edge that takes the word, without `lol`. If the loop was closed, the sequencer checks the new target against the counts at levels 0 and 7 of the band in use, taken at its calibration. Multiplied by the calibration's n, they are B = n_cal·C(0) and T = n_cal·C(7), and the band is kept when

```
B − (T − B)/8  ≤  8192·N  ≤  T + (T − B)/8
```

(both sides times D, so no division is needed). The band and trim then stay, and only the divider and modulator get the new words. The pump code is recomputed for the new N from the tuning curve, as at start-up, and takes effect 13 cycles after the new words. The lock windows restart once the divider domain has acknowledged the new words. A target outside the range, a recomputed code outside 1 to 31, or a change while the loop was not closed runs the sequence again from the start.

We keep the band whenever we can because the relock must complete within 1 µs, while a band search alone takes 11 µs and the whole sequence about 217 µs. Keeping it is only safe while the new lock voltage stays near the pump's compliance window of 0.20 to 0.45 V. The `vpre` levels follow the supply, so levels 0 and 7 sit at 0.1995 and 0.4275 V at ss (0.665 V) and at 0.2205 and 0.4725 V at ff (0.735 V). The eighth of the span added at either end (0.875 of a level) covers the whole window at both corners, with room for a slope 25% off the chord near the end. At tt the range reaches from 0.18 to 0.48 V. A wrong "keep" ends as a loop that does not lock within 65.5 µs, which raises `lol`.

An earlier version counted only the two window ends and the pair around the start-up lock voltage, and took a change's code from the chord between the pair and the end. At ss that chord read 1.89 GHz/V for a lock at 0.448 V whose slope is near 1 GHz/V, which left 1.71 dB of peaking. The relock is sensitive to how long it runs on the old code. On the ss model, 40 cycles of the old code 17 before the new code 28 cost 160 ns of the whole-band relock up, so the search and the code division run in binary steps.

## Overrides

With `band_override` the search counts only the override band. With `ctrim_override` the RC calibration still runs, with the override code as c_used, and reports `trim_at_end`. With `icp_override` the override code replaces the calibrated one while the loop is closed, and the burst still uses code 4. The STATUS and TRIM fields show the codes in use.

## Use from C++

`make logic-verilated` Verilates `pll_logic` with the class name `Vpll_logic` into `build/logic/verilated/`. Link `Vpll_logic__ALL.a` and `libverilated.a` from that folder, with the include paths `build/logic/verilated`, `$VERILATOR_ROOT/include` and `$VERILATOR_ROOT/include/vltstd`. `mk/logic.mk` gives them as `LOGIC_VERILATED_LIBS` and `LOGIC_VERILATED_INCLUDES`. The link also needs `-pthread`. The ports are the members of the same names (`ref`, `div`, `rst_n`, `channel`, ..., `force`, `pfd_hold`, `lock`, `lol`).

Both clocks drive the one model. Set `ref` or `div` to its new level and call `eval()` once for each edge of either clock, in time order. Inputs of the reference domain (`channel`, `channel_load`, the register port) change between `ref` edges, followed by an `eval()`. `p` changes only on a rising `div` edge and is read right after that edge's `eval()`, for the divider cycle that starts there. For reset, hold `rst_n` low with an `eval()` and keep both clocks running. The reference domain leaves reset on the second `ref` edge after `rst_n` rises and the divider domain on the second `div` edge.

## Verification

`make logic-test` runs the checks below (about 55 s of CPU on this machine, one process).

| Check | What it covers | Result |
|---|---|---|
| `verilator --lint-only -Wall` on `pll_logic` | Lint | Clean |
| Yosys `read_slang`, `hierarchy -check`, `proc`, `check -assert` | Synthesizable, no multiple drivers or loops | Clean |
| `tests/rtl/pll_registers_tb.sv` | Legal and illegal sets at both signs and at Kmax, M before K and K before M, shadowing, CONTROL and TRIM fields, STATUS read clearing `lol` and a loss on the read cycle | 150 checks, none failed |
| `tests/rtl/pll_logic_reset_tb.sv` | Whole `pll_logic` with both clocks running, 40000 reference cycles through a channel load and the calibrations, then a second reset. It counts the samples, at every edge of either clock, at which any output bit is unknown or floating, and prints `reset_unknowns = N`. `pfd_hold` must be low in reset and for 100 cycles after it | `reset_unknowns = 0` |
| `tests/rtl/pll_sequence_tb.sv` | Whole `pll_logic` in a behavioural loop (16 bands, tri-state detector and pump as charge impulses, R1, C1 and C2 integrated exactly, passives and pump current scaled as by the bias) | 126 checks, none failed |

The sequence testbench gave these results (Icarus, behavioural loop, 25 s of CPU for the whole run). Every RC calibration in it also checks `pfd_hold`, which must rise in the cycle in which `force` falls, stay high exactly 13312 cycles and be low before the loop closes:

| Case | Band | Code | `ctrim` | Gain error | Result |
|---|---|---|---|---|---|
| Start-up, n = 18, K = 77, M = 1000 | 8 | 12 | 6 | +3.0% | Lock 217 µs after the load, RC burst step 19.9 mV of a 34.3 mV level |
| In-band change to K = −77 | 8 | 12 | 6 | +3.5% | Lock 4.2 µs after the load (the detector needs 4.1 µs), no search, no `lol` |
| Change to integer n = 16, then 20 | 11, 6 | 10, 13 | 6 | −0.5%, +3.5% | Search and lock |
| Passives ×1.2 (R1·C1 ×1.44) | 8 | 12 | 2 | +3.0% | Lock, `trim_at_end` clear, burst step 13.8 mV |
| Passives ×0.8 (R1·C1 ×0.64) | 8 | 12 | 13 | +3.0% | Lock, `trim_at_end` clear, burst step 31.1 mV |
| Target only in band 0, only in band 15 | 0, 15 | 12, 10 | 6 | −4.5%, −0.5% | Lock |
| Kvco −30% at n = 20 | 6 | 18 | 6 | +0.3% | Lock |
| Slope ±25% over the window, band forced to 7 and to 9 (lock at 0.27 and 0.40 V) | 7, 9 | 13, 10 | 6 | −2.8%, −2.3% | Lock |
| Slope falling by 25% across the window, band 9 forced, change from 0.39 V to n = 16, K = −300 at 0.22 V | 9 | 8 | 6 | −4.0% | Band kept, lock 4.2 µs after the load. A straight line through the calibrated pair would have put the target at 0.18 V |
| New channel 500 cycles into the hold, then 7024 cycles into the count of the restarted calibration | 8 | 12 | 6 | +3.0% | `pfd_hold` falls on the second reference edge after each load, lock 217.0 µs after the last |
| Reference stopped for 500 ns, autorelock | 8 | 12 | 6 | | `lock` low and `lol` high within 100 ns, search and lock after, `lol` held until read |
| Oscillator pinned 10 MHz short after lock, and from closure | | | | | `lock` never rises again, `lol` rises |
| No band near the target | | 0 | | | `cal_fail`, `lol`, `preset` high |
| Oscillator not running | | 0 | | | `cal_fail`, `lol`, `preset` high |
| Illegal set while locked | | | | | `reg_error`, lock kept |
| Overrides band 6, icp 12, ctrim 5 | 6 | 12 | 5 | | Codes applied |

Seven broken copies of the logic were each caught: a flop left without reset (101 unknown samples), `<` in place of `<=` in the Kmax test (35 failed register checks), M taken without its shadow (8), the search without its neighbour step (band 0 not found), a loss-of-lock range of 100 (the pinned oscillator never raised `lol`), the start step without its handshake time-out (the stopped oscillator never failed), and the channel change ruled by the straight line through the calibrated pair in place of the end counts (the window-bottom change went through the whole sequence, three failed checks). A copy with the earlier 12-cycle burst at the reset trim 6 fails the burst checks at tt (39.7 mV) and with the passives at ×0.8 (62.1 mV). The behavioural filter follows the chip's trim law around 16 pF of nominal C1, so its trim codes are the chip's. The behavioural loop has no R3, C3, pump mismatch or detector delay. It checks the sequence and the arithmetic, while the loop's figures come from the model.

## Known limits

- Past either end of the `vpre` ladder the slope is an extrapolation from the last two chords. At ss the model's slope at 0.45 V (about 0.65 GHz/V) comes from a table whose next point is at 0.6 V, so neither figure is settled there.
- The `vpre` levels follow the supply, but the logic takes 0.24/7 V a level. At a supply 5% low the measured slope per volt reads 5% low and the pump code comes out 5% high. Together with rounding that can reach the 10% budget at the lowest codes.
- The same 0.24/7 V a level turns the RC burst's held step into volts. At ss the span is 5% smaller, so the step reads 5% large, C reads 5% small and the trim comes out high. On the ss model this took code 3 where the filter table gives 2.2, and R1·C1 ended 10% above its target (132 ns). At ff the error is the other way, code 12 for 13.1 and 113 ns. The relock still met 1 µs at both corners (model bench).
- The sequencer's arithmetic uses combinational multipliers between registers, the largest 23 by 14 bits after width reduction. A generic Yosys synthesis gives about 17000 cells and 1130 flip-flops in all. Their timing at 250 MHz is shown only by the flow.
