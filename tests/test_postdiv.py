"""Tests of bench postdiv's plan and pulse measurement on waveforms of known answer."""
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import postdiv  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 0.7
T1 = postdiv.T1
START = 0.3e-9          # the case's first rising edge
RUNT = START + 5 * T1   # its runt: a 25 ps high pulse


def case(name="postdiv_runt.dat"):
    return measure.load_table(CASES / name, 3)


def square(t, highs, edge=20e-12):
    """A 0..VDD waveform high over each (start, end) of highs, with linear edges centred there."""
    v = np.zeros_like(t)
    for start, end in highs:
        v = np.maximum(v, np.clip((t - start) / edge + 0.5, 0, 1) * np.clip((end - t) / edge + 0.5, 0, 1))
    return VDD * v


def steady_plan(ratio=1, tstop=3e-9, openings=(), segments=None, steady=None):
    segments = segments or [(0.0, ratio)]
    return SimpleNamespace(name="case", tstop=tstop, segments=segments, labels=[f"label {k}" for k in range(len(segments))],
                           openings=list(openings), steady=steady or [(START + T1, START + 3.5 * ratio * T1, ratio)])


# ----- pulses

def test_runt_is_the_shortest_pulse():
    table = case()
    result = postdiv.judge(steady_plan(), table, VDD)
    assert result["min_pulse_pct"] == pytest.approx(100 * 25e-12 / T1, abs=0.5)
    assert result["high"] and result["at"] == pytest.approx(RUNT + 10e-12, abs=2e-12)
    assert result["osc_duty_pct"] == pytest.approx(45, abs=0.5)


def test_clean_pulses_give_the_duty():
    t = case()[:, 0]
    highs = [(START + k * T1, START + (k + 0.45) * T1) for k in range(16)]
    pulses = postdiv.pulses(t, square(t, highs), VDD / 2)
    assert [round(1e12 * (e - s)) for s, e, high in pulses if high] == [75] * 16
    assert [round(1e12 * (e - s)) for s, e, high in pulses if not high] == [92] * 15
    share, _, high, _ = postdiv.shortest_pulse(pulses, [(0.0, 1)], [], 3e-9)
    assert share == pytest.approx(45, abs=0.1) and high


def test_swapped_polarity_swaps_high_and_low():
    table = case()
    inverted = table.copy()
    inverted[:, 1] = VDD - table[:, 1]
    pulses = postdiv.pulses(table[:, 0], inverted[:, 1], VDD / 2)
    share, start, high, _ = postdiv.shortest_pulse(pulses, [(0.0, 1)], [], 3e-9)
    assert share == pytest.approx(100 * 25e-12 / T1, abs=0.5) and not high
    assert start == pytest.approx(RUNT + 10e-12, abs=2e-12)


def test_worst_in_both_orders():
    t = case()[:, 0]
    regular = [(START + k * T1, START + (k + 0.45) * T1) for k in range(16)]
    first, last = list(regular), list(regular)
    first[0] = (START, START + 20e-12)
    last[-1] = (START + 15 * T1, START + 15 * T1 + 20e-12)
    for highs, where in ((first, START), (last, START + 15 * T1)):
        share, start, _, _ = postdiv.shortest_pulse(postdiv.pulses(t, square(t, highs), VDD / 2), [(0.0, 1)], [], 3e-9)
        assert share == pytest.approx(100 * 20e-12 / T1, abs=0.5) and start == pytest.approx(where, abs=2e-12)
    assert measure.worst([44.0, 12.0, 47.0], larger_is_worse=False) == 12.0
    assert measure.worst([12.0, 47.0, 44.0], larger_is_worse=False) == 12.0


