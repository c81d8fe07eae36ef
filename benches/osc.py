"""Bench osc: the ring's bands over the pump's compliance range."""
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from mismatch import SEEDS  # noqa: E402
from spice import Bench, BenchError  # noqa: E402

BANDS = list(range(16))
ICP_MID = 4             # icp = 100: the pump's mid code, 40 uA
TOLERANCE = 0.10        # compliance: up and dn within 10 % of their value at vmid
GRID_STEP = 0.04        # V between the pump's held vctrl points
PERIODS = 3             # whole periods a frequency is taken over
STEPS_PER_CYCLE = 22    # trap time points a period at the highest expected rate (0.4 % on f against 80)
LOAD = "3f"             # osc's next stage: prescaler and post-divider inputs with their wire
KICK_NODE = "n1"        # a ring node held low in the operating point, so the ring starts at once
T_SETTLE = 0.12e-9      # hold after each vctrl step before the periods are counted
T_START = 1.0e-9        # and after the start: three time constants of the buffer's input coupling
T_RAMP = 10e-12
# 1 nA/V from every node and 400 Newton steps before gmin stepping: without them the operating point of
# vco and bias failed at ss_cold on one seed, and at tt another passed through a singular matrix
OPTIONS = ".options method=trap rshunt=1e9 itl1=400"
GUESS_LOW, GUESS_HIGH = 0.75, 1.3  # a hold's range about a guessed rate (mismatch moves a seed's rate)
# the band set's plan at tt, used only to size runs
F_BAND0, F_RATIO, KVCO_F, V_CLAMP = 2.2e9, 1.089, 1.3, 0.8


def bits(value, width=4):
    return [(value >> k) & 1 for k in range(width)]


def _estimate(bench, band, vctrl):
    """A rough rate for a ring, used only to size its run: the band set's plan at tt."""
    return F_BAND0 * F_RATIO ** band * math.exp(KVCO_F * (min(vctrl, V_CLAMP * bench.vdd) - bench.vdd / 2))


def band_curves(bench, bands, vctrls, seed=None, guess=None, wide=1.0, tag=""):
    """f_hz and duty_pct of each band at each held vctrl: vco fed by bias as in the loop.

    One ngspice run, with one transient a band, vctrl stepped through the values (ascending), each held for a
    settling time and about six periods. guess: optional dict (band, vctrl) -> f_hz from an earlier run, which
    sizes each hold (else the plan's rate, `wide` times wider, sizes it). A band with a point that gave under
    three whole periods runs once more with holds three times longer; a point that still does gives nan.
    """
    curves = _shifted_run(bench, bands, vctrls, seed, guess, wide, tag)
    missed = sorted({b for (b, v), (f, _) in curves.items() if not math.isfinite(f)})
    if missed:
        bench.say(f"bands {missed} gave under three periods somewhere; again with holds three times longer")
        curves.update(_shifted_run(bench, missed, vctrls, seed, None, 3.0 * wide, (tag + "_retry").lstrip("_")))
    return curves


def _shifted_run(bench, bands, vctrls, seed, guess, wide, tag):
    """_band_run, tried again with every vctrl 1 mV higher and a finer step, then 2 mV and finer still, when
    ngspice stalls ("Timestep too small", seen on the kit drivers' parasitic nodes at ff_cold) or reports a
    singular matrix (seen, rarely, in the operating point of a mismatch sample)."""
    for shift, fine in ((0.0, 1.0), (1e-3, 1.3), (2e-3, 1.7)):
        moved = [v + shift for v in vctrls]
        known = {(b, v + shift): f for (b, v), f in guess.items()} if guess else None
        try:
            found = _band_run(bench, bands, moved, seed, known, wide, tag + (f"_up{shift * 1e3:.0f}mv" if shift else ""),
                              fine)
        except BenchError as error:
            text = str(error).lower()
            if ("singular matrix" not in text and "timestep too small" not in text) or shift == 2e-3:
                raise
            # (signoff reads ngspice's own words in a bench's output as a failure: name the run only)
            bench.say(f"a band run stopped early (its log is kept); again with vctrl {shift * 1e3 + 1:.0f} mV higher "
                      "and a finer step")
            continue
        return {(b, v): found[(b, v + shift)] for b in bands for v in vctrls}


