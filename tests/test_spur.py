"""Tests of bench spur's own measurements."""
import cmath
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import spur  # noqa: E402

CASES = ROOT / "tests" / "cases"
FREF = 250e6
T = 1 / FREF
C1, C2 = 7e-12, 0.2e-12


def uneven_grid(t0, t1, count=3000, seed=1):
    """Ordered, unevenly spaced times from t0 to t1, as ngspice's step control leaves them."""
    inner = np.sort(np.random.default_rng(seed).uniform(t0, t1, count))
    return np.concatenate(([t0], inner, [t1]))


# the Fourier sum at fref
def test_fourier_of_a_known_sine():
    t = uneven_grid(0, 4 * T)
    v = 0.36 + 50e-6 * np.cos(2 * math.pi * FREF * t + 0.7)
    c = spur.fourier(t, v, FREF, 0.2 * T, 2.2 * T)
    assert abs(c) == pytest.approx(50e-6, rel=2e-3)
    assert cmath.phase(c) == pytest.approx(0.7, abs=5e-3)


def test_fourier_catches_a_factor_of_two():
    t = uneven_grid(0, 4 * T)
    half = spur.fourier(t, 25e-6 * np.sin(2 * math.pi * FREF * t), FREF, 0, 2 * T)
    whole = spur.fourier(t, 50e-6 * np.sin(2 * math.pi * FREF * t), FREF, 0, 2 * T)
    assert abs(whole) == pytest.approx(2 * abs(half), rel=1e-3)
    assert abs(whole) == pytest.approx(50e-6, rel=2e-3)


def test_fourier_takes_off_a_drift_and_ignores_harmonics():
    t = uneven_grid(0, 4 * T, 6000)
    v = 0.36 + 2e-3 * t / T + 40e-6 * np.cos(2 * math.pi * FREF * t) + 300e-6 * np.cos(2 * math.pi * 2 * FREF * t)
    assert abs(spur.fourier(t, v, FREF, T, 3 * T)) == pytest.approx(40e-6, rel=5e-3)


def test_fourier_wants_whole_periods_inside_the_run():
    t = uneven_grid(0, 4 * T)
    v = np.cos(2 * math.pi * FREF * t)
    with pytest.raises(measure.MeasureError):
        spur.fourier(t, v, FREF, 0, 1.5 * T)
    with pytest.raises(measure.MeasureError):
        spur.fourier(t, v, FREF, 3 * T, 5 * T)
    v[100] = math.nan
    with pytest.raises(measure.MeasureError):
        spur.fourier(t, v, FREF, 0, 2 * T)


# the sideband
def test_sideband_of_a_known_case():
    # beta = 10 GHz/V * 50 uV / 250 MHz = 2e-3, sideband beta / 2 = 1e-3: -60 dBc
    assert spur.spur_dbc(10e9, 50e-6, FREF) == pytest.approx(-60.0, abs=1e-9)


def test_sideband_moves_6_db_with_twice_the_ripple_or_the_gain():
    base = spur.spur_dbc(9e9, 30e-6)
    assert spur.spur_dbc(9e9, 60e-6) - base == pytest.approx(20 * math.log10(2), abs=1e-9)
    assert spur.spur_dbc(18e9, 30e-6) - base == pytest.approx(20 * math.log10(2), abs=1e-9)


def test_sideband_wants_positive_figures():
    for kvco, v1 in ((0.0, 30e-6), (-9e9, 30e-6), (9e9, 0.0), (9e9, math.nan)):
        with pytest.raises(measure.MeasureError):
            spur.spur_dbc(kvco, v1)


# the zero-charge offset
def test_zero_charge_of_a_known_line():
    icp, static = 30e-6, 1.5e-12
    offsets = [-2e-12, 4e-12]
    charges = [icp * (x - static) for x in offsets]
    assert spur.zero_charge(offsets, charges) == pytest.approx(static, abs=1e-16)


def test_zero_charge_outside_the_offsets():
    offsets = [-19e-12, -15e-12]
    charges = [30e-6 * (x + 17.7e-12) for x in offsets]
    assert spur.zero_charge(offsets, charges) == pytest.approx(-17.7e-12, abs=1e-16)
    assert spur.zero_charge(offsets[::-1], charges[::-1]) == pytest.approx(-17.7e-12, abs=1e-16)


def test_zero_charge_with_the_sign_swapped_fails():
    offsets = [-2e-12, 4e-12]
    with pytest.raises(measure.MeasureError):
        spur.zero_charge(offsets, [-30e-6 * x for x in offsets])
    with pytest.raises(measure.MeasureError):
        spur.zero_charge([1e-12, 1e-12], [1e-17, 2e-17])