def test_faster_period_of_a_change():
    # a /4 pulse (two osc periods high) judged at /4 is 50 %; in a change from /4 to /1, against T1, 200 %
    t = np.arange(0, 3e-9, 1e-12)
    pulses = postdiv.pulses(t, square(t, [(0.5e-9, 0.5e-9 + 2 * T1), (0.5e-9 + 4 * T1, 0.5e-9 + 6 * T1)]), VDD / 2)
    high = next(p for p in pulses if p[2])
    assert 100 * (high[1] - high[0]) / postdiv.reference_period(*high[:2], [(0.0, 4)], 3e-9) == pytest.approx(50, abs=0.2)
    change = [(0.0, 4), (0.6e-9, 1), (1.5e-9, 4)]
    assert postdiv.reference_period(*high[:2], change, 3e-9) == pytest.approx(T1)
    # a /2 pulse where /4 runs is caught: a quarter of the period
    runt = postdiv.pulses(t, square(t, [(0.5e-9, 0.5e-9 + T1), (0.5e-9 + 4 * T1, 0.5e-9 + 6 * T1)]), VDD / 2)
    share, _, _, _ = postdiv.shortest_pulse(runt, [(0.0, 4)], [], 3e-9)
    assert share == pytest.approx(25, abs=0.2)


def test_gated_low_is_left_out():
    # /1 at 45 %: the gate closes at 1.0 ns and opens 1.1875 periods later; two periods are skipped
    t = np.arange(0, 3e-9, 1e-12)
    ups = [START + k * T1 for k in range(14) if k not in (5, 6)]
    pulses = postdiv.pulses(t, square(t, [(u, u + 0.45 * T1) for u in ups]), VDD / 2)
    closed = START + 4.2 * T1
    pair = [(closed, closed + 1.125 * T1, 1)]
    gated = postdiv.gated_lows(pulses, pair)
    assert len(gated) == 1
    s, e, high = pulses[gated.pop()]
    assert not high and e - s == pytest.approx(2.55 * T1, abs=1e-12)
    share, _, _, _ = postdiv.shortest_pulse(pulses, [(0.0, 1)], pair, 3e-9)
    assert share == pytest.approx(45, abs=0.2)


def test_gate_that_does_not_stop_the_clock_fails():
    t = np.arange(0, 3e-9, 1e-12)
    pulses = postdiv.pulses(t, square(t, [(START + k * T1, START + (k + 0.45) * T1) for k in range(14)]), VDD / 2)
    with pytest.raises(measure.MeasureError, match="did not stop"):
        postdiv.gated_lows(pulses, [(START + 4.2 * T1, START + 5.3 * T1, 1)])


# ----- ratio

def test_ratio_in_a_steady_window():
    rises = START + 2 * T1 * np.arange(10)
    assert postdiv.ratio_errors(rises, [(START, START + 6 * T1, 2)]) == []
    assert postdiv.ratio_errors(rises, [(START, START + 6 * T1, 4)]) == [(pytest.approx(2), 4)] * 3
    halved = START + T1 * np.arange(10)
    assert [round(p) for p, _ in postdiv.ratio_errors(halved, [(START, START + 6 * T1, 2)])] == [1] * 6


def test_window_without_a_period_fails():
    with pytest.raises(measure.MeasureError, match="no whole tile period"):
        postdiv.ratio_errors(START + 4 * T1 * np.arange(3), [(START + 0.5 * T1, START + 3 * T1, 4)])


def test_reset_windows_hold_a_period_up_to_the_bound():
    # a tile clock on the plan's grid, late by any delay up to DELAY, gives each reset window one whole period
    # (the slowest path, /4 at ss_hot with doubled wire loads, is 169 ps from osc's source); later, none
    assert postdiv.DELAY > 169e-12
    for _, plan in postdiv.plans():
        for start, end, ratio in plan.steady:
            grid = postdiv.ORIGIN + ratio * T1 * np.arange(1, 8)
            for delay in (20e-12, 169e-12, postdiv.DELAY - 1e-12):
                assert postdiv.ratio_errors(grid + delay, [(start, end, ratio)]) == []
            with pytest.raises(measure.MeasureError, match="no whole tile period"):
                postdiv.ratio_errors(grid + postdiv.DELAY + 1e-12, [(start, end, ratio)])


