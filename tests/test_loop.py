"""Tests of bench loop's own measurements."""
import math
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
    ref = 4e-9 * np.arange(40)
    errors = np.full(40, 5e-12)
    errors[20:] = 5e-12 - 200e-12 * np.exp(-np.arange(20) / 5)
    t, err, static = loop.step_trace(ref, errors, ref[20] - 1e-9)
    assert static == pytest.approx(5e-12)
    assert t[0] == 0 and t[1] == pytest.approx(4e-9)
    assert err[0] == pytest.approx(-200e-12)


def test_step_trace_needs_edges_either_side():
    ref = 4e-9 * np.arange(20)
    with pytest.raises(measure.MeasureError):
        loop.step_trace(ref, np.zeros(20), ref[10])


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
    cntl, rate = loop.curve_table([(0.2, 4.8e9), (0.35, 6.0e9), (0.5, 7.2e9)], 0.7)
    assert cntl[0] == 0 and cntl[-1] == pytest.approx(0.7)
    assert rate[0] == pytest.approx(0.2e9) and rate[-1] == pytest.approx(0.3e9)
    assert np.interp(0.35, cntl, rate) == pytest.approx(0.25e9)
    assert np.all(np.diff(cntl) > 0) and np.all(np.diff(rate) >= 0)


# the transistor cycles' table
def cycles_table(early=+1, late=-1, n_list=None, current=-5e-3, vdd=0.7, copies=(), unpaired=(), errors_ps=None):
    """ref, fb, osc as square waves; the filter's capacitor moving by early/late mV a half; i(vsup); the
    reference's phase. Before the reference's cycles fb pulses at `copies` (each copied onto ref 15 ps later)
    and at `unpaired` (not copied)."""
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
    columns = [ref, fb, osc, cap, cap, np.full_like(t, current), np.full_like(t, vdd), np.zeros_like(t), rph]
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


def test_cycles_with_the_pump_held_fail():
    table = cycles_table()
    table[30000:30100, 15] = 0.7                 # hold high for 0.1 ns at 30 ns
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


# the ring run's rate
def test_ring_rate_of_a_known_clock():
    t = np.arange(0, 5.5e-9, 1e-12)
    v = 0.35 * (1 + np.sin(2 * np.pi * 6.02e9 * t + 0.3))
    table = np.column_stack((t, v))
    assert loop.ring_rate(table, 0.35, 3e-9) == pytest.approx(6.02e9, rel=2e-4)
    slow = np.column_stack((t, 0.35 * (1 + np.sin(2 * np.pi * 3.01e9 * t + 0.3))))
    assert loop.ring_rate(slow, 0.35, 1e-9) == pytest.approx(3.01e9, rel=2e-4)


def test_ring_rate_needs_its_periods():
    t = np.arange(0, 5.5e-9, 1e-12)
    v = 0.35 * (1 + np.sign(np.sin(2 * np.pi * 6e9 * t)))
    with pytest.raises(measure.MeasureError):
        loop.ring_rate(np.column_stack((t, v)), 0.35, 4.5e-9)
    with pytest.raises(measure.MeasureError):
        loop.ring_rate(np.column_stack((t, np.zeros_like(t))), 0.35, 3e-9)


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
