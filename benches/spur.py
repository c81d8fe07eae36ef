#!/usr/bin/env python3
"""Bench spur: the reference spur and the static phase error in lock at 6.0 GHz, N = 24."""
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
# import the model package before benches/ (which holds a model.py of its own) comes first on the path
sys.path.insert(0, str(ROOT))
from model import fit, pll  # noqa: E402
sys.path.insert(0, str(BENCHES))
import loop  # noqa: E402
import measure  # noqa: E402
import osc  # noqa: E402
from measure import MeasureError  # noqa: E402
from mismatch import SEEDS  # noqa: E402
from spice import Bench, BenchError  # noqa: E402

FREF = loop.FREF
T_REF = 1 / FREF
N = loop.N
F_TARGET = N * FREF
KVCO_SPAN = 0.015            # V between the nominal ring's Kvco points about its settled vctrl
SEED_SPACING = 0.04          # V between a seed's points about the nominal settled vctrl: the seeds move it by up to
                             # 85 mV at tt
LOG_SLOPE = 1.5              # /V, d(ln f)/d(vctrl) assumed only to place the Kvco points
# A ring run is sized for a range of rates about its guess (bench osc): its time step for the highest, its length for
# the lowest. A searched band's rate at vmid lies within 0.91..1.11 of the nearest band measured times BAND_STEP a band
# (adjacent bands step 9 to 12.5 %)
SEARCH_SPREAD = (0.85, 1.2)
BAND_STEP = 1.089
FIRST_EDGE = 0.3e-9          # the reference's first rising edge
SETTLE_PERIODS = 1           # periods before the first window, from the idle operating point
WINDOW_PERIODS = 2           # whole periods a window: one period's V1 alternates by 20 % (tt), a pair's within 2 %
# the second lock run's windows: the first one period, after the settling period (within 0.3 % of the next in charge
# and V1, tt, nominal and seeds 101, 505); the second two, its first period carrying the step from the first offset
# (4 to 10 % off the next)
FINE_PERIODS = (1, WINDOW_PERIODS)
COARSE_SPREAD = 5e-12        # the first run's offsets either side of zero, one period a window
FINE_SPREAD = 2e-12          # the second run's offsets about its estimate
BEFORE_EDGE = 0.3e-9         # each window's ends: this long before a reference edge, the pump idle
EDGE = 20e-12                # source edges of ref and fb
# reltol 1e-4: with the default, the first reference edge stopped the run (Timestep too small) at tt with a maximum
# step of 10, 20 and 50 ps, gear or trap
OPTIONS = ".options method=gear chgtol=1e-15 reltol=1e-4 rshunt={rshunt:.0e}"
# a shunt from every node gives the operating point at the cold corners, but drains vctrl and the filter's node:
# 1 nA/V read V1 at 28.8 uV where 10 pA/V and none read 8.0 (tt); 10 pA/V found no operating point at ss_cold or
# ff_cold, 0.1 nA/V did (V1 3.9 uV at ss_cold where 10 pA/V read 2.8). The larger shunt serves only where the
# smaller finds no operating point
SHUNTS = [1e10, 1e9]
# maximum steps, the next taken when ngspice stalls: 100 ps took 18 % fewer points than 50 ps, V1 within 0.1 dB and
# the offset within 0.01 ps (ss_cold, seed 606); 140 and 200 ps read V1 0.2 dB high there
STEPS = [100e-12, 50e-12, 20e-12]
SOURCE_NODES = {"vdd", "vdrv", "refs", "fbs"}   # nodes the lock deck's voltage sources set, left out of a guess


# ---- measurements

