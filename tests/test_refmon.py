"""Tests of the reference monitor benches' measurements."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import refmon  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = 0.7
T = refmon.T


def square(edges_up, width, end, step=5e-12, slew=10e-12):
    """A 0..VDD waveform rising at each of edges_up for `width` seconds, sampled every `step`."""
    t = np.arange(0, end, step)
    v = np.zeros_like(t)
    for up in edges_up:
        v = np.maximum(v, np.clip((t - up) / slew, 0, 1) * np.clip((up + width - t) / slew + 1, 0, 1))
    return t, v * VDD


# ----- trip periods from edge times

def test_fbdead_eight_empty_edges():
    ref = 1e-9 + T * np.arange(40)
    fb_last = ref[10] + 1e-12                 # just after edge 10: edges 11.. are empty
    trip = ref[11] + 7.5 * T                  # the counter's 7th falling edge
    assert refmon.edges_after(ref, fb_last, trip) == 8


def test_fbdead_edge_count_sees_a_late_sample():
    ref = 1e-9 + T * np.arange(40)
    fb_last = ref[11] - 1e-12                 # just before edge 11, sampled one edge late
    trip = ref[12] + 7.5 * T
    assert refmon.edges_after(ref, fb_last, trip) == 9


def test_fbdead_count_scales_with_the_period():
    ref = 1e-9 + 2 * T * np.arange(40)        # a reference twice as slow halves the count
    assert refmon.edges_after(ref, ref[10] + 1e-12, ref[10] + 34e-9) == 4


def test_trip_before_the_last_edge_fails():
    ref = 1e-9 + T * np.arange(40)
    with pytest.raises(measure.MeasureError):
        refmon.edges_after(ref, ref[20], ref[19])
    with pytest.raises(measure.MeasureError):
        refmon.periods_since(30e-9, 29e-9)


def test_lor_periods():
    assert refmon.periods_since(29e-9, 29e-9 + 5.5 * T) == pytest.approx(5.5)
    assert refmon.periods_since(29e-9, 29e-9 + 5.5 * T, period=2 * T) == pytest.approx(2.75)


def test_rising_and_falling_are_not_swapped():
    t, v = square([1e-9, 5e-9], 2e-9, 8e-9)
    up, down = refmon.rising(t, v, VDD), refmon.falling(t, v, VDD)
    assert up == pytest.approx([1.005e-9, 5.005e-9], abs=1e-12)
    assert down == pytest.approx([3.005e-9, 7.005e-9], abs=1e-12)


def test_timer_figure_known_answer():
    ref = [1e-9 + k * T for k in range(8)]
    t, r = square(ref, T / 2, 80e-9)
    _, rst_n = square([6.5e-9], 80e-9, 80e-9)
    _, lor = square([ref[-1] + 5.25 * T], 50e-9, 80e-9)
    w = {"ref": r, "lor": lor, "rst_n": rst_n}
    assert refmon.timer_figure(t, w, VDD, ref[-1]) == pytest.approx(5.25, abs=0.01)
    # the timer run's own stop: the first edge after the release is the last
    _, lor3 = square([ref[2] + 3.5 * T], 50e-9, 80e-9)
    t2, r2 = square(ref[:3], T / 2, 80e-9)
    assert refmon.timer_figure(t2, {"ref": r2, "lor": lor3, "rst_n": rst_n}, VDD, ref[2]) == pytest.approx(3.5, abs=0.01)


def test_timer_figure_early_or_missing_lor_is_nan():
    ref = [1e-9 + k * T for k in range(8)]
    t, r = square(ref, T / 2, 80e-9)
    _, rst_n = square([6.5e-9], 80e-9, 80e-9)
    _, early = square([ref[2] + 1e-9], 60e-9, 80e-9)
    assert math.isnan(refmon.timer_figure(t, {"ref": r, "lor": early, "rst_n": rst_n}, VDD, ref[-1]))
    assert math.isnan(refmon.timer_figure(t, {"ref": r, "lor": np.zeros_like(t), "rst_n": rst_n}, VDD, ref[-1]))


def test_timer_figure_without_a_release_fails():
    ref = [1e-9 + k * T for k in range(8)]
    t, r = square(ref, T / 2, 80e-9)
    _, lor = square([ref[-1] + 5.25 * T], 50e-9, 80e-9)
    with pytest.raises(measure.MeasureError):
        refmon.timer_figure(t, {"ref": r, "lor": lor, "rst_n": np.zeros_like(t)}, VDD, ref[-1])


# ----- worst of seeds

def test_worst_in_both_orders():
    assert measure.worst([7.1, 7.9, 6.5]) == 7.9
    assert measure.worst([6.5, 7.9, 7.1]) == 7.9
    assert measure.worst([3.4, 3.2, 3.9], larger_is_worse=False) == 3.2
    assert measure.worst([3.9, 3.2, 3.4], larger_is_worse=False) == 3.2


def test_worst_with_a_missing_seed_is_nan():
    assert math.isnan(measure.worst([5.0, math.nan, 6.0]))
    assert math.isnan(measure.worst([5.0, None]))


# ----- refwin and the sweep's pairing

def test_refwin_known_answer():
    ref = [1e-9 + k * T for k in range(200)]
    t, r = square(ref, T / 2, 200 * T, step=20e-12)
    falls = [x + T / 2 + 30e-12 for x in ref]
    _, win = square(falls[10:200:64], 32 * T, 200 * T, step=20e-12)
    assert refmon.refwin_errors(t, win, r, VDD) == 0
    _, half = square(falls[10:200:32], 16 * T, 200 * T, step=20e-12)
    assert refmon.refwin_errors(t, half, r, VDD) > 0


def test_pin_offsets_sign():
    ref = 1e-9 + T * np.arange(10)
    fb = ref + 5e-12
    assert refmon.pin_offsets(ref, fb, 0, 1) == pytest.approx(np.full(10, 5e-12))
    assert refmon.pin_offsets(ref, ref - 5e-12, 0, 1) == pytest.approx(np.full(10, -5e-12))


# ----- the stimulus

def test_source_edges():
    s = refmon.Source()
    s.pulse(1e-9, 2e-9)
    assert s.pwl("sx", VDD).startswith("Vsx sx 0 pwl(0 0 1e-09 0 1.02e-09 0.7 3e-09 0.7 3.02e-09 0)")
    with pytest.raises(ValueError):
        s.pulse(3.01e-9, 1e-9)


def test_cases_moments_in_order():
    for part, stimulus in refmon.CASES.items():
        src, at = stimulus()
        for name, s in src.items():
            times = [p[0] for p in s.points]
            assert times == sorted(times), (part, name)
        assert at["ref_runs"][0] < at["ref_runs"][1] <= refmon.STOP[0], part
    src, at = refmon.fbdead_stimulus()
    assert at["stops"][0][0] < at["fd_held"][0] < at["fd_gate"] < at["fd_held"][1] < at["fd_clear"][0][0]
    assert at["fd_clear"][0][1] - 2e-12 < at["stops"][1][0] < at["stops"][1][1] == refmon.STOP[0]
    assert len(at["fd_clear"]) == 1
    src, at = refmon.lor_stimulus()
    assert at["ref_low"] < at["lor_gate"] < at["rearm"][0] < at["rearm"][1] < at["lor_held"][1] < at["lor_clear"][0]
    assert at["lor_clear"][1] <= at["ref_high"]


def test_lor_run_stops_reference_and_fb_together_for_150_ns():
    src, at = refmon.lor_stimulus()
    ref, fb = np.array(rises(src["sref"])), np.array(rises(src["sfb"]))
    last = at["ref_low"]
    back = ref[ref > last][0]
    assert back - (last + T / 2) >= 150e-9       # from the reference's last falling edge to its return
    assert not np.any((fb > last + 1e-9) & (fb < back - 1e-9))
    assert refmon.RELEASE < last and at["fd_stop"] <= last
    # fb's last edge 30 ps after the fifth reference edge before the stop: four unchanged samples before it
    ref_before = ref[(ref > fb[fb < last][-1]) & (ref <= last)]
    assert len(ref_before) == 5 and fb[fb < last][-1] - ref[ref < fb[fb < last][-1]][-1] == pytest.approx(30e-12)
    # the rest of the run reads fbdead from the stop on
    assert at["tight"][-1][1] == pytest.approx(refmon.STOP[0])


def test_fbdead_stops_are_at_least_ten_periods():
    src, at = refmon.fbdead_stimulus()
    fb = np.array(rises(src["sfb"]))
    for (last, back), (start, end) in zip(at["stops"], at["tight"]):
        assert (back - last) / T > 9.9            # a trip after 9 empty edges is still inside the stop
        assert not np.any((fb > last + 1e-9) & (fb < back - 1e-9))
        # trtol TIGHT over the falling edges after the 8th and 9th empty edges
        assert start < last + 8.5 * T < last + 9.5 * T < end < back


# ----- a missing or garbled table must fail

def test_missing_table_fails(tmp_path):
    refmon.STOP[0] = 20e-9
    with pytest.raises(measure.MeasureError):
        refmon.load_named(tmp_path / "none.txt", VDD)


def test_garbled_table_fails():
    refmon.STOP[0] = 20e-9
    with pytest.raises(measure.MeasureError):
        refmon.load_named(CASES / "refmon_garbled.txt", VDD)


def test_short_run_fails():
    refmon.STOP[0] = 20e-9
    with pytest.raises(measure.MeasureError):
        refmon.load_named(CASES / "refmon_short.txt", VDD)


# ----- the step tolerance over a run

def test_tolerances_known_answer():
    steps = refmon.tolerances([(10e-9, 20e-9), (30e-9, 50e-9)], 50e-9, power_on=1e-9)
    start, charge = refmon.CHARGE_START, refmon.CHARGE
    assert steps == [(0.0, refmon.START, start), (1e-9, refmon.LOOSE, charge), (10e-9, refmon.TIGHT, start),
                     (20e-9, refmon.LOOSE, charge), (30e-9, refmon.TIGHT, start)]
    assert refmon.START <= refmon.TIGHT < refmon.LOOSE and refmon.CHARGE_START < refmon.CHARGE <= 1e-16


def test_tolerances_windows_out_of_order_fail():
    with pytest.raises(ValueError):
        refmon.tolerances([(30e-9, 40e-9), (10e-9, 20e-9)], 50e-9)
    with pytest.raises(ValueError):
        refmon.tolerances([(20e-9, 10e-9)], 50e-9)
    with pytest.raises(ValueError):
        refmon.tolerances([(0.1e-9, 10e-9)], 50e-9, power_on=1e-9)


def test_control_known_answer():
    text = refmon.control([(0.0, 1, 1e-17), (3e-10, 7, 1e-16), (2e-08, 1, 1e-16)])
    assert text.split("\n") == ["stop when time > 3e-10", "run", "if time[length(time) - 1] < 3e-10", "quit 1", "end",
                                "delete all", "option trtol=7 chgtol=1e-16",
                                "stop when time > 2e-08", "resume", "if time[length(time) - 1] < 2e-08", "quit 1", "end",
                                "delete all", "option trtol=1 chgtol=1e-16", "resume"]
    assert refmon.control([(0.0, 7, 1e-17)]) == "run"


def test_control_bad_steps_fail():
    with pytest.raises(ValueError):
        refmon.control([(1e-9, 1, 1e-17)])
    with pytest.raises(ValueError):
        refmon.control([(0.0, 1, 1e-17), (2e-9, 7, 1e-16), (2e-9, 1, 1e-16)])
    with pytest.raises(ValueError):
        refmon.control([])


def test_deck_fills_every_placeholder():
    src, at = refmon.lor_stimulus()
    body, stimulus = refmon.deck(src, VDD, refmon.tolerances(at["tight"], refmon.STOP[0]))
    for word in ["TSTOP", "TRTOL", "CHGTOL", "\nRUN\n"]:
        assert word not in body
    assert f"chgtol={refmon.CHARGE_START:g} trtol={refmon.START}\n" in body
    assert f"option trtol={refmon.LOOSE} chgtol={refmon.CHARGE:g}" in body
    assert f"option trtol={refmon.TIGHT} chgtol={refmon.CHARGE_START:g}" in body and "MAXSTEP" in body
    assert "Vsref sref 0 pwl(" in stimulus


def test_cases_tight_windows_hold_the_lor_events():
    src, at = refmon.lor_stimulus()
    (low_start, low_end), (high_start, high_end) = at["tight"]
    back = at["rearm"][1] + 1e-9              # the reference's return after it stopped low
    # after the reference's last falling edge, before the earliest trip (3 periods), until after its return
    assert at["ref_low"] + T / 2 < low_start < at["ref_low"] + 3 * T
    assert at["lor_held"][0] < low_end and back + 1e-9 < low_end < at["lor_held"][1]
    assert at["ref_high"] < high_start < at["ref_high"] + 3 * T and high_end == refmon.STOP[0]
    # its own power-on, as long as before; the other runs' shorter one ends before their first edge
    assert at["power_on"] == refmon.LOR_POWER_ON <= refmon.tref(0) and refmon.POWER_ON < refmon.LOR_POWER_ON
    assert "power_on" not in refmon.rates_stimulus()[1] and "power_on" not in refmon.fbdead_stimulus()[1]

def rises(source):
    return [t0 for (t0, v0), (t1, v1) in zip(source.points, source.points[1:]) if v0 == 0 and v1 == 1]


def test_rates_run_holds_each_fb_rate_and_reads_its_count():
    src, at = refmon.rates_stimulus()
    fb = np.array(rises(src["sfb"]))
    assert refmon.RATES == [1, 0.5, 2.02, 4.04, 4.47] and refmon.STRETCH == [3, 4, 3, 3, 3]
    first = 2
    for k, (per_period, s, trips) in enumerate(zip(refmon.RATES, refmon.STRETCH, refmon.COUNT_TRIP)):
        start, end = refmon.tref(first) - 10e-12, refmon.tref(first + s) - 10e-12
        assert np.count_nonzero((fb >= start) & (fb < end)) == int(s * per_period), per_period
        reads = at["count_reads"][k]
        edges = [refmon.tref(first + m) for m in range(1, s + 1)]
        assert len(reads) == s and all(e - T / 2 < r < e for r, e in zip(reads, edges))
        # a count that stops at the rate's start (any step up to 2 at its first read) trips by its last read, one
        # that moves at least every second sample (at most one more step after the first read at 125 MHz) does not
        assert len(trips) == s and trips[0] == 3 and all(k_ + (s - 1) >= trips[-1] for k_ in range(3))
        assert all(trip > (2 if per_period == 0.5 else 1) for trip in trips[1:])
        first += s
    assert len(at["count_reads"]) == 5
    (quiet_start, quiet_end), = at["quiet"]
    assert quiet_start <= refmon.tref(3) and quiet_end >= refmon.tref(first)
    assert quiet_end < refmon.STOP[0]
    # the hold_l, gate_l combinations are read inside the run
    assert at["combos"][-1][0] < refmon.tref(first)


def test_timer_stimulus_stops_after_its_last_edge_then_tight():
    assert refmon.tref(1) < refmon.base_sources()["srst_n"].points[1][0] < refmon.tref(2)
    release = refmon.base_sources(refmon.TIMER_RELEASE)["srst_n"].points[1][0]
    assert refmon.POWER_ON / 2 <= release < refmon.tref(0) - 2 * refmon.EDGE
    # the power-on ends before the timer's release, which then runs at LOOSE
    assert 0.3e-9 < refmon.POWER_ON < release
    steps = refmon.tolerances([(4e-9, 40e-9)], 40e-9)
    assert steps[1] == (refmon.POWER_ON, refmon.LOOSE, refmon.CHARGE)
    for last, after in [(refmon.TIMER_LAST, [0]), (2, [0, 1, 2])]:
        src, at = refmon.timer_stimulus(last)
        assert src["srst_n"].points[1][0] == pytest.approx(release)
        assert [t for t in rises(src["sref"]) if t > release] == pytest.approx([refmon.tref(k) for k in after])
        assert rises(src["sref"]) == rises(src["sfb"])
        assert at["last"] == pytest.approx(refmon.tref(last))
        (start, end), = at["tight"]
        assert at["last"] + T / 2 < start < at["last"] + 3 * T and end == refmon.STOP[0]
        assert refmon.STOP[0] == pytest.approx(at["last"] + 10.5 * T)


def test_with_window_adds_and_merges():
    windows = [(100e-9, 120e-9), (200e-9, 240e-9)]
    def same(got, want):
        return len(got) == len(want) and np.allclose(got, want, rtol=0, atol=1e-15)

    def add(t, stop=300e-9):
        return refmon.with_window(windows, t, stop, 1e-9, 0.5e-9, 10e-12)
    assert same(add(150e-9), [(100e-9, 120e-9), (149e-9, 150.5e-9), (200e-9, 240e-9)])
    assert same(add(120.2e-9), [(100e-9, 120.7e-9), (200e-9, 240e-9)])
    assert same(add(199.5e-9), [(100e-9, 120e-9), (198.5e-9, 240e-9)])
    assert same(refmon.with_window([], 299.8e-9, 300e-9, 1e-9, 0.5e-9, 10e-12), [(298.8e-9, 300e-9)])
    assert same(refmon.with_window([], 0.5e-9, 300e-9, 1e-9, 0.5e-9, 10e-12), [(10e-12, 1e-9)])


def test_pace_source_corners():
    text = refmon.pace_source([(1e-9, 1.05e-9), (2e-9, 2.02e-9)], step=10e-12)
    assert text.startswith("Vpace pace 0 pwl(") and text.endswith(")\n")
    times = [float(x) for x in text[text.index("(") + 1:-2].split()[0::2]]
    assert times == pytest.approx([0, 1e-9, 1.01e-9, 1.02e-9, 1.03e-9, 1.04e-9, 1.05e-9, 2e-9, 2.01e-9, 2.02e-9])
    assert max(np.diff(times[1:7])) <= 10e-12 * 1.0001
    assert refmon.pace_source([]) == ""
    with pytest.raises(ValueError):
        refmon.pace_source([(2e-9, 3e-9), (1e-9, 1.5e-9)])


def test_stall_time_is_read():
    log = 'doAnalyses: TRAN:  Timestep too small; time = 1.78275e-07, timestep = 2.5e-22: trouble with node "x"'
    assert float(refmon.STALL_AT.search(log)[1]) == pytest.approx(178.275e-9)
    assert refmon.STALL_AT.search("run simulation(s) aborted") is None


def test_control_ends_on_lor_after_the_last_change():
    lines = refmon.control([(0.0, 1, 1e-17), (3e-10, 7, 1e-16), (2e-08, 1, 1e-16)], lor_end=0.63).split("\n")
    assert lines[-2:] == ["stop when v(lor) > 0.63", "resume"]
    assert lines.index("stop when v(lor) > 0.63") > lines.index("option trtol=1 chgtol=1e-16")
    assert refmon.control([(0.0, 1, 1e-17)], lor_end=0.63) == "run"


def write_table(path, end, lor_last):
    """A table of COLUMNS from 0 to end, every column low but lor, which is lor_last at the last row."""
    t = np.linspace(0, end, 50)
    data = np.zeros((t.size, len(refmon.COLUMNS) + 1))
    data[:, 0] = t
    data[-1, 1 + refmon.COLUMNS.index("lor")] = lor_last
    np.savetxt(path, data)
    return path


def test_run_ended_by_lor(tmp_path):
    refmon.STOP[0] = 40e-9
    high = write_table(tmp_path / "high.txt", 30e-9, 0.69)
    t, w = refmon.load_named(high, VDD, lor_end=True)
    assert t[-1] == pytest.approx(30e-9) and w["lor"][-1] == pytest.approx(0.69)
    with pytest.raises(measure.MeasureError):
        refmon.load_named(high, VDD)
    with pytest.raises(measure.MeasureError):
        refmon.load_named(write_table(tmp_path / "low.txt", 30e-9, 0.5), VDD, lor_end=True)
    full = refmon.load_named(write_table(tmp_path / "full.txt", 40e-9, 0.0), VDD, lor_end=True)[0]
    assert full[-1] == pytest.approx(40e-9)


# ----- the one retry path

class StallingBench:
    """Bench.run's interface: each run stalls at the next of `stalls` (None: fails otherwise), then runs through."""

    def __init__(self, folder, stalls):
        self.dir, self.vdd, self.stalls, self.runs, self.said = folder, VDD, list(stalls), [], []

    def run(self, name, body, steps=None, seed=None):
        from spice import BenchError
        paced = "Vpace" in (self.dir / "stimulus.spice").read_text()
        self.runs.append({"steps": list(steps), "paced": paced, "scheduled": "option trtol=" in body})
        if self.stalls:
            t = self.stalls.pop(0)
            text = "singular matrix" if t is None else f"doAnalyses: TRAN:  Timestep too small; time = {t:g}, timestep = 1e-22"
            (self.dir / f"{name}.log").write_text(text)
            raise BenchError(f"ngspice {name}: failed")
        (self.dir / f"{name}.log").write_text("done")
        (self.dir / "waves.txt").write_text("0 0\n")
        return "done"

    def say(self, text):
        self.said.append(text)


