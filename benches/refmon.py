"""Reference monitor benches: cases, sweep and timer."""
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import mismatch  # noqa: E402

DECK = Path(__file__).resolve().parent / "refmon_cases.sp"
T = 4e-9                # reference period
T0 = 1e-9               # first reference rising edge
EDGE = 20e-12           # source edge into each driver
COUNT = ["b1", "b2", "b3", "b4"]   # fbdead's 4-bit Johnson count of unchanged samples, inside refmon
COLUMNS = ["ref", "fb", "rst_n", "clr", "hold_l", "gate_l", "refwin", "lor", "fbdead", "rstb_a", "hold", "gate"] + COUNT
OFFSETS_PS = [-20 + 0.5 * k for k in range(81)]     # the sweep, held 10 periods each (review F6)
SWEEP_HOLD = 10
# the rates run: fb in lock, at 125 MHz, near 2 x and 4 x ref and at 4.47 x (fb edges a reference period), each for
# its reference periods. fbdead trips at the 7th step of its count of unchanged samples; the run reads that count
# before every reference edge, and a rate whose count reaches its read's COUNT_TRIP steps counts as a trip. A sample
# taken as fb's count moves costs at most one sample, so the count reaches 2 at most at 125 MHz (one unchanged sample
# every second edge), at the run's start (one sample after rst_n's release before fb's first edge) and at a rate's
# first read (the rate before it), 1 elsewhere; a count that has stopped reaches 2 by a rate's 3rd read and 3 by its
# 4th. So the rates at 1 x and faster take 3 periods, a trip from 2 steps after their first read, and 125 MHz 4 with a
# trip at 3; 9 periods a rate, to wait for fbdead itself, took 2.2 times the points
RATES = [1, 0.5, 2.02, 4.04, 4.47]
STRETCH = [3, 4, 3, 3, 3]
COUNT_TRIP = [[3, 2, 2], [3, 3, 3, 3], [3, 2, 2], [3, 2, 2], [3, 2, 2]]
COUNT_STATES = {"0000": 0, "1000": 1, "1100": 2, "1110": 3, "1111": 4, "0111": 5, "0011": 6, "0001": 7}
COUNT_READ = 0.25e-9    # the count is read this long before a reference edge at the source, ref low and settled
RELEASE = 6.5e-9        # rst_n's release in the cases runs: between the reference's 2nd and 3rd edges (released at
                        # 0.5 ns, before any edge, rstb_a rose at once: its synchroniser needs edges in reset)
TIMER_RELEASE = 0.5e-9  # rst_n's release in the timer run, before the reference's first edge
TIMER_LAST = 0          # the timer run's last reference edge: the first after rst_n's release
STOP_PERIODS = 39       # the lor run's reference stop, stopped low: 154 ns from its last falling edge
# maximum steps, each tried in turn while ngspice stalls. The rates and fbdead runs at 400 ps: no stall at any corner
# with refwin and fbdead's count static (while they were TSPC, the rates run stalled at ff_hot at 200 ps, where 100 ps
# let trtol 7 through the slow drifts of their nodes), 8 % fewer points in the rates run and a fifth in the fbdead
# run; the lor and timer runs wait for lor at trtol 1, where 200 ps halves the points of the wait (at 400 ps the
# timer stalled at lor's flip at ss_cold and ff_cold)
STEPS = {"rates": [400e-12, 100e-12, 50e-12, 10e-12], "fbdead": [400e-12, 100e-12, 50e-12, 10e-12],
         "lor": [200e-12, 100e-12, 10e-12],
         "timer": [200e-12, 100e-12, 10e-12], "sweep": [200e-12, 50e-12, 10e-12]}
LOR_END = 0.9           # after the last tolerance change, a run ends once lor is above this share of vdd
# ngspice's step tolerance (trtol). 1 through the power-on and wherever a slow timer ends in the lor latch's flip or
# the reference returns to a full timer (at 3 ngspice stalled at the flip at tt, at 2 at ff_hot); 7 (ngspice's
# default) elsewhere, which halves the time points of the edges.
START, TIGHT, LOOSE = 1, 1, 7
# ngspice's charge tolerance (chgtol): 1e-17 through the power-on and wherever trtol is TIGHT, 5e-17 elsewhere, which
# takes about a quarter fewer time points at the edges (at 1e-16, ff_cold stalled in vdd's ramp, tt where lor or
# fbdead flipped and where the reference came back, ss_cold and ss_hot where hold switched)
CHARGE_START, CHARGE = 1e-17, 5e-17
# vdd's 0.2 ns ramp from 0 V and the settling of the TSPC nodes: at 0.3 ns, stalls at 0.4..0.8 ns; at 0.45 ns, with
# the timer's rst_n release at 0.5 ns at LOOSE, it ran through at every corner with 14 % fewer Newton iterations than
# at 1 ns, lor's time within 1e-5 period
POWER_ON = 0.45e-9
LOR_POWER_ON = 1e-9     # the lor run's: its time points as before, where it stalls at ss_hot and ff_hot alone


