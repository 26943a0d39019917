# Logic bench

The logic bench runs the Verilated `pll_logic` inside the event-driven loop model and closes both of its loops there: the calibration loop of the sequencer and the phase loop through detector, pump, filter, oscillator and divider. Each case starts from reset, loads a channel and then disturbs the loop or the register port. Every check compares what the logic did with an answer that the bench works out from the parameter tables alone, never from the logic's own arithmetic.

The sign-off runs it as the command bench `logic`:

```
make logicbench            # the bench, the reset testbench and the spectrum tool
python3 benches/logic/run.py
```

`run.py` builds nothing. It runs `build/logicbench/logic_bench tests/cases/logic/bench.txt`, the Icarus reset test `build/logic/pll_logic_reset_tb.vvp` and the modulator spectrum (see below), and prints `cases`, `failures`, `reset_unknowns` and `ntf_error_db` with the CPU time of each part. It exits non-zero when any program cannot run, refuses its input or prints garbled figures. A failed case is printed as `# case NAME: MISS what was seen` and counted in `failures`, and the lines above it give the codes and figures of the run.

`make logicbench-test` runs the tests of the known answers (trim code, searched band, lone-band sets, crossover and garbled inputs).

## Inputs

`tests/cases/logic/bench.txt` names the parameter sets and the two design targets that the checks use: the crossover Icp·R1·Kvco/(2πN) that the gain calibration aims at, and the nominal R1·C1. Both must follow `CROSSOVER_KHZ` and `ZERO_TARGET_NS` of the sequencer. A set is a parameter file of the model with scalings on top. The `tt`, `ss` and `ff` sets are the files that the model bench's block decks write at each corner. `ss_like` and `ff_like` are tables with scaled frequencies, passives and supply, kept from before the measured files existed, and the case names say so. The sets for the end bands and the trim ends are derived from `tt` by the bench itself, so they follow new tables.

## Cases

| Case | Stimulus | Known answer |
|---|---|---|
| `cold_start_SET_integer`, `_fractional` | Reset and load n = 18, and n = 18, K = 77, M = 1000 | Band nearest the target at the middle `vpre` level (within one count), `ctrim` from R1·C1 of the table (±1), crossover within 10%, mean ratio n + 1/2 + K/2M, oscillator within 20 ppm of the target, `vctrl` inside 0.20 to 0.45 V, no `lol` |
| `band_0_only`, `band_15_only` | 5.0 and 4.0 GHz on tables scaled so that one end band alone reaches them | That band, lock inside the window |
| `lock_near_window_low`, `_high` | Band forced, channel whose lock falls at 0.215 and 0.435 V | `vctrl` within 10 mV of the table, crossover within 10% |
| `calibration_fails` | Locked, oscillator pinned at 3.2 GHz, then a channel outside the band | `cal_fail`, `lol`, `preset` high, `icp` 0, band and `ctrim` of the last channel, whose mean ratio stays |
| `trim_margin_tt`, `_ss`, `_ff` | Reset and load n = 18, K = 77, M = 1000 on the measured corner | Lock, no `cal_fail`, no `trim_at_end`, and `ctrim` from 2 to 13, so the nominal die keeps two codes at either end of the trim |
| `trim_low_end`, `trim_high_end` | R1·C1 spread 1.5 codes past either end | End code, `trim_at_end`, lock |
| `kvco_minus_30_n20` | Kvco ×0.7 about the window middle, integer n = 20 | Crossover within 10% with the reduced slope |
| `oscillator_10mhz_short` | Oscillator pinned 10 MHz short when the loop closes | `lock` never rises, `lol` rises |
| `oscillator_10mhz_short_after_lock` | The same after lock | `lock` falls, `lol` rises, no new lock |
| `reference_stopped` | Reference stopped while locked | `lock` falls and `lol` rises 8 to 14 divider edges after the last reference edge, and both hold |
| `modulus_1600_to_3` | K = −640, M = 1600 to K = 1, M = 3 in one band | Mean ratio 18.667 ± 3/96 over the 96 divider cycles from 16 reference cycles after the load |
| `modulus_before_and_after_k` | K = 400, M = 1000 to K = 38, M = 100, with M written before and after the word | The old ratio until the load, the new one right after it, no `reg_error`, same band |
| `illegal_*` | n = 15 and 21, fractional n = 15 and 20, M = 2, K = ±410 at M = 1023 | `reg_error`, `lock` held, old mean ratio |
| `kmax_accepted` | K = ±400 at M = 1000 and ±409 at M = 1023 | No `reg_error`, lock on the new ratio |
| `lock_low_during_change` | K = 77 to K = −300 in one band | `lock` low two cycles after the load, back 1024 to 2274 cycles after it within 100 ppm, no `lol`, no search |
| `loss_of_lock_without_autorelock` | Oscillator moved 1.5 GHz while locked | `lock` falls, `lol` rises and holds until STATUS is read, no search |
| `loss_of_lock_with_autorelock` | The same with `autorelock` | New search, lock in the band that the tables give for the moved oscillator, `lol` held |