def retried(tmp_path, stalls):
    src, at = refmon.lor_stimulus()
    bench = StallingBench(tmp_path, stalls)
    return bench, (lambda: refmon.simulate(bench, "lor", src, at["tight"], lor_end=True))


def test_retry_paces_each_new_stall(tmp_path):
    bench, go = retried(tmp_path, [50e-9, 80e-9])
    assert go() == tmp_path / "lor.txt"
    first = refmon.STEPS["lor"][0]
    assert [r["steps"] for r in bench.runs] == [[first]] * 3
    assert [r["paced"] for r in bench.runs] == [False, True, True] and all(r["scheduled"] for r in bench.runs)
    assert (tmp_path / "lor.stall0_scheduled.log").exists() and (tmp_path / "lor.stall1_scheduled.log").exists()


def test_retry_goes_tight_on_a_stall_inside_a_paced_window_then_fails(tmp_path):
    steps = refmon.STEPS["lor"]
    bench, go = retried(tmp_path, [50e-9, 50.2e-9] + [60e-9] * len(steps))
    from spice import BenchError
    with pytest.raises(BenchError):
        go()
    assert [r["steps"] for r in bench.runs] == [[steps[0]], [steps[0]]] + [[s] for s in steps]
    assert [r["scheduled"] for r in bench.runs] == [True, True] + [False] * len(steps)
    assert not any(r["paced"] for r in bench.runs[2:])
    assert len(list(tmp_path.glob("lor.stall*.log"))) == 2 + len(steps)


