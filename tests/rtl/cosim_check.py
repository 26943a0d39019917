#!/usr/bin/env python3
"""The modulator in ngspice through d_cosim, against the bit-exact model."""

import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import spice  # noqa: E402

PERIOD = 4e-9
FIRST_EDGE = 1e-9
RESET_RELEASE = 10e-9
CYCLES = 50
OUTPUTS = ["b", "p3", "p2", "p1", "p0"]


def channel_of(logic):
    """n, K and M from the file name; K and M are None for an integer channel."""
    match = re.search(r"modulator_n(\d+)_k(-?\d+)_m(\d+)\.(vvp|so)$", logic)
    if match:
        return tuple(int(value) for value in match.groups()[:3])
    match = re.search(r"modulator_n(\d+)_int\.(vvp|so)$", logic)
    if match:
        return int(match.group(1)), None, None
    raise SystemExit(f"cosim_check: {logic} is not named modulator_n<N>_k<K>_m<M> or "
                     "modulator_n<N>_int, .vvp or .so")


def model_bits(model, k, m, cycles):
    text = subprocess.run([model, "trace", str(m), str(k), str(cycles)], check=True,
                          capture_output=True, text=True).stdout
    bits = [int(line.split()[0]) for line in text.splitlines()]
    if len(bits) != cycles:
        raise SystemExit(f"cosim_check: model gave {len(bits)} of {cycles} steps")
    return bits


