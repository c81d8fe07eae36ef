"""Bench model: the loop model fitted to the blocks at the corner."""
import math
import sys
from pathlib import Path

import numpy as np

# import the model package before the bench modules put benches/ (and this file's name) first on the path
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import fit, pll  # noqa: E402
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import osc  # noqa: E402
from mismatch import SEEDS  # noqa: E402
from spice import Bench, BenchError  # noqa: E402

LOG_SLOPE = 1.0          # /V, d(ln f)/d(vctrl) assumed for placing the first points only
SPAN = 0.04              # V either side of a ratio's expected settled vctrl
NEAR = 0.04              # V either side of the settled vctrl for a seed's Kvco
GUESS_SCALE = 0.6        # runs sized for 0.6 x the expected f: about 12 periods, so the ring has settled
PULSE = 0.4e-9           # pump pulse width, s
EDGE = 20e-12


def worst_seed(figures, larger_is_worse):
    """(value, seed) of the worst seed's figure; nan and that seed when any seed gave none."""
    if not figures:
        raise ValueError("worst_seed: no seeds")
    for seed, value in figures.items():
        if value is None or math.isnan(value):
            return math.nan, seed
    pick = max if larger_is_worse else min
    seed = pick(figures, key=lambda key: figures[key])
    return figures[seed], seed


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def ratios():
    return range(pll.PKG["N_MIN"], pll.PKG["N_MAX"] + 1)


# ---- pump


def pwl_pulse(start, low, high):
    return (f"pwl(0 {low} {start:.4g} {low} {start + EDGE:.4g} {high} {start + PULSE:.4g} {high} "
            f"{start + PULSE + EDGE:.4g} {low})")


def pump_currents(bench, points, seed=None):
    """{code: [(vctrl, up, dn, idle)]} at the (code, vctrl) points: one pump each, up then dn pulsed alone.

    Currents in A: up and dn positive, idle signed (into vctrl).
    """
    t_up, t_dn = 0.3e-9, 0.3e-9 + PULSE + 0.2e-9
    lines = [".param vsup={vdd}", "vsup vdd 0 {vsup}", "vss vss 0 0", "iref iref vss 20u", "vcb vcb vss {vsup/2}",
             "xb iref vcb vmid pb nb vbp vbn vhi vlo vdd vss bias",
             "vup su vss " + pwl_pulse(t_up, 0, "{vsup}"), "vupb sub vss " + pwl_pulse(t_up, "{vsup}", 0),
             "vdn sd vss " + pwl_pulse(t_dn, 0, "{vsup}"), "vdnb sdb vss " + pwl_pulse(t_dn, "{vsup}", 0),
             "vhold shold vss 0", "vone sone vss {vsup}", "vzero szero vss 0"]
    lines += [f"cw_{net} {net} vss {{cw}}" for net in ["iref", "vmid", "pb", "nb", "vbp", "vbn", "vhi", "vlo"]]

    # drive every pin through kit inverters
    for src, net in [("su", "up"), ("sub", "upb"), ("sd", "dn"), ("sdb", "dnb"), ("shold", "hold"),
                     ("sone", "one"), ("szero", "zero")]:
        lines += [f"xd{net} {src} {net} vdd vss drive", f"cw_{net} {net} vss {{cw}}"]

    # one pump a point
    for k, (code, v) in enumerate(points):
        pins = " ".join("one" if bit else "zero" for bit in bits(code, 3))
        lines += [f"vc{k} vc{k} vss {v:.5g}", f"xcp{k} up upb dn dnb hold vmid vc{k} pb nb {pins} vdd vss cp"]
    stop = t_dn + PULSE + 0.1e-9
    name = "pumps" if seed is None else f"pumps_seed{seed}"
    lines += [".options method=trap", ".control", "set noaskquit", f"tran 5p {stop:.4g} 0 5p",
              f"wrdata {name}.dat " + " ".join(f"i(vc{k})" for k in range(len(points))), "quit", ".endc"]
    bench.run(name, "\n".join(lines), seed=seed)
    table = measure.load_table(bench.dir / f"{name}.dat", 2 * len(points))
    t, currents = table[:, 0], table[:, 1::2]

    def mean(start, end):
        window = (t >= start) & (t <= end)
        if window.sum() < 3:
            raise measure.MeasureError("pump run: too few points in a window")
        return currents[window].mean(axis=0)

    # ngspice's i(vc) is the current entering the source: up charges vctrl (into the source)
    idle = mean(t_up - 0.2e-9, t_up - 0.02e-9)
    up = mean(t_up + 0.5 * PULSE, t_up + PULSE) - idle
    dn = -(mean(t_dn + 0.5 * PULSE, t_dn + PULSE) - idle)
    found = {}
    for k, (code, v) in enumerate(points):
        if not (up[k] > 0 and dn[k] > 0):
            raise measure.MeasureError(f"pump code {code} at {v:.3f} V: up or dn not positive (a swapped sign?)")
        found.setdefault(code, []).append((v, float(up[k]), float(dn[k]), float(idle[k])))
    return found


