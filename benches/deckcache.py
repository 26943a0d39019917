"""Results of block decks kept by content, so that benches of one sign-off share them."""
# The model and loop benches measure the same block decks at a corner, and the
# model fault runs them again on a netlist that differs in one cell. A deck's
# key covers its own lines with the run folder taken out, every line outside a
# subcircuit in the files it includes (models, corner, parameters), the
# subcircuits that it instantiates with all that they instantiate, the OSDI
# models and the ngspice build. A deck whose key is kept is not run again; its
# output tables and log are copied back. A cell that no instance reaches, such
# as the filter in a pump deck, does not move the key.

import fcntl
import functools
import hashlib
import os
import re
import shutil
import subprocess

import spice

ROOT = os.path.join(spice.ROOT, "build/deckcache")
INCLUDE = re.compile(r"^\.inc(?:lude)?\s+['\"]?([^'\"\s]+)", re.I)
OUTPUT = re.compile(r"^(?:wrdata|write)\s+(\S+)", re.I)


class CacheError(RuntimeError):
    pass


def logical_lines(text):
    """Lines with continuations joined, comments and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise CacheError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
            continue
        lines.append(line)
    return lines


def instance_cell(line):
    """Subcircuit name of an X line."""
    bare = re.sub(r"\{[^}]*\}", "", line)
    tokens = [token for token in bare.split()[1:]
              if "=" not in token and token.lower() != "params:"]
    if not tokens:
        raise CacheError(f"instance without a subcircuit: {line!r}")
    return tokens[-1].lower()


def split_cells(lines):
    """Top-level lines and subcircuit bodies (by lower-case name) of one file."""
    top, cells = [], {}
    name, body, depth = None, [], 0
    for line in lines:
        word = line.split()[0].lower()
        if word == ".subckt":
            if depth == 0:
                name, body = line.split()[1].lower(), []
            depth += 1
        if depth:
            body.append(line)
        else:
            top.append(line)
        if word == ".ends":
            if depth == 0:
                raise CacheError(".ends without .subckt")
            depth -= 1
            if depth == 0:
                cells[name] = body
    if depth:
        raise CacheError(f"subcircuit {name} has no .ends")
    return top, cells


def _expand(top, cells, base, seen):
    """Top-level lines with every include put in place; cells gains the included ones."""
    lines = []
    for line in top:
        match = INCLUDE.match(line)
        if not match:
            lines.append(line)
            continue
        target = match.group(1)
        if not os.path.isabs(target):
            target = os.path.join(base, target)
        lines += _read(target, cells, seen)
    return lines


def _read(path, cells, seen):
    """Top-level lines of a file with its includes, depth first."""
    path = os.path.abspath(path)
    if path in seen:
        raise CacheError(f"{path} includes itself")
    if not os.path.exists(path):
        raise CacheError(f"{path} is missing")
    with open(path, errors="replace") as text:
        top, own = split_cells(logical_lines(text.read()))
    cells.update(own)
    return _expand(top, cells, os.path.dirname(path), seen | {path})


def reached(top, cells):
    """Names of the cells that the top-level lines instantiate, with their own."""
    names, queue = set(), [instance_cell(line) for line in top if line[0] in "xX"]
    while queue:
        name = queue.pop()
        if name in names or name not in cells:
            continue
        names.add(name)
        queue += [instance_cell(line) for line in cells[name][1:] if line[0] in "xX"]
    return sorted(names)


@functools.lru_cache(maxsize=None)
def _tools():
    version = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    digest = hashlib.sha256()
    with open(spice.OSDI, "rb") as models:
        digest.update(models.read())
    return version.strip() + "\n" + digest.hexdigest()


def deck_key(deck, folder, folders=(), tools=None):
    """Content key of a deck run in folder; folders are more run paths to take out."""
    top, cells = split_cells(logical_lines(deck))
    lines = _expand(top, cells, folder, frozenset())
    for path in sorted({os.path.abspath(p) for p in (folder, *folders)}, key=len, reverse=True):
        lines = [line.replace(path, "<run>") for line in lines]
    digest = hashlib.sha256()
    digest.update((tools if tools is not None else _tools()).encode())
    for line in lines:
        digest.update(b"\0" + line.encode())
    for name in reached(lines, cells):
        digest.update(b"\1" + name.encode())
        for line in cells[name]:
            digest.update(b"\0" + line.encode())
    return digest.hexdigest()


def outputs(deck, folder):
    """Absolute paths of the files that a deck's control lines write."""
    paths = []
    for line in logical_lines(deck):
        match = OUTPUT.match(line)
        if match:
            target = match.group(1)
            paths.append(target if os.path.isabs(target) else os.path.join(folder, target))
    return paths


def run(folder, name, deck, expect=(), folders=()):
    """spice.run_counted through the cache: figures, log text, CPU here and the key.

    CPU here is 0 for a kept result; a failed run is never kept."""
    os.makedirs(ROOT, exist_ok=True)
    key = deck_key(deck, folder, folders)
    entry = os.path.join(ROOT, key)
    written = outputs(deck, folder)
    with open(entry + ".lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if os.path.exists(os.path.join(entry, "done")):
            for index, path in enumerate(written):
                shutil.copyfile(os.path.join(entry, f"output{index}"), path)
            with open(os.path.join(folder, name + ".sp"), "w") as out:
                out.write(deck)
            shutil.copyfile(os.path.join(entry, "log"), os.path.join(folder, name + ".log"))
            figures, text = spice._checked(os.path.join(folder, name + ".log"), 0, expect)
            return figures, text, 0.0, key
        figures, text, seconds = spice.run_counted(folder, name, deck, expect)
        partial = entry + ".partial"
        shutil.rmtree(partial, ignore_errors=True)
        os.makedirs(partial)
        for index, path in enumerate(written):
            shutil.copyfile(path, os.path.join(partial, f"output{index}"))
        shutil.copyfile(os.path.join(folder, name + ".log"), os.path.join(partial, "log"))
        with open(os.path.join(partial, "done"), "w") as out:
            out.write(f"{name} {seconds:.1f}\n")
        shutil.rmtree(entry, ignore_errors=True)
        os.rename(partial, entry)
        return figures, text, seconds, key