def fourier(t, v, f, t0, t1):
    """Complex amplitude c of v's component at f over [t0, t1], whole periods, the line through v's ends taken
    off: v(t) ~ Re(c e^(j 2 pi f t)), c = 2 / (t1 - t0) * integral of v e^(-j 2 pi f t) dt, by trapezoids."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2 or np.any(np.diff(t) < 0):
        raise MeasureError("fourier: time and value must be equal, ordered arrays")
    if not np.all(np.isfinite(v)):
        raise MeasureError("fourier: a value is not a number")
    if not t[0] <= t0 < t1 <= t[-1]:
        raise MeasureError(f"fourier: window {t0:.4g}..{t1:.4g} s outside the run")
    periods = (t1 - t0) * f
    if abs(periods - round(periods)) > 1e-6:
        raise MeasureError(f"fourier: the window holds {periods:.4f} periods, not a whole number")
    inside = (t > t0) & (t < t1)
    grid = np.concatenate(([t0], t[inside], [t1]))
    wave = np.interp(grid, t, v)
    # take off the line through the ends: a drift over the window is no component at f
    wave = wave - (wave[0] + (wave[-1] - wave[0]) * (grid - t0) / (t1 - t0))
    phasor = wave * np.exp(-2j * math.pi * f * grid)
    return complex(2 / (t1 - t0) * np.sum((phasor[1:] + phasor[:-1]) / 2 * np.diff(grid)))


def spur_dbc(kvco, v1, fref=FREF):
    """The sideband of a carrier frequency-modulated by a component of amplitude v1 at fref on vctrl:
    beta = Kvco v1 / fref, sideband = 20 log10(beta / 2) dBc (narrow-band FM)."""
    if not (kvco > 0 and v1 > 0 and fref > 0) or not all(map(math.isfinite, (kvco, v1, fref))):
        raise MeasureError(f"spur: Kvco {kvco:.4g} Hz/V, V1 {v1:.4g} V, fref {fref:.4g} Hz")
    return 20 * math.log10(kvco * v1 / fref / 2)


def line_at(offsets, values, offset):
    """A value (real or complex) at offset, on the line through its values at two offsets."""
    (x0, x1), (y0, y1) = offsets, values
    if x1 == x0:
        raise MeasureError("two distinct offsets wanted")
    return y0 + (y1 - y0) * (offset - x0) / (x1 - x0)


def zero_charge(offsets, charges):
    """The offset at which the net charge a period is zero, on the line through two (offset, charge) points;
    the charge must rise with the offset (fb later, up on longer)."""
    (x0, x1), (q0, q1) = offsets, charges
    if not all(map(math.isfinite, (x0, x1, q0, q1))) or x1 == x0:
        raise MeasureError("zero charge: two distinct offsets with a charge each wanted")
    slope = (q1 - q0) / (x1 - x0)
    if slope <= 0:
        raise MeasureError(f"zero charge: the charge falls as fb comes later ({slope:.4g} C/s): up and dn swapped?")
    return x0 - q0 / slope


def worst(figures, key):
    """(value, seed) of the sample with the largest figures[seed][key]; nan and that seed when one has none."""
    if not figures:
        raise MeasureError("worst: no samples")
    for seed, found in figures.items():
        value = (found or {}).get(key, math.nan)
        if value is None or not math.isfinite(value):
            return math.nan, seed
    seed = max(figures, key=lambda s: figures[s][key])
    return figures[seed][key], seed


def settled(t, vctrl, nz, c1, c2, at):
    """The filter's voltage once its charge has shared out: (C1 v(nz) + C2 vctrl) / (C1 + C2) at the times at."""
    return (c1 * np.interp(at, t, nz) + c2 * np.interp(at, t, vctrl)) / (c1 + c2)


def lengths(count, periods):
    """Each of `count` windows' whole periods: `periods` for all, or one number a window."""
    found = [periods] * count if isinstance(periods, int) else list(periods)
    if len(found) != count or not all(isinstance(n, int) and n >= 1 for n in found):
        raise ValueError(f"{count} windows of {periods} periods")
    return found


def windows(count=2, periods=WINDOW_PERIODS, settle=SETTLE_PERIODS):
    """(t0, t1) of each window: `periods` whole periods (one number for all, or one a window) after `settle`
    periods, each end BEFORE_EDGE before a reference edge."""
    first = FIRST_EDGE + settle * T_REF - BEFORE_EDGE
    ends = first + T_REF * np.cumsum([0] + lengths(count, periods))
    return [(float(a), float(b)) for a, b in zip(ends[:-1], ends[1:])]


