"""Lock window bench."""
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import mismatch  # noqa: E402

DECK = Path(__file__).resolve().parent / "lockwin.sp"
T = 4e-9                # reference period
T0 = 1e-9               # first reference rising edge
EDGE = 20e-12           # source edge into each driver
RELEASE = 0.5e-9        # rstb's release: vdd is up at 0.2 ns, the first reference edge comes at T0
FB_HIGH = 4 / 6e9       # fb's pulse: one prescaler cycle of four ring periods at 6 GHz, the divider's shortest
WARM = 0                # cycles at no error after the release, not read
# the coarse sweep's errors (t_fb - t_ref at the sources, ps), each sign taken from inside the window outward for
# fb late and from outside inward for fb early, so that inwin must both fall and rise
COARSE_PS = [14, 26, 32, 38, 44, 50, 56, 68]
# a seed's first sweep: these errors about the middle of each of nominal devices' edges, from the same side (a seed
# whose edge lies outside them sweeps COARSE_PS instead)
NEAR_PS = [-4.5, -1.5, 1.5, 4.5]
# nominal devices' first sweep: these errors about 39 ps at the pins (30 to 48 ps), with the drivers' skew at tt
# (fb's driver is the slower: 1.4 to 4.1 ps over the corners)
DESIGN = ({1: (39e-12, 39e-12), -1: (39e-12, 39e-12)}, 2.5e-12)
DESIGN_PS = [-9, -6, -3, 0, 3, 6, 9]
FINE_PS = 1.0           # the fine sweep's step, inside the first sweep's span from last in to first out of each sign
FINE_MAX = 12           # most fine points a sign
READ_FROM = 0.3e-9      # inwin is read from this long after the registering edge (ref falling)
READ_TO = T - 0.05e-9   # to just before the next registering edge
CLEAN = 0.1             # a verdict is clean when inwin stays within this share of vdd of one rail
# maximum steps, each tried in turn while ngspice stalls, then again at TIGHT through every edge. A fine sweep's
# points lie at the window's edges, where a flop's dynamic node is left between the rails and settles slowly: there
# gear stalled at 100 ps and ran at 50 ps (ss_hot, 4 of 8 seeds); a first sweep that stalled at 400 ps stalled at
# 50 ps too (ss_cold, seed 808)
STEPS = {"first": [400e-12], "fine": [100e-12, 50e-12], "tight": [50e-12, 10e-12]}
# a run that stalls runs again with steps of at most PACE from PACE_AROUND[0] before each stall to PACE_AROUND[1]
# after it, up to RETRIES times, before it runs at TIGHT through every edge
PACE = 10e-12
PACE_AROUND = (0.3e-9, 0.5e-9)
RETRIES = 3
STALL_AT = re.compile(r"(?i)timestep too small; time = ([-+0-9.e]+)")
# ngspice's step and charge tolerances (trtol, chgtol) over a run: LEAD's from time 0 to LEAD_END, early in vdd's
# ramp, where the kit drivers' inner nodes stall at LOOSE's chgtol (ff_cold, every run at 0.05 ns), and LOOSE after
# it (at chgtol 1e-16 gear stalled at ff_hot). The run still pauses at POWER_ON, where ngspice then starts again with
# a short step, so that its steps into the first reference edge follow those of the tight lead-in before (without
# the pause seed 505's first sweep at ff_hot read an unclean inwin). A run that stalls before POWER_ON runs again
# with TIGHT to POWER_ON, through vdd's ramp and rstb's release; one that stalls after it runs again paced, and
# last with TIGHT to POWER_ON and through each reference rising edge and the delay lines' edges after it
LEAD = (7, 1e-17)
LEAD_END = 0.1e-9
POWER_ON = 0.8e-9
EDGE_WINDOW = (-0.05e-9, 0.2e-9)
COUNT = "rusage traniter tranpoints"   # the run's Newton iterations and time points so far, which the bench sums
TIGHT = (1, 1e-17)
LOOSE = (7, 5e-17)


def tref(k):
    """Time of the reference's k-th rising edge at its source."""
    return T0 + k * T


def pwl(name, edges, vdd):
    """A PWL source that rises at each (time, width) pulse's start and falls at its end, with EDGE ramps."""
    points = [(0.0, 0.0)]
    for start, width in edges:
        if start < points[-1][0] + EDGE:
            raise ValueError(f"source {name}: a pulse at {start:.4g} s overlaps the one before")
        points += [(start, 0.0), (start + EDGE, vdd), (start + width, vdd), (start + width + EDGE, 0.0)]
    return f"V{name} {name} 0 pwl(" + " ".join(f"{t:.9g} {v:.4g}" for t, v in points) + ")\n"


