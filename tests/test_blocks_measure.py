import copy
import os
import subprocess
import sys

import numpy
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import blocks  # noqa: E402
import model  # noqa: E402

NOMINAL = (10e3, 16e-12, 0.32e-12, 6e3, 0.16e-12)
HERTZ = numpy.logspace(5, 8.5, 71)


def square(times, rises, falls, vdd, edge=10e-12):
    """A rail-to-rail wave with linear edges at the given rise and fall times."""
    wave = numpy.zeros_like(times)
    for rise in rises:
        wave += numpy.clip((times - rise) / edge + 0.5, 0, 1)
    for fall in falls:
        wave -= numpy.clip((times - fall) / edge + 0.5, 0, 1)
    return wave * vdd


# loop filter fit

@pytest.mark.parametrize("factors", [(1.25, 0.8, 1.3, 0.75, 1.2), (0.8, 1.25, 0.7, 1.3, 0.85)])
def test_filter_fit_follows_the_network(factors):
    values = [nominal * factor for nominal, factor in zip(NOMINAL, factors)]
    impedance, transfer = blocks.network(HERTZ, *values)
    fitted, error = blocks.fit_filter(HERTZ, impedance, transfer)
    assert error < 1e-6
    for got, want in zip(fitted, values):
        assert got == pytest.approx(want, rel=1e-4)


def test_filter_fit_tells_r1_from_r3():
    values = (12e3, 16e-12, 0.32e-12, 4e3, 0.16e-12)
    fitted, _ = blocks.fit_filter(HERTZ, *blocks.network(HERTZ, *values))
    assert fitted[0] == pytest.approx(12e3, rel=1e-4)
    assert fitted[3] == pytest.approx(4e3, rel=1e-4)


def test_filter_fit_rejects_swapped_ports():
    impedance, transfer = blocks.network(HERTZ, *NOMINAL)
    with pytest.raises(blocks.MeasureError):
        blocks.fit_filter(HERTZ, impedance * transfer, 1 / transfer)


def test_filter_fit_rejects_non_finite_and_short_input():
    impedance, transfer = blocks.network(HERTZ, *NOMINAL)
    impedance[5] = numpy.nan
    with pytest.raises(blocks.MeasureError):
        blocks.fit_filter(HERTZ, impedance, transfer)
    with pytest.raises(blocks.MeasureError):
        blocks.fit_filter(HERTZ[:5], impedance[:5], transfer[:5])


def test_filter_table_reader(tmp_path):
    path = tmp_path / "filter.txt"
    with pytest.raises(blocks.MeasureError):
        blocks.read_filter(str(path))
    path.write_text("frequency v(in0)\n1e5 1.0 x\n")
    with pytest.raises(blocks.MeasureError):
        blocks.read_filter(str(path))


def test_filter_table_reader_takes_complex_pairs(tmp_path):
    impedance, transfer = blocks.network(HERTZ, *NOMINAL)
    columns = [HERTZ]
    for _ in blocks.FILTER_CODES:
        out = impedance * transfer
        columns += [impedance.real, impedance.imag, out.real, out.imag]
    path = tmp_path / "filter.txt"
    numpy.savetxt(path, numpy.column_stack(columns), header="frequency", comments="")
    hertz, impedances, transfers = blocks.read_filter(str(path))
    assert numpy.allclose(impedances[15], impedance)
    assert numpy.allclose(transfers[0], transfer)


# oscillator

def test_level_frequency_and_drift():
    rising = 1e-9 + numpy.arange(6) * 200e-12
    falling = rising + 80e-12
    hertz, drift = blocks.level_frequency(rising, falling, 1e-9, 2.2e-9)
    assert hertz == pytest.approx(5e9, rel=1e-9)
    assert drift == pytest.approx(0, abs=1e-9)
    slowing = numpy.cumsum(200e-12 * (1 + 0.002 * numpy.arange(6)))
    _, drift = blocks.level_frequency(slowing, slowing + 90e-12, 0, 2e-9)
    assert drift > 0.005


def test_level_frequency_needs_edges_in_its_window():
    edges = numpy.arange(20) * 200e-12
    with pytest.raises(blocks.MeasureError):
        blocks.level_frequency(edges, edges + 100e-12, 0, 0.25e-9)
    gap = numpy.delete(edges, 7)
    with pytest.raises(blocks.MeasureError):
        blocks.level_frequency(gap, edges + 100e-12, 0, 3e-9)


def test_oscillator_table_reads_each_level_in_order():
    windows, _, stop = blocks.ring_schedule()
    times = numpy.arange(0, stop, 0.25e-12)
    hertz = numpy.full_like(times, 3e9 + 4e9 * blocks.VCTRL_ORDER[0])
    for (begin, _), volts in zip(windows[1:], blocks.VCTRL_ORDER[1:]):
        hertz[times >= begin - blocks.LEVEL_SETTLE] = 3e9 + 4e9 * volts
    phase = numpy.concatenate(([0], numpy.cumsum(hertz[1:] * numpy.diff(times))))
    wave = 0.35 + 0.35 * numpy.sin(2 * numpy.pi * phase)
    table, drift = blocks.oscillator_table(times, {"v(clk_out3)": wave}, [3], 0.7)
    assert [row[0] for row in table[3]] == sorted(blocks.VCTRL_LEVELS)
    for volts, measured in table[3]:
        assert measured == pytest.approx(3e9 + 4e9 * volts, rel=2e-4)
    assert drift < 1e-4


def test_ring_schedule_waits_by_the_size_of_each_step():
    order = (0.60, 0.45, 0.425, 0.40, 0.30, 0.10)
    windows, points, stop = blocks.ring_schedule((order, 1e-9, 0.2e-9))
    steps = [start for start, _ in points[1::2]]
    waits = [begin - start for (begin, _), start in zip(windows[1:], steps)]
    assert windows[0][0] == pytest.approx(1e-9)
    assert waits == pytest.approx([blocks.LONG_SETTLE, 0.2e-9, 0.2e-9, 0.3e-9, 0.3e-9])
    assert blocks.LONG_SETTLE > blocks.LEVEL_SETTLE
    assert all(end - begin == pytest.approx(blocks.LEVEL_MEASURE) for begin, end in windows)
    assert [volts for _, volts in points[2::2]] == list(order[1:])
    assert stop == pytest.approx(windows[-1][1])


def test_twin_runs_as_long_as_its_divider_needs():
    _, _, stop = blocks.ring_schedule(blocks.TWIN_TIMING)
    _, _, band_stop = blocks.ring_schedule()
    # a whole divider period of band 8 at 3.8 GHz after the first settling time
    assert stop - blocks.TWIN_TIMING[1] >= (16 + blocks.DIVIDER_P) / 3.8e9
    assert blocks.TWIN_TIMING[2] > blocks.LEVEL_SETTLE and stop < band_stop


