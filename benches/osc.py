"""Bench osc: the ring's bands over the pump's compliance range."""
import math
import re
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from mismatch import SEEDS  # noqa: E402
from spice import ERRORS, Bench, BenchError  # noqa: E402

BANDS = list(range(16))
ICP_MID = 4             # icp = 100: the pump's mid code, 40 uA
TOLERANCE = 0.10        # compliance: up and dn within 10 % of their value at vmid
GRID_STEP = 0.04        # V between the pump's held vctrl points
PERIODS = 3             # whole periods a frequency is taken over
# trap time points a period at the highest rate a point's run allows: f reads 0.04..0.16 % below 40 steps' (tt, bands
# 0, 8, 11, 12, 15 at the range's edges and vmid), and 40 read up to 0.2 % below 160
STEPS_PER_CYCLE = 32
LOAD = "3f"             # osc's next stage: prescaler and post-divider inputs with their wire
KICK_NODE = "n1"        # a ring node held low in the operating point, so the ring starts at once (bench loop)
# Each band's points run in one transient from one operating point. Before each point the ring is pinned about
# mid-rail (PIN_OHMS to the KICK levels) while vctrl steps and vbn and vbp are held (HOLD_OHMS) at their DC values at
# the new vctrl, from a DC sweep of bias alone (their gates draw no current, so the ring does not move them). The
# pins let go T_PIN after the step; the hold stays HOLD_PERIODS more, then lets go over RELEASE_PERIODS in the steps
# of RELEASE: the band capacitors' idle plates and the buffer's coupling capacitor start charged as the running ring
# keeps them (with n1 held low they took 10 ns and more to settle, at 0.3 % of f), the starting ring's kick on the
# legs' gates is taken by the hold (it moved f by 2 to 3 %, over about 2 ns), and after a vctrl step the bias does
# not have to slew vbn and vbp (0.5 ns a time constant). The running ring keeps vbn and vbp at their DC values on
# average but ripples them by about +-4 mV: a hold let go at once left the ripple's value at that instant as an
# offset that decayed over 0.4 to 0.6 ns, and read f up to 1.3 % off depending on the ring's phase at the release
# (tt, bands 0, 8, 11, 12 and 15). Let go in steps, the hold's conductance passes the nodes' own (about 1 mS) and
# their ripple's (about 15 mS) slowly enough that no offset is left. Each point's window opens at the release's end.
KICK = (("n1", 0.05), ("n2", -0.05), ("n3", 0.0))   # V about vdd/2 while pinned
PIN_OHMS, HOLD_OHMS = 10.0, 0.1
T_PIN = 0.05e-9         # pinned after a step: the control pair and the mirrors settle in tens of ps (f within 0.03 %
                        # of 0.1 ns's)
HOLD_PERIODS = 0.5      # held while the ring let go about mid-rail swings up
RELEASE_PERIODS = 0.75  # the hold's release: f within 0.13 % of 25-period runs (tt, bands 0, 8, 11, 12, 15)
# A run's first point starts from the operating point, where the buffer's coupling capacitor Cc holds the pinned n3's
# level, not the running ring's mean (up to 34 mV apart on a seed); through Rb it settles over about 3 ns, and the
# window read osc's duty up to 2 points off. So a restore runs from the first point's release until RESTORE_PERIODS
# past its hold's release (the ring's mean moves as the hold lets go), then lets go in the hold's steps before the
# window opens. It drives the mean of ob - bi over one period (what Rb carries, zero once Cc has settled) to zero: an
# integrator, a line that delays it by a period, and a current into bi in proportion to their difference (a loop time
# constant of about a period). The integrator runs only while the restore does, so it starts at zero and the line is
# quiet in the windows, and the line sets no breakpoints of its own (rel, abs 1e6). Its currents are microamps (at 1 A
# a volt into 1 nF a deck stalled on iref that ran through so; runs still stall on iref now and then, see the notes).
RESTORE_PERIODS = 1.0
RESTORE_C = 5e-15       # F: the restore's current is RESTORE_C / period per volt of the mean
RESTORE_SCALE = 1e-9    # s: the integrator's node holds the integral of ob - bi over this

# the hold's strength in its steps, 180 mS down to 60 uS (in nine steps f moved by 0.08 % at most, tt)
RELEASE = [math.exp(-4.0 - 2 * k) for k in range(5)]
WINDOW_PERIODS = PERIODS + 1.3   # ring_figures needs PERIODS whole periods, from the first edge within one


class Timing(NamedTuple):
    """How a band run measures its points: whole periods read, from rising edges or from edges of either kind (the
    window then holds the periods and at most 0.55 of one more: duty 45..55 %), trap steps a period, and a longest
    step (s, or none); apart: one deck a point, its operating point guessed from another band's (see op_guess); the
    restore's periods at a deck's first point (see RESTORE_PERIODS)."""
    periods: int
    either: bool
    steps: int
    longest: float = math.inf
    apart: bool = False
    restore: float = RESTORE_PERIODS

    def window(self):
        return self.periods + (0.65 if self.either else 1.3)


FULL = Timing(PERIODS, False, STEPS_PER_CYCLE)
# bench osc's own sweep: one deck a point, so no vctrl step (no rail flag's edge to stall on) and every point
# restored, over half a period (duty within 0.2 points and f within 0.16 % of one period's: tt, bands 0, 8, 15 at the
# range's edges and vmid, and seed 707's points); two periods from an edge of either kind; 28 steps a period at the
# middle of a point's range, so that points sized wider or narrower read alike (f 0.1 to 0.5 % under FULL's, where a
# band's slower points took the steps of its fastest), and none over 15 ps (20 to 27 ps stalled on osc's edges: 8 of
# 10 runs of band 0 alone at the range's low edge, tt). About half of FULL's Newton iterations a point (tt). The
# longest step shrinks at a corner faster than the plan (see survey): osc's edges are faster there.
SURVEY = Timing(2, True, 28, 15e-12, True, 0.5)