def test_retry_gives_up_pacing_after_retries(tmp_path):
    stalls = [(20 + 10 * k) * 1e-9 for k in range(refmon.RETRIES + 1)]
    bench, go = retried(tmp_path, stalls)
    go()
    assert [r["scheduled"] for r in bench.runs] == [True] * (refmon.RETRIES + 1) + [False]
    assert bench.runs[-1]["steps"] == [refmon.STEPS["lor"][0]]


def test_retry_raises_other_errors_at_once(tmp_path):
    bench, go = retried(tmp_path, [None])
    from spice import BenchError
    with pytest.raises(BenchError):
        go()
    assert len(bench.runs) == 1


# ----- the cases runs' figures

def sampled(source, t):
    """A Source's waveform on the grid t, 0..VDD."""
    times, levels = zip(*source.points)
    return np.interp(t, times, levels) * VDD


def step_at(t, times_levels):
    """0..VDD levels that change at the given (time, level) pairs, with 10 ps ramps."""
    s = refmon.Source()
    for when, level in times_levels:
        s.set(when, level)
    return sampled(s, t)


def source_waves(src):
    """A run's sources sampled every 10 ps over its length, and rstb_a released 0.1 ns after the third reference
    edge."""
    t = np.arange(0, refmon.STOP[0], 10e-12)
    w = {name: sampled(src["s" + name], t) for name in ["ref", "fb", "rst_n", "clr", "hold_l", "gate_l"]}
    w["rstb_a"] = step_at(t, [(refmon.tref(3) + 0.1e-9, 1)])
    return t, w