def window_figures(table, vdd, c1, c2, t0, t1, periods=WINDOW_PERIODS):
    """A window's net charge a period into the filter (C), vctrl's complex component at fref (V) and the mean
    t_fb - t_ref at the PFD's inputs (s), from a run's table: t, ref, fb, vctrl and the filter's inner node at odd
    columns."""
    t = table[:, 0]
    if t1 > t[-1]:
        raise MeasureError(f"the run ends at {t[-1]:.4g} s, before its window's end at {t1:.4g} s")
    ref, fb = (measure.crossings(t, table[:, k], vdd / 2, "rise") for k in (1, 3))
    inside = ref[(ref > t0) & (ref < t1)]
    if len(inside) != periods:
        raise MeasureError(f"{len(inside)} reference edges in the window from {t0:.4g} s, {periods} wanted")
    errors = measure.phase_errors(inside, fb, T_REF / 2)
    if not np.all(np.isfinite(errors)):
        raise MeasureError("a reference edge in the window has no fb edge beside it")
    level = settled(t, table[:, 5], table[:, 7], c1, c2, np.array([t0, t1]))
    return {"charge": float((c1 + c2) * (level[1] - level[0]) / periods),
            "c": fourier(t, table[:, 5], FREF, t0, t1), "offset": float(np.mean(errors))}


def table_figures(path, vdd, c1, c2, spans, periods=WINDOW_PERIODS):
    """window_figures of each window (t0, t1) in spans, of `periods` (one number for all, or one a window), from a
    lock run's ngspice table."""
    table = measure.load_table(path, 8)
    return [window_figures(table, vdd, c1, c2, t0, t1, n) for (t0, t1), n in zip(spans, lengths(len(spans), periods))]


def lock_figures(found):
    """The static offset (s) where the net charge is zero, between the two windows' offsets, and V1 (V) there."""
    (a, b) = found
    offsets = (a["offset"], b["offset"])
    static = zero_charge(offsets, (a["charge"], b["charge"]))
    v1 = abs(line_at(offsets, (a["c"], b["c"]), static))
    return static, v1


def settled_vctrl(points):
    """(vctrl, Kvco) where the quadratic through a band's (vctrl, f) points meets F_TARGET, and its slope there."""
    v, f = np.array(sorted(points)).T
    if v.size < 3 or not np.all(np.isfinite(f)) or np.any(np.diff(f) <= 0):
        raise MeasureError("Kvco: three points whose f rises with vctrl wanted")
    a, b, c = np.polyfit(v - v[1], f, 2)
    roots = [r.real for r in np.roots([a, b, c - F_TARGET]) if abs(r.imag) < 1e-12]
    slopes = [(2 * a * r + b, r) for r in roots if 2 * a * r + b > 0]
    if not slopes:
        raise MeasureError("Kvco: the band's curve does not rise through 6.0 GHz")
    kvco, r = min(slopes, key=lambda pair: abs(pair[1]))
    return float(v[1] + r), float(kvco)


# ---- decks

def pwl_clock(delays, t_stop):
    """A 250 MHz clock from FIRST_EDGE, each period delayed by delays[k] (the last holds on): fb's falling edge moves
    with its rising edge, as the divider's does. (With fb's falling edge on ref's, 8 to 12 % fewer points, the
    nominal figures at ff_cold moved 0.21 ps and 0.64 dB: the pump's charge follows the falling edges too.)"""
    points, k = ["0 0"], 0
    while FIRST_EDGE + k * T_REF < t_stop:
        t = FIRST_EDGE + k * T_REF + delays[min(k, len(delays) - 1)]
        for dt, high in ((-EDGE / 2, 0), (EDGE / 2, 1), (T_REF / 2 - EDGE / 2, 1), (T_REF / 2 + EDGE / 2, 0)):
            points.append(f"{t + dt:.6g} {'{vdd}' if high else 0}")
        k += 1
    return f"pwl({' '.join(points)})"


