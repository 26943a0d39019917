# robin-frac datasheet

robin-frac is a fractional-N clock synthesizer for the general clock generator of a system on chip. It multiplies a 250 MHz reference to 4.0 to 5.0 GHz on ASAP7 FinFETs at 0.7 V ±5%, from −40 to 125 °C. A third-order single-bit delta-sigma modulator dithers a 2/3-cell divider between n and n + 1, a charge pump and a passive third-order filter steer a four-stage ring oscillator, and a 4-bit band bank gives the range.

This is a pre-layout design on predictive models. Every figure below names the run that made it and comes from the schematic (transistors with their wire loads) unless it says it comes from the model.

## Results

Every figure below comes from the schematic (transistors with their wire loads, no layout) unless it says it comes from the model. The oscillator, detector and pump, buffer and logic figures come from the sign-off run of CI (`signoff run signoff/fracn.toml` in a clean clone of commit 3f385b7, 8 cores), and the model figures from development runs of the `model` bench (`python3 benches/model.py --corner C`); each table names its bench. Every later CI run leaves its figures in `spec/values.csv`. What is not met or not built yet stands in `signoff/pending` with its reason.

### Oscillator

| Row | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| `osc_low` (GHz) | 3.015 | 2.930 | 3.218 | at most 4.0 | `vco` |
| `osc_high` (GHz) | 6.376 | 6.398 | 6.446 | at least 5.0 | `vco` |
| `band_overlap` (%) | 69.0 | 38.4 | 83.2 | at least 20 | `vco` |
| `divider_count` | 0 | 0 | 0 | 0 | `vco` |
| `osc_low_mismatch` (GHz, highest of 20 seeds) | 3.205 | 3.050 | 3.510 | at most 4.0 | `vco_mismatch` |
| `osc_high_mismatch` (GHz, lowest of 20 seeds) | 5.929 | 6.129 | 5.801 | at least 5.0 | `vco_mismatch` |
| `band_overlap_mismatch` (%, smallest of 20 seeds) | 68.09 | 37.43 | 82.43 | at least 20 | `vco_mismatch` |
| `vco_mismatch_samples` | 20 | 20 | 20 | at least 20 | `vco_mismatch` |

The `vctrl` share of the ring is a source-degenerated device (6.6 kΩ), so the tuning slope of every band stays within 1.2% of its mean over 0.20 to 0.45 V at tt, 19.0% at ss and 6.0% at ff (limit ±25%). Kvco in the bands in use (3 to 5) is 2.97 to 3.21 GHz/V at tt, 1.74 to 1.99 at ss and 4.09 to 4.50 at ff, because the degeneration resistor follows the resistor spread. Every band tunes at least 15.3% of its frequency at tt (9.25% at ss), and the largest code step is 5.16% at tt. The ring's fixed current has a mismatch sigma of 2.64% at tt, 2.03% at ss and 3.31% at ff over seeds 1 to 20 (budget 3%, so ff misses by 0.31 points). The fixed-current sigma comes from development runs of the `vco_mismatch` bench (tt and ss with a 0.3% settling limit, ff with the final 0.5%).

### Detector and pump

| Row | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| `static_phase` (ps, worst of 20 dies and codes 7 and 17) | 11.29 | 15.03 | 9.93 | at most 25 | `pfdcp` |
| `static_phase_samples` | 20 | 20 | 20 | at least 20 | `pfdcp` |
| Icp sigma, up/down at code 7 (%) | 1.40 / 1.43 | 1.57 / 1.53 | 1.55 / 1.77 | 2 (budget) | `pfdcp` |
| Icp sigma, up/down at code 17 (%) | 1.59 / 1.40 | 1.62 / 1.49 | 1.65 / 1.56 | 2 (budget) | `pfdcp` |
| Burst current sigma at code 4 (%) | 1.57 | 1.48 | 1.71 | 2 (budget) | `pfdcp` |

Each die of the `pfdcp` bench has its own bias block, detector, pump, filter and kit inverters, and the bench runs the codes 7 and 17 (the range the gain calibration is expected to pick; the model does not yet hand the bench its own picks). Up and down currents agree within 0.57% at tt and 4.1% at ss over 0.20 to 0.45 V. With up held on at code 31, the dummy node follows `out` within 42 mV at tt, 58 mV at ss and 37 mV at ff, and the error grows in proportion to the current, so the buffer does not saturate. The bias block starts from zero in 0.82 µs at tt, 0.88 µs at ss and 0.74 µs at ff (`bias` bench), and its eight `vpre` levels run from 0.210 to 0.450 V at tt in steps of 34.3 mV.

### Output buffer

| Row | ss | Limit | Run |
|---|---|---|---|
| `duty` (%, largest distance from 50% over 20 seeds) | 1.556 | at most 5 | `buffer` at ss |

### Logic

| Row | Figure | Limit | Run |
|---|---|---|---|
| `logic_bench` | 0 failures of 30 cases | 0 | `logic` bench, model with the Verilated logic, 31 s of CPU |
| `logic_reset` | 0 unknown outputs | 0 | `logic` bench, Icarus reset test |

