"""Tests of the noise model and the noise runs' measurements."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import pll  # noqa: E402
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import noise  # noqa: E402
from spice import BenchError  # noqa: E402

CASES = ROOT / "tests" / "cases"
F0 = 6.0e9


def linear_bands(K=9.5e9):
    v = np.linspace(0.15, 0.55, 9)
    return [np.column_stack([v, 6.0e9 * 1.08 ** (b - 11) + K * (v - 0.35)]) for b in range(16)]


def make(**change):
    values = dict(fref=250e6, N=24, R1=8.2e3, C1=7e-12, C2=0.2e-12, icp_amps=[6.6e-6 * (1 + k) for k in range(8)],
                  bands=linear_bands(), vdd=0.7, vmid=0.35, v_hi=0.51, v_lo=0.2, t_reset=78e-12, icp_table=[5] * 16)
    values.update(change)
    return pll.Params(**values)


# integrate a white floor to a known rms
def test_white_floor_integrates_to_known_jitter():
    f = pll.offsets()
    S0 = 1e-12
    expected = math.sqrt(S0 * (125e6 - 1e6)) / (2 * math.pi * F0)
    assert pll.integrated_jitter(f, np.full(f.shape, S0), F0) == pytest.approx(expected, rel=1e-9)
    assert pll.integrated_jitter(f, np.full(f.shape, 4 * S0), F0) == pytest.approx(2 * expected, rel=1e-9)


def test_one_over_f_squared_integrates_to_known_jitter():
    f = pll.offsets(points=4000)
    # integral of A / f^2 from f1 to f2 = A (1 / f1 - 1 / f2)
    A = 1e3
    expected = math.sqrt(A * (1 / 1e6 - 1 / 125e6)) / (2 * math.pi * F0)
    assert pll.integrated_jitter(f, A / f ** 2, F0) == pytest.approx(expected, rel=1e-3)


def test_integration_outside_the_band_fails():
    f = np.logspace(6.1, 8.1, 50)
    with pytest.raises(ValueError):
        pll.integrated_jitter(f, np.ones_like(f), F0)
    f = pll.offsets()
    bad = np.ones_like(f)
    bad[3] = math.nan
    with pytest.raises(ValueError):
        pll.integrated_jitter(f, bad, F0)
    with pytest.raises(ValueError):
        pll.integrated_jitter(f, -np.ones_like(f), F0)


# check the sensitivity's averages on a sine of known Gamma_rms and Gamma_dc
def test_isf_of_a_sine():
    x = np.linspace(0, 1, 40, endpoint=False)
    q_max = 70e-15
    gamma = 0.8 * np.sin(2 * math.pi * x) + 0.1
    rms, dc = pll.isf_figures(x, gamma / q_max, q_max)
    assert rms == pytest.approx(math.sqrt(0.8 ** 2 / 2 + 0.1 ** 2), rel=2e-3)
    assert dc == pytest.approx(0.1, abs=1e-3)
    # points in any order give the same figures
    order = np.random.default_rng(1).permutation(x.size)
    assert pll.isf_figures(x[order], gamma[order] / q_max, q_max) == pytest.approx((rms, dc))


def test_ring_phase_noise_known_answers():
    x = np.linspace(0, 1, 16, endpoint=False)
    g = np.full(x.shape, 1e13)
    W, F = 1e-22, 1e-17
    stage = {"x": x, "white": {"up": np.full(x.shape, W)}, "flicker": {"up": np.full(x.shape, F)}}
    f = np.array([1e5, 1e6, 1e7])
    expected = 3 * (1e13 ** 2) * (W + F / f) / (2 * math.pi * f) ** 2
    assert pll.ring_phase_noise(f, x, g, stage) == pytest.approx(expected, rel=1e-9)
    # a sensitivity with no mean leaves no flicker up-conversion from a steady source
    sine = 1e13 * np.sin(2 * math.pi * x)
    S = pll.ring_phase_noise(f, x, sine, stage)
    white = 3 * np.mean(pll.on_cycle(x, sine) ** 2) * W / (2 * math.pi * f) ** 2
    assert S == pytest.approx(white, rel=1e-6)


def test_flicker_up_conversion_follows_the_noise_modulation():
    x = np.linspace(0, 1, 32, endpoint=False)
    sine = 1e13 * np.sin(2 * math.pi * x)
    # noise on in the first half only, where the sensitivity is positive: <g alpha> is not zero
    F = np.where(x < 0.5, 1e-17, 0.0)
    stage = {"x": x, "white": {"up": np.zeros_like(x)}, "flicker": {"up": F}}
    S = pll.ring_phase_noise(np.array([1e6]), x, sine, stage)
    mean = np.mean(pll.on_cycle(x, sine) * np.sqrt(pll.on_cycle(x, F)))
    assert mean > 0
    assert S[0] == pytest.approx(3 * mean ** 2 * 1e-6 / (2 * math.pi * 1e6) ** 2, rel=1e-9)


def test_on_cycle_rejects_missing_points():
    with pytest.raises(ValueError):
        pll.on_cycle([0.1, 0.5, math.nan], [1, 2, 3])
    with pytest.raises(ValueError):
        pll.on_cycle([0.1], [1])


# check the closed-loop transfers' limits
def test_transfer_limits():
    params = make()
    low, high = 1e3, 5e9
    H = pll.transfers(params, 11, 5, np.array([low, high]), vctrl=0.35)
    # the ring's phase is high-passed, the dividers' low-passed with gain N
    assert abs(H["ring"][0]) < 1e-3 and abs(H["ring"][1]) == pytest.approx(1, rel=0.02)
    assert abs(H["div"][0]) == pytest.approx(24, rel=1e-3) and abs(H["div"][1]) < 0.05
    # a pump current in band moves the output as a reference phase of 2 pi i / Icp
    assert abs(H["pump"][0]) == pytest.approx(2 * math.pi * 24 / params.icp_amps[5], rel=1e-3)
    # R1's voltage reaches vctrl through C2 only at high offsets
    assert abs(H["r1"][0] / H["vctrl"][0]) == pytest.approx(7 / 7.2, rel=1e-3)
    s = 2j * math.pi * high
    assert abs(H["r1"][1] / H["vctrl"][1]) == pytest.approx(abs(7 / (7.2 + s * 8.2e3 * 7 * 0.2e-12)), rel=1e-6)
    assert abs(H["r1"][1] / H["vctrl"][1]) < 0.05


def test_phase_noise_by_source_and_the_pump_duty():
    params = make()
    f = pll.offsets(points=200)
    x = np.linspace(0, 1, 16, endpoint=False)
    zero = {"x": x, "white": {"up": np.zeros_like(x)}, "flicker": {"up": np.zeros_like(x)}}
    found = {"isf_x": x, "isf_g": np.ones_like(x), "stage": zero, "bias": (0.0, 0.0), "pump_on": (1e-22, 0.0),
             "t_reset": 80e-12, "div_jitter": 0.0, "postdiv_jitter": 0.0}
    S = pll.phase_noise(params, 11, 5, f, found, vctrl=0.35)
    assert set(S) == {"ring", "bias", "r1", "pump", "div", "postdiv"}
    assert np.all(S["ring"] == 0) and np.all(S["div"] == 0)
    twice = pll.phase_noise(params, 11, 5, f, dict(found, t_reset=160e-12), vctrl=0.35)
    assert twice["pump"] == pytest.approx(2 * S["pump"], rel=1e-9)
    # R1's thermal noise: around a picosecond at this loop (the plan's hand figure)
    assert 0.3e-12 < pll.integrated_jitter(f, S["r1"], F0) < 3e-12


def test_white_edges():
    # 1 ps rms on each 250 MHz edge: 2 (2 pi 250e6 1e-12)^2 / 250e6
    assert pll.white_edges(1e-12, 250e6) == pytest.approx(2 * (2 * math.pi * 250e6 * 1e-12) ** 2 / 250e6)
    assert pll.white_edges(2e-12, 250e6) == pytest.approx(4 * pll.white_edges(1e-12, 250e6))


# read kicks' phase steps from edges of known delay
def synthetic_edges(kicks_dt, T=166.7e-12, spacing=noise.KICK_PERIODS + 0.05, drift=2e-15):
    t_kicks = 1e-9 + np.arange(len(kicks_dt)) * spacing * T
    n = np.arange(int((t_kicks[-1] - 0.2e-9) / T) + 10)
    edges = 0.2e-9 + n * T + drift * n ** 2 / 100
    for t_kick, dt in zip(t_kicks, kicks_dt):
        edges = edges + np.where(edges > t_kick + 0.3 * T, dt, 0.0)
    node = edges + 0.3 * T
    return edges, t_kicks, node


def test_phase_steps_known_delays_and_signs():
    delays = np.array([1.0, -0.5, 0.25, -1.5, 0.7, 0.0]) * 1e-12
    edges, kicks, node = synthetic_edges(delays)
    x, dt, T = noise.phase_steps(edges, kicks, node)
    assert dt == pytest.approx(delays, abs=2e-15)
    assert T == pytest.approx(166.7e-12, rel=1e-3)
    assert np.all((x >= 0) & (x < 1))
    swapped, _, _ = noise.phase_steps(edges, kicks[::-1].copy()[::-1], node)
    assert swapped == pytest.approx(x)


def test_phase_steps_needs_edges():
    edges, kicks, node = synthetic_edges([1e-12, 2e-12])
    with pytest.raises(measure.MeasureError):
        noise.phase_steps(edges[:5], kicks, node)
    with pytest.raises(measure.MeasureError):
        noise.phase_steps(edges, kicks + 100e-9, node)


def test_white_and_flicker_fit():
    f = np.logspace(3, 8, 11)
    W, F = 2e-22, 5e-17
    assert noise.white_and_flicker(f, W + F / f) == pytest.approx((W, F), rel=1e-6)
    assert noise.white_and_flicker(f, 2 * (W + F / f)) == pytest.approx((2 * W, 2 * F), rel=1e-6)
    assert noise.white_and_flicker(f, np.zeros_like(f)) == (0.0, 0.0)
    with pytest.raises(measure.MeasureError):
        noise.white_and_flicker(f[:2], (W + F / f)[:2])


def test_garbled_noise_table_fails():
    with pytest.raises(measure.MeasureError):
        noise.noise_table(CASES / "noise_garbled.dat")
    with pytest.raises(measure.MeasureError):
        noise.noise_table(CASES / "no_such_noise.dat")


def test_stage_split_and_a_netlist_without_the_stage(tmp_path):
    text = noise.stage_text(ROOT / "circuits" / "vco.sp")
    assert ".subckt vco_stage_noise" in text and "vsense_up out_up out 0" in text
    moved = [line.split()[0] for line in text.splitlines() if line.startswith("N") and
             line.split()[1] in ("out_up", "out_down")]
    assert moved == ["Nip", "Nin"]
    other = tmp_path / "other.sp"
    other.write_text("* other\n.subckt other a b\nR1 a b 1k\n.ends other\n")
    with pytest.raises(BenchError):
        noise.stage_text(other)


def test_edge_jitter_estimate_scales_with_the_path():
    one = noise.edge_jitter(1, 25.0)
    assert noise.edge_jitter(4, 25.0) == pytest.approx(2 * one)
    assert 10e-15 < one < 1e-12


def test_garbled_kick_run_and_plot_tables_fail():
    with pytest.raises(measure.MeasureError):
        noise.read_isf(CASES / "noise_garbled.dat", 0.7, noise.KICKS, noise.kick_spacing(6e9, noise.KICKS))
    with pytest.raises(measure.MeasureError):
        noise.read_csv(CASES / "noise_garbled.dat")
    with pytest.raises(measure.MeasureError):
        noise.read_csv(CASES / "no_such_table.csv")


def test_stage_pins_of_band_11():
    # band 11 = 1011: quarter 2, b1 = b0 = 1, so both unit capacitors are off
    assert noise.stage_pins(11) == {"b0n": 0, "b1n": 0, "s0": 0, "s1": 0, "s2": 1, "s3": 0}
    assert noise.stage_pins(4) == {"b0n": 1, "b1n": 1, "s0": 0, "s1": 1, "s2": 0, "s3": 0}


def test_cycle_points_follow_the_waveforms():
    T = 166e-12
    t = np.linspace(0, 10 * T, 4001)
    n1 = 0.35 + 0.3 * np.sin(2 * math.pi * t / T)
    n3 = 0.35 - 0.3 * np.sin(2 * math.pi * t / T)
    edges = measure.crossings(t, n1, 0.35, "rise")
    ring = {"t": t, "n1": n1, "n3": n3, "vbn": np.full(t.shape, 0.3), "vbp": np.full(t.shape, 0.4), "edges": edges}
    x, v_in, v_out, vbn, vbp = noise.cycle_points(ring, points=8)
    assert v_out == pytest.approx(0.35 + 0.3 * np.sin(2 * math.pi * x), abs=2e-3)
    assert v_in == pytest.approx(0.35 - 0.3 * np.sin(2 * math.pi * x), abs=2e-3)
    assert (vbn, vbp) == pytest.approx((0.3, 0.4))
    with pytest.raises(measure.MeasureError):
        noise.cycle_points(dict(ring, edges=edges[:1]))


class PumpBench:
    """A bench whose first pump deck fails with `first`, written to its log as ngspice would."""

    def __init__(self, folder, first):
        self.dir, self.first, self.decks, self.said = folder, first, [], []

    def run(self, name, deck):
        self.decks.append((name, deck))
        if len(self.decks) == 1 and self.first:
            (self.dir / f"{name}.log").write_text(self.first)
            raise BenchError(f"ngspice {name}: Error")
        f = np.logspace(3, 8, 11)
        (self.dir / f"{name}.dat").write_text("".join(f"{fk:.6e} {math.sqrt(4e-24 + 1e-17 / fk):.6e}\n" for fk in f))

    def say(self, text):
        self.said.append(text)


def test_pump_noise_tries_again_on_a_failed_operating_point_only(tmp_path):
    bench = PumpBench(tmp_path, "Error: The operating point could not be simulated successfully.")
    W, F = noise.pump_noise(bench, 4, 0.37)
    assert (W, F) == (pytest.approx(4e-24, rel=1e-6), pytest.approx(1e-17, rel=1e-6))
    (first, deck1), (second, deck2) = bench.decks
    assert first == "noise_pump" and second == "noise_pump_start"
    assert "rshunt" not in deck1 and ".options rshunt=1e12" in deck2 and ".nodeset v(xcp.vdum)=" in deck2
    assert "wrdata noise_pump_start.dat" in deck2 and bench.said
    # a deck that runs is not run again, and its deck has no shunt
    once = PumpBench(tmp_path, "")
    noise.pump_noise(once, 4, 0.37)
    assert [name for name, _ in once.decks] == ["noise_pump"]
    # any other error fails at once
    with pytest.raises(BenchError):
        noise.pump_noise(PumpBench(tmp_path, "Error: unknown subckt cp"), 4, 0.37)