def tref(k):
    """Time of the reference's k-th rising edge at its source."""
    return T0 + k * T


class Source:
    """A PWL source into a driver: a level that changes at given times, with EDGE-long ramps."""

    def __init__(self, level=0):
        self.points, self.level = [(0.0, level)], level

    def set(self, t, level):
        if level != self.level:
            if t < self.points[-1][0] + EDGE:
                raise ValueError(f"source edge at {t:.4g} s overlaps the one before")
            self.points += [(t, self.level), (t + EDGE, level)]
            self.level = level

    def pulse(self, t, width):
        self.set(t, 1)
        self.set(t + width, 0)

    def pwl(self, name, vdd):
        text = " ".join(f"{t:.7g} {v * vdd:.4g}" for t, v in self.points)
        return f"V{name} {name} 0 pwl({text})\n"


# ----- measurements

def rising(t, v, vdd):
    return measure.crossings(t, v, vdd / 2, "rise")


def falling(t, v, vdd):
    return measure.crossings(t, v, vdd / 2, "fall")


def edges_after(ref_edges, t_last, t_trip):
    """Reference rising edges after t_last up to t_trip: the empty edges a flag waited for."""
    ref_edges = np.asarray(ref_edges, float)
    if not t_last < t_trip:
        raise measure.MeasureError(f"trip at {t_trip:.4g} s is not after the last edge at {t_last:.4g} s")
    return int(np.count_nonzero((ref_edges > t_last) & (ref_edges < t_trip)))


def periods_since(t_last, t_trip, period=T):
    """Reference periods from the last reference edge to a trip."""
    if not t_last < t_trip:
        raise measure.MeasureError(f"trip at {t_trip:.4g} s is not after the last edge at {t_last:.4g} s")
    return (t_trip - t_last) / period


def first_after(times, t, before=math.inf):
    """The first of times after t and before `before`, or None."""
    times = np.asarray(times, float)
    inside = times[(times > t) & (times < before)]
    return float(inside[0]) if inside.size else None


def last_before(times, t):
    times = np.asarray(times, float)
    inside = times[times < t]
    if not inside.size:
        raise measure.MeasureError(f"no edge before {t:.4g} s")
    return float(inside[-1])


def high_in(t, v, vdd, start, end):
    """1 when v is above vdd/2 anywhere in [start, end]."""
    inside = (t >= start) & (t <= end)
    if not np.any(inside):
        raise measure.MeasureError(f"no waveform points in {start:.4g}..{end:.4g} s")
    return int(np.max(v[inside]) > vdd / 2)


def low_in(t, v, vdd, start, end):
    inside = (t >= start) & (t <= end)
    if not np.any(inside):
        raise measure.MeasureError(f"no waveform points in {start:.4g}..{end:.4g} s")
    return int(np.min(v[inside]) < vdd / 2)


def level_at(t, v, vdd, when):
    if not t[0] <= when <= t[-1]:
        raise measure.MeasureError(f"{when:.4g} s is outside the run")
    return int(np.interp(when, t, v) > vdd / 2)


def refwin_errors(t, refwin, ref, vdd):
    """Whole refwin periods that are not 64 reference periods, high 32, with each edge on a ref falling edge."""
    up, down, ref_down = rising(t, refwin, vdd), falling(t, refwin, vdd), falling(t, ref, vdd)
    if len(up) < 2:
        raise measure.MeasureError(f"{len(up)} refwin rising edges, 2 needed")
    errors = 0
    for start, end in zip(up[:-1], up[1:]):
        inside = down[(down > start) & (down < end)]
        errors += abs((end - start) / T - 64) > 0.25
        errors += len(inside) != 1 or abs((inside[0] - start) / T - 32) > 0.25
    for edge in np.concatenate([up, down]):
        launch = ref_down[ref_down < edge]
        errors += not (launch.size and edge - launch[-1] < 0.5e-9)
    return int(errors)