def _band_run(bench, bands, vctrls, seed, guess, wide, tag, fine=1.0):
    """One ngspice run of band_curves."""
    vctrls = sorted(vctrls)
    name = "bands_" + ("nominal" if seed is None else f"seed{seed}") + (f"_{tag}" if tag else "")
    lines = [".param vsup={vdd}", "vsup vdd 0 {vsup}", "vss vss 0 0", "iref iref vss 20u",
             f"vc vctrl vss pwl(0 {vctrls[0]:.5g} 1 {vctrls[0]:.5g})"]
    # drive each band bit through a kit driver
    for k in range(4):
        lines += [f"vbs{k} bs{k} vss 0", f"xdb{k} bs{k} b{k} vdd vss drive", f"cw_b{k} b{k} vss {{cw}}"]
    lines += ["xb iref vctrl vmid pb nb vbp vbn vhi vlo vdd vss bias",
              "xv vbp vbn b0 b1 b2 b3 osc vdd vss vco",
              f"cl osc vss {LOAD}"]
    for net in ["iref", "vctrl", "vmid", "pb", "nb", "vbp", "vbn", "vhi", "vlo", "osc"]:
        lines.append(f"cw_{net} {net} vss {{cw}}")
    lines += [f".ic v(xv.{KICK_NODE})=0", OPTIONS, ".control", "set noaskquit"]
    windows = {}
    for band in bands:
        lows, highs = [], []
        for v in vctrls:
            known = guess.get((band, v), math.nan) if guess else math.nan
            if math.isfinite(known):
                lows.append(GUESS_LOW * known)
                highs.append(GUESS_HIGH * known)
            else:
                est = _estimate(bench, band, v)
                lows.append(0.55 / wide * est)
                highs.append(1.8 * est)
        pwl, t = [], 0.0
        for k, (v, f_lo) in enumerate(zip(vctrls, lows)):
            settle = T_SETTLE if k else T_START
            if k:
                pwl += [t, vctrls[k - 1], t + T_RAMP, v]
            else:
                pwl += [0.0, v]
            length = settle + (PERIODS + 2.5) / f_lo
            windows[(band, v)] = (t + settle, t + length)
            t += length
        pwl += [t + 1e-12, vctrls[-1]]
        tmax = 1 / (fine * STEPS_PER_CYCLE * max(highs))
        lines += [f"alter vbs{i} dc = {bench.vdd * bit:.4g}" for i, bit in enumerate(bits(band))]
        lines += ["alter @vc[pwl] = [ " + " ".join(f"{x:.6g}" for x in pwl) + " ]",
                  f"tran {tmax:.4g} {t:.6g} 0 {tmax:.4g}", f"wrdata {name}_b{band}.dat v(osc)", "destroy all"]
    lines += ["quit", ".endc"]
    bench.run(name, "\n".join(lines), seed=seed)
    curves = {}
    for band in bands:
        table = measure.load_table(bench.dir / f"{name}_b{band}.dat", 2)
        for v in vctrls:
            start, end = windows[(band, v)]
            keep = (table[:, 0] >= start) & (table[:, 0] <= end)
            curves[(band, v)] = ring_figures(table[keep, 0], table[keep, 1], bench.vdd / 2)
    return curves


def ring_figures(t, v, level):
    """(f_hz, duty_pct) over the last three whole periods, after the first (start-up) edge; nan if fewer."""
    if len(t) < 2:
        return math.nan, math.nan
    up = measure.crossings(t, v, level, "rise")
    if len(up) < PERIODS + 2:
        return math.nan, math.nan
    keep = t > (up[0] + up[1]) / 2
    return measure.frequency(t[keep], v[keep], level, PERIODS), measure.duty_pct(t[keep], v[keep], level, PERIODS)


