#!/usr/bin/env python3
# Tuning curve plot

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["ss_cold", "tt", "ff_hot"]
FIGURE = re.compile(r"^f_code(\d)_ghz = ([0-9.eE+-]+)$")


def read_codes(path):
    codes = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            codes[int(match.group(1))] = float(match.group(2))
    if sorted(codes) != list(range(8)):
        raise SystemExit(f"plot_tuning: {path} holds codes {sorted(codes)}, not 0 to 7")
    return [codes[code] for code in range(8)]


def main():
    parser = argparse.ArgumentParser(description="Plot code frequencies from a tuning run")
    parser.add_argument("--run", default="build/signoff/vco/spec/tuning",
                        help="folder with one tuning run per corner")
    parser.add_argument("--out", default="doc/tuning.png")
    parser.add_argument("--label", default="", help="run name, printed in a corner")
    args = parser.parse_args()

    # Read each corner's figures
    figure, axes = plt.subplots(figsize=(5.0, 3.4), dpi=100)
    for corner in CORNERS:
        path = Path(args.run) / corner / "post.log"
        if not path.is_file():
            raise SystemExit(f"plot_tuning: {path} is missing")
        print(f"plot_tuning: reading {path}", file=sys.stderr)
        axes.plot(range(8), read_codes(path), marker="o", label=corner)

    # Mark the band that every corner must cover
    for limit in (2.30, 2.60):
        axes.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("band code")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("Code frequencies, drawn core extracted, tuning bench", fontsize=10)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    if args.label:
        figure.text(0.99, 0.01, args.label, fontsize=6, color="grey", ha="right")
    figure.savefig(args.out)
    print(f"plot_tuning: wrote {args.out}", file=sys.stderr)


if __name__ == "__main__":
    main()
