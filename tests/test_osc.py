"""Tests of bench osc's own measurements."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
import osc  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def square(f, duty, t_end, level=0.7, points=40, delay=0.0):
    """A square wave of rate f and duty (share high), edges 2 % of a period long."""
    t = np.linspace(0, t_end, int(t_end * f * points) + 1)
    phase = ((t - delay) * f) % 1.0
    v = np.where(phase < duty, level, 0.0)
    return t, v


# ring_figures: f and duty over the last three periods, nan under three
def test_ring_figures_known_answer():
    t, v = square(4e9, 0.48, 2e-9, points=400)
    f, duty = osc.ring_figures(t, v, 0.35)
    assert f == pytest.approx(4e9, rel=1e-3)
    assert duty == pytest.approx(48, abs=0.5)


def test_ring_figures_inverted_wave_swaps_duty():
    t, v = square(4e9, 0.40, 2e-9, points=400)
    _, duty = osc.ring_figures(t, 0.7 - v, 0.35)
    assert duty == pytest.approx(60, abs=0.5)


def test_ring_figures_too_few_periods_is_nan():
    t, v = square(4e9, 0.5, 0.9e-9, points=400)
    f, duty = osc.ring_figures(t, v, 0.35)
    assert math.isnan(f) and math.isnan(duty)


def test_ring_figures_stopped_ring_is_nan():
    t = np.linspace(0, 2e-9, 500)
    assert all(math.isnan(x) for x in osc.ring_figures(t, np.full_like(t, 0.7), 0.35))


def test_ring_figures_three_whole_periods_are_enough():
    # four rising edges (0.1, 0.35, 0.6, 0.85 ns): the window opens on a running ring, no edge is dropped
    t, v = square(4e9, 0.48, 1.0e-9, points=400, delay=0.1e-9)
    f, duty = osc.ring_figures(t, v, 0.35)
    assert f == pytest.approx(4e9, rel=1e-3)
    assert duty == pytest.approx(48, abs=0.5)


def test_ring_figures_take_the_last_periods():
    # 3 GHz for 1 ns, then 4 GHz: the last three periods give 4 GHz, not a mean of the two
    t1, v1 = square(3e9, 0.5, 1.0e-9, points=400)
    t2, v2 = square(4e9, 0.5, 1.0e-9, points=400)
    t, v = np.concatenate([t1, 1.0e-9 + t2[1:]]), np.concatenate([v1, v2[1:]])
    f, _ = osc.ring_figures(t, v, 0.35)
    assert f == pytest.approx(4e9, rel=1e-3)


def test_ring_figures_from_a_table_case():
    table = measure.load_table(CASES / "osc_ring.dat", 2)
    f, duty = osc.ring_figures(table[:, 0], table[:, 1], 0.35)
    assert f == pytest.approx(5e9, rel=2e-3)
    assert duty == pytest.approx(45, abs=0.5)


# SURVEY: f and duty over the last two periods from an edge of either kind, nan under two
def test_ring_figures_survey_known_answer():
    t, v = square(4e9, 0.46, 2e-9, points=400)
    f, duty = osc.ring_figures(t, v, 0.35, osc.SURVEY)
    assert f == pytest.approx(4e9, rel=1e-3)
    assert duty == pytest.approx(46, abs=0.5)


def test_ring_figures_survey_window_ends_on_either_edge():
    # 2.6 periods from 0.05 periods in: the last edge is a fall, two periods back from it is the window's first edge
    for delay, duty in [(0.05e-9 / 4, 0.54), (0.6e-9 / 4, 0.46)]:
        t, v = square(4e9, duty, osc.SURVEY.window() / 4e9, points=400, delay=delay)
        f, got = osc.ring_figures(t, 0.7 - v, 0.35, osc.SURVEY)
        assert f == pytest.approx(4e9, rel=2e-3)
        assert got == pytest.approx(100 * (1 - duty), abs=0.5)


def test_ring_figures_survey_too_few_periods_and_stopped_ring_are_nan():
    t, v = square(4e9, 0.5, 0.45e-9, points=400)
    assert all(math.isnan(x) for x in osc.ring_figures(t, v, 0.35, osc.SURVEY))
    t = np.linspace(0, 2e-9, 500)
    assert all(math.isnan(x) for x in osc.ring_figures(t, np.full_like(t, 0.7), 0.35, osc.SURVEY))


def test_survey_window_holds_its_periods_at_the_lowest_rate():
    assert osc.SURVEY.window() == pytest.approx(osc.SURVEY.periods + 0.65)
    assert osc.FULL.window() == pytest.approx(osc.WINDOW_PERIODS)


def test_garbled_table_fails(tmp_path):
    bad = tmp_path / "ring.dat"
    bad.write_text("0 0.1\n1e-12 nonsense\n")
    with pytest.raises(measure.MeasureError):
        measure.load_table(bad, 2)


# overlap of adjacent bands
def test_overlap_known_answer():
    assert osc.overlap_pct((3.0, 4.0), (3.8, 5.0)) == pytest.approx(20.0)


def test_overlap_takes_the_narrower_band():
    assert osc.overlap_pct((3.0, 4.0), (3.9, 4.4)) == pytest.approx(20.0)


def test_overlap_gap_is_negative():
    assert osc.overlap_pct((3.0, 4.0), (4.5, 5.5)) == pytest.approx(-50.0)


def test_overlap_of_a_dead_band_is_nan():
    assert math.isnan(osc.overlap_pct((3.0, 3.0), (3.5, 4.0)))


# band step
def test_step_known_answer_both_directions():
    assert osc.step_pct(5e9, 5.5e9) == pytest.approx(10.0)
    assert osc.step_pct(5.5e9, 5e9) == pytest.approx(100 * (1 - 5 / 5.5))


# figures of one sample
def bands_of(ratio, width, f0=2.5e9, vl=0.2, vm=0.35, vh=0.5, duty=50.0):
    curves = {}
    for b in osc.BANDS:
        f = f0 * ratio ** b
        curves[(b, vl)] = (f * (1 - width / 2), duty)
        curves[(b, vm)] = (f, duty)
        curves[(b, vh)] = (f * (1 + width / 2), duty)
    return curves


def test_sample_figures_known_band_set():
    s = osc.sample_figures(bands_of(1.10, 0.30), 0.2, 0.35, 0.5)
    assert s["f_min"] == pytest.approx(2.5e9 * 0.85)
    assert s["f_max"] == pytest.approx(2.5e9 * 1.1 ** 15 * 1.15)
    assert s["step"] == pytest.approx(10.0)
    assert s["width"] == pytest.approx(30.0)
    # band b reaches 1.15 f_b, band b+1 starts at 0.85 * 1.1 f_b: overlap 0.215 of the narrower 0.30 f_b
    assert s["overlap"] == pytest.approx(100 * (1.15 - 0.935) / 0.30)
    assert s["rising"] == 1.0


def test_sample_figures_uneven_step_found():
    curves = bands_of(1.10, 0.30)
    for v in (0.2, 0.35, 0.5):
        f, d = curves[(8, v)]
        for b in range(8, 16):
            curves[(b, v)] = (curves[(b, v)][0] * 1.08, d)
    s = osc.sample_figures(curves, 0.2, 0.35, 0.5)
    assert s["step"] == pytest.approx(100 * (1.1 * 1.08 - 1))


def test_sample_figures_falling_band_flagged():
    curves = bands_of(1.10, 0.30)
    curves[(9, 0.35)] = (curves[(7, 0.35)][0], 50.0)
    assert osc.sample_figures(curves, 0.2, 0.35, 0.5)["rising"] == 0.0


def test_sample_figures_partial_sample():
    curves = bands_of(1.10, 0.30)
    part = {p: curves[p] for p in [(0, 0.2), (0, 0.35), (15, 0.35), (15, 0.5)]}
    s = osc.sample_figures(part, 0.2, 0.35, 0.5)
    assert set(s) == {"f_min", "f_max", "top", "bottom", "duty_min", "duty_max"}


def test_sample_figures_dead_ring_is_nan():
    curves = bands_of(1.10, 0.30)
    curves[(0, 0.2)] = (math.nan, math.nan)
    s = osc.sample_figures(curves, 0.2, 0.35, 0.5)
    assert math.isnan(s["f_min"]) and math.isnan(s["overlap"])


# worst over samples, in both orders
def test_worst_figures_both_orders():
    good = osc.sample_figures(bands_of(1.10, 0.30), 0.2, 0.35, 0.5)
    bad = osc.sample_figures(bands_of(1.10, 0.20, f0=2.8e9, duty=56.0), 0.2, 0.35, 0.5)
    for samples in ([good, bad], [bad, good]):
        w = osc.worst_figures(samples)
        assert w["f_min_ghz"] == pytest.approx(2.8 * 0.9)
        assert w["f_max_ghz"] == pytest.approx(2.5 * 1.1 ** 15 * 1.15)
        assert w["width_min_pct"] == pytest.approx(20.0)
        assert w["duty_max_pct"] == pytest.approx(56.0)
        assert w["duty_min_pct"] == pytest.approx(50.0)
        assert w["f_bottom_vmid_ghz"] == pytest.approx(2.8)
        assert w["f_top_vmid_ghz"] == pytest.approx(2.5 * 1.1 ** 15)


def test_worst_figures_nan_when_a_sample_has_none():
    good = osc.sample_figures(bands_of(1.10, 0.30), 0.2, 0.35, 0.5)
    dead = dict(good, f_min=math.nan)
    assert math.isnan(osc.worst_figures([good, dead])["f_min_ghz"])
    assert math.isnan(osc.worst_figures([dead, good])["f_min_ghz"])


def test_worst_figures_skips_samples_without_the_points():
    good = osc.sample_figures(bands_of(1.10, 0.30), 0.2, 0.35, 0.5)
    seed = {"f_min": 2.9e9}
    assert osc.worst_figures([good, seed])["f_min_ghz"] == pytest.approx(2.9)
    assert osc.worst_figures([seed, good])["overlap_min_pct"] == pytest.approx(good["overlap"])


# compliance range from the pump's currents
def test_compliance_known_answer():
    grid = np.arange(0.1, 0.61, 0.05)
    up = 40e-6 * (1 - np.clip(grid - 0.45, 0, None))          # falls 1 %/10 mV above 0.45 V
    dn = 40e-6 * (1 - np.clip(0.25 - grid, 0, None) * 2)      # falls 2 %/10 mV below 0.25 V
    low, high = osc.compliance_edges(grid, up, dn, 0.35, tolerance=0.10)
    assert low == pytest.approx(0.20, abs=1e-9)
    assert high == pytest.approx(0.55, abs=1e-9)


def test_compliance_takes_the_worse_current():
    grid = np.arange(0.1, 0.61, 0.05)
    flat = np.full(grid.shape, 40e-6)
    sag = 40e-6 * (1 - np.clip(0.3 - grid, 0, None) * 2)
    assert osc.compliance_edges(grid, flat, sag, 0.35, 0.10)[0] == pytest.approx(0.25)
    assert osc.compliance_edges(grid, sag, flat, 0.35, 0.10)[0] == pytest.approx(0.25)


def test_compliance_swapped_sign_fails():
    grid = np.arange(0.1, 0.61, 0.05)
    with pytest.raises(measure.MeasureError):
        osc.compliance_edges(grid, np.full(grid.shape, 40e-6), np.full(grid.shape, -40e-6), 0.35)


def test_compliance_vmid_outside_grid_fails():
    grid = np.arange(0.4, 0.61, 0.05)
    with pytest.raises(measure.MeasureError):
        osc.compliance_edges(grid, np.full(grid.shape, 40e-6), np.full(grid.shape, 40e-6), 0.35)


def test_compliance_range_reaching_the_grid_end_stops_there():
    grid = np.arange(0.1, 0.61, 0.05)
    flat = np.full(grid.shape, 40e-6)
    assert osc.compliance_edges(grid, flat, flat, 0.35) == (pytest.approx(0.1), pytest.approx(0.6))


# run lengths from a probe
def test_interpolate_guess_geometric():
    probe = {(0, 0.35): (2e9, 50), (8, 0.35): (4e9, 50), (15, 0.35): (8e9, 50)}
    guess = osc.interpolate_guess(probe, [4, 12], [0.35])
    assert guess[(4, 0.35)] == pytest.approx(2e9 * 2 ** 0.5)
    assert guess[(12, 0.35)] == pytest.approx(4e9 * 2 ** (4 / 7))


# supply power and the rail flags' trip points
def test_mean_power_known_answer_and_sign():
    t = np.linspace(0, 1e-9, 101)
    i = np.where(t < 0.5e-9, -2e-3, -1e-3)          # ngspice: a source delivering current reads negative
    assert osc.mean_power(t, i, 0.7) == pytest.approx(0.7 * 1.5e-3, rel=0.02)
    assert osc.mean_power(t, -i, 0.7) == pytest.approx(-0.7 * 1.5e-3, rel=0.02)


def test_mean_power_garbled_fails():
    with pytest.raises(measure.MeasureError):
        osc.mean_power([0.0], [1e-3], 0.7)
    with pytest.raises(measure.MeasureError):
        osc.mean_power([0.0, 2e-9, 1e-9], [1e-3, 1e-3, 1e-3], 0.7)


def test_trip_points_known_answer():
    v = np.linspace(0, 0.7, 351)
    vhi = np.where(v > 0.51, 0.7, 0.0)
    vlo = np.where(v < 0.20, 0.7, 0.0)
    hi, lo = osc.trip_points(v, vhi, vlo, 0.35)
    assert hi == pytest.approx(0.51, abs=0.003)
    assert lo == pytest.approx(0.20, abs=0.003)


def test_trip_points_swapped_flags_fail():
    v = np.linspace(0, 0.7, 351)
    vhi = np.where(v > 0.51, 0.7, 0.0)
    vlo = np.where(v < 0.20, 0.7, 0.0)
    with pytest.raises(measure.MeasureError):
        osc.trip_points(v, vlo, vhi, 0.35)


def test_trip_points_crossed_ranges_fail():
    v = np.linspace(0, 0.7, 701)
    vhi = np.where(v > 0.20, 0.7, 0.0)
    vlo = np.where(v < 0.50, 0.7, 0.0)
    with pytest.raises(measure.MeasureError):
        osc.trip_points(v, vhi, vlo, 0.35)


def test_trip_points_twice_fails():
    v = np.linspace(0, 0.7, 701)
    vhi = np.where(v > 0.51, 0.7, 0.0)
    vlo = np.where(v < 0.20, 0.7, 0.0)
    vhi[100:120] = 0.7
    with pytest.raises(measure.MeasureError):
        osc.trip_points(v, vhi, vlo, 0.35)


# the schedule of a band's points: pinned after each step, held, let go in steps, then measured
def test_schedule_windows_follow_the_hold():
    targets = lambda v: (0.3 + v / 10, 0.4 - v / 10)
    waves, windows, stop = osc.schedule([0.2, 0.35], [(2e9, 2.2e9), (4e9, 4.4e9)], targets)
    (a0, b0), (a1, b1) = windows
    hold_off = [t for t, level in waves["vhold"] if level == 0]
    # the first point's window opens after the restore's RESTORE_PERIODS and its release, past the hold's release
    periods = osc.HOLD_PERIODS + 2 * osc.RELEASE_PERIODS + osc.RESTORE_PERIODS
    assert a0 == pytest.approx(6 * osc.T_EDGE + periods / 2e9)
    hold_on = [t for (t, level), (_, before) in zip(waves["vhold"][1:], waves["vhold"][:-1]) if level == 1 and before == 0]
    # the second point, after its step, is held HOLD_PERIODS before its release
    assert a1 == pytest.approx(hold_on[0] + osc.T_PIN + 3 * osc.T_EDGE + (osc.HOLD_PERIODS + osc.RELEASE_PERIODS) / 4e9)
    assert b0 - a0 == pytest.approx(osc.WINDOW_PERIODS / 2e9)
    assert b1 - a1 == pytest.approx(osc.WINDOW_PERIODS / 4e9)
    assert b0 <= a1 and b1 == pytest.approx(stop)
    assert min(hold_off) == pytest.approx(4 * osc.T_EDGE + (osc.HOLD_PERIODS + osc.RELEASE_PERIODS) / 2e9)
    restore_off = [t for t, level in waves["vrs"] if level == 0]
    assert max(restore_off) == pytest.approx(stop + 1e-12) and a0 in restore_off   # the window opens as it has let go
    # vctrl and the hold's targets step together at the second point, while the ring is pinned
    step = [t for (t, v), (_, w) in zip(waves["vc"][1:], waves["vc"][:-1]) if v != w][0]
    assert step == pytest.approx(b0 + osc.T_EDGE)
    assert dict(waves["vtbn"])[step] == pytest.approx(targets(0.35)[0])
    assert dict(waves["vpin"])[step] == 1


def test_schedule_hold_lets_go_in_falling_steps_over_its_release():
    waves, windows, _ = osc.schedule([0.2], [(2e9, 2.2e9)], lambda v: (0.3, 0.4))
    hold = waves["vhold"]
    held = [t for t, level in hold if level == 1]
    steps = [(t, level) for t, level in hold if 0 < level < 1]
    assert len(steps) == len(osc.RELEASE)
    assert all(b[1] < a[1] for a, b in zip(steps, steps[1:]))           # each step weaker than the one before
    assert max(held) == pytest.approx(osc.T_EDGE + osc.T_EDGE + osc.HOLD_PERIODS / 2e9)
    assert steps[-1][0] - steps[0][0] == pytest.approx(osc.RELEASE_PERIODS / 2e9)
    assert windows[0][0] >= steps[-1][0]                                 # measured only once it has let go


def test_schedule_restore_at_the_first_point_only():
    waves, windows, _ = osc.schedule([0.2, 0.35], [(2e9, 2.2e9), (4e9, 4.4e9)], lambda v: (0.3, 0.4))
    gain = osc.restore_gain(osc.period((2e9, 2.2e9)))
    on = [t for t, level in waves["vrs"] if level == pytest.approx(gain)]
    assert min(on) == pytest.approx(2 * osc.T_EDGE)                     # from the pins' release
    steps = [level for t, level in waves["vrs"] if 0 < level < gain * 0.999]
    assert len(steps) == len(osc.RELEASE) - 1 and all(b < a for a, b in zip(steps, steps[1:]))
    assert all(level == 0 for t, level in waves["vrs"] if t >= windows[0][0])   # off in both windows
    # its integrator runs from the pins' release until the restore has let go, and rests in the windows
    ri = waves["vri"]
    assert min(t for t, level in ri if level == 1) == pytest.approx(2 * osc.T_EDGE)
    assert max(t for t, level in ri if level == 1) == pytest.approx(windows[0][0])
    assert all(level == 0 for t, level in ri if t > windows[0][0] + osc.T_EDGE)


def test_restore_gain_known_answer():
    # RESTORE_C / period per volt of the mean, the mean read as (integral over a period) / RESTORE_SCALE * period
    assert osc.restore_gain(1e-10) == pytest.approx(osc.RESTORE_C * osc.RESTORE_SCALE / 1e-20)
    assert osc.restore_gain(2e-10) == pytest.approx(osc.restore_gain(1e-10) / 4)
    assert osc.period((4e9, 9e9)) == pytest.approx(1 / 6e9)


def test_schedule_times_rise():
    waves, _, _ = osc.schedule([0.2, 0.35, 0.5], [(2e9, 2.2e9)] * 3, lambda v: (0.3, 0.4))
    for wave in waves.values():
        times = [t for t, _ in wave]
        assert all(b > a for a, b in zip(times, times[1:]))


def test_alter_pwl_gives_each_source_its_wave_in_order():
    lines = osc.alter_pwl({"vc": [(0.0, 0.35), (1e-9, 0.4)], "vpin": [(0.0, 1)]})
    assert lines == ["alter @vc[pwl] = [ 0 0.35 1e-09 0.4 ]", "alter @vpin[pwl] = [ 0 1 ]"]


# runs sized by ranges, and the points that run again
def fake_runs(monkeypatch, answers):
    """_shifted_run replaced: each call returns answers[call][point] as (f, rough); the calls' ranges are kept."""
    calls = []

    def run(bench, ranges, seed, tag, timing=osc.FULL):
        calls.append((dict(ranges), tag))
        got = answers[len(calls) - 1]
        return ({p: (got[p][0], 50.0) for p in ranges}, {p: got[p][1] for p in ranges})
    monkeypatch.setattr(osc, "_shifted_run", run)
    return calls