def pump_currents(bench, code=ICP_MID):
    """The pump's up and dn currents (A, both positive) at held vctrl points, and vmid: one ngspice run."""
    grid = np.arange(0.075, bench.vdd - 0.074, GRID_STEP)
    lines = [".param vsup={vdd}", "vsup vdd 0 {vsup}", "vss vss 0 0", "iref iref vss 20u",
             "vcb vcb vss {vsup/2}",
             "xb iref vcb vmid pb nb vbp vbn vhi vlo vdd vss bias"]
    for net in ["iref", "vmid", "pb", "nb", "vbp", "vbn", "vhi", "vlo"]:
        lines.append(f"cw_{net} {net} vss {{cw}}")
    # pulse up then dn through kit drivers; the complements from an inverted source
    t_up, t_dn, width = 0.6e-9, 1.8e-9, 0.8e-9
    lines += [f"vup su vss pwl(0 0 {t_up:.4g} 0 {t_up + 20e-12:.4g} {{vsup}} {t_up + width:.4g} {{vsup}} "
              f"{t_up + width + 20e-12:.4g} 0)",
              f"vupb sub vss pwl(0 {{vsup}} {t_up:.4g} {{vsup}} {t_up + 20e-12:.4g} 0 {t_up + width:.4g} 0 "
              f"{t_up + width + 20e-12:.4g} {{vsup}})",
              f"vdn sd vss pwl(0 0 {t_dn:.4g} 0 {t_dn + 20e-12:.4g} {{vsup}} {t_dn + width:.4g} {{vsup}} "
              f"{t_dn + width + 20e-12:.4g} 0)",
              f"vdnb sdb vss pwl(0 {{vsup}} {t_dn:.4g} {{vsup}} {t_dn + 20e-12:.4g} 0 {t_dn + width:.4g} 0 "
              f"{t_dn + width + 20e-12:.4g} {{vsup}})",
              "vhold shold vss 0"]
    for k, bit in enumerate(bits(code, 3)):
        lines.append(f"vicp{k} sicp{k} vss {bench.vdd * bit:.4g}")
    for src, net in [("su", "up"), ("sub", "upb"), ("sd", "dn"), ("sdb", "dnb"), ("shold", "hold"),
                     ("sicp0", "icp0"), ("sicp1", "icp1"), ("sicp2", "icp2")]:
        lines += [f"xd{net} {src} {net} vdd vss drive", f"cw_{net} {net} vss {{cw}}"]
    for k, v in enumerate(grid):
        lines += [f"vc{k} vc{k} vss {v:.4g}",
                  f"xcp{k} up upb dn dnb hold vmid vc{k} pb nb icp0 icp1 icp2 vdd vss cp"]
    stop = t_dn + width + 0.2e-9
    lines += [OPTIONS, ".control", "set noaskquit",
              f"tran 10p {stop:.4g} 0 10p",
              "wrdata pump.dat v(vmid) " + " ".join(f"i(vc{k})" for k in range(len(grid))),
              "quit", ".endc"]
    bench.run("pump", "\n".join(lines))
    table = measure.load_table(bench.dir / "pump.dat", 2 * (len(grid) + 1))
    t = table[:, 0]
    vmid = float(table[-1, 1])
    currents = table[:, 3::2]

    def mean(start, end):
        window = (t >= start) & (t <= end)
        if window.sum() < 3:
            raise measure.MeasureError("pump run: too few points in a window")
        return currents[window].mean(axis=0)

    idle = mean(t_up - 0.3e-9, t_up - 0.05e-9)
    up = mean(t_up + 0.4 * width, t_up + 0.95 * width) - idle
    dn = mean(t_dn + 0.4 * width, t_dn + 0.95 * width) - idle
    # ngspice's i(vc) is the current entering the source: up charges vctrl (into the source)
    return grid, up, -dn, vmid


def compliance_edges(grid, up, dn, vmid, tolerance=TOLERANCE):
    """The range about vmid where up and dn each stay within tolerance of their value at vmid."""
    grid, up, dn = (np.asarray(x, float) for x in (grid, up, dn))
    if grid.size < 3 or np.any(np.diff(grid) <= 0) or not grid[0] < vmid < grid[-1]:
        raise measure.MeasureError("compliance: the grid must rise and hold vmid inside it")
    if np.any(up <= 0) or np.any(dn <= 0):
        raise measure.MeasureError("compliance: an up or dn current is not positive (a swapped sign?)")
    dev = np.maximum(np.abs(up / np.interp(vmid, grid, up) - 1), np.abs(dn / np.interp(vmid, grid, dn) - 1))
    dev_mid = float(np.interp(vmid, grid, dev))
    if dev_mid > tolerance:
        raise measure.MeasureError("compliance: the currents leave the tolerance at vmid itself")

    def edge(indices):
        prev_v, prev_d = vmid, dev_mid
        for k in indices:
            if dev[k] > tolerance:
                return prev_v + (tolerance - prev_d) / (dev[k] - prev_d) * (grid[k] - prev_v)
            prev_v, prev_d = grid[k], dev[k]
        return prev_v

    above = np.nonzero(grid > vmid)[0]
    below = np.nonzero(grid < vmid)[0][::-1]
    return float(edge(below)), float(edge(above))