def test_wrong_ratio_fails_the_run():
    table = case()
    with pytest.raises(measure.MeasureError, match="runs steady"):
        postdiv.judge(steady_plan(ratio=2, steady=[(START + T1, START + 4 * T1, 2)]), table, VDD)


# ----- inputs

def test_garbled_missing_and_short_inputs_fail():
    with pytest.raises(measure.MeasureError):
        case("postdiv_garbled.dat")
    with pytest.raises(measure.MeasureError):
        case("postdiv_missing.dat")
    with pytest.raises(measure.MeasureError, match="stopped"):
        postdiv.judge(steady_plan(tstop=4e-9), case(), VDD)
    # a tile clock that never moves gives no pulse
    t = np.arange(0, 1e-9, 1e-12)
    flat = postdiv.pulses(t, np.zeros_like(t), VDD / 2)
    with pytest.raises(measure.MeasureError, match="no whole pulse"):
        postdiv.shortest_pulse(flat, [(0.0, 1)], [], 1e-9)
    # times out of order
    table = case()
    with pytest.raises(measure.MeasureError):
        postdiv.pulses(table[::-1, 0].copy(), table[:, 1], VDD / 2)


# ----- the plan

def test_plan_covers_every_event():
    plans = postdiv.plans()
    assert [seed for seed, _ in plans] == [None, None] + postdiv.SEEDS
    assert [p.duty for _, p in plans] == [0.45, 0.55] + [0.45, 0.55] * 4
    labels = [label for _, p in plans for _, label in p.events()]
    changes = {label for label in labels if label.startswith("sel")}
    assert changes == {f"sel /{a} to /{b}" for a in (1, 2, 4) for b in (1, 2, 4) if a != b}
    assert {label for label in labels if label.startswith("reset")} == {f"reset release at /{r}" for r in (1, 2, 4)}
    for r, n in postdiv.WALK_POSITIONS.items():
        walked = [label for label in labels if label.startswith("gate") and f"at /{r}," in label]
        seen = {(label.split()[1], int(label.split("position ")[1].split()[0])) for label in walked}
        assert {p for _, p in seen} == set(range(n)), r
    # at /1 the two nominal runs give each position both edges
    assert len({label for label in labels if "at /1," in label}) == 2 * postdiv.WALK_POSITIONS[1]


def test_gate_edges_are_a_period_and_a_position_apart():
    for _, plan in postdiv.plans():
        edges = [t for t, _ in plan.pins["gate"].changes[1:]]
        for (closed, opened, r) in plan.openings:
            assert opened - closed == pytest.approx(r * T1 * (1 + 1 / postdiv.WALK_POSITIONS[r]))
        assert all(b - a > T1 for a, b in zip(edges, edges[1:]))
        assert plan.pins["gate"].changes[-1][1] == 1


def test_release_lies_in_the_low_phase_at_both_duties():
    phase = (postdiv.RELEASE - postdiv.OSC_START) / T1
    assert max(postdiv.DUTIES) < phase < 1 and postdiv.ORIGIN - postdiv.OSC_START == pytest.approx(T1)


def test_pin_sources_are_inverted_for_their_kit_inverters():
    source = postdiv.Source(1)
    source.set(1e-9, 0)
    assert source.pwl(VDD) == "0 0 1e-09 0 1.01e-09 0.7"
    with pytest.raises(ValueError):
        source.set(1.01e-9, 1)


# ----- the solver ladder

