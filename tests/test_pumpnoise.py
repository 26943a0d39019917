"""Known answers and broken inputs for the noise reading and scaling of benches/pumpnoise.py."""

import math
import os
import re
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import pumpnoise  # noqa: E402
import spice  # noqa: E402

CASES = os.path.join(ROOT, "tests/cases/pumpnoise")
KELVIN = 298.15
FOUR_KT = 4 * pumpnoise.BOLTZMANN * KELVIN


def spectrum_file(tmp_path, rows, header="frequency onoise_spectrum", name="noise.txt"):
    path = tmp_path / name
    path.write_text(f" {header}\n" + "".join(f" {row}\n" for row in rows))
    return str(path)


def band(points_per_decade=20, density=1e-12):
    decades = round(math.log10(pumpnoise.BAND[1] / pumpnoise.BAND[0]))
    count = points_per_decade * decades
    return [f"{pumpnoise.BAND[0] * 10 ** (index / points_per_decade):.12e} {density:.12e}"
            for index in range(count + 1)]


# resistors through ngspice (tests/cases/pumpnoise/resistor.sp)

def test_resistor_current_noise_is_4kt_over_r():
    hertz, psd = pumpnoise.read_spectrum(os.path.join(CASES, "resistor_current.txt"))
    assert len(hertz) == 81
    for density in psd:
        assert density == pytest.approx(FOUR_KT / 10e3, rel=0.01)


def test_resistor_voltage_noise_is_4ktr():
    _, psd = pumpnoise.read_spectrum(os.path.join(CASES, "resistor_voltage.txt"))
    for density in psd:
        assert density == pytest.approx(FOUR_KT * 10e3, rel=0.01)


# on-time scaling

def test_duty_of_a_40_ps_pulse():
    assert pumpnoise.duty(40e-12) == pytest.approx(0.01, rel=1e-12)


def test_average_takes_the_on_state_for_its_share():
    on, off = [2e-23, 4e-23], [1e-30, 3e-30]
    average = pumpnoise.average_noise(on, off, 40e-12)
    assert average[0] == pytest.approx(0.01 * 2e-23 + 0.99 * 1e-30, rel=1e-12)
    assert average[1] == pytest.approx(0.01 * 4e-23 + 0.99 * 3e-30, rel=1e-12)


def test_on_time_scales_the_average_exactly():
    assert pumpnoise.average_noise([2e-23], [0.0], 40e-12)[0] == pytest.approx(2e-25, rel=1e-12)
    assert pumpnoise.average_noise([2e-23], [0.0], 80e-12)[0] == pytest.approx(4e-25, rel=1e-12)


def test_doubling_ratio_with_a_quiet_off_state():
    low, high = pumpnoise.doubling_ratio([2e-23, 3e-23], [1e-30, 1e-29], 40e-12)
    assert low == pytest.approx(2, rel=1e-3) and high == pytest.approx(2, rel=1e-3)


def test_doubling_ratio_with_a_noisy_off_state():
    # off as loud as on: the average does not follow the on-time at all
    low, high = pumpnoise.doubling_ratio([2e-23], [2e-23], 40e-12)
    assert low == pytest.approx(1, rel=1e-9) and high == pytest.approx(1, rel=1e-9)


@pytest.mark.parametrize("on_time", [0.0, -1e-12, 4e-9, 5e-9, float("nan")],
                         ids=["zero", "negative", "whole period", "longer", "nan"])
def test_on_time_outside_the_period_fails(on_time):
    with pytest.raises(spice.SimulationError):
        pumpnoise.duty(on_time)


def test_unequal_spectra_fail():
    with pytest.raises(spice.SimulationError):
        pumpnoise.average_noise([1e-23, 1e-23], [1e-30], 40e-12)


# ideal network

def test_network_at_low_frequency_is_the_capacitive_divider():
    r1, c1, c2, r3, c3 = 10e3, 16e-12, 0.32e-12, 6e3, 0.16e-12
    total = c1 + c2 + c3
    expected = FOUR_KT * (r1 * (c1 / total) ** 2 + r3 * ((c1 + c2) / total) ** 2)
    density = pumpnoise.network_noise([1.0], r1, c1, c2, r3, c3, KELVIN)[0]
    assert density == pytest.approx(expected, rel=1e-6)


def test_network_falls_above_its_poles():
    low, high = pumpnoise.network_noise([1e4, 1e10], 10e3, 16e-12, 0.32e-12, 6e3, 0.16e-12,
                                        KELVIN)
    assert high < low / 1000


