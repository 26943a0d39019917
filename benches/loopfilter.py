#!/usr/bin/env python3
"""Loop filter bench: zero, poles, transimpedance and C1 trim ratio for every ctrim code."""

import argparse
import cmath
import math
import os
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice  # noqa: E402

CODES = range(16)
R1, C1, C2, C3 = 10e3, 16e-12, 0.32e-12, 0.16e-12
VCTRL = 0.325
LOAD = "1f"
FIT_BAND = (3e5, 1e9)
FIT_LIMIT_PCT = 1.0



class FitError(RuntimeError):
    pass


def select(code):
    return " ".join("high" if code >> bit & 1 else "0" for bit in range(4))


def response_deck(header, spec, folder):
    """Pump current into in, oscillator input at out."""
    lines = [f"* loop filter response at {spec['name']}", header,
             "vhigh high 0 {vdd}", f"vctrl bias 0 {VCTRL}"]
    for code in CODES:
        lines += [f"ipump{code} 0 in{code} dc 0 ac 1",
                  # 100 MOhm moves the response by about 0.1% at 300 kHz
                  f"rfeed{code} in{code} bias 100meg",
                  f"xfilter{code} in{code} out{code} {select(code)} high 0 loopfilter",
                  f"cload{code} out{code} 0 {LOAD}"]
    vectors = " ".join(f"v(out{code})" for code in CODES)
    lines += [".control", "ac dec 40 10k 3g",
              f"wrdata {os.path.join(folder, 'response.txt')} {vectors}",
              "echo response_done = 1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def element_deck(header, spec):
    """in and out driven together, so R3 carries nothing and each bank is seen alone.

    C1 and R1 are read at 1 MHz, where the filter's own leak no longer counts.
    C3 is read at 100 MHz and C2 at 300 MHz,
    where R1 has cut C1 off and the switch resistance is still negligible."""
    lines = [f"* loop filter elements at {spec['name']}", header,
             "vhigh high 0 {vdd}", f"vdrive drive 0 dc {VCTRL} ac 1"]
    for code in CODES:
        lines += [f"vin{code} drive in{code} 0", f"vout{code} drive out{code} 0",
                  f"xfilter{code} in{code} out{code} {select(code)} high 0 loopfilter"]
    lines += [".control"]
    for hertz, reads in ((1e6, ("in",)), (1e8, ("out",)), (3e8, ("in",))):
        lines.append(f"ac lin 1 {hertz:g} {hertz:g}")
        for code in CODES:
            for port in reads:
                name = f"{port}{code}_{hertz:.0e}".replace("+", "")
                lines += [f"let {name}_re = real(i(v{port}{code}))",
                          f"let {name}_im = imag(i(v{port}{code}))",
                          f"print {name}_re {name}_im"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def elements(figures, code, res_scale):
    """Effective C1, C2 and C3 of one code from the drive currents."""
    def current(port, hertz):
        name = f"{port}{code}_{hertz:.0e}".replace("+", "")
        return complex(figures[f"{name}_re"], figures[f"{name}_im"])

    c2 = current("in", 3e8).imag / (2 * math.pi * 3e8)
    c3 = current("out", 1e8).imag / (2 * math.pi * 1e8)
    omega = 2 * math.pi * 1e6
    branch = current("in", 1e6) - 1j * omega * c2
    if not (abs(branch) > 0 and cmath.isfinite(branch)):
        raise FitError(f"code {code}: no current left in the R1-C1 branch")
    impedance = 1 / branch
    c1 = -1 / (omega * impedance.imag)
    r1 = impedance.real
    if not (c1 > 0 and c2 > 0 and c3 > 0 and r1 > 0):
        raise FitError(f"code {code}: elements {c1}, {c2}, {c3}, {r1}")
    return c1, c2, c3, r1 / (R1 * res_scale)


def read_response(path):
    """Frequencies and complex responses of every code from a wrdata file."""
    with open(path) as text:
        rows = [line.split() for line in text if line.strip()]
    if not rows:
        raise FitError(f"{path}: empty")
    width = 3 * len(CODES)
    try:
        data = numpy.array([[float(value) for value in row] for row in rows])
    except ValueError:
        raise FitError(f"{path}: not a number") from None
    if data.ndim != 2 or data.shape[1] != width or not numpy.all(numpy.isfinite(data)):
        raise FitError(f"{path}: expected {width} finite columns")
    hertz = data[:, 0]
    responses = [data[:, 3 * index + 1] + 1j * data[:, 3 * index + 2]
                 for index in range(len(CODES))]
    return hertz, responses


def fit(hertz, response):
    """Zero, the two filter poles and the fit error of the measured response.

    The model has two zeros over four poles: the filter's zero and two poles,
    a pole in the Hz range from the leak of the off switches and the DC feed, and a
    zero and pole above 3 GHz from the switch on-resistance. Pairs closer
    than 2% cancel and are dropped before the filter's own are picked, and roots
    more than ten times past the fit band, where the fit places its spare pole
    at either sign, are left out."""
    keep = (hertz >= FIT_BAND[0]) & (hertz <= FIT_BAND[1])
    if keep.sum() < 20:
        raise FitError("too few points in the fit band")

    # Normalised to x = s/w0 and zn = z*w0*cref, the fit is linear in the
    # coefficients once multiplied out (denominator x coefficient fixed at 1).
    # Rows are weighted to equal relative error.
    omega = 2 * math.pi * 1e8
    x = 2j * math.pi * hertz[keep] / omega
    zn = response[keep] * omega * 10e-12
    columns = [numpy.ones_like(x), x, x**2, -zn] + [-zn * x**power for power in (2, 3, 4)]
    matrix = numpy.stack(columns, axis=1)
    target = zn * x
    weight = 1 / numpy.abs(target)
    weighted = matrix * weight[:, None]
    solution, *_ = numpy.linalg.lstsq(numpy.vstack([weighted.real, weighted.imag]),
                                      numpy.concatenate([(target * weight).real,
                                                         (target * weight).imag]),
                                      rcond=None)
    numerator = solution[:3]
    denominator = numpy.concatenate([[solution[3], 1], solution[4:]])
    if numerator[0] <= 0:
        raise FitError("response is not capacitive at low frequency (sign or port swapped)")
    model = numpy.polyval(numerator[::-1], x) / numpy.polyval(denominator[::-1], x)
    error = numpy.max(numpy.abs(model / zn - 1)) * 100

    zeros = list(-numpy.roots(numerator[::-1]) * omega / (2 * math.pi))
    poles = list(-numpy.roots(denominator[::-1]) * omega / (2 * math.pi))
    for zero in list(zeros):
        twins = [pole for pole in poles if abs(pole - zero) < 0.02 * abs(zero)]
        if twins:
            zeros.remove(zero)
            poles.remove(twins[0])
    if any(abs(value.imag) > 1e-6 * abs(value.real) for value in zeros + poles):
        raise FitError(f"complex roots: zeros {zeros}, poles {poles}")
    low, high = 0.1 * FIT_BAND[0], 10 * FIT_BAND[1]
    zeros = sorted(value.real for value in zeros if low < value.real < high)
    poles = sorted(value.real for value in poles if low < abs(value.real) < high)
    if not zeros or len(poles) < 2 or min(poles) < 0:
        raise FitError(f"no filter zero and poles in {zeros}, {poles}")
    return zeros[0], poles[0], poles[1], error


def trim_steps(ratios):
    """Smallest and largest C1 step, in % of the value below it and in units of nominal."""
    ratios = numpy.asarray(ratios, dtype=float)
    if len(ratios) < 2 or not numpy.all(numpy.isfinite(ratios)):
        raise FitError("need two or more finite trim ratios")
    increments = numpy.diff(ratios)
    if not numpy.all(increments > 0):
        raise FitError("C1 does not grow with the trim code")
    relative = increments / ratios[:-1] * 100
    return {"c1_step_min_pct": float(relative.min()), "c1_step_max_pct": float(relative.max()),
            "c1_increment_min": float(increments.min()),
            "c1_increment_max": float(increments.max())}


def magnitude_at(hertz, response, target):
    """|response| at target, interpolated in log-log between sweep points."""
    if not hertz[0] <= target <= hertz[-1]:
        raise FitError(f"{target:g} Hz is outside the sweep")
    return math.exp(numpy.interp(math.log(target), numpy.log(hertz),
                                 numpy.log(numpy.abs(response))))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None)
    args = parser.parse_args(argv)

    spec = spice.corner(args.corner)
    start = os.times()
    cap_scale = spec["params"]["cap_scale"]
    folder = spice.workdir("loopfilter", args.corner)
    header = spice.preamble(folder, args.corner)

    spice.run(folder, "response", response_deck(header, spec, folder), expect=["response_done"])
    names = [f"{port}{code}_{hertz:.0e}_{part}".replace("+", "")
             for code in CODES for port, hertz in (("in", 1e6), ("out", 1e8), ("in", 3e8))
             for part in ("re", "im")]
    currents, _ = spice.run(folder, "elements", element_deck(header, spec), expect=names)

    figures = {}
    hertz, responses = read_response(os.path.join(folder, "response.txt"))
    for code in CODES:
        zero, pole1, pole2, error = fit(hertz, responses[code])
        if error > FIT_LIMIT_PCT:
            raise FitError(f"code {code}: fit error {error:.2f}%")
        c1, c2, c3, r1_ratio = elements(currents, code, spec["params"]["res_scale"])
        figures.update({
            f"zero_mhz_code{code}": zero / 1e6,
            f"pole1_mhz_code{code}": pole1 / 1e6,
            f"pole2_mhz_code{code}": pole2 / 1e6,
            f"zt_kohm_code{code}": magnitude_at(hertz, responses[code], 1e6) / 1e3,
            f"fit_error_pct_code{code}": error,
            f"c1_ratio_code{code}": c1 / (C1 * cap_scale),
            f"c2_ratio_code{code}": c2 / (C2 * cap_scale),
            f"c3_ratio_code{code}": c3 / (C3 * cap_scale),
            f"r1_ratio_code{code}": r1_ratio,
        })

    figures.update(trim_steps([figures[f"c1_ratio_code{code}"] for code in CODES]))

    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    end = os.times()
    seconds = end.children_user - start.children_user + end.children_system - start.children_system
    print(f"# cpu_total_s over both ngspice runs (schematic, {spec['name']})")
    print(f"cpu_total_s = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FitError, spice.SimulationError) as error:
        print(f"loopfilter: {error}", file=sys.stderr)
        sys.exit(1)
