# Fractional modulator

The modulator picks the divide ratio for every divider cycle. It is the third-order all-digital delta-sigma modulator of Riley, Copeland and Kwasniewski ("Delta-Sigma Modulation in Fractional-N Frequency Synthesis", IEEE Journal of Solid-State Circuits, 1993, Section IV-B). Its output bit b is 0 or 1, the divider divides by n + b, and the mean of b is 1/2 + K/(2M), so the mean ratio is n + 1/2 + K/(2M). For example n = 18, K = 77 and M = 1000 give 18.5385, which is 4.634625 GHz from the 250 MHz reference. The logic is in `rtl/modulator.sv`, `rtl/channel_words.sv` and `rtl/modulator_pkg.sv`.

## Structure

Three accumulators form a chain. Each one adds the new value of the one before it, with no register in between, and the output of the previous step is fed back to all three:

```
a1 <= a1 + (b ? K-M : K+M)
a2 <= a2 + a1_next + (b ? -5M : +5M)
a3 <= a3 + a2_next + (b ? -13M : +13M)
b  <= (a3_next >= 0)
```

The quantizer is the sign bit of `a3`, so b = 1 stands for y = +M and b = 0 for y = -M. The first accumulator adds the precomputed K+M or K-M, as in the paper, and the two feedback multiples are precomputed the same way. Reset clears the accumulators and b, so the first step after reset uses y = -M.

Section IV-B gives the linearized noise transfer function (equation 11) but the block diagram of Fig. 9 did not survive in the text copy we work from, so we rebuilt the loop from the equation. With D = 1 - z^-1 and the quantizer replaced by a gain k plus an error, the chain above gives

```
NTF = D^3 / ((1 - 13k) D^3 + k (8 D^2 + 4 D + 1))
```

At k = 1/17 the denominator is (4/17)(D^3 + 2 D^2 + D + 0.25), which is the denominator of equation 11. The poles and zeros are therefore exactly those of equation 11, and the remaining factor of 17/4 only reflects how the quantizer error is scaled in the linear model. A chain with a register between stages reaches the same denominator with multiples 7M and 19M, so equation 11 does not tell the two apart. We use the chain without registers because its multiples are smaller.

The effective gain of a single-bit quantizer is not fixed. A least-squares fit of y/M against a3/M over 2^16 steps (`kmax_search gain`) gives k = 0.069 to 0.085 at M = 1600 for every 32nd K in the accepted range, against 1/17 = 0.059 for equation 11. The working loop has the shape of equation 11 with a slightly higher gain, which in the linear model lowers the in-band noise by 1.4 to 3.2 dB and raises it by 1.5 to 4.2 dB at half the divider rate. The spectrum tool fits k from the quantizer's own samples, so it does not rely on either number.

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| `clk` | in | 1 | Divider output, one step on every rising edge |
| `rst_n` | in | 1 | Asynchronous reset, active low, clears accumulators, `b` and `p` |
| `frac_en` | in | 1 | Fractional channel. When low, the chain is held cleared, `b` = 0 and `p` = n - 16 |
| `n` | in | 5 | Integer part, 16 to 20 (16 to 19 on fractional channels) |
| `k_plus_m`, `k_minus_m` | in | 14, signed | K+M and K-M |
| `plus_5m`, `minus_5m` | in | 16, signed | +5M and -5M |
| `plus_13m`, `minus_13m` | in | 17, signed | +13M and -13M |
| `p` | out | 4 | Divider control n - 16 + b for the next cycle |
| `b` | out | 1 | Modulator bit |

`p` and `b` are registers on `clk`, so they change one clock-to-output delay after the divider's edge and hold for the rest of the cycle, which the divider needs from 0.5 ns after its edge. The path from the accumulators through three cascaded adders (16, 18 and 19 bits) to `p` must close in the shortest divider cycle, 16 periods at 5.0 GHz (3.2 ns).

`channel_words` makes the six words from K (signed, 12 bits) and M (12 bits) by shift and add (5M = 4M + M, 13M = 8M + 4M + M). The register block computes them once per channel and updates them together with n, K and M. The words are wide enough for any 12-bit K and M, so an illegal set cannot wrap in them, but the accumulators are sized for the accepted range only.