def lock_deck(name, icp, v6, offsets, periods=WINDOW_PERIODS, rshunt=SHUNTS[0], guess=None):
    """pfd, cp, lpf and bias on transistors in lock: ref and fb through kit drivers, fb offsets[k] after ref in the
    k-th window (the periods before the first at its offset), to the last window's end; vctrl and the filter at v6
    and the PFD idle in the operating point, each node of `guess` (node: V) its first guess there."""
    spans = windows(len(offsets), periods)
    t_stop = spans[-1][1] + 1e-12       # the last window's end, and a point past it for the table's read
    each = lengths(len(offsets), periods)
    delays = [offsets[0]] * SETTLE_PERIODS + [x for x, n in zip(offsets, each) for _ in range(n)]
    lines = ["vsup vdd 0 {vdd}", "vdrv vdrv 0 {vdd}", "irf iref 0 20u",
             f"vrs refs 0 {pwl_clock([0.0], t_stop)}", f"vfs fbs 0 {pwl_clock(delays, t_stop)}",
             "xdr refs ref vdrv 0 drive", "xdf fbs fb vdrv 0 drive",
             "rhold hold 0 1",
             *loop.tied(["icp0", "icp1", "icp2"], icp, high="vdrv"),
             "xpfd ref fb up upb dn dnb vdd 0 pfd",
             "xcp up upb dn dnb hold vmid vctrl pb nb icp0 icp1 icp2 vdd 0 cp",
             "xlpf vctrl 0 lpf",
             "xbias iref vctrl vmid pb nb vbp vbn vhi vlo vdd 0 bias",
             "* ring legs' gates on vbp and vbn: 3 stages of 112 pmos and 84 nmos fins",
             f"cvbp vbp vdd {336 * loop.CW_FIN:.4g}", f"cvbn vbn 0 {252 * loop.CW_FIN:.4g}",
             "* lockwin and refmon on ref and fb, the logic on the rail flags",
             "xlr 0 vdrv ref ref_l INVx2_ASAP7_75t_L", "xlf 0 vdrv fb fb_l INVx2_ASAP7_75t_L",
             "xlv1 0 vdrv vhi vhi_l INVx1_ASAP7_75t_L", "xlv2 0 vdrv vlo vlo_l INVx1_ASAP7_75t_L"]
    nets = ["ref", "fb", "up", "upb", "dn", "dnb", "hold", "vmid", "vctrl", "pb", "nb", "vbp", "vbn", "vhi", "vlo",
            "iref", "icp0", "icp1", "icp2", "ref_l", "fb_l", "vhi_l", "vlo_l"]
    lines += [f"cw_{n} {n} 0 {{cw}}" for n in nets]
    nodes = loop.lpf_nodes()
    preset = " ".join(f"v(xlpf.{n})={v6:.5f}" for n in nodes)
    lines += ["* start the PFD idle, vctrl and the filter at the settled vctrl",
              f".ic v(upb)={{vdd}} v(dnb)={{vdd}} v(vctrl)={v6:.5f} {preset}"]
    held = SOURCE_NODES | {"upb", "dnb", "vctrl", *(f"xlpf.{n}" for n in nodes)}
    guessed = [(n, v) for n, v in (guess or {}).items() if n not in held]
    lines += [".nodeset " + " ".join(f"v({n})={v:.6g}" for n, v in guessed[k:k + 8]) for k in range(0, len(guessed), 8)]
    lines += [OPTIONS.format(rshunt=rshunt),
              f".tran 1p {t_stop:.9g} 0 MAXSTEP",
              ".control", "set noaskquit", "run",
              f"wrdata {name}.dat v(ref) v(fb) v(vctrl) " + " ".join(f"v(xlpf.{n})" for n in nodes),
              "quit", ".endc"]
    return "\n".join(lines), spans


def operating_point(log):
    """Each node's voltage (node: V) in the initial transient solution ngspice prints in batch mode; branch
    currents left out."""
    block = re.search(r"Initial Transient Solution\n-+\n\s*\nNode\s+Voltage\n-+\s+-+\n(.*?)\n\s*\n", log, re.S)
    if not block:
        raise MeasureError("no initial transient solution in the run's log")
    values = {}
    for line in block[1].split("\n"):
        words = line.split()
        try:
            name, value = words[0], float(words[1])
        except (IndexError, ValueError):
            raise MeasureError(f"a garbled line in the initial transient solution: {line!r}") from None
        if len(words) != 2 or not math.isfinite(value):
            raise MeasureError(f"a garbled line in the initial transient solution: {line!r}")
        if "#" not in name:
            values[name] = value
    return values


# ---- runs