def test_ripple_taken_at_the_zero_charge_offset():
    # each window's component is linear in the offset: (100 + 20j) uV at -2 ps, (-60 + 40j) uV at +2 ps
    found = [{"offset": -2e-12, "charge": -3e-17, "c": complex(100e-6, 20e-6)},
             {"offset": 2e-12, "charge": 1e-17, "c": complex(-60e-6, 40e-6)}]
    static, v1 = spur.lock_figures(found)
    assert static == pytest.approx(1e-12, abs=1e-16)
    assert v1 == pytest.approx(abs(complex(-20e-6, 35e-6)), rel=1e-9)


def test_second_offsets_stay_on_one_side_of_zero():
    assert spur.offsets_about(0.5e-12) == pytest.approx([-1.5e-12, 2.5e-12])
    assert spur.offsets_about(-17e-12) == pytest.approx([-19e-12, -15e-12])
    low, high = spur.offsets_about(3e-12)
    assert low > 0 and high > low and (low + high) / 2 == pytest.approx(3e-12)


# the worst seed
def test_worst_seed_in_both_orders():
    figures = {"nominal": {"spur_dbc": -65.2}, 101: {"spur_dbc": -56.3}, 202: {"spur_dbc": -62.0}}
    assert spur.worst(figures, "spur_dbc") == (-56.3, 101)
    backwards = dict(reversed(list(figures.items())))
    assert spur.worst(backwards, "spur_dbc") == (-56.3, 101)


def test_worst_seed_missing_is_nan():
    value, seed = spur.worst({"nominal": {"spur_dbc": -65.0}, 303: None}, "spur_dbc")
    assert math.isnan(value) and seed == 303
    value, seed = spur.worst({"nominal": {"spur_dbc": -65.0}, 404: {"spur_dbc": math.nan}}, "spur_dbc")
    assert math.isnan(value) and seed == 404
    with pytest.raises(measure.MeasureError):
        spur.worst({}, "spur_dbc")


# the ring's settled vctrl and Kvco
def test_settled_vctrl_of_a_known_quadratic():
    # f = 6 GHz + 10 GHz/V (v - 0.36) + 20 GHz/V^2 (v - 0.36)^2: 6.0 GHz at 0.36 V, slope 10 GHz/V there
    def f(v):
        return 6e9 + 10e9 * (v - 0.36) + 20e9 * (v - 0.36) ** 2
    v6, kvco = spur.settled_vctrl([(v, f(v)) for v in (0.33, 0.37, 0.41)])
    assert v6 == pytest.approx(0.36, abs=1e-9)
    assert kvco == pytest.approx(10e9, rel=1e-6)


def test_settled_vctrl_wants_a_rising_curve():
    with pytest.raises(measure.MeasureError):
        spur.settled_vctrl([(0.33, 6.3e9), (0.37, 6.0e9), (0.41, 5.7e9)])
    with pytest.raises(measure.MeasureError):
        spur.settled_vctrl([(0.33, 5.0e9), (0.37, math.nan), (0.41, 5.7e9)])


def test_moved_band_scales_the_points():
    # the seed's band 11 runs 5 % slow at vmid; band 12 is 9 % above band 11 (nominal)
    f_vmid = {10: 5.40e9, 11: 5.90e9, 12: 6.431e9}
    points = [(v, 0.95 * 5.90e9 * (1 + 1.6 * (v - 0.35))) for v in (0.32, 0.36, 0.40)]
    band, moved = spur.moved_band(points, 11, f_vmid, 0.35)
    assert band == 12
    ratio = 6.431 / 5.90
    assert [f for _, f in moved] == pytest.approx([ratio * f for _, f in points], rel=1e-12)
    v6, kvco = spur.settled_vctrl(moved)
    assert v6 == pytest.approx(0.35 + (6e9 / (0.95 * 5.90e9 * ratio) - 1) / 1.6, abs=1e-6)
    assert kvco == pytest.approx(ratio * 0.95 * 5.90e9 * 1.6, rel=1e-6)


# the lock run's table
def lock_table(path, static, ripple, drift_per_period=0.0, periods=6):
    """A table as the lock deck writes it: ref at 250 MHz, fb `static` later, vctrl with a component of amplitude
    `ripple` at fref and a drift, the filter's node equal to vctrl."""
    t = np.arange(0, spur.FIRST_EDGE + periods * T, 2e-12)

    def clock(start):
        x = (t - start) % T
        return 0.7 * np.interp(x, [0, 20e-12, T / 2, T / 2 + 20e-12, T], [0, 1, 1, 0, 0]) * (t >= start)
    ref, fb = clock(spur.FIRST_EDGE), clock(spur.FIRST_EDGE + static)
    vctrl = 0.36 + ripple * np.sin(2 * math.pi * FREF * t) + drift_per_period * t / T
    np.savetxt(path, np.column_stack([t, ref, t, fb, t, vctrl, t, vctrl]))
    return path


