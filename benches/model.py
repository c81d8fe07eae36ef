"""Bench model: the loop model fitted to the blocks at the corner."""
import math
import re
import sys
from pathlib import Path

import numpy as np

# import the model package before the bench modules put benches/ (and this file's name) first on the path
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import fit, pll  # noqa: E402
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import noise  # noqa: E402
import osc  # noqa: E402
from mismatch import SEEDS  # noqa: E402
from spice import Bench, BenchError  # noqa: E402

LOG_SLOPE = 1.0          # /V, d(ln f)/d(vctrl) assumed for placing the first points only
SPAN = 0.04              # V either side of a ratio's expected settled vctrl
NEAR = 0.04              # V either side of the settled vctrl for a seed's Kvco
GUESS_SCALE = 1.0        # runs sized for the expected f (osc.band_curves starts each point settled, see osc.KICK)
SPREAD = (0.85, 1.2)     # a run's range about it: LOG_SLOPE is a guess (the bands' Kvco/f is 1.2 to 2 /V)
PULSE = 0.4e-9           # pump pulse width, s
EDGE = 20e-12
PUMP_STEP = 10e-12       # the pump runs' step: Icp within 0.15 % of 5 ps's (tt, 23 points)
JITTER_N = 24            # the jitter row's ratio: 6.0 GHz from 250 MHz
JITTER_CORNERS = ("tt",)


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


