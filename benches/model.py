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

POINTS = 9               # band points over the pump's range, ends included
OUTSIDE = 0.05           # V beyond each end of the range, for acquisition
PULSE = 0.8e-9           # pump pulse width, s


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


def pump_deck(bench, grid, codes):
    """Every code at every held vctrl: pumps side by side, up then dn pulsed through kit drivers."""
    t_up, t_dn = 0.6e-9, 1.8e-9
    lines = [".param vsup={vdd}", "vsup vdd 0 {vsup}", "vss vss 0 0", "iref iref vss 20u", "vcb vcb vss {vsup/2}",
             "xb iref vcb vmid pb nb vbp vbn vhi vlo vdd vss bias"]
    lines += [f"cw_{net} {net} vss {{cw}}" for net in ["iref", "vmid", "pb", "nb", "vbp", "vbn", "vhi", "vlo"]]

    # pulse up, then dn; complements from inverted sources
    def pulse(name, start, high_first):
        low, high = ("{vsup}", "0") if high_first else ("0", "{vsup}")
        return (f"{name} vss pwl(0 {low} {start:.4g} {low} {start + 20e-12:.4g} {high} {start + PULSE:.4g} {high} "
                f"{start + PULSE + 20e-12:.4g} {low})")
    lines += ["vup su " + pulse("", t_up, False)[1:], "vupb sub " + pulse("", t_up, True)[1:],
              "vdn sd " + pulse("", t_dn, False)[1:], "vdnb sdb " + pulse("", t_dn, True)[1:],
              "vhold shold vss 0", "vone sone vss {vsup}", "vzero szero vss 0"]
    for src, net in [("su", "up"), ("sub", "upb"), ("sd", "dn"), ("sdb", "dnb"), ("shold", "hold"),
                     ("sone", "one"), ("szero", "zero")]:
        lines += [f"xd{net} {src} {net} vdd vss drive", f"cw_{net} {net} vss {{cw}}"]

    # one pump for each code and vctrl
    for code in codes:
        pins = " ".join("one" if bit else "zero" for bit in bits(code, 3))
        for k, v in enumerate(grid):
            lines += [f"vc{code}_{k} vc{code}_{k} vss {v:.5g}",
                      f"xcp{code}_{k} up upb dn dnb hold vmid vc{code}_{k} pb nb {pins} vdd vss cp"]
    stop = t_dn + PULSE + 0.2e-9
    names = [f"i(vc{code}_{k})" for code in codes for k in range(len(grid))]
    lines += [".options method=trap", ".control", "set noaskquit", f"tran 5p {stop:.4g} 0 5p",
              "wrdata pump.dat " + " ".join(names), "quit", ".endc"]
    return "\n".join(lines), (t_up, t_dn)


def pump_currents(bench, grid, codes=range(8), seed=None):
    """{code: (grid, up, dn, idle)}: currents in A (up and dn positive, idle signed, into vctrl)."""
    codes = list(codes)
    body, (t_up, t_dn) = pump_deck(bench, grid, codes)
    bench.run("pump" if seed is None else f"pump_seed{seed}", body, seed=seed)
    table = measure.load_table(bench.dir / "pump.dat", 2 * len(codes) * len(grid))
    t, currents = table[:, 0], table[:, 1::2]

    def mean(start, end):
        window = (t >= start) & (t <= end)
        if window.sum() < 3:
            raise measure.MeasureError("pump run: too few points in a window")
        return currents[window].mean(axis=0)

    # ngspice's i(vc) is the current entering the source: up charges vctrl (into the source)
    idle = mean(t_up - 0.3e-9, t_up - 0.05e-9)
    up = mean(t_up + 0.4 * PULSE, t_up + 0.95 * PULSE) - idle
    dn = -(mean(t_dn + 0.4 * PULSE, t_dn + 0.95 * PULSE) - idle)
    found = {}
    for j, code in enumerate(codes):
        cut = slice(j * len(grid), (j + 1) * len(grid))
        found[code] = (np.asarray(grid), up[cut], dn[cut], idle[cut])
        if np.any(up[cut] <= 0) or np.any(dn[cut] <= 0):
            raise measure.MeasureError(f"pump code {code}: an up or dn current is not positive")
    return found