## Stable input range

The register block accepts a fractional channel when

```
5 |K| <= 2 M,   that is |K| <= Kmax(M) = floor(2M/5)
```

which it can test with shifts and adds. For example Kmax is 1 at M = 3, 400 at M = 1000 and 640 at M = 1600. The accepted fractions are 0.3 to 0.7, and the bit variance stays at 0.21 or more.

The limit was found by bit-exact simulation with `tools/kmax_search.cpp`, whose output is kept in `tools/kmax_search.txt`. For each M in the set below, every K from 0 upwards was run with both signs for 2^18 steps from each of these starts:

- reset;
- after channel 0 and channel -K had run for 4096 steps (a channel change keeps the state);
- after three seeded channels with |K'| <= |K| had run for a seeded 1 to 4096 steps;
- three seeded states drawn from |a1| <= 4M, |a2| <= 16M, |a3| <= 32M (the "box" starts), which is wider than any orbit at |K| <= 0.4 M.

A run counts as bounded while every accumulator stays within 1024 M and the running sum of b - (1/2 + K/(2M)) stays within 8 cycles. Unstable runs grow far past both limits, so the result does not hinge on their exact values. The edge is the largest K for which every |K'| <= K is bounded with both signs. The seeds come from splitmix64 of (M, K, start index), so the table is the same on any compiler.

| M | Edge from reset | Edge after channel changes | Edge from box starts | Kmax | Kmax / lowest edge |
|---|---|---|---|---|---|
| 3 | 2 | 2 | 2 | 1 | 0.50 |
| 4 | 3 | 3 | 3 | 1 | 0.33 |
| 5 | 4 | 3 | 4 | 2 | 0.67 |
| 7 | 5 | 5 | 5 | 2 | 0.40 |
| 10 | 8 | 7 | 7 | 4 | 0.57 |
| 33 | 26 | 26 | 25 | 13 | 0.52 |
| 100 | 80 | 79 | 67 | 40 | 0.60 |
| 250 | 202 | 198 | 161 | 100 | 0.62 |
| 333 | 261 | 259 | 199 | 133 | 0.67 |
| 1000 | 777 | 772 | 582 | 400 | 0.69 |
| 1023 | 789 | 789 | 544 | 409 | 0.75 |
| 1597 | 1242 | 1242 | 880 | 638 | 0.72 |
| 1600 | 1238 | 1238 | 846 | 640 | 0.76 |

Note that the loop only looks at a sign, so its states scale exactly with M at a given K/M, and stability depends on K/M alone. From reset and after real channel changes the edge lies at 0.77 to 0.80 M. The box starts, which the chip never reaches, lower it to about 0.53 M at large M. We keep Kmax at 0.4 M, below every edge in the table. Every M from 3 to 1600 was also run at |K| = Kmax and Kmax - 1 for 2^16 steps from reset and after channel changes, and all of those runs stayed bounded.

## Accumulator widths

Each width is the signed width of the largest simulated magnitude plus two guard bits. Because the states scale with M, the largest peak per unit of M over the table runs was scaled to M = 1600 and compared with the peaks of the dense sweep over every M.

| Accumulator | Largest magnitude at M = 1600 | Bits needed | Width |
|---|---|---|---|
| a1 | 5673 (3.55 M) | 14 | 16 |
| a2 | 21561 (13.47 M) | 16 | 18 |
| a3 | 42321 (26.45 M) | 17 | 19 |

The box starts reach 12180, 48444 and 185776 at M = 1600 and |K| <= Kmax, which still fit the chosen widths. `kmax_search table --widths 16,18,19` fails if any peak does not fit. Inputs outside the accepted range are not protected: the accumulators wrap, and the register block must refuse such a channel.

## Verification

`tests/rtl/modulator_tb.sv` runs in Icarus. It drives the modulator through `channel_words` and checks every cycle against a reference with 64-bit accumulators that builds its own words from K and M. Any overflow, wrong word or wrong order of operations shows up as a mismatch in `a1`, `a2`, `a3`, `b` or `p`. Independent of the reference, it checks on every cycle from reset that the running sum of b - (1/2 + K/(2M)) stays within 3 divider cycles, and at the end of each channel that the mean ratio is within 3/32768 of n + 1/2 + K/(2M). It also checks that no output is unknown after reset.

