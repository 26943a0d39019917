# Loop model

The loop model is an event-driven simulator of the synthesizer's loop, written in C++17 around the Verilated `pll_logic`. The logic sees the same pins as on the chip, so cold start, band search, both calibrations, lock and channel changes all run through the real RTL. Between events we solve the loop filter exactly and integrate the oscillator phase over the exact `vctrl` trajectory. Every analog number comes from one parameter file per corner, which the block benches write (`benches/blocks.py`). The sources are in `model/`, and `make model` builds `build/model/pllmodel`.

## Loop equations

**Reference.** Edge k rises at (k + 1/2)·T, T = 1/`ref_hz`. A phase step of Δ delays every edge from a chosen cycle on, and a stopped reference has no edges after a chosen cycle.

**Detector.** `up` rises `pfd_up_delay_s` after a reference edge and `dn` rises `pfd_dn_delay_s` after a divider edge. Once both are high, both fall `pfd_reset_s` later. An edge that arrives while its own output is already set, or during the reset, is lost, as in the tri-state flip-flop detector. With equal delays, a reference edge that leads by t gives an `up` pulse of t plus the reset pulse and a `dn` pulse of the reset pulse alone.

**Pump.** The pump current into the filter node is

```
i = up·Iup(code, vin) − dn·Idn(code, vin)
```

with Iup and Idn read from the pump tables by linear interpolation in `vin`, the pump output. A code without its own rows is scaled from the nearest measured code. While `force` is high the current comes from the `force` table instead, the current that the block decks measure into `out` at the burst code with `force` high, once with `dn` low and once with `dn` high, so a detector that runs during the RC calibration's burst acts in the model as it does in the pump. A forced code without its own rows stops the model. At code 0 with `force` low the current comes from the `leak` table, the current into `out` that the same deck measures with `up` high, with `dn` high and with both low, and each pulse adds its own share to the idle current. The disabled slices leak through the steering switches, tens of nA at 125 °C. `preset` adds a conductance 1/`preset_ohms` from `vin` to the selected `vpre` level. Because the currents depend on `vin`, a pump pulse is cut into sub-steps of 25 ps, each taking the current at its own midpoint. That keeps a relock that drives `vin` outside the 0.20 to 0.45 V window right.

**Detector and pump law.** Pulses that switch the table currents in zero time carry none of the transistor pump's switching charge, nor the small skew between its up and down paths, and these set the phase at which the loop settles (about 4 ps at tt). So the model also reads the law of the transistor detector and pump: the net charge Qlaw that they deliver into the filter in one reference cycle, against the offset t = t_div − t_ref of the divider edge from the reference edge at the detector pins, measured with the pump output near `law_vout`. For each measured code we take the excess of the law over the model's own pulses at that voltage,

```
ΔQ(code, t) = Qlaw(code, t) − [Iup(code, law_vout)·wup(t) − Idn(code, law_vout)·wdn(t)]
```

with wup and wdn the widths that the detector above gives for the offset t. ΔQ is linear between the rows and held beyond the first and last. Within 25 ps of zero the rows scatter by about 0.01 fC, which is the simulator's step and not the circuit, and a 2 ps slope through that scatter would move the loop's small-signal gain by 10%, so there ΔQ follows the least-squares line through those rows. Between measured codes it is linear in the code, and outside them the nearest code's excess is scaled with the code, as the pump currents are. When a reset ends, ΔQ of that cycle's offset is added to C2, a step of ΔQ/C2 in `vin`. A cycle at `law_vout` therefore delivers exactly the measured charge, zero crossing and slope included, while the pulses still take the table currents at the actual `vin` and the filter is still solved exactly. The law's zero crossing at the code in use is the model's static phase error.

For example, at tt the law crosses zero with the divider 2.09 ps early at code 11, which lies between the measured codes 7 and 13. Pulses alone, with the measured detector delays, would cross at +1.87 ps, because `pfd_up_delay_s` is 1.87 ps longer than `pfd_dn_delay_s`. The difference is an excess of about 0.1 fC a cycle (0.08 fC at code 7, 0.11 fC at code 13), which the transistor loop settles against and the pulses alone lack.

