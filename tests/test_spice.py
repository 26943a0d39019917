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


# the folder's .spiceinit, which runs side by side in one folder share

def test_spiceinit_is_left_alone_when_it_holds_the_text(tmp_path):
    spice._write_run(str(tmp_path), "first", "* first\n")
    path = tmp_path / ".spiceinit"
    os.utime(path, ns=(10**18, 10**18))
    before = os.stat(path)
    spice._write_run(str(tmp_path), "second", "* second\n")
    after = os.stat(path)
    assert (after.st_ino, after.st_mtime_ns) == (before.st_ino, before.st_mtime_ns)
    assert path.read_text() == f"set num_threads=1\nosdi {spice.OSDI}\n"


def test_stale_spiceinit_is_replaced_whole(tmp_path):
    path = tmp_path / ".spiceinit"
    path.write_text("set num_threads=4\n")
    stale = os.stat(path).st_ino
    spice._write_run(str(tmp_path), "run", "* run\n")
    assert path.read_text() == f"set num_threads=1\nosdi {spice.OSDI}\n"
    # a new file put in place, not the old one truncated and written again
    assert os.stat(path).st_ino != stale
    assert sorted(p.name for p in tmp_path.iterdir()) == [".spiceinit", "run.sp"]


def test_refused_card_is_named_with_its_reason(tmp_path):
    # the log of a run that started with no models for its transistors
    log = write(tmp_path / "run.log",
                "Circuit: * loop settling run\n\n"
                "Error on line 92 or its substitute:\n"
                "  n.xref_inverter.n0 xref_inverter.n_m0_d xref_inverter.n_m0_g 0 0 nmos_rvt l=2e-08 nfin=3\n"
                "Unable to find definition of model nmos_rvt\n"
                "    Simulation interrupted due to error!\n\n"
                "Error: incomplete or empty netlist\n")
    with pytest.raises(spice.SimulationError) as problem:
        spice._checked(log, 1, ["settling_done"])
    text = str(problem.value)
    assert "Error on line 92 or its substitute n.xref_inverter.n0" in text
    assert "Unable to find definition of model nmos_rvt" in text
    assert "incomplete or empty netlist" in text