def lor_run_waves(lor_low=5.0, lor_high=5.0, fbdead_at=None):
    """The lor run's sources with a lor, fbdead, hold and gate of known answer."""
    src, at = refmon.lor_stimulus()
    t, w = source_waves(src)
    ref_high_last = at["ref_high"]
    clr1, clr2 = at["rearm"][0], at["lor_held"][1]
    lor = [(at["ref_low"] + lor_low * T, 1), (clr1 + 0.1e-9, 0), (clr1 + T / 2 + 0.1e-9, 1), (clr2 + 0.1e-9, 0),
           (ref_high_last + lor_high * T, 1)]
    w["lor"] = step_at(t, lor)
    w["fbdead"] = step_at(t, [] if fbdead_at is None else [(fbdead_at, 1)])
    w["hold"] = np.maximum(w["lor"], w["hold_l"])
    w["gate"] = np.minimum(w["gate_l"], VDD - w["lor"])
    return t, w, at


def test_lor_figures_known_answer():
    t, w, at = lor_run_waves()
    f = refmon.lor_figures(t, w, VDD, at)
    assert f["lor_trip_periods"] == pytest.approx(5.0, abs=0.01)
    assert f["lor_trip_high_periods"] == pytest.approx(5.0, abs=0.01)
    assert f["lor_reraise_ok"] == 1 and f["lor_held"] == 1 and f["lor_clear_ok"] == 1
    assert f["rstb_a_release_ok"] == 1 and f["lor_false_trips"] == 0 and f["fbdead_stop_trips"] == 0
    assert f["hold_gate_errors"] == 0


