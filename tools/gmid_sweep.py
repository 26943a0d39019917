#!/usr/bin/env python3
"""gm/ID and inverter delay tables of the ASAP7 cards at one corner."""

import argparse
import csv
import math
import os
import resource
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import spice  # noqa: E402

CARDS = ["nmos_rvt", "pmos_rvt", "nmos_lvt", "pmos_lvt", "nmos_slvt", "pmos_slvt"]
LENGTHS_NM = [20, 40]
LOW_VDS = 0.1
VGS_STEP = 0.005
DELAY_FINS = [1, 2, 3, 4]
OPERATING_POINT = ["ids", "gm", "gds", "cgg", "vdssat"]

GMID_COLUMNS = ["card", "l_nm", "vds", "vgs", "id_per_fin", "gm_id", "gm_gds",
                "vdsat", "vstar", "cgg_per_fin", "ft_ghz"]
DELAY_COLUMNS = ["card_n", "card_p", "nfin", "l_nm", "fall_ps", "rise_ps", "fo4_ps",
                 "fall_slew_ps", "rise_slew_ps"]


class TableError(RuntimeError):
    pass


def header(spec):
    models = os.path.join(spice.PDK_ROOT, "asap7/models/ngspice",
                          f"7nm_{spec['process'].upper()}.pm")
    lines = [f".include {models}", f".temp {spec['temp']}", f".param vdd={spec['vdd']}"]
    lines += [f".param {key}={value}" for key, value in spec["params"].items()]
    lines.append(".param mismatch=0")
    return "\n".join(lines) + "\n"


def gmid_points(spec):
    """(index, card, length in nm, vds) of every swept device."""
    points = []
    for card in CARDS:
        for length in LENGTHS_NM:
            for vds in (spec["vdd"] / 2, LOW_VDS):
                points.append((len(points), card, length, round(vds, 4)))
    return points


