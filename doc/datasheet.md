# robin-frac datasheet

robin-frac is a fractional-N clock synthesizer for the general clock generator of a system on chip. It multiplies a 250 MHz reference to 4.0 to 5.0 GHz on ASAP7 FinFETs at 0.7 V ±5%, from −40 to 125 °C. A third-order single-bit delta-sigma modulator dithers a 2/3-cell divider between n and n + 1, a charge pump and a passive third-order filter steer a four-stage ring oscillator, and a 4-bit band bank gives the range.

The synthesizer reaches the five integer channels n = 16 to 20 (4.00, 4.25, 4.50, 4.75 and 5.00 GHz) and, for n = 16 to 19, the fractional windows n + 0.3 to n + 0.7 times 250 MHz (4.075 to 4.175, 4.325 to 4.425, 4.575 to 4.675 and 4.825 to 4.925 GHz), because the register block accepts |K| ≤ floor(2M/5) and the mean ratio is n + 1/2 + K/(2M). That is about 40% of 4.0 to 5.0 GHz. A frequency between a window and its integer channel (for example 4.2 GHz) is not reachable, because the divider dithers only between n and n + 1 and the register block holds the fraction inside the modulator's stable input range with margin (see Channels).

This is a pre-layout design on predictive models. Every figure below names the run that made it and comes from the schematic (transistors with their wire loads) unless it says it comes from the model.

## Results

Every figure below comes from the schematic (transistors with their wire loads, no layout) unless it says it comes from the model. The oscillator, detector and pump, buffer, logic and model figures come from the sign-off run of CI (`signoff run signoff/fracn.toml` in a clean clone of commit aaa42d0 with an empty HOME, 8 cores; an earlier run of b331ad3 gave the same figures), and each table names its bench. The closed-loop figures come from development runs of `benches/loop.py`, because that bench is out of the sign-off. Every later CI run leaves its figures in `spec/values.csv`. What is not met or not built yet stands in `signoff/pending` with its reason.

### Oscillator

| Row | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| `osc_low` (GHz) | 3.015 | 2.930 | 3.219 | at most 4.0 | `vco` |
| `osc_high` (GHz) | 6.375 | 6.398 | 6.447 | at least 5.0 | `vco` |
| `band_overlap` (%) | 68.98 | 38.30 | 83.17 | at least 20 | `vco` |
| `divider_count` | 0 | 0 | 0 | 0 | `vco` |
| `osc_low_mismatch` (GHz, highest of 20 seeds) | 3.205 | 3.050 | 3.510 | at most 4.0 | `vco_mismatch` |
| `osc_high_mismatch` (GHz, lowest of 20 seeds) | 5.926 | 6.126 | 5.799 | at least 5.0 | `vco_mismatch` |
| `band_overlap_mismatch` (%, smallest of 20 seeds) | 68.06 | 36.85 | 82.47 | at least 20 | `vco_mismatch` |
| `vco_mismatch_samples` | 20 | 20 | 20 | at least 20 | `vco_mismatch` |

The `vctrl` share of the ring is a source-degenerated device (6.6 kΩ), so the tuning slope of every band stays within 1.2% of its mean over 0.20 to 0.45 V at tt, 19.0% at ss and 6.0% at ff (limit ±25%). Kvco in bands 3 to 5 is 2.97 to 3.21 GHz/V at tt, 1.74 to 1.99 at ss and 4.09 to 4.50 at ff, because the degeneration resistor follows the resistor spread. The largest code step is 5.17% at tt, 6.13% at ss and 3.97% at ff. The ring's fixed current has a mismatch sigma of 2.64% at tt, 2.03% at ss and 3.31% at ff over seeds 1 to 20 (budget 3%, so ff misses by 0.31 points, pending list). Every die powers up from 0 V and is read 2.5 ns after its ring starts, when band 15 still runs up to 0.07% fast at ff (see the design failures).

### Detector and pump

| Row | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| `static_phase` (ps, worst of 20 dies at both codes) | 6.91 | 6.76 | no figure | at most 25 | `pfdcp` |
| `static_phase_samples` | 20 | 20 | no figure | at least 20 | `pfdcp` |
| Codes run (lowest and highest that the calibration picks) | 11 and 13 | 17 and 27 | 7 and 8 | | `pfdcp` |
| Icp sigma, up/down at the lower code (%) | 1.60 / 1.71 | 1.63 / 1.40 | | 2 (budget) | `pfdcp` |
| Icp sigma, up/down at the higher code (%) | 1.47 / 1.58 | 1.63 / 1.37 | | 2 (budget) | `pfdcp` |
| Burst current sigma at code 4, the sequencer's burst code (%) | 1.58 | 1.48 | | 2 (budget) | `pfdcp` |