def test_ideal_network_of_code_8_at_tt():
    r1, c1, c2, r3, c3 = pumpnoise.ideal_network(spice.corner("tt"), 8)
    assert (r1, r3) == (pytest.approx(10e3), pytest.approx(6e3))
    assert c1 == pytest.approx(13.76e-12) and c2 == pytest.approx(0.2752e-12)
    assert c3 == pytest.approx(0.1376e-12)


@pytest.mark.parametrize("code", [-1, 16])
def test_trim_code_outside_the_bank_fails(code):
    with pytest.raises(spice.SimulationError):
        pumpnoise.trim_ratio(code)


# broken spectra

@pytest.mark.parametrize("rows, header", [
    ([], "frequency onoise_spectrum"),
    (band(), "frequency inoise_spectrum"),
    (band(), "frequency onoise_spectrum extra"),
    (band()[:1], "frequency onoise_spectrum"),
    (band()[:-1], "frequency onoise_spectrum"),
    (band()[1:], "frequency onoise_spectrum"),
    (band(points_per_decade=9), "frequency onoise_spectrum"),
    (band()[:40] + band()[43:], "frequency onoise_spectrum"),
    (band()[:5] + ["1.2e5 1e-12 3"] + band()[6:], "frequency onoise_spectrum"),
    (band()[:5] + ["1.2e5 1.0e-1.2"] + band()[6:], "frequency onoise_spectrum"),
    (band()[:5] + ["1.2e5 nan"] + band()[6:], "frequency onoise_spectrum"),
    (band()[:5] + ["1.2e5 -1e-12"] + band()[6:], "frequency onoise_spectrum"),
    (band()[:5] + ["1.2e5"] + band()[6:], "frequency onoise_spectrum"),
    (list(reversed(band())), "frequency onoise_spectrum"),
], ids=["empty", "wrong vector", "extra column", "one row", "short top", "late start",
        "sparse", "gap", "extra value", "garbled number", "nan", "negative", "cut line",
        "falling"])
def test_broken_spectrum_fails(tmp_path, rows, header):
    with pytest.raises(spice.SimulationError):
        pumpnoise.read_spectrum(spectrum_file(tmp_path, rows, header))


def test_named_columns_are_read_in_order(tmp_path):
    rows = [f"{row} 2e-12 3e-12" for row in band()]
    hertz, densities = pumpnoise.read_spectra(spectrum_file(tmp_path, rows, "frequency a b c"),
                                              ("a", "b", "c"))
    assert len(hertz) == 81
    assert densities["a"][0] == pytest.approx(1e-24)
    assert densities["c"][-1] == pytest.approx(9e-24)
    with pytest.raises(spice.SimulationError):
        pumpnoise.read_spectra(spectrum_file(tmp_path, rows, "frequency a c b"), ("a", "b", "c"))


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        pumpnoise.read_spectrum(str(tmp_path / "absent.txt"))


def test_deck_bands_match_the_reading():
    for name in ("pump", "filter"):
        with open(os.path.join(pumpnoise.DECKS, name + ".sp")) as deck:
            sweeps = re.findall(r"^noise .* dec (\d+) (\S+) (\S+)", deck.read(), re.M)
        assert sweeps and all(sweep == ("20", "10k", "100meg") for sweep in sweeps)


# power-up state and operating point

def state_file(tmp_path, header, rows, name="state.txt"):
    path = tmp_path / name
    path.write_text(" ".join(header) + "\n" + "".join(" ".join(row) + "\n" for row in rows))
    return str(path)


def test_state_is_the_last_row_without_internal_nodes(tmp_path):
    header = ["time", "nbias_on", "n.xbias_on.nncore_a#di", "xpump_on.pctl", "time"]
    path = state_file(tmp_path, header, [["0", "0", "0", "0", "0"],
                                         ["8e-7", "0.3734", "0.1", "0.2479", "8e-7"]])
    assert pumpnoise.read_state(path) == {"time": 8e-7, "nbias_on": 0.3734,
                                          "xpump_on.pctl": 0.2479}


@pytest.mark.parametrize("rows", [[], [["8e-7", "0.37"]], [["8e-7", "0.37", "0.2", "0.1"]],
                                  [["8e-7", "0.3x7", "0.2"]], [["8e-7", "nan", "0.2"]]],
                         ids=["no rows", "short row", "long row", "garbled", "nan"])
