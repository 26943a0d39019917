# Noise bench

The `noise` bench estimates the output jitter and measures the fractional spurs at tt. ngspice has no periodic noise analysis and its devices are silent in a transient, so the random part of every figure here is an estimate from simulated sensitivities and device noise. The quantization of the modulator is not estimated: the loop model runs the Verilated `pll_logic` bit for bit, without noise, and its output phase is measured.

## How the output phase noise is built

We add five sources at the output, each through its own transfer from the linear loop at the channel's lock point.

| Source | Input | Transfer to the output phase |
|---|---|---|
| Oscillator | L(f) of the free-running ring at the channel's band and lock voltage (`oscnoise`) | \|1 − H\|² |
| Pump | average output current noise at the channel's code and lock voltage, averaged over the pump's on-time (`pumpnoise`) | \|2πN/Icp · H\|² |
| Filter resistors | open-circuit noise voltage at `vctrl` at the channel's trim (`pumpnoise`) | \|Kvco/f · (1 − H)\|² |
| Reference | a clean source with a floor of −150 dBc/Hz | N²·\|H\|² |
| Modulator | measured on the noiseless model | none, it is the output |

H = G/(1 + G) with G = Icp·Kvco·Z(s)/(N·s), where Z is the coupled filter network from pump current to `vctrl` at the trim in use. Kvco is the slope of the band's table at the lock voltage. Icp is the slope of the model's detector and pump law at its zero, with the pump currents read at the lock voltage, so it is the small-signal gain that the event model itself runs with. We leave out a half-period delay for the detector, because the pump delivers its charge as a short pulse at the edge. The event loop's step response agrees with this H within 2% of bandwidth and 0.01 dB of peaking on the example parameters (`make model-test`), and a half-period delay would put the bandwidth 11% high.

The pump decks need the time that each pump source conducts in a cycle, and on a fractional channel that is far longer than the reset pulse, because the modulator moves the divider edge by hundreds of picoseconds. The model therefore reports it first. From each cycle's divider edge minus reference edge it takes each source as on from its own rise to the end of the reset, and averages the two over the record (`pump_on_time_ps`: 41 ps on the integer channel and 69 ps on K = 400 at tt).

## The noiseless record

`pllmodel noise` cold-starts the channel with the Verilated logic, as `pllmodel codes` does, runs on for 2,500 reference cycles after `lock` rises, and then records 100,000 divider edges (400 µs). At each edge the oscillator has run through exactly the sum of the divide ratios so far, so its phase against an ideal oscillator at the channel's frequency is 2π(ΣN − f0·t) at that edge. The spectrum is a Welch estimate with Hann segments of 25,000 edges (10 kHz bins at 250 MHz), overlapped by half, seven segments. Offsets above half the reference fold back, so a line reported near 124.9 MHz stands for the pair of lines around 125 MHz.

## Lines

A line is a run of bins more than 10 dB over the median of the 129 bins around them, widened by three bins on each side for the Hann main lobe. Its power is the excess of those bins over the median, and its frequency is the power-weighted mean. The window stays centred near the ends of the spectrum, since a one-sided window on a sloping density would read a line where there is none. A line below −160 dBc is left in the floor: the crossing's tolerance of 1e−10 cycles leaves peaks near −190 dBc in a noiseless run.

A phase line of mean square φ² gives two sidebands of φ²/2 each, so its level is 10·log10(φ²/2) dBc, which is 20·log10(φpeak/2). The tests read a −30 dBc line back within 0.5 dB, on and off a bin centre, and tell a line of twice the amplitude apart by 6 dB.

Jitter integrates the whole spectrum from 10 kHz to 100 MHz, lines included: the floor by the trapezoid rule over the bins, and each line whole. The periodic part is the lines alone.

## Figures

| Figure | Run |
|---|---|
| `jitter_ps` | The worse of K = +400 and K = −400 (n = 18, M = 1000), whole spectrum with every source. Estimate. |
| `jitter_integer_ps` | n = 18 integer, whole spectrum with every source. Estimate. |
| `frac_spur_dbc` | The largest line, 10 kHz to half the reference, over K = 0, ±1, ±199, ±200, ±201, ±399 and ±400 at n = 18, M = 1000, noiseless model only |
| `cpu_s` | CPU of the whole bench, decks and model |