def pin_offsets(ref_edges, fb_edges, start, end):
    """t_fb - t_ref at the monitor's pins for the reference edges in [start, end)."""
    chosen = ref_edges[(ref_edges >= start) & (ref_edges < end)]
    return measure.phase_errors(chosen, fb_edges, T / 4)


STOP = [0.0]


# ----- stimulus

def base_sources(release=RELEASE):
    """rst_n released at `release`; clr low; hold_l high, gate_l low."""
    src = {name: Source() for name in ["sref", "sfb", "srst_n", "sclr", "shold_l", "sgate_l"]}
    src["srst_n"].set(release, 1)
    src["shold_l"] = Source(1)
    return src


def ref_run(src, first, last):
    for k in range(first, last + 1):
        src["sref"].pulse(tref(k), T / 2)


def fb_at(src, times, width=None):
    for t in times:
        src["sfb"].pulse(t, width or T / 2)


def rates_stimulus():
    """fb at each of RATES for its STRETCH periods from edge 2, each from the state the one before left; the logic's
    four hold_l, gate_l combinations read at edges 5, 7, 9, 11. Returns the sources and the named moments."""
    src, at = base_sources(), {}
    starts = [2 + sum(STRETCH[:j]) for j in range(len(RATES) + 1)]
    a = starts[-1]
    ref_run(src, 0, a)
    fb_at(src, [tref(k) for k in range(starts[0], starts[1])])
    src["shold_l"].set(tref(6) + 1e-9, 0)
    src["sgate_l"].set(tref(8) + 1e-9, 1)
    src["shold_l"].set(tref(10) + 1e-9, 1)
    src["shold_l"].set(tref(12) + 1e-9, 0)
    at["combos"] = [(tref(k) + 3e-9, h, g) for k, h, g in [(5, 1, 0), (7, 0, 0), (9, 0, 1), (11, 1, 1)]]
    # fb at 125 MHz (N = 24 at 3 GHz), its edges 3 ps before every second reference edge, its last high phase ended
    # a period before the next rate
    fb_at(src, [tref(k) - 3e-12 for k in range(starts[1], starts[2] - 1, 2)], T)
    # fb near 2 x ref, near 4 x ref and at the ring's clamp over 12 (4.47 x), each from 7 ps after a reference edge
    for j in range(2, len(RATES)):
        ratio = RATES[j]
        fb_at(src, [tref(starts[j]) + 7e-12 + i * T / ratio for i in range(int(STRETCH[j] * ratio))], T / ratio / 2)
    at["quiet"] = [(tref(3), tref(a))]
    # fbdead's count read before each edge after each of the rate's samples
    at["count_reads"] = [[tref(start + m) - COUNT_READ for m in range(1, n + 1)] for start, n in zip(starts, STRETCH)]
    at["ref_runs"] = (tref(3), tref(a))
    at["tight"] = []
    STOP[0] = tref(a) + 0.2e-9
    return src, at


def fbdead_stimulus():
    """Two stops of fb with the reference running, the first followed by fb's return and a clr; the run ends as fb
    would return after the second. Returns the sources and the named moments."""
    src, at = base_sources(), {}
    # stop A: fb's edges 30 ps after the reference's from edge 2, the last after edge A (ref's driver carries the
    # heavier load: about 20 ps at the pins); back at A + 10, half a period after the latest legal trip; clr at
    # A + 11.75, after the count has cleared on fb's return (ref's falling edge at A + 11.5)
    A = 5
    fb_at(src, [tref(k) + 30e-12 for k in range(2, A + 1)])
    fb_at(src, [tref(k) for k in range(A + 10, A + 13)])
    src["sclr"].pulse(tref(A + 11) + 3e-9, T / 2)
    # stop B: fb's last edge 1 ps before edge B; the run ends at B + 10, half a period after the latest legal trip
    # (fb's return and a clr after it would repeat stop A's, at the cost of 5 periods)
    B = A + 13
    fb_at(src, [tref(B) - 1e-12])
    ref_run(src, 0, B + 9)
    at["stops"] = [(tref(A) + 30e-12, tref(A + 10)), (tref(B) - 1e-12, tref(B + 10))]
    at["fd_held"] = (tref(A + 11), tref(A + 11) + 3e-9)
    at["fd_clear"] = [(tref(A + 12) + 1.5e-9, tref(A + 13))]
    at["fd_gate"] = tref(A + 11) + 1e-9
    at["ref_runs"] = (tref(3), tref(B + 10))
    # trtol TIGHT around the reference's falling edges after the 8th and 9th empty edges, where fbdead's latch flips
    at["tight"] = [(tref(last + 8) + T / 2 - 1e-9, tref(last + 9) + T / 2 + 1e-9) for last in (A, B)]
    STOP[0] = tref(B + 10)
    return src, at