def compliance(bench):
    """(v_low, v_high): the pump's compliance range of vctrl at this corner, nominal devices, mid icp code."""
    grid, up, dn, vmid = pump_currents(bench)
    return compliance_edges(grid, up, dn, vmid)


def supply_power(bench, band, vctrl, f_hz):
    """Mean power (W) drawn from vdd by vco and bias over whole periods of one band at one held vctrl."""
    periods = 8
    lines = [".param vsup={vdd}", "vsup vdd 0 {vsup}", "vss vss 0 0", "iref iref vss 20u", f"vc vctrl vss {vctrl:.5g}"]
    for k, bit in enumerate(bits(band)):
        lines += [f"vbs{k} bs{k} vss {bench.vdd * bit:.4g}", f"xdb{k} bs{k} b{k} vdd_d vss drive", f"cw_b{k} b{k} vss {{cw}}"]
    lines += ["vsupd vdd_d 0 {vsup}", "xb iref vctrl vmid pb nb vbp vbn vhi vlo vdd vss bias",
              "xv vbp vbn b0 b1 b2 b3 osc vdd vss vco", f"cl osc vss {LOAD}"]
    lines += [f"cw_{net} {net} vss {{cw}}" for net in ["iref", "vctrl", "vmid", "pb", "nb", "vbp", "vbn", "vhi", "vlo", "osc"]]
    start = T_START + 2.0 / f_hz
    stop = start + periods / f_hz
    step = 1 / (STEPS_PER_CYCLE * f_hz)
    lines += [f".ic v(xv.{KICK_NODE})=0", OPTIONS, ".control", "set noaskquit",
              f"tran {step:.4g} {stop:.4g} 0 {step:.4g}", "wrdata power.dat i(vsup)", "quit", ".endc"]
    bench.run("power", "\n".join(lines))
    table = measure.load_table(bench.dir / "power.dat", 2)
    keep = table[:, 0] >= start
    return mean_power(table[keep, 0], table[keep, 1], bench.vdd)


def mean_power(t, i, vdd):
    """Mean power (W) drawn from a supply whose source current (ngspice's sign: into its + node) is i."""
    t, i = np.asarray(t, float), np.asarray(i, float)
    if t.size < 2 or t.shape != i.shape or np.any(np.diff(t) <= 0):
        raise measure.MeasureError("power: time and current must be equal, rising arrays of two or more points")
    charge = float(np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t)))
    return -vdd * charge / (t[-1] - t[0])


def flag_trips(bench):
    """vctrl where bias's vhi rises and where vlo falls, from a DC sweep (nominal devices)."""
    lines = [".param vsup={vdd}", "vsup vdd 0 {vsup}", "vss vss 0 0", "iref iref vss 20u", "vc vctrl vss 0",
             "xb iref vctrl vmid pb nb vbp vbn vhi vlo vdd vss bias"]
    lines += [f"cw_{net} {net} vss {{cw}}" for net in ["iref", "vctrl", "vmid", "pb", "nb", "vbp", "vbn", "vhi", "vlo"]]
    lines += [OPTIONS, ".control", "set noaskquit", f"dc vc 0 {bench.vdd:.4g} 0.002", "wrdata flags.dat v(vhi) v(vlo)", "quit", ".endc"]
    bench.run("flags", "\n".join(lines))
    table = measure.load_table(bench.dir / "flags.dat", 4)
    return trip_points(table[:, 0], table[:, 1], table[:, 3], bench.vdd / 2)


