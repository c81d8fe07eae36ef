#!/usr/bin/env python3
"""Noise runs: the ring's impulse sensitivity and device noise, the bias and the pump."""
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
sys.path.insert(0, str(ROOT))
from model import pll  # noqa: E402
sys.path.insert(0, str(BENCHES))
import measure  # noqa: E402
import osc  # noqa: E402
from spice import Bench, BenchError, corner_setup  # noqa: E402

KICK_NODE = "n1"           # stage 1's output; the three stages are alike, so its sensitivity serves each node
KICKS = 20
KICK_PERIODS = 5           # periods from one kick to the next
SETTLE_PERIODS = 1.5       # periods after a kick left out of its phase reading (1 period read one kick 5 x off)
KICK_CHARGE = 2e-15        # C: 3 % of the node's swing charge, so the edges move by under 2 ps
KICK_WIDTH = 2e-12         # s, base of the triangular kick
T_START = 2.5e-9           # the ring's start before the first kick; its bias and band plates still settle, so
                           # each kick's reading fits a drift
STEPS_PER_CYCLE = 70
POINTS = 16                # bias points over the cycle for .noise
NOISE_SWEEP = "dec 2 1e3 1e8"
PARTS = ("up", "down", "total")
NOISE_OPTIONS = ".options sparse"   # KLU breaks .noise
# the pump deck's second try, when ngspice finds no operating point (TT, -40 C): with up and dn on, neither switch
# holds the dummy node, so only leakage sets it, too little at -40 C for Newton's steps
PUMP_START = [".options rshunt=1e12", ".nodeset v(xcp.vdum)=0.2"]
OP_FAILED = re.compile(r"operating point could not be simulated|Transient op failed")
F_CAP = 1e9                # Hz: the node's capacitance is read from the held output's admittance here

# the dividers' and post-divider's edge jitter: a short estimate (edge_jitter), not a simulation
DIVIDER_EDGE_STAGES = 10   # switching nodes from an osc edge to the PFD's fb input: buffer, prescaler, counters
POSTDIV_EDGE_STAGES = 8    # from the ring to clk_tile at /1: buffer, mux, NAND levels, output buffer
STAGE_CAP = 1.0e-15        # F: a switching node of those paths, gates and wire
STAGE_SLEW = 0.7 / 20e-12  # V/s: a kit gate's edge at the switching level


# ---- the impulse sensitivity function


def ring_deck(bench, band, vctrl, kicks, spacing):
    """vco fed by bias at a held vctrl, osc loaded by kit inverters for the prescaler's and post-divider's inputs,
    and charge kicks into the ring node at kick times t_k = T_START + k spacing."""
    lines = [".param vsup={vdd}", "vsup vdd 0 {vsup}", "vss vss 0 0", "iref iref vss 20u", f"vc vctrl vss {vctrl:.5f}"]
    lines += [f"vbs{k} b{k} vss {bench.vdd * bit:.4g}" for k, bit in enumerate(osc.bits(band))]
    lines += ["xb iref vctrl vmid pb nb vbp vbn vhi vlo vdd vss bias",
              "xv vbp vbn b0 b1 b2 b3 osc vdd vss vco",
              "xlp vss vdd osc pin INVx2_ASAP7_75t_L", "xld vss vdd osc din INVx1_ASAP7_75t_L"]
    lines += [f"cw_{n} {n} vss {{cw}}" for n in
              ("iref", "vctrl", "vmid", "pb", "nb", "vbp", "vbn", "vhi", "vlo", "osc", "pin", "din", "b0", "b1", "b2",
               "b3")]
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    wave = ["0 0"]
    for t in kick_times(kicks, spacing):
        wave += [f"{t - KICK_WIDTH / 2:.6g} 0", f"{t:.6g} {peak:.6g}", f"{t + KICK_WIDTH / 2:.6g} 0"]
    stop = T_START + (kicks + 0.5) * spacing
    tmax = spacing / KICK_PERIODS / STEPS_PER_CYCLE
    lines += [f"ikick vss xv.{KICK_NODE} pwl({' '.join(wave)})",
              f".ic v(xv.{KICK_NODE})=0", osc.OPTIONS, ".control", "set noaskquit",
              f"tran {tmax:.4g} {stop:.6g} 0 {tmax:.4g}",
              "wrdata isf.dat v(xv.n1) v(xv.n3) v(vbn) v(vbp)", "quit", ".endc"]
    return "\n".join(lines)


