"""Tests of the lock window bench's measurements."""
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import lockwin  # noqa: E402
import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = 0.7
T = lockwin.T
STEP = 1e-12


def pulses(t, starts, width, slew=10e-12):
    """0..VDD pulses rising at each of starts (crossing VDD/2 there) for `width` seconds."""
    v = np.zeros_like(t)
    for up in starts:
        rise = np.clip((t - up) / slew + 0.5, 0, 1)
        fall = np.clip((up + width - t) / slew + 0.5, 0, 1)
        v = np.maximum(v, np.minimum(rise, fall))
    return v * VDD


def run(errors, late=40e-12, early=40e-12, level=None):
    """Waveforms of a window that reads fb late up to `late` and fb early up to `early` as in lock: ref every T,
    fb at each error, inwin registered on ref's falling edge. level: inwin's level after one cycle, in place of
    the verdict."""
    n = len(errors)
    t = np.arange(0, lockwin.tref(n - 1) + T, STEP)
    ref_up = np.array([lockwin.tref(k) + 30e-12 for k in range(n)])
    ref = pulses(t, ref_up, T / 2)
    fb = pulses(t, ref_up + np.array(errors), lockwin.FB_HIGH)
    inwin = np.zeros_like(t)
    for k, e in enumerate(errors):
        verdict = -early <= e <= late
        value = VDD * verdict if level is None or k != 1 else level
        inwin[t >= ref_up[k] + T / 2 + 20e-12] = value
    return t, ref, fb, inwin


# ----- verdicts and edges from waveforms

def test_known_window():
    errors = [0, 20e-12, 39e-12, 41e-12, 60e-12, -60e-12, -46e-12, -44e-12, -20e-12]
    t, ref, fb, inwin = run(errors, late=40e-12, early=45e-12)
    found, verdicts = lockwin.cycle_verdicts(t, ref, fb, inwin, VDD, len(errors), skip=1)
    assert found == pytest.approx(errors[1:], abs=0.05e-12)
    assert list(verdicts) == [1, 1, 0, 0, 0, 0, 1, 1]
    edges = lockwin.window_edges(found, verdicts)
    assert edges[1] == pytest.approx((39e-12, 41e-12), abs=0.05e-12)
    assert edges[-1] == pytest.approx((44e-12, 46e-12), abs=0.05e-12)
    figures = lockwin.window_figures(edges)
    assert figures["window_ps"] == pytest.approx(44, abs=0.05)
    assert figures["window_min_ps"] == pytest.approx(41, abs=0.05)


def test_signs_are_not_swapped():
    # fb late reads the narrower side here: a swap of the signs would give 30 and 50
    errors = [0, 29e-12, 31e-12, -49e-12, -51e-12]
    t, ref, fb, inwin = run(errors, late=30e-12, early=50e-12)
    edges = lockwin.window_edges(*lockwin.cycle_verdicts(t, ref, fb, inwin, VDD, len(errors), skip=1))
    assert edges[1] == pytest.approx((29e-12, 31e-12), abs=0.05e-12)
    assert edges[-1] == pytest.approx((49e-12, 51e-12), abs=0.05e-12)


def test_a_window_twice_as_wide():
    errors = [0, 79e-12, 81e-12, -81e-12, -79e-12]
    t, ref, fb, inwin = run(errors, late=80e-12, early=80e-12)
    figures = lockwin.window_figures(lockwin.window_edges(*lockwin.cycle_verdicts(t, ref, fb, inwin, VDD, 5, skip=1)))
    assert figures == pytest.approx({"window_ps": 79, "window_min_ps": 81}, abs=0.05)


def test_a_non_monotonic_window_reads_its_largest_in_and_smallest_out():
    errors = np.array([38, 39, 40, 41]) * 1e-12
    verdicts = np.array([1, 0, 1, 0])
    edges = lockwin.window_edges(np.concatenate([errors, -errors]), np.concatenate([verdicts, verdicts]))
    assert edges[1] == pytest.approx((40e-12, 39e-12))


def test_inwin_between_the_rails_fails():
    errors = [0, 10e-12, 60e-12]
    t, ref, fb, inwin = run(errors, level=VDD / 2)
    with pytest.raises(measure.MeasureError, match="not a clean level"):
        lockwin.cycle_verdicts(t, ref, fb, inwin, VDD, len(errors), skip=1)


def test_a_glitch_in_the_reading_time_fails():
    errors = [0, 10e-12, 60e-12]
    t, ref, fb, inwin = run(errors)
    glitch = (t > lockwin.tref(1) + T / 2 + 1e-9) & (t < lockwin.tref(1) + T / 2 + 1.1e-9)
    inwin[glitch] = 0
    with pytest.raises(measure.MeasureError, match="not a clean level"):
        lockwin.cycle_verdicts(t, ref, fb, inwin, VDD, len(errors), skip=1)