def test_table_figures_of_a_known_run(tmp_path):
    path = lock_table(tmp_path / "lock.dat", 4e-12, 30e-6, drift_per_period=0.1e-3)
    found = spur.table_figures(path, 0.7, C1, C2, spur.windows(2))
    for window in found:
        assert window["offset"] == pytest.approx(4e-12, abs=0.05e-12)
        assert abs(window["c"]) == pytest.approx(30e-6, rel=1e-2)
        assert window["charge"] == pytest.approx((C1 + C2) * 0.1e-3, rel=1e-3)


def test_table_figures_of_fb_early(tmp_path):
    path = lock_table(tmp_path / "lock.dat", -6e-12, 10e-6, drift_per_period=-0.05e-3)
    found = spur.table_figures(path, 0.7, C1, C2, spur.windows(2))
    assert found[0]["offset"] == pytest.approx(-6e-12, abs=0.05e-12)
    assert found[1]["charge"] < 0


def test_table_figures_of_a_run_too_short(tmp_path):
    path = lock_table(tmp_path / "lock.dat", 0.0, 10e-6, periods=2)
    with pytest.raises(measure.MeasureError):
        spur.table_figures(path, 0.7, C1, C2, spur.windows(2))


def test_missing_or_garbled_tables_fail(tmp_path):
    for path in (tmp_path / "none.dat", CASES / "spur_lock_garbled.dat", CASES / "spur_lock_short.dat"):
        with pytest.raises(measure.MeasureError):
            spur.table_figures(path, 0.7, C1, C2, spur.windows(2))


# the direct FFT of a whole-loop run
def test_direct_fft_of_a_known_sine_with_a_drift():
    t = uneven_grid(0, 40 * T, 40000)
    v = 0.36 + 1e-3 * t / T + 30e-6 * np.cos(2 * math.pi * FREF * t + 1.1) + 200e-6 * np.cos(2 * math.pi * 3 * FREF * t)
    assert spur.direct_fft(t, v, 3 * T, 32) == pytest.approx(30e-6, rel=2e-2)
    assert spur.direct_fft(t, 2 * v, 3 * T, 32) == pytest.approx(60e-6, rel=2e-2)
    with pytest.raises(measure.MeasureError):
        spur.direct_fft(t, v, 10 * T, 32)


def test_moved_band_stays_when_the_seed_is_near_nominal():
    f_vmid = {10: 5.40e9, 11: 5.90e9, 12: 6.431e9}
    points = [(v, 1.02 * 5.90e9 * (1 + 1.6 * (v - 0.35))) for v in (0.32, 0.36, 0.40)]
    band, moved = spur.moved_band(points, 11, f_vmid, 0.35)
    assert band == 11 and moved == points


def test_settled_near_and_the_secant_beyond_the_points():
    points = [(0.32, 5.0e9), (0.36, 5.3e9), (0.40, 5.6e9)]
    assert spur.settled_near(points, 0.04) is None
    assert spur.secant_vctrl(points) == pytest.approx(0.40 + 0.4e9 / 7.5e9, rel=1e-9)
    low = [(0.32, 6.3e9), (0.36, 6.6e9), (0.40, 6.9e9)]
    assert spur.secant_vctrl(low) == pytest.approx(0.32 - 0.3e9 / 7.5e9, rel=1e-9)
    v6, kvco = spur.settled_near([(0.32, 5.8e9), (0.36, 6.1e9), (0.40, 6.4e9)], 0.04)
    assert v6 == pytest.approx(0.32 + 0.2 / 7.5, rel=1e-9) and kvco == pytest.approx(7.5e9, rel=1e-9)


# the operating point a lock run's log prints, the next run's first guess
OP_LOG = """Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        0.7
iref                                  0.282033
xlv2.x_pm_invx1_asap7_75t_l%y.18        0.699996
vctrl                                  0.36463
vsup#branch                       -0.000248369


No. of Data Rows : 985
"""


def test_operating_point_of_a_known_log():
    op = spur.operating_point("Circuit: * lock\n\n" + OP_LOG)
    assert op == {"vdd": 0.7, "iref": 0.282033, "xlv2.x_pm_invx1_asap7_75t_l%y.18": 0.699996, "vctrl": 0.36463}


def test_operating_point_missing_or_garbled_fails():
    with pytest.raises(measure.MeasureError):
        spur.operating_point("doAnalyses: TRAN:  Timestep too small\n")
    with pytest.raises(measure.MeasureError):
        spur.operating_point(OP_LOG.replace("0.282033", "nan"))
    with pytest.raises(measure.MeasureError):
        spur.operating_point(OP_LOG.replace("0.282033", "0.28 V"))