def test_ring_decks_hold_nring_and_the_twin_has_its_own_bias():
    state = {"nring": 0.345678912, "nbias": 0.37, "pbias": 0.29, "vpre": 0.21, "vdd": 0.7}
    groups = blocks.ring_groups()
    assert [rings[0][1] for rings in groups[:-1]] == list(blocks.BANDS)
    assert not any(whole for rings in groups[:-1] for _, _, whole in rings)
    assert groups[-1] == [(blocks.TWIN, blocks.DELAY_BAND, True)]
    held, _, saves, stop = blocks.oscillator_deck("* preamble", state, groups[3])
    assert f"Vnring nring 0 PWL(0 0 {blocks.RING_RAMP:.3e} 0.345678912)" in held
    assert f"Vdd_ring vdd_ring 0 PWL(0 0 {blocks.RING_RAMP:.3e} {{vdd}})" in held
    assert "Xbias" not in held and ".nodeset" not in held and saves[-1] == "v(nring)"
    assert f"Cfirst3 divclk3 0 {blocks.FIRST_CELL_LOAD}" in held and "div23_tspc" not in held
    assert stop == pytest.approx(blocks.ring_schedule()[2])
    own, _, saves, stop = blocks.oscillator_deck("* preamble", state, groups[-1], True,
                                                 blocks.TWIN_TIMING)
    assert "Xbias" in own and ".nodeset" in own and "Vnring" not in own
    assert "v(nbias)" in saves and "v(xdivider" + blocks.TWIN + ".clk4)" in saves
    assert stop == pytest.approx(blocks.ring_schedule(blocks.TWIN_TIMING)[2])


def ring_record(twin_scale=1.0, twin_levels=blocks.TWIN_TIMING[0]):
    """Ring runs whose band frequencies are made up; the twin runs at twin_scale."""
    waves = {}
    for index, rings in enumerate(blocks.ring_groups()):
        name, band, whole = rings[0]
        timing = (twin_levels, *blocks.TWIN_TIMING[1:]) if whole else blocks.RING_TIMING
        order = timing[0]
        windows, _, stop = blocks.ring_schedule(timing)
        times = numpy.arange(0, stop, 0.5e-12)
        scale = twin_scale if whole else 1.0
        hertz = numpy.full_like(times, scale * (5e9 - 0.15e9 * band + 2e9 * order[0]))
        for (begin, _), volts in zip(windows[1:], order[1:]):
            hertz[times >= begin - blocks.LEVEL_SETTLE] = scale * (5e9 - 0.15e9 * band
                                                                   + 2e9 * volts)
        phase = numpy.concatenate(([0], numpy.cumsum(hertz[1:] * numpy.diff(times))))
        wave = {"time": times, f"v(clk_out{name})": 0.35 + 0.35 * numpy.sin(2 * numpy.pi * phase)}
        waves[index] = (wave, [(name, band, False)], timing)
    return waves


def test_oscillator_record_checks_the_twin_at_its_own_levels():
    result = blocks.oscillator_record(ring_record(), 0.7, lambda line: None)
    assert sorted(result["vco"]) == list(blocks.BANDS)
    assert [volts for volts, _ in result["vco"][8]] == sorted(blocks.VCTRL_LEVELS)
    assert result["vco"][8][0][1] == pytest.approx(4.0e9, rel=2e-4)


@pytest.mark.parametrize("scale", [1.002, 0.998])
def test_oscillator_record_refuses_a_twin_that_differs(scale):
    with pytest.raises(blocks.MeasureError, match="twin"):
        blocks.oscillator_record(ring_record(scale), 0.7, lambda line: None)


def test_oscillator_record_refuses_a_twin_level_the_band_lacks():
    with pytest.raises(blocks.MeasureError, match="twin"):
        blocks.oscillator_record(ring_record(twin_levels=(0.6, 0.3)), 0.7, lambda line: None)


def toggles(times, transitions, vdd):
    """A wave that starts low and changes level at each transition."""
    return square(times, transitions[0::2], transitions[1::2], vdd)


@pytest.mark.parametrize("stage_delays", [(20e-12, 30e-12, 35e-12, 40e-12, 25e-12),
                                          (45e-12, 15e-12, 20e-12, 10e-12, 60e-12)])
def test_divider_delay_follows_the_ripple(stage_delays):
    _, _, stop = blocks.ring_schedule(blocks.TWIN_TIMING)
    begin = blocks.TWIN_TIMING[1]
    times = numpy.arange(0, stop, 0.5e-12)
    clock = list(numpy.arange(0.1e-9, stop - 0.3e-9, 200e-12))
    waves = {"v(divclk8)": square(times, clock, [edge + 100e-12 for edge in clock], 0.7)}
    # ring crossings 18 ps ahead of the clock, outn the mirror of outp
    outp = square(times, [edge - 18e-12 for edge in clock],
                  [edge + 82e-12 for edge in clock], 0.4) + 0.15
    waves["v(outp8)"], waves["v(outn8)"] = outp, 0.7 - outp
    previous = numpy.array(clock)
    for cell, delay in enumerate(stage_delays[:4], start=1):
        previous = previous + delay
        waves[f"v(xdivider8.clk{cell})"] = toggles(times, list(previous), 0.7)
    start = previous[numpy.searchsorted(previous, begin + 100e-12)]
    out = start + stage_delays[4]
    waves["v(div8)"] = square(times, [out], [out + 1e-9], 0.7)
    assert blocks.divider_delay(times, waves, 8, 0.7) == pytest.approx(
        sum(stage_delays) + 18e-12, abs=0.3e-12)


# pump

DOWN, UP = (sequence for _, sequence in blocks.PUMP_PASSES)


def pump_waves(vdd, sequence=DOWN, settle=10e-9):
    """Stepped run of a pump whose up current is 1.1 times its down current, 2.5 uA a code.

    Each current reaches the value of its level with a time constant of settle."""
    levels = blocks.pump_levels(vdd, sequence)
    times = numpy.linspace(0, levels[-1][1], 40001)
    out = numpy.zeros_like(times)
    lag = numpy.zeros_like(times)
    start = 0.0
    for volts, end in levels:
        inside = (times >= start) & (times <= end)
        out[inside] = volts
        lag[inside] = numpy.exp(-(times[inside] - start) / settle)
        start = end
    waves = {"v(out)": out}
    for code in blocks.PUMP_CODES:
        # up sources into out, so the current into the pump from the out source is negative
        waves[f"i(vsense_up{code})"] = -1.1 * 2.5e-6 * code * (1 - (out / vdd) ** 4) * (1 - lag)
        waves[f"i(vsense_dn{code})"] = 2.5e-6 * code * (0.5 + out / vdd) * (1 - lag)
    waves["v(preset_plus)"] = times * 0 + 0.3 + 3000 * blocks.PRESET_PROBE
    waves["v(preset_minus)"] = times * 0 + 0.3 - 3000 * blocks.PRESET_PROBE
    return times, waves


