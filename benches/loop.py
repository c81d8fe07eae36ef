#!/usr/bin/env python3
"""Bench loop: the whole Jorvane PLL on transistors at 6.0 GHz, locked from preset codes.

A command bench (signoff/pll.toml, bench loop): signoff runs it once a corner, with $SIGNOFF_HEADER (models,
temperature, vdd, kr, kc and the wire loads) and $SIGNOFF_NETLIST (the ten leaves). Every figure comes from
simulations run here, in $SIGNOFF_DIR; nothing is shared with other benches or runs.

1. Oscillator: vco + bias with vctrl held at vmid, as the band search leaves it, one ring a band; the band
   nearest 6.0 GHz is preset, and a second run at vmid +- 50 mV gives that band's Kvco.
2. Pump code: icp = the code nearest Icp = 2 pi fc N / (R1 Kvco), fc = 11 MHz (plan section 6), R1 = 8.2 kOhm kr.
3. Loop: circuits/pll.sp at N = 24 (P = 6, S = 0), post-divider /1 into 50 fF, rst_n released at the start,
   vctrl starting at vmid; the logic's pins are held by sources at the preset codes.
Prints: lock_us (from rst_n's release to the first reference edge after which |t_fb - t_ref| < 50 ps for 32
consecutive reference cycles), power_mw (all of vdd over the last 32 reference cycles, locked), and figures
for the datasheet (band, icp, Kvco, static phase error, CPU seconds). Exits non-zero when a simulation fails.
Writes lock.png (phase error and vctrl against time) in $SIGNOFF_DIR.

Outside signoff, `python3 benches/loop.py loop --dev [--standin vco,bias,...]` runs at tt with the header made
here, and puts the behavioural stand-ins of benches/standins.sp in place of the named cells (or of any cell
whose file does not exist yet).
"""
import argparse
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["pfd", "cp", "lpf", "bias", "vco", "prescaler", "counters", "lockwin", "refmon", "postdiv"]
FREF = 250e6            # reference, Hz
N, P, S = 24, 6, 0      # the loop bench's ratio: 6.0 GHz
F_TARGET = 6.0e9
FC = 11e6               # crossover the pump code aims at (plan section 6)
R1 = 8.2e3              # circuits/lpf.sp, before kr
LOCK_PS, LOCK_CYCLES = 50.0, 32
T_SIM = float(os.environ.get("LOOP_T_SIM_US", "0.42")) * 1e-6
MAX_STEP = float(os.environ.get("LOOP_MAX_STEP_PS", "4")) * 1e-12
ERRORS = re.compile(r"(?mi)^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|"
                    r"no such vector|unable to open|undefined parameter|singular matrix")


def fail(text):
    print(f"loop bench failed: {text}", file=sys.stderr)
    sys.exit(1)


class Run:
    """Where the bench works, and the header and netlist it simulates."""

    def __init__(self, args):
        self.dir = Path(os.environ.get("SIGNOFF_DIR") or args.out).resolve()
        self.dir.mkdir(parents=True, exist_ok=True)
        if args.dev:
            self.vdd, self.kr = 0.70, 1.0
            pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
            header = (f".include {pdk}/asap7/models/ngspice/7nm_TT.pm\n.temp 25\n.param vdd=0.7\n.param kr=1.0\n"
                      f".param kc=1.0\n.include {ROOT}/circuits/wires_1x.spice\n")
            (self.dir / "header.spice").write_text(header)
            (self.dir / ".spiceinit").write_text(
                f"set num_threads=1\nset ng_nomodcheck\nosdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
            self.header = self.dir / "header.spice"
            self.netlist = self.dir / "cells.spice"
            self.netlist.write_text(dev_netlist(set(filter(None, args.standin.split(",")))))
        else:
            try:
                self.header = Path(os.environ["SIGNOFF_HEADER"])
                self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
                self.vdd = float(os.environ["SIGNOFF_VDD"])
                self.kr = float(os.environ.get("SIGNOFF_KR", "1"))
            except KeyError as missing:
                fail(f"{missing} is not set: run it through signoff, or with --dev")
        self.cpu = {}

    def ngspice(self, name, body, may_stall=False):
        """Run one deck in the run folder; return the log. Any error, abort or missing run is a failure, except
        that with may_stall a "Timestep too small" stop returns None (the caller tries another step)."""
        deck = self.dir / f"{name}.sp"
        deck.write_text(f"* {name}\n.include {self.header}\n.include {self.netlist}\n{body}\n.end\n")
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.dir, capture_output=True, text=True)
        self.cpu[name] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
        log = done.stdout + done.stderr
        (self.dir / f"{name}.log").write_text(log)
        if may_stall and re.search(r"(?i)timestep too small", log):
            return None
        if done.returncode or ERRORS.search(log):
            found = ERRORS.search(log)
            fail(f"ngspice {name}: {found[0] if found else 'exit code %d' % done.returncode}; see {self.dir}/{name}.log")
        return log


