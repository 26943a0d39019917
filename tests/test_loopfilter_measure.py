"""Known answers and broken inputs for the measurements of benches/loopfilter.py."""

import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import loopfilter  # noqa: E402

HERTZ = 10e3 * 10 ** (np.arange(220) / 40)
TRIMMED = dict(r1=10e3, c1=16e-12, c2=0.32e-12, r3=6e3, c3=0.16e-12)
# R3 and C3 set the lower pole here, where R1 and C2 do in the trimmed filter
OTHER = dict(r1=5e3, c1=20e-12, c2=0.2e-12, r3=20e3, c3=0.5e-12)


def transimpedance(r1, c1, c2, r3, c3):
    """v(out) per amp into in, with its zero and sorted poles in Hz."""
    s = 2j * np.pi * HERTZ
    quadratic = [c2 * r1 * c1 * r3 * c3,
                 c2 * r1 * c1 + c2 * r3 * c3 + c1 * r3 * c3 + c3 * r1 * c1,
                 c1 + c2 + c3]
    response = (1 + s * r1 * c1) / (s * np.polyval(quadratic, s))
    poles = sorted(-np.roots(quadratic).real / (2 * np.pi))
    return response, 1 / (2 * np.pi * r1 * c1), poles


def currents(code, r1, c1, c2, c3, swap=False):
    """Drive currents into in and out, both held at 1 V, as the element deck prints them."""
    figures = {}
    for port, hertz in (("in", 1e6), ("out", 1e8), ("in", 3e8)):
        s = 2j * math.pi * hertz
        current = s * c3 if (port == "out") != swap else s * c2 + s * c1 / (1 + s * r1 * c1)
        name = f"{port}{code}_{hertz:.0e}".replace("+", "")
        figures[f"{name}_re"], figures[f"{name}_im"] = current.real, current.imag
    return figures


# zero and poles

@pytest.mark.parametrize("values", [TRIMMED, OTHER], ids=["trimmed", "other"])
def test_fit_finds_zero_and_poles(values):
    response, zero, poles = transimpedance(**values)
    fitted = loopfilter.fit(HERTZ, response)
    assert fitted[:3] == pytest.approx([zero] + poles, rel=1e-4)
    assert fitted[3] < 0.01


@pytest.mark.parametrize("spare", [-290e9, 290e9], ids=["negative", "positive"])
def test_fit_leaves_out_a_spare_pole_far_past_the_band(spare):
    response, zero, poles = transimpedance(**TRIMMED)
    s = 2j * np.pi * HERTZ
    response = response * (1 + s / (2 * np.pi * 3.1e9)) / (1 + s / (2 * np.pi * spare))
    assert loopfilter.fit(HERTZ, response)[:3] == pytest.approx([zero] + poles, rel=1e-4)


def test_fit_rejects_swapped_sign():
    response, _, _ = transimpedance(**TRIMMED)
    with pytest.raises(loopfilter.FitError):
        loopfilter.fit(HERTZ, -response)


def test_fit_needs_points_in_band():
    response, _, _ = transimpedance(**TRIMMED)
    with pytest.raises(loopfilter.FitError):
        loopfilter.fit(HERTZ[:70], response[:70])


# magnitude

def test_magnitude_between_sweep_points():
    response = 1 / (2j * np.pi * HERTZ * 16e-12)
    assert loopfilter.magnitude_at(HERTZ, response, 1.3e6) == pytest.approx(
        1 / (2 * math.pi * 1.3e6 * 16e-12), rel=1e-9)


def test_magnitude_on_a_sweep_point():
    response, _, _ = transimpedance(**OTHER)
    assert loopfilter.magnitude_at(HERTZ, response, 1e6) == pytest.approx(abs(response[80]),
                                                                         rel=1e-9)


@pytest.mark.parametrize("target", [5e3, 4e9, float("nan")])
def test_magnitude_outside_sweep_fails(target):
    response, _, _ = transimpedance(**TRIMMED)
    with pytest.raises(loopfilter.FitError):
        loopfilter.magnitude_at(HERTZ, response, target)


# elements

@pytest.mark.parametrize("values, res_scale", [(TRIMMED, 1.0), (OTHER, 1.25)],
                         ids=["trimmed", "other"])
def test_elements_from_drive_currents(values, res_scale):
    r1 = values["r1"] * res_scale
    figures = currents(5, r1, values["c1"], values["c2"], values["c3"])
    c1, c2, c3, r1_ratio = loopfilter.elements(figures, 5, res_scale)
    expected = [values["c1"], values["c2"], values["c3"]]
    assert [c1, c2, c3] == pytest.approx(expected, rel=2e-3, abs=0)
    assert r1_ratio == pytest.approx(values["r1"] / loopfilter.R1, rel=2e-3, abs=0)


