"""Known answers and broken inputs for the result reading of benches/burst.py."""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import burst  # noqa: E402


def result(low="19.5913", ahead="14.3869", drift_low="-0.0016", drift_ahead="-0.0003",
           pctl_low="0.0109", pctl_ahead="0.0183"):
    return (f"burst step_low_mv {low} step_ahead_mv {ahead} drift_low_mv {drift_low} "
            f"drift_ahead_mv {drift_ahead} pctl_low_mv {pctl_low} pctl_ahead_mv {pctl_ahead}")


def log(*lines):
    """ngspice output around the echoed result, as the deck prints it."""
    return "\n".join(["Circuit: * held step of the rc calibration's forced burst",
                      "held_low            =  2.961342e-01 from=  7.265000e-07 to=  7.565000e-07",
                      *lines, "ngspice-45 done"]) + "\n"


# known answers

def test_result_read():
    values = burst.read_result(log(result()))
    assert values["step_low_mv"] == pytest.approx(19.5913, rel=1e-12)
    assert values["step_ahead_mv"] == pytest.approx(14.3869, rel=1e-12)
    assert values["drift_low_mv"] == pytest.approx(-0.0016, rel=1e-12)
    assert values["pctl_ahead_mv"] == pytest.approx(0.0183, rel=1e-12)


def test_exponent_notation():
    values = burst.read_result(log(result(low="1.95913e+01", drift_ahead="-3e-04")))
    assert values["step_low_mv"] == pytest.approx(19.5913, rel=1e-12)
    assert values["drift_ahead_mv"] == pytest.approx(-3e-4, rel=1e-12)


def test_step_error_known_answer():
    # dn high for a quarter of the burst takes a quarter of the step
    assert burst.step_error_pct(20.0, 15.0) == pytest.approx(-25.0, rel=1e-12)
    assert burst.step_error_pct(12.0, 12.06) == pytest.approx(0.5, rel=1e-9)


def test_step_error_catches_a_swapped_sign_order_or_factor_of_two():
    error = burst.step_error_pct(20.0, 15.0)
    for wrong in (25.0, 100 * (20.0 / 15.0 - 1), -50.0, -12.5):
        assert error != pytest.approx(wrong, abs=0.5)
    assert burst.step_error_pct(20.0, 21.0) == pytest.approx(5.0, rel=1e-9)


def test_step_error_without_a_step_fails():
    with pytest.raises(burst.MeasureError):
        burst.step_error_pct(0.0, 15.0)
    with pytest.raises(burst.MeasureError):
        burst.step_error_pct(float("nan"), 15.0)


def test_sequencer_settings_read():
    text = ("localparam int BURST_CYCLES       = 6;\n"
            "localparam logic [2:0] BURST_LEVEL = 3'd2;\n"
            "localparam logic [3:0] NOMINAL_TRIM = 4'b0110;\n"
            "localparam logic [4:0] BURST_CODE = 5'h4;\n"
            "timer <= cycles(BURST_CYCLES);\nvsel_work <= BURST_LEVEL;\n")
    assert burst.sequencer_settings(text) == burst.SETTINGS


def test_sequencer_follows_the_deck():
    with open(burst.SEQUENCER) as source:
        assert burst.sequencer_settings(source.read()) == burst.SETTINGS


# broken output

@pytest.mark.parametrize("lines", [
    [],
    [result(), result()],
    [result(low="")],
    [result(low="19.59.13")],
    [result(ahead="nan")],
    [result(drift_low="inf")],
    [result(low="-19.5913", ahead="-14.3869")],
    [result(low="0")],
    [result(drift_low="0.2")],
    [result(drift_ahead="-0.1")],
    [result(pctl_low="0.5")],
    [result().rsplit(" ", 2)[0]],
    ["burst step_low_mv $&step_low_mv step_ahead_mv 14.3869"],
], ids=["empty", "twice", "failed measure", "garbled number", "nan", "inf", "negative step",
        "no step", "hold drift low", "hold drift ahead", "pctl unsettled", "cut line",
        "unexpanded variable"])
def test_broken_output_fails(lines):
    with pytest.raises(burst.MeasureError):
        burst.read_result(log(*lines))


@pytest.mark.parametrize("text", [
    "",
    "localparam int BURST_CYCLES = 6;\nlocalparam int BURST_CYCLES = 7;\n",
    "localparam int BURST_CYCLES = 6;\nlocalparam logic [2:0] BURST_LEVEL = 3'd2;\n"
    "localparam logic [3:0] NOMINAL_TRIM = 4'd6;\nlocalparam logic [4:0] BURST_CODE = 5'dX;\n",
], ids=["none", "twice", "garbled"])
def test_sequencer_must_be_readable(text):
    with pytest.raises(burst.MeasureError):
        burst.sequencer_settings(text)