class Quiet:
    vdd = 0.7

    def say(self, text):
        pass


def test_measured_runs_again_outside_the_range(monkeypatch):
    a, b = (0, 0.2), (15, 0.5)
    calls = fake_runs(monkeypatch, [{a: (2.0e9, 2.0e9), b: (12e9, 12e9)}, {b: (12.1e9, 12.1e9)}])
    got = osc.measured(Quiet(), {a: (1.8e9, 2.2e9), b: (9e9, 11e9)})
    assert got[a][0] == 2.0e9 and got[b][0] == 12.1e9
    assert list(calls[1][0]) == [b]
    assert calls[1][0][b] == (pytest.approx(0.97 * 12e9), pytest.approx(1.03 * 12e9))
    assert calls[1][1] == "again"


def test_measured_short_window_runs_again_by_its_rough_rate_or_wider(monkeypatch):
    a, b = (0, 0.2), (15, 0.5)
    nan = math.nan
    calls = fake_runs(monkeypatch, [{a: (nan, 1.5e9), b: (nan, nan)}, {a: (1.5e9, 1.5e9), b: (nan, nan)}])
    got = osc.measured(Quiet(), {a: (1.8e9, 2.2e9), b: (9e9, 11e9)})
    assert calls[1][0][a] == (pytest.approx(0.9 * 1.5e9), pytest.approx(1.1 * 1.5e9))
    assert calls[1][0][b] == (pytest.approx(3e9), pytest.approx(33e9))
    assert got[a][0] == 1.5e9 and math.isnan(got[b][0])                 # still none: nan, so the rows fail