def reset_delay(bench):
    """The PFD's reset time: the width of up (and dn) when ref and fb rise together, loaded by the pump."""
    lines = [".param vsup={vdd}", "vsup vdd 0 {vsup}", "vss vss 0 0", "iref iref vss 20u", "vcb vctrl vss {vsup/2}",
             "vref sref vss pulse(0 {vsup} 1n 20p 20p 1.98n 4n)", "vfb sfb vss pulse(0 {vsup} 1n 20p 20p 1.98n 4n)",
             "vzero szero vss 0", "vone sone vss {vsup}",
             "xdr sref ref vdd vss drive", "xdf sfb fb vdd vss drive", "xdz szero zero vdd vss drive",
             "xdo sone one vdd vss drive",
             "xp ref fb up upb dn dnb vdd vss pfd",
             "xb iref vctrl vmid pb nb vbp vbn vhi vlo vdd vss bias",
             "xcp up upb dn dnb zero vmid vctrl pb nb zero zero one vdd vss cp"]
    lines += [f"cw_{net} {net} vss {{cw}}" for net in
              ["ref", "fb", "up", "upb", "dn", "dnb", "zero", "one", "iref", "vmid", "pb", "nb", "vbp", "vbn", "vhi", "vlo"]]
    lines += [".options method=trap", ".tran 1p 13.5n 0 MAXSTEP", ".control", "run",
              "wrdata pfd.dat v(up) v(dn)", ".endc"]
    bench.run("pfd", "\n".join(lines), steps=[2e-12, 1.5e-12, 1e-12])
    table = measure.load_table(bench.dir / "pfd.dat", 4)
    t, up, dn = table[:, 0], table[:, 1], table[:, 3]
    widths = []
    for wave in (up, dn):
        rise = measure.crossings(t, wave, bench.vdd / 2, "rise")
        fall = measure.crossings(t, wave, bench.vdd / 2, "fall")
        rise, fall = rise[rise > 8.5e-9], fall[fall > 8.5e-9]
        if len(rise) < 1 or len(fall) < 1 or fall[0] < rise[0]:
            raise measure.MeasureError("pfd run: no whole up or dn pulse in the last period")
        widths.append(fall[0] - rise[0])
    return float(np.mean(widths))


def rail_trips(bench):
    """vctrl where vlo falls and where vhi rises, from a DC sweep of the bias."""
    lines = [".param vsup={vdd}", "vsup vdd 0 {vsup}", "vss vss 0 0", "iref iref vss 20u", "vc vctrl vss 0",
             "xb iref vctrl vmid pb nb vbp vbn vhi vlo vdd vss bias"]
    lines += [f"cw_{net} {net} vss {{cw}}" for net in ["iref", "vctrl", "vmid", "pb", "nb", "vbp", "vbn", "vhi", "vlo"]]
    lines += [".control", "set noaskquit", f"dc vc 0 {bench.vdd:.4g} 1m", "wrdata rails.dat v(vhi) v(vlo) v(vmid)", "quit",
              ".endc"]
    bench.run("rails", "\n".join(lines))
    table = measure.load_table(bench.dir / "rails.dat", 6)
    v, vhi, vlo = table[:, 0], table[:, 1], table[:, 3]
    up = measure.crossings(v, vhi, bench.vdd / 2, "rise")
    down = measure.crossings(v, vlo, bench.vdd / 2, "fall")
    if len(up) != 1 or len(down) != 1:
        raise measure.MeasureError(f"rails run: vhi rose {len(up)} times and vlo fell {len(down)} times")
    return float(up[0]), float(down[0]), float(np.interp(bench.vdd / 2, v, table[:, 5]))


def curves_retried(bench, bands, vctrls, seed=None, guess=None):
    """osc.band_curves, tried again 1 mV and 2 mV off when ngspice stalls (a ring edge badly on the step grid)."""
    for nudge in (0.0, 0.001, 0.002):
        try:
            shifted = [round(v + nudge, 4) for v in vctrls]
            found = osc.band_curves(bench, bands, shifted, seed=seed, guess=shift_guess(guess, nudge))
        except BenchError as error:
            if "Timestep too small" not in str(error) or nudge == 0.002:
                raise
            bench.say(f"band run stalled; trying vctrl {1000 * (nudge + 0.001):.0f} mV higher")
            continue
        return {(b, round(v - nudge, 4)): value for (b, v), value in found.items()}


def shift_guess(guess, nudge):
    return None if guess is None else {(b, round(v + nudge, 4)): f for (b, v), f in guess.items()}


def guesses(curves, bands, vctrls, vmid):
    """Expected f at each point, for sizing the runs: the band's vmid f with a log slope of 1 /V."""
    return {(b, v): curves[(b, vmid)][0] * math.exp(v - vmid) for b in bands for v in vctrls}