def test_lor_figures_see_fbdead_in_the_stop_and_a_late_lor():
    _, at = refmon.lor_stimulus()
    t, w, at = lor_run_waves(lor_low=6.5, fbdead_at=at["ref_low"] + 30 * T)
    f = refmon.lor_figures(t, w, VDD, at)
    assert f["fbdead_stop_trips"] == 1 and f["lor_trip_periods"] == pytest.approx(6.5, abs=0.01)
    t, w, at = lor_run_waves(fbdead_at=refmon.STOP[0] - 1e-9)
    assert refmon.lor_figures(t, w, VDD, at)["fbdead_stop_trips"] == 1


def fbdead_run_waves(trips=(8.6, 8.6), cleared=True):
    """The fbdead run's sources with fbdead rising `trips` periods after each stop's last reference edge and, when
    cleared, falling with each clr."""
    src, at = refmon.fbdead_stimulus()
    t, w = source_waves(src)
    clr_up = rises(src["sclr"])
    steps = []
    for (last, _), trip, clr in zip(at["stops"], trips, clr_up + [None]):
        steps += [(refmon.tref(round((last - refmon.T0) / T)) + trip * T, 1)] + ([(clr + 0.1e-9, 0)] if cleared and clr
                                                                               else [])
    w["fbdead"] = step_at(t, steps)
    w["lor"] = np.zeros_like(t)
    w["hold"] = np.maximum(w["hold_l"], w["fbdead"])
    w["gate"] = np.minimum(w["gate_l"], VDD - w["fbdead"])
    return t, w, at