def test_point_curves_sizes_unknown_points_from_a_measured_middle_one(monkeypatch):
    points = [(0, 0.35), (8, 0.35), (15, 0.35)]
    est = {p: osc._estimate(Quiet(), *p) for p in points}
    calls = fake_runs(monkeypatch, [{(8, 0.35): (1.1 * est[(8, 0.35)], nan)} for nan in [math.nan]] +
                      [{p: (1.1 * est[p], math.nan) for p in points}])
    got = osc.point_curves(Quiet(), points)
    assert list(calls[0][0]) == [(8, 0.35)]                              # the middle one first, from the plan
    assert calls[0][0][(8, 0.35)] == (pytest.approx(osc.PLAN_LOW * est[(8, 0.35)]),
                                      pytest.approx(osc.PLAN_HIGH * est[(8, 0.35)]))
    for p in [(0, 0.35), (15, 0.35)]:                                   # the others about the plan scaled by 1.1
        assert calls[1][0][p] == (pytest.approx(osc.PLANNED[0] * 1.1 * est[p]), pytest.approx(osc.PLANNED[1] * 1.1 * est[p]))
    assert (8, 0.35) not in calls[1][0]
    assert got[(8, 0.35)][0] == pytest.approx(1.1 * est[(8, 0.35)]) and set(got) == set(points)


