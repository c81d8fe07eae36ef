#!/usr/bin/env python3
"""Bench loop: the settling run, ten cycles of the transistor loop, and the whole transistor loop."""
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import minimize_scalar

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
# import the model package before benches/ (which holds a model.py of its own) comes first on the path
sys.path.insert(0, str(ROOT))
from model import fit as model_fit, pll  # noqa: E402
sys.path.insert(0, str(BENCHES))
import measure  # noqa: E402
import osc  # noqa: E402
from measure import MeasureError  # noqa: E402
from spice import ERRORS, STALL, Bench, BenchError, corner_setup  # noqa: E402

CELLS = ["pfd", "cp", "lpf", "bias", "vco", "prescaler", "counters", "lockwin", "refmon", "postdiv"]
FREF = 250e6
T_REF = 1 / FREF
N, P, S = 24, 6, 0
F_TARGET = N * FREF
LOCK_LIMIT = 50e-12          # lock: |t_fb - t_ref| under this for LOCK_CYCLES reference edges
LOCK_CYCLES = 32
STEP = 200e-12               # reference phase step of the settling run
SETTLING_STEPS = [50e-12, 40e-12, 35e-12, 20e-12]   # its maximum steps, tried in turn while ngspice stalls: at
                             # ff_cold 50 and 40 ps stalled in the first 10 ns, 35 ps ran whole in 72 s, 20 ps in 80 s
SETTLE_TOL = 20e-12
OSC_EDGE_LIMIT = 2e-12       # the behavioural ring's fb edges against its own table: the settling run's own check
OFFSET = 30e-12              # reference offset of the transistor cycles, early then late
CYCLE_STEPS = [5e-12, 4e-12, 3.2e-12]   # the transistor cycles' maximum time steps, tried in turn: at tt 5 ps
                                        # took 37,000 Newton iterations where 4 ps took 43,500 (4.4 and 4.2 a
                                        # point); 6 ps stalled on fb at 10 iterations a point
# where the first steps stall, each stall costs its part of a run and the tune and ring run again: at ff_hot the
# cycles stalled at 5 ps 8.4 ns in; at ff_cold every deck with the transistor ring stalled at 3.6..5 ps (the ring
# run at 4 and 5 ps, the tune at 3.6..4.5 ps, the cycles at 3.6 ps 14.5 ns in, at 9 Newton iterations a point
# where 3.2 ps took 4), while the cycles ran whole at 3.2 ps (runs of 2026-12-21 on 8357930's circuits); in CI's
# run of 923e4bb 3.2 ps stalled at ff_cold and 2.8 ps ran whole, so ff_cold starts there
CYCLE_STEPS_AT = {"ff_hot": [4e-12, 3.2e-12], "ff_cold": [2.8e-12, 2.4e-12]}
SHIFTS = (0.0, 1e-3, 2e-3)   # V: a tune or ring run that stalls runs again at its step with vctrl this much higher
                             # (at tt the tune stalled at 5 ps 2 ns in, and the ring run and cycles then ran at 4 ps)
# at tt the tune at 0 mV stalls at 5 ps 2.05 ns in (node xv0.x1.sn) and runs whole at 1 mV, so it starts there
TUNE_SHIFTS_AT = {"tt": (1e-3, 2e-3)}
CYCLES = 10
RING_T, RING_FROM = 5.0e-9, 3.0e-9   # ring run: its length, and the start of the periods it counts (about 12):
# with the bias held the ring runs at its rate within 0.5 ns at tt, but at ff_hot its band plates, held only by
# their resistors, settle for ns (5.77 GHz at 0.5 ns, 5.97 at 2, 5.99 at 5, 6.00 at 15): a 1..3 ns count read
# 5.942 GHz, and the cycles, begun at fb's first edge at 3.6 ns, started 32 ps fast in their first cycle
RING_PERIODS = 10
T_ARM = 0.5e-9               # transistor cycles: the reference starts on fb's first rising edge after this
BIAS_HOLD = (300e-12, 10e-12)   # the bias lines held at the start, then let go over (see bias_hold)
START_LAG = 200e-12          # settling run: fb's first edge behind the reference's first edge
RING_FIRST_EDGE = 0.4        # the behavioural ring's first edge, in its periods: d_osc let one at 17 ps pass
                             # unseen (one at 42 ps it took), and fb came a ring period late
T_STEP = (0.3e-6, 1.16e-6)   # phase step times: the short run (lock by 0.17 us: ss_cold, vctrl 23 mV from vmid,
                             # locked at 0.14 us), and the run that leaves the whole 1 us for lock
T_AFTER = 0.12e-6            # settling run: time kept after the step, 30 edges (ss_hot settled after 17, and at
                             # every corner 30 edges read the transistors' figures as 40 did)
STATIC_EDGES = 16            # reference edges before the step for the stand-in's and the PFD's steady figures
TAIL_EDGES = 40              # reference edges before the step that give the lock's tail
TAIL_TAUS = np.geomspace(16e-9, 4e-6, 60)   # its time constants tried (R1 C1 is 46..69 ns over the corners)
CW_FIN = 0.04e-15            # gate capacitance a fin near threshold (ngspice, 7nm_TT)
# the operating point of pfd, cp and bias: without 1 nA/V from every node, Newton, gmin and source stepping
# all fail at ss_cold and ff_cold (iref and the pump's nodes go to nan); a shunt on any one node of the pump's
# matching loop or the bias did not serve
PULSE_OFFSETS = (0.0, STEP)  # the pulse run's cycles: fb on the reference (lock), then fb the step ahead of it
PULSE_STEPS = [5e-12, 4e-12]   # its maximum steps (10 ps stalled at tt on node iref)
KLU = ".options klu"          # the uic decks with the transistor ring: the same points and iterations as Sparse
                             # (vctrl within 1 uV over 6 ns of the cycles at tt), a third less factor time; the
                             # tune's operating point with KLU printed "singular matrix" at tt and ff_cold
RSHUNT_NOTE = "1 nA/V from every node (1e-5 of Icp at vmid): the operating point converges at the cold corners"
PINS = ("ref iref rst_n b0 b1 b2 b3 p0 p1 p2 s0 s1 s2 icp0 icp1 icp2 sel0 sel1 gate_l hold_l clr heal_clr "
        "clk_tile fb inwin refwin lor fbdead gate heal vhi vlo").split()
LOGIC_INPUTS = ["fb", "inwin", "refwin", "lor", "fbdead", "heal", "vhi", "vlo"]


# ---- measurements

def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def nearest_band(f_vmid, target=F_TARGET):
    """The band whose f at vmid is nearest the target, as the search's last count picks it."""
    found = {b: f for b, f in f_vmid.items() if math.isfinite(f)}
    if not found:
        raise MeasureError("no band oscillated at vmid")
    return min(found, key=lambda b: abs(found[b] - target))


def vctrl_for(vctrls, freqs, target=F_TARGET):
    """The vctrl where a band's f(vctrl) meets the target, by linear interpolation between its points."""
    v, f = np.asarray(vctrls, float), np.asarray(freqs, float)
    keep = np.isfinite(f)
    v, f = v[keep], f[keep]
    order = np.argsort(v)
    v, f = v[order], f[order]
    if v.size < 2 or np.any(np.diff(f) <= 0):
        raise MeasureError("the band's f(vctrl) does not rise through its points")
    if not f[0] <= target <= f[-1]:
        raise MeasureError(f"the band spans {f[0] / 1e9:.3f}..{f[-1] / 1e9:.3f} GHz, not {target / 1e9:.3f} GHz")
    return float(np.interp(target, f, v))


def osc_counts(osc_edges, fb_edges):
    """Oscillator rising edges in each fb period (fb_k, fb_k+1]."""
    osc_edges, fb_edges = np.asarray(osc_edges, float), np.asarray(fb_edges, float)
    if fb_edges.size < 2:
        raise MeasureError(f"{fb_edges.size} fb edges, at least 2 wanted")
    index = np.searchsorted(osc_edges, fb_edges, side="right")
    return [int(k) for k in np.diff(index)]


def count_errors(counts, n=N):
    """fb periods whose oscillator count is not n."""
    if not counts:
        raise MeasureError("no fb period to count")
    return sum(1 for c in counts if c != n)


def sign_ok(errors, half, cycles=CYCLES):
    """1 when vctrl moved the ring to cancel both offsets, read from the phase it gained in each half.

    errors: t_fb - t_ref at the reference's edges 0..cycles, the reference early (fb behind, errors > 0) at
    edges 1..half and late at edges half+1..cycles. Between two edges of one half the reference's offset is
    the same and the divider's count is N (row loop_count), so a change of t_fb - t_ref is the phase that the
    ring gained through vctrl: it must fall over the early half (the ring sped up) and rise over the late half.
    The filter's settled charge cannot tell this, since a type-II loop returns it to its old value once the
    offset is cancelled."""
    errors = np.asarray(errors, float)
    if errors.ndim != 1 or errors.size < cycles + 1 or not 1 < half < cycles - 1:
        raise MeasureError(f"sign check: {errors.size} phase errors for {cycles} cycles split at {half}")
    if not np.all(np.isfinite(errors[1:cycles + 1])):
        raise MeasureError("sign check: a reference edge has no fb edge within reach")
    gain_early, gain_late = errors[1] - errors[half], errors[half + 1] - errors[cycles]
    return int(gain_early > 0 and gain_late < 0)


def power_mw(t, i_supply, vdd, t0, t1):
    """Mean power drawn from a supply over [t0, t1], mW; ngspice gives a delivering source negative current."""
    t, i_supply = np.asarray(t, float), np.asarray(i_supply, float)
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasureError(f"power window {t0:.4g}..{t1:.4g} s outside the run")
    grid = np.concatenate(([t0], t[(t > t0) & (t < t1)], [t1]))
    current = np.interp(grid, t, i_supply)
    return float(-np.trapezoid(current, grid) / (t1 - t0) * vdd * 1e3)