def test_fbdead_figures_known_answer():
    t, w, at = fbdead_run_waves()
    f = refmon.fbdead_figures(t, w, VDD, at)
    # stop A: fb after edge A, so edges A + 1..A + 8; stop B: fb 1 ps before edge B, which counts too
    assert f["fbdead_trip_periods"] == 8 and f["fbdead_trip_late_periods"] == 9
    assert f["fbdead_held"] == 1 and f["fbdead_clear_ok"] == 1 and f["hold_gate_errors"] == 0
    assert f["rstb_a_release_ok"] == 1 and f["lor_false_trips"] == 0
    t, w, at = fbdead_run_waves(trips=(9.6, 6.6))
    f = refmon.fbdead_figures(t, w, VDD, at)
    assert f["fbdead_trip_periods"] == 7 and f["fbdead_trip_late_periods"] == 9
    t, w, at = fbdead_run_waves(trips=(10.6, 8.6))       # after fb's return at A + 10: no trip in the stop
    assert math.isnan(refmon.fbdead_figures(t, w, VDD, at)["fbdead_trip_late_periods"])
    t, w, at = fbdead_run_waves(trips=(8.6, 10.6))       # after the run's end at B + 10: no trip in the stop
    assert math.isnan(refmon.fbdead_figures(t, w, VDD, at)["fbdead_trip_late_periods"])
    t, w, at = fbdead_run_waves(cleared=False)
    assert refmon.fbdead_figures(t, w, VDD, at)["fbdead_clear_ok"] == 0