def test_point_curves_guess_sets_the_range(monkeypatch):
    p = (4, 0.3)
    calls = fake_runs(monkeypatch, [{p: (3.1e9, math.nan)}])
    osc.point_curves(Quiet(), [p], guess={p: 3e9}, spread=(0.9, 1.2))
    assert calls[0][0][p] == (pytest.approx(2.7e9), pytest.approx(3.6e9))


# the bias's sweep, run again from its high end on a singular-matrix warning
class SweepBench(Quiet):
    """bench.run replaced: the first `failing` decks fail with `first_error` (None: they pass); a passing deck writes a table of
    vbn = 0.3 + v / 10 and vbp = 0.4 - v / 10 in the deck's own sweep order."""

    def __init__(self, folder, first_error, failing=1):
        self.dir, self.first_error, self.decks, self.failing = folder, first_error, [], failing

    def run(self, name, body, seed=None):
        self.decks.append(body)
        (self.dir / f"{name}.log").write_text("log")
        if len(self.decks) <= self.failing and self.first_error:
            raise osc.BenchError(f"ngspice {name}: {self.first_error}; see {name}.log")
        start, stop, step = [float(x) for x in body.split("dc vc ")[1].split()[:3]]
        v = np.arange(start, stop + step / 2, step)
        np.savetxt(self.dir / f"{name}.dat", np.column_stack([v, 0.3 + v / 10, v, 0.4 - v / 10]))


