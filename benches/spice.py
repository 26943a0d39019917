"""Running ngspice for the benches, inside signoff or on a designer's desk."""
# Inside `signoff run` and `signoff sim` the corner comes from SIGNOFF_* and the
# header and cells from SIGNOFF_HEADER and SIGNOFF_NETLIST. Outside signoff we
# build the same header from the locked corner table, so that a designer can
# run one bench at one corner with `python3 benches/X.py --corner ss`.

import os
import re
import resource
import subprocess
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
OSDI = os.path.join(PDK_ROOT, "asap7/models/osdi/bsimcmg.osdi")
KIT_CELLS = os.path.join(ROOT, "build/kit/cells.sp")
PARENTS = ["analog/divider.sp", "analog/pll_core.sp"]

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|nan|inf)\b")


class SimulationError(RuntimeError):
    pass


def children_cpu():
    """CPU seconds of every child process waited for so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def _config():
    with open(os.path.join(ROOT, "signoff/fracn.limits.toml"), "rb") as limits:
        corners = {c["name"]: c for c in tomllib.load(limits)["corner"]}
    with open(os.path.join(ROOT, "signoff/fracn.toml"), "rb") as config:
        cells = tomllib.load(config)["library"]["cells"]
    return corners, cells


def corner(name=None):
    """The corner as a dict: name, process, vdd, temp and its params."""
    if name is None and "SIGNOFF_CORNER" in os.environ:
        env = os.environ
        params = {key[len("SIGNOFF_"):].lower(): float(value)
                  for key, value in env.items()
                  if key in ("SIGNOFF_RES_SCALE", "SIGNOFF_CAP_SCALE",
                             "SIGNOFF_CWIRE", "SIGNOFF_SIGMA_VT")}
        return {"name": env["SIGNOFF_CORNER"], "process": env["SIGNOFF_PROCESS"],
                "vdd": float(env["SIGNOFF_VDD"]), "temp": float(env["SIGNOFF_TEMP"]),
                "params": params}
    corners, _ = _config()
    return corners[name or "tt"]


def workdir(bench, name=None):
    """Run folder: SIGNOFF_DIR inside signoff, build/bench/BENCH/CORNER outside."""
    if "SIGNOFF_DIR" in os.environ:
        path = os.environ["SIGNOFF_DIR"]
    else:
        path = os.path.join(ROOT, "build/bench", bench, corner(name)["name"])
    os.makedirs(path, exist_ok=True)
    return path


def _local_header(folder, spec, overrides):
    models = os.path.join(PDK_ROOT, "asap7/models/ngspice",
                          f"7nm_{spec['process'].upper()}.pm")
    lines = [f"* {spec['name']}", f".include {models}", f".temp {spec['temp']}",
             f".param vdd={spec['vdd']}"]
    params = dict(spec["params"])
    params.update(overrides)
    lines += [f".param {key}={value}" for key, value in params.items()]
    path = os.path.join(folder, "header.local.spice")
    with open(path, "w") as out:
        out.write("\n".join(lines) + "\n")
    return path


def _local_netlist(folder):
    _, cells = _config()
    path = os.path.join(folder, "cells.local.spice")
    with open(path, "w") as out:
        for cell in cells:
            source = os.path.join(ROOT, "analog", cell + ".sp")
            # A deck that uses a missing cell fails in ngspice as an unknown subcircuit.
            if os.path.exists(source):
                with open(source) as text:
                    out.write(text.read() + "\n")
    return path


def _seeded_header(folder, header, seed):
    # The sign-off header fixes `.option seed`, and ngspice keeps the first
    # seed it reads, so a mismatch sample gets a copy with its own seed.
    with open(header) as text:
        lines = [line for line in text.read().splitlines()
                 if not re.match(r"\s*\.options?\s+seed\s*=", line, re.I)]
    if len(lines) < 2:
        raise SimulationError(f"{header}: header is empty")
    lines.append(f".option seed={int(seed)}")
    path = os.path.join(folder, f"header.seed{int(seed)}.spice")
    with open(path, "w") as out:
        out.write("\n".join(lines) + "\n")
    return path


def preamble(folder, corner_name=None, overrides=None, parents=True, seed=None):
    """Lines that a deck starts with: models, corner, cells, kit cells and mismatch.

    Mismatch is off unless a seed is given, which turns it on with that seed."""
    overrides = overrides or {}
    if "SIGNOFF_HEADER" in os.environ and not overrides:
        header = os.environ["SIGNOFF_HEADER"]
    else:
        header = _local_header(folder, corner(corner_name), overrides)
    if seed is not None:
        header = _seeded_header(folder, header, seed)
    netlist = os.environ.get("SIGNOFF_NETLIST") or _local_netlist(folder)
    if not os.path.exists(KIT_CELLS):
        raise SimulationError(f"{KIT_CELLS} is missing: run `make kit` first")
    # The OSDI cards have no voltage limiting, so the bias block's operating
    # point fails at ff without a shunt; 1 TOhm on every node adds under 1 pA.
    lines = [f".include {header}", f".include {netlist}", f".include {KIT_CELLS}",
             f".param mismatch={0 if seed is None else 1}", ".option rshunt=1e12"]
    if parents:
        lines += [f".include {os.path.join(ROOT, p)}" for p in PARENTS
                  if os.path.exists(os.path.join(ROOT, p))]
    return "\n".join(lines) + "\n"


def _write_spiceinit(folder):
    """The folder's .spiceinit: one thread, and the kit's OSDI models.

    Runs launched side by side share a folder, and ngspice reads this file as it
    starts. Rewritten in place, it was empty for a moment while a run started,
    which then had no models for its transistors. So the file is left alone when
    it already holds this text, and otherwise replaced whole."""
    text = f"set num_threads=1\nosdi {OSDI}\n"
    path = os.path.join(folder, ".spiceinit")
    try:
        with open(path) as init:
            if init.read() == text:
                return
    except FileNotFoundError:
        pass
    partial = f"{path}.{os.getpid()}"
    with open(partial, "w") as init:
        init.write(text)
    os.replace(partial, path)


def _write_run(folder, name, deck):
    folder = os.path.abspath(folder)
    _write_spiceinit(folder)
    deck_path = os.path.join(folder, name + ".sp")
    with open(deck_path, "w") as out:
        out.write(deck)
    return folder, deck_path, os.path.join(folder, name + ".log")


def _checked(log_path, returncode, expect):
    with open(log_path) as log:
        text = log.read()
    # gmin and source stepping report their own failures before a fallback
    # that may still succeed; a final failure shows up as an abort.
    lines = text.splitlines()
    problems = []
    for number, line in enumerate(lines):
        if (re.search(r"^\s*error|fatal|aborted|timestep too small"
                      r"|failed|no such vector|not found", line, re.I)
                and not re.search(r"stepping failed", line, re.I)):
            # a card that ngspice refuses is named on the next line, and
            # the reason on the one after
            if re.match(r"error on line \d+", line, re.I):
                line = " ".join([line.rstrip(":")]
                                + [rest.strip()[:160] for rest in lines[number + 1:number + 3]])
            problems.append(line)
    if returncode != 0 or problems:
        raise SimulationError(f"{log_path}: exit {returncode}; "
                              + "; ".join(problems[:5]))
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    missing = [key for key in expect if key.lower() not in figures]
    if missing:
        raise SimulationError(f"{log_path}: no value for {', '.join(missing)}")
    return figures, text


def run(folder, name, deck, expect=(), timeout=3600):
    """Run one deck with ngspice in batch mode; return the printed figures.

    A run fails when ngspice exits non-zero, reports an error, stops early,
    or leaves out any figure named in `expect`."""
    folder, deck_path, log_path = _write_run(folder, name, deck)
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT, timeout=timeout)
    return _checked(log_path, result.returncode, expect)


class Launched:
    """An ngspice run started by launch; returncode and seconds are set once it ends."""

    def __init__(self, name, process, log_path):
        self.name = name
        self.process = process
        self.log_path = log_path
        self.seconds = None


def launch(folder, name, deck):
    """Start one deck with ngspice in batch mode and return without waiting."""
    folder, deck_path, log_path = _write_run(folder, name, deck)
    with open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", deck_path], cwd=folder,
                                   stdout=log, stderr=subprocess.STDOUT)
    return Launched(name, process, log_path)


def _reap(launched, options):
    pid, status, usage = os.wait4(launched.process.pid, options)
    if pid == 0:
        return False
    launched.process.returncode = os.waitstatus_to_exitcode(status)
    launched.seconds = usage.ru_utime + usage.ru_stime
    return True


def ended(launched):
    """True once a launched run has ended; does not wait."""
    return launched.seconds is not None or _reap(launched, os.WNOHANG)


def collect(launched, expect=()):
    """Wait for a launched run and return its figures and log, checked as in run.

    launched.seconds then holds the CPU of that ngspice process alone (its own
    rusage), so runs made side by side are counted apart."""
    if launched.seconds is None:
        _reap(launched, 0)
    return _checked(launched.log_path, launched.process.returncode, expect)


def cancel(launched):
    """Stop a launched run whose result is no longer wanted."""
    if launched.seconds is None:
        launched.process.kill()
        _reap(launched, 0)


def run_counted(folder, name, deck, expect=()):
    """Run one deck and wait for it, checked as in run; its figures, log text and
    the CPU seconds of that ngspice process alone."""
    launched = launch(folder, name, deck)
    try:
        figures, text = collect(launched, expect)
    finally:
        cancel(launched)
    return figures, text, launched.seconds
