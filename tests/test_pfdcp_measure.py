"""Known answers and broken inputs for the measurements of benches/pfdcp.py."""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import pfdcp  # noqa: E402

PS = 1e-12


def pulse(height, start, width, rise=10 * PS, step=1 * PS, stop=1000 * PS):
    """Trapezoid of the given height; its area is height * (width + rise)."""
    times = [index * step for index in range(int(round(stop / step)) + 1)]
    values = []
    for t in times:
        if t < start or t > start + width + 2 * rise:
            values.append(0.0)
        elif t < start + rise:
            values.append(height * (t - start) / rise)
        elif t <= start + rise + width:
            values.append(height)
        else:
            values.append(height * (start + width + 2 * rise - t) / rise)
    return times, values


# charge integral

def test_charge_of_a_current_pulse():
    times, current = pulse(40e-6, 100 * PS, 50 * PS)
    charge = pfdcp.integrate(times, current, 0, 1000 * PS)
    assert charge == pytest.approx(40e-6 * 60 * PS, rel=1e-6)


def test_charge_sign_follows_the_current():
    times, current = pulse(-40e-6, 100 * PS, 50 * PS)
    assert pfdcp.integrate(times, current, 0, 1000 * PS) == pytest.approx(-2.4e-15, rel=1e-6)


def test_up_and_down_pulses_cancel_to_the_difference():
    times, up = pulse(40e-6, 100 * PS, 70 * PS)
    _, down = pulse(-40e-6, 100 * PS, 50 * PS)
    net = [a + b for a, b in zip(up, down)]
    assert pfdcp.integrate(times, net, 0, 1000 * PS) == pytest.approx(40e-6 * 20 * PS, rel=1e-6)


def test_window_ends_between_samples():
    times = [0.0, 1.0, 2.0, 3.0]
    values = [1.0, 1.0, 3.0, 3.0]
    # 0.5..2.5: 0.5 at 1, then 1..2 rising 1 to 3 (area 2), then 0.5 at 3
    assert pfdcp.integrate(times, values, 0.5, 2.5) == pytest.approx(0.5 + 2 + 1.5)


def test_window_outside_the_samples_fails():
    times, current = pulse(40e-6, 100 * PS, 50 * PS)
    with pytest.raises(ValueError):
        pfdcp.integrate(times, current, 0, 2000 * PS)


@pytest.mark.parametrize("times, values", [
    ([0.0, 1.0, 1.0], [0.0, 1.0, 2.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 1.0]),
    ([0.0], [1.0]),
])
def test_broken_samples_fail(times, values):
    with pytest.raises(ValueError):
        pfdcp.integrate(times, values, 0.0, 0.5)


# crossings

def test_rising_and_falling_crossings():
    times, wave = pulse(0.7, 100 * PS, 50 * PS, rise=20 * PS)
    assert pfdcp.crossing(times, wave, 0.35, True, 0, 1000 * PS) == pytest.approx(110 * PS)
    assert pfdcp.crossing(times, wave, 0.35, False, 0, 1000 * PS) == pytest.approx(180 * PS)


def test_crossing_outside_the_window_fails():
    times, wave = pulse(0.7, 100 * PS, 50 * PS, rise=20 * PS)
    with pytest.raises(ValueError):
        pfdcp.crossing(times, wave, 0.35, True, 200 * PS, 1000 * PS)
    with pytest.raises(ValueError):
        pfdcp.crossing(times, wave, 0.8, True, 0, 1000 * PS)


# static phase

def test_zero_crossing_known_answer():
    offsets = [-20, -5, 0, 5, 20]
    charges = [0.04 * (offset - 3) for offset in offsets]
    assert pfdcp.zero_crossing(offsets, charges) == pytest.approx(3)


def test_zero_crossing_negative_side_and_any_order():
    offsets = [20, -20, 5, 0, -5]
    charges = [0.04 * (offset + 7.5) for offset in offsets]
    assert pfdcp.zero_crossing(offsets, charges) == pytest.approx(-7.5)


def test_zero_crossing_on_a_sample():
    assert pfdcp.zero_crossing([-5, 0, 5], [-0.2, 0.0, 0.2]) == 0


def test_charge_falling_with_offset_fails():
    offsets = [-20, -5, 0, 5, 20]
    with pytest.raises(ValueError):
        pfdcp.zero_crossing(offsets, [-0.04 * (offset - 3) for offset in offsets])