def test_pump_levels_span_the_supply():
    for vdd in (0.665, 0.7, 0.735):
        volts = sorted(level for _, sequence in blocks.PUMP_PASSES
                       for level, _ in blocks.pump_levels(vdd, sequence))
        assert volts[0] == 0 and volts[-1] == vdd
        assert volts.count(0.3) == len(blocks.PUMP_PASSES)
        assert len(set(volts)) == len(volts) - len(blocks.PUMP_PASSES) + 1
        assert {*blocks.PUMP_WINDOW, 0.3} <= set(volts)


def test_pump_passes_end_at_a_rail_and_never_come_back():
    for _, sequence in blocks.PUMP_PASSES:
        volts = [level for level, _ in blocks.pump_levels(0.7, sequence)]
        steps = numpy.diff(volts)
        assert numpy.all(steps > 0) or numpy.all(steps < 0)
        assert volts[-1] in (0.0, 0.7)


def test_pump_table_signs_and_points():
    times, waves = pump_waves(0.7)
    down = blocks.pump_table(times, waves, blocks.PUMP_CODES, 0.7, DOWN)
    times_up, waves_up = pump_waves(0.7, UP)
    up = blocks.pump_table(times_up, waves_up, blocks.PUMP_CODES, 0.7, UP)
    table = blocks.merge_pump_tables([down, up])
    rows = table[8]
    assert [row[0] for row in rows] == sorted(row[0] for row in rows)
    assert len(rows) == len(set(row[0] for row in rows))
    vout, up_amps, down_amps = next(row for row in rows if row[0] == 0.15)
    assert up_amps == pytest.approx(1.1 * 20e-6 * (1 - (0.15 / 0.7) ** 4), rel=1e-3)
    assert down_amps == pytest.approx(20e-6 * (0.5 + 0.15 / 0.7), rel=1e-3)
    vout, up_amps, down_amps = next(row for row in rows if row[0] == 0.6)
    assert up_amps == pytest.approx(1.1 * 20e-6 * (1 - (0.6 / 0.7) ** 4), rel=1e-3)
    assert table[31][0][0] == 0 and table[31][-1][0] == pytest.approx(0.7)
    assert blocks.preset_ohms(times, waves, 0.7, DOWN) == pytest.approx(3000)
    blocks.check_pump(table, 0.7)


@pytest.mark.parametrize("first", [0, 1])
def test_pump_decks_must_agree_where_they_overlap(first):
    tables = []
    for sequence in (DOWN, UP):
        times, waves = pump_waves(0.7, sequence)
        tables.append(blocks.pump_table(times, waves, blocks.PUMP_CODES, 0.7, sequence))
    vout, up_amps, down_amps = tables[first][8][0 if first == 1 else -1]
    assert vout == 0.3
    tables[first][8][0 if first == 1 else -1] = (vout, up_amps * 1.01, down_amps)
    with pytest.raises(blocks.MeasureError, match="0.300 V"):
        blocks.merge_pump_tables(tables)


def test_pump_table_needs_the_whole_run():
    times, waves = pump_waves(0.7)
    keep = times < times[-1] * 0.9
    with pytest.raises(blocks.MeasureError):
        blocks.pump_table(times[keep], {key: value[keep] for key, value in waves.items()},
                          blocks.PUMP_CODES, 0.7, DOWN)


def test_pump_table_refuses_a_pump_still_settling():
    times, waves = pump_waves(0.7, settle=60e-9)
    with pytest.raises(blocks.MeasureError, match="still settling"):
        blocks.pump_table(times, waves, blocks.PUMP_CODES, 0.7, DOWN)


@pytest.mark.parametrize("volts, passes", [(0.10, True), (0.20, False)])
def test_pump_settling_is_looser_below_the_window(volts, passes):
    times, waves = pump_waves(0.7)
    levels = blocks.pump_levels(0.7, DOWN)
    start, end = next((previous[1], level[1]) for previous, level in zip(levels, levels[1:])
                      if level[0] == volts)
    inside = (times >= start) & (times <= end)
    # a creep of 1% of the code's current in 30 ns
    creep = 0.01 / 30e-9 * 20e-6 * (times - start)
    waves["i(vsense_dn8)"] = waves["i(vsense_dn8)"] + numpy.where(inside, creep, 0)
    if passes:
        blocks.pump_table(times, waves, blocks.PUMP_CODES, 0.7, DOWN)
    else:
        with pytest.raises(blocks.MeasureError, match="0.200 V"):
            blocks.pump_table(times, waves, blocks.PUMP_CODES, 0.7, DOWN)


def test_pump_table_refuses_a_missing_code():
    times, waves = pump_waves(0.7)
    del waves["i(vsense_dn8)"]
    with pytest.raises(KeyError):
        blocks.pump_table(times, waves, blocks.PUMP_CODES, 0.7, DOWN)


def test_preset_probes_must_give_a_resistance():
    times, waves = pump_waves(0.7)
    waves["v(preset_plus)"], waves["v(preset_minus)"] = (waves["v(preset_minus)"],
                                                         waves["v(preset_plus)"])
    with pytest.raises(blocks.MeasureError):
        blocks.preset_ohms(times, waves, 0.7, DOWN)


def test_pump_deck_steps_out_through_every_level():
    deck, name, saves, stop = blocks.pump_deck("* preamble", [1, 8], 0.7, UP, "up", probes=True)
    assert name == "pump_up" and stop == pytest.approx(blocks.pump_levels(0.7, UP)[-1][1])
    assert "i(vsense_up8)" in saves and "i(vsense_dn1)" in saves
    assert "v(preset_plus)" in saves and " uic" in deck
    assert deck.count("chargepump") == 6
    assert sorted(blocks.pump_groups()[0] + sum(blocks.pump_groups()[1:], [])) == \
        sorted(blocks.PUMP_CODES)


def test_pump_supply_and_probes_start_after_the_bias():
    deck, _, _, _ = blocks.pump_deck("* preamble", [1], 0.7, DOWN, "down", probes=True)
    supply = next(line for line in deck.splitlines() if line.startswith("Vdd_pump"))
    assert f"{blocks.PUMP_SUPPLY_START:.3e} 0 " in supply
    assert blocks.PUMP_SUPPLY_START >= 200e-9 and blocks.BIAS_RAMP >= 30e-9
    probe = next(line for line in deck.splitlines() if line.startswith("Iprobe_plus"))
    assert f"{blocks.PUMP_PROBE_START:.6e} 0 " in probe
    assert blocks.PUMP_PROBE_START > blocks.PUMP_SUPPLY_START + blocks.BIAS_RAMP