def band_rate(bench, band, seen):
    """The ring's f in band at vmid (nominal devices), its run sized about the nearest band in `seen` (band: f at
    vmid), or about the plan's rate as bench osc sizes band 8's; added to seen."""
    vmid = round(bench.vdd / 2, 4)
    guess, spread = None, (osc.GUESS_LOW, osc.GUESS_HIGH)
    if band == 8 and not seen:
        guess, spread = {(band, vmid): osc._estimate(bench, band, vmid)}, osc.FIRST
    elif seen:
        near = min(seen, key=lambda b: abs(b - band))
        guess, spread = {(band, vmid): seen[near] * BAND_STEP ** (band - near)}, SEARCH_SPREAD
    seen[band] = osc.band_curves(bench, [band], [vmid], guess=guess, spread=spread)[(band, vmid)][0]
    if not math.isfinite(seen[band]):
        raise MeasureError(f"band {band} gave no frequency at vmid")
    return seen[band]


def search_band(bench):
    """The band the logic's search leaves (loop.search_band), each run after the first sized about the nearest band
    measured."""
    return loop.search_band(bench, lambda band, seen: band_rate(bench, band, seen))


def ring_points(bench, band, centre, seed, spacing, tag):
    """The ring's (vctrl, f) in band at three held points `spacing` apart about centre, in one run."""
    vctrls = [round(centre + k * spacing, 4) for k in (-1, 0, 1)]
    sizes = {(band, v): F_TARGET * math.exp(LOG_SLOPE * (v - centre)) for v in vctrls}
    found = osc.point_curves(bench, list(sizes), seed=seed, guess=sizes, tag=tag)
    points = [(v, found[(band, v)][0]) for v in vctrls]
    f = np.array([p[1] for p in points])
    if not np.all(np.isfinite(f)) or np.any(np.diff(f) <= 0):
        raise MeasureError(f"band {band}: f does not rise with vctrl over {vctrls[0]:.3f}..{vctrls[-1]:.3f} V")
    return points


def settled_near(points, spacing):
    """settled_vctrl of the points, or None where 6.0 GHz lies beyond them by more than half a spacing."""
    try:
        v6, kvco = settled_vctrl(points)
    except MeasureError:
        return None
    return (v6, kvco) if points[0][0] - spacing / 2 <= v6 <= points[-1][0] + spacing / 2 else None


def secant_vctrl(points):
    """Where the secant through the end points meets 6.0 GHz, from the nearer end."""
    (v0, f0), (v2, f2) = points[0], points[-1]
    v, f = (v0, f0) if F_TARGET < f0 else (v2, f2)
    return v + (F_TARGET - f) * (v2 - v0) / (f2 - f0)


def kvco_run(bench, band, centre, seed, spacing):
    """(v6, Kvco, points): where the ring in band meets 6.0 GHz and its slope there, from the quadratic through three
    points `spacing` apart about centre, re-centred (twice at most) when 6.0 GHz lies beyond them by more than half
    a spacing."""
    for attempt in range(3):
        points = ring_points(bench, band, centre, seed, spacing, f"b{band}_kvco{attempt}")
        found = settled_near(points, spacing)
        if found:
            return (*found, points)
        centre = secant_vctrl(points)
        bench.say(f"6.0 GHz beyond the points, near {centre:.4f} V: again about it")
    raise MeasureError(f"band {band}: 6.0 GHz not found within three runs of points")


def lock_run(bench, name, icp, v6, offsets, seed, periods=WINDOW_PERIODS, guess=None, shunts=SHUNTS):
    """Each window's figures, fb at offsets[k] after ref in the k-th (periods: each window's, or one for all); the
    run's operating point (node: V), found from `guess`; the shunt it ran with (the first of `shunts` that found an
    operating point)."""
    for k, rshunt in enumerate(shunts):
        deck, spans = lock_deck(name, icp, v6, offsets, periods, rshunt, guess)
        try:
            log = bench.run(name, deck, steps=STEPS, seed=seed)
            break
        except BenchError:
            log = bench.dir / f"{name}.log"
            if k + 1 == len(shunts) or "operating point could not" not in log.read_text():
                raise
            log.replace(bench.dir / f"{name}.shunt{k}.log")
            bench.say(f"{name}: no operating point with a shunt of {1 / rshunt:.0e} A/V (its log is kept); "
                      f"again with {1 / shunts[k + 1]:.0e} A/V")
            bench.shunted += 1
    values = fit.filter_values(bench.kr, bench.kc)
    found = table_figures(bench.dir / f"{name}.dat", bench.vdd, values["C1"], values["C2"], spans, periods)
    return found, operating_point(log), rshunt


