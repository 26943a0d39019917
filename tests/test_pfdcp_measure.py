"""Known answers and broken inputs for the measurements of benches/pfdcp.py."""

import math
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


# charge counter

def ramp_counter(slope, stop=1000 * PS, step=1 * PS):
    times = [index * step for index in range(int(round(stop / step)) + 1)]
    return times, [slope * t for t in times]


def test_counted_charge_known_answer():
    # 40 uA into 1 pF rises 40 V/us; 50 ps of it is 2 fC
    times, volts = ramp_counter(40e-6 / pfdcp.COUNTER_FARADS)
    charge = pfdcp.counted_charge(times, volts, 100 * PS, 150 * PS)
    assert charge == pytest.approx(2e-15, rel=1e-9)


def test_counted_charge_sign_follows_the_counter():
    times, volts = ramp_counter(-40e-6 / pfdcp.COUNTER_FARADS)
    assert pfdcp.counted_charge(times, volts, 100 * PS, 150 * PS) == pytest.approx(-2e-15, rel=1e-9)


def test_counted_charge_between_samples():
    times = [0.0, 1.0, 2.0, 3.0]
    volts = [0.0, 0.0, 2.0, 2.0]
    # 1.0 at 1.5, 2.0 at 2.5
    assert pfdcp.counted_charge(times, volts, 1.5, 2.5) == pytest.approx(pfdcp.COUNTER_FARADS)


# settle check

def test_swing_known_answer():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 5.0, -1.0, 2.0, 2.0]
    # 2.5 at 0.5 and 0.5 at 2.5 end the window, 5 and -1 lie inside
    assert pfdcp.swing(times, values, 0.5, 2.5) == pytest.approx(6.0)
    assert pfdcp.swing(times, values, 3.0, 4.0) == 0
    # a falling value moves as much as a rising one
    assert pfdcp.swing(times, [-value for value in values], 0.5, 1.0) == pytest.approx(2.5)


@pytest.mark.parametrize("start, stop", [(-1.0, 2.0), (1.0, 5.0), (2.0, 2.0)])
def test_swing_outside_the_samples_fails(start, stop):
    with pytest.raises(ValueError):
        pfdcp.swing([0.0, 1.0, 4.0], [0.0, 1.0, 1.0], start, stop)


def test_swing_of_garbled_samples_fails():
    with pytest.raises(ValueError):
        pfdcp.swing([0.0, 1.0, 2.0], [0.0, float("nan"), 1.0], 0.5, 1.5)


def test_window_outside_the_samples_fails():
    times, volts = ramp_counter(1.0)
    with pytest.raises(ValueError):
        pfdcp.counted_charge(times, volts, 0, 2000 * PS)
    with pytest.raises(ValueError):
        pfdcp.counted_charge(times, volts, 500 * PS, 400 * PS)


@pytest.mark.parametrize("times, values", [
    ([0.0, 1.0, 1.0], [0.0, 1.0, 2.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 1.0]),
    ([0.0], [1.0]),
])
def test_broken_samples_fail(times, values):
    with pytest.raises(ValueError):
        pfdcp.counted_charge(times, values, 0.0, 0.5)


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
    times, levels = [float(t) for t in points[::2]], points[1::2]
    assert levels == ["0", "{1*vdd}", "{1*vdd}", "{0*vdd}", "{0*vdd}", "{1*vdd}"]
    assert times == sorted(times)
    assert times[1] == pytest.approx(pfdcp.RAMP)
    assert times[2] == pytest.approx(1.5e-6)


def test_drop_repeats_keeps_the_later_row():
    table = {"time": [0.0, 1.0, 1.0, 2.0], "iout": [5.0, 6.0, 7.0, 8.0]}
    assert pfdcp.drop_repeats(table) == {"time": [0.0, 1.0, 2.0], "iout": [5.0, 7.0, 8.0]}


def test_drop_repeats_leaves_a_clean_table():
    table = {"time": [0.0, 1.0, 2.0], "iout": [5.0, 6.0, 7.0]}
    assert pfdcp.drop_repeats(table) == table