def test_broken_state_fails(tmp_path, rows):
    path = state_file(tmp_path, ["time", "nbias_on", "xpump_on.pctl"], rows)
    with pytest.raises(spice.SimulationError):
        pumpnoise.read_state(path)


def test_nodeset_leaves_out_the_held_nodes():
    text = pumpnoise.nodeset({"time": 1e-6, "vdd": 0.7, "out_on": 0.3, "nbias_on": 0.37335})
    assert text == ".nodeset v(nbias_on)=0.373350000\n"


def test_floating_nodes_of_code_10():
    # code 10 turns on slices 1 and 3 only
    assert pumpnoise.floating("xpump_on.source0_2", 10)
    assert pumpnoise.floating("xpump_off.sink4_1", 10)
    assert not pumpnoise.floating("xpump_on.source1_2", 10)
    assert not pumpnoise.floating("xpump_on.sink3_3", 10)
    assert not pumpnoise.floating("xpump_on.source0_foot", 10)
    assert not pumpnoise.floating("xpump_on.pctl", 10)


def test_state_error_skips_floating_nodes_and_finds_the_worst():
    reference = {"vdd": 0.7, "nbias_on": 0.3734, "xpump_on.pctl": 0.2479,
                 "xpump_on.source0_2": 0.38}
    state = {"vdd": 0.7, "nbias_on": 0.3735, "xpump_on.pctl": 0.2479,
             "xpump_on.source0_2": 0.67}
    worst, node = pumpnoise.state_error(reference, state, 10)
    assert node == "nbias_on" and worst == pytest.approx(1e-4, rel=1e-6)


def test_state_error_needs_every_node():
    with pytest.raises(spice.SimulationError):
        pumpnoise.state_error({"nbias_on": 0.37}, {"pbias_on": 0.28}, 10)


# the whole pump run against a stand-in ngspice

STAND_IN = """#!/usr/bin/env python3
import os, shutil, sys
deck = sys.argv[-1]
name = os.path.basename(deck)[:-3]
folder = os.path.dirname(deck)
mode = os.environ.get("NOISE_STAND_IN", "good")
cases = os.environ["NOISE_CASES"]
state = "time nbias_on xpump_on.pctl xpump_on.source0_2\\n8e-7 0.3734 0.2479 {}\\n"
if name == "pump_powerup":
    if mode != "no state":
        open(os.path.join(folder, "powerup.txt"), "w").write(state.format("0.38"))
    moved = "0.5" if mode == "moving" else "1e-9"
    for label in ("pctl_on", "nbias_on", "pctl_off", "nbias_off"):
        print(f"{label}_moved_v = {moved}")
    print("pump_powerup_done = 1")
elif name == "pump":
    shifted = mode == "other state"
    open(os.path.join(folder, "pump_op.txt"), "w").write(
        state.replace("0.3734", "0.3800" if shifted else "0.3734").format("0.67"))
    shutil.copy(os.path.join(cases, "resistor_current.txt"),
                os.path.join(folder, "pump_on_noise.txt"))
    if mode == "garbled":
        open(os.path.join(folder, "pump_off_noise.txt"), "w").write(
            " frequency onoise_spectrum\\n 1e4 1.2.3e-15\\n")
    elif mode == "loud off":
        shutil.copy(os.path.join(cases, "resistor_current.txt"),
                    os.path.join(folder, "pump_off_noise.txt"))
    elif mode != "no spectrum":
        lines = open(os.path.join(cases, "resistor_current.txt")).read().splitlines()
        quiet = [lines[0]] + [f" {line.split()[0]} 1e-15" for line in lines[1:]]
        open(os.path.join(folder, "pump_off_noise.txt"), "w").write("\\n".join(quiet) + "\\n")
    print("pump_noise_done = 1")
elif name == "filter":
    shutil.copy(os.environ["NOISE_FILTER_TABLE"], os.path.join(folder, "filter_noise.txt"))
    print("filter_noise_done = 1")
"""


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    program = bin_folder / "ngspice"
    program.write_text(STAND_IN)
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("NOISE_CASES", CASES)
    for name in [key for key in os.environ if key.startswith("SIGNOFF_")]:
        monkeypatch.delenv(name)
    folder = tmp_path / "run"
    folder.mkdir()
    return str(folder)