def lor_stimulus(stop=STOP_PERIODS):
    """The reference stopped low for `stop` periods with fb stopped too, then stuck high. Returns the sources and the
    named moments."""
    src, at = base_sources(), {}
    # the reference runs to edge L, stopped low until edge R, then stuck high from R + 7; clr at L + 8.5 while absent
    # and at R + 3.5. fb's last edge 30 ps after edge L - 5, so that fbdead's count has taken 4 of its 7 steps when
    # the reference stops; fb back in lock at R
    L = 7
    R = L + stop
    ref_run(src, 0, L)
    ref_run(src, R, R + 6)
    src["sref"].set(tref(R + 7), 1)
    fb_at(src, [tref(k) + 30e-12 for k in range(1, L - 4)])
    fb_at(src, [tref(k) for k in range(R, R + 8)])
    src["sclr"].pulse(tref(L + 8) + 2e-9, T / 2)
    src["sclr"].pulse(tref(R + 3) + 2e-9, T / 2)
    at["ref_low"] = tref(L)
    at["lor_gate"] = tref(L + 8) + 1e-9
    at["rearm"] = (tref(L + 8) + 2e-9, tref(R) - 1e-9)
    at["lor_held"] = (tref(R - 1), tref(R + 3) + 2e-9)
    at["lor_clear"] = (tref(R + 4), tref(R + 7))
    at["ref_high"] = tref(R + 7)
    at["ref_runs"] = (tref(3), tref(L) + 2e-9)
    at["fd_stop"] = tref(L)
    # trtol TIGHT from 1 ns after the reference's last falling edge until it has come back and emptied its timer,
    # and from 1 ns after its last rising edge to the end
    at["tight"] = [(tref(L) + T / 2 + 1e-9, tref(R + 1) + T / 2), (tref(R + 7) + 1e-9, tref(R + 17))]
    at["power_on"] = LOR_POWER_ON
    STOP[0] = tref(R + 17)
    return src, at


CASES = {"rates": rates_stimulus, "fbdead": fbdead_stimulus, "lor": lor_stimulus}


def sweep_stimulus():
    """fb locked to ref at each offset of OFFSETS_PS in turn, SWEEP_HOLD periods each."""
    src = base_sources()
    src["shold_l"].set(tref(2), 0)
    src["sgate_l"].set(tref(2), 1)
    first = 4
    last = first + len(OFFSETS_PS) * SWEEP_HOLD
    ref_run(src, 0, last + 1)
    fb_at(src, [tref(k) for k in range(2, first)])
    for j, offset in enumerate(OFFSETS_PS):
        fb_at(src, [tref(first + j * SWEEP_HOLD + m) + offset * 1e-12 for m in range(SWEEP_HOLD)])
    fb_at(src, [tref(last), tref(last + 1)])
    STOP[0] = tref(last + 1) + 3e-9
    # trtol START through the power-on (at LOOSE from time 0, ngspice stalled in vdd's ramp at ss_cold and ff_cold),
    # LOOSE after it: nothing trips here, so no TIGHT window
    return src, {"window": (tref(first), tref(last)), "tight": []}


def timer_stimulus(last=TIMER_LAST, release=TIMER_RELEASE):
    """rst_n released at `release`; the reference runs to its edge `last`, the first after the release, and stops
    low; fb stays locked to it. rst_n holds both timers empty until its release and the reference's high phase
    empties Cta again (Ron Cta about 0.4 ns, five time constants), so lor's time from the last edge is the same after
    one edge as after many: more edges before the stop would only cost time points."""
    src = base_sources(release)
    ref_run(src, 0, last)
    fb_at(src, [tref(k) for k in range(0, last + 1)])
    STOP[0] = tref(last) + 10.5 * T
    # trtol TIGHT from 1 ns after the reference's last falling edge to the end
    return src, {"last": tref(last), "tight": [(tref(last) + T / 2 + 1e-9, STOP[0])]}