def survey(scale):
    """SURVEY at a corner whose rate is scale times the plan's: its longest step 15 ps over scale squared when scale
    is over 1 (ff_cold, 1.12: 15 ps stalled 8 of 65 points, 13.4 ps one of 7 of them, 12 ps none)."""
    return SURVEY._replace(longest=SURVEY.longest / max(1.0, scale) ** 2)

T_EDGE = 20e-12         # the steps of vctrl, the pins and the hold
# 1 nA/V from every node and 400 Newton steps before gmin stepping: without them the operating point of
# vco and bias failed at ss_cold on one seed, and at tt another passed through a singular matrix
OPTIONS = ".options method=trap rshunt=1e9 itl1=400"
# In the band runs and the bias's sweeps a pivot may also be as small as 1e-6 of its column's largest (ngspice's
# default 1e-3): at 1e-3 the first Newton step of the bias's operating point printed "singular matrix" on a device's
# internal node (n.xb.nrn4a#t, tt, from vctrl 0.1614 V) before gmin stepping found the point, and the run, read as
# failed, ran once more 1 mV higher and 1.3 times finer (tt's probe and band runs); at 1e-6 it printed none, and the
# sweep's values agree with the default's to 41 nV. (It still did on two seeds' sweeps: see bias_targets.)
BAND_OPTIONS = OPTIONS + " pivrel=1e-6"
# The ring's decks start at gmin stepping: the plain Newton steps from zero failed in every one of them (bench osc,
# every corner, main and 9533b23) and took about 0.8 s of each operating point's 1.8 s (ff_cold, seed 707, loaded)
RING_OPTIONS = BAND_OPTIONS + " noopiter"
# the pump's deck and the flags' sweep too: their plain Newton steps failed (pump at tt: 1169 -> 770 iterations, the
# range's edges within 2 uV)
PUMP_OPTIONS = OPTIONS + " noopiter"
# and the bias's sweeps: their plain Newton steps failed at the first point and once more on the way (tt, seed 101:
# 1843 -> 1041 iterations, vbn and vbp within 12 nV)
BIAS_OPTIONS = BAND_OPTIONS + " noopiter"
# a deck whose operating point is guessed starts with plain Newton steps, and gives up on them soon
GUESSED_OPTIONS = BAND_OPTIONS.replace("itl1=400", "itl1=50")
GUESS_LOW, GUESS_HIGH = 0.75, 1.3  # a point's range about a guessed rate (mismatch moves a seed's rate)
PLAN_LOW, PLAN_HIGH = 0.55, 1.8    # and about the plan's rate, with no guess (the corners span about 2:1)
PLANNED = (0.85, 1.2)   # about the plan's rate scaled to a measured band (the plan's Kvco/f and steps are tt's)
PROBED = (0.955, 1.055) # about a rate interpolated between probed bands: the other bands' points read 0.986..1.027 of it
                        # (vmid, every corner, bench osc at 923e4bb; tt's edges 0.990..1.025, at ad956a1)
BIAS_STEP = 5e-3        # V: read between its points, the hold's targets are within 5 uV of a 1 mV sweep's (tt)
FIRST = (0.75, 1.4)     # band 8 at vmid about the plan's rate: 0.87..1.16 of it over the corners (bench osc, 8357930)
# about the nominal rate, for a seed's points: band 0 at the range's low edge read 0.79..1.18 of it, band 15 at the
# high edge 0.87..1.04 (the seeds at tt, ss_cold and ss_hot, bench osc at 8357930)
SEED_SPREAD = {0: (GUESS_LOW, GUESS_HIGH), 15: (0.85, 1.15)}
# the band set's plan at tt, used only to size runs
F_BAND0, F_RATIO, KVCO_F, V_CLAMP = 2.2e9, 1.089, 1.3, 0.8


def bits(value, width=4):
    return [(value >> k) & 1 for k in range(width)]


def _estimate(bench, band, vctrl):
    """A rough rate for a ring, used only to size its run: the band set's plan at tt."""
    return F_BAND0 * F_RATIO ** band * math.exp(KVCO_F * (min(vctrl, V_CLAMP * bench.vdd) - bench.vdd / 2))


def band_curves(bench, bands, vctrls, seed=None, guess=None, wide=1.0, tag="", spread=(GUESS_LOW, GUESS_HIGH),
                timing=FULL):
    """f_hz and duty_pct of each band at each held vctrl: vco fed by bias as in the loop.

    One ngspice run, with one transient a band from its own operating point, its points in vctrl's order (see KICK).
    guess: optional dict (band, vctrl) -> f_hz from an earlier run; a point's run is sized for spread[0] to
    spread[1] times its guess (else from the plan, see point_curves). See measured for the points that run again.
    timing: how the points are read (see Timing).
    """
    return point_curves(bench, [(b, v) for b in bands for v in vctrls], seed, guess, wide, tag, spread, timing)