def lock_figures(ref_edges, errors, t_start, t_end=math.inf):
    """lock_us from t_start to the first edge that opens LOCK_CYCLES edges under the limit, and lock_held:
    every edge from there up to t_end under the limit. (nan, 0) without lock."""
    ref_edges, errors = np.asarray(ref_edges, float), np.asarray(errors, float)
    if ref_edges.shape != errors.shape:
        raise MeasureError("lock: one error a reference edge wanted")
    before = ref_edges < t_end
    start = measure.lock_index(errors[before], LOCK_LIMIT, LOCK_CYCLES)
    if start is None:
        return math.nan, 0
    return (ref_edges[start] - t_start) * 1e6, int(measure.lock_held(errors[before], start, LOCK_LIMIT))


def lock_tail(ref_edges, errors, t_step, edges=TAIL_EDGES):
    """(static, amplitude, tau) of the lock's tail before t_step: the errors of the last `edges` reference edges
    fitted by static + amplitude exp(-(t - t_step) / tau), by least squares (tau over TAIL_TAUS, then refined
    between its neighbours). The loop is
    still settling from its lock when the step comes (its slow mode, about R1 C1), and that tail runs on under the
    step's response."""
    ref_edges, errors = np.asarray(ref_edges, float), np.asarray(errors, float)
    before = ref_edges < t_step
    t, e = ref_edges[before][-edges:], errors[before][-edges:]
    if t.size < edges or not np.all(np.isfinite(e)):
        raise MeasureError(f"step: {t.size} reference edges before the step with an fb edge each, {edges} wanted")
    def fitted(log_tau):
        basis = np.column_stack([np.ones_like(t), np.exp(-(t - t_step) / math.exp(log_tau))])
        coef = np.linalg.lstsq(basis, e, rcond=None)[0]
        return float(np.sum((basis @ coef - e) ** 2)), float(coef[0]), float(coef[1])
    grid = np.log(TAIL_TAUS)
    k = int(np.argmin([fitted(x)[0] for x in grid]))
    low, high = grid[max(k - 1, 0)], grid[min(k + 1, grid.size - 1)]
    log_tau = minimize_scalar(lambda x: fitted(x)[0], bounds=(low, high), method="bounded",
                              options={"xatol": 1e-6}).x
    _, static, amplitude = fitted(log_tau)
    return static, amplitude, math.exp(log_tau)


def step_trace(ref_edges, errors, t_step):
    """(t, err) after a reference step at t_step: t from the first moved edge, err less the lock's tail
    (lock_tail) carried on to each edge; and the static error that tail settles to."""
    ref_edges, errors = np.asarray(ref_edges, float), np.asarray(errors, float)
    after = ref_edges >= t_step
    if after.sum() < 2:
        raise MeasureError("step: too few reference edges after the step")
    static, amplitude, tau = lock_tail(ref_edges, errors, t_step)
    err = errors[after] - static - amplitude * np.exp(-(ref_edges[after] - t_step) / tau)
    if not np.all(np.isfinite(err)):
        raise MeasureError("step: a reference edge after the step has no fb edge within reach")
    return ref_edges[after] - ref_edges[after][0], err, static


def osc_edge_error(t, vctrl, fb, cntl, rate, t_step, count=N, before=STATIC_EDGES):
    """The behavioural ring's largest edge error in one fb period after t_step (s): the ring's cycles between two
    of fb's edges by the integral of its own table rate(vctrl) over the run's vctrl, less the divider's count and
    less its median over the `before` periods before the step (a steady part the loop takes as a static offset),
    over the ring's rate. The stand-in's own error, not the loop's."""
    t, vctrl, fb = np.asarray(t, float), np.asarray(vctrl, float), np.asarray(fb, float)
    # two time points closer than wrdata's nine digits print as one time: a repeat, never a fall
    if t.ndim != 1 or t.shape != vctrl.shape or t.size < 2 or np.any(np.diff(t) < 0):
        raise MeasureError("ring edges: one vctrl a time point and times that never fall wanted")
    if not np.all(np.isfinite(vctrl)):
        raise MeasureError("ring edges: vctrl is missing at a time point")
    f = np.interp(vctrl, cntl, rate)
    phase = np.concatenate(([0.0], np.cumsum((f[1:] + f[:-1]) / 2 * np.diff(t))))
    fb = fb[(fb >= t[0]) & (fb <= t[-1])]
    cycles = np.diff(np.interp(fb, t, phase)) - count
    starts = fb[:-1]
    pre, post = cycles[starts < t_step][-before:], cycles[starts >= t_step]
    if pre.size < before or post.size < 2:
        raise MeasureError(f"ring edges: {pre.size} fb periods before the step and {post.size} after it")
    return float(np.max(np.abs(post - np.median(pre)) / np.interp(starts[starts >= t_step], t, f)))


def trusted_ring(osc_edge, limit=OSC_EDGE_LIMIT):
    """The behavioural ring's edge error, refused at limit or over (or not a number): the settling run's own check."""
    if not osc_edge < limit:
        raise MeasureError(f"settling run: the behavioural ring put an fb edge {osc_edge * 1e12:.2f} ps off its own "
                           f"table (under {limit * 1e12:.0f} ps wanted)")
    return osc_edge


def model_settling(params, band, icp, settle):
    """The model's settling run from the transistor run's own start: its first reference edge and fb's lag
    behind it at the PFD, vctrl at vmid, the same step time; its trace taken as step_trace takes the
    transistors' (less its own lock's tail), and as many edges after the step."""
    ref, errors = np.asarray(settle["ref"], float), np.asarray(settle["errors"], float)
    if ref.size == 0 or not math.isfinite(errors[0]):
        raise MeasureError("model: the settling run's first reference edge has no fb edge beside it")
    count = len(settle["t"])
    ref_m, err_m = pll.settling_run(params, band, icp, ref[0], errors[0], settle["t_step"], count, STEP)
    t, err, static = step_trace(ref_m, err_m, settle["t_step"])
    lock_us, _ = lock_figures(ref_m, err_m, 0.0, settle["t_step"])
    return dict(t=t[:count], err=err[:count], static=static, lock_us=lock_us)


def step_figures(t_tr, err_tr, t_mod, err_mod, tol=SETTLE_TOL):
    """Settling time to tol and peak error of both step traces, and their disagreements. Both traces come from
    one definition (step_trace), so a first error of the other sign is a fault, never a sign to flip."""
    if len(t_tr) == 0 or len(t_mod) == 0:
        raise MeasureError("step: an empty trace")
    if err_tr[0] * err_mod[0] <= 0:
        raise MeasureError(f"step: the transistors' first error {err_tr[0] * 1e12:.1f} ps and the model's "
                           f"{err_mod[0] * 1e12:.1f} ps are not of one sign")
    settle_tr, peak_tr = pll.settling_time(t_tr, err_tr, tol), pll.peak_error(t_tr, err_tr)
    settle_mod, peak_mod = pll.settling_time(t_mod, err_mod, tol), pll.peak_error(t_mod, err_mod)
    return {"settling_settle_ns": settle_tr * 1e9, "model_settle_ns": settle_mod * 1e9,
            "settling_peak_ps": peak_tr * 1e12, "model_peak_ps": peak_mod * 1e12,
            "settle_err_pct": disagreement_pct(settle_mod, settle_tr),
            "peak_err_pct": disagreement_pct(peak_mod, peak_tr)}


def disagreement_pct(model, transistors):
    """100 |model - transistors| / transistors."""
    if not (math.isfinite(model) and math.isfinite(transistors)) or transistors == 0:
        return math.nan
    return 100 * abs(model - transistors) / abs(transistors)


def edges(table, column, level):
    return measure.crossings(table[:, 0], table[:, column], level, "rise")


# ---- decks

def lpf_nodes():
    """The filter's inner nodes (its capacitors' top plates), read from circuits/lpf.sp."""
    text = (ROOT / "circuits" / "lpf.sp").read_text()
    block = re.search(r"(?ms)^\.subckt lpf (.*?)$(.*?)^\.ends", text)
    if not block:
        raise BenchError("circuits/lpf.sp: no subckt lpf")
    ports = set(block[1].split())
    nodes = set()
    for line in block[2].splitlines():
        parts = line.split(";")[0].split()
        if parts and parts[0][0] in "RCrc" and not parts[0].lower().startswith("cw"):
            nodes.update(parts[1:3])
    return sorted(nodes - ports - {"0"})


def ring_gate_fins(path=ROOT / "circuits" / "vco.sp", cell="vco", ports=("vbp", "vbn")):
    """Fins whose gates are on each of a cell's ports, through every level of its subcircuits: the ring's load
    on its bias lines, read from circuits/vco.sp."""
    text = re.sub(r"\n\+", " ", Path(path).read_text()).lower()
    cells = {}
    for block in re.finditer(r"(?ms)^\.subckt\s+(\S+)([^\n]*)$(.*?)^\.ends", text):
        cells[block[1]] = ([w for w in block[2].split() if "=" not in w and w != "params:"], block[3])

    def fins_on(name, net):
        if name not in cells:
            raise BenchError(f"{path}: no subckt {name}")
        total = 0
        for line in cells[name][1].splitlines():
            words = line.split(";")[0].split()
            if not words or words[0].startswith("*"):
                continue
            nodes = [w for w in words[1:] if "=" not in w]
            if words[0][0] == "n":
                values = dict(w.split("=", 1) for w in words[1:] if "=" in w)
                if len(nodes) != 5 or not re.fullmatch(r"\d+", values.get("nfin", "")):
                    raise BenchError(f"{path}: device line not read: {line.strip()}")
                if nodes[1] == net:
                    total += int(values["nfin"]) * int(values.get("m", "1"))
            elif words[0][0] == "x":
                inner, pins = nodes[-1], nodes[:-1]
                if inner not in cells or len(pins) != len(cells[inner][0]):
                    raise BenchError(f"{path}: instance line not read: {line.strip()}")
                total += sum(fins_on(inner, port) for pin, port in zip(pins, cells[inner][0]) if pin == net)
        return total
    if cell not in cells:
        raise BenchError(f"{path}: no subckt {cell}")
    missing = [port for port in ports if port not in cells[cell][0]]
    if missing:
        raise BenchError(f"{path}: subckt {cell} has no port {', '.join(missing)}")
    return {port: fins_on(cell, port) for port in ports}