The bench log also gives, for each jitter channel, the part of each source, the periodic part and the codes, and the CPU of every deck and model run. The parameters are those of the committed `tests/cases/model/params_tt.txt`, which the model bench's block decks made at tt and which the logic bench uses too, unless `--params` names another file. The oscillator decks run once for each band at the mean lock voltage of that band's channels (K = ±400 share band 5 at tt), the pump and filter decks at each channel's own point. The spectrum by source of the worse channel is written to `phase_noise.csv` in the run folder, and `make noise-plot` draws it.

The bench runs nothing at ss or ff, since the noise rows are judged at tt only.

## Figures at tt

`python3 benches/noise.py --corner tt` at commit c5ba594 (schematic decks, the committed tt parameters) took 568 s of CPU: 202 and 221 s for the oscillator decks of bands 5 and 6, 11 to 15 s for each pump deck, under 1 s for each filter deck and 96 s for the 17 model runs. Every random figure below is an estimate.

| Channel | Jitter | Periodic | Quantization | Oscillator | Pump | Resistors | Reference |
|---|---|---|---|---|---|---|---|
| n 18, K 400 (4.675 GHz) | 11.90 ps | 11.34 ps | 11.35 ps | 3.48 ps | 0.36 ps | 0.82 ps | 0.11 ps |
| n 18, K −400 (4.575 GHz) | 12.29 ps | 11.73 ps | 11.73 ps | 3.55 ps | 0.37 ps | 0.82 ps | 0.11 ps |
| n 18, integer (4.500 GHz) | 3.60 ps | 0 | 0 | 3.49 ps | 0.28 ps | 0.82 ps | 0.11 ps |

So `jitter_ps` is 12.29 ps, `jitter_integer_ps` 3.60 ps and `frac_spur_dbc` −12.78 dBc (K = 0, 31.25 MHz). The oscillator part is more than twice the 1.5 ps that the plan allowed, because the ring's decks give L(1 MHz) of −76.8 dBc/Hz in band 5 (a figure of merit of −151.8 dB). The quantization of K = ±400 is all periodic: the comb of 12.5 MHz lines.

## Make targets

| Target | What it runs |
|---|---|
| `make noise-bench` | The bench at tt |
| `make frac-spur-sweep` | The model alone over K every 25 from −400 to 400 and ±1, ±199, ±201, ±399 (41 channels), into `build/bench/noise/tt/frac_spur_sweep.txt`, failures included |
| `make noise-levers` | The levers below over the short sweep, with relock, into `build/bench/noise/tt/levers.txt` |
| `make noise-plot` | `plots/phase_noise_tt.png` from the bench's last `phase_noise.csv` |

## Fractional spurs and their levers

The single-bit modulator falls into short limit cycles on simple fractions. K = 0 (a ratio of exactly n + 1/2) repeats every 8 cycles and puts a line at 31.25 MHz, and K = ±400 (2/5) repeats every 20 and puts a comb at multiples of 12.5 MHz. Both first lines sit near the loop's bandwidth, so the loop passes them almost whole.

The levers are tried in the model only. The dither is the stand-in controller's own (`pllmodel noise --dither BITS`), added to the modulator's input on the model side, since `pll_logic` has none. Each divider cycle the first accumulator also takes r(k) − r(k−1), where r is the low bits of a fixed-seed LFSR (x^23 + x^18 + 1). Its sum is r(k) itself, so the mean ratio stays exact. The third pole is lowered by scaling C3 of every trim code (`--c3-scale`), and the bandwidth by the pump code and trim (`--icp`, `--ctrim`), each against `pllmodel relock` at the same levers.

The table gives the lever runs of `make noise-levers` at commit 5f6b24b, on the committed tt parameters. The worst line is taken over the short sweep, and relock and peaking come from `pllmodel relock` in the band nearest 4.5 GHz at its table codes, with the lever's code and trim where it sets them. The jitter columns of `levers.txt` in that run used the stand-in tables of `tests/cases/noise`, so the jitter here comes from `pllmodel noise --logic standin` with the same levers and the source tables of the bench run at c5ba594 (K = +400, then −400). The tables were not rescaled for a new pump code, which matters little because the pump gives under 0.4 ps.