The `trim_margin` cases cover the trim law's centring. On the filter and logic from before the re-centring (trim ×0.6 to ×1.7), `trim_margin_ss` misses with `ctrim` 0 and `trim_at_end`, where the measured table puts the ideal code at −1.2.

A fractional window of W divider cycles is held to 3/W. The first accumulator over 2M is the running sum of b minus the fraction, and its span stayed under 1.8 on every channel here.

A probe sits between the model and the logic. It presents a channel word without a load, which the model's port has no call for, and it watches `lock` and `lol` at every evaluation, so a glitch between two reference cycles is seen too.

## Modulator spectrum

The spectrum check compares the modulator's output spectrum with the noise transfer function of its own loop. `modulator_stream` makes a cold start of the Verilated logic in the loop model on the `tt` set at n = 18, K = 77, M = 1000, and from lock on it takes the last accumulator `a3` (the quantizer input v) and the bit `b` (the output y = ±M) at 2^17 divider edges. Both signals carry `public_flat_rd` in `rtl/modulator.sv`, so they are read from the Verilated model as they are, and each sample is checked against `p`. The stream is written to `build/bench/logic/stream_18_77_1000.txt`:

```
# comment lines
samples 131072
v y
14252 1000
...
```

`spectrum` fits the quantizer gain k as the least-squares slope of y on v (about their means), forms e = y − k·v and predicts the spectrum of y as |NTF_k|² times the measured spectrum of e. With D = 1 − z⁻¹, the chain of `rtl/modulator.sv` gives D³V = K − z⁻¹(1 + 5D + 13D²)Y, so

```
NTF_k = D^3 / (D^3 + k z^-1 (1 + 5 D + 13 D^2))
```

At k = 1/17 this has the poles and zeros of equation 11 of Riley, Copeland and Kwasniewski ("Delta-Sigma Modulation in Fractional-N Frequency Synthesis", Section IV-B). Because e is taken from the same samples, Y = NTF_k·E holds exactly for any k apart from the DC term, so what is left over comes from the averaging. Both spectra are Welch averages with a periodic Hann window and 2048-sample segments overlapping by half (127 segments). `ntf_error_db` is the rms of 10 log10(measured/predicted) over bins 16 to 1024, that is from 1/128 to 1/2 of the divider rate (about 2 to 125 MHz). We start at bin 16 because the window's main lobe averages |NTF|², which rises by 60 dB a decade, and that alone biases a white error by 1.2 dB at bin 4, 0.33 dB at bin 8 and 0.08 dB at bin 16.

A stream that repeats within one segment is refused, since its lines fall between the bins. K = ±400 at M = 1000 repeats every 20 cycles. Note that K = 77 is periodic as well: within eight steps of reset it enters a cycle of 4000 divider cycles. We therefore keep the segment at 2048, which places about two lines in every bin. The tool also refuses a stream shorter than 2^16 samples, a count that disagrees with the header, a garbled line and a y with more than two levels.

`make spectrum-test` runs `build/logicbench/spectrum_tests`, whose streams come from a copy of the chain with 64-bit accumulators and any feedback multiples, and then the tool itself on a Verilated stream at K = 400 and on a missing file. The figures below are from that run and, for the first row, from `run.py`.

| Stream | `ntf_error_db` | Expected |
|---|---|---|
| Verilated logic, K = 77, M = 1000 (the bench) | 0.038 dB | met (row: at most 2 dB) |
| Chain copy, K = 77, M = 1000 and K = −311, M = 1597 | 0.038 and 0.029 dB | under 0.1 dB |
| K = 77 with its measured spectrum doubled | 3.01 dB | 3.0 dB, rejected |
| Second-order chain (multiples 1 and 2) offered as third order | 18.1 dB | about 18 dB, rejected |
| The same against its own loop | 0.029 dB | under 0.1 dB |
| 19M in place of 13M | 2.63 dB | rejected |
| 4M in place of 5M | 0.65 dB | rejected (listed miss) |
| 12M in place of 13M | 0.63 dB | rejected (listed miss) |
| v and y exchanged | 50.5 dB | rejected (the file is refused before that) |
| K = 400 at M = 1000, chain copy and Verilated logic, and K = 125 at M = 1000, chain copy | refused | periods of 20 and 32 cycles |

A change of one multiple by a single step moves the spectrum by only 0.63 to 0.65 dB rms, under the 2 dB row, so those two cases print `listed miss:` and do not fail the test. The stream with 4M reads 0.033 dB against its own loop, so the tool resolves the change, but the row does not. The tool takes 0.2 s of CPU and the stream 5 to 7 s.

## Planted fault

`tests/faults/logic_band_neighbour.patch` makes the band search look for the unmeasured neighbour on the wrong side, so band 0 is never counted. On a patched copy `band_0_only` ends on band 1 with `vctrl` near 0.5 V, and `failures` is 1.
