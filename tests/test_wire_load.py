"""Known margins, corners and broken inputs for tools/wire_load.py."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools"))
import wire_load  # noqa: E402
from wire_load import WireLoadError  # noqa: E402

CORNERS = ["tt", "ss", "ff"]
LOCK = {"name": "lock", "figure": "loop.lock_drift_ps", "max": 2, "unit": "ps", "corners": CORNERS}
START = {"name": "lock_start", "figure": "loop.start_error_ps", "min": 100, "unit": "ps", "corners": CORNERS}
BANDWIDTH = {"name": "bandwidth", "figure": "model.bandwidth_mhz", "min": 4, "max": 12, "unit": "MHz",
             "corners": CORNERS}
DUTY = {"name": "duty", "figure": "buffer.duty_error_pct", "max": 5, "unit": "%", "corners": ["ss"]}
FAILURES = {"name": "logic_bench", "figure": "logic.failures", "max": 0, "corners": ["tt"]}
BENCHES = {"loop": {"name": "loop", "minutes": 110}, "model": {"name": "model", "minutes": 40},
           "buffer": {"name": "buffer", "minutes": 10},
           "logic": {"name": "logic", "minutes": 5, "no_corners": "no corner bears on it"}}
ROWS = [LOCK, START, BANDWIDTH, DUTY, FAILURES]
LOAD = "cwire=3e-16"
HEADER = "row,where,value,unit,netlist\n"


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as out:
        out.write(text)
    return str(path)


def baseline_file(tmp_path, lines):
    return write(tmp_path / "base" / "spec" / "values.csv", HEADER + "".join(line + "\n" for line in lines))


BASE = ["lock,tt,0.337,ps,schematic", "lock,ss,0.358,ps,schematic",
        "lock_start,tt,127.02,ps,schematic", "lock_start,ss,127.58,ps,schematic",
        "bandwidth,tt,10.33,MHz,schematic", "bandwidth,tt,8.277,MHz,schematic",
        "bandwidth,ss,10.578,MHz,schematic", "bandwidth,ss,6.825,MHz,schematic",
        "bandwidth,ff,9.423,MHz,schematic", "duty,ss,1.635,%,schematic",
        "logic_bench,tt,0.0,,configured"]


def doubled_run(runs, bench, corner, records, code=0, said=(), command_log=None):
    folder = os.path.join(runs, bench, corner)
    write(os.path.join(folder, "spec", "values.csv"),
          HEADER + "".join(f"{row},{corner} {LOAD},{value},,schematic\n" for row, value in records))
    write(folder + ".log", "".join(line + "\n" for line in said) + "Not a sign-off.\n")
    write(folder + ".exit", f"{code}\n")
    if command_log is not None:
        write(os.path.join(folder, "spec", bench, f"{corner}_cwire_3e-16", "command.log"), command_log)


# margins

def test_margin_of_a_max_row():
    change, share = wire_load.margin_change(LOCK, 0.5, 0.8)
    assert wire_load.margin(LOCK, 0.5) == pytest.approx(1.5)
    assert change == pytest.approx(-0.3)
    assert share == pytest.approx(-20.0)


def test_margin_of_a_min_row():
    change, share = wire_load.margin_change(START, 127.0, 120.0)
    assert wire_load.margin(START, 127.0) == pytest.approx(27.0)
    assert change == pytest.approx(-7.0)
    assert share == pytest.approx(-100 * 7 / 27)


def test_margin_gained_is_positive():
    change, share = wire_load.margin_change(LOCK, 0.8, 0.5)
    assert change == pytest.approx(0.3)
    assert share == pytest.approx(25.0)


def test_margin_of_a_row_with_two_limits_takes_the_nearer():
    assert wire_load.margin(BANDWIDTH, 10.5) == pytest.approx(1.5)
    assert wire_load.margin(BANDWIDTH, 5.0) == pytest.approx(1.0)
    assert wire_load.worst(BANDWIDTH, [10.5, 5.0, 8.0]) == 5.0


def test_no_share_of_a_zero_margin():
    assert wire_load.margin_change(FAILURES, 0.0, 0.0) == (0.0, None)
    assert wire_load.margin(FAILURES, 1.0) == -1.0


# least-margin corner

@pytest.mark.parametrize("row, low, high, expected", [
    (LOCK, 1.0, 1.2, "ss"), (LOCK, 1.2, 1.0, "tt"),
    (START, 130.0, 120.0, "ss"), (START, 120.0, 130.0, "tt"),
])
def test_least_margin_corner_in_both_orders(row, low, high, expected):
    assert wire_load.least_margin_corner(row, {"tt": [low], "ss": [high]}) == expected


def test_least_margin_corner_takes_the_worst_value_of_each_corner():
    figures = {"tt": [10.33, 8.277], "ss": [10.578, 6.825], "ff": [9.423]}
    assert wire_load.least_margin_corner(BANDWIDTH, figures) == "ss"
    assert wire_load.least_margin_corner(BANDWIDTH, {"tt": [11.9], "ss": [6.825]}) == "tt"


def test_least_margin_corner_on_a_tie_is_tt_and_none_without_figures():
    assert wire_load.least_margin_corner(FAILURES | {"corners": CORNERS}, {"ss": [0.0], "tt": [0.0]}) == "tt"
    assert wire_load.least_margin_corner(LOCK, {}) is None


# plan

def test_plan_runs_long_benches_first_and_stopped_corners_last(tmp_path):
    path = baseline_file(tmp_path, BASE)
    write(tmp_path / "base" / "spec" / "loop" / "ff" / "command.log",
          "# power-up\nloop: settling.log: exit 1; doAnalyses: TRAN: Timestep too small\n")
    baseline = wire_load.Baseline([path], ROWS)
    assert wire_load.plan(BENCHES, ROWS, baseline) == [
        ("loop", "tt"), ("loop", "ss"), ("model", "tt"), ("model", "ss"), ("buffer", "ss"), ("loop", "ff")]


def test_baseline_reads_a_row_that_signoff_left_out_from_the_bench_log(tmp_path):
    path = baseline_file(tmp_path, [line for line in BASE if not line.startswith("lock,")])
    write(tmp_path / "base" / "spec" / "loop" / "ss" / "command.log",
          "# settling run\nlock_drift_ps = 0.358\ncpu_s = 2628.3\n")
    baseline = wire_load.Baseline([path], ROWS)
    assert baseline.at(LOCK, "ss") == ("values", [0.358])
    assert ("lock", "ss") in baseline.from_log
    assert baseline.at(LOCK, "tt") is None


# broken inputs

@pytest.mark.parametrize("text", [
    HEADER + "lock,tt,abc,ps,schematic\n",
    HEADER + "lock,tt,nan,ps,schematic\n",
    "name,value\nlock,0.3\n",
    HEADER + "lock,,0.3,ps,schematic\n",
])
def test_garbled_values_fail(tmp_path, text):
    with pytest.raises(WireLoadError):
        wire_load.read_values(write(tmp_path / "values.csv", text))


def test_values_at_another_load_fail(tmp_path):
    path = write(tmp_path / "values.csv", HEADER + "lock,tt cwire=3e-16,0.3,ps,schematic\n")
    with pytest.raises(WireLoadError):
        wire_load.read_values(path)
    with pytest.raises(WireLoadError):
        wire_load.read_values(path, "cwire=6e-16")
    assert wire_load.read_values(path, LOAD) == {("lock", "tt"): [0.3]}


def test_missing_figure_of_a_run_fails(tmp_path):
    runs = str(tmp_path / "doubled")
    doubled_run(runs, "loop", "tt", [("lock_start", 120.0)])
    with pytest.raises(WireLoadError):
        wire_load.doubled_result(runs, LOAD, LOCK, "tt", set())


def test_missing_run_fails_unless_partial(tmp_path):
    runs = str(tmp_path / "doubled")
    with pytest.raises(WireLoadError):
        wire_load.doubled_result(runs, LOAD, LOCK, "tt", set())
    assert wire_load.doubled_result(runs, LOAD, LOCK, "tt", set(), partial=True)[0] == "not run"


def test_missing_baseline_figure_fails(tmp_path):
    path = baseline_file(tmp_path, [line for line in BASE if not line.startswith("duty,")])
    runs = str(tmp_path / "doubled")
    doubled_run(runs, "buffer", "ss", [("duty", 1.7)])
    baseline = wire_load.Baseline([path], ROWS)
    with pytest.raises(WireLoadError):
        wire_load.row_lines(DUTY, BENCHES, baseline, runs, LOAD, set(), False)


# table lines

def test_table_line_of_a_known_change(tmp_path):
    path = baseline_file(tmp_path, BASE)
    runs = str(tmp_path / "doubled")
    doubled_run(runs, "buffer", "ss", [("duty", 2.135)])
    baseline = wire_load.Baseline([path], ROWS)
    assert wire_load.row_lines(DUTY, BENCHES, baseline, runs, LOAD, set(), False) == [
        "| `duty` | ss | at most 5 % | 1.635 % | 2.135 % | \u22120.5 % | \u221214.9% |"]


def test_a_run_that_stops_is_a_failing_row(tmp_path):
    path = baseline_file(tmp_path, BASE)
    runs = str(tmp_path / "doubled")
    doubled_run(runs, "loop", "tt", [], code=1,
                said=["row lock, not measured: 1 of 1 runs gave no value: at tt cwire=3e-16, the command "
                      "of bench loop exited with 1: # fit; see build/x/command.log"],
                command_log="# fit\nloop: /tmp/run/settling.log: exit 1; Timestep too small\n")
    doubled_run(runs, "loop", "ss", [("lock", 0.4)])
    baseline = wire_load.Baseline([path], ROWS)
    lines = wire_load.row_lines(LOCK, BENCHES, baseline, runs, LOAD, set(), False)
    assert lines[0] == ("| `lock` | tt | at most 2 ps | 0.337 ps | fails at 0.3 fF: loop: settling.log: "
                        "exit 1; Timestep too small |  |  |")
    assert lines[1].startswith("| `lock` | ss (least margin) | at most 2 ps | 0.358 ps | 0.4 ps | \u22120.042 ps |")


def test_a_row_outside_its_limit_is_marked(tmp_path):
    path = baseline_file(tmp_path, BASE)
    runs = str(tmp_path / "doubled")
    doubled_run(runs, "buffer", "ss", [("duty", 5.5)])
    baseline = wire_load.Baseline([path], ROWS)
    line, = wire_load.row_lines(DUTY, BENCHES, baseline, runs, LOAD, set(), False)
    assert "5.5 % (outside the limit)" in line


def test_logic_rows_are_listed_without_a_run(tmp_path):
    baseline = wire_load.Baseline([baseline_file(tmp_path, BASE)], ROWS)
    line, = wire_load.row_lines(FAILURES, BENCHES, baseline, str(tmp_path / "doubled"), LOAD, set(), False)
    assert "no wire load in this bench" in line and "| 0 |" in line


def test_cpu_of_a_run_from_its_bench_log(tmp_path):
    runs = str(tmp_path / "doubled")
    doubled_run(runs, "model", "tt", [("bandwidth", 10.0)], command_log="cpu_blocks_s = 647.6\ncpu_total_s = 691.6\n")
    doubled_run(runs, "vco", "tt", [], command_log="# cpu_s = 169.2\n")
    doubled_run(runs, "loop", "tt", [], command_log="# cpu_settling_s = 1181.8\nloop: no edges to pair\n")
    assert wire_load.cpu_seconds(runs, "model", "tt") == pytest.approx(691.6)
    assert wire_load.cpu_seconds(runs, "vco", "tt") == pytest.approx(169.2)
    assert wire_load.cpu_seconds(runs, "loop", "tt") is None