The law decks of the block benches run the detector, pump and filter at codes 7, 13 and 27, one deck a code with its own bias block and kit drivers, through cycles at offsets of 0, ±2, ±5, ±10, ±20, ±40 and ±450 ps. A counter integrates each pump's current into its filter over every cycle. The modulator's running sum moves the phase by up to about ±450 ps on a fractional channel, so the rows must reach ±400 ps at least. Offset 0 is run again after +450 and −450 ps, and the three must agree within the charge of 2 ps, because the law has no memory of the cycle before.

**Filter.** R1 in series with C1 and C2 across them form the pump node, and R3 leads to C3 at `vctrl`. With x = (vin, vc1, vctrl),

```
C2·vin'   = i − (vin − vc1)/R1 − (vin − vctrl)/R3 (− (vin − vpre)/Rpre while preset)
C1·vc1'   = (vin − vc1)/R1
C3·vctrl' = (vin − vctrl)/R3
```

which is C·x' = −G·x + e·i. The matrix C^−1/2·G·C^−1/2 is symmetric, so its eigenvectors Q give real modes with V = C^−1/2·Q. Under a constant current each mode z = V^−1·x follows

```
z(t) = exp(λt)·z(0) + t·φ1(λt)·w,   φ1(u) = (exp(u) − 1)/u,   w = Q^T·C^−1/2·e·i
```

which is the matrix exponential of the state equations, with the constant input included. One decomposition is kept for each `ctrim` code with the preset open and closed. The unit test checks it against `exp()` of the augmented 4×4 matrix from Eigen's MatrixFunctions and against the closed-form step response.

**Oscillator and divider.** The frequency is f(band, vctrl), a monotone cubic (Fritsch-Carlson) through the band's rows, with the end slopes held outside them. The phase in oscillator cycles is the integral of f over the exact `vctrl(t)` of each interval, taken by four-point Gauss-Legendre quadrature on pieces of at most 0.5 ns. The divider counts n + b cycles, where 16 + `p` is sampled at the count edge. Its output rises `divider_delay_s` later and stays high for 1 ns. The count edge inside an interval is found by Newton steps on the phase, kept inside a bracket. Since the logic updates `p` on the delayed edge, the ratio of each cycle comes from the `p` written one divider cycle before, as in the 2/3 chain.

Events are the reference edges, the detector transitions, the divider's count edges and its output edges. After every pin change the logic is evaluated, and a change of `band`, `icp`, `ctrim`, `vsel`, `preset` or `force` takes effect at that instant. While `pfd_hold` is high the detector is cleared and takes no edge, as the transistor detector is held in reset.

## Parameter file

One record a line, fields separated by white space, SI units, `#` starts a comment.

| Key | Fields | Rows |
|---|---|---|
| `corner` | name | 1 |
| `vdd` | volts | 1 |
| `ref_hz` | hertz | 1 |
| `filter` | CODE R1 C1 C2 R3 C3 | 16, `ctrim` 0 to 15 |
| `vco` | BAND VCTRL HZ | two or more per band 0 to 15, rising in `vctrl` and frequency |
| `pump` | CODE VOUT UP_AMPS DOWN_AMPS | for each measured code, `vout` rising from 0 V to `vdd` |
| `force` | CODE VOUT AMPS AMPS_WITH_DN | the burst code, `vout` rising, two or more levels |
| `leak` | VOUT UP_AMPS DN_AMPS IDLE_AMPS | code 0 with `force` low, current into `out`, `vout` rising, two or more levels |
| `vpre` | LEVEL VOLTS | 8, levels 0 to 7 |
| `law` | CODE OFFSET COULOMBS | for each measured code, offset rising from −400 ps or less to +400 ps or more, charge rising through zero |
| `law_vout` | volts | 1 |
| `preset_ohms`, `pfd_reset_s`, `pfd_up_delay_s`, `pfd_dn_delay_s`, `divider_delay_s` | value | 1 each |

An unknown key, a missing key or table row, a row with too few or too many fields, a value that is not a number, a duplicate and an unsorted table all stop the model with the file name and line. `tests/cases/model/example_tt.txt` is a test input on the values of the architecture's first cut, not a measurement.