def test_bias_targets_known_answer(tmp_path):
    bench = SweepBench(tmp_path, None)
    at = osc.bias_targets(bench, [0.2, 0.5])
    assert at(0.2) == (pytest.approx(0.32), pytest.approx(0.38))
    assert at(0.5) == (pytest.approx(0.35), pytest.approx(0.35))
    assert len(bench.decks) == 1


def test_bias_targets_singular_matrix_runs_again_from_the_high_end(tmp_path):
    bench = SweepBench(tmp_path, "Warning: singular matrix")
    at = osc.bias_targets(bench, [0.2, 0.5])
    assert len(bench.decks) == 2 and float(bench.decks[1].split("dc vc ")[1].split()[2]) < 0
    assert (tmp_path / "bias_dc.from_low.log").exists()
    assert at(0.2) == (pytest.approx(0.32), pytest.approx(0.38))        # the falling sweep read in vctrl's order
    assert at(0.35) == (pytest.approx(0.335), pytest.approx(0.365))


def test_bias_targets_singular_at_both_ends_runs_half_a_step_wider(tmp_path):
    bench = SweepBench(tmp_path, "Warning: singular matrix", failing=2)
    at = osc.bias_targets(bench, [0.2, 0.5])
    sweeps = [[float(x) for x in deck.split("dc vc ")[1].split()[:3]] for deck in bench.decks]
    assert len(sweeps) == 3 and sweeps[2][2] > 0
    assert sweeps[2][0] == pytest.approx(sweeps[0][0] - osc.BIAS_STEP / 2)
    assert sweeps[2][1] == pytest.approx(sweeps[0][1] + osc.BIAS_STEP / 2)
    assert (tmp_path / "bias_dc.from_low.log").exists() and (tmp_path / "bias_dc.from_high.log").exists()
    assert at(0.2) == (pytest.approx(0.32), pytest.approx(0.38))


