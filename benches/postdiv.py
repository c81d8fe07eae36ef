#!/usr/bin/env python3
"""Bench postdiv: tile-clock pulses across ratio changes, gate edges and reset releases."""
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from mismatch import SEEDS  # noqa: E402
from spice import Bench, BenchError  # noqa: E402

F_OSC = 6.0e9                # the fastest ring rate the tile gets
T1 = 1 / F_OSC
DUTIES = (0.45, 0.55)
RAMP = 10e-12                # 0..vdd ramp at the osc driver's input, as the ring buffer's edges (bench div)
PIN_EDGE = 10e-12            # sel, gate and rstb sources, each into a kit inverter
OSC_START = 0.05e-9          # osc's first rising edge at its source; the supply is on from time 0 (uic)
TSTEP = OSC_START - RAMP / 2  # ngspice breaks at .tran's step: on osc's first corner it costs no time points
# rstb rises in osc's low phase at both duties, after one osc cycle in reset, so c2 and c4 first rise on the next osc
# rising edge (ORIGIN): every clock's rising edges then lie on ORIGIN + k T1 (/1), + 2k T1 (/2), + 4k T1 (/4)
RELEASE = OSC_START + 0.7 * T1
ORIGIN = OSC_START + T1
DELAY = 1.25 * T1            # bound on a cause's delay to what it moves (sources, inverters, flops, mux): from osc's
                             # source to clk_tile at /4 139 ps at ss_hot, 169 ps with doubled wire loads
SEL = {1: (0, 0), 2: (1, 0), 4: (0, 1)}      # (sel0, sel1) for each ratio
SAVED = ["clk_tile", "osc"]
# trap at 5 ps, then 4 and 3 ps, then gear with a tight charge tolerance (1.8 times the points): longer steps stall on
# the osc driver's inner node. At ff_cold trap at 5 ps stalls as c2 or c4 toggles, so there the runs that visit /2 or
# /4 start at 3 ps; the reset runs at /1, which set the row, start at 5 ps. Newton's tolerances looser than the
# defaults: 4 to 6 % fewer iterations, pulses within 0.02 points
OPTIONS = "method=trap reltol=2e-3 vntol=1e-5 abstol=1e-11"
STEPS = [5e-12, 4e-12, 3e-12]
FIRST_STEP = {"ff_cold": 3e-12}
FALLBACK_OPTIONS = "method=gear chgtol=1e-16"
FALLBACK_STEP = 5e-12
# One tour of events dealt over the runs (nominal devices at 45 and 55 %, then each seed at DUTIES[index % 2]), as
# the CPU allows: each run starts from its own reset release at its first ratio and takes its events in sequence.
# ("walk", parity) walks the gate over every position of the ratio's period (WALK_POSITIONS of them), off and on
# edges alternately, the off edges on the positions of that parity; ("sel", ratio) changes the ratio.
WALK_POSITIONS = {1: 8, 2: 8, 4: 12}
RUNS = [
    (1, [("walk", 0), ("sel", 2), ("sel", 1)]),
    (1, [("walk", 1), ("sel", 4), ("sel", 1)]),
    (2, [("walk", 0)]),
    (2, [("sel", 4)]),
    (4, [("walk", 0)]),
    (4, [("sel", 2)]),
    (1, []),
    (1, []),
    (1, []),
    (1, []),
]


def next_edge(t, ratio):
    """The first rising edge of the ratio's clock (on the ORIGIN grid) at or after t."""
    period = ratio * T1
    return ORIGIN + math.ceil((t - ORIGIN) / period - 1e-9) * period


class Source:
    """A pin's level at the block, changing at given times; its source gives the inverse into a kit inverter."""

    def __init__(self, level):
        self.changes = [(0.0, level)]

    def set(self, t, level):
        if level != self.changes[-1][1]:
            if t < self.changes[-1][0] + 2 * PIN_EDGE:
                raise ValueError(f"pin edge at {t:.4g} s overlaps the one before")
            self.changes.append((t, level))

    def pwl(self, vdd):
        points = [(0.0, 1 - self.changes[0][1])]
        for t, level in self.changes[1:]:
            points += [(t, points[-1][1]), (t + PIN_EDGE, 1 - level)]
        return " ".join(f"{t:.6g} {v * vdd:.4g}" for t, v in points)