def kick_times(kicks, spacing):
    return [T_START + k * spacing for k in range(kicks)]


def kick_spacing(f_hz, kicks):
    # each kick a K-th of a period later in the cycle than the last
    return (KICK_PERIODS + 1 / kicks) / f_hz


def phase_steps(edges, kicks, node_edges, settle=SETTLE_PERIODS, spacing=KICK_PERIODS):
    """(x, dt, T) of each kick: its phase after the kicked node's last rising edge (0..1), from node_edges, and
    the delay of the edges it left behind, from edges of another node (a kick during the kicked node's own
    crossing may cross it twice). dt comes from a fit t_n = a + b n + c n^2 + dt [n after the kick] (c left out
    under 7 edges) over the edges from `spacing - settle` periods before the kick to the next kick, leaving out
    `settle` periods after this one."""
    edges, kicks, node_edges = (np.asarray(a, float) for a in (edges, kicks, node_edges))
    if edges.size < 8 or kicks.size < 1 or np.any(np.diff(edges) <= 0) or np.any(np.diff(node_edges) <= 0):
        raise measure.MeasureError("phase_steps: too few edges, no kicks, or edges out of order")
    period = float(np.median(np.diff(edges)))
    x, dt = [], []
    for k, t_kick in enumerate(kicks):
        end = kicks[k + 1] if k + 1 < kicks.size else t_kick + spacing * period
        before = np.nonzero((edges >= t_kick - (spacing - settle) * period) & (edges <= t_kick))[0]
        after = np.nonzero((edges >= t_kick + settle * period) & (edges < end))[0]
        last = node_edges[node_edges <= t_kick]
        if before.size < 2 or after.size < 2 or before.size + after.size < 5 or last.size == 0:
            raise measure.MeasureError(f"kick {k} at {t_kick * 1e9:.4f} ns: under 5 edges about it")
        n = np.concatenate([before, after])
        centre = (n - before[-1]).astype(float)
        step = np.concatenate([np.zeros(before.size), np.ones(after.size)])
        columns = [np.ones_like(centre), centre] + ([centre ** 2] if n.size >= 7 else []) + [step]
        coef, *_ = np.linalg.lstsq(np.column_stack(columns), edges[n], rcond=None)
        x.append(((t_kick - last[-1]) / coef[1]) % 1.0)
        dt.append(coef[-1])
    return np.array(x), np.array(dt), period


def isf_run(bench, band, vctrl, f_hz, kicks=KICKS, name="isf"):
    """One transient with `kicks` charge kicks: the sensitivity g(x) = dphi/dq (rad/C) at each kick's phase, the
    period, and the waveforms (t, n1, n3, vbn, vbp) of the clean periods before the first kick."""
    spacing = kick_spacing(f_hz, kicks)
    deck = ring_deck(bench, band, vctrl, kicks, spacing)
    bench.run(name, deck.replace("isf.dat", f"{name}.dat"))
    return read_isf(bench.dir / f"{name}.dat", bench.vdd, kicks, spacing)


def read_isf(path, vdd, kicks, spacing):
    """isf_run's figures from its table (t, n1, n3, vbn, vbp)."""
    table = measure.load_table(path, 8)
    t, n1 = table[:, 0], table[:, 1]
    edges = measure.crossings(t, n1, vdd / 2, "rise")
    edges = edges[edges > T_START / 2]
    # read the phase on n3, the node before the kicked one
    x, dt, period = phase_steps(measure.crossings(t, table[:, 3], vdd / 2, "rise"), kick_times(kicks, spacing), edges)
    # dphi = -2 pi dt / T: a kick that brings the edges earlier advances the phase
    g = -2 * math.pi * dt / period / KICK_CHARGE
    clean = t < T_START
    return {"x": x, "g": g, "period": period, "t": t[clean], "n1": n1[clean], "n3": table[clean, 3],
            "vbn": table[clean, 5], "vbp": table[clean, 7], "edges": edges}


# ---- device noise at the cycle's bias points