def quadratic(points):
    """The quadratic through three (vctrl, f) points of a band, as polynomial coefficients in vctrl."""
    x, y = np.array(sorted(points)).T
    if x.size != 3 or not np.all(np.isfinite(y)):
        raise MeasureError("three points with a frequency each wanted")
    return np.polyfit(x, y, 2)


def moved_band(points, band, f_vmid, vmid):
    """(band, points) on a seed: the band nearest 6.0 GHz at vmid, and its (vctrl, f) points, each neighbour's rate
    taken as the corner band's measured points times its nominal rate over the corner band's (a band's capacitors
    set its ratio to the next; mismatch moves the current they share)."""
    scale = float(np.polyval(quadratic(points), vmid)) / f_vmid[band]
    picked = loop.nearest_band({b: f * scale for b, f in f_vmid.items() if abs(b - band) <= 1})
    ratio = f_vmid[picked] / f_vmid[band]
    return picked, [(v, ratio * f) for v, f in points]


def offsets_about(static):
    """The second run's two offsets about a first estimate of the zero-charge offset: FINE_SPREAD either side, or
    less so that both lie on its side of zero when it is further than FINE_SPREAD from it. The charge and vctrl's
    component are each linear in the offset on one side of zero, with a kink at zero where up and dn differ."""
    half = FINE_SPREAD if abs(static) <= FINE_SPREAD else min(FINE_SPREAD, abs(static) / 2)
    return [static - half, static + half]


def sample(bench, band, icp_table, centre, seed, f_vmid, ops):
    """One sample's figures: its band, the ring's settled vctrl and Kvco there, the zero-charge offset and V1 there.
    A seed's points are taken in the corner's band about the nominal settled vctrl, and its band is the nearest 6.0
    GHz at vmid (see moved_band). The two lock runs share one operating point (fb's offsets come later); `ops` holds
    the last operating point (node: V) found for each icp code, the first guess of the next sample's (any code's when
    its own has none: plain Newton then finds it for some seeds, and gmin stepping for the others)."""
    tag = "nominal" if seed is None else f"seed{seed}"
    spacing = KVCO_SPAN if seed is None else SEED_SPACING
    vmid = round(bench.vdd / 2, 4)
    if seed is None:
        v6, kvco, _ = kvco_run(bench, band, centre, seed, spacing)
    else:
        points = ring_points(bench, band, centre, seed, spacing, f"b{band}_kvco")
        picked, points = moved_band(points, band, f_vmid, vmid)
        if picked != band:
            bench.say(f"{tag}: band {picked} is nearer 6.0 GHz at vmid")
        band, found = picked, settled_near(points, spacing)
        if found:
            v6, kvco = found
        else:
            v6, kvco, _ = kvco_run(bench, band, secant_vctrl(points), seed, spacing)
    icp = icp_table[band]
    coarse = [-COARSE_SPREAD, COARSE_SPREAD]
    bench.say(f"{tag}: band {band}, icp {icp}, 6.0 GHz at {v6:.4f} V, Kvco {kvco / 1e9:.2f} GHz/V; first lock run "
              f"with fb {coarse[0] * 1e12:.1f} and {coarse[1] * 1e12:.1f} ps after ref")
    guess = ops.get(icp, next(iter(ops.values()), None))
    found, ops[icp], rshunt = lock_run(bench, f"lock_{tag}_first", icp, v6, coarse, seed, periods=1, guess=guess)
    first = zero_charge([x["offset"] for x in found], [x["charge"] for x in found])
    fine = offsets_about(first)
    bench.say(f"{tag}: zero charge near {first * 1e12:.2f} ps; lock run with fb {fine[0] * 1e12:.1f} and "
              f"{fine[1] * 1e12:.1f} ps after ref")
    found, _, _ = lock_run(bench, f"lock_{tag}", icp, v6, fine, seed, FINE_PERIODS, guess=ops[icp], shunts=[rshunt])
    static, v1 = lock_figures(found)
    spur = spur_dbc(kvco, v1)
    bench.say(f"{tag}: static offset {static * 1e12:.2f} ps, V1 {v1 * 1e6:.2f} uV, spur {spur:.1f} dBc")
    return {"band": band, "icp": icp, "v6": v6, "kvco": kvco, "static_ps": static * 1e12,
            "static_abs_ps": abs(static) * 1e12, "v1_uv": v1 * 1e6, "spur_dbc": spur}