@pytest.mark.parametrize("count", [1, 2, 5, 12])
def test_pilot_distance_from_the_nearest_window(count, monkeypatch):
    # unequal windows before and after an edge catch a swap of the two
    monkeypatch.setattr(pfdcp, "PILOT_BEFORE", 30e-12)
    monkeypatch.setattr(pfdcp, "PILOT_AFTER", 200e-12)
    edges = [index * 1.3e-9 for index in range(count)]
    expression = pfdcp._outside(edges)

    def expected(when):
        return max(min(max(edge - 30e-12 - when, when - edge - 200e-12) for edge in edges), 0)

    for when in (0.0, 150e-12, 0.6e-9, 1.27e-9, 1.45e-9, 7.2e-9, 20e-9):
        distance = eval(expression, {"abs": abs, "min": min, "max": max, "time": when})
        assert distance == pytest.approx(expected(when), abs=1e-18)
    assert eval(expression, {"min": min, "max": max, "time": 150e-12}) == 0
    assert eval(expression, {"min": min, "max": max, "time": -100e-12}) == pytest.approx(70e-12)


def pilot_ceiling(stages, widest):
    """The pilot's step ceiling as a function of time."""
    text = pfdcp._pilot([], stages, widest)
    ceiling = text.split("V={", 1)[1].split("}\n", 1)[0]
    return lambda when: eval(ceiling, {"min": min, "max": max, "time": when})


def test_pilot_window_stage_holds_only_inside_its_window():
    at = pilot_ceiling(((1.5e-9, 150e-9), (0.3e-9, 10e-9, 25e-9)), 10e-9)

    # a windowed stage sets the period only between its start and its end
    assert at(5e-9) == pytest.approx(0.75e-9)
    assert at(12e-9) == pytest.approx(0.15e-9)
    assert at(24.9e-9) == pytest.approx(0.15e-9)
    assert at(60e-9) == pytest.approx(0.75e-9)
    assert at(400e-9) == pytest.approx(5e-9)


# time points

def test_points_by_span_known_answer():
    times = [0.0, 1.0, 2.0, 2.5, 3.0, 4.0, 5.0, 6.0]
    assert pfdcp.points_by_span(times, (0.0, 2.0, 5.0, 6.0)) == [2, 4, 2]


def test_points_by_span_counts_every_point_once():
    times = [index * 1e-9 for index in range(101)]
    counts = pfdcp.points_by_span(times, (0.0, 10e-9, 75e-9, 100e-9))
    assert counts == [10, 65, 26]
    assert sum(counts) == len(times)


@pytest.mark.parametrize("bounds", [(0.0,), (0.0, 3.0, 2.0, 6.0), (0.0, 6.0, 6.0)])
def test_points_by_span_bad_bounds_fail(bounds):
    with pytest.raises(ValueError):
        pfdcp.points_by_span([0.0, 1.0, 2.0, 6.0], bounds)


@pytest.mark.parametrize("times", [[], [0.0, 1.0, 2.0], [3.0, 4.0, 6.0]])
def test_points_by_span_short_run_fails(times):
    with pytest.raises(ValueError):
        pfdcp.points_by_span(times, (0.0, 2.0, 6.0))


def test_schedule_spans_cover_the_run():
    plan = pfdcp.die_schedule(7, 17, 4)
    spans = plan["spans"]
    assert pfdcp.is_monotonic(list(spans))
    assert len(spans) == len(pfdcp.SPAN_NAMES) + 1
    assert spans[-1] == plan["stop"]
    assert spans[2] < plan["ref"][0] < spans[3]
    assert spans[2] < plan["force_on"] == spans[3] < plan["force_off"] < spans[4]
    assert spans[4] < min(start for start, _ in plan["lock"])


# die schedule

def test_schedule_offsets_and_codes():
    plan = pfdcp.die_schedule(7, 17, 4)
    for name in ("low", "high"):
        measured = plan["measured"][name]
        assert len(measured) == len(pfdcp.OFFSETS_PS)
        for edge, offset in zip(measured, pfdcp.OFFSETS_PS):
            index = plan["ref"].index(edge)
            # a positive offset puts the divider edge late
            assert plan["div"][index] - edge == pytest.approx(offset * 1e-12)
    assert [code for _, code in plan["phases"]] == [7, 17, 4, 7]