def test_release_ok_counts_the_second_edge():
    ref = [refmon.tref(k) for k in range(8)]
    t, r = square(ref, T / 2, 40e-9)
    rst_n = step_at(t, [(refmon.RELEASE, 1)])
    for rise, ok in [(ref[3] + 0.1e-9, 1), (ref[2] + 0.1e-9, 0), (ref[4] + 0.1e-9, 0), (ref[3] + 0.5e-9, 0)]:
        w = {"ref": r, "rst_n": rst_n, "rstb_a": step_at(t, [(rise, 1)])}
        assert refmon.release_ok(t, w, VDD) == ok, rise


def test_gate_errors_counts_each_wrong_level():
    t = np.arange(0, 20e-9, 10e-12)
    w = {"hold": step_at(t, [(5e-9, 1)]), "gate": step_at(t, [(10e-9, 1)])}
    assert refmon.gate_errors(t, w, VDD, [(2e-9, 0, 0), (7e-9, 1, 0), (12e-9, 1, 1)]) == 0
    assert refmon.gate_errors(t, w, VDD, [(2e-9, 1, 0), (7e-9, 1, 1), (12e-9, 0, 0)]) == 4
    with pytest.raises(measure.MeasureError):
        refmon.gate_errors(t, w, VDD, [(30e-9, 1, 1)])


def count_waves(t, states):
    """b1..b4 of fbdead's count, 0..VDD, in state states[k] (a string of four bits) from time k ns."""
    return {bit: step_at(t, [(k * 1e-9, int(state[j])) for k, state in enumerate(states)])
            for j, bit in enumerate(refmon.COUNT)}


def test_count_steps_known_answer():
    order = ["0000", "1000", "1100", "1110", "1111", "0111", "0011", "0001"]
    t = np.arange(0, 10e-9, 10e-12)
    w = count_waves(t, order)
    assert [refmon.count_steps(t, w, VDD, k * 1e-9 + 0.5e-9) for k in range(8)] == list(range(8))
    w = count_waves(t, ["0000", "0100"])
    with pytest.raises(measure.MeasureError):
        refmon.count_steps(t, w, VDD, 1.5e-9)


def rates_run_waves(steps_at=()):
    """The rates run's sources with fbdead low, rstb_a released on time, hold and gate right, and fbdead's count at
    the given (time, state) pairs, 0000 elsewhere."""
    src, at = refmon.rates_stimulus()
    t, w = source_waves(src)
    w["lor"] = w["fbdead"] = np.zeros_like(t)
    w["hold"], w["gate"] = w["hold_l"], w["gate_l"]
    for j, bit in enumerate(refmon.COUNT):
        w[bit] = step_at(t, [(when, int(state[j])) for when, state in steps_at])
    return t, w, at


