# robin-frac

robin-frac is a fractional-N clock synthesizer for the general clock generator of a system on chip. It produces 4.0 to 5.0 GHz from a 250 MHz reference on ASAP7 FinFETs at 0.7 V, and it is designed at transistor level in ngspice. A third-order single-bit delta-sigma modulator (Riley, Copeland and Kwasniewski, "Delta-Sigma Modulation in Fractional-N Frequency Synthesis", Section IV) dithers a 2/3-cell divider between n and n + 1, so the mean ratio is n + 1/2 + K/(2M) with a programmable, non-power-of-two M.

```
          +-----+ up,dn +------------+     +------------+ vctrl +--------------+ outp,outn
 ref ---->| pfd |------>| chargepump |---->| loopfilter |------>| vco          |---+--------+
     +--->+-----+       +------------+     +------------+       | band[3:0]    |   |        |
     |                  preset,icp[4:0] ^   ctrim[3:0] ^         +--------------+ +-v------+ +-v------+
     |                    ^ vpre,nbias,pbias           |                ^ nring   | outbuf | | outbuf |
     | div   +---------+  |  +------+------------------+----------------+         +---+----+ +---+----+
     +-------| divider |<-+--| bias |                  |                         clk_out        |
     |       | 4 div23 |<-+--+------+------------------+------------------------------------------+
     |       +---------+  |                            |
     |          ^ p[3:0]  |   ^ vsel[2:0]              |
     |       +--+---------+---+------------------------+----------+
     +------>| logic: modulator (divider clock); sequencer, band   |<-- ref, reset, register port
             | search, RC and gain calibration, lock, registers    |--> lock, lol
             +-----------------------------------------------------+
```

## Results

All figures come from the schematic (transistors with their wire loads, no layout) or, where marked, from the C++ loop model on the schematic block measurements of the same bench. They are from the sign-off run of CI (`signoff run signoff/fracn.toml` in a clean clone); every CI run leaves its figures in `spec/values.csv`. The [datasheet](doc/datasheet.md) gives every row at the three corners with its run and CPU.

| Row | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| `osc_low` | 3.015 GHz | 2.930 GHz | 3.219 GHz | at most 4.0 GHz | `vco` bench, band 15 at 0.20 V |
| `osc_high` | 6.375 GHz | 6.398 GHz | 6.447 GHz | at least 5.0 GHz | `vco` bench, band 0 at 0.45 V |
| `band_overlap` | 69.0% | 38.3% | 83.2% | at least 20% | `vco` bench |
| `divider_count` | 0 | 0 | 0 | 0 | `vco` bench |
| `osc_low_mismatch` | 3.205 GHz | 3.050 GHz | 3.510 GHz | at most 4.0 GHz | `vco_mismatch` bench, 20 seeds |
| `osc_high_mismatch` | 5.926 GHz | 6.126 GHz | 5.799 GHz | at least 5.0 GHz | `vco_mismatch` bench, 20 seeds |
| `band_overlap_mismatch` | 68.1% | 36.9% | 82.5% | at least 20% | `vco_mismatch` bench, 20 seeds |
| `static_phase` | 6.9 ps | 6.8 ps | no figure | at most 25 ps | `pfdcp` bench, 20 dies, the calibration's lowest and highest pump code |
| `duty` | | 1.56% | | at most 5% | `buffer` bench at ss, 20 seeds |
| `bandwidth` | 8.17 to 10.36 MHz | 6.97 to 10.75 MHz | 8.62 to 10.03 MHz | 4 to 12 MHz | `model` bench (model) |
| `peaking` | 1.38 dB | 1.34 dB | 1.35 dB | at most 1.5 dB | `model` bench (model) |
| `relock` | 576 / 800 ns | 944 / 956 ns | 780 / 748 ns | 1000 ns | `model` bench (model), whole-window change up and down |
| `lock_typical`, `lock` | 0.388 ps | 0.223 ps (development) | no figure | at most 2 ps | `loop` bench, settling run (tt in CI, ss in development) |
| `lock_start` | 128.1 ps | 128.1 ps (development) | no figure | at least 100 ps | `loop` bench, settling run (tt in CI, ss in development) |
| `cycle_count` | 0 | 0 (development) | no figure | 0 | `loop` bench, ten transistor cycles (tt in CI, ss in development) |
| `correction` | 1.000 | 1.000 (development) | no figure | at least 1 | `loop` bench, ten transistor cycles (tt in CI, ss in development) |
| `model_agreement` | 4.53% / 21.34% | 5.67% / 30.7% (development) | no figure | at most 20% | `loop` bench, settling run / ten cycles against the model (tt in CI, ss in development) |
| `power_analog` | 1.314 mW | | | at most 12 mW | `loop` bench, ten transistor cycles (CI) |
| `logic_bench` | 0 of 32 cases failed | | | 0 | `logic` bench (model with the Verilated logic) |
| `logic_reset` | 0 unknown outputs | | | 0 | `logic` bench (Icarus reset test) |