Each die of the `pfdcp` bench has its own bias block, detector, pump, filter and kit inverters, and the bench runs the lowest and highest pump code that the model's calibration picks over its channel set at that corner (a table in the bench, from the model bench's "calibration pick" lines). Up and down currents agree within 0.58% at tt and 3.8% at ss over 0.20 to 0.45 V. With up held on at code 31, the dummy node follows `out` within 42 mV at tt and 59 mV at ss. At ff the 20-die deck stops with "timestep too small" in its power-up (in the bias core or when the detector and pump supplies come up), so `static_phase` has no ff figure; the attempts are listed in the pending list, and the last CI run before the bias change read 9.93 ps at ff. The bias block's pump side settles within 150 ns of a 30 ns supply ramp at tt and ff and 200 ns at ss (development runs), and its eight `vpre` levels run from 0.210 to 0.450 V at tt in steps of 34.3 mV.

### Output buffer

| Row | ss | Limit | Run |
|---|---|---|---|
| `duty` (%, largest distance from 50% over 20 seeds) | 1.556 | at most 5 | `buffer` at ss |

### Logic

| Row | Figure | Limit | Run |
|---|---|---|---|
| `logic_bench` | 0 failures of 32 cases | 0 | `logic` bench, model with the Verilated logic |
| `logic_reset` | 0 unknown outputs | 0 | `logic` bench, Icarus reset test |

The logic bench runs the Verilated `pll_logic` inside the loop model and checks each case against an answer worked out from the parameter tables alone (`benches/logic/README.md` lists the cases). The gain calibration counts every `vpre` level of the chosen band and takes the pump code from the slope between the two levels around each channel's lock voltage, so a cold start now locks 217 µs after the channel load (band search 11 µs, tuning curve 147 µs, RC calibration 55 µs, lock), within 5.3% of the target crossover on the tt and ss parameter files and 10.0% under it on the ff file, where the calibration picks pump codes 7 and 8 and one code is about 14% of the current.

### Loop, from the model