def pump_currents(bench, points, seed=None, step=5e-12):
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
    lines += [".options method=trap", ".control", "set noaskquit", f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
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


def unit_current(pump, vctrl):
    """The pump's unit current at vctrl: Icp / (1 + code), up and dn averaged, over every code measured there."""
    if sorted(pump) != list(range(8)):
        raise measure.MeasureError(f"pump codes {sorted(pump)}: all eight wanted")
    units = []
    for code, rows in pump.items():
        at = [(up + dn) / 2 for v, up, dn, *_ in rows if abs(v - vctrl) < 1e-4]
        if not at:
            raise measure.MeasureError(f"pump code {code}: no point at {vctrl:.3f} V")
        units.append(at[0] / (1 + code))
    return float(np.mean(units))


# ---- PFD and rail flags


def reset_delay(bench):
    """The PFD's reset time: the width of up (and dn) when ref and fb rise together, loaded by the pump.

    The run starts from power-on (uic), since the bias's operating point does not converge at ff_cold.
    """
    lines = [".param vsup={vdd}", "vsup vdd 0 pwl(0 0 0.2n {vsup})", "vss vss 0 0", "iref iref vss pwl(0 0 0.3n 20u)",
             "vcb vctrl vss pwl(0 0 0.2n {vsup/2})",
             "vref sref vss pulse(0 {vsup} 0.6n 20p 20p 0.48n 1n)", "vfb sfb vss pulse(0 {vsup} 0.6n 20p 20p 0.48n 1n)",
             "vzero szero vss 0", "vone sone vss pwl(0 0 0.2n {vsup})",
             "xdr sref ref vdd vss drive", "xdf sfb fb vdd vss drive", "xdz szero zero vdd vss drive",
             "xdo sone one vdd vss drive",
             "xp ref fb up upb dn dnb vdd vss pfd",
             "xb iref vctrl vmid pb nb vbp vbn vhi vlo vdd vss bias",
             "xcp up upb dn dnb zero vmid vctrl pb nb zero zero one vdd vss cp"]
    lines += [f"cw_{net} {net} vss {{cw}}" for net in
              ["ref", "fb", "up", "upb", "dn", "dnb", "zero", "one", "iref", "vmid", "pb", "nb", "vbp", "vbn", "vhi",
               "vlo"]]
    # the second edge at 1.6 ns: its width within 0.42 ps of the second edge at 3 ns (ss_hot; 0.19 ps at tt, ff_hot)
    lines += [".options method=trap", ".tran 1p 2.1n 0 MAXSTEP uic", ".control", "run", "wrdata pfd.dat v(up) v(dn)",
              ".endc"]
    bench.run("pfd", "\n".join(lines), steps=[2e-12, 1.5e-12, 1e-12])
    table = measure.load_table(bench.dir / "pfd.dat", 4)
    t, up, dn = table[:, 0], table[:, 1], table[:, 3]
    widths = []
    for wave in (up, dn):
        rise = measure.crossings(t, wave, bench.vdd / 2, "rise")
        fall = measure.crossings(t, wave, bench.vdd / 2, "fall")
        rise, fall = rise[rise > 1.5e-9], fall[fall > 1.5e-9]
        if len(rise) != 1 or len(fall) != 1 or fall[0] < rise[0]:
            raise measure.MeasureError("pfd run: no single whole up or dn pulse after the second edge")
        widths.append(fall[0] - rise[0])
    return float(np.mean(widths))


# ---- bands


def log_of(error):
    """Where a failed run's log is kept, for the progress line: signoff reads ngspice's own error words in a
    bench's output as the bench's failure, so a run that the bench retries is named by its log only."""
    found = re.search(r"see (\S+\.log)", str(error))
    return f"its log: {found[1]}" if found else "its log is kept in the run folder"


def points_retried(bench, points, seed=None, guess=None, spread=(osc.GUESS_LOW, osc.GUESS_HIGH), tag=""):
    """osc.point_curves at (band, vctrl) points, tried again 1 mV and 2 mV off when ngspice stalls (an edge badly
    on the grid)."""
    for nudge in (0.0, 0.001, 0.002):
        shifted = [(b, round(v + nudge, 4)) for b, v in points]
        moved = None if guess is None else {(b, round(v + nudge, 4)): f for (b, v), f in guess.items()}
        try:
            found = osc.point_curves(bench, shifted, seed=seed, guess=moved, spread=spread, tag=tag)
        except BenchError as error:
            # a stall or a failed operating point moves with the grid and the bias point: try 1 mV higher
            if nudge == 0.002:
                raise
            bench.say(f"bands {sorted({b for b, _ in points})} stopped early ({log_of(error)}); trying vctrl "
                      f"{1000 * (nudge + 0.001):.0f} mV higher")
            continue
        return {(b, round(v - nudge, 4)): value for (b, v), value in found.items()}


# ---- the survey: each band the search visits, at vmid


def search_needs(f_vmid, fref=fit.FREF):
    """The bands not yet in f_vmid that the search counts next, over every ratio."""
    wanted = set()

    def count(band):
        if band not in f_vmid:
            raise pll.UnmeasuredBand(band)
        return f_vmid[band]
    for N in ratios():
        try:
            pll.search(count, N, fref)
        except pll.UnmeasuredBand as missing:
            wanted.add(missing.band)
    return wanted


def survey(bench, f_vmid, bands, vmid):
    """Measure the given bands at vmid in one run and return their (f, duty) points: band 8 first, about the plan,
    the rest sized as osc.point_curves sizes a survey of every band (the plan scaled to band 8's rate), so that
    each band's transient is the one such a survey makes."""
    reset = pll.PKG["BAND_RESET"]
    if reset not in f_vmid:
        if list(bands) != [reset]:
            raise ValueError(f"survey: band {reset} comes first")
        guess, spread = None, (osc.GUESS_LOW, osc.GUESS_HIGH)
    else:
        scale = f_vmid[reset] / osc._estimate(bench, reset, vmid)
        guess = {(b, vmid): scale * osc._estimate(bench, b, vmid) for b in bands}
        spread = osc.PLANNED
    found = points_retried(bench, [(b, vmid) for b in sorted(bands)], guess=guess, spread=spread,
                           tag="survey_" + "_".join(map(str, sorted(bands))))
    if any(not math.isfinite(found[(b, vmid)][0]) for b in bands):
        raise measure.MeasureError("a band gave no frequency at vmid")
    return found


def surveyed(bench, curves, bands, vmid):
    """curves and the survey's f at vmid with the given bands added (those not yet measured)."""
    todo = sorted(b for b in bands if (b, vmid) not in curves)
    if todo:
        bench.say(f"band {', '.join(map(str, todo))} at vmid, nominal devices")
        curves.update(survey(bench, {b: f for (b, v), (f, _) in curves.items() if v == vmid}, todo, vmid))
    return {b: f for (b, v), (f, _) in curves.items() if v == vmid}


def expected_vctrl(f_vmid, N, vmid):
    # ln(N fref / f_vmid) = LOG_SLOPE (v - vmid)
    return vmid + math.log(N * fit.FREF / f_vmid) / LOG_SLOPE


def chord(pair, N):
    """(settled vctrl, Kvco) on the line through a pair of points (v, f) of one run."""
    (v1, f1), (v2, f2) = pair
    kvco = (f2 - f1) / (v2 - v1)
    return v1 + (N * fit.FREF - f1) / kvco, kvco


def run_pairs(bench, band, centres, f_vmid, vmid, seed=None, scale=None):
    """A pair of points SPAN either side of each centre, in one run sized alike, with vmid in the same run.

    A run sized for fewer steps a period reads every ring about 1 % slow, so each run's frequencies are scaled
    by the survey's f(vmid) over the run's own (or by the given scale, for a seed). vmid also comes between a
    band's pair points: read after a step of 80 mV in place of 20 mV, a pair's upper point read 0.05 % off, and
    the relock model's worst ratio step moved (ss_cold, notes/failures.md).
    """
    vctrls = sorted({round(c + dv, 4) for c in centres for dv in (-SPAN, SPAN)} | ({vmid} if scale is None else set()))
    # one guess for the whole run: every point gets the same time step and length
    guess = GUESS_SCALE * f_vmid * math.exp(LOG_SLOPE * (float(np.mean(vctrls)) - vmid))
    found = points_retried(bench, [(band, v) for v in vctrls], seed=seed, guess={(band, v): guess for v in vctrls},
                           spread=SPREAD if seed is None else (osc.GUESS_LOW, osc.GUESS_HIGH),
                           tag="pairs" if seed is None else "")
    if scale is None:
        scale = f_vmid / found[(band, vmid)][0]
    return (*pair_points(found, band, centres, vmid, scale), scale)


def pair_points(found, band, centres, vmid, scale):
    """Each centre's pair (v, f) and the run's points scaled, vmid's own point left out unless a pair needs it
    (a pair point may fall on vmid itself)."""
    pairs = {round(c + dv, 4) for c in centres for dv in (-SPAN, SPAN)}
    points = {(b, v): (f * scale, duty) for (b, v), (f, duty) in found.items() if v != vmid or v in pairs}
    missing = sorted(v for v in pairs if (band, v) not in points)
    if missing:
        raise measure.MeasureError(f"band {band}: the run gave no point at {missing} V")
    return {c: tuple((round(c + dv, 4), points[(band, round(c + dv, 4))][0]) for dv in (-SPAN, SPAN))
            for c in centres}, points


def loop_case(params, band, N, vctrl, kvco):
    """(fc, pm) of the loop at N in band: the band as its chord of slope Kvco, Icp at the settled vctrl."""
    line = np.array([[v, N * fit.FREF + kvco * (v - vctrl)] for v in (vctrl - 0.1, vctrl + 0.1)])
    local = pll.Params(**{**params.__dict__, "N": N, "bands": [line] * 16, "_curves": {}})
    icp = params.icp_table[band]
    return pll.crossover(local, band, icp, N, vctrl), pll.phase_margin(local, band, icp, N, vctrl)


def seeded_case(pair, pump, band, N, params):
    """(fc, pm) at N with one seed's pair of points about the settled vctrl and its Icp there."""
    vctrl, kvco = chord(pair, N)
    code = params.icp_table[band]
    table = np.array(sorted(pump[code]))
    icp = float(np.interp(vctrl, table[:, 0], (table[:, 1] + table[:, 2]) / 2))
    fc, pm = loop_case(pll.Params(**{**params.__dict__, "icp_amps": [icp] * 8, "_curves": {}}), band, N, vctrl, kvco)
    return fc, pm, kvco, icp


def jitter(bench, params, band, vctrl, kvco):
    """The loop's random jitter at N = JITTER_N over the integration band, in ps rms, in all and by source, from
    the noise runs and the model's transfers; the phase noise by source goes to phase_noise.csv and the ring's
    sensitivity to isf.csv in the run folder."""
    line = np.array([[v, JITTER_N * fit.FREF + kvco * (v - vctrl)] for v in (vctrl - 0.1, vctrl + 0.1)])
    local = pll.Params(**{**params.__dict__, "N": JITTER_N, "bands": [line] * 16, "_curves": {}})
    icp = params.icp_table[band]
    found = noise.sources(bench, band, icp, vctrl, JITTER_N * fit.FREF, t_reset=params.t_reset)
    f = pll.offsets()
    spectra = pll.phase_noise(local, band, icp, f, found, JITTER_N, vctrl, temp_c=bench.temp)
    noise.write_table(bench.dir / "phase_noise.csv", f, spectra)
    lines = ["x,g_rad_per_fc"] + [f"{x:.5f},{g * 1e-15:.6g}" for x, g in sorted(zip(found["isf_x"], found["isf_g"]))]
    (bench.dir / "isf.csv").write_text("\n".join(lines) + "\n")
    f0 = JITTER_N * fit.FREF
    figures = {"jitter_ps": pll.integrated_jitter(f, sum(spectra.values()), f0) * 1e12}
    figures.update({f"jitter_{name}_ps": pll.integrated_jitter(f, S, f0) * 1e12 for name, S in spectra.items()})
    figures.update(noise.ring_figures(found["isf_x"], found["isf_g"], found["stage"], found["period"]))
    figures["pump_duty_pct"] = 100 * params.t_reset * fit.FREF
    return figures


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
        _, v_hi, v_lo = osc.bias_flags(bench)
        blocks = dict(vdd=bench.vdd, vmid=vmid, v_hi=v_hi, v_lo=v_lo, t_reset=t_reset)

        # survey the bands the search visits for every ratio, at vmid, one level of the search a run
        curves = {}
        survey_f = surveyed(bench, curves, [pll.PKG["BAND_RESET"]], vmid)
        while search_needs(survey_f):
            survey_f = surveyed(bench, curves, search_needs(survey_f), vmid)

        # bracket each ratio's settled vctrl with a pair of points in the band the search picks, then in the
        # band a rail step reaches when it settles outside v_lo..v_hi
        in_use = {N: pll.search(survey_f.get, N, fit.FREF) for N in ratios()}
        pairs, scales = {}, {}
        for attempt in range(5):
            survey_f = surveyed(bench, curves, {b for b in in_use.values() if b is not None}, vmid)
            todo = {}
            for N, band in in_use.items():
                if band is None:
                    continue
                if N in pairs and pairs[N][0] == band:
                    vctrl, _ = chord(pairs[N][1], N)
                    (v1, _), (v2, _) = pairs[N][1]
                    if v1 - SPAN <= vctrl <= v2 + SPAN:
                        continue
                    centre = min(max(vctrl, 0.05), bench.vdd - 0.05)
                else:
                    centre = expected_vctrl(survey_f[band], N, vmid)
                todo.setdefault(band, {})[N] = round(centre, 4)
            for band, centres in sorted(todo.items()):
                bench.say(f"band {band} about {', '.join(f'{c:.3f}' for c in sorted(set(centres.values())))} V, "
                          "nominal devices")
                found, points, scales[band] = run_pairs(bench, band, sorted(set(centres.values())), survey_f[band],
                                                        vmid)
                bench.say(f"band {band}: that run read {100 * (1 - 1 / scales[band]):.2f} % slow at vmid")
                curves.update({key: value for key, value in points.items() if key not in curves})
                for N, centre in centres.items():
                    pairs[N] = (band, found[centre])
            moved = dict(in_use)
            for N, band in in_use.items():
                if band is None or N not in pairs:
                    continue
                vctrl, _ = chord(pairs[N][1], N)
                (v1, _), (v2, _) = pairs[N][1]
                if v1 - SPAN <= vctrl <= v2 + SPAN and not v_lo < vctrl < v_hi:
                    step = 1 if vctrl >= v_hi else -1
                    moved[N] = band + step if 0 <= band + step <= 15 else None
            if not todo and moved == in_use:
                break
            in_use = moved
        settled = {N: chord(pairs[N][1], N)[0] for N, band in in_use.items()
                   if band is not None and N in pairs and pairs[N][0] == band}

        # pump: every code at vmid, the codes in use at each settled vctrl
        points = [(code, vmid) for code in range(8)]
        points += sorted({(table[in_use[N]], round(v, 4)) for N, v in settled.items()})
        points += [(table[pll.PKG["BAND_RESET"]], round(v_low, 4)), (table[pll.PKG["BAND_RESET"]], round(v_high, 4))]
        bench.say(f"pump currents at {len(points)} (code, vctrl) points")
        pump = pump_currents(bench, points, step=PUMP_STEP)
        currents = {code: [row[:3] for row in rows] for code, rows in pump.items()}
    except (BenchError, measure.MeasureError, ValueError) as error:
        bench.fail(str(error))

    # loop figures at nominal devices
    rows = {}
    for N in ratios():
        band = in_use[N]
        if band is None or N not in settled:
            rows[N] = (None, math.nan, math.nan, math.nan, math.nan)
            bench.say(f"N = {N}: no band reaches it")
            continue
        vctrl, kvco = chord(pairs[N][1], N)
        if not (v_lo < vctrl < v_hi):
            # still on a rail after the steps tried: the loop cannot settle there
            rows[N] = (None, math.nan, math.nan, math.nan, math.nan)
            bench.say(f"N = {N}: band {band} settles at {vctrl:.3f} V, outside the rail flags")
            continue
        params = fit.make_params(curves, currents, N=N, vctrl=vctrl, table=table, kr=bench.kr, kc=bench.kc,
                                 **blocks)
        rows[N] = (band, vctrl, kvco, *loop_case(params, band, N, vctrl, kvco))
        bench.say(f"N = {N}: band {band}, icp {table[band]}, vctrl {vctrl:.3f} V, Kvco {kvco / 1e9:.2f} GHz/V, "
                  f"Icp {params.icp_amps[table[band]] * 1e6:.1f} uA, fc {rows[N][3] / 1e6:.2f} MHz, "
                  f"pm {rows[N][4]:.1f} deg")

    # random jitter at 6.0 GHz, at the corners of the jitter rows only
    jitter_figures = {}
    if bench.corner in JITTER_CORNERS:
        band, vctrl, kvco = rows[JITTER_N][:3]
        try:
            if band is None:
                raise measure.MeasureError(f"no band settles at N = {JITTER_N}")
            params = fit.make_params(curves, currents, N=JITTER_N, vctrl=vctrl, table=table, kr=bench.kr,
                                     kc=bench.kc, **blocks)
            jitter_figures = jitter(bench, params, band, vctrl, kvco)
            bench.say("jitter by source (ps rms): " + ", ".join(f"{name[7:-3]} {value:.3f}" for name, value in
                                                               jitter_figures.items() if name.startswith("jitter_")))
        except (BenchError, measure.MeasureError, ValueError) as error:
            # a noise run that fails leaves the jitter rows without a figure, so they fail
            bench.say(f"jitter: {error}")
            jitter_figures = {"jitter_ps": math.nan}

    def extreme(pick, column):
        finite = {N: row[column] for N, row in rows.items() if math.isfinite(row[column])}
        return pick(finite, key=finite.get) if finite else None
    n_low, n_high, n_pm = extreme(min, 3), extreme(max, 3), extreme(min, 4)
    if None in (n_low, n_high, n_pm):
        bench.fail("no ratio has a band that reaches it")
    unreached = [N for N, row in rows.items() if not math.isfinite(row[3])]
    bw_min, bw_max, pm_min = {"nominal": rows[n_low][3]}, {"nominal": rows[n_high][3]}, {"nominal": rows[n_pm][4]}

    # mismatch: the extreme ratios again at each named seed, with that seed's Kvco and Icp
    try:
        for seed in SEEDS:
            cases = sorted({n_low, n_high, n_pm})
            bench.say(f"seed {seed}: N = {', '.join(map(str, cases))} near their settled vctrl")
            result = {}
            seeded = {}
            for N in cases:
                band, vctrl = rows[N][0], round(rows[N][1], 4)
                try:
                    found, _, _ = run_pairs(bench, band, [vctrl], survey_f[band], vmid, seed=seed, scale=scales[band])
                    seeded[N] = found[vctrl]
                except BenchError as error:
                    # a sample the simulator cannot start has no figure, so the rows fail at this corner
                    bench.say(f"seed {seed}: band {band} gave no figure ({log_of(error)})")
                    seeded[N] = None
            try:
                seed_pump = pump_currents(bench, sorted({(table[rows[N][0]], round(rows[N][1], 4)) for N in cases}),
                                          seed=seed, step=PUMP_STEP)
            except BenchError as error:
                bench.say(f"seed {seed}: the pump gave no figure ({log_of(error)})")
                seeded = dict.fromkeys(cases)
            for N in cases:
                params = fit.make_params(curves, currents, N=N, table=table, kr=bench.kr, kc=bench.kc, **blocks)
                if seeded[N] is None:
                    fc = pm = kvco = icp = math.nan
                else:
                    fc, pm, kvco, icp = seeded_case(seeded[N], {c: [r[:3] for r in v] for c, v in seed_pump.items()},
                                         rows[N][0], N, params)
                result[N] = (fc, pm, kvco, icp)
                if N == n_low:
                    bw_min[seed] = fc
                if N == n_high:
                    bw_max[seed] = fc
                if N == n_pm:
                    pm_min[seed] = pm
            bench.say(f"seed {seed}: " + ", ".join(f"N = {N} Kvco {kvco / 1e9:.2f} GHz/V Icp {icp * 1e6:.1f} uA "
                                                   f"fc {fc / 1e6:.2f} MHz pm {pm:.1f} deg"
                                                   for N, (fc, pm, kvco, icp) in result.items()))
    except (BenchError, measure.MeasureError, ValueError) as error:
        bench.fail(str(error))

    # relock times from the event-driven loop, nominal devices
    bench.say("relock times: cold start, returning reference at every N, ratio steps within a band")
    while True:
        params = fit.make_params(curves, currents, N=pll.PKG["N_RESET"], table=table, kr=bench.kr, kc=bench.kc,
                                 **blocks)
        try:
            relock = pll.relock_times(params)
            break
        except pll.UnmeasuredBand as missing:
            # a band the search did not visit (a rail step): measure it and start again
            try:
                surveyed(bench, curves, [missing.band], vmid)
            except (BenchError, measure.MeasureError, ValueError) as error:
                bench.fail(str(error))
    write_tables(bench, curves, currents, rows)
    for name, value in relock["cold"].items():
        bench.say(f"{name}: {value * 1e6:.3f} us")

    figures = {"v_low": v_low, "v_high": v_high, "v_hi_trip": v_hi, "v_lo_trip": v_lo, "t_reset_ps": t_reset * 1e12}
    value, seed = worst_seed(bw_min, larger_is_worse=False)
    figures.update(bw_min_mhz=value / 1e6, bw_min_seed=seed, bw_min_n=n_low)
    value, seed = worst_seed(bw_max, larger_is_worse=True)
    figures.update(bw_max_mhz=value / 1e6, bw_max_seed=seed, bw_max_n=n_high)
    value, seed = worst_seed(pm_min, larger_is_worse=False)
    figures.update(pm_min_deg=value, pm_min_seed=seed, pm_min_n=n_pm)
    if unreached:
        # a ratio that no band reaches has no bandwidth: the rows fail, and the reached ratios' figures stay
        bench.say(f"no band reaches N = {', '.join(map(str, unreached))}: bw and pm are not a number")
        figures.update(bw_reached_min_mhz=figures["bw_min_mhz"], bw_reached_max_mhz=figures["bw_max_mhz"],
                       pm_reached_min_deg=figures["pm_min_deg"], bw_min_mhz=math.nan, bw_max_mhz=math.nan,
                       pm_min_deg=math.nan)
    figures["unreached_ratios"] = len(unreached)
    figures["bw_nominal_min_mhz"] = rows[n_low][3] / 1e6
    figures["bw_nominal_max_mhz"] = rows[n_high][3] / 1e6
    figures["relock_step_us"] = relock["relock_step_us"]
    figures["relock_cold_us"] = relock["relock_cold_us"]
    # idle pump's current on vctrl over the compliance range, against Icp, at the reset band's code
    mid = np.array(sorted(pump[table[pll.PKG["BAND_RESET"]]]))
    inside = mid[(mid[:, 0] >= v_low - 1e-4) & (mid[:, 0] <= v_high + 1e-4)]
    figures["cp_leak_pct"] = float(np.max(np.abs(inside[:, 3]) / inside[:, 1])) * 100
    figures["icp_unit_ua"] = unit_current(pump, vmid) * 1e6
    figures.update(jitter_figures)
    bench.say("CPU seconds by run: " + ", ".join(f"{name} {sec:.0f}" for name, sec in bench.cpu.items()))
    bench.report(figures)


if __name__ == "__main__":
    main()