class Plan:
    """One run's schedule: pin changes at their sources, the segments with the ratio each pulse is judged against
    (the faster one in a change), the gate's openings and the windows where a ratio runs steady."""

    def __init__(self, name, duty, ratio, events):
        self.name, self.duty, self.ratio = name, duty, ratio
        sel0, sel1 = SEL[ratio]
        self.pins = {"sel0": Source(sel0), "sel1": Source(sel1), "gate": Source(1), "rstb": Source(0)}
        self.pins["rstb"].set(RELEASE, 1)
        self.segments, self.openings, self.steady, self.labels = [], [], [], []
        self.ratios = {ratio}
        # reset: the clock's first rising edge on ORIGIN passes its request, the first pulse one period later
        first = ORIGIN + ratio * T1
        self.steady.append((first, first + ratio * T1 + DELAY, ratio))
        self.mark(0.0, ratio, f"reset release at /{ratio}")
        self.t = first + ratio * T1 + DELAY
        for event in events:
            if event[0] == "walk":
                self.walk(*event[1:])
            elif event[0] == "sel":
                self.change(event[1])
            else:
                raise ValueError(f"unknown event {event}")
        self.mark(self.t, self.ratio, "end")
        self.tstop = self.t

    def mark(self, t, ratio, label):
        self.segments.append((t, ratio))
        self.labels.append(label)

    def change(self, ratio):
        """sel to a new ratio: the old branch stops at its clock's next falling edge, then the new one starts."""
        old = self.ratio
        if ratio == old or ratio not in SEL:
            raise ValueError(f"no change from /{old} to /{ratio}")
        t = self.t
        sel0, sel1 = SEL[ratio]
        self.pins["sel0"].set(t, sel0)
        self.pins["sel1"].set(t, sel1)
        self.mark(t, min(old, ratio), f"sel /{old} to /{ratio}")
        off = next_edge(t + DELAY, old) + old * T1 / 2
        start = next_edge(off + DELAY, ratio)
        # the new branch's first pulse: enabled half a period after this edge, high a period after it
        self.ratio, self.t = ratio, start + 1.5 * ratio * T1 + DELAY
        self.ratios.add(ratio)

    def walk(self, parity):
        """Gate edges off, on, off, ... over every position of the ratio's period (WALK_POSITIONS of them), each a
        period and one position after the last: from the first position after the cursor whose parity is given, so
        that the off edges fall on the positions of that parity."""
        r, period = self.ratio, self.ratio * T1
        positions = WALK_POSITIONS[r]
        step = period / positions
        grid = next_edge(self.t, r) - period
        first = math.ceil((self.t - grid) / step - 1e-9)
        first += (first - parity) % 2
        for k in range(positions):
            edge = grid + first * step + k * (period + step)
            self.pins["gate"].set(edge, k % 2)
            position = (first + k) % positions
            self.mark(edge, r, f"gate {'off' if k % 2 == 0 else 'on'} at /{r}, position {position} of {positions}")
            if k % 2:
                self.openings.append((edge - period - step, edge, r))
        # after the last opening: its capture, the enable and the first pulse
        self.t = next_edge(edge + DELAY, r) + 1.5 * period + DELAY

    def osc_pwl(self, vdd):
        points = [(0.0, 0.0)]
        n = math.ceil((self.tstop - OSC_START) / T1) + 1
        for k in range(n):
            start = OSC_START + k * T1
            fall = start + self.duty * T1
            points += [(start - RAMP / 2, 0.0), (start + RAMP / 2, 1.0), (fall - RAMP / 2, 1.0), (fall + RAMP / 2, 0.0)]
        return " ".join(f"{t:.6g} {level * vdd:.4g}" for t, level in points)

    def body(self, vdd, options=OPTIONS):
        lines = ["vsup vdd 0 {vdd}", "vss vss 0 0",
                 f"vosc oscin vss pwl({self.osc_pwl(vdd)})", "xdrv oscin osc vdd vss drive"]
        # each pin through a kit inverter
        for pin, source in self.pins.items():
            lines += [f"v{pin} {pin}in vss pwl({source.pwl(vdd)})", f"xi{pin} vss vdd {pin}in {pin} INVx1_ASAP7_75t_L"]
        lines += ["xpd osc sel0 sel1 gate rstb clk_tile vdd vss postdiv", "cl clk_tile vss 50f"]
        for net in ["oscin", "osc", "clk_tile"] + [p for pin in self.pins for p in (pin, pin + "in")]:
            lines.append(f"cw_{net} {net} vss {{cw}}")
        lines += [".save " + " ".join(f"v({n})" for n in SAVED), f".options {options}",
                  f".tran {TSTEP:.6g} {self.tstop:.6g} 0 MAXSTEP uic", ".control", "run", "set wr_singlescale",
                  f"wrdata {self.name}.dat " + " ".join(f"v({n})" for n in SAVED), ".endc"]
        return "\n".join(lines)

    def events(self):
        """(time, label) of each event, for the progress lines."""
        return [(t, label) for (t, _), label in zip(self.segments, self.labels)]