def tolerances(windows, stop, power_on=POWER_ON):
    """(time, trtol, chgtol) from power-on: START and CHARGE_START until power_on, TIGHT and CHARGE_START in each
    (start, end) window, LOOSE and CHARGE between."""
    steps, t_last = [(0.0, START, CHARGE_START), (power_on, LOOSE, CHARGE)], power_on
    for start, end in windows:
        if not t_last < start < end:
            raise ValueError(f"tight window {start:.4g}..{end:.4g} s is not after {t_last:.4g} s")
        steps += [(start, TIGHT, CHARGE_START)] + ([(end, LOOSE, CHARGE)] if end < stop else [])
        t_last = end
    return steps


def control(steps, lor_end=None):
    """ngspice control lines that run the transient with steps[0]'s trtol and chgtol and change them at each later
    time.
    A run that ends before a change (a stall) quits, so that ngspice does not start it again on resume. With
    lor_end (volts) and a change, the run ends once lor rises above it after the last change."""
    if not steps or steps[0][0] != 0.0:
        raise ValueError("the tolerance steps must start at time 0")
    lines, verb = [], "run"
    for k, (t, trtol, chgtol) in enumerate(steps[1:]):
        if not steps[k][0] < t:
            raise ValueError(f"tolerance change at {t:.4g} s is not after the one at {steps[k][0]:.4g} s")
        lines += [f"stop when time > {t:.6g}", verb, f"if time[length(time) - 1] < {t:.6g}", "quit 1", "end",
                  "delete all", f"option trtol={trtol} chgtol={chgtol:g}"]
        verb = "resume"
    if lor_end is not None and len(steps) > 1:
        lines.append(f"stop when v(lor) > {lor_end:.4g}")
    return "\n".join(lines + [verb])


def deck(src, vdd, steps, lor_end=False):
    body = DECK.read_text().split("\n", 1)[1]
    run = control(steps, LOR_END * vdd if lor_end else None)
    return (body.replace("TSTOP", f"{STOP[0]:.6g}").replace("TRTOL", str(steps[0][1]))
            .replace("CHGTOL", f"{steps[0][2]:g}").replace("RUN", run),
            "".join(s.pwl(name, vdd) for name, s in src.items()))


STALL_AT = re.compile(r"(?i)timestep too small; time = ([-+0-9.e]+)")
RETRIES = 4             # paced reruns after stalls, before a last run at TIGHT throughout
PACE = 10e-12           # the longest step in a paced window
PACE_BEFORE, PACE_AFTER = 1e-9, 0.5e-9      # a paced window around a stall


def with_window(windows, t, stop, before, after, floor):
    """The windows with one more around t (from `before` ahead of it, not before floor, to `after` past it, not past
    stop), overlaps merged."""
    merged = []
    for start, end in sorted(list(windows) + [(max(t - before, floor), min(t + after, stop))]):
        if merged and start <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(merged[-1][1], end))
        else:
            merged.append((start, end))
    return merged


def pace_source(windows, step=PACE):
    """A PWL source with corners `step` apart in each window. ngspice takes a time point at each corner (a breakpoint),
    so no step there is longer than `step`; its node drives nothing."""
    points = [0.0]
    for start, end in windows:
        if not points[-1] < start < end:
            raise ValueError(f"paced window {start:.4g}..{end:.4g} s is not after {points[-1]:.4g} s")
        n = max(1, math.ceil((end - start) / step - 1e-9))
        points += [start + k * (end - start) / n for k in range(n + 1)]
    return "Vpace pace 0 pwl(" + " ".join(f"{t:.9g} 0" for t in points) + ")\n" if windows else ""


