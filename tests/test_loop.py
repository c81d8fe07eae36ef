"""Tests of bench loop's own measurements."""
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402
import measure  # noqa: E402

CASES = ROOT / "tests" / "cases"
T_OSC = 1 / 6e9


def divider(n_list, t0=1e-9):
    """Oscillator rising edges at 6 GHz and fb edges after each count of n_list, 40 ps behind the edge."""
    osc = t0 + T_OSC * np.arange(sum(n_list) + 30)
    counts = np.concatenate(([0], np.cumsum(n_list)))
    return osc, osc[counts] + 40e-12


# osc counts against N
def test_counts_of_a_right_divider():
    osc, fb = divider([24] * 10)
    counts = loop.osc_counts(osc, fb)
    assert counts == [24] * 10
    assert loop.count_errors(counts, 24) == 0


def test_counts_catch_n_plus_and_minus_one():
    osc, fb = divider([24, 25, 24, 23, 24])
    assert loop.osc_counts(osc, fb) == [24, 25, 24, 23, 24]
    assert loop.count_errors(loop.osc_counts(osc, fb), 24) == 2


def test_counts_catch_a_halved_ratio():
    osc, fb = divider([12] * 6)
    assert loop.count_errors(loop.osc_counts(osc, fb), 24) == 6


def test_counts_need_two_fb_edges():
    with pytest.raises(measure.MeasureError):
        loop.osc_counts(np.arange(10) * T_OSC, [1e-9])
    with pytest.raises(measure.MeasureError):
        loop.count_errors([], 24)


# correction sign, from the phase the ring gains in each half
CANCELS = [0.0, 30, 18, 9, 4, 1, -61, -40, -22, -10, -3]      # ps: early half falls, late half rises


def ps(values):
    return np.array(values, float) * 1e-12


def test_sign_right_both_ways():
    assert loop.sign_ok(ps(CANCELS), 5) == 1


def test_sign_of_a_loop_that_overshoots_within_the_half():
    # the early offset cancelled in one edge and overshot: what the ff_hot cycles showed
    assert loop.sign_ok(ps([0.0, 30.4, -0.5, -16.6, -14.5, -9.2, -67.4, -19.9, 4.6, 3.0, -3.5]), 5) == 1


def test_sign_swapped_or_one_sided_fails():
    away = [0.0, 30, 42, 54, 66, 78, -61, -75, -90, -105, -120]        # the loop moves fb away both times
    assert loop.sign_ok(ps(away), 5) == 0
    drift = [0.0, 30, 31, 32, 33, 34, -26, -25, -24, -23, -22]       # a dead loop, the ring a little slow
    assert loop.sign_ok(ps(drift), 5) == 0
    flat = [0.0, 30, 30, 30, 30, 30, -30, -30, -30, -30, -30]
    assert loop.sign_ok(ps(flat), 5) == 0


def test_sign_reads_the_halves_where_they_are():
    # the halves swapped (late first) must not pass as a right loop
    assert loop.sign_ok(ps([0.0, -61, -40, -22, -10, -3, 30, 18, 9, 4, 1]), 5) == 0


def test_sign_without_a_figure_fails():
    errors = ps(CANCELS)
    errors[3] = math.nan
    with pytest.raises(measure.MeasureError):
        loop.sign_ok(errors, 5)
    with pytest.raises(measure.MeasureError):
        loop.sign_ok(ps(CANCELS[:8]), 5)
    with pytest.raises(measure.MeasureError):
        loop.sign_ok(ps(CANCELS), 0)


# power from the supply current
def test_power_of_a_known_current():
    t = np.linspace(0, 40e-9, 4001)
    i = np.full(t.shape, -2e-3)                  # 2 mA delivered by the source
    assert loop.power_mw(t, i, 0.7, 4e-9, 36e-9) == pytest.approx(1.4, rel=1e-9)


def test_power_averages_a_pulse_train():
    t = np.linspace(0, 40e-9, 40001)
    i = np.where((t % 4e-9) < 1e-9, -4e-3, 0.0)  # 4 mA for a quarter of each 4 ns cycle
    assert loop.power_mw(t, i, 0.7, 0.0, 40e-9) == pytest.approx(0.7, rel=2e-3)
    assert loop.power_mw(t, 2 * i, 0.7, 0.0, 40e-9) == pytest.approx(1.4, rel=2e-3)


def test_power_window_outside_the_run_fails():
    t = np.linspace(0, 40e-9, 101)
    with pytest.raises(measure.MeasureError):
        loop.power_mw(t, -np.ones_like(t), 0.7, 30e-9, 50e-9)
    with pytest.raises(measure.MeasureError):
        loop.power_mw(t, -np.ones_like(t), 0.7, 20e-9, 10e-9)


# lock time and lock held
def lock_case(bad_before=10, total=60, excursion=None):
    ref = 1e-9 + 4e-9 * np.arange(total)
    errors = np.full(total, 10e-12)
    errors[:bad_before] = 300e-12
    if excursion is not None:
        errors[excursion] = -60e-12
    return ref, errors


def test_lock_on_a_known_sequence():
    ref, errors = lock_case()
    lock_us, held = loop.lock_figures(ref, errors, 0.0)
    assert lock_us == pytest.approx(ref[10] * 1e6)
    assert held == 1


def test_lock_needs_32_edges_in_a_row():
    ref, errors = lock_case(total=41)
    errors[30] = 55e-12                         # breaks the first run of 32
    lock_us, _ = loop.lock_figures(ref, errors, 0.0)
    assert math.isnan(lock_us)
    ref, errors = lock_case(total=43)
    errors[10] = -51e-12                        # either sign counts
    lock_us, _ = loop.lock_figures(ref, errors, 0.0)
    assert lock_us == pytest.approx(ref[11] * 1e6)