def stage_text(netlist):
    """vco_stage split into vco_stage_noise: the drains on the output of the devices whose gate is the input
    (the inverter) moved onto nodes of their own, each with a zero-volt sense source to the output and its
    current as a voltage, pull-up on port up, pull-down on port down."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    found = re.search(r"(?ms)^\.subckt vco_stage (.*?)$(.*?)^\.ends", text)
    if not found:
        raise BenchError(f"{netlist}: no subckt vco_stage")
    lines, moved = [], {}
    for line in found[2].splitlines():
        words = line.split()
        if words and words[0][0] in "Nn" and words[1:3] == ["out", "in"]:
            kind = "up" if "pmos" in words[5].lower() else "down"
            if kind in moved:
                raise BenchError(f"{netlist}: vco_stage has two {kind} devices on in and out")
            moved[kind] = words[0]
            line = " ".join([words[0], f"out_{kind}", *words[2:]])
        lines.append(line)
    if set(moved) != {"up", "down"}:
        raise BenchError(f"{netlist}: vco_stage's inverter (gate in, drain out) not found")
    head = f".subckt vco_stage_noise {found[1].strip()} up down"
    sense = ["vsense_up out_up out 0", "vsense_down out_down out 0",
             "hsense_up up vss vsense_up 1", "hsense_down down vss vsense_down 1"]
    return "\n".join([head, *lines, *sense, ".ends vco_stage_noise"])


def stage_pins(band):
    """The stage's static band controls: b0n, b1n and the quarter's one-hot select."""
    b = osc.bits(band)
    quarter = band >> 2
    return {"b0n": 1 - b[0], "b1n": 1 - b[1], **{f"s{q}": int(q == quarter) for q in range(4)}}


def cycle_points(ring, points=POINTS):
    """(x, v_in, v_out) at `points` phases of the last whole clean period, and the mean vbn and vbp over it."""
    t, edges = ring["t"], ring["edges"]
    edges = edges[edges < t[-1]]
    if edges.size < 2:
        raise measure.MeasureError("no whole clean period before the first kick")
    t0, t1 = edges[-2], edges[-1]
    x = (np.arange(points) + 0.5) / points
    times = t0 + x * (t1 - t0)
    inside = (t >= t0) & (t <= t1)
    return (x, np.interp(times, t, ring["n3"]), np.interp(times, t, ring["n1"]), float(ring["vbn"][inside].mean()),
            float(ring["vbp"][inside].mean()))


def frozen_deck(bench, band, v_in, v_out, vbn, vbp):
    """One held stage, its input and output pinned to each point's values in turn, the legs' gates at the running
    vbn and vbp (the bias's own noise is a source of its own), and the sense currents as voltages."""
    pins = stage_pins(band)
    lines = [stage_text(bench.netlist), ".param vsup={vdd}", "vsup vdd 0 {vsup}", "vss vss 0 0",
             f"vbn vbn vss {vbn:.5f}", f"vbp vbp vss {vbp:.5f}", "vdummy dummy vss 0 ac 1", "rdummy dummy vss 1k",
             *[f"v{name} {name} vss {bench.vdd * level:.4g}" for name, level in pins.items()],
             f"vin in vss {v_in[0]:.5f}", f"vout out vss {v_out[0]:.5f} ac 1",
             f"xs in out vbp vbn {' '.join(pins)} vdd vss up down vco_stage_noise", "htotal total vss vout 1",
             NOISE_OPTIONS, ".control", "set noaskquit"]
    for j in range(len(v_in)):
        lines += [f"alter vin dc = {v_in[j]:.5f}", f"alter vout dc = {v_out[j]:.5f}"]
        for k, part in enumerate(PARTS):
            # each noise run adds two plots: noise1 and noise2, then noise3 and noise4, ...
            plot = 2 * (len(PARTS) * j + k) + 1
            lines += [f"noise v({part}) vdummy {NOISE_SWEEP}", f"wrdata noise_{part}{j}.dat noise{plot}.onoise_spectrum"]
        lines += [f"ac lin 1 {F_CAP:.4g} {F_CAP:.4g}", "print imag(i(vout))"]
    return "\n".join(lines + ["quit", ".endc"])


def noise_table(path):
    """(f, S) of an ngspice onoise table: S in units^2/Hz."""
    table = measure.load_table(path, 2)
    if np.any(table[:, 0] <= 0) or np.any(table[:, 1] < 0):
        raise measure.MeasureError(f"{path}: a frequency or a density not positive")
    return table[:, 0], table[:, 1] ** 2


def white_and_flicker(f, S):
    """(W, F) of the least-squares fit S = W + F / f, each at least 0."""
    f, S = np.asarray(f, float), np.asarray(S, float)
    if f.size < 3 or f.shape != S.shape or not np.all(np.isfinite(S)):
        raise measure.MeasureError("white_and_flicker: three points or more of equal arrays wanted")
    if not np.any(S > 0):
        return 0.0, 0.0
    # fit in relative error, so the white floor counts as much as the flicker end
    scale = np.maximum(S, 1e-6 * S.max())
    basis = np.column_stack([np.ones_like(f), 1 / f]) / scale[:, None]
    (W, F), *_ = np.linalg.lstsq(basis, S / scale, rcond=None)
    return max(float(W), 0.0), max(float(F), 0.0)


def stage_noise(bench, band, ring, name="stage_noise"):
    """Each branch's white (A^2/Hz) and flicker (A^2) noise current into the node at POINTS phases of the cycle,
    and the node's capacitance at the cycle's points (F)."""
    x, v_in, v_out, vbn, vbp = cycle_points(ring)
    log = bench.run(name, frozen_deck(bench, band, v_in, v_out, vbn, vbp))
    branches = {"up": [], "down": [], "rest": []}
    for j in range(len(x)):
        parts = {}
        for part in PARTS:
            f, S = noise_table(bench.dir / f"noise_{part}{j}.dat")
            parts[part] = S
        rest = np.maximum(parts["total"] - parts["up"] - parts["down"], 0.0)
        for branch, S in (("up", parts["up"]), ("down", parts["down"]), ("rest", rest)):
            branches[branch].append(white_and_flicker(f, S))
    caps = [abs(float(v)) / (2 * math.pi * F_CAP) for v in
            re.findall(r"(?m)^imag\(i\(vout\)\)\s*=\s*([-+\d.eE]+)", log)]
    if len(caps) != len(x):
        raise measure.MeasureError(f"{name}: {len(caps)} node capacitances printed, {len(x)} wanted")
    # q_max = C (V_max - V_min) over the clean period
    last = ring["t"] >= ring["t"][-1] - ring["period"]
    cap = float(np.mean(caps))
    return {"x": x, "white": {b: np.array([w for w, _ in v]) for b, v in branches.items()},
            "flicker": {b: np.array([fl for _, fl in v]) for b, v in branches.items()}, "cap": cap,
            "q_max": cap * float(np.ptp(ring["n1"][last])), "v_in": v_in, "v_out": v_out}


# ---- the bias and the pump


def bias_deck(vctrl):
    """The bias at the lock point; its noise on vbn - vbp (both move the ring's current the same way) referred to
    vctrl, whose source carries the ac input."""
    return "\n".join([".param vsup={vdd}", "vsup vdd 0 {vsup}", "vss vss 0 0", "iref iref vss 20u",
                      f"vc vctrl vss {vctrl:.5f} ac 1", "xb iref vctrl vmid pb nb vbp vbn vhi vlo vdd vss bias",
                      *[f"cw_{n} {n} vss {{cw}}" for n in ("iref", "vctrl", "vmid", "pb", "nb", "vbp", "vbn", "vhi",
                                                          "vlo")],
                      NOISE_OPTIONS, ".control", "set noaskquit", f"noise v(vbn, vbp) vc {NOISE_SWEEP}",
                      "setplot noise1", "wrdata noise_bias.dat inoise_spectrum", "quit", ".endc"])


def pump_deck(icp, vctrl, start=False, name="noise_pump"):
    """The pump with up and dn both on (the PFD's reset pulse in lock), vctrl held at the lock point by a source
    whose current, the pump's output, is read as a voltage. With start, the deck's second try: a 1 Tohm shunt on
    every node and a start for the dummy node, which both switches leave to leakage alone."""
    pins = " ".join("vsup_n" if bit else "vss" for bit in osc.bits(icp, 3))
    return "\n".join([".param vsup={vdd}", "vsup vdd 0 {vsup}", "vsupn vsup_n 0 {vsup}", "vss vss 0 0",
                      "iref iref vss 20u", "vdummy dummy vss 0 ac 1", "rdummy dummy vss 1k",
                      "xb iref vctrl_b vmid pb nb vbp vbn vhi vlo vdd vss bias", "vcb vctrl_b vss {vsup/2}",
                      f"vc vctrl vss {vctrl:.5f}", "hpump pump vss vc 1",
                      f"xcp vsup_n vss vsup_n vss vss vmid vctrl pb nb {pins} vdd vss cp",
                      *[f"cw_{n} {n} vss {{cw}}" for n in ("iref", "vctrl", "vmid", "pb", "nb", "vbp", "vbn")],
                      NOISE_OPTIONS, *(PUMP_START if start else []), ".control", "set noaskquit",
                      f"noise v(pump) vdummy {NOISE_SWEEP}", "setplot noise1", f"wrdata {name}.dat onoise_spectrum",
                      "quit", ".endc"])


def bias_noise(bench, vctrl):
    """(W, F) of the bias's noise referred to vctrl, V^2/Hz and V^2."""
    bench.run("noise_bias", bias_deck(vctrl))
    return white_and_flicker(*noise_table(bench.dir / "noise_bias.dat"))


def pump_noise(bench, icp, vctrl):
    """(W, F) of the pump's output noise current with up and dn on, A^2/Hz and A^2."""
    name = "noise_pump"
    try:
        bench.run(name, pump_deck(icp, vctrl))
    except BenchError:
        log = bench.dir / f"{name}.log"
        if not (log.exists() and OP_FAILED.search(log.read_text())):
            raise
        bench.say(f"{name}: no operating point; again with the shunt and the dummy node's start")
        name = "noise_pump_start"
        bench.run(name, pump_deck(icp, vctrl, start=True, name=name))
    return white_and_flicker(*noise_table(bench.dir / f"{name}.dat"))


# ---- the sources together


def edge_jitter(stages, temp_c):
    """A short estimate, not a simulation: kT/C on each switching node of an edge path, read at a kit gate's
    slope, the nodes' noise taken as independent (s rms an edge)."""
    kT = pll.BOLTZMANN * (temp_c + 273.15)
    # sigma_t^2 = stages kT / (C slew^2)
    return math.sqrt(stages * kT / STAGE_CAP) / STAGE_SLEW


def sources(bench, band, icp, vctrl, f_hz, kicks=KICKS, t_reset=None):
    """Every source's noise, ready for pll.noise_sources: the ring's sensitivity and cyclostationary noise,
    the bias, the pump (scaled by the reset pulse's duty) and the dividers' and post-divider's edge jitter."""
    bench.say(f"ring at band {band}, vctrl {vctrl:.4f} V: {kicks} charge kicks of {KICK_CHARGE * 1e15:.1f} fC")
    ring = isf_run(bench, band, vctrl, f_hz, kicks)
    bench.say(f"ring period {ring['period'] * 1e12:.2f} ps; device noise at {POINTS} points of the cycle")
    noise = stage_noise(bench, band, ring)
    bench.say("bias noise on vbn - vbp and the pump's with up and dn on")
    bias = bias_noise(bench, vctrl)
    pump = pump_noise(bench, icp, vctrl)
    return {"isf_x": ring["x"], "isf_g": ring["g"], "period": ring["period"], "stage": noise, "bias": bias,
            "pump_on": pump, "t_reset": t_reset,
            "div_jitter": edge_jitter(DIVIDER_EDGE_STAGES, bench.temp),
            "postdiv_jitter": edge_jitter(POSTDIV_EDGE_STAGES, bench.temp)}


def write_table(path, f, spectra):
    """The output phase noise by source, rad^2/Hz, one column a source."""
    names = list(spectra)
    lines = ["f_hz," + ",".join(names)]
    lines += [f"{fk:.6g}," + ",".join(f"{spectra[n][k]:.6g}" for n in names) for k, fk in enumerate(f)]
    Path(path).write_text("\n".join(lines) + "\n")


# ---- the ring alone, outside the model bench


def ring_figures(x, g, stage, period):
    """Gamma_rms, Gamma_dc, q_max, the free-running ring's phase noise L = S_phi / 2 at 1 and 10 MHz and its
    jitter over the integration band (no loop)."""
    gamma_rms, gamma_dc = pll.isf_figures(x, g, stage["q_max"])
    L = 10 * np.log10(pll.ring_phase_noise(np.array([1e6, 1e7]), x, g, stage) / 2)
    f = pll.offsets()
    free = pll.integrated_jitter(f, pll.ring_phase_noise(f, x, g, stage), 1 / period)
    return {"gamma_rms": gamma_rms, "gamma_dc": gamma_dc, "q_max_fc": stage["q_max"] * 1e15,
            "ring_l_1mhz_dbc": float(L[0]), "ring_l_10mhz_dbc": float(L[1]), "ring_free_jitter_ps": free * 1e12}


def ring_alone(args):
    """The ring's sensitivity and device noise at a given band and vctrl, for the kick-count check."""
    global STEPS_PER_CYCLE, KICK_CHARGE
    STEPS_PER_CYCLE, KICK_CHARGE = args.steps, args.charge
    corner_setup(args.corner, args.out.resolve(), ["bias", "vco"])
    bench = Bench("noise")
    try:
        ring = isf_run(bench, args.band, args.vctrl, 6.0e9, args.kicks)
        stage = stage_noise(bench, args.band, ring)
    except (BenchError, measure.MeasureError) as error:
        bench.fail(str(error))
    figures = ring_figures(ring["x"], ring["g"], stage, ring["period"])
    bench.report({"kicks": args.kicks, "steps": args.steps, "charge_fc": args.charge * 1e15,
                  "f_ghz": 1e-9 / ring["period"], **figures})


# ---- the plot


def read_csv(path):
    """The named columns of a table of numbers with a header line."""
    path = Path(path)
    if not path.exists():
        raise measure.MeasureError(f"{path}: no such table")
    names = path.read_text().splitlines()[0].split(",")
    try:
        data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    except ValueError as bad:
        raise measure.MeasureError(f"{path}: unparsed line ({bad})") from None
    if data.shape[1] != len(names) or data.shape[0] < 2:
        raise measure.MeasureError(f"{path}: {data.shape[1]} columns under {len(names)} names")
    return {name: data[:, k] for k, name in enumerate(names)}


def plot(args):
    """doc/phase_noise_tt.png: the output phase noise by source and the ring's sensitivity, from a run of bench
    model at tt."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    found = sorted(Path(args.run).rglob("phase_noise.csv"))
    if len(found) != 1:
        raise SystemExit(f"plot: {len(found)} phase_noise.csv under {args.run}, one wanted")
    table = read_csv(found[0])
    isf = read_csv(found[0].parent / "isf.csv")
    f = table.pop("f_hz")
    f0 = 24 * 250e6
    total = sum(table.values())
    print(f"plot: {found[0]}", flush=True)
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.6), gridspec_kw={"width_ratios": [2.2, 1]})
    for name, S in table.items():
        share = pll.integrated_jitter(f, S, f0) * 1e12
        left.semilogx(f, 10 * np.log10(np.maximum(S, 1e-30) / 2), label=f"{name} {share:.2f} ps")
    left.semilogx(f, 10 * np.log10(total / 2), "k--", lw=1.5,
                  label=f"total {pll.integrated_jitter(f, total, f0) * 1e12:.2f} ps")
    left.set(xlabel="offset (Hz)", ylabel="L (dBc/Hz)", ylim=(-170, -80))
    left.grid(True, which="both", alpha=0.3)
    left.legend(fontsize=7, title="rms, 1 to 125 MHz", title_fontsize=7)
    right.plot(isf["x"], isf["g_rad_per_fc"], "o-", ms=3)
    right.set(xlabel="phase after n1 rises (cycles)", ylabel="dphi/dq (rad/fC)")
    right.grid(True, alpha=0.3)
    figure.suptitle(f"Output phase noise at 6.0 GHz by source, tt (estimate; bench model, {measure.run_name()})", fontsize=9)
    figure.tight_layout()
    figure.savefig(args.png, dpi=90)
    print(f"plot: wrote {args.png}")


def main():
    parser = argparse.ArgumentParser(description="the noise runs outside bench model")
    commands = parser.add_subparsers(dest="command", required=True)
    ring = commands.add_parser("ring", help="the ring's sensitivity and device noise at one band and vctrl")
    ring.add_argument("--corner", default="tt")
    ring.add_argument("--out", type=Path, required=True)
    ring.add_argument("--band", type=int, required=True)
    ring.add_argument("--vctrl", type=float, required=True)
    ring.add_argument("--kicks", type=int, default=KICKS)
    ring.add_argument("--steps", type=int, default=STEPS_PER_CYCLE, help="time points a cycle")
    ring.add_argument("--charge", type=float, default=KICK_CHARGE, help="charge of a kick, C")
    ring.set_defaults(action=ring_alone)
    drawing = commands.add_parser("plot", help="the phase noise plot from a run of bench model")
    drawing.add_argument("run", type=Path)
    drawing.add_argument("png", type=Path)
    drawing.set_defaults(action=plot)
    args = parser.parse_args()
    args.action(args)


if __name__ == "__main__":
    main()