def simulate(bench, mode, src, windows, seed=None, lor_end=False, power_on=POWER_ON):
    """Run one deck with the tolerances of `tolerances` over the windows, at STEPS' first maximum step. This is the bench's one retry path (each run asks Bench.run for one maximum step, so Bench.run never retries
    on its own): a run that stalls runs again with steps of at most PACE around each stall so far, up to RETRIES
    times or until it stalls inside a paced window; then at TIGHT and CHARGE_START throughout, at each of STEPS'
    maximum steps in turn.
    Each stalled run's log is kept. lor_end: a scheduled run ends once lor has risen after the last tolerance change
    (see control)."""
    from spice import BenchError
    name = mode if seed is None else f"{mode}_seed{seed}"
    log, paced, stalls, tight_steps = bench.dir / f"{name}.log", [], 0, iter(STEPS[mode])
    steps, maxstep, end_on_lor, label = tolerances(windows, STOP[0], power_on), STEPS[mode][0], lor_end, "scheduled"
    while True:
        try:
            return run_deck(bench, name, src, steps, [maxstep], seed, end_on_lor, paced)
        except BenchError:
            stalled = STALL_AT.search(log.read_text()) if log.exists() else None
            if not stalled:
                raise
        kept = f"{name}.stall{stalls}_{label}.log"
        log.replace(bench.dir / kept)
        stalls, t = stalls + 1, float(stalled[1])
        if label == "scheduled" and stalls <= RETRIES and not any(a <= t <= b for a, b in paced):
            paced = with_window(paced, t, STOP[0], PACE_BEFORE, PACE_AFTER, PACE)
            bench.say(f"{name} stalled at {t * 1e9:.4g} ns (its log: {kept}); again with steps of at most "
                      f"{PACE * 1e12:.3g} ps around it")
            continue
        steps, end_on_lor, paced, maxstep = [(0.0, TIGHT, CHARGE_START)], False, [], next(tight_steps, None)
        if maxstep is None:
            raise BenchError(f"ngspice {name}: stalled at trtol {TIGHT} at every maximum step (the last stall at "
                             f"{t * 1e9:.4g} ns, see {kept})")
        label = f"tight{maxstep * 1e12:.3g}ps"
        bench.say(f"{name} stalled at {t * 1e9:.4g} ns (its log: {kept}); again at trtol {TIGHT} throughout, "
                  f"maximum step {maxstep * 1e12:.3g} ps")


def run_deck(bench, name, src, steps, maxsteps, seed, lor_end=False, paced=()):
    body, stimulus = deck(src, bench.vdd, steps, lor_end)
    (bench.dir / "stimulus.spice").write_text(stimulus + pace_source(paced))
    bench.run(name, body, steps=maxsteps, seed=seed)
    table = bench.dir / f"{name}.txt"
    (bench.dir / "waves.txt").replace(table)
    return table


# ----- figures

def release_ok(t, w, vdd):
    """1 when rstb_a rises on the second reference edge after rst_n's release."""
    ref_up = rising(t, w["ref"], vdd)
    rst_up = first_after(rising(t, w["rst_n"], vdd), 0)
    ra_up = first_after(rising(t, w["rstb_a"], vdd), 0)
    return int(rst_up is not None and ra_up is not None and
               edges_after(ref_up, rst_up, ra_up) == 2 and ra_up - last_before(ref_up, ra_up) < 0.3e-9)


def gate_errors(t, w, vdd, moments):
    """Readings of hold and gate at (time, hold, gate) moments that differ from the levels given."""
    return sum((level_at(t, w["hold"], vdd, when) != h) + (level_at(t, w["gate"], vdd, when) != g)
               for when, h, g in moments)


def count_steps(t, w, vdd, when):
    """The step of fbdead's count of unchanged samples at `when`, 0..7 (fbdead rises at 7)."""
    state = "".join(str(level_at(t, w[bit], vdd, when)) for bit in COUNT)
    if state not in COUNT_STATES:
        raise measure.MeasureError(f"fbdead's count in state {state} at {when:.4g} s, not a Johnson state")
    return COUNT_STATES[state]


def rates_figures(t, w, vdd, at):
    """fbdead stays low at each fb rate and its count stays under each read's COUNT_TRIP; lor stays low; the four
    hold_l, gate_l combinations."""
    steps = [[count_steps(t, w, vdd, when) for when in reads] for reads in at["count_reads"]]
    if [len(s) for s in steps] != [len(trip) for trip in COUNT_TRIP]:
        raise measure.MeasureError(f"{[len(s) for s in steps]} count reads by rate, {STRETCH} wanted")
    return {"rstb_a_release_ok": release_ok(t, w, vdd),
            "fbdead_false_trips": sum(high_in(t, w["fbdead"], vdd, a, b) for a, b in at["quiet"]) +
            sum(any(n >= trip for n, trip in zip(s, trips)) for s, trips in zip(steps, COUNT_TRIP)),
            "fbdead_count_max_steps": max(max(s) for s in steps),
            "lor_false_trips": high_in(t, w["lor"], vdd, *at["ref_runs"]),
            "hold_gate_errors": gate_errors(t, w, vdd, at["combos"])}


