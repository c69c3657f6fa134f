#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted netlist."""

import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

MOSFET = re.compile(r"sky130_fd_pr__[np]fet_01v8(_lvt)?$")
GEOMETRY = ("ad", "as", "pd", "ps")


def parse_device(line):
    fields = line.split()
    name, nodes = fields[0], fields[1:5]
    model = fields[5] if len(fields) > 5 else ""
    params = OrderedDict()
    for field in fields[6:]:
        if "=" not in field:
            raise SystemExit(f"merge_fingers: cannot read '{field}' in: {line}")
        key, value = field.split("=", 1)
        params[key] = value
    return name, nodes, model, params


def merge(lines):
    """Fold MOSFET fingers that share all four nets and w and l into one
    instance with m and mult, keeping each finger's own model bin and
    their summed junction geometry."""
    groups = OrderedDict()
    kept = []
    for line in lines:
        if not line.startswith("X"):
            kept.append(line)
            continue
        name, nodes, model, params = parse_device(line)
        if not MOSFET.match(model) or "m" in params or "mult" in params:
            kept.append(line)
            continue
        drain, gate, source, body = nodes
        # Source and drain are interchangeable in a symmetric finger, with
        # their junction geometry
        if source < drain:
            drain, source = source, drain
            params["ad"], params["as"] = params.get("as", "0"), params.get("ad", "0")
            params["pd"], params["ps"] = params.get("ps", "0"), params.get("pd", "0")
        key = (model, drain, gate, source, body, params.get("w"), params.get("l"))
        groups.setdefault(key, []).append((name, params))
        if len(groups[key]) == 1:
            kept.append(key)

    out = []
    for item in kept:
        if isinstance(item, str):
            out.append(item)
            continue
        model, drain, gate, source, body, w, l = item
        members = groups[item]
        count = len(members)
        name = members[0][0]
        geometry = {key: sum(float(p.get(key, 0)) for _, p in members) / count for key in GEOMETRY}
        text = " ".join(f"{key}={geometry[key]:.6g}" for key in GEOMETRY)
        if count == 1:
            out.append(f"{name} {drain} {gate} {source} {body} {model} {text} w={w} l={l}")
        else:
            out.append(f"{name} {drain} {gate} {source} {body} {model} {text} w={w} l={l} "
                       f"mult={count} m={count}")
    return out


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", help="netlist from signoff extract")
    parser.add_argument("output")
    args = parser.parse_args()

    source = Path(args.source)
    if not source.is_file():
        sys.exit(f"merge_fingers: no such file {source}")
    lines = source.read_text().splitlines()
    if any(line.startswith("+") for line in lines):
        sys.exit(f"merge_fingers: {source} has continuation lines, which this reader does not join")
    before = sum(1 for line in lines if line.startswith("X"))
    merged = merge(lines)
    after = sum(1 for line in merged if line.startswith("X"))
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(
        f"* {source.name} with parallel fingers merged by tools/merge_fingers.py\n"
        + "\n".join(merged) + "\n")
    print(f"merge_fingers: {source} {before} instances, {args.output} {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
