"""Write, run and read ngspice decks."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b")

# Lines that void a run even when ngspice exits with 0
FATAL = (
    re.compile(r"^\s*Error", re.IGNORECASE),
    re.compile(r"\bfailed!", re.IGNORECASE),
    re.compile(r"no such vector", re.IGNORECASE),
    re.compile(r"doAnalyses: TRAN:\s+Timestep too small", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
)


# The SKY130 models need the HSPICE-compatible parser; without it delays come out wrong
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


class SimulationError(RuntimeError):
    """A simulation failed, or its output lacks what was asked for."""


def log(message):
    print(message, file=sys.stderr, flush=True)


def include_line(path):
    """An .include line for a file that must exist."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"missing include file {path}")
    return f'.include "{path.resolve()}"'


def deck(title, includes, body, control):
    """A deck with a title line, includes, netlist body and a control block."""
    if not title.strip():
        raise SimulationError("a deck needs a title line")
    lines = [title.strip(), ""]
    lines += [include_line(path) for path in includes]
    lines += ["", body.rstrip(), "", ".control", control.rstrip(), ".endc", "", ".end", ""]
    return "\n".join(lines)


def run(text, folder, name, minutes=30):
    """Run a deck in batch mode on one thread and return its log text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(text)

    # Start ngspice as the PDK expects, on one thread
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    if not environment.get("SPICE_USERINIT_DIR"):
        (folder / ".spiceinit").write_text(SPICEINIT)

    log(f"ngspice: running {deck_path.name}")
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck_path.name],
            cwd=folder, env=environment, capture_output=True, text=True,
            timeout=minutes * 60,
        )
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{name}: ngspice ran out of time") from error
    text = result.stdout + result.stderr
    log_path.write_text(text)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exit code {result.returncode}; see {log_path}")
    check_log(text, name)
    return text


def check_log(text, name="run"):
    """Raise on any error line that ngspice reports without failing."""
    for line in text.splitlines():
        for pattern in FATAL:
            if pattern.search(line):
                raise SimulationError(f"{name}: {line.strip()}")


def figures(text, names):
    """Values of 'name = number' lines; the last one of each name counts."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"missing results: {', '.join(missing)}")
    return {name: found[name] for name in names}


def tagged(text, tag):
    """Rows of numbers from lines that start with a tag word."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == tag:
            try:
                rows.append([float(word) for word in words[1:]])
            except ValueError as error:
                raise SimulationError(f"garbled line: {line.strip()}") from error
    return rows


def read_table(path, columns, repeats=False):
    """Read wrdata output: a time column and one value column per vector.

    With repeats, a point at the time of the one before it (a breakpoint of a run that was
    not linearized) replaces that point.
    """
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"missing data file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"garbled data file {path}") from error
    if data.shape[0] < 2 or data.shape[1] != 2 * columns:
        raise SimulationError(f"{path}: expected {2 * columns} columns, found {data.shape[1]} in {data.shape[0]} rows")
    if repeats:
        keep = np.append(data[1:, 0] != data[:-1, 0], True)
        data = data[keep]
    time = data[:, 0]
    if not np.all(np.diff(time) > 0):
        raise SimulationError(f"{path}: time is not increasing")
    for index in range(1, columns):
        if not np.array_equal(data[:, 2 * index], time):
            raise SimulationError(f"{path}: columns have different time bases")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: holds values that are not finite")
    return time, data[:, 1::2]