def fbdead_figures(t, w, vdd, at):
    """fbdead after the empty reference edges of each stop; held until clr; clear after it; hold and gate forced."""
    ref_up, fb_up = rising(t, w["ref"], vdd), rising(t, w["fb"], vdd)
    counts = []
    for last, back in at["stops"]:
        fb_last = last_before(fb_up, last + 0.2e-9)
        trip = first_after(rising(t, w["fbdead"], vdd), fb_last, back)
        counts.append(math.nan if trip is None else edges_after(ref_up, fb_last, trip))
    return {"rstb_a_release_ok": release_ok(t, w, vdd),
            "fbdead_trip_periods": measure.worst(counts, larger_is_worse=False),
            "fbdead_trip_late_periods": measure.worst(counts),
            "fbdead_held": int(not low_in(t, w["fbdead"], vdd, *at["fd_held"])),
            "fbdead_clear_ok": int(not any(high_in(t, w["fbdead"], vdd, a, b) for a, b in at["fd_clear"])),
            "lor_false_trips": high_in(t, w["lor"], vdd, *at["ref_runs"]),
            "hold_gate_errors": gate_errors(t, w, vdd, [(at["fd_gate"], 1, 0)])}


def lor_figures(t, w, vdd, at):
    """lor after the reference stops low and high; re-raised by a clr while absent; held until clr; clear after it.
    fbdead stays low from the stop to the end of the run."""
    ref_up, lor_up = rising(t, w["ref"], vdd), rising(t, w["lor"], vdd)
    f = {"rstb_a_release_ok": release_ok(t, w, vdd), "lor_false_trips": high_in(t, w["lor"], vdd, *at["ref_runs"])}
    trip = first_after(lor_up, at["ref_low"], at["ref_low"] + 12 * T)
    f["lor_trip_periods"] = math.nan if trip is None else periods_since(last_before(ref_up, at["ref_low"] + 1e-9), trip)
    high_last = last_before(ref_up, at["ref_high"] + 1e-9)
    trip = first_after(lor_up, high_last)
    f["lor_trip_high_periods"] = math.nan if trip is None else periods_since(high_last, trip)
    clr_on, before_back = at["rearm"]
    f["lor_reraise_ok"] = int(low_in(t, w["lor"], vdd, clr_on, clr_on + T / 2) and
                              not low_in(t, w["lor"], vdd, before_back - T, before_back))
    f["lor_held"] = int(not low_in(t, w["lor"], vdd, *at["lor_held"]))
    f["lor_clear_ok"] = int(not high_in(t, w["lor"], vdd, *at["lor_clear"]))
    f["fbdead_stop_trips"] = high_in(t, w["fbdead"], vdd, at["fd_stop"], t[-1])
    f["hold_gate_errors"] = gate_errors(t, w, vdd, [(at["lor_gate"], 1, 0)])
    return f


def cases_figures(parts):
    """The rows' figures from the three runs' figures: flags must hold in every run, counts add up."""
    if sorted(parts) != sorted(CASES):
        raise measure.MeasureError(f"figures of the runs {sorted(parts)}, {sorted(CASES)} wanted")
    every = list(parts.values())
    return {"rstb_a_release_ok": min(f["rstb_a_release_ok"] for f in every),
            "fbdead_false_trips": parts["rates"]["fbdead_false_trips"],
            "fbdead_count_max_steps": parts["rates"]["fbdead_count_max_steps"],
            "fbdead_trip_periods": parts["fbdead"]["fbdead_trip_periods"],
            "fbdead_trip_late_periods": parts["fbdead"]["fbdead_trip_late_periods"],
            "fbdead_held": parts["fbdead"]["fbdead_held"],
            "fbdead_clear_ok": parts["fbdead"]["fbdead_clear_ok"],
            "fbdead_stop_trips": parts["lor"]["fbdead_stop_trips"],
            "lor_false_trips": sum(f["lor_false_trips"] for f in every),
            "lor_trip_periods": parts["lor"]["lor_trip_periods"],
            "lor_trip_high_periods": parts["lor"]["lor_trip_high_periods"],
            "lor_reraise_ok": parts["lor"]["lor_reraise_ok"],
            "lor_held": parts["lor"]["lor_held"],
            "lor_clear_ok": parts["lor"]["lor_clear_ok"],
            "hold_gate_errors": sum(f["hold_gate_errors"] for f in every)}


FIGURES = {"rates": rates_figures, "fbdead": fbdead_figures, "lor": lor_figures}


