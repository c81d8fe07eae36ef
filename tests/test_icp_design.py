"""Tests of the icp table's design inputs: the corners' spread and the worst seed's ratios from a run's log."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import icp_design  # noqa: E402

CASES = ROOT / "tests" / "cases"


# read the low and high ratios of a known log, each against its own nominal figure
def test_seed_ratios_known_answer():
    low, high = icp_design.read_seed_ratios(CASES / "icp_design_run.txt")
    assert low == pytest.approx(9 / 12)
    assert high == pytest.approx(22 / 20)


# a figure that is not a number, or a run with no log, must fail
def test_seed_ratios_garbled_or_missing():
    with pytest.raises(ValueError):
        icp_design.read_seed_ratios(CASES / "icp_design_garbled.txt")
    with pytest.raises(ValueError):
        icp_design.read_seed_ratios(CASES / "no_such_run.txt")


# take each corner's resistor and capacitor spread from the limits file, the low resistor end hot
def test_spread_from_the_limits():
    spread = icp_design.read_spread()
    assert spread["tt"] == (1.0, 1.0)
    assert spread["ss_hot"] == (0.8, 1.2)
    assert spread["ff_cold"] == (1.2, 0.8)


# a margin is the nearer edge of the window: low edge for a slow loop, high edge for a fast one
def test_margin_picks_the_nearer_edge():
    assert icp_design.margin((0.5, 1.0), 20e6) == pytest.approx(1.0)
    assert icp_design.margin((1.0, 2.0), 10e6) == pytest.approx(1.0)
    assert icp_design.margin((1.0, 1.0), 8e6) < icp_design.margin((1.0, 1.0), 12e6)


# with a low margin, pick the lowest code that clears 8 MHz by it; without, the code nearest the window's middle
def test_design_low_margin_picks_the_lowest_clearing_code():
    icp = [5e-6 * (1 + code) for code in range(8)]
    runs = {"tt": {16: (5, 0.35, 7e9, icp)}}
    spread, seeds = {"tt": (1.0, 1.0)}, {"tt": (0.9, 1.1)}
    fcs = [icp_design.fc_of(spread["tt"], 16, 0.35, 7e9, icp, code) for code in range(8)]
    assert all(b > a for a, b in zip(fcs, fcs[1:]))
    lowest = min(code for code in range(8) if 0.9 * fcs[code] / 8e6 >= 1.1)
    table, _ = icp_design.design(runs, spread, seeds, low_margin=0.1)
    assert table[5] == lowest
    table, _ = icp_design.design(runs, spread, seeds)
    best = max(range(8), key=lambda code: icp_design.margin(seeds["tt"], fcs[code]))
    assert table[5] == best
    assert table[0] == 4