def stimulus(offsets, vdd):
    """ref at every tref(k), fb at tref(k) + offsets[k] (seconds), after WARM cycles at no error; rstb released at
    RELEASE. Returns the sources and the run's stop time."""
    offsets = [0.0] * WARM + list(offsets)
    ref = [(tref(k), T / 2) for k in range(len(offsets))]
    fb = [(tref(k) + offset, FB_HIGH) for k, offset in enumerate(offsets)]
    release = f"Vsrstb srstb_n 0 pwl(0 {vdd:.4g} {RELEASE:.6g} {vdd:.4g} {RELEASE + EDGE:.6g} 0)\n"
    stop = tref(len(offsets) - 1) + T / 2 + READ_TO
    return pwl("sref", ref, vdd) + pwl("sfb", fb, vdd) + release, stop


# ----- measurements

def cycle_verdicts(t, ref, fb, inwin, vdd, cycles, skip=WARM):
    """t_fb - t_ref at the block's pins (s) and inwin's verdict (1 in, 0 out) for each reference edge after the
    first `skip`; there must be `cycles` edges. A verdict is read from READ_FROM to READ_TO after the edge that
    registers it (ref falling) and must be a clean level throughout."""
    t, ref, fb, inwin = (np.asarray(x, float) for x in (t, ref, fb, inwin))
    up = measure.crossings(t, ref, vdd / 2, "rise")
    down = measure.crossings(t, ref, vdd / 2, "fall")
    if len(up) != cycles or len(down) != cycles:
        raise measure.MeasureError(f"{len(up)} ref rises and {len(down)} falls, {cycles} cycles wanted")
    errors = measure.phase_errors(up, measure.crossings(t, fb, vdd / 2, "rise"), T / 4)
    if np.any(np.isnan(errors)):
        raise measure.MeasureError(f"no fb edge near the reference edge at {up[np.isnan(errors)][0]:.4g} s")
    verdicts = []
    for k in range(skip, cycles):
        inside = (t >= down[k] + READ_FROM) & (t <= down[k] + READ_TO)
        if not np.any(inside):
            raise measure.MeasureError(f"no inwin points after the reference edge at {up[k]:.4g} s")
        low, high = np.min(inwin[inside]), np.max(inwin[inside])
        if low > (1 - CLEAN) * vdd:
            verdicts.append(1)
        elif high < CLEAN * vdd:
            verdicts.append(0)
        else:
            raise measure.MeasureError(f"inwin is not a clean level after the reference edge at {up[k]:.4g} s "
                                       f"({low:.3g} to {high:.3g} V)")
    return errors[skip:], np.array(verdicts, dtype=int)


def window_edges(errors, verdicts):
    """For each sign (+1: fb late, -1: fb early), the largest |error| read in and the smallest read out (s). A sign
    without both verdicts cannot give its edges."""
    errors, verdicts = np.asarray(errors, float), np.asarray(verdicts)
    if errors.shape != verdicts.shape or not np.all(np.isin(verdicts, (0, 1))):
        raise measure.MeasureError("the verdict table must pair each error with a verdict of 0 or 1")
    edges = {}
    for sign in (1, -1):
        side = errors * sign > 0
        inside, outside = side & (verdicts == 1), side & (verdicts == 0)
        if not np.any(inside) or not np.any(outside):
            raise measure.MeasureError(f"fb {'late' if sign > 0 else 'early'}: {np.count_nonzero(inside)} errors "
                                       f"read in and {np.count_nonzero(outside)} out; both are needed")
        edges[sign] = (float(np.max(np.abs(errors[inside]))), float(np.min(np.abs(errors[outside]))))
    return edges


def window_figures(edges):
    """window_ps: the largest error either sign read in; window_min_ps: the smallest read out."""
    return {"window_ps": max(edges[s][0] for s in (1, -1)) * 1e12,
            "window_min_ps": min(edges[s][1] for s in (1, -1)) * 1e12}


def worst(figures):
    """The worst of several samples' window figures: the widest window_ps and the narrowest window_min_ps."""
    return {"window_ps": measure.worst([f["window_ps"] for f in figures]),
            "window_min_ps": measure.worst([f["window_min_ps"] for f in figures], larger_is_worse=False)}


def fine_targets(edges, step=FINE_PS * 1e-12, most=FINE_MAX):
    """Errors at the pins (s) for the fine sweep: the points inside each sign's span from its last in to its first
    out (whichever is smaller first), in steps of at most `step`; fb late from inside outward, fb early from outside
    inward. The first sweep has read the span's ends."""
    targets = []
    for sign in (1, -1):
        low, high = sorted(edges[sign])
        n = min(most + 1, max(1, int(np.ceil((high - low) / step - 1e-9))))
        span = list(np.linspace(low, high, n + 1)[1:-1])
        targets += [sign * e for e in (span if sign > 0 else span[::-1])]
    return targets


