"""Entry point of a command bench that works in one folder"""

import argparse
import os
import sys
from pathlib import Path

from model import characterize


def run(name, bench, errors, description=None, argv=None):
    """Run bench(corner, folder) at the corner that signoff sets, 1 on a listed error"""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("workdir", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not args.workdir:
        parser.error("no work folder: give one or set SIGNOFF_DIR")
    try:
        bench(characterize.Corner.from_environment(), Path(args.workdir).resolve())
    except errors as error:
        print(f"{name}: error: {error}", file=sys.stderr)
        return 1
    return 0