def point_curves(bench, points, seed=None, guess=None, wide=1.0, tag="", spread=(GUESS_LOW, GUESS_HIGH), timing=FULL):
    """band_curves at the given (band, vctrl) points. A point with no guess is sized for PLAN_LOW / wide to PLAN_HIGH
    times the plan's rate; when three or more have none, the middle one of them runs first so, and the plan scaled to
    the rate it gave sizes the others (PLANNED)."""
    guess = dict(guess or {})
    unknown = sorted(p for p in points if not math.isfinite(guess.get(p, math.nan)))
    found, planned = {}, {}
    if len(unknown) >= 3:
        first = unknown[len(unknown) // 2]
        found = measured(bench, {first: plan_range(bench, first, wide)}, seed, (tag + "_first").lstrip("_"), timing)
        scale = found[first][0] / _estimate(bench, *first)
        if math.isfinite(scale):
            planned = {p: scale * _estimate(bench, *p) for p in unknown if p != first}
        else:
            found = {}
    ranges = {}
    for p in points:
        if p in planned:
            ranges[p] = (PLANNED[0] * planned[p], PLANNED[1] * planned[p])
        elif p in guess and math.isfinite(guess[p]):
            ranges[p] = (spread[0] * guess[p], spread[1] * guess[p])
        elif p not in found:
            ranges[p] = plan_range(bench, p, wide)
    return {**measured(bench, ranges, seed, tag, timing), **found}


def plan_range(bench, point, wide=1.0):
    """The (lowest, highest) rate a point's run allows with no guess: about the plan's rate."""
    est = _estimate(bench, *point)
    return PLAN_LOW / wide * est, PLAN_HIGH * est


def measured(bench, ranges, seed=None, tag="", timing=FULL):
    """Each point's (f_hz, duty_pct) from one run sized by ranges: (band, vctrl) -> (lowest, highest) rate its run
    allows. A point whose rate falls outside its range runs once more, sized for the rate it gave; a point that gave
    under three whole periods runs once more sized for the rough rate its window showed, or three times wider; a
    point that still does gives nan."""
    if not ranges:
        return {}
    curves, rough = _shifted_run(bench, ranges, seed, tag, timing)
    again = {}
    for point, (f, _) in curves.items():
        low, high = ranges[point]
        if not math.isfinite(f):
            r = rough[point]
            again[point] = (0.9 * r, 1.1 * r) if math.isfinite(r) else (low / 3.0, 3.0 * high)
        elif not low <= f <= high:
            again[point] = (0.97 * f, 1.03 * f)
    if again:
        bench.say(f"{len(again)} point(s) outside the range their run was sized for, or under three periods: again, "
                  "sized for the rate they gave")
        curves.update(_shifted_run(bench, again, seed, (tag + "_again").lstrip("_"), timing)[0])
    return curves


# a band whose transient stopped early runs again alone, every vctrl of it this much higher, its step this much finer
RETRIES = ((0.0, 1.0), (1e-3, 1.3), (2e-3, 1.7), (3e-3, 2.2))


def _shifted_run(bench, ranges, seed, tag, timing=FULL):
    """_band_run (its curves and rough rates). A point whose transient stopped early (ngspice's "Timestep too small",
    seen on a rail flag's edge after a vctrl step and on osc's edges at coarse steps, or a singular matrix, seen rarely
    in the operating point of a mismatch sample) runs again alone with its vctrl 1 mV higher and a finer step, then 2
    and 3 mV and finer still; the points that ran through are kept."""
    curves, rough, todo = {}, {}, dict(ranges)
    for shift, fine in RETRIES:
        moved = {(b, v + shift): r for (b, v), r in todo.items()}
        found, coarse, stopped = _band_run(bench, moved, seed, (tag + (f"_up{shift * 1e3:.0f}mv" if shift else ""))
                                           .lstrip("_"), fine, timing)
        for b, v in todo:
            if (b, v + shift) not in stopped:
                curves[(b, v)], rough[(b, v)] = found[(b, v + shift)], coarse[(b, v + shift)]
        todo = {(b, v): r for (b, v), r in todo.items() if (b, v + shift) in stopped}
        if not todo:
            return curves, rough
        # (signoff reads ngspice's own words in a bench's output as a failure: name the run only)
        bands = ", ".join(map(str, sorted({b for b, _ in todo})))
        bench.say(f"{len(todo)} point(s) of band(s) {bands} stopped early (the logs are kept)"
                  + (f"; again with vctrl {shift * 1e3 + 1:.0f} mV higher and a finer step" if shift < RETRIES[-1][0]
                     else ""))
    raise BenchError(f"band(s) {bands} stopped early on every try ({RETRIES[-1][0] * 1e3:.0f} mV higher the last); "
                     "see the run's logs")


def stopped_bands(log, tables):
    """The bands of a failed band run that stopped early: tables maps each band to (its data file, its transient's
    stop). A band stopped when its data is missing or ends before its stop. The run's errors must all be stalls or
    singular matrices (and what follows them: an aborted transient, a vector missing after it). When no band's data
    is short, the run's only words were a singular matrix's warning in gmin steps that went on to converge (seen at
    ss_cold, seed 303): none stopped; with a stall's words every band counts as stopped."""
    for line in log.splitlines():
        if ERRORS.search(line) and not re.search(r"(?i)timestep too small|singular matrix|simulation\(s\) aborted|"
                                                  r"no such vector", line):
            return None
    short = set()
    for band, (path, stop) in tables.items():
        try:
            table = measure.load_table(path, 2)
        except (OSError, measure.MeasureError):
            short.add(band)
            continue
        if table[-1, 0] < stop * (1 - 1e-5):
            short.add(band)
    if short or not re.search(r"(?i)timestep too small|simulation\(s\) aborted", log):
        return short
    return set(tables)


_SWEEPS = {}   # (run folder, seed) -> (lowest, highest vctrl, the function): a sweep serves every later run inside it


def bias_targets(bench, vctrls, seed=None):
    """vbn and vbp of bias alone against vctrl, from a DC sweep in BIAS_STEP steps over vctrls: a function of vctrl.
    A sweep already run for the seed in this folder over all of vctrls serves again (read between its points, the
    targets agree within 5 uV of any other sweep's, see BIAS_STEP)."""
    key = (str(bench.dir), seed)
    if key in _SWEEPS and _SWEEPS[key][0] <= min(vctrls) and max(vctrls) <= _SWEEPS[key][1]:
        return _SWEEPS[key][2]
    lines = [".param vsup={vdd}", "vsup vdd 0 {vsup}", "vss vss 0 0", "iref iref vss 20u", "vc vctrl vss 0",
             "xb iref vctrl vmid pb nb vbp vbn vhi vlo vdd vss bias"]
    lines += [f"cw_{net} {net} vss {{cw}}" for net in ["iref", "vctrl", "vmid", "pb", "nb", "vbp", "vbn", "vhi", "vlo"]]
    name = "bias_dc" + ("" if seed is None else f"_seed{seed}")
    low, high = min(vctrls) - BIAS_STEP, max(vctrls) + 2 * BIAS_STEP
    # from the low end, else from the high end, else both again half a step wider: the first operating point printed
    # "singular matrix" now and then before gmin stepping found it (ss_cold seed 505, ss_hot seed 202, from the low
    # end; ff_cold seed 101 at doubled wire loads, from both ends), and the run counts as failed
    half = BIAS_STEP / 2
    tries = [(low, high, BIAS_STEP, "from_low"), (high, low, -BIAS_STEP, "from_high"),
             (low - half, high + half, BIAS_STEP, "from_low_wider"),
             (high + half, low - half, -BIAS_STEP, "from_high_wider")]
    for (start, stop, step, tag), following in zip(tries, tries[1:] + [None]):
        deck = lines + [BIAS_OPTIONS, ".control", "set noaskquit", f"dc vc {start:.5g} {stop:.5g} {step:.4g}",
                        f"wrdata {name}.dat v(vbn) v(vbp)", "quit", ".endc"]
        try:
            bench.run(name, "\n".join(deck), seed=seed)
            break
        except BenchError as error:
            if "singular matrix" not in str(error).lower() or following is None:
                raise
            (bench.dir / f"{name}.log").replace(bench.dir / f"{name}.{tag}.log")
            bench.say(f"{name} stopped early (its log: {name}.{tag}.log); again from {following[0]:.5g} V")
    table = measure.load_table(bench.dir / f"{name}.dat", 4)
    table = table[np.argsort(table[:, 0])]
    v = table[:, 0]
    if v.size < 3 or np.any(np.diff(v) <= 0):
        raise measure.MeasureError(f"{name}: the sweep of vctrl does not rise")

    def at(vctrl):
        if not v[0] <= vctrl <= v[-1] + 1e-9:
            raise measure.MeasureError(f"{name}: vctrl {vctrl:.4f} V outside the sweep")
        return float(np.interp(vctrl, v, table[:, 1])), float(np.interp(vctrl, v, table[:, 3]))
    _SWEEPS[key] = (min(vctrls), max(vctrls), at)
    return at


def behavioural(lines, waves):
    """ring_lines with the sources of the waves (one point's) as behavioural sources of time: they set no breakpoints
    (each corner of a PWL source's wave cut the next step tenfold and cost about three steps: a point of 155 time
    points took 208, tt)."""
    out = []
    for line in lines:
        name = line.split(" ", 1)[0]
        if name in waves and line.endswith("vss pwl(0 0 1 0)"):
            wave = ", ".join(f"{x:.6g}" for point in waves[name] for x in point)
            line = f"b{name} {line.split()[1]} vss v = pwl(time, {wave})"
        out.append(line)
    return out


def alter_pwl(waves):
    """ngspice control lines that set each source's PWL to its wave [(t, v), ...]."""
    return [f"alter @{src}[pwl] = [ " + " ".join(f"{x:.6g}" for point in wave for x in point) + " ]"
            for src, wave in waves.items()]


def ring_lines(bench, band=0):
    """vco fed by bias, the band bits as sources vbs0..vbs3, vctrl, the pins and the hold as sources vc, vpin, vhold,
    vtbn and vtbp (see KICK).

    The band bits are static in every run, so sources set them: kit drivers there (48 devices and about 500
    parasitic nodes) moved no point's f by more than 0.023 % nor its duty by 0.005 (tt, bands 0, 8, 11, 12 and 15
    at the range's edges and vmid), doubled the time of each operating point and stalled at ff_cold."""
    lines = [".param vsup={vdd}", "vsup vdd 0 {vsup}", "vss vss 0 0", "iref iref vss 20u"]
    for k, bit in enumerate(bits(band)):
        lines += [f"vbs{k} b{k} vss {bench.vdd * bit:.4g}", f"cw_b{k} b{k} vss {{cw}}"]
    lines += ["xb iref vctrl vmid pb nb vbp vbn vhi vlo vdd vss bias",
              "xv vbp vbn b0 b1 b2 b3 osc vdd vss vco",
              f"cl osc vss {LOAD}"]
    for net in ["iref", "vctrl", "vmid", "pb", "nb", "vbp", "vbn", "vhi", "vlo", "osc"]:
        lines.append(f"cw_{net} {net} vss {{cw}}")
    for src in ["vc vctrl", "vpin pin", "vhold hold", "vtbn tbn", "vtbp tbp", "vrs rs", "vri ri"]:
        lines.append(f"{src} vss pwl(0 0 1 0)")
    lines += [f"brs_int vss rsi i = 1e-6 * v(xv.ob, xv.bi) * v(ri)", f"crs_int rsi vss {1e-6 * RESTORE_SCALE:.4g}",
              "ers_buf rsb vss rsi vss 1", "trs rsb vss rsd vss z0=1meg td=1e-10 rel=1e6 abs=1e6",
              "rrs_end rsd vss 1meg",
              "brs vss xv.bi i = v(rs) * (v(rsi) - v(rsd))"]
    for node, dv in KICK:
        lines.append(f"bpin_{node} xv.{node} vss i = v(xv.{node}, vss) * v(pin) / {PIN_OHMS} - {bench.vdd / 2 + dv:.4f} "
                     f"* v(pin) / {PIN_OHMS}")
    lines += [f"bhold_n vbn vss i = v(vbn, tbn) * v(hold) / {HOLD_OHMS}",
              f"bhold_p vbp vss i = v(vbp, tbp) * v(hold) / {HOLD_OHMS}", RING_OPTIONS]
    return lines


def schedule(vctrls, ranges, targets, window=WINDOW_PERIODS, restore=RESTORE_PERIODS):
    """The sources' waveforms for points at vctrls (in order) and their windows: each point pinned for T_PIN after
    its step (the first from the operating point), held HOLD_PERIODS of its lowest rate more and let go over
    RELEASE_PERIODS of it, then measured over `window` periods of it; the pins and the hold close again at the
    window's end. The first point's window opens later, after the restore (vrs, its integrator vri; see
    RESTORE_PERIODS) of `restore` periods."""
    t = 0.0
    waves = {name: [] for name in ("vc", "vpin", "vhold", "vtbn", "vtbp", "vrs", "vri")}
    windows = []
    for k, (v, (f_lo, _)) in enumerate(zip(vctrls, ranges)):
        bn, bp = targets(v)
        if k:
            waves["vc"] += [(t, vctrls[k - 1]), (t + T_EDGE, v)]
            waves["vtbn"] += [(t, prev[0]), (t + T_EDGE, bn)]
            waves["vtbp"] += [(t, prev[1]), (t + T_EDGE, bp)]
            waves["vpin"] += [(t, 0), (t + T_EDGE, 1)]
            waves["vhold"] += [(t, 0), (t + T_EDGE, 1)]
            release = t + T_EDGE + T_PIN
        else:
            for name, value in (("vc", v), ("vtbn", bn), ("vtbp", bp), ("vpin", 1), ("vhold", 1), ("vrs", 0),
                                ("vri", 0)):
                waves[name].append((0.0, value))
            release = T_EDGE
        waves["vpin"] += [(release, 1), (release + T_EDGE, 0)]
        start = release + T_EDGE + HOLD_PERIODS / f_lo
        step = RELEASE_PERIODS / f_lo / (len(RELEASE) - 1)
        waves["vhold"] += [(start, 1)] + [(start + T_EDGE + j * step, g) for j, g in enumerate(RELEASE)]
        opened = start + T_EDGE + RELEASE_PERIODS / f_lo
        waves["vhold"].append((opened + T_EDGE, 0))
        if not k:
            # the restore runs on RESTORE_PERIODS past the hold's release (the ring's mean moves as the hold lets go)
            gain = restore_gain(period(ranges[0]))
            start = opened + T_EDGE + restore / f_lo
            waves["vrs"] += [(release, 0), (release + T_EDGE, gain), (start, gain)]
            waves["vrs"] += [(start + T_EDGE + j * step, gain * g / RELEASE[0]) for j, g in enumerate(RELEASE)]
            opened = start + T_EDGE + RELEASE_PERIODS / f_lo
            waves["vrs"].append((opened + T_EDGE, 0))
            waves["vri"] += [(release, 0), (release + T_EDGE, 1), (opened + T_EDGE, 1), (opened + 2 * T_EDGE, 0)]
        t = opened + T_EDGE + window / f_lo
        windows.append((opened + T_EDGE, t))
        prev = (bn, bp)
    for name in waves:
        waves[name].append((t + 1e-12, waves[name][-1][1]))
    return waves, windows, t


def period(rates):
    """The period a point's run expects: at the geometric middle of its (lowest, highest) rate."""
    return 1 / math.sqrt(rates[0] * rates[1])


def restore_gain(t_period):
    """vrs's level while the restore is on: RESTORE_C / period per volt of the one-period mean of ob - bi."""
    return RESTORE_C * RESTORE_SCALE / t_period ** 2


def _band_run(bench, ranges, seed, tag, fine=1.0, timing=FULL):
    """One ngspice run of band_curves: ranges maps each (band, vctrl) to the (lowest, highest) rate its run allows;
    one transient a band, its points in vctrl's order (timing.apart: one deck a point, its operating point guessed,
    see op_guess). Returns the points' (f_hz, duty_pct), a rough rate of each from whatever edges its window held (nan
    under two), which sizes a point that gave too few periods when it runs again, and the set of points whose
    transient stopped early (see stopped_bands; they are left out)."""
    name = "bands_" + ("nominal" if seed is None else f"seed{seed}") + (f"_{tag}" if tag else "")
    targets = bias_targets(bench, [v for _, v in ranges], seed)
    bands = sorted({b for b, _ in ranges})
    if timing.apart:
        runs = {(b, v): (f"{name}_b{b}_{round(v * 1e4)}", b, [v]) for b, v in sorted(ranges)}
        decks = {stem: [key] for key, (stem, _, _) in runs.items()}
    else:
        runs = {b: (f"{name}_b{b}", b, sorted(v for x, v in ranges if x == b)) for b in bands}
        decks = {name: bands}
    blocks, windows, tables, sources = {}, {}, {}, {}
    for key, (stem, band, vctrls) in runs.items():
        waves, found, stop = schedule(vctrls, [ranges[(band, v)] for v in vctrls], targets, timing.window(),
                                      timing.restore)
        windows.update({(band, v): w for v, w in zip(vctrls, found)})
        # (apart: steps a period at the middle of the point's range, so that points sized wider or narrower read
        # alike; else at the highest rate of the band's points)
        rate = 1 / period(ranges[key]) if timing.apart else max(ranges[(band, v)][1] for v in vctrls)
        tmax = min(1 / (timing.steps * rate), timing.longest) / fine
        blocks[key] = [f"alter vbs{i} dc = {bench.vdd * bit:.4g}" for i, bit in enumerate(bits(band))]
        if timing.apart:
            sources[key] = waves
        else:
            blocks[key] += alter_pwl(waves)
        blocks[key].append(f"alter @trs[td] = {period(ranges[(band, vctrls[0])]):.6g}")
        blocks[key] += [f"tran {tmax:.4g} {stop:.6g} 0 {tmax:.4g}", f"wrdata {stem}.dat v(osc)", "destroy all"]
        tables[key] = (bench.dir / f"{stem}.dat", stop)
        tables[key][0].unlink(missing_ok=True)
    stopped = set()
    for deck, keys in decks.items():
        lines = ring_lines(bench) if not timing.apart else behavioural(ring_lines(bench), sources[keys[0]])
        _, band, vctrls = runs[keys[0]]
        at = (str(bench.dir), seed, round(vctrls[0], 4))
        if timing.apart and fine == 1.0 and at in _OPS:
            lines[-1] = GUESSED_OPTIONS
            lines.append(nodeset_lines(op_guess(_OPS[at], band, bench.vdd)))
        lines += [".control", "set noaskquit"] + [x for key in keys for x in blocks[key]] + ["quit", ".endc"]
        try:
            bench.run(deck, "\n".join(lines), seed=seed)
        except BenchError:
            log = bench.dir / f"{deck}.log"
            found = stopped_bands(log.read_text() if log.exists() else "", {key: tables[key] for key in keys})
            if found is None:
                raise
            stopped |= found
        if timing.apart and keys[0] not in stopped:
            _OPS[at] = operating_point((bench.dir / f"{deck}.log").read_text())
    stopped = {(b, v) for (b, v) in ranges if (b, v) in stopped or b in stopped}
    curves, rough = {}, {}
    for key, (stem, band, vctrls) in runs.items():
        if (band, vctrls[0]) in stopped:
            continue
        table = measure.load_table(tables[key][0], 2)
        for v in vctrls:
            start, end = windows[(band, v)]
            keep = (table[:, 0] >= start) & (table[:, 0] <= end)
            curves[(band, v)] = ring_figures(table[keep, 0], table[keep, 1], bench.vdd / 2, timing)
            up = measure.crossings(table[keep, 0], table[keep, 1], bench.vdd / 2, "rise") if keep.sum() > 1 else []
            rough[(band, v)] = 1 / float(np.median(np.diff(up))) if len(up) > 2 else math.nan
    return curves, rough, stopped


# The operating point of a deck's first point, by (run folder, seed, vctrl): node -> V. Another band's point at the
# same vctrl and seed starts from it, its band's own nodes set by the bits (op_guess): plain Newton steps then find
# the point in about 20 iterations where gmin stepping took 600 (tt; from another vctrl or from nominal devices for
# a seed they failed, so only the same seed and vctrl serve).
_OPS = {}


def operating_point(log):
    """The node voltages ngspice printed as a transient's initial solution (its devices' inner nodes left out)."""
    if "Initial Transient Solution" not in log:
        return {}
    text = log.split("Initial Transient Solution", 1)[1].split("\n\n\n", 1)[0]
    nodes = {}
    for node, value in re.findall(r"(?m)^(\S+)\s+(-?\d\S*)\s*$", text):
        if "#" not in node:
            try:
                nodes[node] = float(value)
            except ValueError:
                pass
    return nodes


def op_guess(nodes, band, vdd):
    """nodes (another band's operating point) with the band's own nodes of vco set for this band: the bits and their
    inverses, the quarter's one-hot select and its NOR gates' inner nodes (in between), and each stage's band
    switches, at 0 V while on and at their off plates' level (vdd, less the leak's 1 to 2 mV) while off."""
    b = bits(band)
    quarter = band >> 2
    guess = dict(nodes)
    wanted = {}
    for k in range(4):
        wanted[f"b{k}"], wanted[f"xv.b{k}n"] = vdd * b[k], vdd * (1 - b[k])
    for q in range(4):
        wanted[f"xv.s{q}"] = vdd if q == quarter else 0.0
        wanted[f"xv.t{q}"] = vdd if q == quarter else 0.9 * vdd
        for stage in (1, 2, 3):
            wanted[f"xv.x{stage}.g{q}"] = 0.0 if q == quarter else vdd - 0.002
            for k in range(2):
                wanted[f"xv.x{stage}.u{q}{k}"] = 0.0 if q == quarter and not b[k] else vdd - 0.001
    guess.update({node: value for node, value in wanted.items() if node in nodes})
    return guess


def nodeset_lines(nodes, per_line=6):
    """A .nodeset card for the nodes, with continuation lines."""
    items = [f"v({node})={value:.6g}" for node, value in nodes.items()]
    return "\n".join((".nodeset " if k == 0 else "+ ") + " ".join(items[k:k + per_line])
                     for k in range(0, len(items), per_line))


def ring_figures(t, v, level, timing=FULL):
    """(f_hz, duty_pct) over the last timing.periods whole periods, from rising edges or (timing.either) from the last
    edge of either kind; nan if fewer. (The window opens on a running ring, its hold let go: no start-up edge to
    drop.)"""
    if len(t) < 2:
        return math.nan, math.nan
    up = measure.crossings(t, v, level, "rise")
    if not timing.either:
        if len(up) < timing.periods + 1:
            return math.nan, math.nan
        return measure.frequency(t, v, level, timing.periods), measure.duty_pct(t, v, level, timing.periods)
    edges = sorted([(x, 1) for x in up] + [(x, 0) for x in measure.crossings(t, v, level, "fall")])
    span = edges[len(edges) - 1 - 2 * timing.periods:] if len(edges) > 2 * timing.periods else []
    if not span or any(a[1] == b[1] for a, b in zip(span, span[1:])):
        return math.nan, math.nan
    length = span[-1][0] - span[0][0]
    high = sum(b[0] - a[0] for a, b in zip(span, span[1:]) if a[1])
    return timing.periods / length, 100 * high / length


def pump_currents(bench, code=ICP_MID):
    """The pump's up and dn currents (A, both positive) at held vctrl points, and vmid: one ngspice run."""
    grid = np.arange(0.075, bench.vdd - 0.074, GRID_STEP)
    lines = [".param vsup={vdd}", "vsup vdd 0 {vsup}", "vss vss 0 0", "iref iref vss 20u",
             "vcb vcb vss {vsup/2}",
             "xb iref vcb vmid pb nb vbp vbn vhi vlo vdd vss bias"]
    for net in ["iref", "vmid", "pb", "nb", "vbp", "vbn", "vhi", "vlo"]:
        lines.append(f"cw_{net} {net} vss {{cw}}")
    # pulse up then dn through kit drivers; the complements from an inverted source (from 0.6 and 1.8 ns with a 0.2 ns
    # tail, the edges moved by 2 uV at tt)
    t_up, width = 0.35e-9, 0.8e-9
    t_dn = t_up + width + 0.4e-9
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
    for src, net in [("su", "up"), ("sub", "upb"), ("sd", "dn"), ("sdb", "dnb")]:
        lines += [f"xd{net} {src} {net} vdd vss drive", f"cw_{net} {net} vss {{cw}}"]
    # hold and the code are static: sources set them (kit drivers there moved the range's edges by 4 uV, tt)
    for src, net in [("shold", "hold"), ("sicp0", "icp0"), ("sicp1", "icp1"), ("sicp2", "icp2")]:
        lines += [f"vx{net} {net} {src} 0", f"cw_{net} {net} vss {{cw}}"]
    for k, v in enumerate(grid):
        lines += [f"vc{k} vc{k} vss {v:.4g}",
                  f"xcp{k} up upb dn dnb hold vmid vc{k} pb nb icp0 icp1 icp2 vdd vss cp"]
    stop = t_dn + 0.95 * width + 20e-12
    lines += [PUMP_OPTIONS, ".control", "set noaskquit",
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
    """Mean power (W) drawn from vdd by vco and bias over whole periods of one band at one held vctrl (its operating
    point guessed from a band run's at that vctrl, when there is one)."""
    periods = 4             # whole periods: 8 read the same within 0.01 % (tt, ss_cold)
    waves, windows, _ = schedule([vctrl], [(f_hz, f_hz)], bias_targets(bench, [vctrl]))
    start = windows[0][0] + 1.0 / f_hz
    stop = start + periods / f_hz
    step = 1 / (STEPS_PER_CYCLE * f_hz)
    lines = behavioural(ring_lines(bench, band), waves)
    key = (str(bench.dir), None, round(vctrl, 4))
    if key in _OPS:
        lines[-1] = GUESSED_OPTIONS
        lines.append(nodeset_lines(op_guess(_OPS[key], band, bench.vdd)))
    lines += [".control", "set noaskquit", f"alter @trs[td] = {1 / f_hz:.6g}"]
    lines += [f"tran {step:.4g} {stop:.4g} 0 {step:.4g}", "wrdata power.dat i(vsup)", "quit", ".endc"]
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
    lines += [PUMP_OPTIONS, ".control", "set noaskquit", f"dc vc 0 {bench.vdd:.4g} 0.002", "wrdata flags.dat v(vhi) v(vlo)",
              "quit", ".endc"]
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
    """Every band at every vctrl, and band 15 also at vdd, nominal devices. Band 8 at vmid scales the plan; a probe
    of bands 0, 8 and 15, sized by the scaled plan, sizes the runs of the rest. All read as SURVEY at the corner's
    rate (returned with the curves), from one sweep of the bias."""
    vmid = round(bench.vdd / 2, 4)
    bias_targets(bench, [min(vctrls), bench.vdd])
    bench.say("band 8 at vmid, nominal devices, for the corner's rate")
    first = band_curves(bench, [8], [vmid], guess={(8, vmid): _estimate(bench, 8, vmid)}, spread=FIRST, tag="first",
                        timing=SURVEY)
    scale = first[(8, vmid)][0] / _estimate(bench, 8, vmid)
    if not math.isfinite(scale):
        raise measure.MeasureError("band 8 gave no frequency at vmid")
    timing = survey(scale)
    probe_bands = [0, 8, 15]
    bench.say("probe: bands 0, 8, 15 at every vctrl, and band 15 at vdd, nominal devices")
    points = [(b, v) for b in probe_bands for v in vctrls if (b, v) != (8, vmid)] + [(15, bench.vdd)]
    plan = {(b, v): scale * _estimate(bench, b, v) for b, v in points}
    curves = dict(first)
    curves.update(point_curves(bench, points, guess=plan, spread=PLANNED, tag="probe", timing=timing))
    rest = [b for b in BANDS if b not in probe_bands]
    bench.say("the other bands, nominal devices")
    curves.update(band_curves(bench, rest, vctrls, guess=interpolate_guess(curves, rest, vctrls), spread=PROBED,
                              timing=timing))
    return curves, timing


def main():
    bench = Bench("osc")
    try:
        bench.say("pump currents over vctrl (mid icp code), nominal devices")
        v_low, v_high = compliance(bench)
        v_mid = round(bench.vdd / 2, 4)
        v_low, v_high = round(v_low, 4), round(v_high, 4)
        bench.say(f"compliance range {v_low:.3f}..{v_high:.3f} V")
        nominal, timing = nominal_curves(bench, [v_low, v_mid, v_high])
        samples = [sample_figures(nominal, v_low, v_mid, v_high)]
        ranges = {(b, v): ((SEED_SPREAD[b][0] * nominal[(b, v)][0], SEED_SPREAD[b][1] * nominal[(b, v)][0])
                           if math.isfinite(nominal[(b, v)][0]) else plan_range(bench, (b, v)))
                  for b, v in [(0, v_low), (15, v_high)]}
        for seed in SEEDS:
            bench.say(f"seed {seed}: band 0 at the range's low edge, band 15 at its high edge")
            curves = measured(bench, ranges, seed, timing=timing)
            samples.append(sample_figures(curves, v_low, v_mid, v_high))
        bench.say("vhi and vlo trip points; power at the band nearest 6 GHz at vmid")
        v_hi_trip, v_lo_trip = flag_trips(bench)
        near = min(BANDS, key=lambda b: abs(nominal[(b, v_mid)][0] - 6e9))
        power = supply_power(bench, near, v_mid, nominal[(near, v_mid)][0])
    except (BenchError, measure.MeasureError) as error:
        bench.fail(str(error))
    bench.say("CPU seconds by run: " + ", ".join(f"{name} {sec:.1f}" for name, sec in bench.cpu.items()))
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


TUNING_POINTS = 4        # vctrl points from each edge of the compliance range to vmid, vmid counted once each side
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def tuning():
    """Every band's f against vctrl over the pump's compliance range, nominal devices, into tuning.csv."""
    bench = Bench("osc")
    try:
        bench.say("pump currents over vctrl (mid icp code), nominal devices")
        v_low, v_high = (round(v, 4) for v in compliance(bench))
        v_mid = round(bench.vdd / 2, 4)
        vctrls = sorted({round(float(v), 4) for v in np.concatenate([np.linspace(v_low, v_mid, TUNING_POINTS),
                                                                     np.linspace(v_mid, v_high, TUNING_POINTS)])})
        bench.say(f"every band at {len(vctrls)} points of {v_low:.3f}..{v_high:.3f} V")
        curves, _ = nominal_curves(bench, vctrls)
    except (BenchError, measure.MeasureError) as error:
        bench.fail(str(error))
    missing = [point for point in curves if not math.isfinite(curves[point][0])]
    if missing:
        bench.fail(f"no frequency at {len(missing)} point(s), the first band {missing[0][0]} at {missing[0][1]} V")
    lines = ["band,vctrl_v,f_ghz,duty_pct"]
    lines += [f"{b},{v:.4f},{curves[(b, v)][0] / 1e9:.5f},{curves[(b, v)][1]:.3f}" for b in BANDS for v in vctrls]
    (bench.dir / "tuning.csv").write_text("\n".join(lines) + "\n")
    (bench.dir / "run.txt").write_text(f"{measure.run_name()}\n")
    bench.say(f"wrote {bench.dir / 'tuning.csv'}")
    bench.report({"v_low": v_low, "v_high": v_high})


def read_tuning(path):
    """band -> (vctrl, f_ghz) arrays from a tuning.csv, each band's vctrl rising; a short or garbled file fails."""
    path = Path(path)
    if not path.exists():
        raise measure.MeasureError(f"{path}: no such table")
    rows = path.read_text().split("\n")
    if rows[0].strip() != "band,vctrl_v,f_ghz,duty_pct":
        raise measure.MeasureError(f"{path}: not a tuning table (its header: {rows[0][:40]!r})")
    bands = {}
    for number, row in enumerate(rows[1:], 2):
        if not row.strip():
            continue
        try:
            band, vctrl, f_ghz, _ = row.split(",")
            band, vctrl, f_ghz = int(band), float(vctrl), float(f_ghz)
        except ValueError:
            raise measure.MeasureError(f"{path}, line {number}: unparsed ({row[:40]!r})") from None
        if not (math.isfinite(f_ghz) and f_ghz > 0):
            raise measure.MeasureError(f"{path}, line {number}: no frequency")
        bands.setdefault(band, []).append((vctrl, f_ghz))
    if sorted(bands) != BANDS or len({len(points) for points in bands.values()}) != 1:
        raise measure.MeasureError(f"{path}: every band 0..15 with as many points each wanted")
    out = {}
    for band, points in bands.items():
        v, f = np.array(sorted(points)).T
        if v.size < 3 or np.any(np.diff(v) <= 0):
            raise measure.MeasureError(f"{path}: band {band}'s vctrl does not rise")
        out[band] = (v, f)
    return out


def plot(run, png):
    """The tuning curves: every band at tt, and the top and bottom bands at every corner, from make tuning's runs."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    tables = {corner: read_tuning(Path(run) / corner / "tuning.csv") for corner in CORNERS}
    names = sorted({(Path(run) / corner / "run.txt").read_text().strip() for corner in CORNERS})
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.8), sharey=True)
    for band, (v, f) in tables["tt"].items():
        left.plot(v, f, "-", lw=1, color=plt.cm.viridis(band / 15))
        left.annotate(str(band), (v[-1], f[-1]), fontsize=6, xytext=(2, 0), textcoords="offset points")
    left.set(title="every band, tt", xlabel="vctrl (V)", ylabel="osc (GHz)")
    for corner, table in tables.items():
        line, = right.plot(*table[15], "-", lw=1.2, label=corner)
        right.plot(*table[0], "--", lw=1.2, color=line.get_color())
    right.set(title="band 15 (solid) and band 0 (dashed)", xlabel="vctrl (V)")
    right.legend(fontsize=7)
    for axis in (left, right):
        axis.axhspan(3.0, 6.0, color="0.9", zorder=0)
        axis.grid(True, alpha=0.3)
    figure.suptitle(f"Ring tuning over the pump's compliance range, nominal devices (make tuning, {'; '.join(names)})",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(png, dpi=90)
    print(f"osc: wrote {png}")


if __name__ == "__main__":
    if sys.argv[1:2] == ["tuning"]:
        tuning()
    elif sys.argv[1:2] == ["plot"] and len(sys.argv) == 4:
        try:
            plot(sys.argv[2], sys.argv[3])
        except measure.MeasureError as error:
            sys.exit(f"osc plot: {error}")
    elif len(sys.argv) == 1:
        main()
    else:
        sys.exit("usage: osc.py [tuning | plot RUN PNG]")