def pin_skew(programmed, errors):
    """The drivers' skew: the error at the pins less the one programmed at the sources, the median over cycles."""
    programmed, errors = np.asarray(programmed, float), np.asarray(errors, float)
    if programmed.shape != errors.shape:
        raise measure.MeasureError(f"{errors.size} errors measured, {programmed.size} programmed")
    return float(np.median(errors - programmed))


# ----- runs

def tolerances(cycles, lead=True, edges=False):
    """(time, trtol, chgtol) from time 0: LEAD to LEAD_END (lead) or TIGHT to POWER_ON, and with edges TIGHT in
    EDGE_WINDOW about each reference edge; LOOSE elsewhere, with a change at POWER_ON in any case."""
    if lead and not edges:
        changes = [(0.0, *LEAD), (LEAD_END, *LOOSE), (POWER_ON, *LOOSE)]
    else:
        changes = [(0.0, *TIGHT), (POWER_ON, *LOOSE)]
    for k in range(cycles if edges else 0):
        start, end = tref(k) + EDGE_WINDOW[0], tref(k) + EDGE_WINDOW[1]
        if start <= changes[-1][0]:
            raise ValueError(f"the tight window from {start:.4g} s starts before the change at "
                             f"{changes[-1][0]:.4g} s")
        changes += [(start, *TIGHT), (end, *LOOSE)]
    return changes


def control(changes, stop):
    """ngspice control lines that run to each change of tolerances after the first (time 0, the deck's own), make
    it, and resume. A run that ends before a change (a stall) quits, so that ngspice does not start it again on
    resume."""
    lines, verb = [], "run"
    for t, trtol, chgtol in changes[1:]:
        if t >= stop:
            break
        lines += [f"stop when time > {t:.6g}", verb, COUNT, f"if time[length(time) - 1] < {t:.6g}", "quit 1", "end",
                  "delete all", f"option trtol={trtol} chgtol={chgtol:g}"]
        verb = "resume"
    return "\n".join(lines + [verb, COUNT])


def load_waves(table, stop):
    data = measure.load_table(table, 5)
    if data[-1, 0] < stop - 1e-12:
        raise measure.MeasureError(f"{table.name}: the run stopped at {data[-1, 0]:.4g} s of {stop:.4g} s")
    return data[:, 0], data[:, 1], data[:, 2], data[:, 4]


def paced(windows, step=PACE):
    """A PWL source with corners `step` apart in each (start, end) window: ngspice takes a time point at each corner,
    so no step there is longer than `step`. Its node drives nothing."""
    points = [0.0]
    for start, end in windows:
        if not points[-1] < start < end:
            raise ValueError(f"paced window {start:.4g}..{end:.4g} s is not after {points[-1]:.4g} s")
        n = max(1, int(np.ceil((end - start) / step - 1e-9)))
        points += list(np.linspace(start, end, n + 1))
    return "Vpace pace 0 pwl(" + " ".join(f"{t:.9g} 0" for t in points) + ")\n" if windows else ""


def with_window(windows, t, stop):
    """The windows with one more from PACE_AROUND[0] before t to PACE_AROUND[1] after it, overlaps merged."""
    merged = []
    for start, end in sorted(list(windows) + [(max(t - PACE_AROUND[0], POWER_ON), min(t + PACE_AROUND[1], stop))]):
        if merged and start <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(merged[-1][1], end))
        else:
            merged.append((start, end))
    return merged


