#!/usr/bin/env python3
"""Runs one plain deck of the project as a command bench: python3 benches/run_deck.py DECK.

For decks that ngspice can stop with "Timestep too small" at an edge that falls badly on the step grid (seen at
ff_cold): the deck's `.tran` line gives its maximum step, and a stalled run is tried again at 4/5, 3/5 and 2/5 of
it. The deck is preceded by $SIGNOFF_HEADER and $SIGNOFF_NETLIST (the corner's models, parameters and the
bench's cells) and runs in $SIGNOFF_DIR. Prints the deck's `name = value` lines (a value that a failed measure
left empty prints as nan) and the maximum step that served. Exits non-zero when every step stalls, or on any
other ngspice error.
"""
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ERRORS = re.compile(r"(?mi)^\s*(error\b(?!: measure)(?!: &)|fatal\b)|simulation\(s\) aborted|unable to open|undefined parameter")
TRAN = re.compile(r"(?im)^(\.tran\s+\S+\s+\S+\s+\S+\s+)(\S+)(.*)$")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: run_deck.py DECK")
    deck = Path(sys.argv[1]).read_text()
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        sys.exit(f"run_deck.py: {missing} is not set; run it through signoff")
    tran = TRAN.search(deck)
    if not tran:
        sys.exit("run_deck.py: the deck needs `.tran TSTEP TSTOP TSTART TMAX ...`")
    number = re.fullmatch(r"([0-9.]+)([fpnu]?)", tran[2].lower())
    tmax = float(number[1]) * SCALE.get(number[2], 1)
    body = deck.split("\n", 1)[1]      # without its title line
    for share in (1.0, 0.8, 0.6, 0.4):
        step = tmax * share
        text = f"* {Path(sys.argv[1]).name} at max step {step:.3g}\n.include {header}\n.include {netlist}\n"
        text += TRAN.sub(lambda m: f"{m[1]}{step:.4g}{m[3]}", body)
        (folder / "deck.sp").write_text(text)
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
        log = done.stdout + done.stderr
        (folder / "deck.log").write_text(log)
        if not re.search(r"(?i)timestep too small", log):
            break
        print(f"note: stalled at a maximum step of {step * 1e12:.3g} ps; trying another", file=sys.stderr)
    else:
        sys.exit(f"run_deck.py: the deck stalled (Timestep too small) at every step tried; see {folder}/deck.log")
    if done.returncode or ERRORS.search(log):
        sys.exit(f"run_deck.py: ngspice failed: {ERRORS.search(log)[0] if ERRORS.search(log) else done.returncode}; "
                 f"see {folder}/deck.log")
    names = re.findall(r'(?m)^echo\s+"(\w+)\s*=', body)
    for name in names:
        m = re.search(rf"(?m)^{name}\s*=\s*([-+0-9.eE]+)\s*$", log)
        print(f"{name} = {m[1] if m else 'nan'}")
    print(f"max_step_ps = {step * 1e12:.3g}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.4g}")


if __name__ == "__main__":
    main()