def force_deck_lag(vdd, settle):
    """Times of a force deck run and the share still to settle at each, restarting every level."""
    levels = blocks.pump_levels(vdd, blocks.FORCE_SEQUENCE)
    times = numpy.linspace(0, levels[-1][1], 20001)
    lag = numpy.zeros_like(times)
    start = 0.0
    for _, end in levels:
        inside = (times >= start) & (times <= end)
        lag[inside] = numpy.exp(-(times[inside] - start) / settle)
        start = end
    return times, lag


def force_waves(vdd, dn_share, settle=10e-9):
    """Forced run at code 4: 10 uA sourced, and with dn high that less dn_share of a 9.5 uA sink."""
    times, lag = force_deck_lag(vdd, settle)
    source = 10e-6 * (1 - lag)
    return times, {"i(vsense_force4)": -source,
                   "i(vsense_force_dn4)": -(source - dn_share * 9.5e-6 * (1 - lag))}


@pytest.mark.parametrize("dn_share", [0.0, 1.0])
def test_force_table_keeps_the_sink_share_with_dn_high(dn_share):
    times, waves = force_waves(0.7, dn_share)
    table = blocks.force_table(times, waves, 4, 0.7)
    assert sorted(table) == [4]
    assert [row[0] for row in table[4]] == [0.2, 0.3, 0.45]
    for _, amps, amps_dn in table[4]:
        assert amps == pytest.approx(10e-6, rel=1e-3)
        assert amps_dn == pytest.approx(10e-6 - dn_share * 9.5e-6, rel=1e-3, abs=1e-9)


def test_force_table_refuses_a_pump_that_sinks_under_force():
    times, waves = force_waves(0.7, 0.0)
    waves["i(vsense_force4)"] = -waves["i(vsense_force4)"]
    with pytest.raises(blocks.MeasureError, match="does not source"):
        blocks.force_table(times, waves, 4, 0.7)
    times, waves = force_waves(0.7, 0.0)
    waves["i(vsense_force_dn4)"] = 3 * waves["i(vsense_force4)"] * -1
    with pytest.raises(blocks.MeasureError, match="sinks"):
        blocks.force_table(times, waves, 4, 0.7)


def test_force_table_refuses_a_short_or_unsettled_run():
    times, waves = force_waves(0.7, 0.0, settle=60e-9)
    with pytest.raises(blocks.MeasureError, match="still settling"):
        blocks.force_table(times, waves, 4, 0.7)
    times, waves = force_waves(0.7, 0.0)
    keep = times < times[-1] * 0.9
    with pytest.raises(blocks.MeasureError, match="ended"):
        blocks.force_table(times[keep], {key: value[keep] for key, value in waves.items()}, 4, 0.7)
    del waves["i(vsense_force_dn4)"]
    with pytest.raises(KeyError):
        blocks.force_table(times, waves, 4, 0.7)


def test_force_deck_holds_force_with_dn_low_and_high():
    deck, name, saves, _ = blocks.pump_deck("* preamble", [4], 0.7, blocks.FORCE_SEQUENCE, "force",
                                            helds=("force", "force_dn"))
    assert name == "pump_force" and saves[1:3] == ["i(vsense_force4)", "i(vsense_force_dn4)"]
    pumps = {line.split()[0]: line.split()[1:7] for line in deck.splitlines()
             if line.startswith("Xpump_")}
    # up, upb, dn, dnb, preset, force
    assert pumps["Xpump_force4"] == ["0", "vdd_pump", "0", "vdd_pump", "0", "vdd_pump"]
    assert pumps["Xpump_force_dn4"] == ["0", "vdd_pump", "vdd_pump", "0", "0", "vdd_pump"]
    assert blocks.STARTUP_GUARD in deck.splitlines()


def leak_waves(vdd, up_amps, dn_amps, idle_amps, settle=10e-9):
    """Code 0 at every level: up_amps into out with up high, dn_amps with dn high, idle_amps
    with both low, each reached with the time constant settle."""
    times, lag = force_deck_lag(vdd, settle)
    return times, {f"i(vsense_{held}0)": -amps * (1 - lag)
                   for held, amps in (("up", up_amps), ("dn", dn_amps), ("idle", idle_amps))}


def test_leak_table_keeps_each_sign_and_column():
    times, waves = leak_waves(0.7, 22e-9, -46e-9, 0.3e-9)
    table = blocks.leak_table(times, waves, 0.7)
    assert [row[0] for row in table] == [0.2, 0.3, 0.45]
    for _, up, dn, idle in table:
        assert up == pytest.approx(22e-9, rel=1e-3)
        assert dn == pytest.approx(-46e-9, rel=1e-3)
        assert idle == pytest.approx(0.3e-9, rel=1e-2)


def test_leak_table_refuses_a_slice_left_on_and_an_unsettled_run():
    times, waves = leak_waves(0.7, 22e-9, -3e-6, 0.3e-9)
    with pytest.raises(blocks.MeasureError, match="code 0 carries"):
        blocks.leak_table(times, waves, 0.7)
    times, waves = leak_waves(0.7, 22e-9, -46e-9, 0.3e-9, settle=60e-9)
    with pytest.raises(blocks.MeasureError, match="still settling"):
        blocks.leak_table(times, waves, 0.7)
    times, waves = leak_waves(0.7, 22e-9, -46e-9, 0.3e-9)
    del waves["i(vsense_idle0)"]
    with pytest.raises(KeyError):
        blocks.leak_table(times, waves, 0.7)


def test_force_deck_also_holds_code_zero_with_up_dn_and_neither():
    cases = [(held, 4 if at is None else at) for held, at in blocks.FORCE_CASES]
    deck, _, saves, _ = blocks.pump_deck("* preamble", [4], 0.7, blocks.FORCE_SEQUENCE, "force",
                                         cases=cases)
    assert saves[1:6] == ["i(vsense_force4)", "i(vsense_force_dn4)", "i(vsense_up0)",
                         "i(vsense_dn0)", "i(vsense_idle0)"]
    pumps = {line.split()[0]: line.split()[1:12] for line in deck.splitlines()
             if line.startswith("Xpump_")}
    # up, upb, dn, dnb, preset, force, icp0 to icp4
    assert pumps["Xpump_up0"] == ["vdd_pump", "0", "0", "vdd_pump", "0", "0"] + ["0"] * 5
    assert pumps["Xpump_dn0"] == ["0", "vdd_pump", "vdd_pump", "0", "0", "0"] + ["0"] * 5
    assert pumps["Xpump_idle0"] == ["0", "vdd_pump", "0", "vdd_pump", "0", "0"] + ["0"] * 5
    assert pumps["Xpump_force4"][5:] == ["vdd_pump", "0", "0", "vdd_pump", "0", "0"]