def test_lock_held_sees_a_later_excursion_before_the_step_only():
    ref, errors = lock_case(excursion=50)
    assert loop.lock_figures(ref, errors, 0.0)[1] == 0
    assert loop.lock_figures(ref, errors, 0.0, t_end=ref[50])[1] == 1


def test_no_lock_reads_nan():
    ref, errors = lock_case(bad_before=60)
    lock_us, held = loop.lock_figures(ref, errors, 0.0)
    assert math.isnan(lock_us) and held == 0


def test_missing_fb_edges_are_not_in_lock():
    ref, errors = lock_case()
    errors[20] = math.nan
    lock_us, _ = loop.lock_figures(ref, errors, 0.0)
    assert lock_us == pytest.approx(ref[21] * 1e6)


# the step trace
def test_step_trace_removes_the_static_error():
    ref = 4e-9 * np.arange(80)
    errors = np.full(80, 5e-12)
    errors[50:] = 5e-12 - 200e-12 * np.exp(-np.arange(30) / 5)
    t, err, static = loop.step_trace(ref, errors, ref[50] - 1e-9)
    assert static == pytest.approx(5e-12)
    assert t[0] == 0 and t[1] == pytest.approx(4e-9)
    assert np.allclose(err, -200e-12 * np.exp(-np.arange(30) / 5), rtol=0, atol=1e-15)


def test_step_trace_carries_the_locks_tail_under_the_step():
    # the lock's tail: 1 ps static, 6 ps more decaying in 45 ns, running on under the step's response
    ref = 1e-9 + 4e-9 * np.arange(100)
    t_step = ref[60] - 1e-9
    tail = 1e-12 + 6e-12 * np.exp(-(ref - t_step) / 45e-9)
    response = np.where(ref >= t_step, -200e-12 * np.exp(-(ref - ref[60]) / 20e-9), 0.0)
    for sign in (1, -1):
        t, err, static = loop.step_trace(ref, sign * tail + response, t_step)
        assert static == pytest.approx(sign * 1e-12, abs=0.02e-12)
        assert np.max(np.abs(err - response[60:])) < 0.05e-12
    assert loop.lock_tail(ref, tail, t_step)[2] == pytest.approx(45e-9, rel=0.05)
    # the mean of the last edges alone would leave about 3 ps of the tail in the trace's end
    assert abs(np.mean(tail[44:60]) - tail[-1]) > 2e-12


def test_step_trace_needs_edges_either_side():
    ref = 4e-9 * np.arange(60)
    with pytest.raises(measure.MeasureError):
        loop.step_trace(ref, np.zeros(60), ref[30])
    with pytest.raises(measure.MeasureError):
        loop.step_trace(ref, np.zeros(60), ref[59] + 1e-9)
    errors = np.zeros(60)
    errors[45] = math.nan
    with pytest.raises(measure.MeasureError):
        loop.step_trace(ref, errors, ref[50])


def test_step_figures_of_known_traces():
    t = 4e-9 * np.arange(8)
    transistors = np.array([-200, -100, 30, 25, 10, 0, 0, 0]) * 1e-12
    model = np.array([-200, -90, 24, 12, 5, 0, 0, 0]) * 1e-12
    figures = loop.step_figures(t, transistors, t, model)
    # settling: 25 ps at 12 ns, 10 ps at 16 ns: 20 ps a third of the way; 24 at 8 ns, 12 at 12 ns likewise
    assert figures["settling_settle_ns"] == pytest.approx(12 + 4 / 3)
    assert figures["model_settle_ns"] == pytest.approx(8 + 4 / 3)
    assert figures["settling_peak_ps"] == pytest.approx(30) and figures["model_peak_ps"] == pytest.approx(24)
    assert figures["peak_err_pct"] == pytest.approx(20) and figures["settle_err_pct"] == pytest.approx(30)
    # both orders
    swapped = loop.step_figures(t, model, t, transistors)
    assert swapped["peak_err_pct"] == pytest.approx(25) and swapped["settling_peak_ps"] == pytest.approx(24)


def test_step_figures_refuse_traces_of_opposite_sign_or_empty():
    t = 4e-9 * np.arange(4)
    trace = np.array([-200, -50, 10, 0]) * 1e-12
    with pytest.raises(measure.MeasureError):
        loop.step_figures(t, -trace, t, trace)
    with pytest.raises(measure.MeasureError):
        loop.step_figures(t, trace, t[:0], trace[:0])
    with pytest.raises(ValueError):
        loop.step_figures(t, trace, t[:3], trace)


def test_model_settling_follows_the_runs_start_and_refuses_a_missing_one():
    v = np.linspace(0.15, 0.55, 9)
    band = np.column_stack([v, 6.0e9 + 5.0e9 * (v - 0.35)])
    params = loop.pll.Params(fref=250e6, N=24, R1=8.2e3, C1=10e-12, C2=0.29e-12,
                             icp_amps=[8e-6 * (1 + k) for k in range(8)], bands=[band] * 16,
                             vdd=0.7, vmid=0.35, v_hi=0.51, v_lo=0.2, t_reset=78e-12, icp_table=[4] * 16)
    ref = 1e-9 + 4e-9 * np.arange(120)
    ref[ref >= 250e-9] += 200e-12
    settle = {"ref": ref, "errors": np.full(120, 200e-12), "t_step": 250e-9, "t": np.zeros(40)}
    model = loop.model_settling(params, 11, 4, settle)
    assert len(model["t"]) == 40 and model["t"][0] == 0
    # the step's first error is -200 ps less the lock tail's remainder, taken off as the static error
    assert model["err"][0] == pytest.approx(-200e-12, abs=5e-12)
    assert model["lock_us"] < 0.25
    settle["errors"] = np.full(120, math.nan)
    with pytest.raises(measure.MeasureError):
        loop.model_settling(params, 11, 4, settle)


