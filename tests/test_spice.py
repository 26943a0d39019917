import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import spice  # noqa: E402
import fakespice  # noqa: E402


def write(path, text):
    path.write_text(text)
    return str(path)


def test_seeded_header_replaces_the_fixed_seed(tmp_path):
    header = write(tmp_path / "header.spice",
                   "* tt\n.include models.pm\n.option seed=1 \n.temp 25\n.param vdd=0.7\n")
    seeded = spice._seeded_header(str(tmp_path), header, 7)
    lines = open(seeded).read().splitlines()
    assert [line for line in lines if "seed" in line] == [".option seed=7"]
    assert ".temp 25" in lines and ".param vdd=0.7" in lines


def test_seeded_headers_differ_by_seed(tmp_path):
    header = write(tmp_path / "header.spice", "* tt\n.options seed=1\n.temp 25\n")
    first = open(spice._seeded_header(str(tmp_path), header, 3)).read()
    second = open(spice._seeded_header(str(tmp_path), header, 4)).read()
    assert first != second


def test_seeded_header_rejects_an_empty_header(tmp_path):
    header = write(tmp_path / "header.spice", "")
    with pytest.raises(spice.SimulationError):
        spice._seeded_header(str(tmp_path), header, 1)


def test_figure_lines():
    assert spice.FIGURE.match("fmin_ghz = 3.52e0").groups() == ("fmin_ghz", "3.52e0")
    assert spice.FIGURE.match("  lock_drift_ps = -0.25").group(2) == "-0.25"
    assert spice.FIGURE.match("fmin_ghz = abc") is None
    assert spice.FIGURE.match("no figure here") is None


# launched runs, with a stand-in ngspice on the PATH

@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    return str(fakespice.install(tmp_path, monkeypatch))


def test_collected_runs_count_their_own_cpu(fake_ngspice):
    burner = spice.launch(fake_ngspice, "burner", "* burn\n")
    idle = spice.launch(fake_ngspice, "idle", "* idle\n")
    figures, text = spice.collect(burner, expect=["run_done"])
    assert figures == {"run_done": 1.0} and "run_done" in text
    spice.collect(idle, expect=["run_done"])
    assert burner.seconds > 0.1
    assert idle.seconds < 0.5 * burner.seconds


def test_collected_run_that_stops_fails(fake_ngspice):
    stopped = spice.launch(fake_ngspice, "stopped", "* stop\n")
    with pytest.raises(spice.SimulationError, match="Timestep too small"):
        spice.collect(stopped, expect=["run_done"])
    assert stopped.process.returncode == 1 and stopped.seconds is not None


def test_collected_run_without_its_figure_fails(fake_ngspice):
    launched = spice.launch(fake_ngspice, "quiet", "* quiet\n")
    with pytest.raises(spice.SimulationError, match="no value for other_done"):
        spice.collect(launched, expect=["other_done"])


def test_counted_run_gives_its_figures_and_cpu(fake_ngspice):
    figures, text, seconds = spice.run_counted(fake_ngspice, "burner", "* burn\n", expect=["run_done"])
    assert figures == {"run_done": 1.0} and "run_done" in text and seconds > 0.1


def test_counted_run_that_stops_fails(fake_ngspice):
    with pytest.raises(spice.SimulationError, match="Timestep too small"):
        spice.run_counted(fake_ngspice, "stopped", "* stop\n", expect=["run_done"])


def test_cancelled_run_ends_at_once(fake_ngspice):
    launched = spice.launch(fake_ngspice, "long", "* sleep\n")
    assert not spice.ended(launched)
    spice.cancel(launched)
    assert spice.ended(launched) and launched.process.returncode != 0
