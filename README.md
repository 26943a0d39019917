# robin-frac

robin-frac is a fractional-N clock synthesizer for the general clock generator of a system on chip. It produces 4.0 to 5.0 GHz from a 250 MHz reference on ASAP7 FinFETs at 0.7 V, and it is designed at transistor level in ngspice. A third-order single-bit delta-sigma modulator (Riley, Copeland and Kwasniewski, "Delta-Sigma Modulation in Fractional-N Frequency Synthesis", Section IV) dithers a 2/3-cell divider between n and n + 1, so the mean ratio is n + 1/2 + K/(2M) with a programmable, non-power-of-two M.

```
          +-----+ up,dn +------------+     +------------+ vctrl +--------------+ outp,outn
 ref ---->| pfd |------>| chargepump |---->| loopfilter |------>| vco          |---+--------+
     +--->+-----+       +------------+     +------------+       | band[3:0]    |   |        |
     |                  preset,icp[4:0] ^   ctrim[2:0] ^         +--------------+ +-v------+ +-v------+
     |                    ^ vpre,nbias,pbias           |                ^ nring   | outbuf | | outbuf |
     | div   +---------+  |  +------+------------------+----------------+         +---+----+ +---+----+
     +-------| divider |<-+--| bias |                  |                         clk_out        |
     |       | 4 div23 |<-+--+------+------------------+------------------------------------------+
     |       +---------+  |                            |
     |          ^ p[3:0]  |   ^ vsel[1:0]              |
     |       +--+---------+---+------------------------+----------+
     +------>| logic: modulator (divider clock); sequencer, band   |<-- ref, reset, register port
             | search, RC and gain calibration, lock, registers    |--> lock, lol
             +-----------------------------------------------------+
```

## Results

All figures come from the schematic (transistors with their wire loads, no layout). The figures are from the sign-off run of CI (`signoff run signoff/fracn.toml`, benches `vco`, `loop` and `buffer`); the `loop` bench's log names the run behind each figure. The figures at every corner are in the sign-off's `spec/values.csv` of each CI run.

| Row | Figure at tt | Limit | Run |
|---|---|---|---|
| `osc_low` | 3.03 GHz | at most 4.0 GHz | `vco` bench, band 15 at 0.20 V |
| `osc_high` | 6.29 GHz | at least 5.0 GHz | `vco` bench, band 0 at 0.45 V |
| `band_overlap` | 64.5% | at least 20% | `vco` bench, smallest overlap of neighbours |
| `divider_count` | 0 | 0 | `vco` bench, loaded divider at every point and a start from the latched state |
| `lock_typical` | 0.006 ps drift | at most 2 ps | `loop` bench, settling run (behavioural oscillator and divider, transistor detector, pump, filter and bias, modulator by `d_cosim`) |
| `lock_start` | 150 ps | at least 100 ps | `loop` bench, settling run |
| `cycle_count` | 0 | 0 | `loop` bench, ten cycles with every analog block on transistors |
| `correction` | 1.00 | 1 | `loop` bench, ten transistor cycles |
| `power_analog` | 1.03 mW | at most 12 mW | `loop` bench, ten transistor cycles |
| `duty` (ss with mismatch) | 1.34% from 50% at ss, 20 seeds | at most 5% | `buffer` bench at ss |

The loop runs on n = 18, K = 125, M = 1000. Its bit stream repeats every 32 cycles, which the drift measure needs for now (see the datasheet and `lock_channel` in the pending list). The settling run took 1582 s of CPU at tt on an idle machine (1653 s in CI), and the ten transistor cycles 400 s (496 s in CI), that is 32 to 42 s of CPU per reference cycle of the whole transistor loop, so 300 cycles would take about 2.7 hours, far over the 30 minutes that would let the whole loop replace the settling run).

The full table of rows, corners and margins is in the [datasheet](doc/datasheet.md). What is not met or not built yet is listed, with its reason, in [signoff/pending](signoff/pending).

## Getting started

Two commands do all the set-up on a fresh machine (they install the Python packages that the benches import and build the kit cells and the modulator):

| Command | What it does |
|---|---|
| `make loop` | The main job: the closed loop at the typical corner (block fits, settling run and ten transistor cycles), with its lock plot in `plots/lock_tt.png` |
| `make test` | The tests: the modulator testbench and its co-simulation check, and the unit tests of every measurement script |

`make vco CORNER=ss` runs one bench at one corner, and `make plots` remakes the committed plots.

## Tools

| Tool | Used for |
|---|---|
| ngspice 45 with OSDI and XSPICE (`d_cosim`) | every analog bench and the closed loop |
| ASAP7 PDK (`$PDK_ROOT/asap7`) | BSIM-CMG models and the kit's standard cells |
| Icarus Verilog 13 | the modulator's testbench and its co-simulation in ngspice |
| Verilator and Yosys | lint of the logic |
| Python 3.11 with NumPy, pytest and Matplotlib | bench scripts, tests and plots |
| `signoff` | the project's sign-off command |

The project is signed off by `signoff run signoff/fracn.toml`, which runs every bench at the typical, slow and fast corners and holds each figure to the specification. Only a last line that reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, so the design is not signed off yet. CI (`.ci/run`) builds everything from source, runs `make test` and the whole sign-off.

## Layout of the repository

| Folder | Contents |
|---|---|
| `analog/` | One SPICE subcircuit a block, with the reason for each size beside the device |
| `rtl/` | SystemVerilog logic (the modulator so far) |
| `benches/` | The sign-off benches and their measurement code |
| `tests/` | Tests of the logic and of the measurement code |
| `tools/` | Table sweeps, kit-cell extraction, the Kmax search and plot scripts |
| `doc/` | Datasheet, design review, modulator notes and design failures |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |

## Plots

![Tuning curves at tt](plots/tuning_tt.png)

![Lock transient at tt](plots/lock_tt.png)

`plots/tuning_tt.png` comes from the `vco` bench's point table through `tools/plot_tuning.py`, and `plots/lock_tt.png` from the settling run of `benches/loop.py --plot`. Both are generated files; `make plots` makes them again.