def ring_run(dip=0.03, t_dip=40.3e-9):
    """A ring whose rate is 250 MHz + 500 MHz/V (vctrl - 0.35), vctrl dipping at t_dip and relaxing in 2.3 ns;
    fb's edges where its exact phase crosses each whole cycle."""
    t = np.linspace(0, 100e-9, 200001)
    vctrl = np.where(t < t_dip, 0.35, 0.35 - dip * np.exp(-(t - t_dip) / 2.3e-9))
    cntl, rate = np.array([0.0, 0.35, 0.7]), np.array([75e6, 250e6, 425e6])
    f = np.interp(vctrl, cntl, rate)
    phase = np.concatenate(([0.0], np.cumsum((f[1:] + f[:-1]) / 2 * np.diff(t))))
    fb = np.interp(np.arange(1, int(phase[-1])), phase, t)
    return t, vctrl, fb, cntl, rate


def test_osc_edge_error_of_an_exact_ring_and_a_moved_edge():
    t, vctrl, fb, cntl, rate = ring_run()
    assert loop.osc_edge_error(t, vctrl, fb, cntl, rate, 40e-9, count=1, before=8) < 0.05e-12
    for shift in (10e-12, -10e-12):
        moved = fb.copy()
        moved[12] += shift                       # the edge after the dip's period: one period long, the next short
        assert loop.osc_edge_error(t, vctrl, moved, cntl, rate, 40e-9, count=1, before=8) == pytest.approx(
            10e-12, rel=0.02)
    # a steady offset before and after the step is the loop's static part, not the ring's error
    slow = fb + 1e-12 * np.arange(fb.size)
    assert loop.osc_edge_error(t, vctrl, slow, cntl, rate, 40e-9, count=1, before=8) < 0.2e-12


def test_osc_edge_error_at_the_rings_rate_sees_one_picosecond():
    # a 6 GHz ring, fb every 24 of its cycles, vctrl kicked 30 mV at each fb edge and relaxing in 1.6 ns
    t = np.linspace(0, 120e-9, 240001)
    cntl, rate = np.array([0.0, 0.35, 0.7]), np.array([2.85e9, 6.0e9, 9.15e9])
    vctrl = 0.35 + 0.03 * np.exp(-((t - 1e-9) % 4e-9) / 1.6e-9) * (t > 40e-9)
    f = np.interp(vctrl, cntl, rate)
    phase = np.concatenate(([0.0], np.cumsum((f[1:] + f[:-1]) / 2 * np.diff(t))))
    fb = np.interp(24 * np.arange(1, int(phase[-1] / 24)), phase, t)
    assert loop.osc_edge_error(t, vctrl, fb, cntl, rate, 40e-9, count=24, before=8) < 0.02e-12
    for shift in (1e-12, -1e-12):
        moved = fb.copy()
        moved[15] += shift
        assert loop.osc_edge_error(t, vctrl, moved, cntl, rate, 40e-9, count=24, before=8) == pytest.approx(
            1e-12, rel=0.05)
    # a ring that does not follow the kicks (fb every 4 ns) misses each period's integral, about 66 ps
    steady = 4e-9 * np.arange(1, 30)
    expected = 0.03 * 9e9 * 1.6e-9 * (1 - math.exp(-2.5)) / 6e9
    assert loop.osc_edge_error(t, vctrl, steady, cntl, rate, 40e-9, count=24, before=8) == pytest.approx(
        expected, rel=0.05)


def test_trusted_ring_refuses_an_edge_2_ps_off():
    assert loop.trusted_ring(1.9e-12) == 1.9e-12
    for bad in (2.0e-12, 2.1e-12, 33e-12, math.nan):
        with pytest.raises(measure.MeasureError):
            loop.trusted_ring(bad)


def test_osc_edge_error_takes_a_repeated_printed_time():
    # wrdata's nine digits print two time points 0.1 fs apart at 337 ns as one time (settling run, tt)
    t, vctrl, fb, cntl, rate = ring_run()
    k = t.size // 2
    t2, v2 = np.insert(t, k, t[k]), np.insert(vctrl, k, vctrl[k])
    assert loop.osc_edge_error(t2, v2, fb, cntl, rate, 40e-9, count=1, before=8) == pytest.approx(
        loop.osc_edge_error(t, vctrl, fb, cntl, rate, 40e-9, count=1, before=8), abs=1e-15)
    falling = t.copy()
    falling[k] = t[k - 2]
    with pytest.raises(measure.MeasureError):
        loop.osc_edge_error(falling, vctrl, fb, cntl, rate, 40e-9, count=1, before=8)


def test_osc_edge_error_refuses_missing_input():
    t, vctrl, fb, cntl, rate = ring_run()
    with pytest.raises(measure.MeasureError):
        loop.osc_edge_error(t, vctrl[:-1], fb, cntl, rate, 40e-9)
    with pytest.raises(measure.MeasureError):
        loop.osc_edge_error(t, vctrl, fb[:5], cntl, rate, 40e-9, count=1, before=8)
    with pytest.raises(measure.MeasureError):
        loop.osc_edge_error(t, np.where(t > 50e-9, math.nan, vctrl), fb, cntl, rate, 40e-9, count=1, before=8)


def test_disagreement_in_both_orders():
    assert loop.disagreement_pct(120.0, 100.0) == pytest.approx(20.0)
    assert loop.disagreement_pct(100.0, 120.0) == pytest.approx(100 * 20 / 120)
    assert math.isnan(loop.disagreement_pct(math.nan, 100.0))