## Commands

Every command prints its figures as `name = value` lines, with comment lines that name the run behind them and its CPU time.

### `pllmodel figures PARAMS`

Every run starts from reset: MODULUS written, the channel loaded, and the logic left to search the band and calibrate until `lock` rises. Its band, `icp`, `ctrim` and lock voltage are printed in a comment, followed by the static phase error, the law's zero crossing at that `icp`.

| Figure | Run |
|---|---|
| `bandwidth_mhz`, `peaking_db` | One pair for each channel of the set. The run is made twice on the same modulator bits, with and without a 5 ps reference step 256 cycles after lock, and the difference of the divider edge times over 600 cycles, divided by the step, is the phase step response s(k). The transfer H(f) = Σ (s(k) − s(k−1))·exp(−j2πfkT) gives the peak and the first −3 dB point, both relative to the settled value. |
| `cold_start_failures` | The channels that end without `lock` after a cold start, over n = 16 to 19 with K = −400 to 400 in steps of 100 and K = 77 (M = 1000), and the integer channels n = 16 to 20. A comment line gives each channel's band, `icp`, `ctrim`, `lock`, `cal_fail` and `trim_at_end`. |
| `relock_ns` | Six values: up and down across the whole window (0.205 V to 0.445 V and back) of each band that a cold start picks for 4.0, 4.5 and 5.0 GHz, with that band forced, so every change inside a band is covered at the low end, middle and top of the range. A channel outside 4.0 to 5.0 GHz cannot be loaded, so at the ends of the range the change stops at the nearest channel that can. A comment line before each value names the band, the frequency it was picked for, the direction and both channels. The reference run sits on the new channel for 10 µs and then loads it again in the same cycle in which the changed run loads it, so both modulators restart together. Relock is the time from the load to the divider edge after which the two phase errors, matched by divider cycle, stay within 1 ps to the end of the 5 µs record. A run that never settles prints the record length and says so. |

The set contains 4.0 GHz and 5.0 GHz, and the two channels that lock lowest and highest in the window after a cold start. Those lie where the band search moves from one band to the next, so the command first cold-starts a channel either side of the point halfway between the middle frequencies of each pair of neighbouring bands and prints where each locks. A cold start never locks near the window ends, because neighbouring bands overlap by far more than a band step. The ends are reached only by a change inside a band, so we also measure both ends of the band nearest 4.5 GHz, each after a change from the other end once the loop has locked again. A channel that does not lock gets no figures, and the command then exits with an error.

### `pllmodel relock PARAMS [--band B] [--icp C] [--ctrim T] [--c3-scale S] [--dither BITS]`

This command repeats the relock measurement with the stand-in at fixed codes (by default the table codes of the old channel), and prints `relock_up_ns`, `relock_down_ns` and the bandwidth and peaking after each change. We use it to try the loop's levers on a corner's parameters: `--c3-scale` scales the third pole's capacitor, and `--dither` adds a fixed-seed LFSR dither to that many least significant bits of the stand-in modulator's input. It takes under 2 s of CPU.

### `pllmodel noise PARAMS --channel N:K`

This command cold-starts the channel with the Verilated logic, records the noiseless output phase over 100,000 divider edges after lock, and adds the oscillator, pump and resistor noise tables of the noise decks and a −150 dBc/Hz reference through the linear loop at the lock point. It prints the jitter from 10 kHz to 100 MHz by source, its periodic part and the lines. The `noise` bench runs it, and `benches/noise.md` describes the measurement.

### `pllmodel relock-sizes PARAMS [--band B]`

This command gives the relock time against the size of the change. It starts at the bottom of the window (0.205 V) of the band nearest 4.5 GHz and changes up by 1/8, 1/4, 1/2, 3/4 and the whole of the window, then back down by the same step, each time with the Verilated logic and the measurement of `relock_ns`. It prints one `relock_size` line for each size and exits with an error if a change does not relock within the run. `make relock-table` runs it on every committed parameter file and keeps the logs in `build/model/relock/`.

### `pllmodel trajectory PARAMS --channel N:K|N --out FILE [options]`