def test_schedule_windows_hold_no_code_change():
    plan = pfdcp.die_schedule(7, 17, 4)
    changes = [start for start, _ in plan["phases"][1:]]
    code_at = dict(plan["phases"])
    for name, code in (("low", 7), ("high", 17)):
        for edge in plan["measured"][name]:
            start, stop = edge - pfdcp.PERIOD / 4, edge + 3 * pfdcp.PERIOD / 4
            assert not any(start < change < stop for change in changes)
            assert max(when for when in code_at if when <= start) in \
                [when for when, held in code_at.items() if held == code]
    first = min(plan["measured"]["low"])
    assert plan["ref"][0] < plan["release"] < first - pfdcp.PERIOD / 4


def test_schedule_force_window_after_the_burst_code():
    plan = pfdcp.die_schedule(7, 17, 4)
    start, stop = plan["burst_window"]
    last_change = plan["phases"][-2][0]
    assert plan["force_on"] <= last_change < start < stop <= plan["force_off"]
    assert start - last_change >= 2e-9
    assert plan["phases"][-1] == (plan["force_off"], 7)
    assert max(plan["measured"]["high"]) + 3 * pfdcp.PERIOD / 4 <= plan["force_on"] + 1e-15


def test_schedule_burst_code_equal_to_a_measured_code():
    plan = pfdcp.die_schedule(7, 17, 17)
    assert [code for _, code in plan["phases"]] == [7, 17, 7]
    plan = pfdcp.die_schedule(7, 17, 7)
    assert [code for _, code in plan["phases"]] == [7, 17, 7]


# die measurement

def die_table(tmp_path, plan, dies, stop=None):
    """A counter table for dies of (offset 0 charge, up, down, forced) in fC and uA
    at both codes, each charge landing 50 ps after its cycle's ref edge."""
    events = []
    for name in ("low", "high"):
        for edge, offset in zip(plan["measured"][name], pfdcp.OFFSETS_PS):
            events.append((edge + 50e-12, name, offset))
    start, end = plan["burst_window"]
    stop = stop or plan["stop"]
    times = sorted({index * 10e-12 for index in range(int(stop / 10e-12) + 1)}
                   | {when for when, _, _ in events} | {start, end})
    lines = [" time " + " ".join(f"v(count{k})" for k in range(len(dies)))
             + " " + " ".join(f"v(xpump{k}.pctl)" for k in range(len(dies)))
             + " " + " ".join(f"v(vctrl{k})" for k in range(len(dies)))]
    for t in times:
        row = [f"{t:.12e}"]
        for die in dies:
            charge = 0.0
            for when, name, offset in events:
                if t >= when:
                    balance, up, down, _ = die[name]
                    charge += (balance + up * max(offset, 0) * 1e-3
                               - down * max(-offset, 0) * 1e-3) * 1e-15
            forced = die["burst"] * 1e-6 * min(max(t - plan["force_on"], 0),
                                               plan["force_off"] - plan["force_on"])
            row.append(f"{(charge + forced) / pfdcp.COUNTER_FARADS:.12e}")
        row += [f"{die.get('pctl', lambda when: 0.25)(t):.12e}" for die in dies]
        row += [f"{die.get('vctrl', lambda when: 0.3)(t):.12e}" for die in dies]
        lines.append(" ".join(row))
    path = tmp_path / "die.txt"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_die_measure_known_answers(tmp_path):
    plan = pfdcp.die_schedule(7, 17, 4)
    dies = [{"low": (-0.17, 17.0, 16.5, None), "high": (0.21, 42.0, 41.0, None), "burst": 10.0,
             "pctl": lambda when: 0.25 + 2e-3 * math.exp(-when / 100e-9)},
            {"low": (0.34, 16.0, 17.0, None), "high": (-0.4, 40.0, 42.0, None), "burst": 9.5,
             "pctl": lambda when: 0.3 - 1e-3 * when / 100e-9}]
    results = pfdcp.die_measure(die_table(tmp_path, plan, dies), 2, plan)
    start, stop = plan["settled"]
    # a decaying pctl moves by the difference of its tail, a creeping one by its slope
    tail = 2 * (math.exp(-start / 100e-9) - math.exp(-stop / 100e-9))
    assert results["settle_mv"] == pytest.approx([tail, 1.0], rel=1e-3)
    # a negative balance lies on the late side, so its offset is set by the up current
    assert results["low"][0] == pytest.approx((10.0, 17.0, 16.5), rel=1e-6)
    assert results["low"][1] == pytest.approx((-20.0, 16.0, 17.0), rel=1e-6)
    assert results["high"][0] == pytest.approx((-0.21 / 41.0 * 1e3, 42.0, 41.0), rel=1e-6)
    assert results["high"][1] == pytest.approx((0.4 / 40.0 * 1e3, 40.0, 42.0), rel=1e-6)
    assert results["burst"] == pytest.approx([10.0, 9.5], rel=1e-6)
    # one count of time points a deck, every row in one span
    assert len(results["points"]) == 1
    table = pfdcp.drop_repeats(pfdcp.read_table(os.path.join(tmp_path, "die.txt"), ["time"]))
    assert sum(results["points"][0]) == len(table["time"])