The pump bench has no ff figure, because its 20-die deck stops in its power-up at ff. The closed loop on transistors runs in the sign-off at tt only: its runs take about 49 minutes of CPU a corner, and three corners would take the sign-off past 200 minutes. Its ss figures above come from development runs, and at ff both of its runs stop, where one Newton attempt ends in NaN under the kit's transistor cards. The ten transistor cycles miss the model agreement at tt and ss (see the datasheet). Those rows, the noise rows and the logic flow's rows are in [signoff/pending](signoff/pending) with their reasons.

## Getting started

`make all` builds everything from source (kit cells, device tables, the modulator, the logic, the loop model and the logic bench), and two more commands run the main jobs:

| Command | What it does |
|---|---|
| `make loop` | The closed loop at the typical corner (block decks, settling run and ten transistor cycles), with its lock plot in `plots/lock_tt.png`; `make loop CORNER=ss` runs it at ss |
| `make test` | The tests: the modulator and logic testbenches, the loop model's unit tests, the logic bench's own tests, the co-simulation check, and the unit tests of every measurement script |

`make vco CORNER=ss` runs one bench at one corner (likewise `vco_mismatch`, `pfdcp`, `buffer`, `model-bench` and `logic-bench`), and `make plots` remakes the committed plots. `make relock-table` gives the model's relock time against the size of the change at every corner, and `make lock-channel` runs the settling run on a second fraction (n = 18, K = 311, M = 1597) at tt.

## Tools

| Tool | Used for |
|---|---|
| ngspice 45 with OSDI and XSPICE (`d_cosim`) | every analog bench and the closed loop |
| ASAP7 PDK (`$PDK_ROOT/asap7`) | BSIM-CMG models and the kit's standard cells |
| Icarus Verilog 13 | the logic's testbenches, its reset test and the modulator's co-simulation in ngspice |
| Verilator and Yosys | lint of the logic; Verilator also builds the logic into the C++ loop model |
| g++ (C++17) with Eigen 3 (Debian's `libeigen3-dev`, installed by `.ci/run`) | the loop model and the logic bench |
| Python 3.11 with NumPy, pytest and Matplotlib | bench scripts, tests and plots |
| `signoff` | the project's sign-off command |

The project is signed off by `signoff run signoff/fracn.toml`, which runs every bench at the typical, slow and fast corners and holds each figure to the specification. Only a last line that reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, so the design is not signed off yet. CI (`.ci/run`) builds everything from source, runs `make test` and the whole sign-off.

## Layout of the repository

| Folder | Contents |
|---|---|
| `analog/` | One SPICE subcircuit a block, with the reason for each size beside the device |
| `rtl/` | SystemVerilog logic: registers, sequencer and calibrations, lock detector, divider domain and modulator |
| `model/` | The C++ event-driven loop model around the Verilated logic, and its unit tests |
| `benches/` | The sign-off benches and their measurement code; `benches/logic/` holds the self-checking logic bench |
| `tests/` | Tests of the logic and of the measurement code, test inputs (`tests/cases/`) and planted faults (`tests/faults/`) |
| `tools/` | Table sweeps, kit-cell extraction, the Kmax search and plot scripts |
| `mk/` | Make rules of the logic, the model and the logic bench, included by the Makefile |
| `doc/` | Datasheet, design review, logic, model and modulator notes, and design failures |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |

## Plots

![Tuning curves at tt](plots/tuning_tt.png)

![Lock transient at tt](plots/lock_tt.png)

`plots/tuning_tt.png` comes from the `vco` bench's point table through `tools/plot_tuning.py`, and `plots/lock_tt.png` from the settling run of `benches/loop.py` at tt (development run, schematic, n = 18, K = 77, M = 1000 at band 5, pump code 11 and trim 2 from the model's calibration, 151 cycles, the loop started at 1.2 µs with the pump code on from power-up). Both are generated files; `make plots` makes them again.