def test_rates_figures_count_a_rate_whose_count_reaches_its_trip():
    t, w, at = rates_run_waves()
    f = refmon.rates_figures(t, w, VDD, at)
    assert f["fbdead_false_trips"] == 0 and f["fbdead_count_max_steps"] == 0
    assert f["rstb_a_release_ok"] == 1 and f["lor_false_trips"] == 0 and f["hold_gate_errors"] == 0
    # two steps at 125 MHz: no trip; three in the fast rates' window: one
    edge = at["count_reads"][1][1] + refmon.COUNT_READ
    t, w, at = rates_run_waves([(edge - 2.5e-9, "1000"), (edge - 1.5e-9, "1100"), (edge + 0.5e-9, "0000")])
    f = refmon.rates_figures(t, w, VDD, at)
    assert f["fbdead_false_trips"] == 0 and f["fbdead_count_max_steps"] == 2
    edge = at["count_reads"][3][2] + refmon.COUNT_READ
    t, w, at = rates_run_waves([(edge - 4.5e-9, "1000"), (edge - 3.5e-9, "1100"), (edge - 1.5e-9, "1110"),
                                (edge + 0.5e-9, "0000")])
    f = refmon.rates_figures(t, w, VDD, at)
    assert f["fbdead_false_trips"] == 1 and f["fbdead_count_max_steps"] == 3
    # a fast rate: two steps at its first read (the rate before it) pass, two at a later read trip
    first = at["count_reads"][2][0] + refmon.COUNT_READ
    t, w, at = rates_run_waves([(first - 2.5e-9, "1000"), (first - 1.5e-9, "1100"), (first + 0.5e-9, "0000")])
    f = refmon.rates_figures(t, w, VDD, at)
    assert f["fbdead_false_trips"] == 0 and f["fbdead_count_max_steps"] == 2
    later = at["count_reads"][2][1] + refmon.COUNT_READ
    t, w, at = rates_run_waves([(later - 2.5e-9, "1000"), (later - 1.5e-9, "1100"), (later + 0.5e-9, "0000")])
    f = refmon.rates_figures(t, w, VDD, at)
    assert f["fbdead_false_trips"] == 1 and f["fbdead_count_max_steps"] == 2
    # the lock rate's start: two steps at the first read, as rst_n's release leaves them, pass
    first = at["count_reads"][0][0] + refmon.COUNT_READ
    t, w, at = rates_run_waves([(first - 2.5e-9, "1000"), (first - 1.5e-9, "1100"), (first + 0.5e-9, "0000")])
    assert refmon.rates_figures(t, w, VDD, at)["fbdead_false_trips"] == 0
    # a read missing (a run cut short) fails
    at["count_reads"][2] = at["count_reads"][2][:2]
    with pytest.raises(measure.MeasureError):
        refmon.rates_figures(t, w, VDD, at)
    t, w, at = rates_run_waves()
    w["fbdead"] = step_at(t, [(at["quiet"][0][1] - 1e-9, 1)])
    assert refmon.rates_figures(t, w, VDD, at)["fbdead_false_trips"] == 1


def parts(**changes):
    base = {"rates": {"rstb_a_release_ok": 1, "fbdead_false_trips": 0, "fbdead_count_max_steps": 1, "lor_false_trips": 0,
                      "hold_gate_errors": 0},
            "fbdead": {"rstb_a_release_ok": 1, "fbdead_trip_periods": 8, "fbdead_trip_late_periods": 9,
                       "fbdead_held": 1, "fbdead_clear_ok": 1, "lor_false_trips": 0, "hold_gate_errors": 0},
            "lor": {"rstb_a_release_ok": 1, "lor_false_trips": 0, "lor_trip_periods": 5.0, "lor_trip_high_periods": 5.1,
                    "lor_reraise_ok": 1, "lor_held": 1, "lor_clear_ok": 1, "fbdead_stop_trips": 0,
                    "hold_gate_errors": 0}}
    for key, value in changes.items():
        part, name = key.split("__")
        base[part][name] = value
    return base


def test_cases_figures_known_answer():
    f = refmon.cases_figures(parts())
    assert f["fbdead_count_max_steps"] == 1
    assert f["fbdead_trip_periods"] == 8 and f["fbdead_trip_late_periods"] == 9
    assert f["lor_trip_high_periods"] == 5.1 and f["fbdead_stop_trips"] == 0
    assert f["rstb_a_release_ok"] == 1 and f["lor_false_trips"] == 0 and f["hold_gate_errors"] == 0


def test_cases_figures_a_failing_run_fails_the_row_in_either_place():
    assert refmon.cases_figures(parts(fbdead__rstb_a_release_ok=0))["rstb_a_release_ok"] == 0
    assert refmon.cases_figures(parts(lor__rstb_a_release_ok=0))["rstb_a_release_ok"] == 0
    assert refmon.cases_figures(parts(rates__lor_false_trips=1, lor__lor_false_trips=1))["lor_false_trips"] == 2
    assert refmon.cases_figures(parts(rates__hold_gate_errors=2, fbdead__hold_gate_errors=1))["hold_gate_errors"] == 3
    assert refmon.cases_figures(parts(lor__hold_gate_errors=1))["hold_gate_errors"] == 1


def test_cases_figures_missing_run_fails():
    incomplete = parts()
    del incomplete["fbdead"]
    with pytest.raises(measure.MeasureError):
        refmon.cases_figures(incomplete)