def test_die_measure_short_run_fails(tmp_path):
    plan = pfdcp.die_schedule(7, 17, 4)
    die = {"low": (0.1, 17.0, 17.0, None), "high": (0.1, 42.0, 42.0, None), "burst": 10.0}
    path = die_table(tmp_path, plan, [die], stop=plan["stop"] * 0.9)
    with pytest.raises(ValueError):
        pfdcp.die_measure(path, 1, plan)


def test_die_measure_missing_sample_fails(tmp_path):
    plan = pfdcp.die_schedule(7, 17, 4)
    die = {"low": (0.1, 17.0, 17.0, None), "high": (0.1, 42.0, 42.0, None), "burst": 10.0}
    with pytest.raises(ValueError):
        pfdcp.die_measure(die_table(tmp_path, plan, [die]), 2, plan)


# codes

def test_codes_from_the_table_and_the_command_line(monkeypatch):
    monkeypatch.setattr(pfdcp, "CODES", {"tt": (7, 17), "ss": (5, 19)})
    assert pfdcp.pick_codes("ss") == (5, 19)
    assert pfdcp.pick_codes("tt") == (7, 17)
    assert pfdcp.pick_codes("ss", "9,12") == (9, 12)


@pytest.mark.parametrize("corner, text", [
    ("ff", None), ("tt", "17,7"), ("tt", "0,7"), ("tt", "7,32"), ("tt", "7"), ("tt", "7,17,20"),
    ("tt", "seven,17"),
])
def test_bad_codes_fail(corner, text, monkeypatch):
    monkeypatch.setattr(pfdcp, "CODES", {"tt": (7, 17)})
    with pytest.raises(ValueError):
        pfdcp.pick_codes(corner, text)


# solver attempts

STOPPED = ("die.log: exit 1; doAnalyses: TRAN:  Timestep too small; time = {:.6g}, "
           "timestep = 6.25e-21: trouble with node \"xbias.pcore_a_1\"")


def test_stop_time_known_answer():
    assert pfdcp.stop_time(STOPPED.format(9.40691e-08)) == pytest.approx(9.40691e-08)


@pytest.mark.parametrize("message", ["die.log: exit 1; Error: no such vector",
                                     "Timestep too small; time = soon", ""])
def test_stop_time_without_a_time_fails(message):
    with pytest.raises(ValueError):
        pfdcp.stop_time(message)


def fake_runs(monkeypatch, outcomes):
    """spice.launch and collect that raise or return by turn, 2 s of CPU a run;
    records the decks they were given."""
    decks = []

    class Launched:
        seconds = None

    def launch(folder, name, deck):
        decks.append(deck)
        return Launched()

    def collect(launched, expect=()):
        launched.seconds = 2.0
        outcome = outcomes[len(decks) - 1]
        if isinstance(outcome, Exception):
            raise outcome
        return outcome, ""

    monkeypatch.setattr(pfdcp.spice, "launch", launch)
    monkeypatch.setattr(pfdcp.spice, "collect", collect)
    return decks