This command runs the closed loop from a given state for the closed-loop bench. It uses the stand-in controller at fixed codes (below), with the loop closed from the first cycle, and writes one row per reference cycle: the cycle, the reference edge time in seconds, the phase error (divider edge minus the nearest reference edge) in ps, and `vctrl` at the reference edge.

| Option | Default | Meaning |
|---|---|---|
| `--channel` | required | `N:K` for a fractional channel, `N` for an integer one |
| `--modulus` | 1000 | M |
| `--out` | required | trajectory file |
| `--cycles` | 300 | reference cycles to run |
| `--vctrl` | table lock voltage | `vctrl` (C3) at the start |
| `--vin`, `--vc1` | `--vctrl` | pump node (C2) and C1 at the start |
| `--frequency` | table | oscillator frequency at the start, by an offset on the band's curve |
| `--phase-error` | 0 | divider edge minus reference edge of cycle 0, in seconds, set from the starting frequency |
| `--band`, `--icp`, `--ctrim` | table codes | codes |
| `--step`, `--step-cycle` | none | reference phase step in seconds (positive is a later reference) and its first cycle |
| `--bits` | the channel's own modulator | file of 0 and 1 in place of the modulator, one for each divider cycle. The divider takes `p` on the edge after the logic writes it, so the first two divider cycles (from reference edge 0) divide by n and bit i sets cycle i + 2. The run fails if a recorded cycle has no bit. |

For example, the ten-cycle comparison runs the same state twice, with and without `--step 30e-12 --step-cycle 2`, and compares the difference of the two files with the transistor runs.

## Programming interface

`model/loop.hpp` declares the class `Loop`, which the logic bench drives. `make_loop(file)` builds one around `pll_logic` when the program links `build/model/logic_verilated.o` and the Verilated library (see `mk/model.mk`), and around the stand-in when it links `build/model/logic_standin.o`. The rest of the model is `build/model/libpllmodel.a`.

| Call | Action |
|---|---|
| `oscillator().kvco_scale`, `.offset_hz`, `.pinned_hz` | Scale the slope about the window middle, offset the frequency, or pin it |
| `stop_reference()`, `stop_reference(cycle)` | No reference edge from now, or from a given cycle |
| `step_reference(seconds, cycle)` | Delay every reference edge from a given cycle on |
| `reset()` | Pulse `rst_n` and wait four cycles for the logic's reset synchronizer |
| `write_register(address, data)`, `read_register(address)` | One reference cycle each, with `reg_write` or `reg_read` held for it. The read data is taken just before the edge that ends the read, because a STATUS read clears `lol` on that edge. |
| `load_channel(channel)` | Holds `channel_load` for two reference cycles |
| `run_cycles(n)`, `run_until(t)` | Run for n reference edges (n periods when the reference is stopped), or to a time |
| `lock()`, `lol()`, `status()`, `outputs()` | Flags, the STATUS word (`Status` decodes it), and every logic output with the codes |
| `reference_edges()`, `divider_edges()`, `divider_ratios()`, `phase_error_per_reference()` | Records of the run |

The register map follows `pll_logic` (MODULUS 0, CONTROL 1, TRIM 2, STATUS 3), and `Control` builds the CONTROL word.

## Stand-in controller

`StandInLogic` has the pins and registers of `pll_logic` but no calibration. It holds the preset for 64 reference cycles after the first channel load and then closes the loop at the band and pump code of CONTROL and the trim of TRIM, whatever the override bits say. It carries the bit-exact modulator, the running-count lock detector and the watchdog. It serves the trajectory command, which needs fixed codes and a given bit sequence, the relock command and the unit tests.

## Tests

`make model-test` runs `model/tests/model_tests.cpp`, which checks the following.