def case(curves, pump, blocks, bench, table, N, band):
    """(vctrl, Kvco, fc, pm) of the loop at N in band, Icp taken at the settled vctrl."""
    params = fit.make_params(curves, pump, kr=bench.kr, kc=bench.kc, N=N, table=table, **blocks)
    vctrl = pll.settled_vctrl(params, band, N)
    if math.isnan(vctrl):
        return math.nan, math.nan, math.nan, math.nan
    params = fit.make_params(curves, pump, kr=bench.kr, kc=bench.kc, N=N, vctrl=vctrl, table=table, **blocks)
    icp = params.icp_table[band]
    return (vctrl, pll.Kvco(params, band, vctrl), pll.crossover(params, band, icp),
            pll.phase_margin(params, band, icp))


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


def ratios():
    return range(pll.PKG["N_MIN"], pll.PKG["N_MAX"] + 1)


def main():
    bench = Bench("model")
    table = pll.read_icp_table()
    vmid = round(bench.vdd / 2, 4)
    try:
        bench.say("pump's compliance range (bench osc's definition)")
        v_low, v_high = osc.compliance(bench)
        grid = [round(v, 4) for v in (v_low - OUTSIDE, v_low, v_high, v_high + OUTSIDE)]
        bench.say(f"range {v_low:.3f}..{v_high:.3f} V; PFD reset delay and the rail flags' trip points")
        t_reset = reset_delay(bench)
        v_hi, v_lo, _ = rail_trips(bench)
        blocks = dict(vdd=bench.vdd, vmid=vmid, v_hi=v_hi, v_lo=v_lo, t_reset=t_reset)

        # survey every band at vmid, as the search sees them
        bench.say("every band at vmid, nominal devices")
        curves = curves_retried(bench, range(16), [vmid])
        survey = {b: curves[(b, vmid)][0] for b in range(16)}
        if any(math.isnan(f) for f in survey.values()):
            raise measure.MeasureError(f"a band gave no frequency at vmid: {survey}")

        # measure the bands the search picks over the range, then any band a rail step reaches
        wanted = {pll.search(survey.get, N, fit.FREF) for N in ratios()}
        measured_bands = set()
        pump = None
        while wanted - measured_bands:
            more = sorted(wanted - measured_bands)
            bench.say(f"bands {more} over the range, nominal devices")
            curves.update(curves_retried(bench, more, grid, guess=guesses(curves, more, grid, vmid)))
            measured_bands |= set(more)
            if pump is None:
                bench.say("pump currents at every code")
                pump = pump_currents(bench, sorted(set(grid) | {vmid}))
            currents = {c: pump[c][:3] for c in pump}
            in_use = {N: in_use_band(fit.make_params(curves, currents, kr=bench.kr, kc=bench.kc, N=N, table=table,
                                                     **blocks), N) for N in ratios()}
            wanted |= {b for b in in_use.values() if b is not None}
    except (BenchError, measure.MeasureError, ValueError) as error:
        bench.fail(str(error))

    # loop figures at nominal devices
    rows = {}
    for N in ratios():
        band = in_use[N]
        rows[N] = (band, *case(curves, currents, blocks, bench, table, N, band)) if band is not None else \
            (None, math.nan, math.nan, math.nan, math.nan)
        vctrl, kvco, fc, pm = rows[N][1:]
        bench.say(f"N = {N}: band {band}, icp {table[band] if band is not None else '-'}, vctrl {vctrl:.3f} V, "
                  f"Kvco {kvco / 1e9:.2f} GHz/V, fc {fc / 1e6:.2f} MHz, pm {pm:.1f} deg")
    write_rows(bench, rows, currents)
    fc = {N: row[3] for N, row in rows.items()}
    pm = {N: row[4] for N, row in rows.items()}
    n_low = min(fc, key=lambda N: fc[N] if math.isfinite(fc[N]) else -1)
    n_high = max(fc, key=lambda N: fc[N] if math.isfinite(fc[N]) else math.inf)
    n_pm = min(pm, key=lambda N: pm[N] if math.isfinite(pm[N]) else -1)
    bw_min = {"nominal": fc[n_low]}
    bw_max = {"nominal": fc[n_high]}
    pm_min = {"nominal": pm[n_pm]}

    # mismatch: the three extreme cases again at each named seed, with that seed's Kvco and Icp
    try:
        for seed in SEEDS:
            bench.say(f"seed {seed}: N = {n_low}, {n_high}, {n_pm} with their bands near the settled vctrl")
            seeded = {}
            for N in sorted({n_low, n_high, n_pm}):
                band, vctrl = rows[N][0], rows[N][1]
                near = [round(vctrl - NEAR, 4), round(vctrl + NEAR, 4)]
                seeded[N] = curves_retried(bench, [band], near, seed=seed, guess=guesses_at(curves, band, near, blocks))
            codes = sorted({table[rows[N][0]] for N in seeded})
            seed_pump = pump_currents(bench, sorted({round(rows[N][1], 4) for N in seeded}), codes, seed=seed)
            for N, points in seeded.items():
                fc_s, pm_s = seeded_case(points, seed_pump, rows[N], blocks, bench, table, N)
                if N == n_low:
                    bw_min[seed] = fc_s
                if N == n_high:
                    bw_max[seed] = fc_s
                if N == n_pm:
                    pm_min[seed] = pm_s
    except (BenchError, measure.MeasureError, ValueError) as error:
        bench.fail(str(error))

    # relock times from the event-driven loop, nominal devices
    bench.say("relock times: cold start, returning reference at every N, ratio steps within a band")
    params = fit.make_params(curves, currents, kr=bench.kr, kc=bench.kc, N=pll.PKG["N_RESET"], table=table, **blocks)
    relock = pll.relock_times(params)

    figures = {"v_low": v_low, "v_high": v_high, "v_hi_trip": v_hi, "v_lo_trip": v_lo, "t_reset_ps": t_reset * 1e12}
    value, seed = worst_seed(bw_min, larger_is_worse=False)
    figures.update(bw_min_mhz=value / 1e6, bw_min_seed=seed, bw_min_n=n_low)
    value, seed = worst_seed(bw_max, larger_is_worse=True)
    figures.update(bw_max_mhz=value / 1e6, bw_max_seed=seed, bw_max_n=n_high)
    value, seed = worst_seed(pm_min, larger_is_worse=False)
    figures.update(pm_min_deg=value, pm_min_seed=seed, pm_min_n=n_pm)
    figures["relock_step_us"] = relock["relock_step_us"]
    figures["relock_cold_us"] = relock["relock_cold_us"]
    inside = [k for k, v in enumerate(pump[table[8]][0]) if v_low <= v <= v_high]
    idle, up = pump[table[8]][3][inside], pump[table[8]][1][inside]
    figures["cp_leak_pct"] = float(np.max(np.abs(idle) / up)) * 100
    bench.report(figures)