def test_pump_run_scales_the_on_state(stand_in):
    result = pumpnoise.pump_noise(stand_in, spice.corner("tt"), 10, 0.3, 40e-12, log=lambda _: None)
    assert len(result["offset_hz"]) == 81
    for density in result["a2_per_hz"]:
        assert density == pytest.approx(0.01 * FOUR_KT / 10e3 + 0.99 * 1e-30, rel=0.01)
    with open(result["csv"]) as table:
        rows = table.read().splitlines()
    assert rows[0] == "offset_hz,a2_per_hz" and len(rows) == 82
    assert float(rows[1].split(",")[1]) == pytest.approx(result["a2_per_hz"][0], rel=1e-5)
    assert result["cpu_s"] >= 0


@pytest.mark.parametrize("mode", ["no state", "moving", "other state", "garbled", "no spectrum",
                                  "loud off"])
def test_broken_pump_run_fails(stand_in, monkeypatch, mode):
    monkeypatch.setenv("NOISE_STAND_IN", mode)
    with pytest.raises(spice.SimulationError):
        pumpnoise.pump_noise(stand_in, spice.corner("tt"), 10, 0.3, 40e-12, log=lambda _: None)


def filter_table(tmp_path, resistor_scale, devices=0.1):
    """A filter table whose R1 holds resistor_scale times the ideal network's noise of
    code 8 at tt, R3 none, and whose total adds devices times that."""
    hertz = [float(row.split()[0]) for row in band()]
    network = pumpnoise.ideal_network(spice.corner("tt"), 8)
    ideal = pumpnoise.network_noise(hertz, *network, KELVIN)
    rows = [f"{frequency:.12e} {math.sqrt(value * resistor_scale * (1 + devices)):.12e} "
            f"{math.sqrt(value * resistor_scale):.12e} 0"
            for frequency, value in zip(hertz, ideal)]
    return spectrum_file(tmp_path, rows, " ".join(("frequency",) + pumpnoise.FILTER_VECTORS),
                         "filter_table.txt")


def test_filter_run_keeps_the_total(stand_in, tmp_path, monkeypatch):
    monkeypatch.setenv("NOISE_FILTER_TABLE", filter_table(tmp_path, 1.0))
    lines = []
    result = pumpnoise.filter_noise(stand_in, spice.corner("tt"), 8, 0.3, log=lines.append)
    hertz = result["offset_hz"]
    ideal = pumpnoise.network_noise(hertz, *pumpnoise.ideal_network(spice.corner("tt"), 8), KELVIN)
    for density, expected in zip(result["v2_per_hz"], ideal):
        assert density == pytest.approx(1.1 * expected, rel=1e-6)
    assert result["analytic_ratio"] == (pytest.approx(1, rel=1e-6), pytest.approx(1, rel=1e-6))
    assert any("9.1%" in line for line in lines)
    with open(result["csv"]) as table:
        assert table.readline().strip() == "offset_hz,v2_per_hz"


@pytest.mark.parametrize("scale", [0.5, 2.0, 1.06])
def test_filter_run_far_from_the_network_fails(stand_in, tmp_path, monkeypatch, scale):
    monkeypatch.setenv("NOISE_FILTER_TABLE", filter_table(tmp_path, scale))
    with pytest.raises(spice.SimulationError):
        pumpnoise.filter_noise(stand_in, spice.corner("tt"), 8, 0.3, log=lambda _: None)


def test_filter_run_with_the_pump_table_fails(stand_in, monkeypatch):
    monkeypatch.setenv("NOISE_FILTER_TABLE", os.path.join(CASES, "resistor_voltage.txt"))
    with pytest.raises(spice.SimulationError):
        pumpnoise.filter_noise(stand_in, spice.corner("tt"), 8, 0.3, log=lambda _: None)


@pytest.mark.parametrize("code, vctrl", [(0, 0.3), (32, 0.3), (10, 0.0), (10, 0.8)])
def test_pump_settings_outside_range_fail(stand_in, code, vctrl):
    with pytest.raises(spice.SimulationError):
        pumpnoise.pump_noise(stand_in, spice.corner("tt"), code, vctrl, 40e-12, log=lambda _: None)


def test_missing_deck_fails_as_a_simulation(stand_in, tmp_path, monkeypatch):
    monkeypatch.setattr(pumpnoise, "DECKS", str(tmp_path / "no_decks"))
    with pytest.raises(spice.SimulationError):
        pumpnoise.pump_noise(stand_in, spice.corner("tt"), 10, 0.3, 40e-12, log=lambda _: None)