def test_a_guess_becomes_nodesets_but_not_the_held_nodes():
    guess = {"vdd": 0.7, "refs": 0.0, "iref": 0.28, "vctrl": 0.30, "upb": 0.0, "xcp.n1": 0.41}
    deck, _ = spur.lock_deck("lock", 5, 0.36463, [-2e-12, 2e-12], guess=guess)
    nodesets = " ".join(line for line in deck.split("\n") if line.startswith(".nodeset"))
    assert "v(iref)=0.28" in nodesets and "v(xcp.n1)=0.41" in nodesets
    for held in ("vdd", "refs", "vctrl", "upb"):
        assert f"v({held})=" not in nodesets
    assert "v(vctrl)=0.36463" in deck and ".nodeset" not in spur.lock_deck("lock", 5, 0.36463, [0.0, 0.0])[0]


# the clocks: fb's whole period moves with its offset
def test_clock_moves_each_period_by_its_delay():
    times = [float(x) for x in spur.pwl_clock([-5e-12, 7e-12], 2.5 * T)[len("pwl("):-1].split()[0::2]]
    ref = [float(x) for x in spur.pwl_clock([0.0], 2.5 * T)[len("pwl("):-1].split()[0::2]]
    assert np.array(times[1:5]) - np.array(ref[1:5]) == pytest.approx([-5e-12] * 4, abs=1e-17)
    assert np.array(times[5:]) - np.array(ref[5:]) == pytest.approx([7e-12] * (len(ref) - 5), abs=1e-17)
    assert np.all(np.diff(times) > 0)


# the band search
def test_search_finds_the_band_nearest_6_ghz_and_sizes_later_runs(monkeypatch):
    rates = {b: 4.6e9 * 1.095 ** (b - 8) for b in range(16)}       # band 11 at 6.04 GHz, band 10 at 5.52
    runs = []

    def band_curves(bench, bands, vctrls, guess=None, spread=None, **kwargs):
        (band,), (v,) = bands, vctrls
        runs.append((band, guess, spread))
        return {(band, v): (rates[band], 50.0)}
    monkeypatch.setattr(spur.osc, "band_curves", band_curves)

    class Bench:
        vdd = 0.7
    band, seen = spur.search_band(Bench())
    assert band == 11 and seen == {b: rates[b] for b in seen}
    assert [r[0] for r in runs] == [8, 12, 10, 11]
    assert runs[0][2] == spur.osc.FIRST
    for band, guess, spread in runs[1:]:
        (f,) = guess.values()
        assert spread[0] * f < rates[band] < spread[1] * f


def test_search_fails_on_a_band_with_no_frequency(monkeypatch):
    def band_curves(bench, bands, vctrls, **kwargs):
        return {(bands[0], vctrls[0]): (math.nan, math.nan)}
    monkeypatch.setattr(spur.osc, "band_curves", band_curves)

    class Bench:
        vdd = 0.7
    with pytest.raises(measure.MeasureError):
        spur.search_band(Bench())


def test_windows_start_after_the_settling_periods():
    first, second = spur.windows(2, 1, settle=0)
    assert first[0] == pytest.approx(spur.FIRST_EDGE - spur.BEFORE_EDGE) and first[0] >= 0
    assert second[0] == pytest.approx(first[1]) and first[1] - first[0] == pytest.approx(spur.T_REF)
    (a, b), _ = spur.windows(2, 2)
    assert a == pytest.approx(spur.FIRST_EDGE + spur.SETTLE_PERIODS * spur.T_REF - spur.BEFORE_EDGE)
    assert b - a == pytest.approx(2 * spur.T_REF)


def test_windows_of_one_length_each():
    (a0, a1), (b0, b1) = spur.windows(2, (1, 2))
    assert a1 - a0 == pytest.approx(spur.T_REF) and b0 == pytest.approx(a1) and b1 - b0 == pytest.approx(2 * spur.T_REF)
    assert spur.lengths(2, 3) == [3, 3] and spur.lengths(2, (1, 2)) == [1, 2]
    for bad in [(1,), (1, 0), (1, 2, 3), (1.5, 2)]:
        with pytest.raises(ValueError):
            spur.lengths(2, bad)


def test_fine_lock_deck_holds_each_offset_for_its_window():
    deck, spans = spur.lock_deck("lock", 5, 0.36463, [-2e-12, 3e-12], spur.FINE_PERIODS)
    assert [round((b - a) / T) for a, b in spans] == [1, 2]
    line = next(x for x in deck.split("\n") if x.startswith("vfs "))
    fb = [float(x) for x in line[len("vfs fbs 0 pwl("):-1].split()[0::2]][1::4]     # each period's first corner
    ref = [spur.FIRST_EDGE + k * T - spur.EDGE / 2 for k in range(len(fb))]
    assert np.array(fb) - np.array(ref) == pytest.approx([-2e-12, -2e-12, 3e-12, 3e-12, 3e-12][:len(fb)], abs=1e-17)
    assert spans[-1][1] < spur.FIRST_EDGE + 4 * T