def tied(names, value, high="vlog"):
    """Logic pins tied to the code's levels."""
    return [f"r{n} {n} {high if bit else 0} 1" for n, bit in zip(names, bits(value, len(names)))]


def code_pins(band, icp, sel=0):
    lines = tied(["b0", "b1", "b2", "b3"], band) + tied(["p0", "p1", "p2"], P) + tied(["s0", "s1", "s2"], S)
    return lines + tied(["icp0", "icp1", "icp2"], icp) + tied(["sel0", "sel1"], sel)


def loads():
    """The logic's inputs (a kit inverter each) and the tile's 50 fF."""
    lines = [f"xl{n} 0 vdrv {n} {n}_l INVx1_ASAP7_75t_L" for n in LOGIC_INPUTS]
    return lines + [f"cw_{n}_l {n}_l 0 {{cw}}" for n in LOGIC_INPUTS] + ["cload clk_tile 0 50f"]


def curve_table(points, vdd, n=1, step=5e-3):
    """The ring's rate against vctrl for the behavioural ring: the model's monotone cubic through the band's
    points (held at its ends, as the model holds it), sampled every step volts, over n."""
    from scipy.interpolate import PchipInterpolator
    v, f = np.array(sorted(p for p in points if math.isfinite(p[1]))).T
    shape = PchipInterpolator(v, f, extrapolate=False)
    grid = np.append(np.arange(v[0], v[-1], step), v[-1])
    cntl = np.concatenate(([0.0], grid, [vdd]))
    rate = np.concatenate(([f[0]], shape(grid), [f[-1]])) / n
    return cntl, rate


def ring_start(f_ring, t_fb, n=N):
    """(init_phase in degrees, the divider's count before the run, fb's first edge) for the behavioural ring at
    f_ring: d_osc rises where its phase crosses 180 degrees, and d_fdiv raises fb on the ring edge that takes its
    count past n (to 1). fb's first edge is t_fb, or up to RING_FIRST_EDGE of a ring period later, so that the
    ring's first edge comes that late."""
    if not (f_ring > 0 and t_fb > 0 and n >= 2):
        raise MeasureError("ring start: a rate, fb's first edge and a ratio wanted")
    if (t_fb * f_ring) % 1 < RING_FIRST_EDGE:
        t_fb += (RING_FIRST_EDGE - (t_fb * f_ring) % 1) / f_ring
    before = math.floor(t_fb * f_ring)          # ring edges before fb's first
    if before >= n - n // 2:
        raise MeasureError(f"ring start: {before} ring edges before fb's first, under {n - n // 2} wanted")
    return (180 - 360 * t_fb * f_ring) % 360, n - before, t_fb


def settling_deck(band, icp, points, vdd, t_step, t_stop):
    """Transistor pfd, cp, lpf and bias with the behavioural ring and divider; a reference step at t_step."""
    cntl, rate = curve_table(points, vdd)
    t_first = 1.0e-9
    phase, count, _ = ring_start(float(np.interp(vdd / 2, cntl, rate)), t_first + START_LAG)
    ref, t, k = ["0 0"], t_first, 0
    while t < t_stop:
        shift = STEP if t >= t_step else 0.0
        for dt, level in ((-10e-12, 0), (10e-12, 1), (T_REF / 2 - 10e-12, 1), (T_REF / 2 + 10e-12, 0)):
            ref.append(f"{t + shift + dt:.6g} {'{vdd}' if level else 0}")
        k += 1
        t = t_first + k * T_REF
    fins = ring_gate_fins()
    lines = ["vsup vdd 0 {vdd}", "vdrv vdrv 0 {vdd}", "vlog vlog 0 {vdd}", "irf iref 0 20u",
             f"vrs refs 0 pwl({' '.join(ref)})",
             "xdr refs ref vdrv 0 drive",
             *tied(["icp0", "icp1", "icp2"], icp),
             "* hold vctrl at vmid, as the band search leaves it, until 0.5 ns",
             "vhs holds 0 pwl(0 {vdd} 0.5n {vdd} 0.52n 0)", "xdh holds hold vdrv 0 drive",
             "xpfd ref fb up upb dn dnb vdd 0 pfd",
             "xcp up upb dn dnb hold vmid vctrl pb nb icp0 icp1 icp2 vdd 0 cp",
             "xlpf vctrl 0 lpf",
             "xbias iref vctrl vmid pb nb vbp vbn vhi vlo vdd 0 bias",
             f"* the ring's gates on vbp and vbn: {fins['vbp']} and {fins['vbn']} fins (circuits/vco.sp)",
             f"cvbp vbp vdd {fins['vbp'] * CW_FIN:.4g}", f"cvbn vbn 0 {fins['vbn'] * CW_FIN:.4g}",
             f"xrd vctrl fbs ringdiv high={vdd:.4g}", "xdf fbs fb vdrv 0 drive",
             f".model ringdiv_osc d_osc(cntl_array=[{' '.join(f'{x:.5g}' for x in cntl)}] "
             f"freq_array=[{' '.join(f'{y:.8g}' for y in rate)}] duty_cycle=0.5 init_phase={phase:.4f} "
             "rise_delay=1e-12 fall_delay=1e-12)",
             f".model ringdiv_div d_fdiv(div_factor={N} high_cycles={N // 2} i_count={count} rise_delay=1e-12 "
             "fall_delay=1e-12)",
             "xlv1 0 vdrv vhi vhi_l INVx1_ASAP7_75t_L", "xlv2 0 vdrv vlo vlo_l INVx1_ASAP7_75t_L",
             "xlr 0 vdrv ref ref_l INVx2_ASAP7_75t_L", "xlf 0 vdrv fb fb_l INVx2_ASAP7_75t_L"]
    nets = ["ref", "fb", "fbs", "up", "upb", "dn", "dnb", "hold", "holds", "vmid", "vctrl", "pb", "nb", "vbp",
            "vbn", "vhi", "vlo", "iref", "icp0", "icp1", "icp2", "vhi_l", "vlo_l", "ref_l", "fb_l"]
    lines += [f"cw_{n} {n} 0 {{cw}}" for n in nets]
    lines += [f".include {BENCHES / 'standins.sp'}",
              "* start the PFD idle: with ref and fb low its latches also solve at about vdd/2 (held on up and",
              "* dn as well, the operating point met a singular matrix at tt)",
              ".ic v(upb)={vdd} v(dnb)={vdd}",
              "* let the step control see the tiny wire and gate charges: with the default chgtol (1e-14 C)",
              "* the steps grow to 50 ps through a switching edge and ngspice stops (Timestep too small);",
              f"* {RSHUNT_NOTE}",
              ".options method=gear chgtol=1e-15 rshunt=1e9",
              f".tran 2p {t_stop:.6g} 0 MAXSTEP",
              ".control", "set noaskquit", "run", "wrdata settling.dat v(ref) v(fb) v(vctrl) v(up) v(dn)", "quit",
              ".endc"]
    return "\n".join(lines)


def pulse_deck(icp, v6, offsets=PULSE_OFFSETS, period=T_REF):
    """The PFD and pump on their bias, with the filter and the ring's bias-line loads as the settling run has
    them, vctrl and the filter's plates at v6: one cycle a reference period, fb offsets[k] before the reference
    (a cycle with fb on the reference first), the pump's current into the filter through vam."""
    starts = [1e-9 + k * period for k in range(len(offsets) + 1)]
    fb_at = [starts[0]] + [t - dt for t, dt in zip(starts[1:], offsets)]

    def pwl(edges):
        points = ["0 0"]
        for t in edges:
            points += [f"{t - 10e-12:.6g} 0", f"{t + 10e-12:.6g} {{vdd}}", f"{t + period / 2 - 10e-12:.6g} {{vdd}}",
                       f"{t + period / 2 + 10e-12:.6g} 0"]
        return "pwl(" + " ".join(points) + ")"
    fins = ring_gate_fins()
    lines = ["vsup vdd 0 {vdd}", "vdrv vdrv 0 {vdd}", "vlog vlog 0 {vdd}", "irf iref 0 20u", "vhold hold 0 0",
             *tied(["icp0", "icp1", "icp2"], icp),
             f"vrs refs 0 {pwl(starts)}", f"vfs fbs 0 {pwl(fb_at)}",
             "xdr refs ref vdrv 0 drive", "xdf fbs fb vdrv 0 drive",
             "xpfd ref fb up upb dn dnb vdd 0 pfd",
             "xcp up upb dn dnb hold vmid vpump pb nb icp0 icp1 icp2 vdd 0 cp",
             "vam vpump vctrl 0",
             "xlpf vctrl 0 lpf",
             "xbias iref vctrl vmid pb nb vbp vbn vhi vlo vdd 0 bias",
             f"cvbp vbp vdd {fins['vbp'] * CW_FIN:.4g}", f"cvbn vbn 0 {fins['vbn'] * CW_FIN:.4g}",
             "xlv1 0 vdrv vhi vhi_l INVx1_ASAP7_75t_L", "xlv2 0 vdrv vlo vlo_l INVx1_ASAP7_75t_L",
             "xlr 0 vdrv ref ref_l INVx2_ASAP7_75t_L", "xlf 0 vdrv fb fb_l INVx2_ASAP7_75t_L"]
    nets = ["ref", "fb", "up", "upb", "dn", "dnb", "hold", "vmid", "vctrl", "pb", "nb", "vbp", "vbn", "vhi", "vlo",
            "iref", "icp0", "icp1", "icp2", "vhi_l", "vlo_l", "ref_l", "fb_l"]
    lines += [f"cw_{n} {n} 0 {{cw}}" for n in nets]
    lines += [".ic v(upb)={vdd} v(dnb)={vdd} "
              + " ".join(f"v({n})={v6:.5f}" for n in ["vctrl", "vpump"] + [f"xlpf.{m}" for m in lpf_nodes()]),
              f"* {RSHUNT_NOTE}",
              ".options method=gear chgtol=1e-15 rshunt=1e9",
              f".tran 1p {starts[-1] + period:.6g} 0 MAXSTEP",
              ".control", "set noaskquit", "run", "wrdata pulses.dat v(up) v(dn) i(vam)", "quit", ".endc"]
    return "\n".join(lines), starts[1:]