def sweep(bench, name, offsets, seed, steps):
    """One run from power-on with fb at the given offsets (s) after WARM cycles, at the given maximum steps in turn:
    the errors at the pins and the verdicts of the offsets' cycles. A run that stalls before POWER_ON runs again
    with TIGHT to it; one that stalls after it runs again paced about each stall so far, up to RETRIES times in
    all, then at TIGHT through every edge."""
    from spice import BenchError
    sources, stop = stimulus(offsets, bench.vdd)
    body = DECK.read_text().split("\n", 1)[1]
    body = body.replace("TSTOP", f"{stop:.6g}")

    def deck(changes):
        _, trtol, chgtol = changes[0]
        return body.replace("TRTOL", str(trtol)).replace("CHGTOL", f"{chgtol:g}").replace("RUN", control(changes, stop))

    cycles, lead, log, windows = WARM + len(offsets), True, bench.dir / f"{name}.log", []
    for k in range(RETRIES + 1):
        (bench.dir / "stimulus.spice").write_text(sources + paced(windows))
        try:
            bench.run(name, deck(tolerances(cycles, lead)), steps=steps if not windows else steps[-1:], seed=seed)
            break
        except BenchError:
            stalled = STALL_AT.search(log.read_text()) if log.exists() else None
            if not stalled:
                raise
        log.replace(bench.dir / f"{name}.retry{k}.log")
        t = float(stalled[1])
        if t < POWER_ON and lead and k < RETRIES:
            lead = False
            bench.say(f"{name} stalled at {t * 1e9:.4g} ns (its log: {name}.retry{k}.log); again, tight to "
                      f"{POWER_ON * 1e9:.3g} ns")
            continue
        if t < POWER_ON or any(a <= t <= b for a, b in windows) or k == RETRIES:
            (bench.dir / "stimulus.spice").write_text(sources)
            bench.say(f"{name} stalled at {t * 1e9:.4g} ns (its log: {name}.retry{k}.log); again, tight through "
                      f"every reference edge")
            bench.run(name, deck(tolerances(cycles, edges=True)), steps=STEPS["tight"], seed=seed)
            break
        windows = with_window(windows, t, stop)
        bench.say(f"{name} stalled at {t * 1e9:.4g} ns (its log: {name}.retry{k}.log); again with steps of at most "
                  f"{PACE * 1e12:.3g} ps about it")
    table = bench.dir / f"{name}.txt"
    (bench.dir / "waves.txt").replace(table)
    t, ref, fb, inwin = load_waves(table, stop)
    return cycle_verdicts(t, ref, fb, inwin, bench.vdd, cycles)


def near_targets(edges, near=NEAR_PS):
    """Errors at the pins (s) about the middle of each sign's edges: fb late from inside outward, fb early from
    outside inward."""
    late, early = (sum(edges[sign]) / 2 for sign in (1, -1))
    return [late + e * 1e-12 for e in near] + [-(early + e * 1e-12) for e in reversed(near)]


def sample(bench, seed, nominal=None):
    """The window of one sample (nominal devices for seed None) and the sample's edges and drivers' skew: a first
    sweep about the nominal edges (nominal: their edges and skew) or the design's, or a coarse one where the edges
    lie outside it, then a fine one inside its spans from last in to first out."""
    label = "nominal" if seed is None else f"seed{seed}"
    coarse = [e * 1e-12 for e in COARSE_PS] + [-e * 1e-12 for e in reversed(COARSE_PS)]
    about = DESIGN if nominal is None else nominal
    first = [e - about[1] for e in near_targets(about[0], NEAR_PS if nominal else DESIGN_PS)]
    errors, verdicts = sweep(bench, f"first_{label}", first, seed, STEPS["first"])
    skew = pin_skew(first, errors)
    try:
        edges = window_edges(errors, verdicts)
    except measure.MeasureError as error:
        bench.say(f"{label}: {error} about the {'nominal' if nominal else 'design'} edges; the coarse sweep instead")
        errors, verdicts = sweep(bench, f"coarse_{label}", coarse, seed, STEPS["first"])
        skew = pin_skew(coarse, errors)
        edges = window_edges(errors, verdicts)
    targets = fine_targets(edges)
    if targets:
        more, fine_verdicts = sweep(bench, f"fine_{label}", [e - skew for e in targets], seed, STEPS["fine"])
        errors, verdicts = np.concatenate([errors, more]), np.concatenate([verdicts, fine_verdicts])
        edges = window_edges(errors, verdicts)
    bench.say(f"{label}: fb late in up to {edges[1][0] * 1e12:.2f} ps, out from {edges[1][1] * 1e12:.2f} ps; "
              f"fb early in up to {edges[-1][0] * 1e12:.2f} ps, out from {edges[-1][1] * 1e12:.2f} ps "
              f"(drivers' skew {skew * 1e12:.2f} ps; cpu_s {bench.cpu_s():.1f}, time points "
              f"{bench.counts['points']:,}, Newton iterations {bench.counts['iterations']:,} so far)")
    return window_figures(edges), (edges, skew)


def main():
    from spice import Bench, BenchError
    bench = Bench("lockwin")
    try:
        figures, nominal = [], None
        for seed in [None] + mismatch.SEEDS:
            found, edges = sample(bench, seed, nominal)
            figures.append(found)
            nominal = nominal or edges
    except (BenchError, measure.MeasureError, ValueError) as error:
        bench.fail(str(error))
    bench.report(worst(figures))


if __name__ == "__main__":
    main()