@pytest.mark.parametrize("swap", [False, True])
def test_check_pump_wants_rising_codes(swap):
    rows = lambda amps: [(0.3, amps, amps), (0.4, amps, amps)]  # noqa: E731
    table = {1: rows(2.5e-6), 2: rows(5e-6)}
    if swap:
        table = {1: rows(5e-6), 2: rows(2.5e-6)}
        with pytest.raises(blocks.MeasureError):
            blocks.check_pump(table, 0.7)
    else:
        blocks.check_pump(table, 0.7)
    with pytest.raises(blocks.MeasureError):
        blocks.check_pump({1: rows(-2.5e-6)}, 0.7)


# detector

def _detector_waves(up_delay, dn_delay, reset):
    ref, div, starts = blocks.pfd_schedule()
    times = numpy.arange(0, starts[-1] + blocks.PFD_PERIOD, 0.2e-12)
    vdd = 0.7
    half = blocks.PFD_PERIOD / 2
    up_rise = [edge + up_delay for edge in ref]
    dn_rise = [edge + dn_delay for edge in div]
    both = [max(a, b) + reset for a, b in zip(up_rise, dn_rise)]
    waves = {"v(ref)": square(times, ref, [edge + half for edge in ref], vdd),
             "v(div)": square(times, div, [edge + half for edge in div], vdd),
             "v(up)": square(times, up_rise, both, vdd),
             "v(dn)": square(times, dn_rise, both, vdd)}
    return times, waves


def test_detector_delays_and_reset():
    times, waves = _detector_waves(30e-12, 45e-12, 60e-12)
    figures = blocks.pfd_figures(times, waves, 0.7)
    assert figures["pfd_up_delay_s"] == pytest.approx(30e-12, abs=0.5e-12)
    assert figures["pfd_dn_delay_s"] == pytest.approx(45e-12, abs=0.5e-12)
    # on aligned edges both are high from the later rise until the reset
    assert figures["pfd_reset_s"] == pytest.approx(60e-12, abs=0.5e-12)


def test_detector_delays_follow_their_own_edges():
    times, waves = _detector_waves(45e-12, 30e-12, 60e-12)
    figures = blocks.pfd_figures(times, waves, 0.7)
    assert figures["pfd_up_delay_s"] == pytest.approx(45e-12, abs=0.5e-12)
    assert figures["pfd_dn_delay_s"] == pytest.approx(30e-12, abs=0.5e-12)


def test_detector_without_overlap_fails():
    times, waves = _detector_waves(30e-12, 45e-12, 60e-12)
    waves["v(dn)"] = numpy.zeros_like(times)
    with pytest.raises(blocks.MeasureError):
        blocks.pfd_figures(times, waves, 0.7)


# detector and pump law

def _law_waves(zero, amps=25e-6, code=11, kit=15e-12, memory=0.0):
    """Pin edges a kit pair after the sources and a counter that takes amps * (offset -
    zero) in each cycle, memory more at offset 0 after the first."""
    plan = blocks.law_schedule()
    period = blocks.LAW_PERIOD
    times = numpy.arange(plan["measured"][0] - period, plan["stop"], 0.5e-12)
    vdd = 0.7
    ref = [edge + kit for edge in plan["ref"]]
    div = [edge + kit for edge in plan["div"]]
    counter = numpy.zeros_like(times)
    seen_zero = False
    for edge, offset in zip(plan["measured"], plan["offsets"]):
        charge = amps * (offset - zero)
        if offset == 0:
            charge += memory if seen_zero else 0.0
            seen_zero = True
        counter += numpy.where(times > edge + period / 4, charge / blocks.LAW_COUNTER, 0.0)
    label = f"c{code}"
    falls = {name: [edge + kit for edge in plan["falls"][name]] for name in ("ref", "div")}
    waves = {f"v(ref_{label})": square(times, ref, falls["ref"], vdd),
             f"v(div_{label})": square(times, div, falls["div"], vdd),
             f"v(count_{label})": counter, f"v(in_{label})": numpy.full_like(times, 0.31)}
    return times, waves, plan


@pytest.mark.parametrize("zero", [3e-12, -3e-12])
def test_law_table_reads_offsets_and_charges(zero):
    times, waves, plan = _law_waves(zero)
    table, vout = blocks.law_table(times, waves, [11], plan, 0.7, log=lambda line: None)
    rows = table[11]
    offsets = sorted(set(plan["offsets"]))
    assert [row[0] for row in rows] == pytest.approx(offsets, abs=0.05e-12)
    assert [row[1] for row in rows] == pytest.approx([25e-6 * (x - zero) for x in offsets], abs=1e-19)
    assert blocks.law_zero(rows) == pytest.approx(zero, abs=0.01e-12)
    assert vout == pytest.approx(0.31)


def test_law_offsets_span_the_swing_and_return_to_zero():
    offsets = blocks.law_offsets()
    assert min(offsets) <= -blocks.LAW_SPAN and max(offsets) >= blocks.LAW_SPAN
    assert offsets.count(0) == 3 and offsets[0] == 0 and offsets[-1] == 0
    assert abs(sum(offsets)) < 1e-15


def _pilot_distance(deck):
    """The pilot's distance to the nearest fine-step window, as a function of time."""
    line = next(line for line in deck.splitlines() if line.startswith("Bpilot_distance"))
    expression = line.split("V={", 1)[1].rstrip("}")
    return lambda time: eval(expression.replace("time", repr(time)), {"max": max, "min": min})


def _tran_max_step(deck):
    return float(next(line for line in deck.splitlines() if line.startswith("tran ")).split()[4])


def test_law_pilot_is_fine_at_every_edge_and_coarse_between():
    deck, _, plan = blocks.law_deck("* preamble", 0.31, "tt", (13,))
    distance = _pilot_distance(deck)
    for edge in plan["ref"] + plan["div"]:
        assert distance(edge) == 0 and distance(edge + 0.9 * blocks.LAW_GUARD[1]) == 0
    for fall in plan["falls"]["ref"]:
        assert distance(fall) == pytest.approx(blocks.LAW_FALL_EXTRA, abs=1e-18)
        assert distance(fall - 100e-12) > 50e-12
    for edge in plan["measured"]:
        assert distance(edge + blocks.LAW_PERIOD / 4) > 100e-12
    assert distance(blocks.PUMP_SUPPLY_START + blocks.LAW_CORE_RAMP / 2) == 0
    assert distance(plan["ref"][0] - 100e-9) > 50e-9
    cap = next(line for line in deck.splitlines() if line.startswith("Vpilot_cap"))
    assert f"{blocks.LAW_START_UNTIL:.6e} {blocks.LAW_START_PERIOD:.4g}" in cap
    assert blocks.LAW_START_UNTIL > blocks.PUMP_SUPPLY_START + blocks.BIAS_RAMP
    assert "min(1.2e-11 + " in deck and "v(pilot_cap))" in deck
    assert _tran_max_step(deck) == pytest.approx(blocks.LAW_MAX_STEP)