def pulse_charges(table, starts, vdd, period=T_REF):
    """[(up width, dn width, charge)] a cycle of the pulse run's table (t, up, dn, i(vam)): the widths where the
    pins cross vdd/2, and the charge through vam (into the filter) from 0.4 ns before the cycle's reference edge to
    0.4 ns before the next."""
    t = table[:, 0]
    charge = np.concatenate(([0.0], np.cumsum((table[1:, 5] + table[:-1, 5]) / 2 * np.diff(t))))
    pulses = {}
    for side, column in (("up", 1), ("dn", 3)):
        rise = measure.crossings(t, table[:, column], vdd / 2, "rise")
        fall = measure.crossings(t, table[:, column], vdd / 2, "fall")
        pulses[side] = (rise, fall)
    found = []
    for start in starts:
        t0, t1 = start - 0.4e-9, start + period - 0.4e-9
        widths = []
        for side in ("up", "dn"):
            rise, fall = pulses[side]
            inside = rise[(rise > t0) & (rise < t1)]
            ends = fall[(fall > t0) & (fall < t1)]
            if len(inside) != 1 or len(ends) != 1 or not ends[0] > inside[0]:
                raise MeasureError(f"pulse run: not one {side} pulse in the cycle at {start * 1e9:.2f} ns")
            widths.append(float(ends[0] - inside[0]))
        found.append((*widths, float(np.interp(t1, t, charge) - np.interp(t0, t, charge))))
    return found


def quiet_start(band):
    """.ic values that start the whole loop from uic without a power-on edge and near its running state: the
    supplies at vdd (with uic a node left out starts at 0 V, and every capacitor to vdd then takes the supply's
    step: the pump's Cc lifted vpu to vdd and turned its up cells off for the whole run); fb's output stage low
    and the monitor's hold low (at power-on fb pulsed and left dn on, unpaired, until the reference's first
    edge); the ring's band-capacitor plates at their DC levels and the ring's nodes at mid-rail, about their
    mean once it runs (from 0 V the ring's swing lifted the plates held only by their resistors 0.2 V above vdd,
    and as they fell back, R C up to 8 ns, the ring slowed 0.4 % over the ten cycles at ss_cold)."""
    high = ["vdd", "vdrv", "vlog", "xpll.xcnt.fbn", "xpll.xcnt.fbqb", "xpll.xrm.hn"]
    values = {**{n: "{vdd}" for n in high}, **{n: "0" for n in ["fb", "xpll.xcnt.fbq", "xpll.hold"]},
              **{f"xpll.xvco.{n}": "{vdd/2}" for n in ("n1", "n2", "n3", "bi", "ob")}}
    quarter, b0, b1 = band >> 2, band & 1, (band >> 1) & 1
    for stage in (1, 2, 3):
        for q in range(4):
            # the selected quarter's switch holds its plate at vss, and each unit plate whose bit is 0 with it
            on = q == quarter
            values[f"xpll.xvco.x{stage}.g{q}"] = "0" if on else "{vdd}"
            values[f"xpll.xvco.x{stage}.u{q}0"] = "0" if on and not b0 else "{vdd}"
            values[f"xpll.xvco.x{stage}.u{q}1"] = "0" if on and not b1 else "{vdd}"
    return values


def ic_line(start):
    return ".ic " + " ".join(f"v({name})={value if isinstance(value, str) else f'{value:.6g}'}"
                             for name, value in sorted(start.items()))


BIAS_LINES = ("iref", "xpll.vbp", "xpll.vbn", "xpll.nb", "xpll.pb", "xpll.vmid", "xpll.vctrl")


def bias_hold(start):
    """Lines that hold the bias lines at their values in start (start_point's) through 10 ohm for BIAS_HOLD[0],
    then let them go over BIAS_HOLD[1]. A run from uic starts each device's internal nodes (#di, #t, which .ic
    cannot name) at 0 V; as they charged in the first step, the ring's 2,000 starve fins kicked vbp to 0.73 V,
    whence it crept back for 3 ns (the ring at 5.97 GHz over 3..5 ns and 6.00 GHz once settled, at tt), and the
    steering pair's 400 fins lifted vctrl 22 mV (the ring 2 % fast for 2 ns; fb gained 47 ps in the first cycle).
    iref, left out of the .ic, started at 0 V. Held, the ring runs at its rate within 0.5 ns. A start from the
    operating point with the .ic nodes held did as well, but the whole loop's took gmin stepping (1,600
    iterations, 30 s at tt) and printed singular-matrix warnings."""
    missing = [n for n in BIAS_LINES if n not in start]
    if missing:
        raise BenchError(f"bias hold: no start value for {', '.join(missing)}")
    hold, fall = BIAS_HOLD
    lines = ["* hold the bias lines while the devices' internal nodes charge (bias_hold in benches/loop.py)",
             f"vbh bhold 0 pwl(0 1 {hold:.4g} 1 {hold + fall:.4g} 0)"]
    lines += [f"bbh{k} 0 {n} I = v(bhold) * 0.1 * ({start[n]:.6g} - v({n}))" for k, n in enumerate(BIAS_LINES)]
    return lines


def whole_pins(band, icp, supply="{vdd}", reset=("rrst rst_n vlog 1",), cell="pll"):
    """The whole loop's pins, as the transistor cycles, the ring run and make lock tie them: vdd and the drivers'
    supply (supply: their value or waveform), the reset lines (rst_n released by default), the gate on, the pump
    not held, the codes preset, the logic's loads; and xpll, an instance of cell (pll, from circuits/pll.sp)."""
    lines = [f"vsup vdd 0 {supply}", f"vdrv vdrv 0 {supply}", "vlog vlog 0 {vdd}", "irf iref 0 20u", *reset,
             "rgate gate_l vlog 1", "rhold hold_l 0 1", "rheal heal_clr 0 1", *code_pins(band, icp), *loads()]
    if cell == "pll":
        lines.append(f".include {ROOT / 'circuits' / 'pll.sp'}")
    return lines + ["xpll " + " ".join(PINS) + f" vdd 0 {cell}"]


def cycles_deck(band, icp, v6, d_drive, t_stop, start):
    """The whole transistor loop started in lock at v6; the reference starts on fb's first edge, then runs
    OFFSET early for five cycles and OFFSET late for five."""
    early, late = (-OFFSET - d_drive) * FREF, (OFFSET - d_drive) * FREF
    # the first edge as soon as fb's: the PFD sees it a driver's delay after fb (with 20 ps more, the pair's
    # extra dn charge took 8 mV off C2 and fb lagged 26 ps more at the first early edge, at tt)
    pair = 0.0
    theta = f"(v(rph) < 0.75 ? {pair:.5f} : (v(rph) < {CYCLES // 2 + 0.75} ? {early:.5f} : {late:.5f}))"
    lines = ["* reference: a 250 MHz phase ramp started by fb's first rising edge after T_ARM, so the loop starts",
             f"* in lock; armed at {T_ARM * 1e9:.1f} ns with fb low, when the ring, its bias held at the start, runs",
             "* at its rate. Until the reference runs it copies fb, so that the PFD pairs each of fb's edges (the",
             "* first comes after a part count, as the counters start) and the pump is left idle, not held",
             "* Smooth in fb: the copy is v(fb) itself, and arm and rph start through tanh steps of it (a copy that",
             "* switched to vdd as fb crossed vdd/2 stalled a run at 6 ps steps on fb's first edge)",
             "carm arm 0 1p", "rarm arm 0 1e15", "crph rph 0 1p", "rrph rph 0 1e15",
             f"barm 0 arm I = v(arm) > 1e-5 ? 1e-3 : (time > {T_ARM * 1e9:.2f}n ? "
             "0.5e-3 * (1 - tanh(40 * (v(fb) / {vdd} - 0.5))) : 0)",
             f"brph 0 rph I = v(rph) > 1e-5 ? {1e-12 * FREF:.6g} : (v(arm) > 0.05 ? "
             f"{0.5e-12 * FREF:.6g} * (1 + tanh(40 * (v(fb) / {{vdd}} - 0.5))) : 0)",
             f"brs refs 0 V = v(rph) > 1e-5 ? {{vdd/2}} * (1 + tanh(25 * sin(6.283185307 * (v(rph) - {theta})))) "
             ": v(fb)",
             "xdr refs ref vdrv 0 drive",
             "* clr until the reference runs: the monitor's timer starts empty",
             "bclr clrs 0 V = {vdd/2} * (1 - tanh(20 * (v(rph) - 1.5)))", "xdc clrs clr vdrv 0 drive",
             *whole_pins(band, icp)]
    lines += [f"cw_{n} {n} 0 {{cw}}" for n in PINS + ["refs", "clrs"]]
    lines += bias_hold(start)
    start = dict(start, **{f"xpll.xlpf.{n}": v6 for n in lpf_nodes()}, **quiet_start(band))
    lines += [ic_line(start),
              ".options method=trap", KLU,
              f".tran 1p {t_stop:.6g} 0 MAXSTEP uic",
              ".control", "set noaskquit",
              f"* end 0.8 ns after the last cycle's reference edge; t_stop allows fb's first edge a whole period late",
              f"stop when v(rph) > {CYCLES + 0.2}", "run",
              "wrdata cycles.dat v(ref) v(fb) v(xpll.osc) v(xpll.vctrl) "
              + " ".join(f"v(xpll.xlpf.{n})" for n in lpf_nodes())
              + " i(vsup) v(xpll.rstb_a) v(xpll.hold) v(rph) v(lor) v(fbdead)",
              "quit", ".endc"]
    return "\n".join(lines)