# ---- PFD and rail flags


def reset_delay(bench):
    """The PFD's reset time: the width of up (and dn) when ref and fb rise together, loaded by the pump."""
    lines = [".param vsup={vdd}", "vsup vdd 0 {vsup}", "vss vss 0 0", "iref iref vss 20u", "vcb vctrl vss {vsup/2}",
             "vref sref vss pulse(0 {vsup} 0.3n 20p 20p 0.98n 2n)", "vfb sfb vss pulse(0 {vsup} 0.3n 20p 20p 0.98n 2n)",
             "vzero szero vss 0", "vone sone vss {vsup}",
             "xdr sref ref vdd vss drive", "xdf sfb fb vdd vss drive", "xdz szero zero vdd vss drive",
             "xdo sone one vdd vss drive",
             "xp ref fb up upb dn dnb vdd vss pfd",
             "xb iref vctrl vmid pb nb vbp vbn vhi vlo vdd vss bias",
             "xcp up upb dn dnb zero vmid vctrl pb nb zero zero one vdd vss cp"]
    lines += [f"cw_{net} {net} vss {{cw}}" for net in
              ["ref", "fb", "up", "upb", "dn", "dnb", "zero", "one", "iref", "vmid", "pb", "nb", "vbp", "vbn", "vhi",
               "vlo"]]
    lines += [".options method=trap", ".tran 1p 2.8n 0 MAXSTEP", ".control", "run", "wrdata pfd.dat v(up) v(dn)", ".endc"]
    bench.run("pfd", "\n".join(lines), steps=[2e-12, 1.5e-12, 1e-12])
    table = measure.load_table(bench.dir / "pfd.dat", 4)
    t, up, dn = table[:, 0], table[:, 1], table[:, 3]
    widths = []
    for wave in (up, dn):
        rise = measure.crossings(t, wave, bench.vdd / 2, "rise")
        fall = measure.crossings(t, wave, bench.vdd / 2, "fall")
        rise, fall = rise[rise > 2.2e-9], fall[fall > 2.2e-9]
        if len(rise) != 1 or len(fall) != 1 or fall[0] < rise[0]:
            raise measure.MeasureError("pfd run: no single whole up or dn pulse after the second edge")
        widths.append(fall[0] - rise[0])
    return float(np.mean(widths))


def rail_trips(bench):
    """vctrl where vhi rises and where vlo falls, from a DC sweep of the bias."""
    lines = [".param vsup={vdd}", "vsup vdd 0 {vsup}", "vss vss 0 0", "iref iref vss 20u", "vc vctrl vss 0",
             "xb iref vctrl vmid pb nb vbp vbn vhi vlo vdd vss bias"]
    lines += [f"cw_{net} {net} vss {{cw}}" for net in ["iref", "vctrl", "vmid", "pb", "nb", "vbp", "vbn", "vhi", "vlo"]]
    lines += [".control", "set noaskquit", f"dc vc 0 {bench.vdd:.4g} 1m", "wrdata rails.dat v(vhi) v(vlo)", "quit",
              ".endc"]
    bench.run("rails", "\n".join(lines))
    table = measure.load_table(bench.dir / "rails.dat", 4)
    v, vhi, vlo = table[:, 0], table[:, 1], table[:, 3]
    up = measure.crossings(v, vhi, bench.vdd / 2, "rise")
    down = measure.crossings(v, vlo, bench.vdd / 2, "fall")
    if len(up) != 1 or len(down) != 1:
        raise measure.MeasureError(f"rails run: vhi rose {len(up)} times and vlo fell {len(down)} times")
    return float(up[0]), float(down[0])


# ---- bands