# band choice and the 6.0 GHz vctrl
def test_nearest_band_either_side():
    assert loop.nearest_band({10: 5.7e9, 11: 5.95e9, 12: 6.5e9}) == 11
    assert loop.nearest_band({10: 5.5e9, 11: 6.1e9, 12: 6.5e9}) == 11
    assert loop.nearest_band({3: math.nan, 4: 6.4e9}) == 4
    with pytest.raises(measure.MeasureError):
        loop.nearest_band({3: math.nan})


def test_fit_band_takes_vmid_from_the_search_and_the_rest_from_one_run(monkeypatch, tmp_path):
    calls = []

    def band_curves(bench, bands, vctrls, guess=None):
        calls.append((bands, list(vctrls)))
        return {(b, v): (6e9 + 10e9 * (v - 0.35), 50.0) for b in bands for v in vctrls}
    monkeypatch.setattr(loop.osc, "band_curves", band_curves)
    bench = FakeBench(tmp_path)
    bench.vdd = 0.7
    fit = loop.fit_band(bench, 11, 0.25, 0.51, 5.9e9)
    assert calls == [([11], [0.25, 0.3, 0.43, 0.51])]
    assert dict(fit["points"])[0.35] == 5.9e9 and dict(fit["points"])[0.43] == pytest.approx(6.8e9)
    assert fit["v6"] == pytest.approx(0.35 + 0.1e9 / 0.9e9 * 0.08) and fit["kvco"] == pytest.approx(0.9e9 / 0.08)


def test_vctrl_for_a_known_line():
    v = [0.2, 0.3, 0.4, 0.5]
    f = [5.0e9, 5.5e9, 6.0e9, 6.5e9]
    assert loop.vctrl_for(v, f) == pytest.approx(0.4)
    assert loop.vctrl_for(v[::-1], f[::-1], 5.25e9) == pytest.approx(0.25)
    with pytest.raises(measure.MeasureError):
        loop.vctrl_for(v, f, 7e9)
    with pytest.raises(measure.MeasureError):
        loop.vctrl_for(v, f[::-1])


def test_curve_table_holds_the_ends_and_divides_by_n():
    points = [(0.2, 4.8e9), (0.35, 6.0e9), (0.5, 7.2e9)]
    cntl, rate = loop.curve_table(points, 0.7)
    assert rate[0] == pytest.approx(4.8e9) and np.interp(0.35, cntl, rate) == pytest.approx(6.0e9)
    cntl, rate = loop.curve_table(points, 0.7, n=24)
    assert cntl[0] == 0 and cntl[-1] == pytest.approx(0.7)
    assert rate[0] == pytest.approx(0.2e9) and rate[-1] == pytest.approx(0.3e9)
    assert np.interp(0.35, cntl, rate) == pytest.approx(0.25e9)
    assert np.all(np.diff(cntl) > 0) and np.all(np.diff(rate) >= 0)


# the transistor cycles' table
def cycles_table(early=+1, late=-1, n_list=None, current=-5e-3, vdd=0.7, copies=(), unpaired=(), errors_ps=None,
                 flags=None):
    """ref, fb, osc as square waves; the filter's capacitor moving by early/late mV a half; i(vsup); the
    reference's phase; hold, lor and fbdead low, or one of them (flags) high for 0.1 ns at 30 ns. Before the
    reference's cycles fb pulses at `copies` (each copied onto ref 15 ps later) and at `unpaired` (not copied)."""
    n_list = n_list or [24] * 11
    t = np.arange(0, 50e-9, 1e-12)
    osc_edges, fb_edges = divider(n_list, t0=6e-9)
    errors_ps = CANCELS if errors_ps is None else errors_ps
    ref_edges = fb_edges[:11] - ps(errors_ps)

    def square(edges, high):
        v = np.zeros_like(t)
        for e in edges:
            v[(t >= e) & (t < e + high)] = vdd
        return v
    early_fb = np.array(sorted(list(copies) + list(unpaired)))
    ref = np.maximum(square(np.array(copies) + 15e-12, 0.6e-9), square(ref_edges, 2e-9))
    fb = square(np.concatenate((early_fb, fb_edges)), 0.6e-9)
    osc = square(osc_edges, T_OSC / 2)
    cap = np.full_like(t, 0.38)
    half = ref_edges[6] - 0.3e-9             # the early half's end, as the measurement takes it
    cap += np.where(t < half, early * 1e-3 * (t - t[0]) / (half - t[0]), early * 1e-3)
    cap += np.where(t > half, late * 1e-3 * (t - half) / (t[-1] - half), 0.0)
    rph = np.clip((t - ref_edges[0] + 5e-12) * 250e6, 0.0, None)
    hold, lor, fbdead = (np.where((t >= 30e-9) & (t < 30.1e-9) & (flags == name), vdd, 0.0)
                         for name in ("hold", "lor", "fbdead"))
    columns = [ref, fb, osc, cap, cap, np.full_like(t, current), np.full_like(t, vdd), hold, rph, lor, fbdead]
    table = np.empty((t.size, 2 * len(columns)))
    for k, column in enumerate(columns):
        table[:, 2 * k], table[:, 2 * k + 1] = t, column
    return table


def test_cycles_of_a_right_loop():
    figures = loop.analyse_cycles(cycles_table(), 0.7, 10e-12, 0.3e-12)
    assert figures["count_errors"] == 0
    assert figures["sign_ok"] == 1
    assert figures["power_mw"] == pytest.approx(3.5, rel=1e-6)
    assert figures["cycles_offset_early_ps"] == pytest.approx(30, abs=1)
    assert figures["lock_held"] == 1