def test_later_attempt_runs_after_a_stop(monkeypatch):
    decks = fake_runs(monkeypatch, [pfdcp.spice.SimulationError(STOPPED.format(1.2e-8)),
                                    {"done": 1}])
    figures, attempt, stops = pfdcp.run_either("here", "die", lambda attempt: attempt, ["done"],
                                               pfdcp.ATTEMPTS)
    assert (figures, attempt) == ({"done": 1}, pfdcp.ATTEMPTS[1])
    assert stops == [(pytest.approx(1.2e-8), 2.0), (None, 2.0)]
    assert decks == pfdcp.ATTEMPTS[:2]


def test_first_attempt_that_runs_is_kept(monkeypatch):
    decks = fake_runs(monkeypatch, [{"done": 1}, pfdcp.spice.SimulationError(STOPPED.format(1e-8))])
    _, attempt, stops = pfdcp.run_either("here", "die", lambda attempt: attempt, ["done"],
                                         pfdcp.ATTEMPTS)
    assert (attempt, stops, len(decks)) == (pfdcp.ATTEMPTS[0], [(None, 2.0)], 1)


def test_other_failures_are_not_retried(monkeypatch):
    fake_runs(monkeypatch, [pfdcp.spice.SimulationError("die.log: no value for done"), {"done": 1}])
    with pytest.raises(pfdcp.spice.SimulationError):
        pfdcp.run_either("here", "die", lambda attempt: attempt, ["done"], pfdcp.ATTEMPTS)


def test_stopping_under_every_attempt_fails(monkeypatch):
    fake_runs(monkeypatch, [pfdcp.spice.SimulationError(STOPPED.format(1e-8 * (k + 1)))
                            for k in range(len(pfdcp.ATTEMPTS))])
    with pytest.raises(pfdcp.spice.SimulationError, match="every attempt"):
        pfdcp.run_either("here", "die", lambda attempt: attempt, ["done"], pfdcp.ATTEMPTS)


def test_attempt_text_names_the_method_and_the_stops():
    assert pfdcp.attempt_text(pfdcp.ATTEMPTS[0], [(None, 31.25)]) == \
        "trap, 1.5 ns start period to 40 ns, then 6 ns start period to 150 ns, 31.2 s of CPU"
    text = pfdcp.attempt_text(pfdcp.ATTEMPTS[-1], [(1.2e-8, 3.0), (2.95e-7, 20.0), (None, 50.0)])
    assert text.startswith("gear") and "12.0 ns, 295.0 ns" in text
    assert text.endswith("73.0 s of CPU (3.0 + 20.0 + 50.0)")


def test_attempt_text_names_a_windowed_stage():
    attempt = (pfdcp.GEAR, ((1.5e-9, 150e-9), (0.3e-9, 10e-9, 25e-9)), 10e-9)
    assert pfdcp.attempt_text(attempt, [(None, 12.0)]) == \
        "gear, 1.5 ns start period to 150 ns, then 0.3 ns period from 10 to 25 ns, 12.0 s of CPU"


def test_iv_deck_steps_under_its_own_ceiling(monkeypatch):
    monkeypatch.setattr(pfdcp.spice, "preamble", lambda folder, name: "* models\n")
    deck = pfdcp.iv_deck("here", {"name": "tt", "vdd": 0.7}, [("up", 4), ("dn", 4)])
    runs = [line for line in deck.splitlines() if line.startswith("tran ")]
    assert runs == [f"tran 1n {pfdcp.SWEEP_START + pfdcp.SWEEP:.6e} 0 10n uic"]
    # a corner on every level of the table, on the line from 0 V to the supply
    source = next(line for line in deck.splitlines() if line.startswith("Vout "))
    points = source[source.index("pwl(") + 4:-1].split()
    times, levels = [float(t) for t in points[::2]], [float(v) for v in points[1::2]]
    assert levels[2:-1] == pytest.approx(pfdcp.iv_levels(0.7)[1:])
    assert pfdcp.is_monotonic(times)
    for when, level in zip(times[1:], levels[1:]):
        assert level == pytest.approx((when - pfdcp.SWEEP_START) / pfdcp.SWEEP * 0.7, abs=1e-4)