def test_bias_targets_singular_at_every_try_fails(tmp_path):
    bench = SweepBench(tmp_path, "Warning: singular matrix", failing=9)
    with pytest.raises(osc.BenchError):
        osc.bias_targets(bench, [0.2, 0.5])
    assert len(bench.decks) == 4


def test_bias_targets_other_failures_and_points_outside_fail(tmp_path):
    with pytest.raises(osc.BenchError):
        osc.bias_targets(SweepBench(tmp_path, "Timestep too small"), [0.2, 0.5])
    at = osc.bias_targets(SweepBench(tmp_path, None), [0.2, 0.5])
    with pytest.raises(measure.MeasureError):
        at(0.7)


# a band run's transients that stopped early, and the bands that run again
STALL_LOG = "doAnalyses: TRAN:  Timestep too small; time = 4.7e-09: trouble with node \"iref\"\ntran simulation(s) aborted\n"


def write_band(path, stop):
    np.savetxt(path, np.column_stack([np.linspace(0, stop, 50), np.zeros(50)]))


def test_stopped_bands_finds_the_short_and_missing_tables(tmp_path):
    write_band(tmp_path / "b0.dat", 4.7e-9)
    write_band(tmp_path / "b8.dat", 9e-9)
    tables = {0: (tmp_path / "b0.dat", 9e-9), 8: (tmp_path / "b8.dat", 9e-9), 15: (tmp_path / "b15.dat", 3e-9)}
    assert osc.stopped_bands(STALL_LOG, tables) == {0, 15}