class LadderBench:
    """A bench at a corner whose ngspice stalls in the first `stalls` calls, or fails with another error."""

    def __init__(self, folder, corner, stalls, error="Timestep too small"):
        self.dir, self.corner, self.vdd, self.stalls, self.error = folder, corner, VDD, stalls, error
        self.calls, self.said = [], []

    def run(self, name, body, steps=None, seed=None):
        self.calls.append((body.split(".options ")[1].split("\n")[0], steps))
        (self.dir / f"{name}.log").write_text("No. of Data Rows : 40\n")
        if len(self.calls) <= self.stalls:
            raise postdiv.BenchError(f"ngspice {name}: {self.error}; see {name}.log")
        np.savetxt(self.dir / f"{name}.dat", np.ones((3, len(postdiv.SAVED) + 1)))

    def say(self, text):
        self.said.append(text)


def test_ff_cold_starts_runs_past_1_at_the_short_step():
    plans = dict((p.name, p) for _, p in postdiv.plans())
    for name, plan in plans.items():
        assert postdiv.steps(plan, "tt") == postdiv.STEPS
        if plan.ratios == {1}:
            assert postdiv.steps(plan, "ff_cold") == postdiv.STEPS
        else:
            assert postdiv.steps(plan, "ff_cold") == [postdiv.FIRST_STEP["ff_cold"]]
    # the reset runs at /1, which set the row, and the runs that visit /2 or /4
    assert {name for name, plan in plans.items() if plan.ratios == {1}} == {"seed505", "seed606", "seed707", "seed808"}
    assert postdiv.STEPS == sorted(postdiv.STEPS, reverse=True)


def test_a_stall_on_every_step_falls_back_to_gear(tmp_path):
    plan = dict((p.name, p) for _, p in postdiv.plans())["seed303"]
    bench = LadderBench(tmp_path, "ff_cold", stalls=1)
    assert postdiv.simulate(bench, plan, 303).shape == (3, len(postdiv.SAVED) + 1)
    assert bench.calls == [(postdiv.OPTIONS, [3e-12]), (postdiv.FALLBACK_OPTIONS, [postdiv.FALLBACK_STEP])]
    assert (tmp_path / "seed303.stall.log").exists() and postdiv.stalled_points(tmp_path, "seed303") == 40
    # without a stall: one call, the whole ladder of steps at tt, and no stalled points left from before
    bench = LadderBench(tmp_path, "tt", stalls=0)
    postdiv.simulate(bench, plan, 303)
    assert bench.calls == [(postdiv.OPTIONS, postdiv.STEPS)] and postdiv.stalled_points(tmp_path, "seed303") == 0
    # a stall with the fallback too, or any other error, fails the run
    with pytest.raises(postdiv.BenchError):
        postdiv.simulate(LadderBench(tmp_path, "tt", stalls=2), plan, 303)
    other = LadderBench(tmp_path, "tt", stalls=1, error="singular matrix")
    with pytest.raises(postdiv.BenchError):
        postdiv.simulate(other, plan, 303)
    assert len(other.calls) == 1


def test_stalled_points_add_every_stalled_attempt(tmp_path):
    (tmp_path / "seed707.stall0.log").write_text("x\nNo. of Data Rows : 72\ny\n")
    (tmp_path / "seed707.stall.log").write_text("No. of Data Rows : 415\n")
    (tmp_path / "seed707.log").write_text("No. of Data Rows : 244\n")
    (tmp_path / "seed70.stall0.log").write_text("No. of Data Rows : 9\n")
    assert postdiv.stalled_points(tmp_path, "seed707") == 487
    assert postdiv.stalled_points(tmp_path, "seed808") == 0


def test_tran_step_lies_on_a_corner_of_osc():
    # ngspice breaks at .tran's step; on a corner of osc's source it adds no time points
    _, plan = postdiv.plans()[6]
    body = plan.body(VDD)
    corners = [float(x) for x in body.split("vosc oscin vss pwl(")[1].split(")")[0].split()[0::2]]
    step = float(body.split(".tran ")[1].split()[0])
    assert min(abs(c - step) for c in corners) < 1e-18 and step == pytest.approx(postdiv.TSTEP)