def test_elements_read_their_own_code():
    figures = {**currents(2, 10e3, 16e-12, 0.32e-12, 0.16e-12),
               **currents(6, 20e3, 8e-12, 0.64e-12, 0.08e-12)}
    assert loopfilter.elements(figures, 2, 1.0) == pytest.approx(
        (16e-12, 0.32e-12, 0.16e-12, 1.0), rel=2e-3, abs=0)
    assert loopfilter.elements(figures, 6, 1.0) == pytest.approx(
        (8e-12, 0.64e-12, 0.08e-12, 2.0), rel=2e-3, abs=0)


def test_elements_reject_swapped_sign():
    figures = currents(0, 10e3, 16e-12, 0.32e-12, 0.16e-12)
    figures = {name: -value for name, value in figures.items()}
    with pytest.raises(loopfilter.FitError):
        loopfilter.elements(figures, 0, 1.0)


def test_elements_reject_swapped_ports():
    with pytest.raises(loopfilter.FitError):
        loopfilter.elements(currents(0, 10e3, 16e-12, 0.32e-12, 0.16e-12, swap=True), 0, 1.0)


def test_elements_reject_nan():
    figures = currents(0, 10e3, 16e-12, 0.32e-12, 0.16e-12)
    figures["in0_3e08_im"] = float("nan")
    with pytest.raises(loopfilter.FitError):
        loopfilter.elements(figures, 0, 1.0)


# response file

def table(rows=None):
    responses = [transimpedance(**TRIMMED)[0] * (1 + code) for code in loopfilter.CODES]
    lines = [" ".join(f"{hertz:.15e} {value.real:.15e} {value.imag:.15e}"
                      for value in (response[index] for response in responses))
             for index, hertz in enumerate(HERTZ)]
    return lines[:rows], responses


def test_read_response_columns(tmp_path):
    lines, responses = table()
    path = tmp_path / "response.txt"
    path.write_text("\n".join(lines) + "\n\n")
    hertz, read = loopfilter.read_response(path)
    assert hertz == pytest.approx(HERTZ, rel=1e-12)
    for code in loopfilter.CODES:
        assert read[code] == pytest.approx(responses[code], rel=1e-12)


def replace(lines, token):
    row = lines[3].split()
    row[4] = token
    return lines[:3] + [" ".join(row)] + lines[4:]


@pytest.mark.parametrize("garble", [
    lambda lines: [],
    lambda lines: ["", "  "],
    lambda lines: replace(lines, "1.2e-3x"),
    lambda lines: replace(lines, "nan"),
    lambda lines: replace(lines, "inf"),
    lambda lines: lines[:3] + [lines[3].rsplit(" ", 1)[0]] + lines[4:],
    lambda lines: [line.rsplit(" ", 3)[0] for line in lines],
    lambda lines: [line + " 0" for line in lines],
], ids=["empty", "blank", "text", "nan", "inf", "short row", "missing code", "extra column"])
def test_read_response_rejects_garbled_file(tmp_path, garble):
    lines, _ = table(rows=10)
    path = tmp_path / "response.txt"
    path.write_text("\n".join(garble(lines)) + "\n")
    with pytest.raises(loopfilter.FitError):
        loopfilter.read_response(path)


# trim steps

def test_trim_steps_of_the_equal_step_law():
    ratios = 0.6 + 1.1 * np.arange(16) / 15
    steps = loopfilter.trim_steps(ratios)
    assert steps["c1_increment_min"] == pytest.approx(1.1 / 15, rel=1e-9)
    assert steps["c1_increment_max"] == pytest.approx(1.1 / 15, rel=1e-9)
    assert steps["c1_step_max_pct"] == pytest.approx(100 * (1.1 / 15) / 0.6, rel=1e-9)
    assert steps["c1_step_min_pct"] == pytest.approx(100 * (1.1 / 15) / (0.6 + 1.1 * 14 / 15),
                                                     rel=1e-9)


@pytest.mark.parametrize("where", [2, 11])
def test_trim_steps_find_one_double_step(where):
    ratios = list(0.6 + 0.05 * np.arange(16))
    ratios[where:] = [value + 0.05 for value in ratios[where:]]
    steps = loopfilter.trim_steps(ratios)
    assert steps["c1_increment_max"] == pytest.approx(0.10, rel=1e-9)
    assert steps["c1_increment_min"] == pytest.approx(0.05, rel=1e-9)


@pytest.mark.parametrize("ratios", [[1.0], [1.0, 0.9, 1.2], [1.0, 1.0, 1.1], [1.0, float("nan")]],
                         ids=["one", "falling", "flat", "nan"])
def test_trim_steps_reject_bad_ratios(ratios):
    with pytest.raises(loopfilter.FitError):
        loopfilter.trim_steps(ratios)