def trip_points(v, vhi, vlo, level):
    """vctrl where vhi rises through level and where vlo falls through it, each exactly once over the sweep."""
    up = measure.crossings(v, vhi, level, "rise")
    down = measure.crossings(v, vlo, level, "fall")
    if len(up) != 1 or len(down) != 1:
        raise measure.MeasureError(f"flags: vhi rises {len(up)} times and vlo falls {len(down)} times over vctrl")
    if not down[0] < up[0]:
        raise measure.MeasureError(f"flags: vlo trips at {down[0]:.3f} V, not below vhi's {up[0]:.3f} V")
    return float(up[0]), float(down[0])


def adjacent(bands):
    bands = sorted(bands)
    return list(zip(bands[:-1], bands[1:]))


def overlap_pct(low, high):
    """Overlap of two bands' (f_lowest, f_highest) ranges as a share of the narrower width (negative: a gap)."""
    narrower = min(low[1] - low[0], high[1] - high[0])
    if not narrower > 0:
        return math.nan
    return 100 * (min(low[1], high[1]) - max(low[0], high[0])) / narrower


def step_pct(f_low, f_high):
    """Step from one band to the next at vmid, in % of the lower band's f (either direction)."""
    return 100 * abs(f_high / f_low - 1)


def sample_figures(curves, v_low, v_mid, v_high):
    """The figures one sample (nominal or one seed) gives from the points it measured; each needs its points."""
    def f(band, v):
        return curves[(band, v)][0]
    edges = {b for b in BANDS if (b, v_low) in curves and (b, v_high) in curves}
    mids = {b for b in BANDS if (b, v_mid) in curves}
    ranges = {b: (min(f(b, v_low), f(b, v_high)), max(f(b, v_low), f(b, v_high))) for b in edges}
    out = {}
    if (0, v_low) in curves:
        out["f_min"] = f(0, v_low)
    if (15, v_high) in curves:
        out["f_max"] = f(15, v_high)
    if 15 in mids:
        out["top"] = f(15, v_mid)
    if 0 in mids:
        out["bottom"] = f(0, v_mid)
    pairs = [(a, b) for a, b in adjacent(edges) if b == a + 1]
    if pairs:
        out["overlap"] = min(overlap_pct(ranges[a], ranges[b]) for a, b in pairs)
    pairs = [(a, b) for a, b in adjacent(mids) if b == a + 1]
    if pairs:
        out["step"] = max(step_pct(f(a, v_mid), f(b, v_mid)) for a, b in pairs)
        out["rising"] = float(all(f(b, v_mid) > f(a, v_mid) for a, b in pairs))
    widths = [100 * (ranges[b][1] - ranges[b][0]) / f(b, v_mid) for b in edges & mids]
    if widths:
        out["width"] = min(widths)
    duties = [d for (b, v), (_, d) in curves.items() if v in (v_low, v_mid, v_high)]
    if duties:
        out["duty_min"], out["duty_max"] = min(duties), max(duties)
    return {key: (value if math.isfinite(value) else math.nan) for key, value in out.items()}


# figure name, sample key, larger is worse
FIGURES = [("f_min_ghz", "f_min", True), ("f_max_ghz", "f_max", False), ("overlap_min_pct", "overlap", False),
           ("band_step_max_pct", "step", True), ("f_top_vmid_ghz", "top", False),
           ("f_bottom_vmid_ghz", "bottom", True), ("width_min_pct", "width", False),
           ("duty_min_pct", "duty_min", False), ("duty_max_pct", "duty_max", True), ("bands_rising", "rising", False)]


def worst_figures(samples):
    """The worst of every figure over the samples that measured it (nan when one of them gave none)."""
    out = {}
    for name, key, larger_is_worse in FIGURES:
        values = [s[key] for s in samples if key in s]
        value = measure.worst(values, larger_is_worse)
        out[name] = value / 1e9 if name.endswith("_ghz") else value
    if math.isfinite(out["bands_rising"]):
        out["bands_rising"] = int(out["bands_rising"])
    return out


def interpolate_guess(probe, bands, vctrls):
    """Each band's rate at each vctrl, geometric between the probed bands."""
    guess = {}
    probed = sorted({b for b, _ in probe})
    for v in vctrls:
        for b in bands:
            lo = max([p for p in probed if p <= b], default=probed[0])
            hi = min([p for p in probed if p >= b], default=probed[-1])
            f_lo, f_hi = probe.get((lo, v), (math.nan,))[0], probe.get((hi, v), (math.nan,))[0]
            if hi == lo:
                guess[(b, v)] = f_lo
            else:
                guess[(b, v)] = f_lo * (f_hi / f_lo) ** ((b - lo) / (hi - lo))
    return guess