def test_dead_zone_fails():
    with pytest.raises(ValueError):
        pfdcp.zero_crossing([-20, -5, 0, 5, 20], [-0.8, 0.0, 0.0, 0.0, 0.8])


@pytest.mark.parametrize("charges", [[0.1, 0.2, 0.3], [-0.3, -0.2, -0.1]])
def test_no_sign_change_fails(charges):
    with pytest.raises(ValueError):
        pfdcp.zero_crossing([-5, 0, 5], charges)


@pytest.mark.parametrize("offsets, charges", [
    ([-5, 0, 5], [-0.2, 0.2]),
    ([0], [0.0]),
    ([-5, 0, 5], [-0.2, float("nan"), 0.2]),
])
def test_broken_sweep_fails(offsets, charges):
    with pytest.raises(ValueError):
        pfdcp.zero_crossing(offsets, charges)


def test_schedule_puts_div_late_for_positive_offset():
    ref_edges, div_edges = pfdcp.schedule([5, -20])
    assert div_edges[-2] - ref_edges[-2] == pytest.approx(5e-12)
    assert div_edges[-1] - ref_edges[-1] == pytest.approx(-20e-12)
    assert ref_edges[-1] - ref_edges[-2] == pytest.approx(pfdcp.PERIOD)


# worst values

@pytest.mark.parametrize("up, down", [
    ([40.0, 40.0, 40.0], [38.0, 40.0, 40.0]),
    ([40.0, 40.0, 40.0], [40.0, 40.0, 38.0]),
    ([38.0, 40.0, 40.0], [40.0, 40.0, 40.0]),
])
def test_mismatch_picks_the_worst_point(up, down):
    assert pfdcp.mismatch_pct(up, down) == pytest.approx(200 / 39)


def test_mismatch_reads_magnitudes():
    assert pfdcp.mismatch_pct([40.0], [-20.0]) == pytest.approx(200 / 3)


@pytest.mark.parametrize("up, down", [([], []), ([40.0], [40.0, 40.0]), ([0.0], [0.0])])
def test_broken_currents_fail(up, down):
    with pytest.raises(ValueError):
        pfdcp.mismatch_pct(up, down)


@pytest.mark.parametrize("values", [[3.0, -7.0, 5.0], [-7.0, 5.0, 3.0], [5.0, 3.0, -7.0]])
def test_worst_abs_in_any_order(values):
    assert pfdcp.worst_abs(values) == 7.0


@pytest.mark.parametrize("values", [[], [1.0, float("nan")]])
def test_worst_abs_of_nothing_fails(values):
    with pytest.raises(ValueError):
        pfdcp.worst_abs(values)


# inputs

def test_seed_lists():
    assert pfdcp.parse_seeds("1-20") == list(range(1, 21))
    assert pfdcp.parse_seeds("3") == [3]
    assert pfdcp.parse_seeds("1,4-5") == [1, 4, 5]


@pytest.mark.parametrize("text", ["20-1", "0", "", "one", "1-"])
def test_bad_seeds_fail(text):
    with pytest.raises(ValueError):
        pfdcp.parse_seeds(text)


