"""Tests of the loop model and its bench's measurements."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import fit, pll  # noqa: E402

CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import importlib.util  # noqa: E402

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def linear_bands(K=5.0e9, f_mid=6.0e9, step=1.08):
    """16 bands, each f = f_b + K (v - 0.35) from 0.15 to 0.55 V, band 11 at f_mid."""
    v = np.linspace(0.15, 0.55, 9)
    return [np.column_stack([v, f_mid * step ** (b - 11) + K * (v - 0.35)]) for b in range(16)]


def make(**change):
    values = dict(fref=250e6, N=24, R1=8.2e3, C1=10e-12, C2=0.29e-12, icp_amps=[8e-6 * (1 + k) for k in range(8)],
                  bands=linear_bands(), vdd=0.7, vmid=0.35, v_hi=0.51, v_lo=0.2, t_reset=78e-12,
                  icp_table=[4] * 16)
    values.update(change)
    return pll.Params(**values)


# compare the crossover and margin with a type-II loop's hand formula
def test_crossover_and_margin_against_hand_formula():
    params = make(C2=1e-18, fref=1e15)
    Icp, K, N, R1, C1 = 40e-6, 5.0e9, 24, 8.2e3, 10e-12
    a, tau = Icp * K / (N * C1), R1 * C1
    # |G| = a sqrt(1 + (w tau)^2) / w^2 = 1
    w = math.sqrt((a * a * tau * tau + math.sqrt(a ** 4 * tau ** 4 + 4 * a * a)) / 2)
    assert pll.crossover(params, 11, 4, vctrl=0.35) == pytest.approx(w / (2 * math.pi), rel=1e-3)
    assert pll.phase_margin(params, 11, 4, vctrl=0.35) == pytest.approx(math.degrees(math.atan(w * tau)), abs=0.05)


def test_margin_loses_the_sampling_delay():
    wide, sampled = make(fref=1e15), make()
    fc = pll.crossover(sampled, 11, 4)
    loss = pll.phase_margin(wide, 11, 4, vctrl=0.35) - pll.phase_margin(sampled, 11, 4)
    assert loss == pytest.approx(180 * fc / 250e6, rel=0.1)
    assert 5 < loss < 15


def test_twice_icp_moves_crossover_by_two():
    params = make(C2=1e-18, fref=1e15)
    ratio = pll.crossover(params, 11, 7, vctrl=0.35) / pll.crossover(params, 11, 3, vctrl=0.35)
    assert ratio == pytest.approx(2.0, rel=0.05)


def test_kvco_and_settled_vctrl_of_a_linear_band():
    params = make()
    assert pll.Kvco(params, 11, 0.3) == pytest.approx(5.0e9, rel=1e-6)
    assert pll.settled_vctrl(params, 11, 24) == pytest.approx(0.35, abs=1e-5)
    assert math.isnan(pll.settled_vctrl(params, 0, 24))


# check the step response's sign and shape
def test_step_response_starts_at_minus_step_and_settles():
    params = make()
    t, err = pll.step_response(params, 11, 4, step=200e-12, cycles=200)
    assert t[0] == 0 and t[1] == pytest.approx(4e-9, rel=1e-6)
    assert err[0] == pytest.approx(-200e-12, abs=1e-12)
    assert err[1] > err[0]
    assert abs(err[-1]) < 2e-12
    assert pll.peak_error(t, err) > 0
    late = make()
    t2, err2 = pll.step_response(late, 11, 4, step=-200e-12, cycles=50)
    assert err2[0] == pytest.approx(200e-12, abs=5e-12)  # the pump speeds the ring before fb arrives


# measure settling and peak on known waveforms
# the settling run as the loop bench runs it: a step at a set time, from the bench's own start
def test_reference_step_from_a_set_time_moves_only_the_later_edges():
    loop = pll.Loop(make(), vctrl=0.35, band=11, icp=4, hold_l=0)
    loop.shift_reference_from(18e-9, 100e-12)
    while len(loop.pairs) < 7:
        loop.next_fb()
    ref = np.array([t for t, _ in loop.pairs])
    assert ref == pytest.approx([4e-9, 8e-9, 12e-9, 16e-9, 20.1e-9, 24.1e-9, 28.1e-9], abs=1e-15)
    # a step time already behind the pending edge moves that edge
    late = pll.Loop(make(), vctrl=0.35, band=11, icp=4, hold_l=0)
    late.shift_reference_from(1e-9, -50e-12)
    assert late.t_ref == pytest.approx(3.95e-9, abs=1e-15)
    while len(late.pairs) < 2:
        late.next_fb()
    assert late.pairs[1][0] == pytest.approx(7.95e-9, abs=1e-15)


def test_settling_run_from_lock_is_the_step_response():
    params = make()
    t_step = 102e-9
    ref, err = pll.settling_run(params, 11, 4, 4e-9, 0.0, t_step, 30)
    after = ref >= t_step
    assert after.sum() == 30 and ref[after][0] == pytest.approx(104e-9 + 200e-12, abs=1e-15)
    assert np.abs(err[~after]).max() < 1e-13          # band 11 runs at 6.0 GHz at vmid: in lock from the start
    _, reference = pll.step_response(params, 11, 4, cycles=30)
    assert err[after] == pytest.approx(reference, abs=0.5e-12)
    assert err[after][0] == pytest.approx(-200e-12, abs=1e-12)
    _, swapped = pll.settling_run(params, 11, 4, 4e-9, 0.0, t_step, 30, step=-200e-12)
    assert swapped[ref >= t_step][0] > 150e-12


def test_settling_run_starts_with_fb_lag_behind_and_carries_the_lock_tail():
    params = make()
    ref, err = pll.settling_run(params, 11, 4, 1e-9, 200e-12, 250e-9, 40)
    # fb's first edge lag behind, less what the pump's up pulse gained meanwhile (a few ps)
    assert ref[0] == pytest.approx(1e-9) and err[0] == pytest.approx(200e-12, abs=5e-12)
    before = err[ref < 250e-9]
    # the start's error decays through lock, not to zero by the step: the tail is there
    assert abs(before[-1]) < 50e-12 and abs(before[-1]) > 0.1e-12


def test_settling_run_refuses_a_missing_start():
    params = make()
    with pytest.raises(ValueError):
        pll.settling_run(params, 11, 4, 4e-9, math.nan, 100e-9, 30)
    with pytest.raises(ValueError):
        pll.settling_run(params, 11, 4, 4e-9, 0.0, 2e-9, 30)
    with pytest.raises(ValueError):
        pll.settling_run(params, 11, 4, 4e-9, 0.0, 100e-9, 0)


def test_settling_time_of_known_exponential():
    t = np.arange(0, 400e-9, 4e-9)
    err = -200e-12 * np.exp(-t / 50e-9)
    # |err| < 20 ps from t > 50 ns ln 10 = 115.13 ns, read between the edges at 112 and 116 ns (grid: 116 ns)
    assert pll.settling_time(t, err, 20e-12) == pytest.approx(115.13e-9, abs=0.05e-9)
    assert pll.settling_time(t * 2, err, 20e-12) == pytest.approx(230.26e-9, abs=0.1e-9)
    assert pll.settling_time(t, err, 40e-12) == pytest.approx(80.47e-9, abs=0.1e-9)


def test_settling_time_of_a_known_ramp_between_edges():
    t = np.arange(12) * 4e-9
    err = np.minimum(-200e-12 + 10e-3 * t, 0.0)     # 10 ps a ns: inside 20 ps from 18 ns, halfway between edges
    assert pll.settling_time(t, err, 20e-12) == pytest.approx(18e-9, rel=1e-9)
    assert pll.settling_time(t, -err, 20e-12) == pytest.approx(18e-9, rel=1e-9)
    assert pll.settling_time(t + 1e-9, err, 20e-12) == pytest.approx(19e-9, rel=1e-9)


def test_settling_time_crossing_zero_between_edges():
    t = np.arange(6) * 4e-9
    err = np.array([-200, -60, 5, 2, 1, 0]) * 1e-12
    # from -60 to +5 ps in 4 ns: -20 ps at 40/65 of the way
    assert pll.settling_time(t, err, 20e-12) == pytest.approx(4e-9 + 4e-9 * 40 / 65, rel=1e-9)
    assert pll.settling_time(t, -err, 20e-12) == pytest.approx(4e-9 + 4e-9 * 40 / 65, rel=1e-9)
    err = np.array([-200, -100, 0, 30, 45, 20, 5, 1]) * 1e-12
    t = np.arange(8) * 4e-9
    # the overshoot's last edge on the band's edge (20 ps) counts as outside: inside from it
    assert pll.settling_time(t, err, 20e-12) == pytest.approx(t[5])


def test_settling_time_never_settled_is_nan():
    t = np.arange(5) * 4e-9
    assert math.isnan(pll.settling_time(t, np.array([-200, -100, 0, 5, 30]) * 1e-12))
    assert pll.settling_time(t, np.array([5, -3, 0, 1, 2]) * 1e-12) == 0.0


def test_settling_time_refuses_a_missing_or_garbled_input():
    t = np.arange(5) * 4e-9
    with pytest.raises(ValueError):
        pll.settling_time(t, np.array([-200, math.nan, -10, 0, 0]) * 1e-12)
    with pytest.raises(ValueError):
        pll.settling_time(t[::-1], np.array([-200, -100, -10, 0, 0]) * 1e-12)
    with pytest.raises(ValueError):
        pll.settling_time(t, np.array([-200, -100, -10, 0]) * 1e-12)
    with pytest.raises(ValueError):
        pll.settling_time(t, np.array([-200, -100, -10, 0, 0]) * 1e-12, 0.0)


def test_peak_error_of_known_overshoot_either_sign():
    t = np.arange(8) * 4e-9
    err = np.array([-200, -100, 0, 30, 45, 20, 5, 1]) * 1e-12
    assert pll.peak_error(t, err) == pytest.approx(45e-12)
    assert pll.peak_error(t, -err) == pytest.approx(45e-12)
    assert pll.peak_error(t, np.array([-200, -100, -50, -10, -1, 0, 0, 0]) * 1e-12) == 0.0


def test_measurements_refuse_bad_input():
    with pytest.raises(ValueError):
        pll.settling_time([], [])
    with pytest.raises(ValueError):
        pll.peak_error([0, 1], [1e-12])
    with pytest.raises(ValueError):
        pll.peak_error([0, 1], [0.0, 1e-12])


# pick the worst seed in both orders
def test_worst_seed_either_order():
    figures = {101: 9.5, 202: 8.1, 303: 12.0}
    assert bench.worst_seed(figures, larger_is_worse=False) == (8.1, 202)
    assert bench.worst_seed(dict(reversed(list(figures.items()))), larger_is_worse=False) == (8.1, 202)
    assert bench.worst_seed(figures, larger_is_worse=True) == (12.0, 303)
    assert bench.worst_seed(dict(reversed(list(figures.items()))), larger_is_worse=True) == (12.0, 303)


def test_worst_seed_with_a_missing_figure_is_nan():
    value, seed = bench.worst_seed({101: 9.5, 202: math.nan}, larger_is_worse=False)
    assert math.isnan(value) and seed == 202
    with pytest.raises(ValueError):
        bench.worst_seed({}, larger_is_worse=False)


# read the settled vctrl and Kvco off a pair of points
def test_chord_of_a_known_line():
    vctrl, kvco = bench.chord(((0.30, 5.8e9), (0.38, 6.2e9)), 24)
    assert kvco == pytest.approx(5.0e9)
    assert vctrl == pytest.approx(0.34)
    swapped, _ = bench.chord(((0.38, 6.2e9), (0.30, 5.8e9)), 24)
    assert swapped == pytest.approx(0.34)
    assert bench.chord(((0.30, 5.8e9), (0.38, 6.2e9)), 12)[0] < 0


# parse the icp table and the package
def test_icp_table_of_the_project():
    codes = pll.read_icp_table()
    assert len(codes) == 16 and all(0 <= code <= 7 for code in codes)


@pytest.mark.parametrize("name", ["model_icp_bad_digit.mem", "model_icp_short.mem", "model_icp_untitled.mem",
                                  "no_such_table.mem"])
def test_icp_table_refuses_a_garbled_file(name):
    with pytest.raises(ValueError):
        pll.read_icp_table(CASES / name)


def test_package_of_the_project():
    found = pll.read_package()
    assert found["N_MIN"] == 12 and found["N_MAX"] == 24 and found["RAIL_CYCLES"] == 16


@pytest.mark.parametrize("name", ["model_pkg_garbled.sv", "model_pkg_missing.sv", "no_such_package.sv"])
def test_package_refuses_a_garbled_file(name):
    with pytest.raises(ValueError):
        pll.read_package(CASES / name)


def test_filter_values_follow_the_corner():
    nominal, spread = fit.filter_values(), fit.filter_values(kr=1.2, kc=0.8)
    assert spread["R1"] == pytest.approx(1.2 * nominal["R1"])
    assert spread["C1"] == pytest.approx(0.8 * nominal["C1"])
    assert spread["C2"] == pytest.approx(0.8 * nominal["C2"])
    assert fit.spice_number("8.2k") == 8200 and fit.spice_number("0.29p") == pytest.approx(0.29e-12)
    with pytest.raises(ValueError):
        fit.spice_number("8.2x")


# run the event-driven loop with the logic's rules
def test_search_picks_the_band_nearest_the_target():
    params = make()
    assert pll.search_band(params, 24) == 11
    assert pll.search_band(params, 12) == 2


def test_cold_start_locks_in_the_searched_band():
    params = make()
    t, band = pll.cold_start(params, 24)
    assert band == 11
    assert 1e-6 < t < 5e-6


def test_calibration_that_cannot_succeed_never_locks():
    params = make()
    loop = pll.Loop(params, vctrl=0.0)
    loop.scale_bands(5.0)
    controller = pll.Controller(params)
    cfg = {"cfg_n": 24, "cfg_sel": 0, "cfg_req": 1}
    assert math.isnan(pll.drive(loop, controller, pll.relocked(), 6e-6, cfg))
    assert controller.band == 0 and controller.cal_fail == 1


def test_lost_reference_holds_and_relocks():
    params = make()
    t, band = pll.returning_reference(params, 11, 24)
    assert band == 11 and t < 5e-6


def test_vctrl_stays_between_the_rails():
    params = make()
    loop = pll.Loop(params, vctrl=0.35, band=0, icp=7, hold_l=0)
    seen = [loop.next_fb() for _ in range(200)]
    assert max(s["vctrl"] for s in seen) <= 0.7 + 1e-6
    assert seen[-1]["vhi"] == 1


def test_icp_at_reads_rows_and_arrays_alike():
    rows = {code: [(0.3, 8e-6 * (code + 1), 8e-6 * (code + 1)), (0.4, 9e-6 * (code + 1), 9e-6 * (code + 1))]
            for code in range(8)}
    arrays = {code: ([0.3, 0.4], [8e-6 * (code + 1), 9e-6 * (code + 1)], [8e-6 * (code + 1), 9e-6 * (code + 1)])
              for code in range(8)}
    assert fit.icp_at(rows, 0.35) == pytest.approx(fit.icp_at(arrays, 0.35))
    assert fit.icp_at(rows, 0.35)[4] == pytest.approx(42.5e-6)
    three = {**rows, 5: [(0.3, 40e-6, 40e-6), (0.35, 45e-6, 45e-6), (0.4, 50e-6, 50e-6)]}
    assert fit.icp_at(three, 0.35)[5] == pytest.approx(45e-6)
    single = {**rows, 2: [(0.3, 30e-6, 30e-6)]}
    # one point takes the shape of a code measured at two: 30 uA x 9/8 at 0.4 V
    assert fit.icp_at(single, 0.4)[2] == pytest.approx(30e-6 * 9 / 8)
    assert math.isnan(fit.icp_at({code: rows[code] for code in range(7)}, 0.35)[7])


def test_no_crossover_is_nan():
    strong = make(icp_amps=[1e-3] * 8, fref=1e7)
    assert math.isnan(pll.crossover(strong, 11, 4, vctrl=0.35))
    assert math.isnan(pll.phase_margin(strong, 11, 4, vctrl=0.35))


def test_log_of_names_the_log_and_no_simulator_words():
    from spice import BenchError
    said = bench.log_of(BenchError("ngspice bands_seed202: singular matrix; see /run/bands_seed202.log"))
    assert said == "its log: /run/bands_seed202.log"
    assert "singular" not in said and "error" not in said.lower()
    # a message with no log named still gives a line without the simulator's text
    assert bench.log_of(BenchError("ngspice pumps: Error")) == "its log is kept in the run folder"


def test_pair_points_keep_a_pair_point_on_vmid_and_leave_vmid_out_otherwise():
    span = bench.SPAN
    vmid = 0.35
    centre = round(vmid + span, 4)                       # its lower point falls on vmid itself
    found = {(10, vmid): (5.0e9, 50.0), (10, round(centre + span, 4)): (5.4e9, 50.0)}
    pairs, points = bench.pair_points(found, 10, [centre], vmid, 2.0)
    assert pairs[centre] == ((vmid, 10.0e9), (round(centre + span, 4), 10.8e9))
    other = round(vmid + 3 * span, 4)
    found = {(10, vmid): (5.0e9, 50.0), (10, round(other - span, 4)): (5.2e9, 50.0),
             (10, round(other + span, 4)): (5.4e9, 50.0)}
    pairs, points = bench.pair_points(found, 10, [other], vmid, 1.0)
    assert (10, vmid) not in points and pairs[other][1][1] == 5.4e9


def test_pair_points_missing_a_point_fails():
    with pytest.raises(bench.measure.MeasureError):
        bench.pair_points({(10, 0.35): (5.0e9, 50.0)}, 10, [0.40], 0.35, 1.0)


def test_survey_starts_at_band_8_about_the_plan_and_sizes_the_rest_from_it(monkeypatch):
    rings = FakeRings(slow=0.0)
    monkeypatch.setattr(bench.osc, "point_curves", rings)
    said = Said()
    said.vdd = 0.7
    with pytest.raises(ValueError):
        bench.survey(said, {}, [4, 8], 0.35)
    first = bench.survey(said, {}, [8], 0.35)
    assert rings.calls[0][0] == [(8, 0.35)] and rings.calls[0][2] == {}
    scale = first[(8, 0.35)][0] / bench.osc._estimate(said, 8, 0.35)
    bench.survey(said, {8: first[(8, 0.35)][0]}, [12, 4], 0.35)
    assert rings.calls[1][0] == [(4, 0.35), (12, 0.35)] and rings.calls[1][3] == bench.osc.PLANNED
    assert rings.calls[1][2][(12, 0.35)] == pytest.approx(scale * bench.osc._estimate(said, 12, 0.35))


def test_search_needs_the_next_level_of_the_search():
    rate = {b: 2.2e9 * 1.09 ** b for b in range(16)}
    assert bench.search_needs({}) == {8}
    # from band 8 (4.4 GHz) ratios 12..17 go down to band 4 and 18..24 up to band 12
    assert bench.search_needs({8: rate[8]}) == {4, 12}
    assert bench.search_needs(rate) == set()
    # band 0 (2.2 GHz, under every ratio's 3.0 GHz and more) is on no ratio's path
    known = dict(rate)
    del known[0]
    assert bench.search_needs(known) == set()
    del known[5]
    assert bench.search_needs(known) == {5}


def test_a_band_never_measured_stops_the_model_by_name():
    curves = {(b, 0.35): (2.2e9 * 1.09 ** b, 50.0) for b in range(4, 13)}
    curves.update({(8, v): (4.4e9 + 8e9 * (v - 0.35), 50.0) for v in (0.3, 0.4)})
    bands = [fit.band_points(curves, b, 0.35) for b in range(16)]
    assert len(bands[3]) == 0 and len(bands[5]) == 3
    params = make(bands=bands)
    assert pll.f_osc(params, 5, 0.35) == pytest.approx(2.2e9 * 1.09 ** 5)
    with pytest.raises(pll.UnmeasuredBand) as raised:
        pll.f_osc(params, 3, 0.35)
    assert raised.value.band == 3


# the pump's currents from a table of known pulses
class FakePumpBench:
    """A bench whose ngspice writes, for each pump k, an idle current, up pulses of UP (k + 1) into vctrl and dn
    pulses of DN (k + 1) out of it (or no table, with write False)."""
    UP, DN, IDLE = 5.0e-6, 4.8e-6, -20e-12

    def __init__(self, directory, write=True):
        self.dir, self.write, self.runs = Path(directory), write, []

    def run(self, name, body, seed=None):
        self.runs.append((name, seed))
        if not self.write:
            return ""
        count = body.count("\nxcp")
        t = np.arange(0, 1.4e-9, 5e-12)
        t_up, t_dn = 0.3e-9, 0.3e-9 + bench.PULSE + 0.2e-9
        up = (t > t_up + 0.1e-9) & (t < t_up + bench.PULSE)
        dn = (t > t_dn + 0.1e-9) & (t < t_dn + bench.PULSE)
        columns = []
        for k in range(count):
            columns += [t, self.IDLE + (k + 1) * (self.UP * up - self.DN * dn)]
        np.savetxt(self.dir / f"{name}.dat", np.column_stack(columns))
        return ""


def test_pump_currents_of_known_pulses(tmp_path):
    fake = FakePumpBench(tmp_path)
    found = bench.pump_currents(fake, [(4, 0.35), (5, 0.30)], seed=505)
    assert fake.runs == [("pumps_seed505", 505)]
    assert found[4] == [(0.35, pytest.approx(5.0e-6, rel=1e-9), pytest.approx(4.8e-6, rel=1e-9),
                         pytest.approx(-20e-12, rel=1e-9))]
    assert found[5][0][1:3] == (pytest.approx(10.0e-6, rel=1e-9), pytest.approx(9.6e-6, rel=1e-9))


def test_pump_currents_fail_with_no_table_or_a_garbled_one(tmp_path):
    with pytest.raises(bench.measure.MeasureError):
        bench.pump_currents(FakePumpBench(tmp_path, write=False), [(4, 0.35)])
    (tmp_path / "pumps.dat").write_text("0 1e-6\n5e-12 garbled\n")
    with pytest.raises(bench.measure.MeasureError):
        bench.pump_currents(FakePumpBench(tmp_path, write=False), [(4, 0.35)])


def test_pump_currents_at_the_step_asked(tmp_path):
    decks = []

    class Keeps(FakePumpBench):
        def run(self, name, body, seed=None):
            decks.append(body)
            return super().run(name, body, seed)
    found = bench.pump_currents(Keeps(tmp_path), [(4, 0.35)], step=10e-12)
    assert "tran 1e-11 " in decks[0]
    assert found[4][0][1] == pytest.approx(5.0e-6, rel=1e-9)


def test_pump_currents_refuse_a_swapped_sign(tmp_path):
    fake = FakePumpBench(tmp_path)
    fake.UP = -fake.UP
    with pytest.raises(bench.measure.MeasureError):
        bench.pump_currents(fake, [(4, 0.35)])


# the pair runs, on a stand-in for osc.point_curves
class FakeRings:
    """osc.point_curves' stand-in: band b's f(v) = F0 (1 + 0.08 b) + K (v - 0.35), each run's reading `slow`
    below it; a run whose turn in `stall` is True raises BenchError as a stalled ngspice run does."""
    F0, K = 5.0e9, 8.0e9

    def __init__(self, slow=0.003, stall=()):
        self.slow, self.stall, self.calls = slow, list(stall), []

    def true(self, band, v):
        return self.F0 * (1 + 0.08 * band) + self.K * (v - 0.35)

    def __call__(self, bench_, points, seed=None, guess=None, wide=1.0, tag="", spread=None):
        self.calls.append((list(points), seed, dict(guess or {}), spread))
        if self.stall and self.stall.pop(0):
            raise bench.BenchError("ngspice bands_nominal: timestep too small; see /run/bands_nominal.log")
        return {(b, v): (self.true(b, v) * (1 - self.slow), 50.0) for b, v in points}


class Said:
    def __init__(self):
        self.lines = []

    def say(self, text):
        self.lines.append(text)


def test_run_pairs_scale_a_band_to_the_survey_and_read_its_line(monkeypatch):
    rings = FakeRings(slow=0.003)
    monkeypatch.setattr(bench.osc, "point_curves", rings)
    f_vmid = rings.true(5, 0.35)
    pairs, points, scale = bench.run_pairs(Said(), 5, [0.30, 0.40], f_vmid, 0.35)
    assert rings.calls[0][0] == [(5, 0.26), (5, 0.34), (5, 0.35), (5, 0.36), (5, 0.44)]   # the pairs and vmid
    assert scale == pytest.approx(1 / 0.997, rel=1e-12)
    assert (5, 0.35) not in points and len(points) == 4
    for c in (0.30, 0.40):
        vctrl, kvco = bench.chord(pairs[c], 24)
        assert kvco == pytest.approx(rings.K, rel=1e-9)
        assert rings.true(5, vctrl) == pytest.approx(24 * bench.fit.FREF, rel=1e-12)
    # one rate for every point of the run (one step and length a transient), at their mean vctrl
    assert list(rings.calls[0][2].values()) == [pytest.approx(f_vmid, rel=1e-12)] * 5
    assert rings.calls[0][3] == bench.SPREAD
    # a seed's run: no vmid, the nominal run's scale, the wider spread
    pairs, _, scale = bench.run_pairs(Said(), 5, [0.37], f_vmid, 0.35, seed=505, scale=1.01)
    assert rings.calls[1][0] == [(5, 0.33), (5, 0.41)] and rings.calls[1][1] == 505 and scale == 1.01
    assert rings.calls[1][3] == (bench.osc.GUESS_LOW, bench.osc.GUESS_HIGH)
    assert pairs[0.37][0][1] == pytest.approx(rings.true(5, 0.33) * 0.997 * 1.01, rel=1e-12)


def test_points_retried_moves_a_stalled_run_1_mv_and_names_the_points_as_asked(monkeypatch):
    rings = FakeRings(slow=0.0, stall=[True, False])
    monkeypatch.setattr(bench.osc, "point_curves", rings)
    said = Said()
    found = bench.points_retried(said, [(5, 0.31), (5, 0.35)], guess={(5, 0.31): 5e9, (5, 0.35): 5e9})
    assert sorted(found) == [(5, 0.31), (5, 0.35)]
    assert rings.calls[1][0] == [(5, 0.311), (5, 0.351)] and (5, 0.311) in rings.calls[1][2]
    assert found[(5, 0.31)][0] == pytest.approx(rings.true(5, 0.311), rel=1e-12)
    assert "1 mV higher" in said.lines[0] and "timestep" not in said.lines[0].lower()
    # a run that stalls at every nudge fails
    monkeypatch.setattr(bench.osc, "point_curves", FakeRings(stall=[True, True, True]))
    with pytest.raises(bench.BenchError):
        bench.points_retried(said, [(5, 0.31)])


# the pump's current in the PFD's pulses
def test_pulse_current_of_known_cycles():
    # lock: 75 ps pulses, 0.05 fC net; step: a 275 ps dn pulse, -6.15 fC: 6.2 fC over 200 ps
    assert fit.pulse_current((75e-12, 0.05e-15), (275e-12, -6.15e-15)) == pytest.approx(31e-6)
    assert fit.pulse_current((60e-12, -0.1e-15), (160e-12, -3.3e-15)) == pytest.approx(32e-6)


def test_pulse_current_refuses_swapped_or_signless_cycles():
    with pytest.raises(ValueError):
        fit.pulse_current((275e-12, -6.15e-15), (75e-12, 0.05e-15))
    with pytest.raises(ValueError):
        fit.pulse_current((75e-12, -6.15e-15), (275e-12, 0.05e-15))
    with pytest.raises(ValueError):
        fit.pulse_current((0.0, 0.0), (200e-12, -6e-15))
