"""Known answers and broken inputs for the closed-loop measurements."""

import os
import sys

import numpy
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests/cases/loop")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import loopmeasure  # noqa: E402
from behavioural import modulator  # noqa: E402
from loopmeasure import MeasureError  # noqa: E402

PERIOD = 4e-9
OSC = PERIOD / modulator.mean_ratio(18, 77, 1000)


def clock(first, period, count):
    return first + period * numpy.arange(count)


# reading

def test_table_columns():
    wave = loopmeasure.read_table(os.path.join(CASES, "wave.txt"), ["time", "v(div)"])
    assert list(wave["v(div)"]) == [0.7, 0.5, 0.1, 0.0]
    assert wave["time"][-1] == pytest.approx(3e-12)


def test_table_broken(tmp_path):
    with pytest.raises(MeasureError):
        loopmeasure.read_table(str(tmp_path / "missing.txt"), ["time"])
    with pytest.raises(MeasureError):
        loopmeasure.read_table(os.path.join(CASES, "wave.txt"), ["time", "v(up)"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(ref)\n0 0.1\n1e-12 0.x\n")
    with pytest.raises(MeasureError):
        loopmeasure.read_table(str(garbled), ["time"])
    ragged = tmp_path / "ragged.txt"
    ragged.write_text("time v(ref)\n0 0.1\n1e-12\n")
    with pytest.raises(MeasureError):
        loopmeasure.read_table(str(ragged), ["time"])
    nan = tmp_path / "nan.txt"
    nan.write_text("time v(ref)\n0 0.1\n1e-12 nan\n")
    with pytest.raises(MeasureError):
        loopmeasure.read_table(str(nan), ["time"])


def test_state_takes_the_last_point_and_only_nodes():
    end, state = loopmeasure.read_state(os.path.join(CASES, "state.raw"))
    assert end == pytest.approx(10e-9)
    assert state == pytest.approx({"a": 0.7, "b": 0.1899098904092346, "x1.mid": 0.8100901095883356})


def test_state_broken(tmp_path):
    with pytest.raises(MeasureError):
        loopmeasure.read_state(str(tmp_path / "missing.raw"))
    text = open(os.path.join(CASES, "state.raw")).read()
    for broken in (text.replace("No. Points: 2", "No. Points: 3"),
                   text.replace("8.100901095883356e-01", "8.1009x"),
                   text.replace("8.100901095883356e-01", "nan"),
                   text.replace("Flags: real", "Flags: complex"),
                   text.replace("\t4\tv(x1.mid)\tvoltage\n", ""),
                   text[:text.rindex("8.100901095883356e-01")]):
        path = tmp_path / "broken.raw"
        path.write_text(broken)
        with pytest.raises(MeasureError):
            loopmeasure.read_state(str(path))


def test_run_counts():
    text = open(os.path.join(CASES, "rusage.txt")).read()
    assert loopmeasure.run_counts(text) == {"iterations": 20122, "points": 10062,
                                            "accepted": 9000, "rejected": 1062}
    with pytest.raises(MeasureError):
        loopmeasure.run_counts(text.replace("Rejected timepoints = 1062\n", ""))
    with pytest.raises(MeasureError):
        loopmeasure.run_counts(text.replace("= 9000", "= 9e3"))
    with pytest.raises(MeasureError):
        loopmeasure.run_counts(text + text)


def test_vcd_levels():
    events = loopmeasure.read_vcd(os.path.join(CASES, "events.vcd"), ["b_d", "modulator_clock"])
    times, levels = events["b_d"]
    assert list(levels) == [0, 1, 0]
    assert times[1] == pytest.approx(1.051e-9)
    rises = loopmeasure.digital_rises(*events["modulator_clock"])
    assert list(rises) == pytest.approx([1e-9, 5e-9])
    assert loopmeasure.level_at(*events["b_d"], 2e-9) == 1
    assert loopmeasure.level_at(*events["b_d"], 6e-9) == 0


def test_vcd_broken(tmp_path):
    with pytest.raises(MeasureError):
        loopmeasure.read_vcd(os.path.join(CASES, "events.vcd"), ["p0_d"])
    text = open(os.path.join(CASES, "events.vcd")).read()
    unknown = tmp_path / "unknown.vcd"
    unknown.write_text(text.replace("#5051000\n0!", "#5051000\nx!"))
    with pytest.raises(MeasureError):
        loopmeasure.read_vcd(str(unknown), ["b_d"])
    garbled = tmp_path / "garbled.vcd"
    garbled.write_text(text.replace("#3000000", "#3ooo000"))
    with pytest.raises(MeasureError):
        loopmeasure.read_vcd(str(garbled), ["b_d"])
    scale = tmp_path / "scale.vcd"
    scale.write_text(text.replace("1 fs", "1 furlong"))
    with pytest.raises(MeasureError):
        loopmeasure.read_vcd(str(scale), ["b_d"])
    with pytest.raises(MeasureError):
        loopmeasure.read_vcd(str(tmp_path / "missing.vcd"), ["b_d"])


# edges

def test_rising_edges_interpolated():
    times = numpy.linspace(0, 10e-12, 11)
    ramp = numpy.clip((times - 2.5e-12) * 0.1e12, 0, 0.7)
    edges = loopmeasure.rising_edges(times, ramp, 0.35, 0.175)
    assert list(edges) == pytest.approx([6e-12])


def test_rising_edges_ignore_falls_and_ringing():
    times = numpy.arange(8) * 1e-12
    ringing = numpy.array([0.0, 0.7, 0.3, 0.7, 0.7, 0.0, 0.0, 0.7])
    edges = loopmeasure.rising_edges(times, ringing, 0.35, 0.175)
    # the dip to 0.3 does not re-arm, the fall to 0 does
    assert list(edges) == pytest.approx([0.5e-12, 6.5e-12])
    falling = loopmeasure.rising_edges(times, 0.7 - numpy.linspace(0, 0.7, 8), 0.35, 0.175)
    assert len(falling) == 0


def test_rising_edges_broken():
    with pytest.raises(MeasureError):
        loopmeasure.rising_edges([0, 1, 1], [0, 1, 0], 0.5, 0.2)
    with pytest.raises(MeasureError):
        loopmeasure.rising_edges([0, 1], [0, 1, 0], 0.5, 0.2)
    with pytest.raises(MeasureError):
        loopmeasure.rising_edges([0, 1], [0, 1], 0.5, 0.6)


def test_phase_error_sign():
    reference = clock(1e-9, PERIOD, 5)
    divided = reference + numpy.array([20e-12, -30e-12, 0.0, 5e-12, -1e-12])
    errors, partners = loopmeasure.phase_errors(reference, divided, PERIOD)
    assert list(errors) == pytest.approx([20e-12, -30e-12, 0.0, 5e-12, -1e-12])
    assert list(partners) == [0, 1, 2, 3, 4]


def test_phase_error_pairing_broken():
    reference = clock(1e-9, PERIOD, 4)
    with pytest.raises(MeasureError):
        loopmeasure.phase_errors(reference, numpy.delete(reference, 2), PERIOD)
    doubled = numpy.sort(numpy.append(reference, reference[1] + 0.4 * PERIOD))
    with pytest.raises(MeasureError):
        loopmeasure.phase_errors(reference, doubled, PERIOD)
    with pytest.raises(MeasureError):
        loopmeasure.phase_errors(reference, [], PERIOD)


def test_edge_counts():
    edges = clock(10e-12, OSC, 200)
    boundaries = numpy.array([0.5, 18.5, 37.5, 55.5]) * OSC
    assert list(loopmeasure.edge_counts(edges, boundaries)) == [18, 19, 18]
    with pytest.raises(MeasureError):
        loopmeasure.edge_counts(edges, [OSC, 18 * OSC, 18 * OSC])
    with pytest.raises(MeasureError):
        loopmeasure.edge_counts(edges, [OSC, 300 * OSC])
    with pytest.raises(MeasureError):
        loopmeasure.edge_counts(edges, [0.0, 18 * OSC])


def test_count_errors():
    assert loopmeasure.count_errors([18, 19, 18, 18], [18, 19, 19, 18]) == 1
    assert loopmeasure.count_errors([19, 18], [18, 19]) == 2
    with pytest.raises(MeasureError):
        loopmeasure.count_errors([18, 19], [18])


# settling figures

def test_quantization_phase_removes_dither_exactly():
    bits = modulator.bits(77, 1000, 129)
    counts = [18 + bit for bit in bits]
    dither = loopmeasure.quantization_phase(counts, modulator.mean_ratio(18, 77, 1000), OSC)
    assert dither[0] == 0
    assert dither[1] == pytest.approx((19 - 18.5385) * OSC)
    assert numpy.ptp(dither) > 40e-12

    # a drift of 3 ps over 32 cycles with the dither on top
    drift = -150e-12 + 3e-12 / 32 * numpy.arange(len(dither))
    measured = drift + dither
    corrected = measured - loopmeasure.quantization_phase(
        counts, modulator.mean_ratio(18, 77, 1000), OSC)
    assert numpy.allclose(corrected, drift, rtol=0, atol=1e-18)
    assert loopmeasure.window_drift(corrected, 32) == pytest.approx(3e-12)
    assert abs(loopmeasure.window_drift(measured, 32) - 3e-12) > 0.2e-12
    with pytest.raises(MeasureError):
        loopmeasure.quantization_phase(counts, 18.5, 0.0)


def test_window_drift_sign_and_size():
    ramp = 0.5 * numpy.arange(72)
    assert loopmeasure.window_drift(ramp, 32) == pytest.approx(16.0)
    steps = numpy.concatenate((numpy.full(40, 2.0), numpy.full(32, 5.0)))
    assert loopmeasure.window_drift(steps, 32) == pytest.approx(3.0)
    assert loopmeasure.window_drift(steps[::-1][:64], 32) == pytest.approx(-3.0)
    with pytest.raises(MeasureError):
        loopmeasure.window_drift(numpy.zeros(63), 32)
    with pytest.raises(MeasureError):
        loopmeasure.window_drift(numpy.append(numpy.zeros(63), numpy.nan), 32)


def test_modulator_model_matches_trace():
    with open(os.path.join(CASES, "modulator_k77_m1000.txt")) as trace:
        lines = [line for line in trace if not line.startswith("#")]
    expected = [int(word) for word in lines[0].split()]
    assert modulator.bits(77, 1000, len(expected)) == expected
    long = modulator.bits(77, 1000, 20000)
    assert numpy.mean(long) == pytest.approx(0.5 + 77 / 2000, abs=2e-4)
    with pytest.raises(ValueError):
        modulator.bits(77, 2, 10)


def test_loop_channel_repeats_within_a_window():
    bits = numpy.array(modulator.bits(125, 1000, 300))
    assert numpy.array_equal(bits[3 + 32:], bits[3:-32])
    assert bits[3:35].sum() == 18
    assert not numpy.array_equal(bits[3 + 16:], bits[3:-16])


# transistor figures

def test_correction_share():
    errors = [20e-12, -30e-12, 2e-12, 8e-12, -6e-12]
    charges = [1e-15, -2e-15, -1e-15, 0.5e-15, 0.3e-15]
    # the 2 ps cycle is below the threshold, the last one pumps the wrong way
    assert loopmeasure.correction_share(errors, charges, 5e-12) == pytest.approx(3 / 4)
    swapped = [-charge for charge in charges]
    assert loopmeasure.correction_share(errors, swapped, 5e-12) == pytest.approx(1 / 4)
    with pytest.raises(MeasureError):
        loopmeasure.correction_share([1e-12, 2e-12], [1e-15, 1e-15], 5e-12)
    with pytest.raises(MeasureError):
        loopmeasure.correction_share([10e-12], [], 5e-12)


def test_cycle_charges_of_pulses():
    times = numpy.array([0, 1, 1.001, 1.101, 1.102, 3, 5, 5.001, 5.051, 5.052, 7]) * 1e-9
    current = numpy.array([0, 0, 40e-6, 40e-6, 0, 0, 0, -40e-6, -40e-6, 0, 0])
    charges = loopmeasure.cycle_charges(times, current, [0, 3e-9, 7e-9])
    assert charges[0] == pytest.approx(40e-6 * 101e-12, rel=1e-6)
    assert charges[1] == pytest.approx(-40e-6 * 51e-12, rel=1e-6)
    with pytest.raises(MeasureError):
        loopmeasure.integrate(times, current, 0, 8e-9)


def test_average_power_sign():
    times = numpy.linspace(0, 10e-9, 11)
    supply = numpy.full(11, -2e-3)
    assert loopmeasure.average_power(times, supply, 0.7, 1e-9, 9e-9) == pytest.approx(1.4e-3)
    supply[5:] = -4e-3
    assert loopmeasure.average_power(times, supply, 0.7, 0, 10e-9) == pytest.approx(
        0.7 * (2e-3 * 4.5 + 4e-3 * 5.5) / 10)


# oscillator and divider

def test_frequency_of_edges():
    edges = clock(0.2e-9, 1 / 4.6e9, 20)
    assert loopmeasure.frequency(edges, 1e-9) == pytest.approx(4.6e9)
    assert loopmeasure.frequency(edges[::2], 1e-9) == pytest.approx(2.3e9)
    with pytest.raises(MeasureError):
        loopmeasure.frequency(edges, 10e-9)


def test_ripple_delay():
    osc = clock(0, 200e-12, 40)
    cell1 = osc[::2] + 30e-12
    cell2 = cell1[::2] + 40e-12
    cell3 = cell2[::2] + 40e-12
    cell4 = cell3[::2] + 40e-12
    out = cell4[-1] + 25e-12
    delay = loopmeasure.ripple_delay(out, [cell1, cell2, cell3, cell4], osc)
    assert delay == pytest.approx(175e-12)
    with pytest.raises(MeasureError):
        loopmeasure.ripple_delay(out, [cell1, cell2, cell3, cell4], osc + 20e-9)
    with pytest.raises(MeasureError):
        loopmeasure.ripple_delay(out, [cell1, cell2, [], cell4], osc)


def test_choose_band_in_both_orders():
    window = (0.20, 0.45)
    volts = [0.20, 0.325, 0.45]
    near_top = (volts, [4.40e9, 4.60e9, 4.65e9])
    centred = (volts, [4.45e9, 4.63e9, 4.80e9])
    target = 4.6346e9
    for measured in ({5: near_top, 6: centred}, {6: centred, 5: near_top}):
        band, lock, margin = loopmeasure.choose_band(measured, target, window)
        assert band == 6
        assert lock == pytest.approx(0.325 + 0.125 * 4.6e6 / 0.17e9)
        assert margin == pytest.approx(0.45 - lock)
    with pytest.raises(MeasureError):
        loopmeasure.choose_band({3: (volts, [5.0e9, 5.2e9, 5.4e9])}, target, window)
    with pytest.raises(MeasureError):
        loopmeasure.lock_point(volts, [4.7e9, 4.6e9, 4.5e9], target)


def test_capacitor_values():
    params = {"cap_scale": 1.2, "cwire": 0.15e-15, "res_scale": 0.8}
    assert loopmeasure.capacitor_value("{16p*cap_scale}", params) == pytest.approx(19.2e-12)
    assert loopmeasure.capacitor_value("{0.65*0.32p*cap_scale}", params) == pytest.approx(
        0.2496e-12)
    assert loopmeasure.capacitor_value("{cwire}", params) == pytest.approx(0.15e-15)
    assert loopmeasure.capacitor_value("160f", params) == pytest.approx(0.16e-12)
    for broken in ("{16p*trim}", "{16p*}", "{-1p}", "{__import__('os')}", ""):
        with pytest.raises(MeasureError):
            loopmeasure.capacitor_value(broken, params)


def test_fitted_lock_on_a_curve():
    volts = numpy.array([0.26, 0.295, 0.32, 0.345, 0.38])
    hertz = 4.6e9 + 3.3e9 * (volts - 0.32) + 20e9 * (volts - 0.32) ** 2
    lock = loopmeasure.fitted_lock(volts, hertz, 4.62e9)
    root = 0.32 + (-3.3e9 + numpy.sqrt(3.3e9 ** 2 + 4 * 20e9 * 0.02e9)) / (2 * 20e9)
    assert lock == pytest.approx(root, abs=1e-9)
    assert abs(loopmeasure.lock_point(volts, hertz, 4.62e9) - root) > 1e-5
    with pytest.raises(MeasureError):
        loopmeasure.fitted_lock(volts, hertz, 5.0e9)


# local slope

def test_monotone_curve_is_exact_on_a_line_and_at_its_points():
    curve = loopmeasure.monotone_curve([0.1, 0.2, 0.4], [4e9, 4.3e9, 4.9e9])
    assert curve(0.3) == pytest.approx(4.6e9, rel=1e-12)
    assert curve(0.0) == pytest.approx(3.7e9, rel=1e-12)
    assert curve(0.5) == pytest.approx(5.2e9, rel=1e-12)
    bent = loopmeasure.monotone_curve([0.1, 0.25, 0.4, 0.6], [4e9, 4.6e9, 5.0e9, 5.1e9])
    assert [bent(v) for v in (0.1, 0.25, 0.4, 0.6)] == pytest.approx([4e9, 4.6e9, 5.0e9, 5.1e9])


def test_monotone_curve_matches_the_model_slopes():
    # Interior slope (w0 + w1)/(w0/a + w1/b) at 0.25 V with secants 4 and 8/3 GHz/V
    # and weights 0.45 and 0.45 is 3.2 GHz/V, so the segment midpoint is known.
    bent = loopmeasure.monotone_curve([0.1, 0.25, 0.4], [4e9, 4.6e9, 5.0e9])
    h, y0, y1, d0, d1 = 0.15, 4.6e9, 5.0e9, 3.2e9, 8e9 / 3
    middle = 0.5 * y0 + 0.125 * h * d0 + 0.5 * y1 - 0.125 * h * d1
    assert bent(0.325) == pytest.approx(middle, rel=1e-12)
    assert bent(0.325) != pytest.approx(0.5 * (y0 + y1), rel=1e-6)


@pytest.mark.parametrize("volts, hertz", [([0.1], [4e9]), ([0.2, 0.1], [4e9, 5e9]),
                                          ([0.1, 0.2], [4e9, float("nan")])])
def test_monotone_curve_rejects(volts, hertz):
    with pytest.raises(MeasureError):
        loopmeasure.monotone_curve(volts, hertz)


@pytest.mark.parametrize("offset, swing, ramp", [(2e6, 0.004, 0.0), (-5e6, 0.004, 0.0),
                                                  (3e6, 0.0, 0.01)])
def test_oscillator_offset_of_a_moving_vctrl(offset, swing, ramp):
    def curve(volts):
        return 4.6e9 + 3e9 * (volts - 0.3)

    times = numpy.linspace(0, 40e-9, 40001)
    vctrl = 0.3 + swing * numpy.sin(2 * numpy.pi * times / 4e-9) + ramp * times / 40e-9
    hertz = numpy.array([curve(v) for v in vctrl]) + offset
    phase = numpy.concatenate(([0.0], numpy.cumsum(hertz[1:] * numpy.diff(times))))
    edges = numpy.interp(numpy.arange(1, int(phase[-1])), phase, times)
    found = loopmeasure.oscillator_offset(edges, times, vctrl, curve, 2e-9, 38e-9, 1e-9)
    assert found == pytest.approx(offset, abs=0.1 * abs(offset))


def test_oscillator_offset_needs_edges():
    with pytest.raises(MeasureError):
        loopmeasure.oscillator_offset([1e-9, 2e-9], [0, 1], [0.3, 0.3], lambda v: 4e9,
                                      0, 3e-9, 1e-9)


def test_local_slope_of_a_quadratic():
    volts = [0.26, 0.30, 0.34]
    hertz = [4e9 + 3e9 * (v - 0.3) + 5e9 * (v - 0.3) ** 2 for v in volts]
    assert loopmeasure.local_slope(volts, hertz, 0.32) == pytest.approx(3.2e9, rel=1e-9)


@pytest.mark.parametrize("volts, hertz, at", [
    ([0.26, 0.30, 0.34], [4.2e9, 4.1e9, 4.0e9], 0.30),
    ([0.26, 0.30, 0.34], [4.0e9, 4.1e9, 4.2e9], 0.40),
    ([0.30], [4.0e9], 0.30),
], ids=["falling", "outside", "one point"])
def test_local_slope_rejects(volts, hertz, at):
    with pytest.raises(MeasureError):
        loopmeasure.local_slope(volts, hertz, at)


# linear loop

def proportional_loop(current, step):
    """A loop whose C1 is so large that only R1 acts: the error decays as exp(-rate t)."""
    return loopmeasure.step_response(kvco=2.5e9, current=current, ratio=18.5, r1=10e3, c1=1e-6,
                                     c2=1e-16, r3=1.0, c3=1e-16, step=step, period=4e-9,
                                     cycles=20)


@pytest.mark.parametrize("current", [10e-6, 20e-6])
def test_step_response_of_a_proportional_loop(current):
    rate = 2.5e9 * 10e3 * current / 18.5
    expected = 150e-12 * numpy.exp(-rate * 4e-9 * numpy.arange(20))
    assert proportional_loop(current, 150e-12) == pytest.approx(expected, rel=2e-3, abs=1e-15)


def test_step_response_corrects_either_sign():
    late = proportional_loop(10e-6, 150e-12)
    early = proportional_loop(10e-6, -150e-12)
    assert late[-1] < late[0] and late[-1] > 0
    assert early == pytest.approx(-late, rel=1e-9)


def test_step_response_rejects_bad_parameters():
    with pytest.raises(MeasureError):
        loopmeasure.step_response(kvco=-1, current=1e-5, ratio=18.5, r1=1e4, c1=1e-11, c2=1e-13,
                                  r3=6e3, c3=1e-13, step=1e-10, period=4e-9, cycles=10)
    with pytest.raises(MeasureError):
        loopmeasure.step_response(kvco=2e9, current=float("nan"), ratio=18.5, r1=1e4, c1=1e-11,
                                  c2=1e-13, r3=6e3, c3=1e-13, step=1e-10, period=4e-9, cycles=10)


def test_settled_length_after_a_step():
    response = numpy.where(numpy.arange(120) < 50, 10.0, 0.0)
    assert loopmeasure.settled_length(response, 8, 0.5) == 66
    assert loopmeasure.settled_length(-response, 8, 0.5) == 66


def test_settled_length_of_a_response_that_never_settles():
    response = numpy.arange(100, dtype=float)
    assert loopmeasure.settled_length(response, 8, 0.5) == 100


@pytest.mark.parametrize("response, window, limit", [
    (numpy.zeros(10), 8, 0.5), (numpy.zeros(40), 8, 0.0),
    (numpy.array([0.0] * 30 + [float("nan")]), 8, 0.5),
], ids=["short", "no limit", "nan"])
def test_settled_length_rejects(response, window, limit):
    with pytest.raises(MeasureError):
        loopmeasure.settled_length(response, window, limit)


# model agreement

def test_model_error_of_one_cycle():
    simulated = numpy.zeros(12)
    simulated[5] = 6e-12
    model = numpy.zeros(12)
    assert loopmeasure.model_error_pct(model, simulated, 30e-12) == pytest.approx(20.0)
    assert loopmeasure.model_error_pct(simulated, model, 30e-12) == pytest.approx(20.0)
    assert loopmeasure.model_error_pct(model, simulated, 30e-12, average=4) == pytest.approx(5.0)


def test_model_error_takes_the_largest_difference():
    model = numpy.array([0.0, 1.0, 2.0, 3.0]) * 1e-12
    simulated = numpy.array([0.0, 4.0, 2.0, 1.0]) * 1e-12
    assert loopmeasure.model_error_pct(model, simulated, -150e-12) == pytest.approx(2.0)
    assert loopmeasure.model_error_pct(model[::-1], simulated[::-1], 150e-12) == pytest.approx(2.0)


@pytest.mark.parametrize("model, simulated, step", [
    (numpy.zeros(4), numpy.zeros(5), 30e-12),
    (numpy.zeros(4), numpy.array([0, 0, float("nan"), 0]), 30e-12),
    (numpy.zeros(4), numpy.zeros(4), 0.0),
    (numpy.zeros(0), numpy.zeros(0), 30e-12),
], ids=["lengths", "nan", "no step", "empty"])
def test_model_error_rejects(model, simulated, step):
    with pytest.raises(MeasureError):
        loopmeasure.model_error_pct(model, simulated, step)


def test_lock_residual_takes_out_the_dither_response():
    dither = numpy.sin(numpy.arange(64)) * 3e-12
    drift = numpy.concatenate((numpy.zeros(32), numpy.full(32, 1e-12)))
    residual = loopmeasure.lock_residual(drift + dither, dither)
    assert loopmeasure.window_drift(residual, 32) == pytest.approx(1e-12)
    with pytest.raises(MeasureError):
        loopmeasure.lock_residual(drift, dither[:-1])


# codes of the closed-loop runs

import loop  # noqa: E402
import fakespice  # noqa: E402


RUN_LINE = ("# model run: pllmodel trajectory, corner tt, parameters p.txt, n 18 K 77 M 1000, "
            "band 5, icp 11, ctrim 2\ncycles = 2\n")
ROWS = "# cycle reference_edge_s phase_error_ps vctrl_v\n0 2.0e-09 -0.0000 0.306935\n1 6.0e-09 -116.0 0.3064\n"


def test_model_codes_from_the_run_line():
    codes = loop.parse_model_codes(RUN_LINE, ROWS)
    assert (codes["band"], codes["icp"], codes["ctrim"]) == (5, 11, 2)
    assert codes["predicted"] == pytest.approx(0.306935)


@pytest.mark.parametrize("stdout, rows", [
    ("cycles = 2\n", ROWS),
    (RUN_LINE.replace("icp 11", "icp 0"), ROWS),
    (RUN_LINE.replace("band 5", "band 16"), ROWS),
    (RUN_LINE, "# cycle reference_edge_s phase_error_ps vctrl_v\n"),
    (RUN_LINE, "0 2.0e-09 -0.0000\n"),
    (RUN_LINE, "0 2.0e-09 -0.0000 nan\n"),
    (RUN_LINE + RUN_LINE, ROWS)], ids=["no line", "icp 0", "band 16", "no row", "short row",
                                       "nan", "two lines"])
def test_model_codes_reject(stdout, rows):
    with pytest.raises(MeasureError):
        loop.parse_model_codes(stdout, rows)


COLD_START = ("# model run: pllmodel codes, corner tt, parameters p.txt, cold start of the Verilated logic\n"
              "# n 18 K 77 M 1000 (4.6346 GHz): band 5, icp 11, ctrim 6, vctrl 0.305 V, lock 1 after 217.0 us\n"
              "band = 5\nicp = 11\nctrim = 6\nvctrl_v = 0.305344\n")


def test_cold_start_codes():
    assert loop.cold_start_codes(COLD_START) == {"band": 5, "icp": 11, "ctrim": 6}


@pytest.mark.parametrize("stdout", [
    "", COLD_START.replace("icp = 11\n", ""), COLD_START.replace("ctrim = 6", "ctrim = 6.5")],
    ids=["empty", "no icp", "not a whole code"])
def test_cold_start_codes_reject(stdout):
    with pytest.raises(MeasureError):
        loop.cold_start_codes(stdout)


@pytest.mark.parametrize("bits, start", [([0, 1, 1], 0), ([1, 1, 0, 1], 2), ([1, 0, 0], 1)])
def test_comparison_starts_at_the_first_cycle_at_n(bits, start):
    assert loop.comparison_start(bits, 2) == start


def test_comparison_start_fails_without_a_cycle_at_n():
    with pytest.raises(MeasureError):
        loop.comparison_start([1, 1, 1, 0], 2)


def test_loop_top_moves_only_the_ring_supply(tmp_path):
    top = loop.loop_top()
    lines = top.splitlines()
    assert lines[0].split()[-4:] == ["vdd", "vdd_ring", "vdd_div", "vss"]
    ring = [line for line in lines if "vdd_ring" in line.split()[1:-1] and line[0] == "X"]
    assert sorted(line.split()[-1] for line in ring) == ["outbuf", "outbuf", "vco"]
    assert "vdd vss bias" in top and "vdd vss chargepump" in top and "vdd_div vss divider" in top

    # a top whose ring sits on another pin, or a top without the ring, must fail
    text = open(os.path.join(ROOT, "analog/pll_core.sp")).read()
    for broken in (text.replace("outn vdd vss vco", "outn vdd_div vss vco"),
                   text.replace("Xvco", "* Xvco")):
        path = tmp_path / "pll_core.sp"
        path.write_text(broken)
        with pytest.raises(MeasureError):
            loop.loop_top(str(path))


def test_filter_state_at_the_edges():
    times = numpy.array([0.0, 1.0, 2.0])
    wave = {"v(xpll.vctrl)": numpy.array([0.3, 0.4, 0.5]),
            "v(xpll.cpout)": numpy.array([0.1, 0.1, 0.3]),
            "v(xpll.xfilter.c1top)": numpy.array([0.2, 0.2, 0.2])}
    state = loop.filter_state(times, wave, [0.5, 1.5], "xpll.")
    assert list(state["vctrl"]) == pytest.approx([0.35, 0.45])
    assert list(state["vin"]) == pytest.approx([0.1, 0.2])
    assert list(state["vc1"]) == pytest.approx([0.2, 0.2])


def test_fitted_hertz_follows_the_deck_polynomial():
    volts = [0.26, 0.30, 0.34]
    hertz = [4.5e9 + 2.6e9 * (v - 0.30) + 4e9 * (v - 0.30) ** 2 for v in volts]
    table = {"volts": volts, "hertz": hertz, "lock_volts": 0.31}
    assert loop.fitted_hertz(table, 0.31) == pytest.approx(4.5e9 + 2.6e7 + 4e5, rel=1e-9)
    assert loop.fitted_hertz(table, 0.26) == pytest.approx(hertz[0], rel=1e-9)
    assert loop.fitted_hertz(table, 0.32) > loop.fitted_hertz(table, 0.30)


@pytest.mark.parametrize("text", ["18:641:1600", "20:1:1000", "18:77", "18:0:1000", "18:x:1000"])
def test_set_channel_rejects_an_illegal_set(text):
    with pytest.raises(SystemExit):
        loop.set_channel(text)
    assert (loop.N, loop.K, loop.M) == (18, 77, 1000)


def test_set_channel_takes_another_fraction():
    try:
        loop.set_channel("18:311:1597")
        assert loop.mean_ratio() == modulator.mean_ratio(18, 311, 1597)
        assert loop.modulator_build().endswith("modulator_n18_k311_m1597.vvp")
    finally:
        loop.set_channel("18:77:1000")


def test_settling_state_keeps_the_shared_blocks_under_their_own_names():
    state = {"xpll.xbias.ncore": 0.3, "xpll.nbias": 0.31, "xpll.xvco.n1": 0.0, "xpll.divclk": 0.0,
             "ref_b": 0.0, "xref_driver.mid": 0.7, "p0": 0.0, "step_phase": 3.0, "icp1": 0.7,
             "n.xpll.xpump.nup#di": 0.5, "n.xpll.xvco.n1#di": 0.0, "n.xref_inverter.n0#t": 0.01,
             "n.xp0_driver.n0#di": 0.7}
    assert loop.settling_state(state) == {"xbias.ncore": 0.3, "nbias": 0.31, "ref_b": 0.0,
                                          "xref_driver.mid": 0.7, "icp1": 0.7}
    with pytest.raises(MeasureError):
        loop.settling_state({"xpll.nbias": 0.31})


def test_initial_conditions_put_the_filter_at_lock():
    lines = loop.initial_conditions({"xpll.vctrl": 0.1, "xpll.xbias.ncore": 0.3}, 0.32, "xpll.")
    assert ".ic v(xpll.vctrl)=0.32\n" in lines
    assert ".ic v(xpll.xfilter.c1top)=0.32\n" in lines
    assert ".ic v(xpll.xbias.ncore)=0.3\n" in lines
    assert loop.transistor_state({"step_phase": 1.0, "xpll.up": 0.0, "n.xpll.xpfd.n1#di": 0.7}) \
        == {"xpll.up": 0.0}


# closed-loop runs side by side, with a stand-in ngspice on the PATH

@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    folder = fakespice.install(tmp_path, monkeypatch)
    counts = open(os.path.join(CASES, "rusage.txt")).read()
    for name in ("settling", "transistor"):
        (folder / f"{name}.counts").write_text(counts)
    return str(folder)


def test_side_by_side_books_each_run_its_own_cpu(run_folder):
    lines = []
    ledger = loop.CpuLedger(lines.append)
    texts, failures = ledger.side_by_side(run_folder,
                                          [("settling", "* burn counts\n", ["run_done"]),
                                           ("transistor", "* counts\n", ["run_done"])])
    assert set(texts) == {"settling", "transistor"} and not failures
    assert ledger.seconds["settling"] > 0.1
    assert ledger.seconds["transistor"] < 0.5 * ledger.seconds["settling"]
    assert "# transistor run: 10062 time points (1062 rejected), 20122 iterations" in lines


def test_side_by_side_lets_the_other_run_end_when_one_stops(run_folder):
    lines = []
    ledger = loop.CpuLedger(lines.append)
    texts, failures = ledger.side_by_side(run_folder,
                                          [("settling", "* burn counts\n", ["run_done"]),
                                           ("transistor", "* stop\n", ["run_done"])])
    assert set(texts) == {"settling"} and set(failures) == {"transistor"}
    assert "Timestep too small" in str(failures["transistor"])
    assert set(ledger.seconds) == {"settling", "transistor"}
    assert ledger.seconds["settling"] > 0.1
    assert any(line.startswith("# transistor run failed:") for line in lines)
    assert "# settling run: 10062 time points (1062 rejected), 20122 iterations" in lines
    with pytest.raises(loop.spice.SimulationError, match="Timestep too small"):
        ledger.run(run_folder, "transistor", "* stop\n", ["run_done"])


def test_only_a_run_that_a_signal_ended_runs_again(run_folder):
    lines = []
    ledger = loop.CpuLedger(lines.append)
    runs = [("settling", "* killed counts\n", ["run_done"]),
            ("transistor", "* stop\n", ["run_done"])]
    texts, failures = ledger.side_by_side(run_folder, runs)
    assert not texts and set(failures) == {"settling", "transistor"}
    assert ledger.returncodes["settling"] < 0 < ledger.returncodes["transistor"]

    left = ledger.again_if_killed(run_folder, runs, failures)
    assert set(left) == {"transistor"}
    assert "Timestep too small" in str(left["transistor"])
    assert any(line.startswith("# run again once") and "settling" in line
               and "transistor" not in line for line in lines)
    assert ledger.returncodes["settling"] == 0


def test_side_by_side_needs_the_run_counts(run_folder):
    ledger = loop.CpuLedger(lambda line: None)
    with pytest.raises(MeasureError):
        ledger.side_by_side(run_folder, [("settling", "* quiet\n", ["run_done"])])


def test_step_distance_of_the_input_windows():
    assert loop._step_distance(8e-12, 3e-12) == pytest.approx(5e-12 / 0.136)
    assert loop._step_distance(3e-12, 3e-12) == 0


def test_settling_pilot_keeps_the_largest_step():
    text = loop.settling_pilot("0", 3e-12)
    assert [f"Cstep_pilot{phase}" in text for phase in range(4)] == [True, True, True, False]
    assert "+ 2/6))" in text
    period = float(text.split("I={1p/(")[1].split(" ")[0])
    assert period == pytest.approx(0.71 * 3e-12 / 0.136, rel=1e-3)
    assert loop._pilot("0", 3e-12).count("I={1p/(2.2059e-11 ") == 1


def test_ten_cycles_end_after_the_last_charge_bound():
    centre = 95e-12
    last = loop.reference_lead(centre) + 10 * PERIOD + 30e-12
    assert loop.reference_lead(centre) == pytest.approx(PERIOD - 22e-12 + centre)
    assert last + PERIOD / 2 < loop.finish_after(centre) < last + PERIOD / 2 + 0.1 * PERIOD