def test_ff_dies_start_under_gear_and_keep_the_fallbacks():
    assert pfdcp.die_attempts("ff")[0][0] == pfdcp.GEAR
    assert pfdcp.die_attempts("ff") == [attempt for attempt in pfdcp.ATTEMPTS
                                        if attempt[0] == pfdcp.GEAR] + [pfdcp.SWITCHES_GUARDED]
    for name in ("tt", "ss"):
        assert pfdcp.die_attempts(name) == pfdcp.ATTEMPTS + [pfdcp.SWITCHES_GUARDED]
        assert pfdcp.die_attempts(name)[0][0] == pfdcp.TRAP


def test_only_the_last_attempt_guards_the_code_and_force_edges(monkeypatch):
    monkeypatch.setattr(pfdcp.spice, "preamble", lambda folder, name, seed=None: "* models\n")
    plan = pfdcp.die_schedule(8, 9, 4)
    assert plan["switches"] == sorted({plan["force_on"], plan["force_off"],
                                       *(when for when, _ in plan["phases"][1:])})
    spec = {"name": "ff", "vdd": 0.735}

    def pilot_windows(attempt):
        deck = pfdcp.die_deck("here", spec, 1, 13, plan, attempt)
        line = next(line for line in deck.splitlines() if line.startswith("Bpilot_distance"))
        return line.count("-time,time-")

    clocks = len(plan["ref"]) + len(plan["div"])
    assert pilot_windows(pfdcp.ATTEMPTS[-1]) == clocks
    assert pilot_windows(pfdcp.SWITCHES_GUARDED) == clocks + len(plan["switches"])
    assert pfdcp.attempt_text(pfdcp.SWITCHES_GUARDED, [(9.35e-7, 40.0), (None, 50.0)]).startswith(
        "gear, 1.5 ns start period to 400 ns, then 0.3 ns period from 10 to 25 ns, "
        "code and force edges guarded (stopped at 935.0 ns before)")


def test_pilot_holds_each_stage_then_widens():
    at = pilot_ceiling(((0.3e-9, 40e-9), (1.5e-9, 150e-9)), 10e-9)

    # the pilot's distance sets a period of PILOT_PERIOD + PILOT_TAPER * distance
    assert at(20e-9) == pytest.approx(0.15e-9)
    assert at(100e-9) == pytest.approx(0.75e-9)
    assert at(1e-6) == pytest.approx(5e-9)
    assert at(40.0001e-9) == pytest.approx(0.25e-9)


# reference spur

REFERENCE = 250e6


def ripple_trace(amplitude, phase=0.4, harmonics=(0.5, 0.3), ramp=2e3, periods=4, points=60,
                 seed=3):
    """vctrl of 0.3 V with a sine at the reference, two harmonics (as shares of the
    fundamental), a steady ramp, sampled at uneven steps."""
    import random
    generator = random.Random(seed)
    span = periods / REFERENCE
    times = sorted({0.0, span} | {generator.uniform(0, span) for _ in range(points * periods)})
    values = []
    for t in times:
        angle = 2 * math.pi * REFERENCE * t
        value = 0.3 + ramp * t + amplitude * math.sin(angle + phase)
        value += sum(share * amplitude * math.cos((order + 2) * angle)
                     for order, share in enumerate(harmonics))
        values.append(value)
    return times, values


def test_fourier_amplitude_of_a_sine_with_harmonics():
    times, values = ripple_trace(1e-3)
    component = pfdcp.fourier_component(times, values, 0.5 / REFERENCE, 3.5 / REFERENCE, REFERENCE)
    assert abs(component) == pytest.approx(1e-3, rel=0.01)
    # sin(x + 0.4) is cos(x + 0.4 - pi/2)
    assert math.atan2(component.imag, component.real) == pytest.approx(0.4 - math.pi / 2, abs=0.02)


def test_fourier_doubled_sine_reads_twice():
    one = pfdcp.fourier_component(*ripple_trace(1e-3), 0, 4 / REFERENCE, REFERENCE)
    two = pfdcp.fourier_component(*ripple_trace(2e-3), 0, 4 / REFERENCE, REFERENCE)
    assert abs(two) / abs(one) == pytest.approx(2, rel=0.01)