def curves_retried(bench, bands, vctrls, seed=None, guess=None):
    """osc.band_curves, tried again 1 mV and 2 mV off when ngspice stalls (an edge badly on the grid)."""
    for nudge in (0.0, 0.001, 0.002):
        shifted = [round(v + nudge, 4) for v in vctrls]
        moved = None if guess is None else {(b, round(v + nudge, 4)): f for (b, v), f in guess.items()}
        try:
            found = osc.band_curves(bench, bands, shifted, seed=seed, guess=moved)
        except BenchError as error:
            if "Timestep too small" not in str(error) or nudge == 0.002:
                raise
            bench.say(f"bands {bands} stalled; trying vctrl {1000 * (nudge + 0.001):.0f} mV higher")
            continue
        return {(b, round(v - nudge, 4)): value for (b, v), value in found.items()}


def expected_vctrl(f_vmid, N, vmid):
    # ln(N fref / f_vmid) = LOG_SLOPE (v - vmid)
    return vmid + math.log(N * fit.FREF / f_vmid) / LOG_SLOPE


def settle_points(curves, band, N, vmid):
    """Points that bracket the ratio's settled vctrl in this band: around the expected one, then wider if needed."""
    rows = fit.measured(curves, band)
    target = N * fit.FREF
    below = rows[rows[:, 1] <= target]
    above = rows[rows[:, 1] >= target]
    if len(below) and len(above) and 0 < above[0, 0] - below[-1, 0] <= 2 * SPAN + 1e-9:
        return []
    v = expected_vctrl(float(np.interp(vmid, rows[:, 0], rows[:, 1])), N, vmid)
    if len(below) and len(above):
        v = below[-1, 0] + (target - below[-1, 1]) * (above[0, 0] - below[-1, 0]) / (above[0, 1] - below[-1, 1])
    elif len(above):
        v = min(v, above[0, 0] - SPAN)
    else:
        v = max(v, below[-1, 0] + SPAN)
    return [round(x, 4) for x in (v - SPAN, v + SPAN) if np.min(np.abs(rows[:, 0] - x)) > SPAN / 4]


def guess_for(curves, band, vctrls, vmid):
    rows = fit.measured(curves, band)
    f_mid = float(np.interp(vmid, rows[:, 0], rows[:, 1]))
    return {(band, v): GUESS_SCALE * f_mid * math.exp(LOG_SLOPE * (v - vmid)) for v in vctrls}


def in_use_band(params, N):
    """The searched band, stepped one band at a time while its settled vctrl lies outside v_lo..v_hi."""
    band = pll.search_band(params, N)
    for _ in range(16):
        vctrl = pll.settled_vctrl(params, band, N)
        if not math.isnan(vctrl) and params.v_lo < vctrl < params.v_hi:
            return band
        f = float(pll.f_osc(params, band, params.vmid))
        band += 1 if f < N * params.fref else -1
        if not 0 <= band <= 15:
            return None
    return None


# ---- loop figures


def case(params, band, N):
    """(vctrl, Kvco, fc, pm) of the loop at N in band, Icp taken at the settled vctrl."""
    vctrl = pll.settled_vctrl(params, band, N)
    if math.isnan(vctrl):
        return math.nan, math.nan, math.nan, math.nan
    icp = params.icp_table[band]
    return (vctrl, pll.Kvco(params, band, vctrl), pll.crossover(params, band, icp, N, vctrl),
            pll.phase_margin(params, band, icp, N, vctrl))


def seeded_case(points, pump, band, N, params):
    """fc and pm at N with one seed's two points about the settled vctrl and its Icp there."""
    rows = fit.measured(points, band)
    if len(rows) < 2:
        return math.nan, math.nan
    target = N * fit.FREF
    # Kvco = (f2 - f1) / (v2 - v1); settled vctrl on the line through the two points
    kvco = (rows[1, 1] - rows[0, 1]) / (rows[1, 0] - rows[0, 0])
    vctrl = rows[0, 0] + (target - rows[0, 1]) / kvco
    code = params.icp_table[band]
    table = np.array(sorted(pump[code]))
    icp = float(np.interp(vctrl, table[:, 0], (table[:, 1] + table[:, 2]) / 2))
    line = np.array([[v, target + kvco * (v - vctrl)] for v in (vctrl - 0.1, vctrl + 0.1)])
    seeded = pll.Params(**{**params.__dict__, "N": N, "icp_amps": [icp] * 8, "bands": [line] * 16, "_curves": {}})
    return pll.crossover(seeded, band, code), pll.phase_margin(seeded, band, code)


