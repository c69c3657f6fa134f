"""ngspice runs for the model"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)


class SpiceError(Exception):
    pass


def progress(message):
    print(f"model: {message}", file=sys.stderr)


def inline(path):
    """Text of a project deck with its relative .include lines written out"""
    lines = []
    for line in Path(path).read_text().splitlines():
        match = INCLUDE.match(line)
        if match and not os.path.isabs(match.group(1)):
            lines.append(f"* from {match.group(1)}")
            lines.extend(inline(ROOT / match.group(1)).splitlines())
        else:
            lines.append(line)
    return "\n".join(lines)


def compose(deck, header, netlist, params=None, lines=()):
    """Deck with the corner's header, cells and parameters ahead of its body.

    The cells come before any hierarchy file, because ngspice keeps the
    first definition of a subcircuit.
    """
    title, _, body = inline(deck).partition("\n")
    head = [title, f".include {header}", f".include {netlist}"]
    head += [f".param {name}={value}" for name, value in (params or {}).items()]
    return "\n".join([*head, *lines]) + f"\n{body}\n"


def run(deck, workdir, header, netlist, name=None, params=None, lines=()):
    """Run one deck in workdir and return the path of its log"""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    name = name or Path(deck).stem
    text = compose(deck, header, netlist, params, lines)
    (workdir / f"{name}.sp").write_text(text)
    log = workdir / f"{name}.log"
    progress(f"ngspice {name} in {workdir}")
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=workdir,
                            stdout=log.open("w"), stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SpiceError(f"ngspice {name} exited with {result.returncode}, see {log}")
    for pattern in ("Error", "error:", "singular matrix", "Timestep too small"):
        if pattern in text:
            raise SpiceError(f"ngspice {name} reported '{pattern}', see {log}")
    seconds = re.findall(r"Total analysis time \(seconds\) = ([0-9.]+)", text)
    if seconds:
        progress(f"{name}: {sum(float(s) for s in seconds):.1f} s of analysis")
    return log


def table(path, columns):
    """Columns of a wrdata file with wr_singlescale and wr_vecnames set"""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path} was not written")
    with path.open() as handle:
        names = handle.readline().split()
    if not names:
        raise SpiceError(f"{path} is empty")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise SpiceError(f"{path}: {error}") from error
    if data.shape[1] != len(names) or data.shape[0] < 2:
        raise SpiceError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns "
                         f"under {len(names)} names")
    missing = [column for column in columns if column not in names]
    if missing:
        raise SpiceError(f"{path} lacks {', '.join(missing)}")
    if not np.all(np.isfinite(data)):
        raise SpiceError(f"{path} holds values that are not finite")
    return {name: data[:, names.index(name)] for name in names}