def dev_netlist(standin):
    """The cells' files, with the stand-ins of benches/standins.sp for the named cells and any cell not built."""
    parts, text = [], (ROOT / "benches" / "standins.sp").read_text()
    for cell in CELLS:
        path = ROOT / "circuits" / f"{cell}.sp"
        if cell in standin or not path.exists():
            block = re.search(rf"(?ms)^\.subckt {cell}\b.*?^\.ends {cell}\b", text)
            if not block:
                fail(f"no stand-in for {cell}")
            parts.append(block[0])
            print(f"note: {cell} is a behavioural stand-in", file=sys.stderr)
        else:
            parts.append(path.read_text())
    return "\n".join(parts) + "\n"


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def pins(names, value):
    return [f"v{n} {n} 0 {{{'vdd' if bit else 0}}}" for n, bit in zip(names, bits(value, len(names)))]


def ring_edges(run, name, nets):
    """Frequency and duty of each net over its last three full periods, from the run's waveforms."""
    import numpy as np
    data = np.loadtxt(run.dir / f"{name}.dat")
    found = {}
    for k, net in enumerate(nets):
        t, v = data[:, 2 * k], data[:, 2 * k + 1]
        up, down = rising(t, v, run.vdd / 2), rising(t, -v, -run.vdd / 2)
        if len(up) < 5:
            continue
        period = (up[-1] - up[-4]) / 3
        highs = [d - u for u in up[-4:-1] for d in down if u < d < u + period]
        found[net] = (1 / period, 100 * float(np.mean(highs)) / period if highs else math.nan)
    return found


def measure_bands(run):
    """Frequency and duty of every band at vctrl = vmid: one ring a band, one shared bias (vctrl draws no current)."""
    lines = ["vdd vdd 0 {vdd}", "vctl vctrl 0 {vdd/2}", "irf iref 0 20u",
             "xb iref vctrl vmid pb nb vbp vbn vhi vlo vdd 0 bias"]
    for net in ("iref", "vctrl", "vmid", "pb", "nb", "vbp", "vbn", "vhi", "vlo"):
        lines.append(f"cw_{net} {net} 0 {{cw}}")
    for b in range(16):
        lines.append(f"xv{b} vbp vbn " + " ".join("vdd" if bit else "0" for bit in bits(b, 4)) + f" osc{b} vdd 0 vco")
        lines.append(f"cl{b} osc{b} 0 3f")  # prescaler clock input, post-divider input and wire
    nets = [f"osc{b}" for b in range(16)]
    # From the operating point, with each ring's first node (n1 of circuits/vco.sp) started low.
    lines += [".ic " + " ".join(f"v(xv{b}.n1)=0" for b in range(16))]
    lines += [".options method=trap", ".tran 1p 4n 0 2p", ".control", "run", "rusage time",
              "wrdata bands.dat " + " ".join(f"v({n})" for n in nets), ".endc"]
    run.ngspice("bands", "\n".join(lines))
    found = ring_edges(run, "bands", nets)
    if not found:
        fail("no band oscillated at vmid")
    for b in range(16):
        if f"osc{b}" not in found:   # kept out of the choice, and bands_rising reads 0
            print(f"note: band {b} gave under four periods in 4 ns at vmid", file=sys.stderr)
    return ({b: found[f"osc{b}"][0] for b in range(16) if f"osc{b}" in found},
            {b: found[f"osc{b}"][1] for b in range(16) if f"osc{b}" in found})