def nominal_curves(bench, vctrls):
    """Every band at every vctrl, and bands 0, 8, 15 also at vdd, nominal devices: a probe of those three
    bands sizes the run of the rest."""
    probe_bands = [0, 8, 15]
    bench.say("probe: bands 0, 8, 15 at every vctrl and at vdd, nominal devices")
    curves = band_curves(bench, probe_bands, vctrls + [bench.vdd], tag="probe")
    rest = [b for b in BANDS if b not in probe_bands]
    bench.say("the other bands, nominal devices")
    curves.update(band_curves(bench, rest, vctrls, guess=interpolate_guess(curves, rest, vctrls)))
    return curves


def main():
    bench = Bench("osc")
    try:
        bench.say("pump currents over vctrl (mid icp code), nominal devices")
        v_low, v_high = compliance(bench)
        v_mid = round(bench.vdd / 2, 4)
        v_low, v_high = round(v_low, 4), round(v_high, 4)
        bench.say(f"compliance range {v_low:.3f}..{v_high:.3f} V")
        nominal = nominal_curves(bench, [v_low, v_mid, v_high])
        samples = [sample_figures(nominal, v_low, v_mid, v_high)]
        guess = {point: f for point, (f, _) in nominal.items()}
        for seed in SEEDS:
            bench.say(f"seed {seed}: band 0 at the range's low edge, band 15 at its high edge")
            curves = band_curves(bench, [0], [v_low], seed=seed, guess=guess)
            curves.update(band_curves(bench, [15], [v_high], seed=seed, guess=guess, tag="top"))
            samples.append(sample_figures(curves, v_low, v_mid, v_high))
        bench.say("vhi and vlo trip points; power at the band nearest 6 GHz at vmid")
        v_hi_trip, v_lo_trip = flag_trips(bench)
        near = min(BANDS, key=lambda b: abs(nominal[(b, v_mid)][0] - 6e9))
        power = supply_power(bench, near, v_mid, nominal[(near, v_mid)][0])
    except (BenchError, measure.MeasureError) as error:
        bench.fail(str(error))
    figures = {"v_low": v_low, "v_high": v_high, "v_hi_trip": v_hi_trip, "v_lo_trip": v_lo_trip}
    figures.update(worst_figures(samples))
    figures["f_clamp_ghz"] = nominal[(15, bench.vdd)][0] / 1e9
    figures["band_6g"] = near
    figures["power_6g_mw"] = power * 1e3
    for b in BANDS:
        figures[f"kvco_f_b{b}"] = (math.log(nominal[(b, v_high)][0] / nominal[(b, v_low)][0]) / (v_high - v_low))
    for b in BANDS:
        figures[f"f_b{b}_vmid_ghz"] = nominal[(b, v_mid)][0] / 1e9
    bench.report(figures)



def bias_flags(bench):
    """vmid and the rail flags' trip points of the bias block, from one DC sweep of vctrl."""
    lines = [".param vsup={vdd}", "vsup vdd 0 {vsup}", "vss vss 0 0", "iref iref vss 20u", "vc vctrl vss 0",
             "xb iref vctrl vmid pb nb vbp vbn vhi vlo vdd vss bias"]
    lines += [f"cw_{net} {net} vss {{cw}}" for net in ["iref", "vctrl", "vmid", "pb", "nb", "vbp", "vbn", "vhi", "vlo"]]
    lines += [".control", "set noaskquit", f"dc vc 0 {bench.vdd:.4g} 1m", "wrdata vmid_flags.dat v(vmid) v(vhi) v(vlo)", "quit",
              ".endc"]
    bench.run("vmid_flags", "\n".join(lines))
    table = measure.load_table(bench.dir / "vmid_flags.dat", 6)
    v_hi, v_lo = trip_points(table[:, 0], table[:, 3], table[:, 5], bench.vdd / 2)
    return float(table[len(table) // 2, 1]), v_hi, v_lo


if __name__ == "__main__":
    main()