def test_cycles_catch_a_wrong_count_and_a_wrong_sign():
    away = [0.0, 30, 42, 54, 66, 78, -61, -75, -90, -105, -120]       # fb moved away from the reference
    figures = loop.analyse_cycles(cycles_table(early=-1, late=+1, n_list=[24, 24, 25] + [24] * 8, errors_ps=away),
                                  0.7, 10e-12, 0.3e-12)
    assert figures["count_errors"] == 1
    assert figures["sign_ok"] == 0


def test_cycles_table_garbled_or_missing_fails():
    with pytest.raises(measure.MeasureError):
        loop.cycles_figures(CASES / "loop_cycles_garbled.dat", 0.7, 10e-12, 0.3e-12)
    with pytest.raises(measure.MeasureError):
        loop.cycles_figures(CASES / "no_such_cycles.dat", 0.7, 10e-12, 0.3e-12)


def test_cycles_take_the_reference_from_its_phase_and_need_early_fb_edges_paired():
    paired = loop.analyse_cycles(cycles_table(copies=[1.2e-9, 3.2e-9]), 0.7, 10e-12, 0.3e-12)
    assert paired["count_errors"] == 0 and paired["sign_ok"] == 1
    assert paired["cycles_offset_early_ps"] == pytest.approx(30, abs=1)
    with pytest.raises(measure.MeasureError):
        loop.analyse_cycles(cycles_table(copies=[1.2e-9], unpaired=[3.2e-9]), 0.7, 10e-12, 0.3e-12)


def test_cycles_lose_lock_held_to_a_refmon_flag_or_an_early_edge_out_of_the_window():
    for flag in ("hold", "lor", "fbdead"):
        figures = loop.analyse_cycles(cycles_table(flags=flag), 0.7, 10e-12, 0.3e-12)
        assert figures["lock_held"] == 0 and figures["cycles_refmon_flags_v"] == pytest.approx(0.7), flag
    # the early half's edges count (51 ps at its third edge); the late half's step (-61 ps) does not
    wide = [0.0, 30, 51, 9, 4, 1, -61, -40, -22, -10, -3]
    assert loop.analyse_cycles(cycles_table(errors_ps=wide), 0.7, 10e-12, 0.3e-12)["lock_held"] == 0
    assert loop.analyse_cycles(cycles_table(errors_ps=[-v for v in wide]), 0.7, 10e-12, 0.3e-12)["lock_held"] == 0


def test_cycles_with_the_divider_in_reset_fail():
    table = cycles_table()
    table[30000:30100, 13] = 0.0                 # rstb_a low for 0.1 ns at 30 ns
    with pytest.raises(measure.MeasureError):
        loop.analyse_cycles(table, 0.7, 10e-12, 0.3e-12)


def test_cycles_table_with_too_few_edges_fails():
    table = cycles_table()[: 24000]
    with pytest.raises(measure.MeasureError):
        loop.analyse_cycles(table, 0.7, 10e-12, 0.3e-12)


# the transistor cycles' start
def test_quiet_start_sets_the_band_plates_of_a_known_band():
    values = loop.quiet_start(6)                 # 0110: quarter 1 selected, b0 = 0, b1 = 1
    for stage in (1, 2, 3):
        assert values[f"xpll.xvco.x{stage}.g1"] == "0"
        assert values[f"xpll.xvco.x{stage}.u10"] == "0"
        assert values[f"xpll.xvco.x{stage}.u11"] == "{vdd}"
        for q in (0, 2, 3):
            assert {values[f"xpll.xvco.x{stage}.{n}{q}{b}"] for n, b in (("g", ""), ("u", "0"), ("u", "1"))} == {"{vdd}"}
    top = loop.quiet_start(15)                   # 1111: quarter 3, both unit plates free
    assert top["xpll.xvco.x2.g3"] == "0" and top["xpll.xvco.x2.u30"] == top["xpll.xvco.x2.u31"] == "{vdd}"
    assert loop.quiet_start(0)["xpll.xvco.x3.u01"] == "0"


def test_quiet_start_holds_the_supplies_and_keeps_fb_and_hold_low():
    values = loop.quiet_start(11)
    assert values["vdd"] == values["vdrv"] == values["vlog"] == "{vdd}"
    assert values["fb"] == values["xpll.hold"] == values["xpll.xcnt.fbq"] == "0"
    assert values["xpll.xcnt.fbn"] == "{vdd}"
    assert values["xpll.xvco.n1"] == values["xpll.xvco.n3"] == "{vdd/2}"
    line = loop.ic_line({"a": 0.123456789, **values})
    assert line.startswith(".ic ") and "v(a)=0.123457" in line and "v(vdd)={vdd}" in line


# the retry at the next maximum step
class FakeBench:
    def __init__(self, folder):
        self.dir, self.said = folder, []

    def say(self, text):
        self.said.append(text)


def test_stepped_tries_the_whole_run_again_after_a_stall(tmp_path):
    bench, tried = FakeBench(tmp_path), []

    def run(step):
        tried.append(step)
        if step == 4e-12:
            (tmp_path / "cycles.log").write_text("stalled\n")
            raise loop.BenchError("ngspice cycles: Timestep too small; see cycles.log")
        return {"ran_at": step}
    assert loop.stepped(bench, run, [4e-12, 3.2e-12]) == ({"ran_at": 3.2e-12}, 3.2e-12)
    assert tried == [4e-12, 3.2e-12]
    assert (tmp_path / "cycles.stall0.log").read_text() == "stalled\n" and not (tmp_path / "cycles.log").exists()
    assert "timestep" not in " ".join(bench.said).lower()      # signoff reads ngspice's words as a failure