def measure_kvco(run, band):
    """The preset band's frequency at vmid - 50 mV and vmid + 50 mV."""
    lines = ["vdd vdd 0 {vdd}", "irf1 iref1 0 20u", "irf2 iref2 0 20u",
             "vlo1 vc1 0 {vdd/2-0.05}", "vhi2 vc2 0 {vdd/2+0.05}"]
    code = " ".join("vdd" if bit else "0" for bit in bits(band, 4))
    for k in (1, 2):
        lines += [f"xb{k} iref{k} vc{k} vmid{k} pb{k} nb{k} vbp{k} vbn{k} vhi{k} vlo{k} vdd 0 bias",
                  f"xv{k} vbp{k} vbn{k} {code} osc{k} vdd 0 vco", f"cl{k} osc{k} 0 3f"]
        lines += [f"cw_{n}{k} {n}{k} 0 {{cw}}" for n in ("iref", "vc", "vmid", "pb", "nb", "vbp", "vbn", "vhi", "vlo")]
    lines += [".ic v(xv1.n1)=0 v(xv2.n1)=0", ".options method=trap", ".tran 1p 2n 0 2p", ".control", "run", "rusage time",
              "wrdata kvco.dat v(osc1) v(osc2)", ".endc"]
    run.ngspice("kvco", "\n".join(lines))
    found = ring_edges(run, "kvco", ["osc1", "osc2"])
    if len(found) < 2:
        fail("the Kvco run found no period at vmid -+ 50 mV")
    return (found["osc2"][0] - found["osc1"][0]) / 0.1


def loop_deck(run, band, icp, max_step):
    """The whole PLL, its logic pins held at the preset codes."""
    lines = ["vdd vdd 0 pwl(0 0 0.2n {vdd})",                          # power-on: the supply ramps from 0
             "vref ref 0 pulse(0 {vdd} 2.5n 20p 20p 1.98n 4n)",          # 250 MHz, 20 ps edges
             "irf iref 0 20u",                                          # the SoC sinks 20 uA
             "vrst rst_n 0 pwl(0 0 1n 0 1.02n {vdd})"]                  # rst_n released at the start
    lines += pins(["b0", "b1", "b2", "b3"], band) + pins(["p0", "p1", "p2"], P) + pins(["s0", "s1", "s2"], S)
    lines += pins(["icp0", "icp1", "icp2"], icp) + pins(["sel0", "sel1"], 0)
    lines += ["vgl gate_l 0 {vdd}", "vhl hold_l 0 0", "vclr clr 0 0", "vhc heal_clr 0 0", "cload clk_tile 0 50f"]
    ports = ("ref iref rst_n b0 b1 b2 b3 p0 p1 p2 s0 s1 s2 icp0 icp1 icp2 sel0 sel1 gate_l hold_l clr heal_clr "
             "clk_tile fb inwin refwin lor fbdead heal vhi vlo").split()
    lines += [f"cw_{n} {n} 0 {{cw}}" for n in ports]
    lines += [f".include {ROOT}/circuits/pll.sp", "xpll " + " ".join(ports) + " vdd 0 pll",
              # from power-on (every node at 0: the PFD's and flops' latches have no operating point to
              # converge to), with vctrl and the filter's capacitor at vmid, as the band search leaves them
              ".ic v(xpll.vctrl)={vdd/2} v(xpll.xlpf.nz)={vdd/2}",
              ".save v(ref) v(fb) v(xpll.vctrl) v(vhi) v(vlo) i(vdd)",
              ".options method=trap",
              f".tran 1p {T_SIM:.4g} 0 {max_step:.4g} uic",
              ".control", "run", "rusage time", "wrdata loop.dat v(ref) v(fb) v(xpll.vctrl) i(vdd) v(vhi) v(vlo)", ".endc"]
    return "\n".join(lines)


def rising(t, v, level):
    """Times where v rises through level, by linear interpolation."""
    out = []
    for k in range(1, len(t)):
        if v[k - 1] < level <= v[k]:
            out.append(t[k - 1] + (level - v[k - 1]) * (t[k] - t[k - 1]) / (v[k] - v[k - 1]))
    return out


def analyse(run, t_release):
    import numpy as np
    data = np.loadtxt(run.dir / "loop.dat")
    t, ref, fb, vctrl, idd = data[:, 0], data[:, 1], data[:, 3], data[:, 5], data[:, 7]
    rails = (data[:, 9] > run.vdd / 2) | (data[:, 11] > run.vdd / 2)
    tr, tf = np.array(rising(t, ref, run.vdd / 2)), np.array(rising(t, fb, run.vdd / 2))
    if len(tf) < 2:
        fail("fb never ran")
    err = []
    for x in tr:
        j = int(np.argmin(np.abs(tf - x)))
        err.append(tf[j] - x if abs(tf[j] - x) < 2e-9 else math.nan)
    err = np.array(err)
    good = np.abs(np.nan_to_num(err, nan=1.0)) < LOCK_PS * 1e-12
    lock_at = next((k for k in range(len(tr) - LOCK_CYCLES + 1) if good[k:k + LOCK_CYCLES].all()), None)
    result = {"fb_edges": len(tf)}
    # Time with vhi or vlo raised (the pump's compliance range left) while the loop acquires: the logic must not
    # step the band on these (second review, case S2), so the datasheet records how long they last.
    dt = np.diff(t, prepend=t[0])
    result["rail_flag_ns"] = float(np.sum(dt[rails])) * 1e9
    if lock_at is not None:
        result["lock_us"] = (tr[lock_at] - t_release) * 1e6
        result["lock_held"] = int(good[lock_at:].all())
        t0, t1 = tr[-LOCK_CYCLES - 1], tr[-1]        # the last 32 reference cycles
        span = (t >= t0) & (t <= t1)
        result["power_mw"] = -np.trapezoid(idd[span], t[span]) / (t1 - t0) * run.vdd * 1e3
        result["static_phase_ps"] = float(np.mean(err[-LOCK_CYCLES:])) * 1e12
        result["fb_period_ps"] = float(np.mean(np.diff(tf[-LOCK_CYCLES:]))) * 1e12
    else:
        result["lock_us"] = math.nan
        result["power_mw"] = math.nan
    plot(run, tr, err, t, vctrl, result)
    return result


