"""Tests of the benches' waveform measurements."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import spice  # noqa: E402

CASES = ROOT / "tests" / "cases"


# load a known clock
@pytest.fixture
def clock():
    data = measure.load_table(CASES / "square_1ghz_40pct.dat", 2)
    return data[:, 0], data[:, 1]


def test_frequency_of_known_clock(clock):
    t, v = clock
    assert measure.frequency(t, v, 0.35) == pytest.approx(1e9, rel=1e-4)


def test_frequency_catches_a_factor_of_two(clock):
    t, v = clock
    assert measure.frequency(t * 2, v, 0.35) == pytest.approx(0.5e9, rel=1e-4)


def test_duty_of_known_clock(clock):
    t, v = clock
    assert measure.duty_pct(t, v, 0.35) == pytest.approx(40.0, abs=0.1)


def test_duty_of_inverted_clock(clock):
    t, v = clock
    assert measure.duty_pct(t, 0.7 - v, 0.35) == pytest.approx(60.0, abs=0.1)


def test_rising_and_falling_edges_differ(clock):
    t, v = clock
    up, down = measure.crossings(t, v, 0.35, "rise"), measure.crossings(t, v, 0.35, "fall")
    # first rising edge: 0.1 ns delay plus half the 30 ps edge; falling edge 400 ps later
    assert up[0] == pytest.approx(0.115e-9, abs=1e-13)
    assert down[0] == pytest.approx(0.515e-9, abs=1e-13)


def test_crossings_interpolate():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 1.0, 0.0])
    assert measure.crossings(t, v, 0.25, "rise") == pytest.approx([0.25])
    assert measure.crossings(t, v, 0.25, "fall") == pytest.approx([1.75])


def test_crossings_reject_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0.0, 1.0], [0.0], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([1.0, 0.0], [0.0, 1.0], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0.0, 1.0], [0.0, 1.0], 0.5, "up")


def test_too_few_periods_fail(clock):
    t, v = clock
    short = t < 1.2e-9
    with pytest.raises(measure.MeasureError):
        measure.frequency(t[short], v[short], 0.35)
    with pytest.raises(measure.MeasureError):
        measure.duty_pct(t[short], v[short], 0.35)


def test_missing_and_garbled_tables_fail():
    with pytest.raises(measure.MeasureError):
        measure.load_table(CASES / "no_such_table.dat", 2)
    with pytest.raises(measure.MeasureError):
        measure.load_table(CASES / "garbled_table.dat", 2)
    with pytest.raises(measure.MeasureError):
        measure.load_table(CASES / "square_1ghz_40pct.dat", 4)


def test_phase_errors_sign():
    ref = np.array([0.0, 4e-9, 8e-9])
    late = measure.phase_errors(ref, ref + 30e-12, 2e-9)
    early = measure.phase_errors(ref, ref - 30e-12, 2e-9)
    assert late == pytest.approx([30e-12] * 3)
    assert early == pytest.approx([-30e-12] * 3)


def test_phase_errors_out_of_reach_are_nan():
    errors = measure.phase_errors(np.array([0.0, 4e-9]), np.array([3e-9]), 1.5e-9)
    assert math.isnan(errors[0]) and errors[1] == pytest.approx(-1e-9)
    assert np.all(np.isnan(measure.phase_errors(np.array([0.0]), np.array([]), 1e-9)))


def test_lock_index_and_held():
    limit = 50e-12
    errors = np.array([400, 200, 80, 40, -30, 20, -10, 5, 3, -2]) * 1e-12
    assert measure.lock_index(errors, limit, 4) == 3
    assert measure.lock_index(errors, limit, 8) is None
    assert measure.lock_held(errors, 3, limit)
    broken = errors.copy()
    broken[-1] = -60e-12
    assert not measure.lock_held(broken, 3, limit)
    gap = errors.copy()
    gap[5] = math.nan
    assert measure.lock_index(gap, limit, 4) == 6
    assert not measure.lock_held(gap, 3, limit)
    assert not measure.lock_held(errors, len(errors), limit)


def test_worst_in_both_orders():
    assert measure.worst([3.0, 9.0, 5.0]) == 9.0
    assert measure.worst([9.0, 3.0, 5.0]) == 9.0
    assert measure.worst([3.0, 9.0], larger_is_worse=False) == 3.0
    assert measure.worst([9.0, 3.0], larger_is_worse=False) == 3.0


def test_worst_with_a_missing_seed_is_nan():
    assert math.isnan(measure.worst([3.0, None, 5.0]))
    assert math.isnan(measure.worst([3.0, math.nan]))
    assert math.isnan(measure.worst([]))


def test_read_figures():
    log = "lock_us = 0.197\nnoise line\ntpd                 =  8.058149e-12 targ=  1.1e-10\nbad = x\n"
    found = measure.read_figures(log)
    assert found == {"lock_us": 0.197, "tpd": pytest.approx(8.058149e-12)}


def test_kit_cells_are_ngspice_devices():
    text = spice.kit_cells(["INVx2_ASAP7_75t_L"])
    assert ".subckt INVx2_ASAP7_75t_L VSS VDD A Y" in text
    assert "\nNM0 " in text and "\nM0 " not in text
    assert " W=" not in text and "$X" not in text
    assert text.count(".subckt PM_INVx2_ASAP7_75t_L") == 2


def test_kit_cells_fail_without_the_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(spice.BenchError):
        spice.kit_cells()


def test_kit_cells_fail_on_an_unknown_cell():
    with pytest.raises(spice.BenchError):
        spice.kit_cells(["INVx99_ASAP7_75t_L"])


def test_failure_names_a_stall_before_the_warnings_that_came_first():
    log = ("Warning: singular matrix:  check node n.xpll.xrm.xw5.ns1p#t\n\n"
           "doAnalyses: TRAN:  Timestep too small; time = 1.8175e-09, timestep = 6.25e-24: trouble with node \"fb\"\n"
           "run simulation(s) aborted\n")
    assert spice.failure(log).lower() == "timestep too small"
    assert spice.failure("Warning: singular matrix:  check node n1\n").lower() == "singular matrix"
    assert spice.failure("Error: unknown subckt: vco\n").lower().startswith("error")
    assert spice.failure("No. of Data Rows : 386\nngspice-45 done\n") is None