def test_stepped_keeps_the_first_step_that_serves(tmp_path):
    tried = []
    assert loop.stepped(FakeBench(tmp_path), lambda step: tried.append(step) or step, [4e-12, 3.2e-12]) == (4e-12, 4e-12)
    assert tried == [4e-12]


def test_stepped_raises_other_failures_and_a_stall_at_the_last_step(tmp_path):
    def broken(step):
        raise loop.BenchError("ngspice ring: singular matrix; see ring.log")
    with pytest.raises(loop.BenchError, match="singular"):
        loop.stepped(FakeBench(tmp_path), broken, [4e-12, 3.2e-12])

    def stalls(step):
        raise loop.BenchError("ngspice tune: Timestep too small; see tune.log")
    with pytest.raises(loop.BenchError, match="tune"):
        loop.stepped(FakeBench(tmp_path), stalls, [4e-12, 3.2e-12])

    def fails_to_measure(step):
        raise measure.MeasureError("ring run: 3 rising edges")
    with pytest.raises(measure.MeasureError):
        loop.stepped(FakeBench(tmp_path), fails_to_measure, [4e-12, 3.2e-12])


# the start of the ring run and the transistor cycles
START = {"iref": 0.282, "xpll.vbp": 0.3335, "xpll.vbn": 0.3575, "xpll.nb": 0.3405, "xpll.pb": 0.209,
         "xpll.vmid": 0.35, "xpll.vctrl": 0.368}


def test_shifted_runs_again_at_a_higher_vctrl_after_a_stall(tmp_path):
    bench, tried = FakeBench(tmp_path), []

    def run(shift):
        tried.append(shift)
        if shift == 0.0:
            (tmp_path / "tune.log").write_text("stalled\n")
            raise loop.BenchError("ngspice tune: Timestep too small; see tune.log")
        return 0.37 + shift
    assert loop.shifted(bench, run, (0.0, 1e-3, 2e-3)) == pytest.approx(0.371)
    assert tried == [0.0, 1e-3]
    assert (tmp_path / "tune.shift0.log").read_text() == "stalled\n" and not (tmp_path / "tune.log").exists()
    assert "timestep" not in " ".join(bench.said).lower()


def test_shifted_raises_other_failures_and_a_stall_at_the_last_shift(tmp_path):
    def broken(shift):
        raise loop.BenchError("ngspice ring: singular matrix; see ring.log")
    with pytest.raises(loop.BenchError, match="singular"):
        loop.shifted(FakeBench(tmp_path), broken, (0.0, 1e-3))
    tried = []

    def stalls(shift):
        tried.append(shift)
        raise loop.BenchError("ngspice ring: Timestep too small; see ring.log")
    with pytest.raises(loop.BenchError, match="ring"):
        loop.shifted(FakeBench(tmp_path), stalls, (0.0, 1e-3))
    assert tried == [0.0, 1e-3]


def test_bias_hold_holds_each_bias_line_at_its_start_value_then_lets_go():
    lines = loop.bias_hold(START)
    assert lines[1] == "vbh bhold 0 pwl(0 1 3e-10 1 3.1e-10 0)"        # held 300 ps, let go over 10 ps
    held = {line.split()[2]: line for line in lines[2:]}
    assert set(held) == set(loop.BIAS_LINES)
    assert "(0.3335 - v(xpll.vbp))" in held["xpll.vbp"] and "(0.282 - v(iref))" in held["iref"]
    assert all(line.split()[1] == "0" and "v(bhold) * 0.1" in line for line in held.values())


def test_bias_hold_refuses_a_start_without_a_bias_line():
    start = dict(START)
    del start["iref"]
    with pytest.raises(loop.BenchError, match="iref"):
        loop.bias_hold(start)


def test_cycles_reference_is_smooth_in_fb():
    # a source that switches as fb crosses a level stopped ngspice on fb's edges (Timestep too small)
    deck = loop.cycles_deck(11, 5, 0.368, 13e-12, 46e-9, START)
    sources = [line for line in deck.splitlines() if line.lower().startswith("b")]
    assert any("v(fb)" in line for line in sources)
    for line in sources:
        assert not re.search(r"v\(fb\)\s*[<>]", line), line
    assert "uic" in deck and "v(iref)=0.282" in deck and "bbh0 0 iref" in deck


# the ring run's netlist
def test_ring_loads_keep_the_ring_and_what_its_output_drives():
    lines = loop.ring_loads()
    names = [line.split()[0].lower() for line in lines[1:-1]]
    for block in ("xbias", "xvco", "xpre", "xcnt", "xpd"):
        assert block in names
    for gone in ("xpfd", "xcp", "xlpf", "xlw", "xrm", "cw_up", "cw_hold"):
        assert gone not in names
    assert "cw_osc" in names and "cw_pout" in names
    assert lines[0].startswith(".subckt ringload ref iref") and lines[-1] == ".ends ringload"


def test_ring_loads_refuse_a_netlist_without_its_blocks(tmp_path):
    cut = tmp_path / "pll.sp"
    cut.write_text("* pll\n.subckt pll ref fb vdd vss\nxvco a b c d e f osc vdd vss vco\n.ends pll\n")
    with pytest.raises(loop.BenchError):
        loop.ring_loads(cut)
    (tmp_path / "none.sp").write_text("* nothing\n")
    with pytest.raises(loop.BenchError):
        loop.ring_loads(tmp_path / "none.sp")