def test_stopped_bands_other_errors_are_not_stalls(tmp_path):
    write_band(tmp_path / "b0.dat", 4.7e-9)
    tables = {0: (tmp_path / "b0.dat", 9e-9)}
    assert osc.stopped_bands(STALL_LOG + "Error: unknown subckt: vco\n", tables) is None


def test_stopped_bands_a_warning_before_convergence_stops_none_a_stall_every_band(tmp_path):
    write_band(tmp_path / "b0.dat", 9e-9)
    write_band(tmp_path / "b8.dat", 9e-9)
    tables = {0: (tmp_path / "b0.dat", 9e-9), 8: (tmp_path / "b8.dat", 9e-9)}
    assert osc.stopped_bands("Warning: singular matrix:  check nodes n1\n", tables) == set()
    assert osc.stopped_bands(STALL_LOG, tables) == {0, 8}


def test_shifted_run_runs_only_the_stopped_points_again(monkeypatch):
    calls = []

    def band_run(bench, ranges, seed, tag, fine, timing):
        calls.append((sorted(ranges), tag, fine))
        stopped = {p for p in ranges if p[0] == 0} if len(calls) < 3 else set()
        return ({p: (1e9 * (p[0] + 1), 50.0) for p in ranges}, {p: 1e9 for p in ranges}, stopped)
    monkeypatch.setattr(osc, "_band_run", band_run)
    ranges = {(0, 0.2): (1e9, 2e9), (0, 0.5): (2e9, 3e9), (8, 0.2): (3e9, 4e9)}
    curves, _ = osc._shifted_run(Quiet(), ranges, None, "probe", osc.SURVEY)
    assert calls[0][0] == [(0, 0.2), (0, 0.5), (8, 0.2)]
    assert calls[1][0] == [(0, pytest.approx(0.201)), (0, pytest.approx(0.501))] and calls[1][1] == "probe_up1mv"
    assert calls[2][1] == "probe_up2mv" and calls[2][2] > calls[1][2] > 1
    assert set(curves) == set(ranges) and curves[(8, 0.2)][0] == 9e9


def test_shifted_run_fails_when_every_try_stopped(monkeypatch):
    monkeypatch.setattr(osc, "_band_run", lambda bench, ranges, seed, tag, fine, timing: ({}, {}, set(ranges)))
    with pytest.raises(osc.BenchError):
        osc._shifted_run(Quiet(), {(0, 0.2): (1e9, 2e9)}, None, "", osc.FULL)


def test_bias_targets_sweep_serves_the_runs_inside_it(tmp_path):
    bench = SweepBench(tmp_path, None)
    osc.bias_targets(bench, [0.15, 0.7])
    at = osc.bias_targets(bench, [0.2, 0.5])
    assert len(bench.decks) == 1 and at(0.5) == (pytest.approx(0.35), pytest.approx(0.35))
    osc.bias_targets(bench, [0.1, 0.5])
    osc.bias_targets(bench, [0.2, 0.5], seed=101)
    assert len(bench.decks) == 3


# a band's operating point guessed from another band's
OP_LOG = """Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        0.7
iref                                  0.252142
b0                                         0.7
xv.b0n                                       0
xv.s0                                      0.7
xv.x1.u00                                    0
xv.x1.g1                                 0.698
xv.x1.nin#dnode                          0.123
vsup#branch                        -0.00221936


No. of Data Rows : 417
"""


def test_operating_point_reads_the_nodes_not_the_branches_or_inner_nodes():
    assert osc.operating_point(OP_LOG) == {"vdd": 0.7, "iref": 0.252142, "b0": 0.7, "xv.b0n": 0.0, "xv.s0": 0.7,
                                           "xv.x1.u00": 0.0, "xv.x1.g1": 0.698}
    assert osc.operating_point("no such table") == {}