def test_law_divider_falls_with_the_reference():
    plan = blocks.law_schedule()
    assert plan["falls"]["div"] == plan["falls"]["ref"]
    assert plan["falls"]["ref"] == pytest.approx([edge + blocks.LAW_PERIOD / 2
                                                  for edge in plan["ref"]])
    assert len(plan["ref"]) == blocks.LAW_WARMUP + len(plan["offsets"])
    assert plan["release"] < plan["measured"][0] - blocks.LAW_PERIOD / 4


def test_law_table_refuses_a_pump_with_memory():
    times, waves, plan = _law_waves(0, memory=25e-6 * 3e-12)
    with pytest.raises(blocks.MeasureError):
        blocks.law_table(times, waves, [11], plan, 0.7, log=lambda line: None)


def test_law_table_needs_every_edge_and_the_whole_run():
    times, waves, plan = _law_waves(0)
    with pytest.raises(blocks.MeasureError):
        blocks.law_table(times[:len(times) // 2], {key: value[:len(times) // 2]
                                                   for key, value in waves.items()},
                         [11], plan, 0.7, log=lambda line: None)
    waves["v(div_c11)"] = numpy.zeros_like(times)
    with pytest.raises(blocks.MeasureError):
        blocks.law_table(times, waves, [11], plan, 0.7, log=lambda line: None)


@pytest.mark.parametrize("spoil", ["falling", "unsorted", "short", "one sign", "nan", "code"])
def test_check_law_refuses_bad_rows(spoil):
    rows = [(x * 1e-12, 20e-6 * x * 1e-12 + 1e-17) for x in (-450, -100, -5, 0, 5, 100, 450)]
    code = 11
    if spoil == "falling":
        rows[2] = (rows[2][0], rows[1][1] - 1e-16)
    elif spoil == "unsorted":
        rows[2], rows[3] = rows[3], rows[2]
    elif spoil == "short":
        rows = rows[:-1]
    elif spoil == "one sign":
        rows = [(x, q + 1e-14) for x, q in rows]
    elif spoil == "nan":
        rows[3] = (rows[3][0], float("nan"))
    elif spoil == "code":
        code = 0
    with pytest.raises(blocks.MeasureError):
        blocks.check_law(code, rows)


def test_law_zero_between_rows():
    rows = [(-450e-12, -9e-15), (-2e-12, -0.02e-15), (2e-12, 0.06e-15), (450e-12, 9e-15)]
    assert blocks.law_zero(rows) == pytest.approx(-1e-12, abs=1e-18)


# parameter file

def record():
    vco = {band: [(volts, 5e9 - 0.15e9 * band + 2e9 * volts) for volts in blocks.VCTRL_LEVELS]
           for band in blocks.BANDS}
    pump = {code: [(volts, 2.5e-6 * code, 2.4e-6 * code)
                   for volts in numpy.linspace(0, 0.7, 15)] for code in (1, 9, 31)}
    return {"corner": "tt", "vdd": 0.7, "ref_hz": 250e6,
            "filter": {code: NOMINAL for code in blocks.FILTER_CODES},
            "vco": vco, "pump": pump, "vpre": [0.21 + 0.034 * level for level in range(8)],
            "force": {4: [(0.2, 10.1e-6, 10.0e-6), (0.3, 10.2e-6, 10.1e-6), (0.45, 10.3e-6, 10.2e-6)]},
            "leak": [(0.2, 21e-9, -44e-9, 0.2e-9), (0.3, 22e-9, -46e-9, 0.3e-9),
                     (0.45, 23e-9, -47e-9, 0.4e-9)],
            "law": {code: [(ps * 1e-12, 2.5e-6 * code * (ps - 2) * 1e-12)
                           for ps in (-450, -100, -10, 0, 10, 100, 450)] for code in (7, 13)},
            "law_vout": 0.31,
            "preset_ohms": 3000.0, "pfd_reset_s": 60e-12, "pfd_up_delay_s": 30e-12,
            "pfd_dn_delay_s": 32e-12, "divider_delay_s": 150e-12}


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "params.txt"
    blocks.write_parameters(str(path), record())
    text = path.read_text()
    assert text.count("\nfilter ") == 16
    assert "\nvpre 7 0.44800" in text
    back = blocks.read_parameters(str(path))
    assert back["filter"][8] == pytest.approx(NOMINAL)
    assert back["vco"][15][0][1] == pytest.approx(5e9 - 2.25e9 + 0.2e9)
    assert back["pump"][9][3][1] == pytest.approx(22.5e-6)
    assert back["pfd_dn_delay_s"] == pytest.approx(32e-12)
    assert back["law"][13][4] == pytest.approx((10e-12, 2.6e-16))
    assert back["law_vout"] == pytest.approx(0.31)
    assert back["force"][4][1] == pytest.approx((0.3, 10.2e-6, 10.1e-6))
    assert back["leak"][1] == pytest.approx((0.3, 22e-9, -46e-9, 0.3e-9))


@pytest.mark.parametrize("spoil", ["no filter code", "unsorted band", "falling band", "no scalar",
                                   "nan", "no law", "no law_vout", "law short",
                                   "pump short of vdd", "seven levels", "bad corner", "no force",
                                   "force one level", "force unsorted", "no leak", "leak one level",
                                   "leak unsorted", "leak short row"])
def test_parameter_writer_refuses_incomplete_records(tmp_path, spoil):
    bad = copy.deepcopy(record())
    if spoil == "no filter code":
        del bad["filter"][15]
    elif spoil == "unsorted band":
        bad["vco"][4] = bad["vco"][4][::-1]
    elif spoil == "falling band":
        bad["vco"][4] = [(volts, 6e9 - hertz) for volts, hertz in bad["vco"][4]]
    elif spoil == "no scalar":
        del bad["pfd_reset_s"]
    elif spoil == "nan":
        bad["divider_delay_s"] = float("nan")
    elif spoil == "pump short of vdd":
        bad["pump"][9] = bad["pump"][9][:-1]
    elif spoil == "seven levels":
        bad["vpre"] = bad["vpre"][:7]
    elif spoil == "bad corner":
        bad["corner"] = "t t"
    elif spoil == "no law":
        bad["law"] = {}
    elif spoil == "no law_vout":
        del bad["law_vout"]
    elif spoil == "law short":
        bad["law"][7] = bad["law"][7][1:]
    elif spoil == "no force":
        bad["force"] = {}
    elif spoil == "force one level":
        bad["force"][4] = bad["force"][4][:1]
    elif spoil == "force unsorted":
        bad["force"][4] = bad["force"][4][::-1]
    elif spoil == "no leak":
        del bad["leak"]
    elif spoil == "leak one level":
        bad["leak"] = bad["leak"][:1]
    elif spoil == "leak unsorted":
        bad["leak"] = bad["leak"][::-1]
    elif spoil == "leak short row":
        bad["leak"][1] = bad["leak"][1][:3]
    with pytest.raises(blocks.MeasureError):
        blocks.write_parameters(str(tmp_path / "params.txt"), bad)
    assert not (tmp_path / "params.txt").exists()