def deck(folder, logic, vdd):
    stop = RESET_RELEASE + (CYCLES + 1) * PERIOD
    half = vdd / 2
    lines = [
        "* modulator d_cosim check",
        spice.preamble(folder, "tt", parents=False),
        f"Vdd vdd 0 {vdd}",
        "",
        "* clock and reset through kit inverters",
        f"Vclk clk_source 0 pulse(0 {vdd} {FIRST_EDGE} 20p 20p {PERIOD / 2 - 20e-12} {PERIOD})",
        "Xclk1 0 vdd clk_source clk_bar INVx2_ASAP7_75t_R",
        "Xclk2 0 vdd clk_bar clk INVx2_ASAP7_75t_R",
        f"Vrst rst_source 0 pwl(0 0 {RESET_RELEASE} 0 {RESET_RELEASE + 20e-12} {vdd})",
        "Xrst1 0 vdd rst_source rst_bar INVx1_ASAP7_75t_R",
        "Xrst2 0 vdd rst_bar rst_n INVx1_ASAP7_75t_R",
        "",
        "* logic",
        "Ain [clk rst_n] [clk_d rst_d] to_digital",
        f".model to_digital adc_bridge(in_low={half} in_high={half} rise_delay=1e-12 fall_delay=1e-12)",
        "Alogic [clk_d rst_d] [" + " ".join(f"{name}_d" for name in OUTPUTS) + "] modulator",
        model_line(logic),
        "Aout [" + " ".join(f"{name}_d" for name in OUTPUTS) + "] ["
        + " ".join(f"{name}_drive" for name in OUTPUTS) + "] to_analog",
        f".model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={half} input_load=1e-15"
        " t_rise=20p t_fall=20p)",
        "",
        "* outputs through two inverters into the load of a divider input",
    ]
    for name in OUTPUTS:
        lines += [f"X{name}1 0 vdd {name}_drive {name}_bar INVx1_ASAP7_75t_R",
                  f"X{name}2 0 vdd {name}_bar {name} INVx1_ASAP7_75t_R",
                  f"X{name}3 0 vdd {name} {name}_load INVx1_ASAP7_75t_R"]
    lines += [
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 1p {stop:.4g} 0 5p",
        "wrdata cosim_check.dat v(clk) " + " ".join(f"v({name})" for name in OUTPUTS),
        f"echo stop_ns = {stop * 1e9:.4g}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def model_line(logic):
    path = os.path.abspath(logic)
    if path.endswith(".so"):
        return f'.model modulator d_cosim(simulation="{path}" delay=1e-12)'
    return f'.model modulator d_cosim(simulation="ivlng" sim_args=["{path}"] delay=1e-12)'


def read_table(path):
    with open(path) as table:
        header = table.readline().split()
        rows = [[float(value) for value in line.split()] for line in table if line.strip()]
    if not rows or any(len(row) != len(header) for row in rows):
        raise SystemExit(f"cosim_check: {path} is empty or garbled")
    return header, rows


def crossings(times, values, level, rising):
    found = []
    for i in range(1, len(times)):
        before, after = values[i - 1] - level, values[i] - level
        if (before < 0 <= after) if rising else (before >= 0 > after):
            found.append(times[i - 1] + (times[i] - times[i - 1]) * -before / (after - before))
    return found


def sample(times, values, at):
    for i in range(1, len(times)):
        if times[i] >= at:
            return values[i - 1] + (values[i] - values[i - 1]) * (at - times[i - 1]) / (times[i] - times[i - 1])
    raise SystemExit(f"cosim_check: no sample at {at * 1e9:.3f} ns")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("logic", help="build/rtl/modulator_n<N>_k<K>_m<M>.vvp or .so")
    parser.add_argument("--model", default=os.path.join(ROOT, "build/rtl/kmax_search"))
    parser.add_argument("--folder", default=os.path.join(ROOT, "build/rtl/cosim_check"))
    args = parser.parse_args()

    for path in (args.logic, args.model):
        if not os.path.exists(path):
            raise SystemExit(f"cosim_check: {path} is missing")
    n, k, m = channel_of(args.logic)
    bits = [0] * CYCLES if k is None else model_bits(args.model, k, m, CYCLES)

    args.folder = os.path.abspath(args.folder)
    os.makedirs(args.folder, exist_ok=True)
    data = os.path.join(args.folder, "cosim_check.dat")
    if os.path.exists(data):
        os.remove(data)
    vdd = spice.corner("tt")["vdd"]
    figures, _ = spice.run(args.folder, "cosim_check", deck(args.folder, args.logic, vdd),
                           expect=["stop_ns"])

    header, rows = read_table(data)
    columns = {name: [row[i] for row in rows] for i, name in enumerate(header)}
    times = columns["time"]
    if times[-1] < figures["stop_ns"] * 1e-9 * 0.999:
        raise SystemExit(f"cosim_check: the run stopped at {times[-1] * 1e9:.3f} ns")

    # Clock edges after the reset release, and p in the middle of each cycle
    edges = [t for t in crossings(times, columns["v(clk)"], vdd / 2, True) if t > RESET_RELEASE]
    if len(edges) < CYCLES:
        raise SystemExit(f"cosim_check: {len(edges)} clock edges after reset, {CYCLES} needed")
    passed = failed = 0
    for cycle, edge in enumerate(edges[:CYCLES]):
        level = {name: sample(times, columns[f"v({name})"], edge + PERIOD / 2) > vdd / 2
                 for name in OUTPUTS}
        p = sum(level[f"p{i}"] << i for i in range(4))
        expected = n - 16 + bits[cycle]
        if p == expected and level["b"] == bits[cycle]:
            passed += 1
        else:
            failed += 1
            print(f"cycle {cycle}: p {p} b {int(level['b'])}, model p {expected} b {bits[cycle]}")

    # Output delay from the clock edge to the next change of b at the load
    delays = []
    for change in crossings(times, columns["v(b)"], vdd / 2, True) + \
            crossings(times, columns["v(b)"], vdd / 2, False):
        before = [edge for edge in edges if edge <= change]
        if before:
            delays.append(change - before[-1])
    if delays:
        delays.sort()
        print(f"output_delay_ps = {delays[len(delays) // 2] * 1e12:.1f}")
    elif any(bits):
        raise SystemExit("cosim_check: b never changed")
    print(f"cosim_check: {passed} passed, {failed} failed")
    return 0 if failed == 0 and passed == CYCLES else 1


if __name__ == "__main__":
    sys.exit(main())