# the whole loop's pins, shared by the cycles, the ring run and make lock
def test_whole_deck_shares_the_pins_and_keeps_its_power_on_start():
    whole = loop.whole_deck(11, 5, 0.42e-6, {"irf": 0.40, "pgf": 0.45, "ngf": 0.30}).splitlines()
    cycles = loop.cycles_deck(11, 5, 0.368, 13e-12, 46e-9, START).splitlines()
    shared = [line for line in loop.whole_pins(11, 5) if not line.startswith(("vsup", "vdrv", "rrst"))]
    for line in shared:
        assert whole.count(line) == 1 and cycles.count(line) == 1, line
    assert "vsup vdd 0 pwl(0 0 0.2n {vdd})" in whole and "vsup vdd 0 {vdd}" in cycles
    assert "xdrst rsts rst_n vdrv 0 drive" in whole and "rclr clr 0 1" in whole and "rrst rst_n vlog 1" not in whole
    assert "rrst rst_n vlog 1" in cycles


def test_whole_deck_starts_the_bias_slow_lines_charged_through_the_supply_ramp():
    whole = loop.whole_deck(11, 5, 0.42e-6, {"irf": 0.40, "pgf": 0.45, "ngf": 0.30})
    ic = next(line for line in whole.splitlines() if line.startswith(".ic"))
    assert "v(xpll.xbias.irf)={0.40000-vdd}" in ic and "v(xpll.xbias.pgf)={0.45000-vdd}" in ic
    assert "v(xpll.xbias.ngf)=0.30000" in ic


def test_ring_deck_takes_the_ring_loads_under_pll_pins():
    deck = loop.ring_deck(11, 5, 0.365, 3e-9, START).splitlines()
    assert "xpll " + " ".join(loop.PINS) + " vdd 0 ringload" in deck
    assert not any(line.startswith(".include") and "pll.sp" in line for line in deck)
    assert "vfc xpll.vctrl 0 0.36500" in deck and "rrst rst_n vlog 1" in deck


def test_cycle_steps_by_corner_fall_back_to_finer_steps():
    for corner in ("tt", "ss_cold", "ss_hot", "ff_hot", "ff_cold", ""):
        steps = loop.cycle_steps(corner)
        assert len(steps) >= 2 and all(a > b for a, b in zip(steps, steps[1:])), corner
    assert loop.cycle_steps("ff_cold")[0] == 2.8e-12 and loop.cycle_steps("tt") == loop.CYCLE_STEPS


# the ring's load on its bias lines
def test_ring_gate_fins_of_a_known_ring():
    # bp: 3 stages x 10; bn: 3 x (4 x 2 + 3) and the buffer's 5
    fins = loop.ring_gate_fins(CASES / "ring_fins.sp", "ring", ("bp", "bn"))
    assert fins == {"bp": 30, "bn": 38}
    assert loop.ring_gate_fins(CASES / "ring_fins.sp", "stage", ("vbp", "in")) == {"vbp": 10, "in": 14}


def test_ring_gate_fins_of_the_ring_follow_its_netlist():
    fins = loop.ring_gate_fins()
    text = (ROOT / "circuits" / "vco.sp").read_text()
    stages = len(re.findall(r"(?m)^X\d+ .* vco_stage\s*$", text))
    legs = {net: sum(int(n) for n in re.findall(rf"(?m)^N\S+ \S+ {net} .*nfin=(\d+)", text)) for net in ("vbp", "vbn")}
    assert stages == 3 and fins == {net: stages * legs[net] for net in ("vbp", "vbn")}


def test_ring_gate_fins_refuse_a_garbled_or_missing_netlist(tmp_path):
    with pytest.raises(loop.BenchError):
        loop.ring_gate_fins(CASES / "ring_fins_garbled.sp", "ring", ("bp",))
    with pytest.raises(loop.BenchError):
        loop.ring_gate_fins(CASES / "ring_fins.sp", "vco", ("vbp",))
    with pytest.raises(loop.BenchError):
        loop.ring_gate_fins(CASES / "ring_fins.sp", "ring", ("vbp",))
    with pytest.raises(FileNotFoundError):
        loop.ring_gate_fins(tmp_path / "none.sp")


# the behavioural ring's start
def test_ring_start_puts_the_first_fb_edge_on_a_ring_edge():
    for f_ring in (4.1e9, 5.86e9, 6.0e9, 7.3e9):
        phase, count, t_fb = loop.ring_start(f_ring, 1.2e-9, 24)
        assert 1.2e-9 <= t_fb < 1.2e-9 + 0.4 / f_ring
        # d_osc rises where its phase crosses half a cycle: one rise at t_fb, the first after 0.4 of a period
        rises = (0.5 - phase / 360 + np.arange(12)) % 12 / f_ring
        rises = np.sort(rises[rises <= t_fb + 1e-15])
        assert rises[-1] == pytest.approx(t_fb, abs=1e-15) and rises[0] > 0.39 / f_ring
        # the divider's count reaches 25 (fb rises) at the rise on t_fb, and starts above 12 (fb low)
        assert count + len(rises) == 25 and count > 12


def test_ring_start_refuses_a_start_past_half_a_count():
    with pytest.raises(measure.MeasureError):
        loop.ring_start(6e9, 2.5e-9, 24)
    with pytest.raises(measure.MeasureError):
        loop.ring_start(0.0, 1.2e-9, 24)


# the pulse run
def pulse_table(cycles, i_up=36e-6, i_dn=31e-6, vdd=0.7):
    """t, up, dn, i(vam) of the pulse run: cycles of (start, up width, dn width), the pulses ending together at
    start + the up width (the PFD's reset), each side's current while it is on alone, none while both are."""
    t = np.arange(0, 13e-9, 0.5e-12)
    up, dn = np.zeros_like(t), np.zeros_like(t)
    for start, wu, wd in cycles:
        end = start + wu
        up[(t >= end - wu) & (t < end)] = vdd
        dn[(t >= end - wd) & (t < end)] = vdd
    current = np.where((up > 0) & (dn == 0), i_up, 0.0) - np.where((dn > 0) & (up == 0), i_dn, 0.0)
    table = np.empty((t.size, 6))
    for k, column in enumerate((up, dn, current)):
        table[:, 2 * k], table[:, 2 * k + 1] = t, column
    return table