The logic bench runs the Verilated `pll_logic` inside the loop model and checks each case against an answer worked out from the parameter tables alone (`benches/logic/README.md` lists the cases). A cold start on tt parameters locks 160 µs after the channel load, at pump code 11 or 12, within 3.6% of the target gain.

### Loop, from the model

The `model` bench measures the blocks at its corner (filter per trim code, every band's frequency against `vctrl` from 0.10 to 0.60 V, pump currents against the output voltage at codes 1, 8 and 31, `vpre` levels, preset switch, detector and divider delays) and runs the C++ loop model with the Verilated logic on them, cold start and calibration included. The figures below are from `python3 benches/model.py --corner C` (model on schematic block measurements). At ff the bench gives no figure yet, because its pump deck stops in the bias block (pending list).

| Channel | tt bandwidth | tt peaking | ss bandwidth | ss peaking |
|---|---|---|---|---|
| 4.0 GHz | 10.30 MHz | 1.16 dB | 10.41 MHz | 1.03 dB |
| 4.75 GHz at tt, 4.25 GHz at ss | 10.02 MHz | 1.18 dB | 10.10 MHz | 1.05 dB |
| 5.0 GHz | 10.16 MHz | 1.17 dB | 9.95 MHz | 1.07 dB |
| Top of the window after a change inside the band (0.449 V at tt, 0.448 V at ss) | 7.42 MHz | 1.37 dB | 5.38 MHz | 1.71 dB |
| Bottom of the window after a change inside the band (0.201 V at tt, 0.205 V at ss) | 8.53 MHz | 1.33 dB | 8.80 MHz | 1.13 dB |

| Row | tt | ss | ff | Limit |
|---|---|---|---|---|
| `bandwidth` | 7.42 to 10.30 MHz | 5.38 to 10.41 MHz | no figure | 4 to 12 MHz |
| `peaking` | 1.37 dB | 1.71 dB | no figure | under 1.5 dB |
| `relock`, up and down | 712 and 768 ns | 956 and 952 ns | no figure | 1000 ns |

The relock row takes the largest change inside one band, from one end of the window to the other and back (a whole band, about 650 MHz). The last picoseconds of a relock decay with the filter zero R1·C1, so the RC calibration aims at 120 ns, not at the 160 ns of the nominal filter, and the gain calibration aims at a 7.0 MHz crossover, which keeps the damping and puts the bandwidth near 10 MHz. With the zero at 160 ns a whole-band change took 1060 ns. At ss the trim cannot reach 120 ns (its smallest step gives 0.6 × 1.44 of the nominal, 138 ns), so the calibration takes the end code and sets `trim_at_end`, and relock is set by 138 ns there. The relock time against the size of the change has not been tabulated yet, since the model's relock command measures the whole-band change only. Jitter and spurs have no figure, because the model carries no noise sources yet.

### Closed loop on transistors

The closed-loop bench (`benches/loop.py`) is out of the sign-off for now, so `lock`, `lock_typical`, `lock_start`, `cycle_count`, `correction`, `power_analog` and `model_agreement` have no figure in CI and stand in the pending list. The bias block was made larger to meet its mismatch budgets, and with it the settling deck's operating point fails at tt, while a power-up from 0 V needs about 0.8 µs of bias start-up before the loop can run. The powered-up settling run works at tt: on n = 18, K = 77, M = 1000 (band 5, pump code 10 and trim 5 from the bench's own rule, lock `vctrl` 0.338 V) it started 148 ps late and read 2.13 ps of drift over the last two 32-cycle windows, with the loop's response to the dither not yet taken out (3439 s of CPU with its oscillator decks). The ten transistor cycles do not run yet, because the whole transistor top cannot afford the bias start-up at a 1 ps step. The last landed design met these rows at tt and ss on K = 125 with pump code 16 (0.006 ps drift, 150 ps start, no count error, correction 1.00 and 1.03 mW at tt).

### CPU of the benches

| Bench | tt | ss | ff | Budget a corner |
|---|---|---|---|---|
| `vco` | 413 s | 407 s | 432 s | 240 s |
| `vco_mismatch` | 650 s | 648 s | 681 s | 300 s |
| `pfdcp` | 954 s | 969 s | 2275 s | 240 s |
| `buffer` | | 432 s | | 120 s, once |
| `logic` | 29 s, once | | | 180 s, once |
| `model` | 846 s | 820 s | no figure | 300 s |

The figures are CPU seconds printed by each bench in the CI run named above (the `model` bench in development runs). That run shared the machine with development runs, up to a load of 15 on 8 cores, which raised CPU time by up to about 20% against an idle machine (the `vco` bench took 343 s at tt idle against 413 s here). Every die of the mismatch benches carries its own bias block, which needs about 0.8 µs to start from 0 V, and at ff the pump decks need gear with 1 ns steps. These budgets are missed and listed in the pending list.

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