def write(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return str(path)


def test_read_table(tmp_path):
    path = write(tmp_path, " time iout\n 0.0 1e-6\n 1e-12 2e-6\n 2e-12 3e-6\n")
    table = pfdcp.read_table(path, ["time", "iout"])
    assert table["iout"] == [1e-6, 2e-6, 3e-6]
    assert table["time"][-1] == 2e-12


@pytest.mark.parametrize("text", [
    " time iout\n 0.0 1e-6\n 1e-12 2e-6\n 2e-12\n",
    " time iout\n 0.0 1e-6\n 1e-12 x\n 2e-12 3e-6\n",
    " time vout\n 0.0 1e-6\n 1e-12 2e-6\n 2e-12 3e-6\n",
    " time iout\n 0.0 1e-6\n",
    "",
])
def test_garbled_table_fails(tmp_path, text):
    with pytest.raises(ValueError):
        pfdcp.read_table(write(tmp_path, text), ["time", "iout"])


def test_missing_table_fails(tmp_path):
    with pytest.raises(ValueError):
        pfdcp.read_table(str(tmp_path / "absent.txt"), ["time"])


def test_is_monotonic():
    assert pfdcp.is_monotonic([-1.0, 0.0, 2.0])
    assert not pfdcp.is_monotonic([-1.0, 0.0, 0.0])
    assert not pfdcp.is_monotonic([0.0, -1.0])


# pump currents from the charge steps

def test_slope_currents_known_answer():
    # 40 ps of reset, up 20 uA and down 18 uA: Q = up * (40 + late) - down * (40 + early)
    def charge(offset):
        return (20 * (40 + max(offset, 0)) - 18 * (40 + max(-offset, 0))) * 1e-3
    offsets = [-100, 0, 100]
    up, down = pfdcp.slope_currents(offsets, [charge(offset) for offset in offsets])
    assert up == pytest.approx(20)
    assert down == pytest.approx(18)


def test_slope_currents_any_order():
    up, down = pfdcp.slope_currents([100, -100, 0], [2.8, -1.0, 0.8])
    assert up == pytest.approx(20)
    assert down == pytest.approx(18)


@pytest.mark.parametrize("offsets, charges", [
    ([-100, 100], [-1.0, 2.8]),
    ([0, 50, 100], [0.8, 1.8, 2.8]),
    ([-100, 0, 100], [2.8, 0.8, -1.0]),
    ([-100, 0, 0], [-1.0, 0.8, 0.8]),
])
def test_slope_currents_broken_sweeps_fail(offsets, charges):
    with pytest.raises(ValueError):
        pfdcp.slope_currents(offsets, charges)


# sigma

def test_sigma_known_answer():
    assert pfdcp.sigma_pct([9.0, 11.0]) == pytest.approx(100 * 2 ** 0.5 / 10)


def test_sigma_of_scaled_samples_is_unchanged():
    samples = [10.0, 10.3, 9.8, 10.1]
    assert pfdcp.sigma_pct([2 * value for value in samples]) == \
        pytest.approx(pfdcp.sigma_pct(samples))


@pytest.mark.parametrize("samples", [[10.0], [], [10.0, float("nan")], [-1.0, -2.0]])
def test_sigma_of_broken_samples_fails(samples):
    with pytest.raises(ValueError):
        pfdcp.sigma_pct(samples)


# current against out

def test_sample_sweep_reads_values_at_levels():
    times = [0.0, 1.0, 2.0, 3.0]
    volts = [0.0, 0.2, 0.4, 0.6]
    current = [5.0, 6.0, 8.0, 8.0]
    assert pfdcp.sample_sweep(times, volts, current, [0.1, 0.3, 0.5]) == \
        pytest.approx([5.5, 7.0, 8.0])


def test_sample_sweep_past_the_end_fails():
    with pytest.raises(ValueError):
        pfdcp.sample_sweep([0.0, 1.0], [0.0, 0.2], [1.0, 2.0], [0.3])


def test_iv_levels_reach_the_supply():
    levels = pfdcp.iv_levels(0.7)
    assert levels[0] == 0
    assert 0.2 in levels and 0.45 in levels
    assert levels[-2] == pytest.approx(0.65)
    assert levels[-1] == pytest.approx(0.699)
    assert levels == sorted(levels)


def test_code_steps_follow_the_phases():
    text = pfdcp._code_steps(0, [(0.0, 7), (1.5e-6, 16), (2e-6, 5)])
    points = text[len("pwl("):-1].split()
    levels = points[1::2]
    assert levels == ["0", "{1*vdd}", "{1*vdd}", "{0*vdd}", "{0*vdd}", "{1*vdd}"]


def test_drop_repeats_keeps_the_later_row():
    table = {"time": [0.0, 1.0, 1.0, 2.0], "iout": [5.0, 6.0, 7.0, 8.0]}
    assert pfdcp.drop_repeats(table) == {"time": [0.0, 1.0, 2.0], "iout": [5.0, 7.0, 8.0]}


def test_drop_repeats_leaves_a_clean_table():
    table = {"time": [0.0, 1.0, 2.0], "iout": [5.0, 6.0, 7.0]}
    assert pfdcp.drop_repeats(table) == table


@pytest.mark.parametrize("count", [1, 2, 5, 12])
def test_pilot_distance_is_the_nearest_edge(count):
    edges = [index * 1.3e-9 for index in range(count)]
    expression = pfdcp._nearest(edges)
    for when in (0.0, 0.6e-9, 7.2e-9, 20e-9):
        distance = eval(expression, {"abs": abs, "min": min, "time": when})
        assert distance == pytest.approx(min(abs(when - edge) for edge in edges))