def sweep_figures(t, w, vdd, at):
    start, end = at["window"]
    ref_up, fb_up = rising(t, w["ref"], vdd), rising(t, w["fb"], vdd)
    offsets = pin_offsets(ref_up, fb_up, start - 1e-9, end - 1e-9)
    if np.any(np.isnan(offsets)) or len(offsets) != len(OFFSETS_PS) * SWEEP_HOLD:
        raise measure.MeasureError(f"{len(offsets)} fb edges paired in the sweep, {len(OFFSETS_PS) * SWEEP_HOLD} wanted")
    return {"fbdead_phase_trips": high_in(t, w["fbdead"], vdd, start, end),
            "lor_sweep_trips": high_in(t, w["lor"], vdd, start, end),
            "fb_offset_min_ps": float(np.min(offsets)) * 1e12,
            "fb_offset_max_ps": float(np.max(offsets)) * 1e12,
            "refwin_errors": refwin_errors(t[t > start], w["refwin"][t > start], w["ref"][t > start], vdd)}


def timer_figure(t, w, vdd, last):
    """Reference periods from the last reference edge to lor; nan when lor rose between rst_n's release and that edge,
    or never."""
    ref_up = rising(t, w["ref"], vdd)
    t_last = last_before(ref_up, last + 1e-9)
    release = first_after(rising(t, w["rst_n"], vdd), 0, t_last)
    if release is None:
        raise measure.MeasureError(f"rst_n is not released before the last reference edge at {t_last:.4g} s")
    if high_in(t, w["lor"], vdd, release, t_last):
        return math.nan
    trip = first_after(rising(t, w["lor"], vdd), t_last)
    return math.nan if trip is None else periods_since(t_last, trip)


def main():
    from spice import Bench, BenchError
    mode = sys.argv[1] if len(sys.argv) == 2 else ""
    if mode not in ("cases", "sweep", "timer"):
        sys.exit("usage: refmon.py cases|sweep|timer")
    bench = Bench(f"refmon_{mode}" if mode != "timer" else "refmon")
    try:
        if mode == "timer":
            figures = []
            for seed in mismatch.SEEDS:
                bench.say(f"seed {seed}")
                src, at = timer_stimulus()
                table = simulate(bench, mode, src, at["tight"], seed, lor_end=True)
                t, w = load_named(table, bench.vdd, lor_end=True)
                figures.append(timer_figure(t, w, bench.vdd, at["last"]))
                bench.say(f"seed {seed}: lor after {figures[-1]:.4g} periods")
            report = {"lor_trip_periods": measure.worst(figures),
                      "lor_trip_min_periods": measure.worst(figures, larger_is_worse=False)}
        elif mode == "cases":
            # three runs, each from power-on, so that a stall reruns one of them
            parts = {}
            for part, stimulus in CASES.items():
                src, at = stimulus()
                bench.say(f"{part}: {STOP[0] * 1e9:.0f} ns from power-on")
                lor_end = part == "lor"
                table = simulate(bench, part, src, at["tight"], lor_end=lor_end, power_on=at.get("power_on", POWER_ON))
                t, w = load_named(table, bench.vdd, lor_end=lor_end)
                parts[part] = FIGURES[part](t, w, bench.vdd, at)
                bench.say(f"{part}: cpu_s {bench.cpu.get(part, 0.0):.1f}")
            report = cases_figures(parts)
        else:
            src, at = sweep_stimulus()
            bench.say(f"{mode}: {STOP[0] * 1e9:.0f} ns from power-on")
            t, w = load_named(simulate(bench, mode, src, at["tight"]), bench.vdd)
            report = sweep_figures(t, w, bench.vdd, at)
    except (BenchError, measure.MeasureError, ValueError) as error:
        bench.fail(str(error))
    bench.report(report)


def load_named(table, vdd, lor_end=False):
    """The table's columns by name. It must reach STOP, or with lor_end, end with lor above LOR_END of vdd."""
    data = measure.load_table(table, len(COLUMNS) + 1)
    t, w = data[:, 0], {name: data[:, k + 1] for k, name in enumerate(COLUMNS)}
    if t[-1] < 0.999 * STOP[0] and not (lor_end and w["lor"][-1] > LOR_END * vdd):
        raise measure.MeasureError(f"{table.name}: the run stopped at {t[-1]:.4g} s of {STOP[0]:.4g} s")
    return t, w


if __name__ == "__main__":
    main()
