import os
import shutil
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import noise  # noqa: E402
import plot_phase_noise  # noqa: E402
import spice  # noqa: E402

STANDIN = os.path.join(spice.ROOT, "tests/cases/noise")


def run(k, figures):
    return {"k": k, "figures": figures, "lines": [], "cpu_s": 0.0}


def test_figures_are_read_once_each():
    figures = noise.model_figures(["# band = 3", "band = 5", "jitter_ps = 11.25", "spur_dbc = -14.70"])
    assert figures == {"band": 5.0, "jitter_ps": 11.25, "spur_dbc": -14.7}


def test_a_figure_printed_twice_fails():
    with pytest.raises(spice.SimulationError, match="twice"):
        noise.model_figures(["jitter_ps = 1", "jitter_ps = 2"])


def test_a_missing_figure_fails():
    with pytest.raises(spice.SimulationError, match="pump_on_time_ps"):
        noise.require({"band": 5}, ("band", "pump_on_time_ps"), "18:400")


@pytest.mark.parametrize("first, second", [(-14.7, -30.2), (-30.2, -14.7)])
def test_worst_spur_in_either_order(first, second):
    runs = [run(400, {"spur_dbc": first, "spur_mhz": 12.5}), run(0, {}),
            run(-400, {"spur_dbc": second, "spur_mhz": 31.25})]
    dbc, mhz, k = noise.worst_spur(runs)
    assert dbc == -14.7 and k == (400 if first == -14.7 else -400)


def test_a_sweep_without_lines_fails():
    with pytest.raises(spice.SimulationError, match="no line"):
        noise.worst_spur([run(0, {}), run(1, {})])


@pytest.mark.parametrize("values", [(11.4, 11.8), (11.8, 11.4)])
def test_worst_jitter_in_either_order(values):
    runs = [run(400, {"jitter_ps": values[0]}), run(-400, {"jitter_ps": values[1]})]
    assert noise.worst_jitter(runs)["figures"]["jitter_ps"] == 11.8


def test_full_sweep_holds_the_stated_fractions():
    ks = noise.full_sweep()
    for k in (0, 200, -200, 400, -400, 1, -1, 199, -199, 201, -201, 399, -399):
        assert k in ks
    assert all(abs(k) <= 400 for k in ks) and len(ks) == len(set(ks))


def test_standin_tables_are_complete():
    tables = noise.source_tables(STANDIN)
    assert sorted(tables) == ["oscillator", "pump", "resistors"]


def test_a_missing_source_table_fails(tmp_path):
    for name in ("osc_noise.csv", "pump_noise.csv"):
        shutil.copy(os.path.join(STANDIN, name), tmp_path / name)
    with pytest.raises(spice.SimulationError, match="filter_noise.csv is missing"):
        noise.source_tables(str(tmp_path))


def test_the_bench_fails_without_a_source_table(tmp_path):
    tables = tmp_path / "tables"
    tables.mkdir()
    shutil.copy(os.path.join(STANDIN, "osc_noise.csv"), tables / "osc_noise.csv")
    result = subprocess.run([sys.executable, os.path.join(spice.ROOT, "benches/noise.py"), "--corner", "tt",
                             "--tables", str(tables), "--folder", str(tmp_path / "run")],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "pump_noise.csv is missing" in result.stderr
    assert "jitter_ps =" not in result.stdout


def test_missing_noise_decks_fail(monkeypatch):
    monkeypatch.setitem(sys.modules, "oscnoise", None)
    quiet = {400: run(400, {"band": 5, "icp": 11, "ctrim": 6, "vctrl_v": 0.32, "pump_on_time_ps": 60})}
    with pytest.raises(spice.SimulationError, match="noise decks are missing"):
        noise.deck_sources("unused", spice.corner("tt"), quiet, print)


def test_the_model_fails_on_a_missing_source_file(tmp_path):
    if not os.access(noise.MODEL, os.X_OK):
        pytest.fail(f"{noise.MODEL} is not built (make model)")
    result = subprocess.run([noise.MODEL, "noise", noise.PARAMS, "--channel", "18:400",
                             "--oscillator", os.path.join(STANDIN, "osc_noise.csv"),
                             "--pump", str(tmp_path / "absent.csv"),
                             "--resistors", os.path.join(STANDIN, "filter_noise.csv")],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "absent.csv" in result.stderr and "cannot open" in result.stderr


def test_the_model_refuses_part_of_the_sources():
    if not os.access(noise.MODEL, os.X_OK):
        pytest.fail(f"{noise.MODEL} is not built (make model)")
    result = subprocess.run([noise.MODEL, "noise", noise.PARAMS, "--channel", "18:400",
                             "--pump", os.path.join(STANDIN, "pump_noise.csv")],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0 and "go together" in result.stderr


def test_plot_refuses_a_garbled_csv(tmp_path):
    path = tmp_path / "bad.csv"
    path.write_text("offset_hz,oscillator,pump,resistors,reference,modulator,total\n1e4,-90,-100,x,-120,-200,-90\n")
    with pytest.raises(ValueError, match="not a number"):
        plot_phase_noise.read_columns(str(path))


def test_plot_refuses_a_missing_column(tmp_path):
    path = tmp_path / "short.csv"
    path.write_text("offset_hz,modulator\n1e4,-90\n")
    with pytest.raises(ValueError, match="no column"):
        plot_phase_noise.read_columns(str(path))