def plot(run, tr, err, t, vctrl, result):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    corner = os.environ.get("SIGNOFF_CORNER", "tt (--dev)")
    fig, (a, b) = plt.subplots(2, 1, figsize=(6.4, 4.6), sharex=True)
    a.plot(tr * 1e6, err * 1e12, ".", ms=2)
    a.axhline(LOCK_PS, color="grey", lw=0.6)
    a.axhline(-LOCK_PS, color="grey", lw=0.6)
    a.set_ylim(-400, 400)
    a.set_ylabel("t_fb - t_ref (ps)")
    lock = result.get("lock_us")
    a.set_title(f"Jorvane lock at {corner}, N = 24, 6.0 GHz: lock_us = {lock:.3f}" if lock == lock else
                f"Jorvane at {corner}: no lock", fontsize=9)
    step = max(1, len(t) // 4000)
    b.plot(t[::step] * 1e6, vctrl[::step], lw=0.7)
    b.set_ylabel("vctrl (V)")
    b.set_xlabel("time (us)")
    fig.text(0.01, 0.005, "generated by benches/loop.py (bench loop)", fontsize=6, color="grey")
    fig.tight_layout()
    fig.savefig(run.dir / "lock.png", dpi=80)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("bench", choices=["loop"])
    parser.add_argument("--dev", action="store_true", help="run at tt outside signoff")
    parser.add_argument("--standin", default="", help="cells to replace by behavioural stand-ins (with --dev)")
    parser.add_argument("--out", default=str(ROOT / "build" / "loop-dev"), help="run folder (with --dev)")
    args = parser.parse_args()
    run = Run(args)
    freq, duty = measure_bands(run)
    band = min(freq, key=lambda b: abs(freq[b] - F_TARGET))
    kvco = measure_kvco(run, band)
    if kvco <= 0:
        fail(f"band {band} has Kvco {kvco / 1e9:.3g} GHz/V")
    icp_amps = 2 * math.pi * FC * N / (R1 * run.kr * kvco)
    icp = min(7, max(0, round(icp_amps / 8e-6 - 1)))
    # ngspice can stop with "Timestep too small" at a ring edge that happens to fall badly on the step grid
    # (seen at ff_cold with 4 ps); another maximum step moves the grid. The step that served is printed.
    for max_step in (MAX_STEP, MAX_STEP * 0.9, MAX_STEP * 0.8, MAX_STEP / 2):
        if run.ngspice("loop", loop_deck(run, band, icp, max_step), may_stall=True) is not None:
            break
        print(f"note: the loop stalled at a maximum step of {max_step * 1e12:.3g} ps; trying another", file=sys.stderr)
    else:
        fail("the loop stalled (Timestep too small) at every maximum step tried")
    result = analyse(run, t_release=1.02e-9)
    # b is a band number: a higher code must be a faster band (second review, case S5).
    rising = int(len(freq) == 16 and all(freq[b + 1] > freq[b] for b in range(15)))
    figures = {"band": band, "f_band_ghz": freq[band] / 1e9, "bands_rising": rising,
               "f_band0_ghz": freq.get(0, math.nan) / 1e9, "f_band15_ghz": freq.get(15, math.nan) / 1e9, "vco_duty_pct": duty.get(band, math.nan), "kvco_ghz_per_v": kvco / 1e9, "icp_code": icp,
               "icp_ua": 8 * (1 + icp), **result, "t_sim_us": T_SIM * 1e6, "max_step_ps": max_step * 1e12,
               **{f"cpu_{name}_s": sec for name, sec in run.cpu.items()}}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