def test_op_guess_sets_the_band_nodes_it_has():
    nodes = osc.operating_point(OP_LOG)
    guess = osc.op_guess(nodes, 6, 0.7)                               # band 6: b = 0110, quarter 1
    assert guess["iref"] == 0.252142 and guess["vdd"] == 0.7
    assert guess["b0"] == 0 and guess["xv.b0n"] == pytest.approx(0.7)
    assert guess["xv.s0"] == 0 and guess["xv.x1.g1"] == 0              # quarter 1 on: its switch node low
    assert guess["xv.x1.u00"] == pytest.approx(0.699)                   # quarter 0 off: its plates high
    assert set(guess) == set(nodes)
    assert osc.op_guess(nodes, 1, 0.7)["xv.x1.u00"] == pytest.approx(0.699)   # b0 = 1: Cu0 off
    assert osc.op_guess(nodes, 2, 0.7)["xv.x1.u00"] == 0                      # quarter 0, b0 = 0: Cu0 on


def test_nodeset_lines_continue_every_node():
    text = osc.nodeset_lines({f"n{k}": k / 10 for k in range(8)}, per_line=3)
    lines = text.split("\n")
    assert lines[0].startswith(".nodeset v(n0)=0 ") and all(x.startswith("+ ") for x in lines[1:])
    assert len(lines) == 3 and text.count("v(") == 8 and "v(n7)=0.7" in text


def test_schedule_shorter_restore_opens_the_first_window_earlier():
    _, long, _ = osc.schedule([0.2], [(2e9, 2.2e9)], lambda v: (0.3, 0.4))
    _, short, _ = osc.schedule([0.2], [(2e9, 2.2e9)], lambda v: (0.3, 0.4), restore=0.5)
    assert long[0][0] - short[0][0] == pytest.approx((osc.RESTORE_PERIODS - 0.5) / 2e9)


def test_behavioural_gives_the_waves_sources_as_functions_of_time():
    lines = ["vc vctrl vss pwl(0 0 1 0)", "vpin pin vss pwl(0 0 1 0)", "vsup vdd 0 {vsup}"]
    out = osc.behavioural(lines, {"vc": [(0.0, 0.35), (1e-9, 0.35)], "vpin": [(0.0, 1), (2e-11, 0)]})
    assert out == ["bvc vctrl vss v = pwl(time, 0, 0.35, 1e-09, 0.35)", "bvpin pin vss v = pwl(time, 0, 1, 2e-11, 0)",
                   "vsup vdd 0 {vsup}"]


def test_survey_shortens_its_longest_step_at_a_fast_corner_only():
    assert osc.survey(0.85) == osc.SURVEY
    assert osc.survey(1.12).longest == pytest.approx(15e-12 / 1.12 ** 2)
    assert osc.survey(1.12)._replace(longest=osc.SURVEY.longest) == osc.SURVEY


def tuning_rows(f_of):
    return ["band,vctrl_v,f_ghz,duty_pct"] + [f"{b},{v:.4f},{f_of(b, v):.5f},50.000"
                                              for b in range(16) for v in (0.5, 0.2, 0.35)]


def test_read_tuning_known_answer(tmp_path):
    path = tmp_path / "tuning.csv"
    path.write_text("\n".join(tuning_rows(lambda b, v: 2.0 * 1.1 ** b * (1 + v))) + "\n")
    table = osc.read_tuning(path)
    v, f = table[3]
    assert list(v) == [0.2, 0.35, 0.5]
    assert f[0] == pytest.approx(2.0 * 1.1 ** 3 * 1.2, rel=1e-5)
    assert table[15][1][-1] > table[0][1][-1] * 4


def test_read_tuning_garbled_short_or_missing_fails(tmp_path):
    with pytest.raises(osc.measure.MeasureError, match="unparsed"):
        osc.read_tuning(CASES / "tuning_garbled.csv")
    short = tmp_path / "short.csv"
    short.write_text("\n".join(tuning_rows(lambda b, v: 3.0)[:-3]) + "\n")
    with pytest.raises(osc.measure.MeasureError, match="every band"):
        osc.read_tuning(short)
    zero = tmp_path / "zero.csv"
    zero.write_text("\n".join(tuning_rows(lambda b, v: 0.0)) + "\n")
    with pytest.raises(osc.measure.MeasureError, match="no frequency"):
        osc.read_tuning(zero)
    with pytest.raises(osc.measure.MeasureError, match="no such table"):
        osc.read_tuning(tmp_path / "none.csv")