def test_pulse_charges_of_known_cycles():
    starts = [5e-9, 9e-9]
    table = pulse_table([(1e-9, 75e-12, 75e-12), (5e-9, 75e-12, 75e-12), (9e-9, 75e-12, 275e-12)])
    (wu0, wd0, q0), (wu1, wd1, q1) = loop.pulse_charges(table, starts, 0.7)
    assert wu0 == pytest.approx(75e-12, abs=1e-12) and wd1 == pytest.approx(275e-12, abs=1e-12)
    assert q0 == pytest.approx(0, abs=1e-18) and q1 == pytest.approx(-31e-6 * 200e-12, rel=0.01)
    assert loop.model_fit.pulse_current((wd0, q0), (wd1, q1)) == pytest.approx(31e-6, rel=0.01)
    # an up-first cycle is the other sign
    table = pulse_table([(1e-9, 75e-12, 75e-12), (5e-9, 75e-12, 75e-12), (9e-9, 275e-12, 75e-12)])
    assert loop.pulse_charges(table, starts, 0.7)[1][2] == pytest.approx(36e-6 * 200e-12, rel=0.01)


def test_pulse_charges_need_one_pulse_a_side_a_cycle():
    table = pulse_table([(1e-9, 75e-12, 75e-12), (9e-9, 75e-12, 275e-12)])
    with pytest.raises(measure.MeasureError):
        loop.pulse_charges(table, [5e-9, 9e-9], 0.7)
    with pytest.raises(measure.MeasureError):
        loop.pulse_charges(pulse_table([]), [5e-9, 9e-9], 0.7)


def test_pulse_deck_puts_fb_the_step_ahead_in_its_last_cycle():
    deck, starts = loop.pulse_deck(5, 0.365)
    assert starts == pytest.approx([5e-9, 9e-9])
    fb = next(line for line in deck.splitlines() if line.startswith("vfs "))
    assert "8.79e-09 0" in fb and "8.81e-09 {vdd}" in fb and "4.99e-09 0 5.01e-09 {vdd}" in fb
    assert "vam vpump vctrl 0" in deck.splitlines() and "MAXSTEP" in deck


def test_start_accepts_a_singular_matrix_that_gmin_stepping_passed():
    log = (CASES / "loop_start_singular.txt").read_text()
    assert loop.converged_through_singular(log)


def test_start_refuses_a_failed_stepping_another_error_or_a_bare_singular_matrix():
    log = (CASES / "loop_start_singular.txt").read_text()
    assert not loop.converged_through_singular(log.replace("gmin stepping completed", "gmin stepping failed"))
    assert not loop.converged_through_singular(log + "\nError: no such vector vctrl\n")
    assert not loop.converged_through_singular(log.replace("Note: Dynamic gmin stepping completed", ""))
    assert not loop.converged_through_singular(log.replace("Warning: singular matrix:  check node n.xbias.nlk#t", ""))
    assert not loop.converged_through_singular("")


def _whole_run(folder, fb_offsets, run="make lock at tt, commit abc1234, 2026-12-22"):
    """A whole-loop run folder: ref at 250 MHz in column 1, fb delayed by fb_offsets[k] at ref's k-th edge in
    column 3, vctrl 0.35 V in column 5, every other column 0."""
    step = 10e-12
    t = np.arange(0, 64 * loop.T_REF, step)
    ref = ((t % loop.T_REF) < loop.T_REF / 2) * 0.7
    k = np.minimum((t // loop.T_REF).astype(int), len(fb_offsets) - 1)
    fb = (((t - np.asarray(fb_offsets)[k]) % loop.T_REF) < loop.T_REF / 2) * 0.7
    table = np.zeros((t.size, 12))
    table[:, 0], table[:, 1], table[:, 3], table[:, 5] = t, ref, fb, 0.35
    np.savetxt(folder / "whole.dat", table)
    if run is not None:
        (folder / "run.txt").write_text(run + "\n")


def test_lock_plot_names_its_run(tmp_path):
    _whole_run(tmp_path, [0.0] * 64)
    loop.plot_lock(tmp_path, "tt", tmp_path / "lock.png")
    assert (tmp_path / "lock.png").stat().st_size > 1000


def test_lock_plot_without_its_run_fails(tmp_path):
    _whole_run(tmp_path, [0.0] * 64, run=None)
    with pytest.raises(OSError):
        loop.plot_lock(tmp_path, "tt", tmp_path / "lock.png")


def test_lock_plot_of_a_garbled_table_fails(tmp_path):
    _whole_run(tmp_path, [0.0] * 64)
    (tmp_path / "whole.dat").write_text("0 0.7 0\nnot a number\n")
    with pytest.raises(loop.MeasureError):
        loop.plot_lock(tmp_path, "tt", tmp_path / "lock.png")


def test_lock_plot_takes_its_png_after_the_options_as_the_makefile_gives_it(monkeypatch, tmp_path):
    seen = []
    monkeypatch.setattr(loop, "plot_lock", lambda folder, corner, png: seen.append((folder, corner, png)))
    monkeypatch.setattr(sys, "argv", ["loop.py", "plot", "--corner", "tt", "--out", str(tmp_path), "lock.png"])
    loop.main()
    assert seen == [(tmp_path, "tt", Path("lock.png"))]
