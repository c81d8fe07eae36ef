#!/usr/bin/env python3
"""Run a bench script at a corner outside signoff."""
import argparse
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spice import BenchError, corner_setup  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", help="a corner of signoff/pll.limits.toml")
    parser.add_argument("out", help="the run folder")
    parser.add_argument("cells", help="the cells the bench needs, with commas between them")
    parser.add_argument("command", nargs=argparse.REMAINDER, help="the bench's command")
    args = parser.parse_args()
    if not args.command:
        parser.error("no command given")
    try:
        corner_setup(args.corner, Path(args.out).resolve(), args.cells.split(","))
    except BenchError as error:
        sys.exit(f"corner.py: {error}")
    print(f"corner.py: {' '.join(args.command)} at {args.corner} in {args.out}", file=sys.stderr, flush=True)
    sys.exit(subprocess.run(args.command).returncode)


if __name__ == "__main__":
    main()