| Case | Result |
|---|---|
| 16 fractional channels from reset, 32768 cycles each: M = 3, 4, 7, 100, 333, 1000, 1023 and 1600, both signs, at Kmax and at K = 0 and 77 | Bit-exact, largest running sum 2.04 cycles (K = -409, M = 1023) |
| Channel change from K = 640 to K = -640 at M = 1600 with the state kept | Bit-exact, running sum 2.4 cycles (not bounded by the check, the start is not clean) |
| Integer channels n = 16 to 20, 64 cycles each, then back to a fractional channel | `p` = n - 16, `b` = 0, accumulators cleared |
| Reset asserted between edges on a running channel | Outputs and accumulators clear at once |
| Traces of `kmax_search trace` for (K, M) = (77, 1000), (-640, 1600), (1, 3), (-409, 1023), 4096 steps | Bit-exact |
| Largest states seen | 5440, 20480, 40000 |

Four errors were each applied to a copy of the logic and each made the bench fail: 4M in place of 5M, K+M and K-M swapped, the quantizer inverted, and `a3` three bits short. The bench also fails on a missing, empty or garbled trace. The logic passes `verilator --lint-only -Wall`, `iverilog -Wall` and Yosys `read_slang` with `check -assert`. `make rtl-test` runs the lint, the bench and the trace comparisons (about 16 s), and `make kmax-table` rebuilds the table and compares it with the kept copy (about 75 s).

## Co-simulation in ngspice

`rtl/cosim/modulator_cosim.sv` wraps one fixed channel for the `d_cosim` code model. The channel is set by parameters (`N`, `K`, `M`, `FRAC_EN`) when the image is built. There is one input vector, `control` = {clk, rst_n}, and one output vector, `result` = {b, p[3:0]}, because `d_cosim` maps nodes to port bits from the most significant bit down. The wrapper has a 1 ps timescale and delays `result` by 50 ps, like a flip-flop's clock-to-output delay.

An image is built as `build/rtl/modulator_n18_k77_m1000.vvp` (K may be negative, `modulator_n18_k-77_m1000.vvp`), or `build/rtl/modulator_n20_int.vvp` for an integer channel, and is loaded with

```
Alogic [clk_d rst_d] [b_d p3_d p2_d p1_d p0_d] modulator
.model modulator d_cosim(simulation="ivlng" sim_args=["/path/modulator_n18_k77_m1000.vvp"] delay=1e-12)
```

`tests/rtl/cosim_check.py` writes a deck in which a 250 MHz clock and the reset pass through two kit inverters into an `adc_bridge` with one threshold at vdd/2, and the outputs leave through a `dac_bridge` with 20 ps edges and two kit inverters into a third as load. Every bridge and the model have their delay set, and the time step is at most 5 ps, so the `adc_bridge` adds at most 5 ps of jitter. The check (`make rtl-cosim-check`) compares `p` and `b` at mid-cycle with the bit-exact model for the 50 cycles after reset and fails on any mismatch, a short run or a garbled data file.

| Image | Cycles matching the model | Clock to `b` at the load | CPU time (tt, 214 ns) |
|---|---|---|---|
| Icarus, n = 18, K = 77, M = 1000 | 50 of 50 | 77 ps | 23 s |
| Icarus, n = 18, K = -77, M = 1000 | 50 of 50 | 77 ps | 23 s |
| Icarus, integer n = 20 | 50 of 50 | | 23 s |
| Verilator through `vlnggen`, n = 18, K = 77, M = 1000 | 50 of 50 | 77 ps | 22 s |

Both routes work. We use Icarus, which needs nothing but `iverilog`. With ngspice 45 and Verilator 5.046, `vlnggen` builds every object but stops short of linking the library, so the build links it with `g++ --shared`. Note that a `d_cosim` image can serve only one simulation in an ngspice process.