def write_tables(bench, curves, pump, rows):
    """curves.csv and rows.csv in the run folder: the nominal bands, and each ratio's band, vctrl, Kvco and Icp."""
    lines = ["band,vctrl,f_hz"] + [f"{b},{v:.5g},{f:.6g}" for (b, v), (f, _) in sorted(curves.items())]
    (bench.dir / "curves.csv").write_text("\n".join(lines) + "\n")
    lines = ["N,band,vctrl,kvco," + ",".join(f"icp{c}" for c in range(8))]
    for N, (band, vctrl, kvco, fc, pm) in rows.items():
        icps = fit.icp_at(pump, vctrl) if math.isfinite(vctrl) else [math.nan] * 8
        lines.append(f"{N},{band},{vctrl:.5g},{kvco:.5g}," + ",".join(f"{i:.5g}" for i in icps))
    (bench.dir / "rows.csv").write_text("\n".join(lines) + "\n")


def main():
    bench = Bench("model")
    table = pll.read_icp_table()
    vmid = round(bench.vdd / 2, 4)
    try:
        bench.say("pump's compliance range (bench osc's definition)")
        v_low, v_high = osc.compliance(bench)
        bench.say(f"range {v_low:.3f}..{v_high:.3f} V; PFD reset delay and the rail flags' trip points")
        t_reset = reset_delay(bench)
        v_hi, v_lo = rail_trips(bench)
        blocks = dict(vdd=bench.vdd, vmid=vmid, v_hi=v_hi, v_lo=v_lo, t_reset=t_reset)

        # survey every band at vmid, as the search sees them
        bench.say("every band at vmid, nominal devices")
        curves = curves_retried(bench, list(range(16)), [vmid])
        if any(not math.isfinite(curves[(b, vmid)][0]) for b in range(16)):
            raise measure.MeasureError("a band gave no frequency at vmid")

        # bracket each ratio's settled vctrl in the band the search picks, or the band a rail step reaches
        survey = {b: curves[(b, vmid)][0] for b in range(16)}
        in_use = {N: pll.search(survey.get, N, fit.FREF) for N in ratios()}
        for attempt in range(4):
            wanted = {}
            for N, band in in_use.items():
                if band is not None:
                    wanted.setdefault(band, set()).update(settle_points(curves, band, N, vmid))
            wanted = {band: sorted(v for v in points if (band, v) not in curves) for band, points in wanted.items()}
            for band, points in sorted(wanted.items()):
                if points:
                    bench.say(f"band {band} at {', '.join(f'{v:.3f}' for v in points)} V, nominal devices")
                    curves.update(curves_retried(bench, [band], points, guess=guess_for(curves, band, points, vmid)))
            shapes = fit.make_params(curves, {c: [(vmid, 1.0, 1.0), (vmid + 0.1, 1.0, 1.0)] for c in range(8)},
                                     N=24, table=table, kr=bench.kr, kc=bench.kc, **blocks)
            moved = {N: in_use_band(shapes, N) for N in ratios()}
            if moved == in_use and not any(wanted.values()):
                break
            in_use = moved

        # pump: every code at vmid, the codes in use at each settled vctrl
        settled = {N: pll.settled_vctrl(shapes, band, N) for N, band in in_use.items() if band is not None}
        points = [(code, vmid) for code in range(8)]
        points += sorted({(table[in_use[N]], round(v, 4)) for N, v in settled.items() if math.isfinite(v)})
        points += [(table[pll.PKG["BAND_RESET"]], round(v_low, 4)), (table[pll.PKG["BAND_RESET"]], round(v_high, 4))]
        bench.say(f"pump currents at {len(points)} (code, vctrl) points")
        pump = pump_currents(bench, points)
        currents = {code: [row[:3] for row in rows] for code, rows in pump.items()}
    except (BenchError, measure.MeasureError, ValueError) as error:
        bench.fail(str(error))

    # loop figures at nominal devices
    rows = {}
    for N in ratios():
        band = in_use[N]
        if band is None:
            rows[N] = (None, math.nan, math.nan, math.nan, math.nan)
            continue
        params = fit.make_params(curves, currents, N=N, vctrl=settled[N], table=table, kr=bench.kr, kc=bench.kc,
                                 **blocks)
        rows[N] = (band, *case(params, band, N))
        vctrl, kvco, fc, pm = rows[N][1:]
        bench.say(f"N = {N}: band {band}, icp {table[band]}, vctrl {vctrl:.3f} V, Kvco {kvco / 1e9:.2f} GHz/V, "
                  f"Icp {params.icp_amps[table[band]] * 1e6:.1f} uA, fc {fc / 1e6:.2f} MHz, pm {pm:.1f} deg")
    write_tables(bench, curves, currents, rows)

    def extreme(pick, column):
        finite = {N: row[column] for N, row in rows.items() if math.isfinite(row[column])}
        return pick(finite, key=finite.get) if len(finite) == len(rows) else None
    n_low, n_high, n_pm = extreme(min, 3), extreme(max, 3), extreme(min, 4)
    if None in (n_low, n_high, n_pm):
        bench.fail("a ratio has no band that reaches it: " + ", ".join(f"N = {N}" for N, row in rows.items()
                                                                        if not math.isfinite(row[3])))
    bw_min, bw_max, pm_min = {"nominal": rows[n_low][3]}, {"nominal": rows[n_high][3]}, {"nominal": rows[n_pm][4]}

    # mismatch: the extreme ratios again at each named seed, with that seed's Kvco and Icp
    try:
        for seed in SEEDS:
            cases = sorted({n_low, n_high, n_pm})
            bench.say(f"seed {seed}: N = {', '.join(map(str, cases))} near their settled vctrl")
            seeded = {}
            for N in cases:
                band, vctrl = rows[N][0], rows[N][1]
                near = [round(vctrl - NEAR, 4), round(vctrl + NEAR, 4)]
                seeded[N] = curves_retried(bench, [band], near, seed=seed, guess=guess_for(curves, band, near, vmid))
            seed_pump = pump_currents(bench, sorted({(table[rows[N][0]], round(rows[N][1], 4)) for N in cases}),
                                      seed=seed)
            for N in cases:
                params = fit.make_params(curves, currents, N=N, table=table, kr=bench.kr, kc=bench.kc, **blocks)
                fc, pm = seeded_case(seeded[N], {c: [r[:3] for r in v] for c, v in seed_pump.items()}, rows[N][0], N,
                                     params)
                if N == n_low:
                    bw_min[seed] = fc
                if N == n_high:
                    bw_max[seed] = fc
                if N == n_pm:
                    pm_min[seed] = pm
    except (BenchError, measure.MeasureError, ValueError) as error:
        bench.fail(str(error))

    # relock times from the event-driven loop, nominal devices
    bench.say("relock times: cold start, returning reference at every N, ratio steps within a band")
    params = fit.make_params(curves, currents, N=pll.PKG["N_RESET"], table=table, kr=bench.kr, kc=bench.kc, **blocks)
    relock = pll.relock_times(params)
    for name, value in relock["cold"].items():
        bench.say(f"{name}: {value * 1e6:.3f} us")

    figures = {"v_low": v_low, "v_high": v_high, "v_hi_trip": v_hi, "v_lo_trip": v_lo, "t_reset_ps": t_reset * 1e12}
    value, seed = worst_seed(bw_min, larger_is_worse=False)
    figures.update(bw_min_mhz=value / 1e6, bw_min_seed=seed, bw_min_n=n_low)
    value, seed = worst_seed(bw_max, larger_is_worse=True)
    figures.update(bw_max_mhz=value / 1e6, bw_max_seed=seed, bw_max_n=n_high)
    value, seed = worst_seed(pm_min, larger_is_worse=False)
    figures.update(pm_min_deg=value, pm_min_seed=seed, pm_min_n=n_pm)
    figures["bw_nominal_min_mhz"] = rows[n_low][3] / 1e6
    figures["bw_nominal_max_mhz"] = rows[n_high][3] / 1e6
    figures["relock_step_us"] = relock["relock_step_us"]
    figures["relock_cold_us"] = relock["relock_cold_us"]
    # idle pump's current on vctrl over the compliance range, against Icp, at the reset band's code
    mid = np.array(sorted(pump[table[pll.PKG["BAND_RESET"]]]))
    inside = mid[(mid[:, 0] >= v_low - 1e-4) & (mid[:, 0] <= v_high + 1e-4)]
    figures["cp_leak_pct"] = float(np.max(np.abs(inside[:, 3]) / inside[:, 1])) * 100
    bench.say("CPU seconds by run: " + ", ".join(f"{name} {sec:.0f}" for name, sec in bench.cpu.items()))
    bench.report(figures)


if __name__ == "__main__":
    main()