RING_BLOCKS = ("xbias", "xvco", "xpre", "xcnt", "xpd")


def ring_loads(path=ROOT / "circuits" / "pll.sp"):
    """circuits/pll.sp cut to the ring, its bias and the blocks its output drives (prescaler, counters,
    post-divider) with their wire loads, under pll's own instance names; the monitor's rstb_a and gate, whose
    block is left out, held high as in the cycles."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    block = re.search(r"(?ms)^\.subckt pll (.*?)$(.*?)^\.ends", text)
    if not block:
        raise BenchError(f"{path}: no subckt pll")
    lines = [line.split() for line in block[2].splitlines() if line.split() and not line.startswith("*")]
    kept = [words for words in lines if words[0].lower() in RING_BLOCKS]
    if len(kept) != len(RING_BLOCKS):
        raise BenchError(f"{path}: not every one of {', '.join(RING_BLOCKS)} found")
    nets = {net for words in kept for net in words[1:-1]}
    wires = [words for words in lines if words[0].lower().startswith("cw_") and words[1] in nets]
    return [f".subckt ringload {block[1]}", *(" ".join(words) for words in kept + wires),
            "vra rstb_a vss {vdd}", "vga gate vss {vdd}", ".ends ringload"]


def ring_deck(band, icp, vctrl, t_stop, start):
    """The ring at a held vctrl, loaded as the whole loop loads it: pll's bias, ring, prescaler, counters and
    post-divider from the transistor cycles' start (the reference's blocks and the pump load no node of the ring)."""
    lines = ["vref ref 0 0", "vclr clr 0 0", *ring_loads(), *whole_pins(band, icp, cell="ringload"),
             f"vfc xpll.vctrl 0 {vctrl:.5f}"]
    lines += [f"cw_{n} {n} 0 {{cw}}" for n in PINS]
    kept = {n: v for n, v in start.items()
            if n == "iref" or n.split(".")[1] in ("xbias", "vbp", "vbn", "vmid", "pb", "nb")}
    ring = {n: v for n, v in quiet_start(band).items() if not n.startswith("xpll.") or n.split(".")[1] in
            ("xvco", "xcnt")}
    lines += bias_hold(start)
    lines += [ic_line(dict(kept, **ring)),
              ".options method=trap", KLU,
              f".tran 1p {t_stop:.6g} 0 MAXSTEP uic",
              ".control", "set noaskquit", "run", "wrdata ring.dat v(xpll.osc)", "quit", ".endc"]
    return "\n".join(lines)


def tune_deck(band, vctrls, t_stop):
    """Rings of the preset band with vctrl held, each loaded by kit inverters in place of the prescaler's and
    post-divider's inputs (their flops give no operating point), at the transistor cycles' time step."""
    code = " ".join("vlog" if bit else "0" for bit in bits(band, 4))
    lines = ["vsup vdd 0 {vdd}", "vlog vlog 0 {vdd}"]
    for k, v in enumerate(vctrls):
        lines += [f"irf{k} iref{k} 0 20u", f"vc{k} vctrl{k} 0 {v:.5f}",
                  f"xb{k} iref{k} vctrl{k} vmid{k} pb{k} nb{k} vbp{k} vbn{k} vhi{k} vlo{k} vdd 0 bias",
                  f"xv{k} vbp{k} vbn{k} {code} osc{k} vdd 0 vco",
                  f"xp{k} 0 vlog osc{k} pin{k} INVx2_ASAP7_75t_L", f"xd{k} 0 vlog osc{k} din{k} INVx1_ASAP7_75t_L"]
        lines += [f"cw_{n}{k} {n}{k} 0 {{cw}}" for n in
                  ("iref", "vctrl", "vmid", "pb", "nb", "vbp", "vbn", "vhi", "vlo", "osc", "pin", "din")]
    lines += [".ic " + " ".join(f"v(xv{k}.{osc.KICK_NODE})=0" for k in range(len(vctrls))),
              osc.OPTIONS, f".tran 1p {t_stop:.4g} 0 MAXSTEP", ".control", "set noaskquit", "run",
              "wrdata tune.dat " + " ".join(f"v(osc{k})" for k in range(len(vctrls))), "quit", ".endc"]
    return "\n".join(lines)


def tune_v6(bench, band, v_guess, step):
    """The 6.0 GHz vctrl and Kvco of the ring at the transistor cycles' time step, over 6 periods from 3 ns.
    Points 12 mV either side of the band's curve's 6.0 GHz vctrl: Kvco is the ring run's correction's slope,
    and at ss_cold a secant over 50 mV read 10.6 GHz/V where the slope near 6.0 GHz is about 15."""
    bench.say(f"band {band} at the transistor cycles' time step, near {v_guess:.4f} V")

    def run(shift):
        vctrls = [round(v_guess + shift + dv, 4) for dv in (-0.012, 0.012)]
        bench.run("tune", tune_deck(band, vctrls, 4.4e-9), steps=[step])
        return vctrls
    vctrls = shifted(bench, run, TUNE_SHIFTS_AT.get(bench.corner, SHIFTS))
    table = measure.load_table(bench.dir / "tune.dat", 2 * len(vctrls))
    keep = table[:, 0] > 3e-9
    freqs = [measure.frequency(table[keep, 0], table[keep, 2 * k + 1], bench.vdd / 2, 6) for k in range(len(vctrls))]
    return vctrl_for(vctrls, freqs), (freqs[1] - freqs[0]) / (vctrls[1] - vctrls[0]), freqs


def on_stall(bench, run, values, suffix, again):
    """run(value) at the first of values where its ngspice run does not stop with "Timestep too small". A stall keeps
    the log as NAME.SUFFIXk.log and says again(value, next value); any other failure, or a stall at the last value,
    is raised. (signoff reads ngspice's own words in a bench's output as a failure: name the run only.)"""
    for k, value in enumerate(values):
        try:
            return run(value)
        except BenchError as error:
            name = re.match(r"ngspice (\S+):", str(error))
            if not STALL.search(str(error)) or not name or k + 1 == len(values):
                raise
            log = bench.dir / f"{name[1]}.log"
            if log.exists():
                log.rename(bench.dir / f"{name[1]}.{suffix}{k}.log")
            bench.say(f"the {name[1]} run stalled{again(value, values[k + 1])}")
    raise BenchError(f"no {suffix} value given")


def shifted(bench, run, shifts=SHIFTS):
    """run(shift) at the first of shifts (V, on the run's vctrl) where its ngspice run does not stall; logs kept as
    NAME.shiftK.log; a stall at the last shift is raised (to stepped)."""
    return on_stall(bench, run, shifts, "shift",
                    lambda _, nxt: f" (its log is kept); again at the same step with vctrl {nxt * 1e3:.0f} mV higher")


def converged_through_singular(log):
    """True when an operating point's only errors are singular-matrix warnings, each followed by a gmin or source
    stepping that completed (at ff_cold, v6 0.3475 V: node xbias.nlk#t on gmin stepping's first step)."""
    found = list(ERRORS.finditer(log))
    if not found or any("singular matrix" not in m[0].lower() for m in found):
        return False
    after = log[found[-1].end():]
    return bool(re.search(r"(?i)(gmin|source) stepping completed", after)) and not re.search(r"(?i)stepping failed",
                                                                                              after)


def start_point(bench, icp, v6):
    """The pfd, cp, lpf and bias operating point with vctrl held at v6 and the PFD idle, as .ic values for
    their nodes inside circuits/pll.sp: from zero, the pump's matching loop takes tens of ns to settle and
    the bias several ns."""
    lines = ["vsup vdd 0 {vdd}", "vlog vlog 0 {vdd}", "irf iref 0 20u", f"vc vctrl 0 {v6:.5f}",
             "vref ref 0 0", "vfb fb 0 0", "vhold hold 0 0", *tied(["icp0", "icp1", "icp2"], icp),
             "xpfd ref fb up upb dn dnb vdd 0 pfd",
             "xcp up upb dn dnb hold vmid vctrl pb nb icp0 icp1 icp2 vdd 0 cp",
             "xlpf vctrl 0 lpf",
             "xbias iref vctrl vmid pb nb vbp vbn vhi vlo vdd 0 bias",
             "* hold the PFD idle: with ref and fb low its latches also solve at about vdd/2",
             "vfub upb 0 {vdd}", "vfdb dnb 0 {vdd}",
             f"* {RSHUNT_NOTE}", ".options rshunt=1e9",
             ".control", "set noaskquit", "op", "print all", "quit", ".endc"]
    try:
        log = bench.run("start", "\n".join(lines))
    except BenchError as error:
        log = (bench.dir / "start.log").read_text() if (bench.dir / "start.log").exists() else ""
        if not converged_through_singular(log):
            raise
        bench.say("start: a singular matrix in ngspice's gmin stepping, which then converged (its log is kept)")
    joined = {"up", "upb", "dn", "dnb", "vmid", "vctrl", "pb", "nb", "vbp", "vbn"}
    values = {}
    for name, value in re.findall(r"(?m)^([\w.#]+) = ([-+\d.eE]+)\s*$", log):
        name = name.lower()
        if name.split(".")[0] in ("xpfd", "xcp", "xlpf", "xbias") and "#" not in name:
            values[f"xpll.{name}"] = float(value)
        elif name in joined:
            values[f"xpll.{name}"] = float(value)
        elif name == "iref":
            values["iref"] = float(value)          # pll's pin: the deck's own node (uic started it at 0 V)
    if "xpll.vctrl" not in values or len(values) < 20:
        raise MeasureError("start point: the operating point printed too few nodes")
    values["xpll.vctrl"] = v6
    return values


def drive_deck():
    """The kit driver's delay into the loop's reference load (pfd, lockwin and refmon inputs, as kit gates)."""
    lines = ["vdrv vdrv 0 {vdd}", "vs s 0 pwl(0 0 0.3n 0 0.32n {vdd})", "xd s ref vdrv 0 drive",
             "xa 0 vdrv ref a INVx2_ASAP7_75t_L", "xb 0 vdrv ref b INVx2_ASAP7_75t_L", "cw_ref ref 0 {cw}",
             ".options method=trap", ".tran 0.2p 0.6n", ".control", "set noaskquit", "run",
             "wrdata drive.dat v(s) v(ref)", "quit", ".endc"]
    return "\n".join(lines)


# the bias's filtered lines (1 Mohm, 4 pF: 4 us) and the rail each capacitor hangs from
BIAS_SLOW = {"irf": "vdd", "pgf": "vdd", "ngf": "vss"}


def bias_slow_lines(bench):
    """The bias's slow lines at vctrl = vmid, from bias alone at its operating point: {node: volts}."""
    lines = ["vsup vdd 0 {vdd}", "vss vss 0 0", "iref iref vss 20u", "vc vctrl vss {vdd/2}",
             "xb iref vctrl vmid pb nb vbp vbn vhi vlo vdd vss bias",
             *[f"cw_{net} {net} vss {{cw}}" for net in ["iref", "vctrl", "vmid", "pb", "nb", "vbp", "vbn", "vhi", "vlo"]],
             osc.BIAS_OPTIONS, ".control", "set noaskquit", "op",
             *[f"echo bias_{n} = $&v(xb.{n})" for n in BIAS_SLOW], "quit", ".endc"]
    log = bench.run("bias_slow", "\n".join(lines))
    found = measure.read_figures(log)
    missing = [n for n in BIAS_SLOW if f"bias_{n}" not in found]
    if missing:
        raise MeasureError(f"bias_slow: no operating point for {', '.join(missing)}")
    return {n: found[f"bias_{n}"] for n in BIAS_SLOW}


def whole_deck(band, icp, t_stop, bias_slow):
    """The whole loop from power-on: preset codes, vctrl at vmid, rst_n released on the reference. The bias's filtered
    lines start charged to their settled values (bias_slow): from 0 V they take about 20 us, past the run's end."""
    lpf_ic = " ".join(f"v(xpll.xlpf.{n})={{vdd/2}}" for n in lpf_nodes())
    # each capacitor keeps its charge through the 0.2 ns supply ramp, so a line on vdd starts at its value less vdd
    slow_ic = " ".join(f"v(xpll.xbias.{n})={v:.5f}" if BIAS_SLOW[n] == "vss" else f"v(xpll.xbias.{n})={{{v:.5f}-vdd}}"
                       for n, v in bias_slow.items())
    lines = ["vrs refs 0 pulse(0 {vdd} 2.5n 20p 20p 1.98n 4n)", "xdr refs ref vdrv 0 drive",
             *whole_pins(band, icp, supply="pwl(0 0 0.2n {vdd})", reset=[
                 "vrst rsts 0 pwl(0 0 1n 0 1.02n {vdd})", "xdrst rsts rst_n vdrv 0 drive", "rclr clr 0 1"])]
    lines += [f"cw_{n} {n} 0 {{cw}}" for n in PINS + ["refs", "rsts"]]
    lines += [f".ic v(xpll.vctrl)={{vdd/2}} {lpf_ic} v(xpll.vmid)={{vdd/2}} {slow_ic}",
              ".options method=trap", KLU,
              f".tran 1p {t_stop:.6g} 0 MAXSTEP uic",
              ".control", "set noaskquit", "run",
              "wrdata whole.dat v(ref) v(fb) v(xpll.vctrl) i(vsup) v(vhi) v(vlo)", "quit", ".endc"]
    return "\n".join(lines)


# ---- runs

def search_band(bench, rate=None):
    """The band the logic's search leaves: a 4-step binary search on f at vmid from BAND_RESET, then the
    nearer of the two bracketing bands; returns it and every band measured on the way. rate(band, seen) measures
    a band at vmid (by default one osc run a band, unsized)."""
    vmid = round(bench.vdd / 2, 4)
    seen = {}

    def measured(band, seen):
        f = osc.band_curves(bench, [band], [vmid])[(band, vmid)][0]
        if not math.isfinite(f):
            raise MeasureError(f"band {band} gave no frequency at vmid")
        return f

    def f_at(band):
        if band not in seen:
            seen[band] = (rate or measured)(band, seen)
        return seen[band]
    band = pll.PKG["BAND_RESET"]
    for step in (4, 2, 1):
        band += -step if f_at(band) > F_TARGET else step
    other = band - 1 if f_at(band) > F_TARGET else band + 1
    if 0 <= other <= 15:
        f_at(other)
    return nearest_band(seen), seen


def fit_band(bench, band, v_lo, v_hi, f_vmid):
    """The band's curve between the rail flags' trip points, and a first 6.0 GHz vctrl and Kvco. vmid's point is
    the band search's (f_vmid); the other four come from one osc run, which pins and holds the bias after each
    step of vctrl (without that hold, a point after a step of 75..97 mV read 1.7..2.3 % low and put a 45 GHz/V kink
    in the curve; with it, the four read within 0.12 % of a run a point at tt)."""
    vmid = round(bench.vdd / 2, 4)
    grid = sorted({round(float(v), 4) for v in (v_lo, (v_lo + vmid) / 2, vmid, (vmid + v_hi) / 2, v_hi)})
    others = [v for v in grid if v != vmid]
    bench.say(f"band {band} from {v_lo:.3f} to {v_hi:.3f} V, one run")
    guess = {(band, v): f_vmid * (1 + (v - vmid) / 0.7) for v in others}
    found = osc.band_curves(bench, [band], others, guess=guess)
    freqs = [f_vmid if v == vmid else found[(band, v)][0] for v in grid]
    v6 = vctrl_for(grid, freqs)
    k = min(max(int(np.searchsorted(grid, v6)), 1), len(grid) - 1)
    kvco = (freqs[k] - freqs[k - 1]) / (grid[k] - grid[k - 1])
    return dict(v6=v6, kvco=kvco, points=list(zip(grid, freqs)), vmid=vmid)


def settling_run(bench, band, icp, fit):
    """Settling run: lock from vmid, then the reference phase step; returns its figures."""
    for t_step in T_STEP:
        t_stop = t_step + T_AFTER
        bench.say(f"settling run: lock from vmid, {STEP * 1e12:.0f} ps reference step at {t_step * 1e6:.2f} us")
        bench.run("settling", settling_deck(band, icp, fit["points"], bench.vdd, t_step, t_stop),
                  steps=SETTLING_STEPS)
        table = measure.load_table(bench.dir / "settling.dat", 10)
        level = bench.vdd / 2
        ref, fb = edges(table, 1, level), edges(table, 3, level)
        errors = measure.phase_errors(ref, fb, T_REF / 2)
        lock_us, held = lock_figures(ref, errors, 0.0, t_step)
        if math.isfinite(lock_us) and lock_us * 1e-6 + LOCK_CYCLES * T_REF < t_step:
            break
        bench.say(f"settling run: no lock before the step at {t_step * 1e6:.2f} us")
    t, err, static = step_trace(ref, errors, t_step)
    cntl, rate = curve_table(fit["points"], bench.vdd)
    osc_edge = trusted_ring(osc_edge_error(table[:, 0], table[:, 5], fb, cntl, rate, t_step))
    return dict(lock_us=lock_us, lock_held=held, t=t, err=err, static=static, ref=ref, errors=errors,
                t_step=t_step, t_reset=reset_width(table, level, t_step),
                osc_edge=osc_edge)


def load_model_bench():
    """benches/model.py, whose pump and rail measurements the model's fit takes (imported under another name,
    since the model package is called model too)."""
    import importlib.util
    spec = importlib.util.spec_from_file_location("model_bench", BENCHES / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def reset_width(table, level, t_end):
    """The PFD's reset time in lock: the shorter of up and dn at each of the last edges before t_end."""
    t = table[:, 0]
    widths = []
    for column in (7, 9):
        rise = measure.crossings(t, table[:, column], level, "rise")
        fall = measure.crossings(t, table[:, column], level, "fall")
        pulses = []
        for start in rise[rise < t_end][-STATIC_EDGES:]:
            after = fall[fall > start]
            if after.size:
                pulses.append(after[0] - start)
        widths.append(pulses)
    if min(len(w) for w in widths) < STATIC_EDGES // 2:
        raise MeasureError("settling run: too few up and dn pulses in lock for the reset time")
    count = min(len(w) for w in widths)
    return float(np.mean(np.minimum(widths[0][-count:], widths[1][-count:])))


def rail_trips(bench):
    """(v_hi, v_lo, vmid): vctrl where vhi rises and where vlo falls, and vmid, from a DC sweep of the bias."""
    lines = ["vsup vdd 0 {vdd}", "irf iref 0 20u", "vc vctrl 0 0",
             "xb iref vctrl vmid pb nb vbp vbn vhi vlo vdd 0 bias",
             "xl1 0 vdd vhi vhi_l INVx1_ASAP7_75t_L", "xl2 0 vdd vlo vlo_l INVx1_ASAP7_75t_L"]
    lines += [f"cw_{n} {n} 0 {{cw}}" for n in ["iref", "vctrl", "vmid", "pb", "nb", "vbp", "vbn", "vhi", "vlo"]]
    # the band runs' options: at ff_cold, with ngspice's own, the first point printed "singular matrix" (on a
    # diode's internal node) before gmin stepping found it
    lines += [osc.BAND_OPTIONS, f".dc vc 0 {bench.vdd:.4g} 1m", ".control", "set noaskquit", "run",
              "wrdata rails.dat v(vhi) v(vlo) v(vmid)", "quit", ".endc"]
    bench.run("rails", "\n".join(lines))
    table = measure.load_table(bench.dir / "rails.dat", 6)
    v = table[:, 0]
    up = measure.crossings(v, table[:, 1], bench.vdd / 2, "rise")
    down = measure.crossings(v, table[:, 3], bench.vdd / 2, "fall")
    if len(up) != 1 or len(down) != 1:
        raise MeasureError(f"rails: vhi rose {len(up)} times and vlo fell {len(down)} times")
    return float(up[0]), float(down[0]), float(np.interp(bench.vdd / 2, v, table[:, 5]))


def pump_pulses(bench, icp, v6):
    """The pump's current in the PFD's pulses: the pulse run's lock cycle and step cycle through model/fit.py."""
    bench.say(f"pulse run: the PFD's pulses into the pump and filter, fb on the reference then {STEP * 1e12:.0f} ps "
              "ahead of it")
    deck, starts = pulse_deck(icp, v6)
    bench.run("pulses", deck, steps=PULSE_STEPS)
    (_, dn_lock, q_lock), (_, dn_step, q_step) = pulse_charges(
        measure.load_table(bench.dir / "pulses.dat", 6), starts, bench.vdd)
    return model_fit.pulse_current((dn_lock, q_lock), (dn_step, q_step))


def model_params(bench, blocks, band, fit, f_vmid, rails, t_reset):
    """Params through model/fit.py from this run: the band's curve, the pump at the 6.0 GHz vctrl (the preset
    code's Icp from its charge in the PFD's pulses), the rail trips and the PFD's reset time in lock. Returns them
    and the preset code's Icp from the pump's steady current."""
    v6, icp = round(fit["v6"], 4), pll.read_icp_table()[band]
    points = sorted({(code, v6) for code in range(8)} | {(icp, round(v6 + dv, 4)) for dv in (-0.02, 0.02)})
    bench.say("pump currents at every code at the 6.0 GHz vctrl")
    pump = {code: [row[:3] for row in rows] for code, rows in blocks.pump_currents(bench, points).items()}
    icp_amps = model_fit.icp_at(pump, fit["v6"])
    steady = icp_amps[icp]
    icp_amps[icp] = pump_pulses(bench, icp, fit["v6"])
    v_hi, v_lo, vmid = rails
    curves = {(band, v): (f, math.nan) for v, f in fit["points"]}
    curves.update({(b, fit["vmid"]): (f, math.nan) for b, f in f_vmid.items() if b != band})
    values = model_fit.filter_values(bench.kr, bench.kc)
    rows = {b: np.array(sorted((v, f) for (c, v), (f, _) in curves.items() if c == b and math.isfinite(f)))
            for b in range(16)}
    return pll.Params(fref=FREF, N=N, R1=values["R1"], C1=values["C1"], C2=values["C2"], icp_amps=icp_amps,
                      bands=[rows[b] for b in range(16)], vdd=bench.vdd, vmid=vmid, v_hi=v_hi, v_lo=v_lo,
                      t_reset=t_reset, r_hold=model_fit.R_HOLD + model_fit.R_VMID * bench.kr), steady


def drive_delay(bench):
    bench.run("drive", drive_deck())
    table = measure.load_table(bench.dir / "drive.dat", 4)
    src, out = edges(table, 1, bench.vdd / 2), edges(table, 3, bench.vdd / 2)
    if len(src) != 1 or len(out) != 1:
        raise MeasureError("drive: one edge in and one out wanted")
    return float(out[0] - src[0])


def ring_run(bench, band, icp, v_tune, step):
    """(vctrl, rate) of the ring loaded as the whole loop loads it, at a held vctrl at or just above v_tune (see
    shifted): its last RING_PERIODS whole periods after RING_FROM."""
    bench.say(f"ring run: the ring loaded as in the whole loop, vctrl held at {v_tune:.4f} V")

    def run(shift):
        v = round(v_tune + shift, 4)
        bench.run("ring", ring_deck(band, icp, v, RING_T, start_point(bench, icp, v)), steps=[step])
        return v
    v = shifted(bench, run)
    table = measure.load_table(bench.dir / "ring.dat", 2)
    keep = table[:, 0] >= RING_FROM
    return v, measure.frequency(table[keep, 0], table[keep, 1], bench.vdd / 2, RING_PERIODS)


def cycle_steps(corner):
    """The maximum steps the tune, ring run and cycles try in turn at a corner."""
    return CYCLE_STEPS_AT.get(corner, CYCLE_STEPS)


def stepped(bench, run, steps=CYCLE_STEPS):
    """(run(step), step) at the first of steps where every ngspice run in run(step) finishes. A run that stops
    with "Timestep too small" (an edge that falls badly on the step grid, notes/failures.md) has its log kept as
    NAME.stallK.log, and run is tried whole at the next step: the ring's rate moves with the step, so the tune,
    the ring run and the cycles keep one step. Any other failure, or a stall at the last step, is raised."""
    return on_stall(bench, lambda step: (run(step), step), steps, "stall",
                    lambda step, nxt: f" at a maximum step of {step * 1e12:.3g} ps (its log is kept); tune, ring "
                                      f"run and cycles again at {nxt * 1e12:.3g} ps")


def cycles_run(bench, band, icp, fit):
    """Ten reference cycles of the whole transistor loop started in lock; returns their figures. The 6.0 GHz
    vctrl: the kit-loaded rings' (tune) corrected by the ring loaded as the whole loop loads it (ring run): at
    the tune's vctrl that ring ran 0.5 % fast at ss_cold, and fb gained 15 ps in the first cycle."""
    d_drive = drive_delay(bench)
    t_stop = T_ARM + (N + 2) / F_TARGET + CYCLES * T_REF + 0.6e-9   # fb's first edge after T_ARM, ten cycles

    def at_step(step):
        v_tune, kvco, _ = tune_v6(bench, band, fit["v6"], step)
        v_ring, f_ring = ring_run(bench, band, icp, v_tune, step)
        v6 = v_ring + (F_TARGET - f_ring) / kvco
        bench.say(f"transistor cycles: whole loop from vctrl = {v6:.4f} V, reference {OFFSET * 1e12:.0f} ps "
                  f"early then late (driver {d_drive * 1e12:.1f} ps)")
        start = start_point(bench, icp, v6)
        bench.run("cycles", cycles_deck(band, icp, v6, d_drive, t_stop, start), steps=[step])
        return {"cycles_tune_v6_v": v_tune, "cycles_ring_ghz": f_ring / 1e9, "cycles_v6_v": v6,
                "cycles_kvco_ghz_per_v": kvco / 1e9}
    found, step = stepped(bench, at_step, cycle_steps(bench.corner))
    nodes = len(lpf_nodes())
    values = model_fit.filter_values(bench.kr, bench.kc)
    figures = cycles_figures(bench.dir / "cycles.dat", bench.vdd, values["C1"], values["C2"], nodes)
    figures.update(found)
    figures["cycles_step_ps"] = step * 1e12
    return figures


def cycles_figures(path, vdd, c1, c2, nodes=1):
    """The transistor cycles' figures from their ngspice table."""
    return analyse_cycles(measure.load_table(path, 2 * (10 + nodes)), vdd, c1, c2, nodes)


PAIR_REACH = 0.1e-9          # a reference copy follows its fb edge through the kit driver within this


def analyse_cycles(table, vdd, c1, c2, nodes=1):
    """count_errors, sign_ok, power_mw, lock_held and the run's own figures from the cycles table:
    t, ref, fb, osc, vctrl, the filter's inner nodes, i(vsup), rstb_a, hold, rph, lor, fbdead (value columns at
    odd indices; rph is the reference's phase in periods, 0 until its cycles start).

    lock_held: 1 when refmon keeps hold, lor and fbdead low through the whole run and every reference edge up
    to the late half's 60 ps step keeps |t_fb - t_ref| under LOCK_LIMIT."""
    level = vdd / 2
    t = table[:, 0]
    col = {name: 2 * k + 1 for k, name in enumerate(["ref", "fb", "osc", "vctrl"])}
    cap = 9                                    # the filter's first inner node
    supply, rstb, hold, rph, lor, fbdead = (2 * (k + nodes) + 1 for k in (4, 5, 6, 7, 8, 9))
    ref_all, fb_all, osc = (edges(table, col[n], level) for n in ("ref", "fb", "osc"))
    # the reference's cycles: its edges once its phase runs; before that it copies fb
    running = np.interp(ref_all, t, table[:, rph]) > 1e-3
    ref = ref_all[running]
    if len(ref) < CYCLES + 1:
        raise MeasureError(f"cycles: {len(ref)} reference edges with its phase running, {CYCLES + 1} wanted")
    early_fb = fb_all[fb_all < ref[0] - T_REF / 2]
    for edge in early_fb:
        if not np.any((ref_all >= edge) & (ref_all <= edge + PAIR_REACH)):
            raise MeasureError(f"cycles: fb rose at {edge * 1e9:.3f} ns, before the reference's cycles, with no "
                               "reference copy to pair it at the PFD")
    fb = fb_all[fb_all > ref[0] - T_REF / 2]                 # from the edge that started the reference
    if len(fb) < CYCLES + 1:
        raise MeasureError(f"cycles: {len(ref)} reference and {len(fb)} fb edges, {CYCLES + 1} wanted")
    armed = t > T_ARM
    if np.min(table[armed, rstb]) < level:
        raise MeasureError("cycles: the divider was in reset during the run")
    counts = osc_counts(osc, fb[:CYCLES + 1])
    errors = measure.phase_errors(ref[:CYCLES + 1], fb, T_REF / 2)
    half = CYCLES // 2
    flags = max(float(np.max(table[armed, column])) for column in (hold, lor, fbdead))
    held = int(flags < level and bool(np.all(np.abs(errors[:half + 1]) < LOCK_LIMIT)))

    def settled(at):
        # vctrl once the filter's charge has shared out: (C1 v(nz) + C2 vctrl) / (C1 + C2), the pump idle
        if at > t[-1]:
            raise MeasureError("cycles: the run ends before the last reference cycle is over")
        return float((c1 * np.interp(at, t, table[:, cap]) + c2 * np.interp(at, t, table[:, col["vctrl"]])) / (c1 + c2))
    before = [ref[k] - 0.3e-9 for k in (1, half + 1)] + [ref[CYCLES] + 0.5e-9]
    dv_early, dv_late = settled(before[1]) - settled(before[0]), settled(before[2]) - settled(before[1])
    f_osc = (np.searchsorted(osc, fb[CYCLES]) - np.searchsorted(osc, fb[0])) / (fb[CYCLES] - fb[0])
    return {"count_errors": count_errors(counts), "sign_ok": sign_ok(errors, half),
            "power_mw": power_mw(t, table[:, supply], vdd, ref[0], ref[CYCLES]), "lock_held": held,
            "cycles_refmon_flags_v": flags,
            "cycles_osc_counts_min": min(counts), "cycles_osc_counts_max": max(counts),
            "cycles_offset_early_ps": float(errors[1]) * 1e12, "cycles_offset_late_ps": float(errors[half + 1]) * 1e12,
            "cycles_dv_early_mv": dv_early * 1e3, "cycles_dv_late_mv": dv_late * 1e3,
            "cycles_gain_early_ps": float(errors[1] - errors[half]) * 1e12,
            "cycles_gain_late_ps": float(errors[half + 1] - errors[CYCLES]) * 1e12,
            "cycles_f_osc_ghz": f_osc / 1e9}


# ---- modes

def bench_loop():
    """CI's bench: the settling run and the transistor cycles at the corner signoff gives."""
    bench = Bench("loop")
    try:
        blocks = load_model_bench()
        bench.say("rail flags' trip points (bias, DC sweep)")
        rails = rail_trips(bench)
        bench.say("band search at vmid (bias and ring, nominal devices)")
        band, f_vmid = search_band(bench)
        icp = pll.read_icp_table()[band]
        bench.say(f"preset band {band} ({f_vmid[band] / 1e9:.3f} GHz at vmid), icp {icp} from rtl/icp_table.mem")
        fit = fit_band(bench, band, rails[1], rails[0], f_vmid[band])
        settle = settling_run(bench, band, icp, fit)
        figures = {"band": band, "icp_code": icp, "f_band_vmid_ghz": f_vmid[band] / 1e9,
                   "v6_v": fit["v6"], "kvco_ghz_per_v": fit["kvco"] / 1e9,
                   "lock_us": settle["lock_us"],
                   "static_phase_ps": settle["static"] * 1e12, "settling_step_at_us": settle["t_step"] * 1e6}
        bench.say("model: the settling run with this run's parameters, from the same start")
        params, steady = model_params(bench, blocks, band, fit, f_vmid, rails, settle["t_reset"])
        figures.update({"pump_steady_ua": steady * 1e6, "pump_pulse_ua": params.icp_amps[icp] * 1e6})
        model = model_settling(params, band, icp, settle)
        figures.update(step_figures(settle["t"], settle["err"], model["t"], model["err"]))
        figures.update({"model_lock_us": model["lock_us"], "model_static_phase_ps": model["static"] * 1e12,
                        "settling_osc_edge_ps": settle["osc_edge"] * 1e12})
        figures.update(cycles_run(bench, band, icp, fit))
    except (BenchError, MeasureError, ValueError, RuntimeError) as error:
        bench.fail(str(error))
    figures.update({f"cpu_{name}_s": seconds for name, seconds in bench.cpu.items()})
    bench.report(figures)


def corner_header(name, folder):
    """A header for a corner of signoff/pll.limits.toml's [[corner]] table, as signoff writes one."""
    try:
        corner_setup(name, folder, CELLS)
    except BenchError as error:
        raise SystemExit(f"loop: {error}") from None


def whole_loop(corner, out, t_sim):
    """make lock: the whole transistor loop from preset codes at one corner, outside signoff."""
    folder = Path(out or ROOT / "build" / "lock" / corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    corner_header(corner, folder)
    (folder / "run.txt").write_text(f"make lock at {corner}, {measure.run_name()}\n")
    bench = Bench("loop")
    try:
        band, f_vmid = search_band(bench)
        icp = pll.read_icp_table()[band]
        bench.say(f"whole loop at {corner}: band {band} ({f_vmid[band] / 1e9:.3f} GHz at vmid), icp {icp}, "
                  f"{t_sim * 1e6:.2f} us (about 10 s of CPU a nanosecond at tt)")
        slow = bias_slow_lines(bench)
        bench.say("bias's filtered lines start at " + ", ".join(f"{n} {v:.4f} V" for n, v in slow.items()))
        bench.run("whole", whole_deck(band, icp, t_sim, slow), steps=[4e-12, 3.6e-12, 3.2e-12, 2e-12])
        table = measure.load_table(folder / "whole.dat", 12)
        level = bench.vdd / 2
        ref, fb = edges(table, 1, level), edges(table, 3, level)
        errors = measure.phase_errors(ref, fb, T_REF / 2)
        lock_us, held = lock_figures(ref, errors, 1.02e-9)
        figures = {"band": band, "icp_code": icp, "f_band_vmid_ghz": f_vmid[band] / 1e9,
                   "lock_us": lock_us, "lock_held": held}
        if math.isfinite(lock_us):
            last = ref[-LOCK_CYCLES - 1:]
            figures["power_mw"] = power_mw(table[:, 0], table[:, 7], bench.vdd, last[0], last[-1])
            figures["static_phase_ps"] = float(np.mean(errors[-LOCK_CYCLES:])) * 1e12
        t, high = table[:, 0], (table[:, 9] > level) | (table[:, 11] > level)
        figures["rail_flag_ns"] = float(np.sum(np.diff(t, prepend=t[0])[high])) * 1e9
        plot_lock(folder, corner, folder / "lock.png")
    except (BenchError, MeasureError, ValueError) as error:
        bench.fail(str(error))
    bench.report(figures)


def plot_lock(folder, corner, png):
    """The lock transient of a whole-loop run folder (whole.dat and run.txt), titled with the run that made it."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    run = (folder / "run.txt").read_text().strip()
    table = measure.load_table(folder / "whole.dat", 12)
    level = (table[:, 1].max() + table[:, 1].min()) / 2
    ref, fb = edges(table, 1, level), edges(table, 3, level)
    errors = measure.phase_errors(ref, fb, T_REF / 2)
    lock_us, _ = lock_figures(ref, errors, 1.02e-9)
    t, vctrl = table[:, 0], table[:, 5]
    fig, (a, b) = plt.subplots(2, 1, figsize=(6.4, 4.6), sharex=True)
    a.plot(ref * 1e6, errors * 1e12, ".", ms=2)
    for y in (LOCK_LIMIT, -LOCK_LIMIT):
        a.axhline(y * 1e12, color="grey", lw=0.6)
    a.set_ylim(-400, 400)
    a.set_ylabel("t_fb - t_ref (ps)")
    a.set_title(f"Jorvane whole transistor loop at {corner}, N = 24, 6.0 GHz: " +
                (f"lock at {lock_us:.3f} us" if math.isfinite(lock_us) else "no lock") + f"\n({run})", fontsize=9)
    step = max(1, len(t) // 4000)
    b.plot(t[::step] * 1e6, vctrl[::step], lw=0.7)
    b.set_ylabel("vctrl (V)")
    b.set_xlabel("time (us)")
    fig.tight_layout()
    fig.savefig(png, dpi=80)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=["loop", "whole", "plot"])
    parser.add_argument("png", nargs="?", help="plot: the plot to write from the run folder --out")
    parser.add_argument("--corner", default="tt", help="whole: a corner of signoff/pll.limits.toml")
    parser.add_argument("--out", help="whole: the run folder (default build/lock/CORNER)")
    parser.add_argument("--t-sim-us", type=float, default=0.42, help="whole: simulated time")
    args = parser.parse_intermixed_args()  # the Makefile gives PNG after the options
    if args.mode == "loop":
        bench_loop()
    elif args.mode == "plot":
        if not args.out or not args.png:
            parser.error("plot needs --out FOLDER and PNG")
        try:
            plot_lock(Path(args.out), args.corner, Path(args.png))
        except (OSError, MeasureError, ValueError) as error:
            sys.exit(f"loop plot: {error}")
    else:
        whole_loop(args.corner, args.out, args.t_sim_us * 1e-6)


if __name__ == "__main__":
    main()
