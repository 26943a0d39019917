"""A stand-in ngspice for tests of the run launcher."""
import os

# The deck's comment words choose what it does: burn CPU, sleep, stop as ngspice
# does on a timestep too small, end on a signal the first time, or print the run counts kept
# beside the deck.
SCRIPT = """#!/usr/bin/env python3
import os, signal, sys, time
deck = open(sys.argv[-1]).read()
if "killed" in deck and not os.path.exists(sys.argv[-1] + ".killed"):
    open(sys.argv[-1] + ".killed", "w").close()
    os.kill(os.getpid(), signal.SIGKILL)
if "burn" in deck:
    total = 0
    for count in range(3_000_000):
        total += count * count
if "sleep" in deck:
    time.sleep(30)
if "stop" in deck:
    print("doAnalyses: TRAN:  Timestep too small; time = 1e-09")
    sys.exit(1)
print(open(sys.argv[-1].replace(".sp", ".counts")).read() if "counts" in deck else "")
print("run_done = 1")
"""


def install(tmp_path, monkeypatch, script=SCRIPT):
    """Puts the stand-in (or another script) first on the PATH and returns an empty run folder."""
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    program = bin_folder / "ngspice"
    program.write_text(script)
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    folder = tmp_path / "run"
    folder.mkdir()
    return folder