def test_fourier_ignores_a_ramp_and_a_harmonic():
    times, values = ripple_trace(0.0, harmonics=(), ramp=5e4)
    assert abs(pfdcp.fourier_component(times, values, 0, 3 / REFERENCE, REFERENCE)) < 1e-9
    times = [index * 1e-11 for index in range(401)]
    values = [1e-3 * math.sin(4 * math.pi * REFERENCE * t) for t in times]
    assert abs(pfdcp.fourier_component(times, values, 0, times[-1], REFERENCE)) < 1e-6


@pytest.mark.parametrize("start, stop", [(0, 2.5 / REFERENCE), (0, 5 / REFERENCE),
                                         (-1e-9, 3 / REFERENCE)])
def test_fourier_window_must_be_whole_periods_inside_the_trace(start, stop):
    times, values = ripple_trace(1e-3)
    with pytest.raises(ValueError):
        pfdcp.fourier_component(times, values, start, stop, REFERENCE)


def test_fourier_too_short_or_garbled_trace_fails():
    with pytest.raises(ValueError):
        pfdcp.fourier_component([0.0, 4e-9], [0.3, 0.3], 0, 4e-9, REFERENCE)
    with pytest.raises(ValueError):
        pfdcp.fourier_component([], [], 0, 4e-9, REFERENCE)
    times, values = ripple_trace(1e-3)
    values[10] = float("nan")
    with pytest.raises(ValueError):
        pfdcp.fourier_component(times, values, 0, 4 / REFERENCE, REFERENCE)


def test_spur_of_a_known_ripple_reads_back():
    # beta / 2 = 10^(-30/20) with Kvco 3 GHz/V at 250 MHz is a 5.27 mV ripple
    kvco = 3e9
    amplitude = 2 * 10 ** (-30 / 20) * REFERENCE / kvco
    times, values = ripple_trace(amplitude)
    ripple = abs(pfdcp.fourier_component(times, values, 0, 4 / REFERENCE, REFERENCE))
    assert pfdcp.spur_dbc(kvco, ripple) == pytest.approx(-30, abs=0.5)
    doubled = abs(pfdcp.fourier_component(*ripple_trace(2 * amplitude), 0, 4 / REFERENCE,
                                          REFERENCE))
    assert pfdcp.spur_dbc(kvco, doubled) == pytest.approx(-30 + 6.02, abs=0.5)
    assert pfdcp.spur_dbc(2 * kvco, ripple) == pytest.approx(-30 + 6.02, abs=0.5)


@pytest.mark.parametrize("kvco, ripple", [(0, 1e-3), (3e9, 0), (-3e9, 1e-3), (3e9, float("nan")),
                                          (3e9, 0.1)])
def test_spur_refuses_bad_or_wide_modulation(kvco, ripple):
    with pytest.raises(ValueError):
        pfdcp.spur_dbc(kvco, ripple)


def test_ripple_at_lock_between_two_blocks():
    # amplitude linear in the net charge, lock where the charge is zero
    def block(charge):
        return charge, complex(2e-6, 1e-6) + charge * complex(1e11, -3e11)

    lock = pfdcp.ripple_at_lock([block(-0.4e-15), block(0.6e-15)])
    assert lock.real == pytest.approx(2e-6, rel=1e-9)
    assert lock.imag == pytest.approx(1e-6, rel=1e-9)
    assert pfdcp.ripple_at_lock([block(0.6e-15), block(-0.4e-15)]) == pytest.approx(lock)


@pytest.mark.parametrize("blocks", [
    [(0.2e-15, 1e-6), (0.6e-15, 2e-6)],
    [(-0.2e-15, 1e-6)],
    [(-0.2e-15, 1e-6), (float("nan"), 2e-6)],
])
def test_ripple_at_lock_needs_two_blocks_either_side(blocks):
    with pytest.raises(ValueError):
        pfdcp.ripple_at_lock(blocks)


def test_local_gain_from_the_outer_levels():
    assert pfdcp.local_gain([0.3, 0.325, 0.35], [4.0e9, 4.07e9, 4.15e9]) == pytest.approx(3.0e9)