def direct_fft(t, vctrl, t0, periods, points_per_period=1024):
    """vctrl's amplitude at fref by a direct FFT of a whole transistor run: vctrl resampled evenly over `periods`
    whole periods from t0, its least-squares line taken off (the loop still settles slowly), the fref bin's
    amplitude 2 |X| / n."""
    n = periods * points_per_period
    grid = t0 + np.arange(n) * T_REF / points_per_period
    if grid[-1] > t[-1] or t0 < t[0]:
        raise MeasureError(f"fft: {periods} periods from {t0:.4g} s run past the table's end")
    wave = np.interp(grid, t, vctrl)
    wave = wave - np.polyval(np.polyfit(grid - t0, wave, 1), grid - t0)
    return float(2 * abs(np.fft.rfft(wave)[periods]) / n)


def agreement(path, kvco, periods):
    """The direct FFT of a whole-loop run's vctrl (benches/loop.py whole: t, ref, fb, vctrl at odd columns) over the
    last `periods` reference periods, as V1 and as the spur through kvco."""
    table = measure.load_table(path, 6)
    t = table[:, 0]
    ref = measure.crossings(t, table[:, 1], table[:, 1].max() / 2, "rise")
    if len(ref) < periods + 2:
        raise MeasureError(f"fft: {len(ref)} reference edges, {periods + 2} wanted")
    t0 = ref[-periods - 1] - BEFORE_EDGE
    v1 = direct_fft(t, table[:, 5], t0, periods)
    print(f"fft_from_us = {t0 * 1e6:.6g}")
    print(f"fft_periods = {periods}")
    print(f"fft_v1_uv = {v1 * 1e6:.6g}")
    print(f"fft_spur_dbc = {spur_dbc(kvco, v1):.6g}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--fft", help="a whole-loop run's table (build/lock/tt/whole.dat): its vctrl's direct FFT")
    parser.add_argument("--kvco", type=float, help="with --fft: Kvco in GHz/V (bench spur's nominal figure)")
    parser.add_argument("--periods", type=int, default=32, help="with --fft: the last reference periods taken")
    args = parser.parse_args()
    if args.fft:
        if not args.kvco:
            parser.error("--fft needs --kvco")
        try:
            agreement(args.fft, args.kvco * 1e9, args.periods)
        except MeasureError as error:
            sys.exit(f"spur: {error}")
        return
    bench = Bench("spur")
    bench.shunted = 0
    samples = {}
    try:
        icp_table = pll.read_icp_table()
        bench.say("band search at vmid (bias and ring, nominal devices)")
        band, f_vmid = search_band(bench)
        vmid = round(bench.vdd / 2, 4)
        for neighbour in (band - 1, band + 1):
            if 0 <= neighbour <= 15 and neighbour not in f_vmid:
                band_rate(bench, neighbour, f_vmid)
        centre = vmid + math.log(F_TARGET / f_vmid[band]) / LOG_SLOPE
        ops = {}
        nominal = sample(bench, band, icp_table, centre, None, f_vmid, ops)
        samples["nominal"] = nominal
        for seed in SEEDS:
            samples[seed] = sample(bench, band, icp_table, nominal["v6"], seed, f_vmid, ops)
        spur, spur_seed = worst(samples, "spur_dbc")
        static, static_seed = worst(samples, "static_abs_ps")
    except (BenchError, MeasureError, ValueError) as error:
        bench.fail(str(error))
    figures = {"ref_spur_dbc": spur, "static_phase_ps": static, "spur_seed": spur_seed,
               "static_phase_seed": static_seed, "band": nominal["band"], "icp_code": nominal["icp"],
               "v6_v": nominal["v6"], "kvco_ghz_per_v": nominal["kvco"] / 1e9, "nominal_spur_dbc": nominal["spur_dbc"],
               "nominal_v1_uv": nominal["v1_uv"], "nominal_static_ps": nominal["static_ps"],
               "seed_bands_moved": sum(1 for found in samples.values() if found["band"] != band),
               "lock_runs_shunted": bench.shunted}
    bench.say("CPU seconds by run: " + ", ".join(f"{name} {sec:.1f}" for name, sec in bench.cpu.items()))
    bench.report(figures)


if __name__ == "__main__":
    main()