def test_a_missing_cycle_fails():
    errors = [0, 10e-12, 60e-12]
    t, ref, fb, inwin = run(errors)
    with pytest.raises(measure.MeasureError, match="cycles wanted"):
        lockwin.cycle_verdicts(t, ref, fb, inwin, VDD, len(errors) + 1, skip=1)


def test_a_missing_fb_edge_fails():
    errors = [0, 10e-12, 60e-12]
    t, ref, _, inwin = run(errors)
    fb = pulses(t, [lockwin.tref(0) + 30e-12], lockwin.FB_HIGH)
    with pytest.raises(measure.MeasureError, match="no fb edge"):
        lockwin.cycle_verdicts(t, ref, fb, inwin, VDD, len(errors), skip=1)


def test_a_sign_without_an_out_verdict_fails():
    with pytest.raises(measure.MeasureError, match="fb early"):
        lockwin.window_edges([40e-12, 41e-12, -40e-12, -60e-12], [1, 0, 1, 1])


def test_a_garbled_verdict_table_fails():
    with pytest.raises(measure.MeasureError):
        lockwin.window_edges([40e-12, 41e-12, -40e-12, -41e-12], [1, 0, 1, 0.5])
    with pytest.raises(measure.MeasureError):
        lockwin.window_edges([40e-12, 41e-12, -40e-12], [1, 0, 1, 0])


# ----- worst over samples

def test_worst_in_both_orders():
    a = {"window_ps": 44.0, "window_min_ps": 41.0}
    b = {"window_ps": 47.0, "window_min_ps": 35.0}
    c = {"window_ps": 40.0, "window_min_ps": 38.0}
    for order in ([a, b, c], [c, b, a], [b, a, c]):
        assert lockwin.worst(order) == {"window_ps": 47.0, "window_min_ps": 35.0}


def test_a_sample_without_figures_fails_the_worst():
    figures = lockwin.worst([{"window_ps": 44.0, "window_min_ps": 41.0}, {"window_ps": math.nan, "window_min_ps": 40}])
    assert math.isnan(figures["window_ps"])


# ----- sweeps

def test_fine_targets_inside_each_span():
    edges = {1: (38e-12, 44e-12), -1: (40e-12, 43e-12)}
    targets = np.array(lockwin.fine_targets(edges)) * 1e12
    assert targets == pytest.approx([39, 40, 41, 42, 43, -42, -41])


def test_near_targets_about_the_middle_of_each_edge():
    edges = {1: (40e-12, 42e-12), -1: (44e-12, 45e-12)}
    targets = np.array(lockwin.near_targets(edges, near=[-3, 0, 3])) * 1e12
    assert targets == pytest.approx([38, 41, 44, -47.5, -44.5, -41.5])


def test_pin_skew():
    assert lockwin.pin_skew([10e-12, -20e-12, 30e-12], [12e-12, -18e-12, 32.5e-12]) == pytest.approx(2e-12)
    with pytest.raises(measure.MeasureError):
        lockwin.pin_skew([10e-12], [12e-12, 13e-12])


def test_tight_windows_follow_the_edges():
    changes = lockwin.tolerances(3, edges=True)
    assert changes[:2] == [(0.0, *lockwin.TIGHT), (lockwin.POWER_ON, *lockwin.LOOSE)]
    assert lockwin.tolerances(3) == [(0.0, *lockwin.LEAD), (lockwin.LEAD_END, *lockwin.LOOSE),
                                     (lockwin.POWER_ON, *lockwin.LOOSE)]
    assert lockwin.tolerances(3, lead=False) == [(0.0, *lockwin.TIGHT), (lockwin.POWER_ON, *lockwin.LOOSE)]
    assert [c[0] for c in changes[2:4]] == pytest.approx([lockwin.tref(0) + lockwin.EDGE_WINDOW[0],
                                                          lockwin.tref(0) + lockwin.EDGE_WINDOW[1]])


# ----- tables

def test_garbled_table_fails():
    with pytest.raises(measure.MeasureError):
        lockwin.load_waves(CASES / "lockwin_garbled.txt", 3e-9)


def test_short_run_fails():
    with pytest.raises(measure.MeasureError, match="stopped"):
        lockwin.load_waves(CASES / "lockwin_short.txt", 10e-9)


def test_missing_table_fails():
    with pytest.raises(measure.MeasureError):
        lockwin.load_waves(CASES / "no_such_lockwin_table.txt", 1e-9)


def test_paced_windows():
    windows = lockwin.with_window([], 5.2e-9, 20e-9)
    assert len(windows) == 1
    assert windows[0] == pytest.approx((5.2e-9 - lockwin.PACE_AROUND[0], 5.2e-9 + lockwin.PACE_AROUND[1]))
    merged = lockwin.with_window(windows, 5.9e-9, 20e-9)
    assert len(merged) == 1 and merged[0][1] == pytest.approx(5.9e-9 + lockwin.PACE_AROUND[1])
    corners = lockwin.paced([(1e-9, 1.1e-9)], step=10e-12).split("(")[1].split()[::2]
    assert [float(c) for c in corners][1:] == pytest.approx(list(np.linspace(1e-9, 1.1e-9, 11)))
    assert lockwin.paced([]) == ""
    with pytest.raises(ValueError):
        lockwin.paced([(2e-9, 3e-9), (2.5e-9, 4e-9)])