def gmid_deck(spec, folder):
    vdd = spec["vdd"]
    lines = [f"* gm/ID sweep, corner {spec['name']}", header(spec)]

    # Gate drive
    # PMOS sit with the source at ground and gate and drain below it, so one
    # sweep of vgate serves both polarities.
    lines += ["vgate gate 0 0", "egate gate_p 0 gate 0 -1"]

    saves = ["v(gate)"]
    writes = []
    for index, card, length, vds in gmid_points(spec):
        sign = -1 if card.startswith("pmos") else 1
        gate = "gate_p" if sign < 0 else "gate"
        lines.append(f"vdrain{index} drain{index} 0 {sign * vds}")
        lines.append(f"N{index} drain{index} {gate} 0 0 {card} nfin=1 l={length}n")
        vectors = [f"@n{index}[{name}]" for name in OPERATING_POINT]
        saves += vectors
        path = os.path.join(folder, f"gmid_{index}.txt")
        writes.append(f"wrdata {path} v(gate) " + " ".join(vectors))

    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(saves),
              f"dc vgate 0 {vdd + VGS_STEP / 2:.4f} {VGS_STEP}"]
    lines += writes
    lines += ["echo sweep_done = 1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_wrdata(path, names):
    """Rows of floats from a wrdata file whose header must carry `names`."""
    if not os.path.exists(path):
        raise TableError(f"{path}: missing")
    with open(path) as text:
        lines = [line.split() for line in text if line.strip()]
    if not lines:
        raise TableError(f"{path}: empty")
    expected = ["v-sweep"] + list(names)
    if [name.lower() for name in lines[0]] != [name.lower() for name in expected]:
        raise TableError(f"{path}: header {lines[0]} is not {expected}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(expected):
            raise TableError(f"{path}:{number}: {len(fields)} fields, not {len(expected)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise TableError(f"{path}:{number}: not a number in {fields}") from None
        if not all(math.isfinite(value) for value in values):
            raise TableError(f"{path}:{number}: non-finite value")
        rows.append(values)
    if not rows:
        raise TableError(f"{path}: no data rows")
    return rows


def gmid_rows(index, card, length, vds, data):
    rows = []
    for _, vgs, ids, gm, gds, cgg, vdssat in data:
        current = abs(ids)
        if current <= 0 or gm <= 0 or gds <= 0 or cgg <= 0:
            raise TableError(f"device {index} ({card}, {length} nm) at vgs={vgs}: "
                             f"ids={ids}, gm={gm}, gds={gds}, cgg={cgg}")
        rows.append({"card": card, "l_nm": length, "vds": vds, "vgs": round(vgs, 4),
                     "id_per_fin": current, "gm_id": gm / current, "gm_gds": gm / gds,
                     "vdsat": vdssat, "vstar": 2 * current / gm,
                     "cgg_per_fin": cgg, "ft_ghz": gm / (2 * math.pi * cgg) / 1e9})
    return rows


def sweep_gmid(spec, folder):
    spice.run(folder, "gmid", gmid_deck(spec, folder), expect=["sweep_done"])
    rows = []
    for index, card, length, vds in gmid_points(spec):
        names = ["v(gate)"] + [f"@n{index}[{name}]" for name in OPERATING_POINT]
        data = read_wrdata(os.path.join(folder, f"gmid_{index}.txt"), names)
        rows += gmid_rows(index, card, length, vds, data)
    return rows


def delay_cases():
    return [(fins, length) for length in LENGTHS_NM for fins in DELAY_FINS]


def delay_deck(spec):
    """Chains of equal inverters, each net loaded by four inputs and its wire."""
    vdd = spec["vdd"]
    half = vdd / 2
    lines = [f"* FO4 inverter delay, corner {spec['name']}", header(spec),
             "vsupply vdd 0 {vdd}",
             "vin in 0 pulse(0 {vdd} 50p 20p 20p 230p 500p)"]

    measures = []
    for case, (fins, length) in enumerate(delay_cases()):
        size = f"nfin={fins} l={length}n"
        nets = ["in"] + [f"s{stage}_{case}" for stage in range(1, 5)]
        for stage in range(1, 5):
            source, drain = nets[stage - 1], nets[stage]
            lines.append(f"Np{case}_{stage} {drain} {source} vdd vdd pmos_rvt {size}")
            lines.append(f"Nn{case}_{stage} {drain} {source} 0 0 nmos_rvt {size}")
            lines.append(f"Cw_{drain} {drain} 0 {{cwire}}")
            dummies = 3 if stage < 4 else 4
            for dummy in range(dummies):
                out = f"d{stage}_{dummy}_{case}"
                lines.append(f"Npd{case}_{stage}_{dummy} {out} {drain} vdd vdd pmos_rvt {size}")
                lines.append(f"Nnd{case}_{stage}_{dummy} {out} {drain} 0 0 nmos_rvt {size}")
                lines.append(f"Cw_{out} {out} 0 {{cwire}}")

        # Stage 3 is timed, so its input edge comes through two sized stages
        before, after = nets[2], nets[3]
        low, high = 0.2 * vdd, 0.8 * vdd
        measures += [
            f"meas tran fall_{case} trig v({before}) val={half} rise=1 targ v({after}) val={half} fall=1",
            f"meas tran rise_{case} trig v({before}) val={half} fall=1 targ v({after}) val={half} rise=1",
            f"meas tran fslew_{case} trig v({after}) val={high} fall=1 targ v({after}) val={low} fall=1",
            f"meas tran rslew_{case} trig v({after}) val={low} rise=1 targ v({after}) val={high} rise=1",
        ]

    lines += [".option method=trap", ".control", "tran 0.2p 560p"] + measures
    lines += [f"print fall_{case} rise_{case} fslew_{case} rslew_{case}"
              for case in range(len(delay_cases()))]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep_delay(spec, folder):
    names = [f"{kind}_{case}" for case in range(len(delay_cases()))
             for kind in ("fall", "rise", "fslew", "rslew")]
    figures, _ = spice.run(folder, "delay", delay_deck(spec), expect=names)
    rows = []
    for case, (fins, length) in enumerate(delay_cases()):
        fall, rise = figures[f"fall_{case}"] * 1e12, figures[f"rise_{case}"] * 1e12
        fall_slew, rise_slew = figures[f"fslew_{case}"] * 1e12, figures[f"rslew_{case}"] * 1e12
        if not all(0 < value < 200 for value in (fall, rise, fall_slew, rise_slew)):
            raise TableError(f"delay case {case}: implausible {fall}, {rise}, "
                             f"{fall_slew}, {rise_slew} ps")
        rows.append({"card_n": "nmos_rvt", "card_p": "pmos_rvt", "nfin": fins,
                     "l_nm": length, "fall_ps": fall, "rise_ps": rise,
                     "fo4_ps": (fall + rise) / 2,
                     "fall_slew_ps": fall_slew, "rise_slew_ps": rise_slew})
    return rows


def write_csv(path, columns, rows):
    if not rows:
        raise TableError(f"{path}: no rows")
    with open(path, "w", newline="") as out:
        writer = csv.DictWriter(out, fieldnames=columns)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value)
                             for key, value in row.items()})


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=["tt", "ss", "ff"])
    parser.add_argument("--out", help="table folder (default build/tables/CORNER)")
    args = parser.parse_args(argv)

    spec = spice.corner(args.corner)
    out = os.path.abspath(args.out or os.path.join(ROOT, "build/tables", args.corner))
    folder = os.path.join(out, "spice")
    os.makedirs(folder, exist_ok=True)

    try:
        gmid = sweep_gmid(spec, folder)
        delay = sweep_delay(spec, folder)
        write_csv(os.path.join(out, "gmid.csv"), GMID_COLUMNS, gmid)
        write_csv(os.path.join(out, "delay.csv"), DELAY_COLUMNS, delay)
    except (spice.SimulationError, TableError, OSError) as error:
        print(f"gmid_sweep: {error}", file=sys.stderr)
        return 1

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"{args.corner}: {len(gmid)} gm/ID rows, {len(delay)} delay rows, "
          f"ngspice CPU {cpu.ru_utime + cpu.ru_stime:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