@pytest.mark.parametrize("levels, frequencies", [
    ([0.3, 0.325], [4.0e9, 4.07e9]),
    ([0.3, 0.32, 0.35], [4.0e9, 4.07e9, 4.15e9]),
    ([0.35, 0.325, 0.3], [4.0e9, 4.07e9, 4.15e9]),
    ([0.3, 0.325, 0.35], [4.15e9, 4.07e9, 4.0e9]),
    ([0.3, 0.325, 0.35], [4.0e9, float("nan"), 4.15e9]),
])
def test_local_gain_refuses_bad_points(levels, frequencies):
    with pytest.raises(ValueError):
        pfdcp.local_gain(levels, frequencies)


def test_schedule_lock_blocks_come_last_at_the_low_code():
    plan = pfdcp.die_schedule(7, 17, 4)
    assert len(plan["lock"]) == len(pfdcp.LOCK_OFFSETS_PS)
    back = plan["force_off"] + pfdcp.LOCK_IDLE
    assert plan["phases"][-1] == (plan["force_off"], 7)
    for (start, stop), offset in zip(plan["lock"], pfdcp.LOCK_OFFSETS_PS):
        assert back < start < stop < plan["stop"]
        assert (stop - start) / pfdcp.PERIOD == pytest.approx(pfdcp.LOCK_MEASURED)
        edges = [edge for edge in plan["ref"] if start < edge < stop]
        assert len(edges) == pfdcp.LOCK_MEASURED
        for edge in edges:
            assert plan["div"][plan["ref"].index(edge)] - edge == pytest.approx(offset * 1e-12)
        # each block settles for LOCK_SETTLE cycles at its own offset first
        settling = [edge for edge in plan["ref"] if stop - (pfdcp.LOCK_SETTLE + pfdcp.LOCK_MEASURED)
                    * pfdcp.PERIOD < edge < start]
        assert len(settling) == pfdcp.LOCK_SETTLE


def test_die_measure_reads_the_lock_blocks(tmp_path):
    plan = pfdcp.die_schedule(7, 17, 4)
    (start_a, stop_a), (start_b, stop_b) = plan["lock"]

    # the size changes at the end of the first block's window, where the sine is zero
    def vctrl(when):
        size = 40e-6 if when < stop_a else 90e-6
        return 0.3 + size * math.sin(2 * math.pi * REFERENCE * (when - stop_a))

    die = {"low": (0.1, 17.0, 17.0, None), "high": (0.1, 42.0, 42.0, None), "burst": 10.0,
           "vctrl": vctrl}
    results = pfdcp.die_measure(die_table(tmp_path, plan, [die]), 1, plan)
    measured, earlier = results["lock"][0]
    for blocks in (measured, earlier):
        (charge_a, ripple_a), (charge_b, ripple_b) = blocks
        assert (charge_a, charge_b) == (pytest.approx(0, abs=1e-21), pytest.approx(0, abs=1e-21))
        assert abs(ripple_a) == pytest.approx(40e-6, rel=0.01)
        assert abs(ripple_b) == pytest.approx(90e-6, rel=0.01)


def test_ring_gain_walks_three_levels_around_the_lock_point(monkeypatch):
    walked = []

    def run_walks(folder, corner_name, walks, name, timing=None):
        walked.extend(walks)
        return [[4.0 + 3.0 * (steps[0][1] - 0.326)] for steps in walks], None

    monkeypatch.setattr(pfdcp.vco, "run_walks", run_walks)
    gain, _ = pfdcp.ring_gain("here", "tt", 9, 0.326)
    assert gain == pytest.approx(3.0e9)
    assert [steps[0] for steps in walked] == [(9, pytest.approx(0.301)), (9, 0.326),
                                              (9, pytest.approx(0.351))]


def test_ring_gain_fails_on_a_flat_ring(monkeypatch):
    monkeypatch.setattr(pfdcp.vco, "run_walks",
                        lambda *args, **kwargs: ([[4.0], [4.0], [4.0]], None))
    with pytest.raises(ValueError):
        pfdcp.ring_gain("here", "tt", 9, 0.326)