- The filter under a constant 20 µA from rest against the closed-form `vctrl` at eight times from 0.3 ns to 1 µs, stepped in uneven pieces, within 1 ppm (each element doubled misses by more than 1%), and against Eigen's matrix exponential.
- The preset settling every node at `vpre`.
- The parameter reader on the example file, and its failures on a garbled number, a short row, an unknown key, a missing key, a missing trim row, an unsorted band, an empty file and a missing file, each naming the file and, where there is one, the line.
- The detector with the reference leading by 150 ps (up 210 ps, dn 60 ps) and the divider leading by 70 ps (dn 130 ps, up 60 ps).
- The law: a law without excess crosses zero at 0, a law moved by +4 ps and by −4 ps crosses there, the excess halves halfway to a code without one and scales below the lowest code, a law of twice the slope gives twice the charge, and a file without `law` rows or `law_vout`, with unsorted, falling, short, one-signed or short-rowed law rows, fails.
- The closed loop with the law moved by +4 ps and by −4 ps settles within 0.05 ps of the law's zero at the code in use.
- The closed loop started 100 ps early and late (right direction of the first correction, settling under 1 ps), the mean divide ratio of n = 18, K = 77, M = 1000, and the stand-in's first 40 bits against the RTL's Icarus trace.
- The event loop's bandwidth and peaking against the continuous linear loop with the same filter, pump current and tuning slope (within 5% and 0.15 dB).
- `lol` with the oscillator pinned 10 MHz short, STATUS showing it and clearing it, and the watchdog when the reference stops.
- Bandwidth and peaking of a known second-order response (ζ = 0.5, 1.249 dB, 1.272·fn) and of a first-order one, and the relock measurement with the two runs in both orders.
- The channels at the ends of a band's window, including a band whose window reaches below 4.0 GHz or above 5.0 GHz, where the end channel is integer n = 16 or n = 20.

It then runs a 100-cycle trajectory with a step and checks that the file has a row for every cycle.

## Figures on the example parameters

`pllmodel figures tests/cases/model/example_tt.txt` with the Verilated `pll_logic` takes about 38 s of CPU. These are figures of the test input, not of any corner. Its filter rows keep the first cut's trim law (16 pF at code 8), which the logic does not assume, but the calibration still lands on code 4 (120.4 ns). With the calibration of the logic (a 120 ns zero, a 7.0 MHz crossover and the slope between the two counted `vpre` levels around each channel's lock voltage) the channels of the set give 9.59 to 10.21 MHz of bandwidth and at most 1.20 dB of peaking. The bands picked for 4.0, 4.5 and 5.0 GHz are 11, 8 and 6, and their largest changes relock in 780 and 772 ns, 836 and 812 ns, and 748 and 728 ns (up and down). With the earlier targets (160 ns and 5.3 MHz) the same file gave 6.33 to 8.13 MHz, and the change down took 1060 ns while the change up was sent back to the band search.

## What sets the relock time

The last picoseconds of a relock settle with the time constant of the filter zero, R1·C1 (160 ns at the nominal filter, 120 ns at the calibration's target). Getting from nanoseconds of phase error to 1 ps takes about seven of them, whatever the pump current. `pllmodel relock` on the example parameters (band 8, stand-in) shows this:

| icp | ctrim | R1·C1 | Relock up | Relock down | Bandwidth after the change | Peaking after the change |
|---|---|---|---|---|---|---|
| 9 (8 down) | 8 | 160 ns | 1120 ns | 1072 ns | 7.9 and 6.3 MHz | 1.12 and 1.31 dB |
| 14 | 8 | 160 ns | 1152 ns | 1132 ns | 12.9 and 11.5 MHz | 0.82 and 0.88 dB |
| 11 | 4 | 120 ns | 808 ns | 764 ns | 9.7 and 8.8 MHz | 1.19 and 1.28 dB |
| 12 | 2 | 101 ns | 648 ns | 604 ns | 10.6 and 9.6 MHz | 1.28 and 1.37 dB |

So a higher pump current alone does not help. The lever is to move the zero up with the crossover, which keeps the damping, and the logic's calibration targets do that.

## What the model does not do

It has no device noise of its own. `pllmodel noise` measures the quantization on a noiseless locked run and adds the oscillator, pump and resistor noise of the noise decks through the linear loop at the lock point. The pump's pulses switch in zero time, and their switching charge enters only through the law, once a cycle at the end of the reset, with no memory of the cycle before. The divider's output high time is a fixed 1 ns, which only the logic sees.