The `model` bench measures the blocks at its corner (filter per trim code, every band's frequency against `vctrl` from 0.10 to 0.60 V, pump currents against the output voltage at codes 1, 8 and 31, `vpre` levels, preset switch, detector and divider delays) and runs the C++ loop model with the Verilated logic on them, cold start and calibration included. The figures are the model's on the schematic block measurements of the CI run.

| Corner | Channel | Band, lock `vctrl` | Bandwidth | Peaking |
|---|---|---|---|---|
| tt | integer n = 16 (4.0 GHz) | 9, 0.326 V | 10.36 MHz | 1.16 dB |
| tt | integer n = 19 (4.75 GHz) | 5, 0.344 V | 10.08 MHz | 1.18 dB |
| tt | integer n = 20 (5.0 GHz) | 3, 0.285 V | 10.24 MHz | 1.16 dB |
| tt | n = 19, K = −247 (4.844 GHz), window top after a change | 6, 0.444 V | 8.17 MHz | 1.38 dB |
| tt | n = 16, K = 213 (4.152 GHz), window bottom after a change | 6, 0.206 V | 9.36 MHz | 1.23 dB |
| ss | integer n = 16 (4.0 GHz) | 8, 0.303 V | 10.75 MHz | 1.01 dB |
| ss | integer n = 17 (4.25 GHz) | 7, 0.327 V | 10.42 MHz | 1.03 dB |
| ss | integer n = 20 (5.0 GHz) | 3, 0.242 V | 10.28 MHz | 1.04 dB |
| ss | n = 19, K = −64 (4.867 GHz), window top after a change | 5, 0.445 V | 6.97 MHz | 1.34 dB |
| ss | n = 17, K = 387 (4.423 GHz), window bottom after a change | 5, 0.207 V | 9.90 MHz | 1.07 dB |
| ff | integer n = 16 (4.0 GHz) | 11, 0.319 V | 8.95 MHz | 1.32 dB |
| ff | integer n = 18 (4.5 GHz) | 7, 0.314 V | 8.88 MHz | 1.32 dB |
| ff | n = 18, K = −116 (4.611 GHz) | 7, 0.342 V | 10.02 MHz | 1.22 dB |
| ff | integer n = 20 (5.0 GHz) | 4, 0.323 V | 10.03 MHz | 1.22 dB |
| ff | integer n = 20 (5.0 GHz), window top after a change | 7, 0.435 V | 9.69 MHz | 1.25 dB |
| ff | n = 16, K = −399 (4.075 GHz), window bottom after a change | 7, 0.203 V | 8.62 MHz | 1.35 dB |

| Row | tt | ss | ff | Limit |
|---|---|---|---|---|
| `bandwidth` | 8.17 to 10.36 MHz | 6.97 to 10.75 MHz | 8.62 to 10.03 MHz | 4 to 12 MHz |
| `peaking` | 1.38 dB | 1.34 dB | 1.35 dB | at most 1.5 dB |
| `relock`, up and down | 576 and 800 ns | 944 and 956 ns | 780 and 748 ns | 1000 ns |

The relock row takes the largest change inside one band, from one end of the window to the other and back (band 6 at tt, 692 MHz; band 5 at ss, 444 MHz; band 7 at ff, 925 MHz). The last picoseconds of a relock decay with the filter zero R1·C1, so the RC calibration aims at 120 ns, and the gain calibration aims at a 7.0 MHz crossover. At ss the trim cannot reach 120 ns (its end code gives 141 ns), so the calibration takes the end code and sets `trim_at_end`, and relock is slowest there. Peaking is highest at the top of the window, where the tuning slope falls; it was 1.71 dB at ss when the calibration took its slope from a fixed pair of levels (design failures). Window-end figures and relock move with oscillator table changes of a few parts in 100,000, because the window-end channels and the 1 ps crossing move with the table (pending list, `model_noise`). Jitter and spurs have no figure, because the model carries no noise sources yet.

Relock against the size of the change comes from `make relock-table` (`pllmodel relock-sizes` on the committed parameter files of each corner, which the model bench's block decks wrote in development runs identical to the CI run's). Each change starts at the bottom of the window of the band nearest 4.5 GHz and goes up by a share of the window, then back down.

| Share of the window | tt change, up / down | ss change, up / down | ff change, up / down |
|---|---|---|---|
| 1/8 | 98 MHz, 660 / 644 ns | 77 MHz, 760 / 764 ns | 100 MHz, 616 / 588 ns |
| 1/4 | 173 MHz, 712 / 688 ns | 152 MHz, 836 / 824 ns | 250 MHz, 692 / 588 ns |
| 1/2 | 348 MHz, 776 / 740 ns | 240 MHz, 888 / 880 ns | 500 MHz, 736 / 684 ns |
| 3/4 | 521 MHz, 796 / 772 ns | 327 MHz, 908 / 916 ns | 750 MHz, 780 / 544 ns |
| Whole window | 693 MHz, 576 / 800 ns | 444 MHz, 944 / 956 ns | 925 MHz, 780 / 748 ns |

Small changes take almost as long as large ones, because a relock to within 1 ps ends on the decay of the filter zero, which does not depend on the size of the change. The whole-window change up at tt is faster than the smaller ones because its channel calibrates to a higher pump code (13 against 11).

### Closed loop on transistors

The closed-loop bench (`benches/loop.py`) runs in the sign-off at tt only, because its runs take about 49 minutes of CPU a corner. It takes its band, trim and pump code from the model's calibration (band 5, pump code 11, trim 2 at tt; band 5, code 16, trim 0 at ss), and its behavioural oscillator and divider delay from the model's own tables, so both sides of the settling run's comparison run one oscillator. Both runs hold the pump code from power-up and start the loop at 1.2 µs, once the pump's up side has settled, with the filter held at the lock voltage until then. The ten transistor cycles start on the mean quantization phase of their bits. The loop's response to the dither is taken out of the drift with the model. The tt column is the CI run of commit a9254b2 (which printed the same figures as the development run); the ss column comes from development runs with the model bench's parameter file:

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| `lock_drift_ps` | 0.388 | 0.223 | stopped | at most 2 | settling run, n = 18, K = 77, M = 1000, 151 and 162 cycles |
| `start_error_ps` | 128.1 | 128.1 | stopped | at least 100 | settling run |
| `count_errors` | 0 | 0 | stopped | 0 | ten transistor cycles |
| `correction_sign` | 1.000 | 1.000 | stopped | at least 1 | ten transistor cycles |
| `model_error_pct`, settling / ten cycles | 4.53 / 21.34 | 5.67 / 30.7 | stopped | at most 20 | both runs against `pllmodel trajectory` |
| `power_mw` | 1.314 | 1.228 | | at most 12 (tt) | ten transistor cycles |
| CPU (s): block decks, settling, ten cycles | 345, 1191, 1410 | about 400, 1122, 1503 | | 1800 in all | |

The ten cycles miss the model agreement because the schematic's `vctrl` climbs 0.3 mV (tt) to 0.9 mV (ss) above the model's over the cycles. Fitted against the phase error, the pump charge of each cycle has an offset of 0.11 fC at tt and 0.14 fC at ss (about 4 ps of phase), which the model's pump table does not hold. The pump table itself is not the cause: code 11 at tt and code 16 at ss, measured on their own, agree with the model's scaled tables within 0.01% and 0.3% near the lock voltage. At ff both runs stop with "timestep too small", on a detector or buffer edge of the settling run and 10 ns after the ring starts in the ten cycles (see the failure notes). `plots/lock_tt.png` is the tt settling run. The drift holds on a second fraction with another modulus as well: n = 18, K = 311, M = 1597 (`make lock-channel`, a development run at tt on the tt parameter file before the start at 1.2 µs) read 0.185 ps of drift from a 125.6 ps start, with the model within 18.0% of the step over that settling run (1371 s of CPU).

### CPU of the benches

| Bench | tt | ss | ff | Budget a corner |
|---|---|---|---|---|
| `vco` | 373 s | 367 s | 395 s | 240 s |
| `vco_mismatch` | 523 s | 528 s | 550 s | 300 s |
| `pfdcp` | 436 s | 445 s | stops in its power-up | 240 s |
| `buffer` | | 182 s | | 120 s, once |
| `model` | 541 s | 525 s | 403 s | 300 s |
| `logic` | 30 s, once | | | 180 s, once |
| `loop` | 2946 s (block decks 345, settling run 1191, ten cycles 1410) | not run | not run | 1800 s |

The figures are CPU seconds printed by each bench in the CI run of commit a9254b2 (a clean clone with an empty HOME, nproc = 8). The sign-off runs its benches side by side on the 8 cores, and the same benches took 36 to 62% more CPU there than in the run of aaa42d0 (vco 230 s at tt, vco_mismatch 330 s, model 344 s), which did not run the closed loop. The fault `fault_circuit_model` runs the `model` bench again at every corner (388, 378 and 425 s) and `fault_logic` the `logic` bench once (28 s). The benches and faults took about 158 minutes of CPU, and with about 7 minutes of build and tests the whole CI run is about 165 minutes of CPU, under the 200 but over the 120 aimed at. It took 3815 s (64 minutes) of wall time on 8 cores, most of it the `loop` bench at tt, which runs alone after the others, so a 2-core machine needs about 85 minutes. Every bench but `logic` is over its budget at some corner (pending list, `bench_cpu`): most of the time goes into the rings' 1 to 4 ps steps and into bias start-ups at steps small enough for the kit's models, which have no voltage limiting.

## Channels

| Channel | Divide ratio | Output |
|---|---|---|
| Integer, n = 16 to 20 | n | 250 MHz × n |
| Fractional, n = 16 to 19 | n + 1/2 + K/(2M) on average | 250 MHz × (n + 1/2 + K/(2M)) |

M is any value from 3 to 1600 (12 bits) and K is a signed 12-bit word. The modulator is stable for |K| up to about 0.77 M from reset, and the register block accepts |K| ≤ floor(2M/5), which leaves a margin for channel changes and start states (see the modulator notes). The channel spacing is 125 MHz / M, for example 125 kHz at M = 1000.

## What changed from the 1993 prototype

Riley, Copeland and Kwasniewski ("Delta-Sigma Modulation in Fractional-N Frequency Synthesis", Section V) closed a discrete loop at 405 MHz with a 10 MHz reference, an ECL 40/41 divider and a 30 kHz loop bandwidth, and played the modulator's bits from a RAM. We keep their technique, a single-bit third-order modulator with the precomputed K+M or K−M feeding the first accumulator, and change the rest for an on-chip clock.

| Prototype | robin-frac | Why |
|---|---|---|
| 10 MHz reference | 250 MHz reference | A system clock reference is fast, and a high comparison rate pushes the modulator's shaped noise far above the loop bandwidth. |
| 40/41 dual-modulus divider | Chain of four 2/3 cells, ratio 16 + p, used as n or n + 1 with n from 16 to 19 (20 for integer channels) | One divider covers every channel of the 4.0 to 5.0 GHz range from 250 MHz, and its first cell runs at the oscillator frequency. |
| 30 kHz bandwidth | 4 to 12 MHz closed-loop bandwidth (about 8 MHz planned) | A ring oscillator is far noisier than a discrete tank, so the loop must be wide to suppress it, and it must relock within 1 µs. The third pole of the filter removes the shaped noise above the bandwidth. |
| Bits stored in RAM | Modulator in logic, clocked by the divider output | The modulator must run in real time and follow channel changes. |
