#!/usr/bin/env python3
"""Bench refmon: the lost-reference timer, once for each named mismatch seed, at one corner.

A command bench (signoff/pll.toml, bench refmon, cell refmon): reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST,
puts a 20 mV sigma threshold offset on every device (benches/mismatch.py) and runs one short transient a seed
in $SIGNOFF_DIR. The reference runs 250 MHz from 1 ns (rst_n released at 10.5 ns, fb in lock) and stops after
its edge at 25 ns. Prints lor_trip_periods once a seed: reference periods from that last edge to lor
(rows lor_trip, at most 8, and lor_trip_floor, at least 3). A seed whose lor rose while the reference ran prints
nan. Exits non-zero when a simulation fails.
"""
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import mismatch  # noqa: E402

ERRORS = re.compile(r"(?mi)^\s*(error\b(?!: measure)|fatal\b)|simulation\(s\) aborted|unable to open|undefined parameter")
LAST_EDGE_NS, PERIOD_NS, END_NS = 25.0, 4.0, 68.0
# ngspice can stop with "Timestep too small" at a reference edge that falls badly on the step grid (seen at
# ff_cold); each seed's run tries these maximum steps in turn.
STEPS_PS = (5, 4, 3, 2)

DECK = """* refmon lost-reference timer, seed {seed}
.include header_seed{seed}.spice
.include cells_mm.spice
.options method=trap
* from power-on (uic, the supply ramps in 0.2 ns, rst_n low): the TSPC nodes have no operating point at cold
Vdd vdd 0 pwl(0 0 0.2n {{vdd}})
Vss vss 0 0
Vrefraw refraw 0 pulse(0 {{vdd}} 1n 10p 10p 1.99n 4n)
Vrefen refen 0 pwl(0 1 28n 1 28.01n 0)
Bref ref 0 v = v(refraw)*v(refen)
Bfb fb 0 v = v(refraw)
Vrst_n rst_n 0 pwl(0 0 10.5n 0 10.51n {{vdd}})
Vclr clr 0 0
Vhold_l hold_l 0 0
Vgate_l gate_l 0 {{vdd}}
Xrm ref fb rst_n clr hold_l gate_l refwin lor fbdead rstb_a hold gate vdd vss refmon
""" + "".join(f"Cw_{n} {n} vss {{{{cw}}}}\n" for n in
              "ref fb rst_n clr hold_l gate_l refwin lor fbdead rstb_a hold gate".split()) + """.tran 1p {end}n 0 {step}p uic
.control
run
let h = v(vdd)[length(time)-1]/2
meas tran lr_early max v(lor) from=18n to=25n
meas tran lr_t when v(lor)=h rise=1 td=26n
let reached = time[length(time)-1]
echo "reached = $&reached"
.endc
.end
"""


def value(log, name):
    m = re.search(rf"(?m)^{name}\s*=\s*([-+0-9.eE]+)", log)
    return float(m[1]) if m else None


def main():
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        sys.exit(f"refmon bench: {missing} is not set; run it through signoff")
    (folder / "cells_mm.spice").write_text(mismatch.with_offsets(netlist.read_text()))
    for seed in mismatch.SEEDS:
        # ngspice keeps the first `.option seed`: the header's own line is the one that takes this seed
        (folder / f"header_seed{seed}.spice").write_text(mismatch.seeded(Path(header).read_text(), seed))
        deck = folder / f"seed{seed}.sp"
        for step in STEPS_PS:
            deck.write_text(DECK.format(seed=seed, end=END_NS, step=step))
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
            log = done.stdout + done.stderr
            (folder / f"seed{seed}.log").write_text(log)
            if not re.search(r"(?i)timestep too small", log):
                break
            print(f"note: seed {seed} stalled at a {step} ps maximum step; trying another", file=sys.stderr)
        reached = value(log, "reached")
        if done.returncode or ERRORS.search(log) or reached is None or reached < (END_NS - 0.1) * 1e-9:
            sys.exit(f"refmon bench: the run of seed {seed} failed; see {folder}/seed{seed}.log")
        early, trip = value(log, "lr_early"), value(log, "lr_t")
        vdd = float(os.environ["SIGNOFF_VDD"])
        if early is None or early > vdd / 2 or trip is None:
            print(f"note: seed {seed}: lor rose while the reference ran, or not within 10 periods", file=sys.stderr)
            periods = float("nan")
        else:
            periods = (trip * 1e9 - LAST_EDGE_NS) / PERIOD_NS
        print(f"lor_trip_periods = {periods:.4g}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.4g}")


if __name__ == "__main__":
    main()
