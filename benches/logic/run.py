#!/usr/bin/env python3
"""Logic bench: the self-checking loop bench, the Icarus reset test and the modulator spectrum, all built by make."""

import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "build/logicbench/logic_bench"
INPUTS = ROOT / "tests/cases/logic/bench.txt"
RESET_TEST = ROOT / "build/logic/pll_logic_reset_tb.vvp"
STREAM = ROOT / "build/logicbench/modulator_stream"
SPECTRUM = ROOT / "build/logicbench/spectrum"
FOLDER = ROOT / "build/bench/logic"

# The loop's channel, which repeats every 4000 divider cycles, longer than the tool's segment
SPECTRUM_SET = "tt"
SPECTRUM_CHANNEL = "18:77:1000"
SPECTRUM_SAMPLES = 1 << 17


class BenchError(Exception):
    pass


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(command):
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{command[0]}: {error.strerror}") from error
    sys.stdout.write(done.stdout)
    sys.stderr.write(done.stderr)
    if done.returncode != 0:
        raise BenchError(f"{' '.join(map(str, command))} exited with {done.returncode}")
    return done.stdout


# Exactly one "name = value" line
def figure(text, name, source, kind=int):
    values = []
    for line in text.splitlines():
        key, sep, value = line.partition("=")
        if sep and key.strip() == name:
            try:
                values.append(kind(value.strip()))
            except ValueError:
                raise BenchError(f"{source}: unreadable line '{line}'") from None
    if len(values) != 1:
        raise BenchError(f"{source}: {len(values)} lines of '{name} = N', expected one")
    return values[0]


def main():
    for path in (BENCH, INPUTS, RESET_TEST, STREAM, SPECTRUM):
        if not path.is_file():
            raise BenchError(f"{path.relative_to(ROOT)} is missing (make logicbench builds it)")

    start = children_cpu()
    bench_log = run([BENCH, INPUTS.relative_to(ROOT)])
    cases = figure(bench_log, "cases", "logic_bench")
    failures = figure(bench_log, "failures", "logic_bench")
    listed = sum(1 for line in bench_log.splitlines() if line.startswith("# case "))
    if listed != cases or cases == 0:
        raise BenchError(f"logic_bench: {listed} case lines for cases = {cases}")
    if failures != sum(1 for line in bench_log.splitlines() if line.startswith("# case ") and ": MISS" in line):
        raise BenchError("logic_bench: failures does not match the MISS lines")
    bench_cpu = children_cpu() - start

    # The testbench prints other lines, so only the figure is passed on
    try:
        reset = subprocess.run(["vvp", "-n", RESET_TEST], cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"vvp: {error.strerror}") from error
    if reset.returncode != 0:
        sys.stdout.write(reset.stdout)
        sys.stderr.write(reset.stderr)
        raise BenchError(f"the reset test exited with {reset.returncode}")
    unknowns = figure(reset.stdout, "reset_unknowns", "reset test")
    print(f"# reset test: pll_logic_reset_tb in Icarus, {RESET_TEST.relative_to(ROOT)}")
    print(f"reset_unknowns = {unknowns}")

    reset_cpu = children_cpu() - start - bench_cpu

    # Modulator spectrum on the Verilated logic's own quantizer samples
    FOLDER.mkdir(parents=True, exist_ok=True)
    stream = FOLDER / f"stream_{SPECTRUM_CHANNEL.replace(':', '_')}.txt"
    stream.unlink(missing_ok=True)
    before = children_cpu()
    run([STREAM, INPUTS.relative_to(ROOT), SPECTRUM_SET, SPECTRUM_CHANNEL, str(SPECTRUM_SAMPLES),
         stream.relative_to(ROOT)])
    stream_cpu = children_cpu() - before
    spectrum_log = run([SPECTRUM, stream.relative_to(ROOT)])
    spectrum_cpu = children_cpu() - before - stream_cpu
    ntf_error = figure(spectrum_log, "ntf_error_db", "spectrum", float)
    if not ntf_error >= 0:
        raise BenchError(f"spectrum: ntf_error_db = {ntf_error}")

    total = children_cpu() - start
    print(f"# cpu {total:.1f} s (loop bench {bench_cpu:.1f} s, reset test {reset_cpu:.1f} s, "
          f"modulator stream {stream_cpu:.1f} s, spectrum tool {spectrum_cpu:.1f} s)")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