# ---------------------------------------------------------------------------------------------------------
# measurements

def pulses(t, v, level):
    """Every pulse between successive crossings of level: (start, end, high), in time order."""
    up, down = measure.crossings(t, v, level, "rise"), measure.crossings(t, v, level, "fall")
    edges = sorted([(x, 1) for x in up] + [(x, 0) for x in down])
    for (_, a), (_, b) in zip(edges, edges[1:]):
        if a == b:
            raise measure.MeasureError("two crossings of the same sense in a row")
    return [(s, e, rising == 1) for (s, rising), (e, _) in zip(edges, edges[1:])]


def gated_lows(pulse_list, openings):
    """The index of each gate pair's gated low: the longest low pulse that ends after the gate's closing and starts
    before half a period and DELAY after its opening (both at the gate's source). It must last a period of the
    ratio or more: the gate stopped the clock."""
    gated = set()
    for closed, opened, ratio in openings:
        late = opened + ratio * T1 / 2 + DELAY
        lows = [(e - s, k) for k, (s, e, high) in enumerate(pulse_list) if not high and e > closed and s < late]
        if not lows or max(lows)[0] < ratio * T1:
            longest = f"{max(lows)[0] * 1e12:.0f} ps" if lows else "none"
            raise measure.MeasureError(f"the gate did not stop clk_tile between {closed:.4g} and {opened:.4g} s "
                                       f"(its longest low: {longest})")
        gated.add(max(lows)[1])
    return gated


def reference_period(start, end, segments, stop):
    """The faster period of the segments that a pulse from start to end overlaps."""
    ratios = [r for k, (s, r) in enumerate(segments)
              if s < end and (segments[k + 1][0] if k + 1 < len(segments) else stop) > start]
    if not ratios:
        raise measure.MeasureError(f"a pulse at {start:.4g} s lies in no segment of the plan")
    return min(ratios) * T1


def shortest_pulse(pulse_list, segments, openings, stop):
    """(share in % of the faster period, start, high, index of its segment) of the shortest counted pulse."""
    if not pulse_list:
        raise measure.MeasureError("clk_tile has no whole pulse")
    gated = gated_lows(pulse_list, openings)
    worst = None
    for k, (s, e, high) in enumerate(pulse_list):
        if k in gated:
            continue
        share = 100 * (e - s) / reference_period(s, e, segments, stop)
        if worst is None or share < worst[0]:
            segment = max(j for j, (start, _) in enumerate(segments) if start <= s)
            worst = (share, s, high, segment)
    return worst


def ratio_errors(rises, windows):
    """Tile periods, in osc periods, that are not the ratio in each steady window; each window must hold one."""
    rises = np.asarray(rises, float)
    wrong = []
    for start, end, ratio in windows:
        inside = rises[(rises >= start) & (rises <= end)]
        if inside.size < 2:
            raise measure.MeasureError(f"no whole tile period in the /{ratio} window {start:.4g}..{end:.4g} s")
        for period in np.diff(inside) / T1:
            if abs(period - ratio) > 0.25:
                wrong.append((float(period), ratio))
    return wrong


def judge(plan, table, vdd):
    """The run's figures: its shortest pulse, the event it starts in and osc's duty at the block; a wrong ratio
    fails the run."""
    t, clk, osc = table[:, 0], table[:, 1], table[:, 2]
    if t[-1] < 0.999 * plan.tstop:
        raise measure.MeasureError(f"{plan.name}: the run stopped at {t[-1]:.4g} s of {plan.tstop:.4g} s")
    pulse_list = pulses(t, clk, vdd / 2)
    share, start, high, segment = shortest_pulse(pulse_list, plan.segments, plan.openings, plan.tstop)
    wrong = ratio_errors(measure.crossings(t, clk, vdd / 2, "rise"), plan.steady)
    if wrong:
        raise measure.MeasureError(f"{plan.name}: tile periods of {', '.join(f'{p:.2f}' for p, _ in wrong)} osc "
                                   f"periods where /{wrong[0][1]} runs steady")
    return {"min_pulse_pct": share, "at": start, "high": high, "event": plan.labels[segment],
            "pulses": len(pulse_list), "osc_duty_pct": measure.duty_pct(t, osc, vdd / 2)}