@pytest.mark.parametrize("change", [("vdd 0.7", "vdd 0.7x"), ("ref_hz", "ref_rate"),
                                    ("vpre 3 ", "vpre 9 "), ("filter 4 ", "filter 4 1 "),
                                    ("law 7 -4.5", "law 7 x4.5"), ("law 13 ", "law 13 1 "),
                                    ("leak 0.3000 ", "leak 0.3000 1 ")])
def test_parameter_reader_refuses_garbled_files(tmp_path, change):
    path = tmp_path / "params.txt"
    blocks.write_parameters(str(path), record())
    path.write_text(path.read_text().replace(*change, 1))
    with pytest.raises(blocks.MeasureError):
        blocks.read_parameters(str(path))


def test_case_file_names_its_generator_and_reads_back(tmp_path):
    case, plain = tmp_path / "params_case.txt", tmp_path / "params.txt"
    blocks.write_case(str(case), record())
    blocks.write_parameters(str(plain), record())
    lines = case.read_text().splitlines()
    assert lines[0].startswith("# Generated by benches/blocks.py at ")
    assert lines[1:] == plain.read_text().splitlines()
    assert blocks.read_parameters(str(case)) == blocks.read_parameters(str(plain))


def test_parameter_reader_refuses_missing_and_truncated_files(tmp_path):
    with pytest.raises(blocks.MeasureError):
        blocks.read_parameters(str(tmp_path / "absent.txt"))
    path = tmp_path / "params.txt"
    blocks.write_parameters(str(path), record())
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(blocks.MeasureError):
        blocks.read_parameters(str(path))


# bias

def test_bias_state_needs_its_table(tmp_path):
    with pytest.raises(blocks.MeasureError):
        blocks.bias_state(str(tmp_path), 1e-6)


def test_bias_state_refuses_a_bias_still_moving(tmp_path):
    _, stop = blocks.bias_deck("")
    times = numpy.linspace(0, stop, 2001)
    nring = 0.44 * (1 - numpy.exp(-times / 200e-9))
    columns = {"time": times, "vdd": times * 0 + 0.7, "v(nbias)": times * 0 + 0.37,
               "v(pbias)": times * 0 + 0.29,
               "v(nring)": nring, "v(vpre)": times * 0 + 0.3, "v(xbias.pcore)": times * 0 + 0.4}
    numpy.savetxt(tmp_path / "bias.txt", numpy.column_stack(list(columns.values())),
                  header=" ".join(columns), comments="")
    with pytest.raises(blocks.MeasureError):
        blocks.bias_state(str(tmp_path), stop)
    columns["v(nring)"] = times * 0 + 0.44
    numpy.savetxt(tmp_path / "bias.txt", numpy.column_stack(list(columns.values())),
                  header=" ".join(columns), comments="")
    state, levels = blocks.bias_state(str(tmp_path), stop)
    assert state["nring"] == pytest.approx(0.44)
    assert state["xbias.pcore"] == pytest.approx(0.4)
    assert len(levels) == 8


def test_check_bias_catches_a_moved_output():
    state = {"nbias": 0.37, "pbias": 0.29, "nring": 0.41, "vpre": 0.21}
    times = numpy.linspace(0, 1e-9, 11)
    waves = {f"v({port})": times * 0 + volts for port, volts in state.items()}
    waves["v(nring)"] = waves["v(nring)"] + 0.012 * (times < 0.2e-9)
    blocks.check_bias(times, waves, state, "test deck", 0.3e-9)
    with pytest.raises(blocks.MeasureError):
        blocks.check_bias(times, waves, state, "test deck", 0)
    waves["v(nring)"] = waves["v(nring)"] - 0.002 * (times > 0.5e-9)
    with pytest.raises(blocks.MeasureError):
        blocks.check_bias(times, waves, state, "test deck", 0.3e-9)


def test_nodeset_leaves_out_internal_device_nodes():
    text = blocks.bias_nodeset({"nring": 0.41, "n.xbias.nnring#di": 0.0, "vdd": 0.7})
    assert text.startswith(".nodeset ")
    assert "v(nring)=0.41" in text and "v(vdd)=0.7" in text and "#" not in text


# model bench

def fake_model(tmp_path, body):
    path = tmp_path / "pllmodel"
    path.write_text("#!/bin/sh\n" + body + "\n")
    path.chmod(0o755)
    return str(path)


def test_model_lines_pass_through(tmp_path):
    path = fake_model(tmp_path, 'echo "# model run"; echo "bandwidth_mhz = 8.4"; echo noise')
    assert model.run_model("params.txt", path) == ["# model run", "bandwidth_mhz = 8.4"]


@pytest.mark.parametrize("body", ["exit 3", "echo nothing to see", ""])
def test_model_failures_fail(tmp_path, body):
    path = fake_model(tmp_path, body)
    with pytest.raises(model.spice.SimulationError):
        model.run_model("params.txt", path)


def test_missing_model_fails(tmp_path):
    with pytest.raises(model.spice.SimulationError):
        model.run_model("params.txt", str(tmp_path / "absent"))


MODEL_LOG = """# cold start on integer n 17 locks at 0.298 V in band 7
# integer n 16 (4.0000 GHz): band 9, icp 11, ctrim 2, vctrl 0.326 V, lock 1 after 160.4 us
bandwidth_mhz = 10.304
# n 19 K -247 M 1000 (4.8441 GHz): band 6, icp 12, ctrim 3, vctrl 0.449 V, lock 1 after 158.3 us
# n 16 K 215 M 1000 (4.1519 GHz): band 6, icp 10, ctrim 2, vctrl 0.201 V, lock 1 after 158.3 us
# n 16 K 215 M 1000 (4.1519 GHz): band 6, icp 11, ctrim 2, vctrl 0.205 V, lock 1 after 154.0 us
# n 19 K -247 M 1000 (4.8441 GHz): band 6, icp 12, ctrim 3, vctrl 0.442 V, lock 1 after 173.3 us
# integer n 20 (5.0000 GHz): band 3, icp 17, ctrim 9, vctrl 0.3 V, lock 0 after 800.0 us
""".splitlines()


def test_calibration_picks_from_the_model_log():
    picks = model.calibration_picks(MODEL_LOG)
    assert picks == [("integer n 16", 4.0, 9, 11, 2), ("n 19 K -247 M 1000", 4.8441, 6, 12, 3),
                     ("n 16 K 215 M 1000", 4.1519, 6, 10, 2),
                     ("n 16 K 215 M 1000", 4.1519, 6, 11, 2)]
    summary = model.pick_summary(picks)
    assert "# calibration picks pump codes 10 to 12" in summary
    assert "# calibration picks bands 6 to 9" in summary
    assert "# calibration picks ctrim codes 2 to 3" in summary


