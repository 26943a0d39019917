# Logic bench

The logic bench runs the Verilated `pll_logic` inside the event-driven loop model and closes both of its loops there: the calibration loop of the sequencer and the phase loop through detector, pump, filter, oscillator and divider. Each case starts from reset, loads a channel and then disturbs the loop or the register port. Every check compares what the logic did with an answer that the bench works out from the parameter tables alone, never from the logic's own arithmetic.

The sign-off runs it as the command bench `logic`:

```
make logicbench            # the bench and the reset testbench
python3 benches/logic/run.py
```

`run.py` builds nothing. It runs `build/logicbench/logic_bench tests/cases/logic/bench.txt` and the Icarus reset test `build/logic/pll_logic_reset_tb.vvp`, and prints `cases`, `failures` and `reset_unknowns` with its CPU time. It exits non-zero when either program cannot run or prints garbled figures. A failed case is printed as `# case NAME: MISS what was seen` and counted in `failures`, and the lines above it give the codes and figures of the run.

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

## Planted fault

`tests/faults/logic_band_neighbour.patch` makes the band search look for the unmeasured neighbour on the wrong side, so band 0 is never counted. On a patched copy `band_0_only` ends on band 1 with `vctrl` near 0.5 V, and `failures` is 1.