# ---------------------------------------------------------------------------------------------------------

def device_sets():
    """(seed, duty) of each run: nominal devices at both duties, then each seed at one duty, alternately."""
    return [(None, DUTIES[0]), (None, DUTIES[1])] + [(seed, DUTIES[k % 2]) for k, seed in enumerate(SEEDS)]


def plans():
    sets = device_sets()
    if len(RUNS) != len(sets):
        raise ValueError(f"{len(RUNS)} runs planned for {len(sets)} device sets")
    out = []
    for (seed, duty), (ratio, events) in zip(sets, RUNS):
        name = f"nominal_{duty * 100:.0f}" if seed is None else f"seed{seed}"
        out.append((seed, Plan(name, duty, ratio, events)))
    return out


def steps(plan, corner):
    """The plan's maximum steps in turn: from FIRST_STEP at its corner for a run that visits /2 or /4."""
    if corner in FIRST_STEP and plan.ratios != {1}:
        return [step for step in STEPS if step <= FIRST_STEP[corner]]
    return STEPS


def stalled_points(folder, name):
    """Time points that the run's stalled attempts took, from their logs."""
    logs = sorted(folder.glob(f"{name}.stall*.log"))
    return sum(int(m[1]) for log in logs for m in re.finditer(r"No\. of Data Rows\s*:\s*(\d+)", log.read_text()))


def simulate(bench, plan, seed):
    """Run one plan at each of its steps in turn while it stalls, then with FALLBACK_OPTIONS, and return its table."""
    ladder = steps(plan, bench.corner)
    for old in bench.dir.glob(f"{plan.name}.stall*.log"):
        old.unlink()
    try:
        bench.run(plan.name, plan.body(bench.vdd), steps=ladder, seed=seed)
    except BenchError as error:
        if "timestep too small" not in str(error).lower():
            raise
        (bench.dir / f"{plan.name}.log").rename(bench.dir / f"{plan.name}.stall.log")
        bench.say(f"{plan.name} stalled with {OPTIONS} at {ladder[-1] * 1e12:g} ps; again with {FALLBACK_OPTIONS} at "
                  f"{FALLBACK_STEP * 1e12:g} ps")
        bench.run(plan.name, plan.body(bench.vdd, FALLBACK_OPTIONS), steps=[FALLBACK_STEP], seed=seed)
    return measure.load_table(bench.dir / f"{plan.name}.dat", len(SAVED) + 1)


def main():
    bench = Bench("postdiv")
    try:
        figures, points, stalled = [], 0, 0
        for seed, plan in plans():
            who = "nominal devices" if seed is None else f"seed {seed}"
            events = sorted({label.split(",")[0] for _, label in plan.events() if label != "end"})
            bench.say(f"{who}, osc at {F_OSC / 1e9:g} GHz and {plan.duty * 100:.0f} % duty, "
                      f"{plan.tstop * 1e9:.2f} ns: {'; '.join(events)}")
            table = simulate(bench, plan, seed)
            lost = stalled_points(bench.dir, plan.name)
            result = judge(plan, table, bench.vdd)
            bench.say(f"{who}: shortest pulse {result['min_pulse_pct']:.2f} % of the faster period, "
                      f"{'high' if result['high'] else 'low'}, at {result['at'] * 1e9:.3f} ns ({result['event']}); "
                      f"{result['pulses']} pulses, osc {result['osc_duty_pct']:.1f} % duty at the block; "
                      f"cpu {bench.cpu[plan.name]:.1f} s over {len(table)} time points"
                      + (f" and {lost} in stalled attempts" if lost else ""))
            points += len(table)
            stalled += lost
            figures.append(result["min_pulse_pct"])
        # time points do not depend on the machine's load, CPU seconds do: both, to compare runs on two machines
        bench.say(f"{points} time points in the runs and {stalled} in stalled attempts, {bench.cpu_s():.0f} s of CPU in all")
    except (BenchError, measure.MeasureError, ValueError) as error:
        bench.fail(str(error))
    bench.report({"min_pulse_pct": measure.worst(figures, larger_is_worse=False)})


if __name__ == "__main__":
    main()