| Lever | Worst line (K, offset) | Jitter, estimate | Quantization | Oscillator | Relock up, down | Peaking |
|---|---|---|---|---|---|---|
| none, codes of the calibration | −12.78 dBc (0, 31.25 MHz) | 11.90, 12.29 ps | 11.34, 11.74 ps | 3.48, 3.55 ps | 664, 796 ns | 1.42 dB |
| dither 2 bits | −21.58 dBc (400, 12.69 MHz) | 11.75, 12.30 ps | 11.19, 11.74 ps | 3.48, 3.55 ps | 660, 796 ns | 1.42 dB |
| dither 4 bits | −22.60 dBc (200, 24.06 MHz) | 11.82, 12.25 ps | 11.26, 11.69 ps | 3.48, 3.55 ps | 664, 796 ns | 1.46 dB |
| dither 6 bits | −27.43 dBc (−400, 75.01 MHz) | 11.77, 12.44 ps | 11.21, 11.89 ps | 3.48, 3.55 ps | 660, 796 ns | 1.43 dB |
| dither 8 bits | −27.83 dBc (−399, 75.13 MHz) | 12.84, 13.10 ps | 12.33, 12.58 ps | 3.48, 3.55 ps | 664, 796 ns | 1.37 dB |
| C3 ×2 | −14.40 dBc (0, 31.25 MHz) | 11.40, 11.79 ps | 10.76, 11.14 ps | 3.66, 3.73 ps | 656, 796 ns | 1.50 dB |
| C3 ×3 | −14.47 dBc (−400, 12.50 MHz) | 10.95, 11.33 ps | 10.21, 10.59 ps | 3.83, 3.90 ps | 664, 796 ns | 1.60 dB |
| dither 6 bits, C3 ×2 | −30.67 dBc (400, 25.08 MHz) | 11.09, 11.74 ps | 10.43, 11.09 ps | 3.66, 3.73 ps | not run | not run |
| dither 8 bits, C3 ×2 | −30.52 dBc (−400, 25.42 MHz) | 12.13, 12.36 ps | 11.53, 11.75 ps | 3.66, 3.73 ps | 660, 800 ns | 1.45 dB |
| dither 8 bits, C3 ×3 | −31.86 dBc (−400, 25.43 MHz) | 11.50, 11.72 ps | 10.80, 11.00 ps | 3.83, 3.90 ps | 668, 796 ns | 1.56 dB |
| icp 8, ctrim 11 | −17.23 dBc (0, 31.25 MHz) | 8.77, 9.05 ps | 7.67, 7.95 ps | 4.12, 4.19 ps | 1036, 1144 ns | 1.45 dB |
| icp 6, ctrim 15 | −20.30 dBc (−400, 12.50 MHz) | 7.25, 7.45 ps | 5.34, 5.53 ps | 4.75, 4.83 ps | 1452, 1544 ns | 1.53 dB |
| icp 8, ctrim 11, dither 8 bits, C3 ×3 | −37.13 dBc (−400, 25.43 MHz) | 8.57, 8.74 ps | 7.18, 7.33 ps | 4.52, 4.61 ps | 1040, 1184 ns | 1.65 dB |

Dither 6 bits with C3 ×2 was run over the same sweep with `pllmodel noise --logic standin` outside the lever target, and so was dither 8 bits with C3 ×1.5, which gave −29.65 dBc (K = −399, 75.13 MHz).

The dither breaks the short cycles but leaves a line near the fraction's own frequency (0.3 of the reference, 75 MHz, on K = ±400 and ±399) or a wandering tone near 25 MHz, because a single-bit quantizer still concentrates its error there. Dither beyond 6 bits starts to add quantization noise. A lower third pole is limited by peaking. `pllmodel figures` on copies of the tt parameters with C3 of every trim code scaled, run with the logic's own calibration, gave at most 1.389 dB of peaking with C3 as built, 1.430 dB at ×1.5 and 1.474 dB at ×2 (limit 1.5 dB), and the slowest relock stayed at 784 to 788 ns. A lower bandwidth with the damping held (a lower pump code with a larger trim) suppresses the comb but slows relock past 1 µs. So the best setting that keeps every other row at tt is dither with C3 ×2 (about −30.5 dBc), still about 15 dB short of −45 dBc, and `frac_spur_dbc` of the design as built stays at the worst line of the short sweep.

The full sweep (`make frac-spur-sweep` at commit 5f6b24b, 41 channels, 269 s of CPU) found a line on every channel. The worst is −12.78 dBc at 31.25 MHz on K = 0, and every other channel lies between −14.63 dBc (K = −400) and −33.76 dBc (K = ±1). The quantization jitter of the noiseless model ranges from 8.16 ps (K = 250) to 12.97 ps (K = −125) over the sweep.