def test_stall_time_is_read():
    log = 'doAnalyses: TRAN:  Timestep too small; time = 9.17136e-09, timestep = 6.25e-23: trouble with node "x"'
    assert float(lockwin.STALL_AT.search(log)[1]) == pytest.approx(9.17136e-9)


class StallingBench:
    """Stands in for spice.Bench: each run stalls at the next of `stalls` (s), then runs write clean waveforms of
    fb at `offsets` against a window of 40 ps either sign."""

    def __init__(self, folder, stalls, offsets):
        self.dir, self.vdd, self.stalls, self.offsets = folder, VDD, list(stalls), list(offsets)
        self.decks, self.said = [], []

    def run(self, name, body, steps=None, seed=None):
        from spice import BenchError
        self.decks.append((body, (self.dir / "stimulus.spice").read_text(), steps))
        if self.stalls:
            (self.dir / f"{name}.log").write_text(f"doAnalyses: TRAN:  Timestep too small; time = "
                                                  f"{self.stalls.pop(0):g}, timestep = 5e-22\n")
            raise BenchError(f"ngspice {name}: timestep too small")
        (self.dir / f"{name}.log").write_text("")
        offsets = self.offsets
        stop = float(re.search(r"\.tran 1p (\S+)", body)[1])
        t = np.arange(0, stop + STEP, STEP)
        ref_up = np.array([lockwin.tref(k) for k in range(len(offsets))])
        ref, fb = pulses(t, ref_up, T / 2), pulses(t, ref_up + np.array(offsets), lockwin.FB_HIGH)
        inwin = np.zeros_like(t)
        for k, e in enumerate(offsets):
            inwin[t >= ref_up[k] + T / 2 + 20e-12] = VDD * (abs(e) <= 40e-12)
        np.savetxt(self.dir / "waves.txt", np.column_stack([t, ref, fb, np.zeros_like(t), inwin]))

    def say(self, text):
        self.said.append(text)


def stalling_sweep(tmp_path, stalls, offsets=(20e-12, 60e-12, -60e-12, -20e-12)):
    bench = StallingBench(tmp_path, stalls, offsets)
    errors, verdicts = lockwin.sweep(bench, "first_x", list(offsets), None, lockwin.STEPS["first"])
    assert errors == pytest.approx(list(offsets), abs=0.05e-12)
    assert list(verdicts) == [1, 0, 0, 1]
    return bench


def test_a_run_that_does_not_stall_runs_once_with_the_lead_in_tolerances(tmp_path):
    bench = stalling_sweep(tmp_path, [])
    body, stimulus, _ = bench.decks[0]
    assert len(bench.decks) == 1 and "Vpace" not in stimulus
    assert f"chgtol={lockwin.LEAD[1]:g} trtol={lockwin.LEAD[0]}" in body
    assert f"stop when time > {lockwin.LEAD_END:.6g}" in body
    assert f"stop when time > {lockwin.POWER_ON:.6g}" in body
    assert f"option trtol={lockwin.LOOSE[0]} chgtol={lockwin.LOOSE[1]:g}" in body


def test_a_stall_in_the_lead_in_runs_again_tight_to_power_on(tmp_path):
    bench = stalling_sweep(tmp_path, [0.05e-9])
    body, stimulus, _ = bench.decks[1]
    assert len(bench.decks) == 2 and "Vpace" not in stimulus
    assert f"chgtol={lockwin.TIGHT[1]:g} trtol={lockwin.TIGHT[0]}" in body
    assert f"stop when time > {lockwin.POWER_ON:.6g}" in body
    assert "tight to 0.8 ns" in bench.said[0]


def test_a_second_stall_in_the_lead_in_runs_tight_through_every_edge(tmp_path):
    bench = stalling_sweep(tmp_path, [0.05e-9, 0.5e-9])
    body, _, steps = bench.decks[2]
    assert len(bench.decks) == 3 and steps == lockwin.STEPS["tight"]
    assert f"stop when time > {lockwin.tref(0) + lockwin.EDGE_WINDOW[0]:.6g}" in body


def test_a_stall_after_power_on_runs_again_paced_about_it(tmp_path):
    bench = stalling_sweep(tmp_path, [9.2e-9])
    body, stimulus, _ = bench.decks[1]
    assert len(bench.decks) == 2 and "Vpace" in stimulus
    assert f"chgtol={lockwin.LEAD[1]:g} trtol={lockwin.LEAD[0]}" in body
