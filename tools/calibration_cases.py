#!/usr/bin/env python3
"""Calibration testbench cases from the model"""

import argparse
import re
import sys
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ff_hot"]
FIGURE = re.compile(r"^f_model_code(\d)_ghz = ([0-9.eE+-]+)$")


def read_codes(path):
    codes = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            codes[int(match.group(1))] = float(match.group(2))
    if sorted(codes) != list(range(8)):
        raise SystemExit(f"calibration_cases: {path} holds codes {sorted(codes)}, not 0 to 7")
    return [codes[code] for code in range(8)]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/vco/spec/trim",
                        help="folder with one trim run per corner")
    parser.add_argument("--label", required=True, help="name of the run, for the header")
    parser.add_argument("--out", default="tests/cases")
    args = parser.parse_args()

    # Write one case a corner
    for corner in CORNERS:
        path = Path(args.run) / corner / "command.log"
        if not path.is_file():
            raise SystemExit(f"calibration_cases: {path} is missing")
        print(f"calibration_cases: reading {path}", file=sys.stderr)
        lines = [f"# Code frequencies in Hz, code 0 first, the model's at {corner} from the "
                 f"trim bench of {args.label}, written by tools/calibration_cases.py"]
        lines += [f"{ghz * 1e9:.6g}" for ghz in read_codes(path)]
        out = Path(args.out) / f"cal_{corner}.txt"
        out.write_text("\n".join(lines) + "\n")
        print(f"calibration_cases: wrote {out}", file=sys.stderr)


if __name__ == "__main__":
    main()