@pytest.mark.parametrize("lines", [[], ["# integer n 16 (4.0000 GHz): band 9, icp 11, ctrim 2, "
                                        "vctrl 0.326 V, lock 0 after 800.0 us"],
                                   ["# integer n 16: band 9, icp 11"]])
def test_calibration_picks_need_a_locked_channel(lines):
    with pytest.raises(model.spice.SimulationError):
        model.calibration_picks(lines)


def test_replace_law_puts_rows_in_once(tmp_path):
    path = tmp_path / "params_tt.txt"
    blocks.write_case(str(path), record())
    lines = path.read_text().splitlines()
    path.write_text("\n".join(line for line in lines if not line.startswith(("law", "# pump code, div")))
                    + "\n")
    with pytest.raises(blocks.MeasureError):
        blocks.read_parameters(str(path))
    law = {11: [(ps * 1e-12, 27e-6 * (ps + 2) * 1e-12) for ps in (-450, -10, 0, 10, 450)]}
    for _ in range(2):
        back = blocks.replace_law(str(path), law, 0.312, "tt")
    assert list(back["law"]) == [11] and back["law_vout"] == pytest.approx(0.312)
    for got, want in zip(back["law"][11], law[11]):
        assert got == pytest.approx(want)
    text = path.read_text()
    assert text.count("law_vout") == 1 and text.count("# law rows generated by the law deck of benches/blocks.py") == 1
    assert text.splitlines()[0].startswith("# Generated by benches/blocks.py")


def test_replace_law_needs_a_parameter_file(tmp_path):
    with pytest.raises(blocks.MeasureError):
        blocks.replace_law(str(tmp_path / "absent.txt"), {}, 0.3, "tt")
    (tmp_path / "bare.txt").write_text("corner tt\n")
    with pytest.raises(blocks.MeasureError):
        blocks.replace_law(str(tmp_path / "bare.txt"), {}, 0.3, "tt")


def test_law_table_keeps_out_inside_the_pump_window():
    times, waves, plan = _law_waves(0)
    waves["v(in_c11)"] = numpy.full_like(times, 0.15)
    with pytest.raises(blocks.MeasureError):
        blocks.law_table(times, waves, [11], plan, 0.7, log=lambda line: None)


def test_merge_laws_joins_codes_and_averages_out():
    first = ({13: [(0.0, 1e-17)]}, 0.30)
    second = ({7: [(0.0, 2e-17)]}, 0.32)
    law, vout = blocks.merge_laws(part for part in (first, second))
    assert list(law) == [7, 13] and vout == pytest.approx(0.31)
    with pytest.raises(blocks.MeasureError):
        blocks.merge_laws([])


@pytest.mark.parametrize("setting, workers", [(None, 4), ("3", 3)])
def test_block_decks_run_as_many_at_once_as_set(setting, workers):
    environment = {key: value for key, value in os.environ.items() if key != "BLOCKS_WORKERS"}
    if setting:
        environment["BLOCKS_WORKERS"] = setting
    benches = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches")
    result = subprocess.run([sys.executable, "-c", "import blocks; print(blocks.WORKERS)"],
                            cwd=benches, env=environment, capture_output=True, text=True,
                            check=True)
    assert int(result.stdout) == workers


def test_deck_cpu_adds_up_by_kind():
    seconds = {"bias": 4.0, "law7": 80.0, "law13": 90.0, "pump_down": 60.0, "pump_up": 40.0,
               "ring_0": 12.0, "ring_15": 11.0, "ring_twin8": 41.0, "pfd": 24.0}
    assert blocks.cpu_by_kind(seconds) == pytest.approx(
        {"bias": 4.0, "law": 170.0, "pump": 100.0, "ring": 64.0, "pfd": 24.0})


# burst code

@pytest.mark.parametrize("text, code", [
    ("  localparam logic [4:0] BURST_CODE = 5'd4;\n", 4),
    ("localparam logic [4:0] BURST_CODE = 5'h1F;\n", 31),
    ("localparam logic [4:0] BURST_CODE = 5'b00011;\n", 3),
    ("localparam int BURST_CODE = 12;\n", 12),
])
def test_burst_code_from_the_sequencer(tmp_path, text, code):
    path = tmp_path / "sequencer.sv"
    path.write_text("module sequencer;\n  localparam int BURST_CYCLES = 48;\n"
                    + text + "endmodule\n")
    assert blocks.read_burst_code(str(path)) == code


@pytest.mark.parametrize("text", [
    "localparam int BURST_CYCLES = 48;\n",
    "localparam logic [4:0] BURST_CODE = 5'd0;\n",
    "localparam logic [4:0] BURST_CODE = 5'd40;\n",
    "localparam logic [4:0] BURST_CODE = 5'd4;\nlocalparam logic [4:0] BURST_CODE = 5'd1;\n",
    "localparam logic [4:0] BURST_CODE = 5'dX;\n",
])
def test_bad_burst_code_fails(tmp_path, text):
    path = tmp_path / "sequencer.sv"
    path.write_text(text)
    with pytest.raises(ValueError):
        blocks.read_burst_code(str(path))


def test_missing_sequencer_fails(tmp_path):
    with pytest.raises(ValueError):
        blocks.read_burst_code(str(tmp_path / "absent.sv"))


@pytest.mark.parametrize("text, level", [
    ("localparam logic [2:0] BURST_LEVEL = 3'd2;\n", 2),
    ("localparam logic [2:0] BURST_LEVEL = 3'd7;\n", 7),
    ("localparam logic [2:0] BURST_LEVEL = 3'd0;\n", 0),
])
def test_burst_level_from_the_sequencer(tmp_path, text, level):
    path = tmp_path / "sequencer.sv"
    path.write_text("module sequencer;\n  localparam logic [2:0] MIDDLE_LEVEL = 3'd3;\n"
                    + text + "endmodule\n")
    assert blocks.read_burst_level(str(path)) == level


@pytest.mark.parametrize("text", [
    "localparam logic [2:0] MIDDLE_LEVEL = 3'd3;\n",
    "localparam logic [2:0] BURST_LEVEL = 3'd8;\n",
    "localparam logic [2:0] BURST_LEVEL = 3'd2;\nlocalparam logic [2:0] BURST_LEVEL = 3'd3;\n",
])
def test_bad_burst_level_fails(tmp_path, text):
    path = tmp_path / "sequencer.sv"
    path.write_text(text)
    with pytest.raises(ValueError):
        blocks.read_burst_level(str(path))


def test_force_deck_bias_sits_at_its_vpre_level():
    deck, _, _, _ = blocks.pump_deck("* preamble", [4], 0.7, blocks.FORCE_SEQUENCE, "force",
                                     helds=("force",), vsel=6)
    bias = next(line for line in deck.splitlines() if line.startswith("Xbias"))
    assert bias.split()[1:4] == ["0", "vdd", "vdd"]