NEAR = 0.02              # V either side of the settled vctrl for a seed's Kvco


def guesses_at(curves, band, vctrls, blocks):
    rows = fit.measured(curves, band)
    return {(band, v): float(np.interp(v, rows[:, 0], rows[:, 1])) for v in vctrls}


def seeded_case(points, pump, row, blocks, bench, table, N):
    """fc and pm at N with one seed's two points about the settled vctrl and its Icp there."""
    band, vctrl = row[0], row[1]
    rows = fit.measured(points, band)
    if len(rows) < 2:
        return math.nan, math.nan
    f_target = N * fit.FREF
    # Kvco = (f2 - f1) / (v2 - v1); settled vctrl by the line through the two points
    kvco = (rows[1, 1] - rows[0, 1]) / (rows[1, 0] - rows[0, 0])
    v_settle = rows[0, 0] + (f_target - rows[0, 1]) / kvco
    code = table[band]
    grid, up, dn = pump[code][:3]
    icp = float(np.interp(v_settle, grid, (up + dn) / 2))
    values = fit.filter_values(bench.kr, bench.kc)
    line = np.array([[v, f_target + kvco * (v - v_settle)] for v in (v_settle - 0.1, v_settle + 0.1)])
    params = pll.Params(fref=fit.FREF, N=N, R1=values["R1"], C1=values["C1"], C2=values["C2"],
                        icp_amps=[icp] * 8, bands=[line] * 16, icp_table=table, **blocks)
    return pll.crossover(params, band, code), pll.phase_margin(params, band, code)


def write_rows(bench, rows, currents):
    """rows.csv in the run folder: each N's band, settled vctrl, Kvco and every code's Icp there (for the table)."""
    lines = ["N,band,vctrl,kvco," + ",".join(f"icp{c}" for c in range(8))]
    for N, (band, vctrl, kvco, fc, pm) in rows.items():
        icps = fit.icp_at(currents, vctrl) if math.isfinite(vctrl) else [math.nan] * 8
        lines.append(f"{N},{band},{vctrl:.5g},{kvco:.5g}," + ",".join(f"{i:.5g}" for i in icps))
    (bench.dir / "rows.csv").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
