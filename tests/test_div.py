"""Tests of bench div's measurements on waveforms of known answer."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import div  # noqa: E402
import measure  # noqa: E402

VDD = 0.7
CASES = ROOT / "tests" / "cases"


def ideal_table(deck, stretch=None, extra_fb=None, heal_at=None, dt=1e-12):
    """Waveforms of a divider that follows the plan exactly: clk from the deck's PWL, pout rising 10 ps after
    the clk edge that launches it, fb 20 ps after its pout edge and high for one pout cycle. stretch = (edge,
    clocks) adds clocks to one pout cycle; extra_fb = (time, width, peak) adds a pulse on fb; heal_at raises heal."""
    print(f"ideal waveforms for {deck.name}", file=sys.stderr)
    t = np.arange(0.0, deck.tstop + 1e-12, dt)
    clk_points = np.array(deck.clk_pwl())
    clk = VDD * np.interp(t, clk_points[:, 0], clk_points[:, 1])
    _, modulus = div.loads_and_moduli(deck.settings, 0, 64)
    pout_clk, n = [div.RESET_CYCLES + 3], div.RESET_CYCLES + 3
    for e in range(63):
        n += 4 + modulus[e] + (stretch[1] if stretch and stretch[0] == e else 0)
        pout_clk.append(n)
    pout_clk = [c for c in pout_clk if c < len(deck.rise)]
    rises = [deck.rise[c] + 10e-12 for c in pout_clk]

    def square(ups, width):
        v = np.zeros_like(t)
        for up, w in zip(ups, width):
            v += VDD * (np.clip((t - up) / 5e-12, 0, 1) - np.clip((t - up - w) / 5e-12, 0, 1))
        return v

    cycle = [rises[k + 1] - rises[k] if k + 1 < len(rises) else deck.tstop for k in range(len(rises))]
    q2b = square([r - 5e-12 for r in rises], [0.5 * c for c in cycle])
    pout = square(rises, [0.5 * c for c in cycle])
    fb_edges, _ = div.loads_and_moduli(deck.settings, 0, len(rises))
    fb_edges = [f for f in fb_edges if f < len(rises)]
    fb = square([rises[f] + 20e-12 for f in fb_edges], [cycle[f] for f in fb_edges])
    if extra_fb:
        start, width, peak = extra_fb
        fb += peak * (np.clip((t - start) / 5e-12, 0, 1) - np.clip((t - start - width) / 5e-12, 0, 1))
    heal = np.zeros_like(t) if heal_at is None else VDD * np.clip((t - heal_at) / 5e-12, 0, 1)
    if heal_at is not None and deck.kick:
        heal -= VDD * np.clip((t - deck.clear_at - 50e-12) / 5e-12, 0, 1) * (heal_at < deck.clear_at)
    en = np.full_like(t, VDD if deck.kick else 0.0)
    return np.column_stack([t, clk, q2b, pout, fb, heal, en])


@pytest.fixture(scope="module")
def low():
    return div.low_deck(0, VDD)


def test_model_gives_n(low):
    # a steady setting repeats N = 4P + S clocks, whatever the order of /5 and /4 cycles
    for p, s in div.SETTINGS:
        fb, modulus = div.loads_and_moduli([(p, s)] * 8, 0, 80)
        for a, b in zip(fb[1:-2], fb[2:-1]):
            assert b - a == p
            assert 4 * p + modulus[a:b].sum() == 4 * p + s


def test_settings_cover_every_ratio():
    assert sorted({4 * p + s for p, s in div.SETTINGS}) == list(range(12, 25))
    assert any(s >= 4 for p, s in div.SETTINGS) and all(s <= p for p, s in div.SETTINGS)
    assert len(div.SETTINGS) == 15
    assert {p for p, _ in div.LOW_SETTINGS} == {3, 4, 5, 6}


def test_right_divider_gives_no_error(low):
    result = div.judge(low, ideal_table(low, heal_at=low.kick_at + 40e-12), VDD)
    assert result["errors"] == 0 and result["runts"] == 0
    assert result["by_rate"] == {div.LOW_GHZ: True}
    assert result["flagged"] == 1 and result["false_flags"] == 0 and result["pout_wrong"] == 0


def test_doubled_cycle_is_caught(low):
    # one pout cycle of 8 clocks in place of 4 in the lead-in (a divider dividing by twice its ratio there)
    result = div.judge(low, ideal_table(low, stretch=(0, 4), heal_at=low.kick_at + 40e-12), VDD)
    assert result["errors"] >= 1
    assert result["by_rate"][div.LOW_GHZ] is False


def test_one_clock_short_is_caught(low):
    result = div.judge(low, ideal_table(low, stretch=(0, -1), heal_at=low.kick_at + 40e-12), VDD)
    assert result["errors"] >= 1


def test_kicked_cycle_counts_for_heal_only(low):
    # the cycle that the kick upsets: judged by heal_repair, not div_errors
    kicked = div.loads_and_moduli(low.settings, 0, 64)[0][0] + 1
    result = div.judge(low, ideal_table(low, stretch=(kicked, 1), heal_at=low.kick_at + 40e-12), VDD)
    assert result["pout_wrong"] == 1 and result["errors"] == 0
    # a wrong cycle past the heal window counts for both (P = 5, so the window ends inside the period)
    long = div.low_deck(6, VDD)
    late = div.loads_and_moduli(long.settings, 0, 64)[0][0] + 1 + div.HEAL_CYCLES
    result = div.judge(long, ideal_table(long, stretch=(late, 1), heal_at=long.kick_at + 40e-12), VDD)
    assert result["pout_wrong"] == 1 and result["errors"] >= 1


def test_runts_on_fb():
    t = np.arange(0, 40e-9, 1e-12)
    clk = np.arange(0, 40e-9, 0.5e-9)
    clean = VDD * ((t % 10e-9) < 2e-9)
    assert div.runts(t, clean, VDD, clk) == 0
    # a pulse to 0.3 V: past a third of the supply, short of half
    runt = clean + 0.3 * ((t > 5e-9) & (t < 6e-9))
    assert div.runts(t, runt, VDD, clk) == 1
    # a dip in the high phase to 0.55 vdd: below two thirds, above half
    dip = clean - 0.45 * VDD * ((t > 10.5e-9) & (t < 10.8e-9))
    assert div.runts(t, dip, VDD, clk) == 1
    # a full but short extra pulse: one clk period wide
    short = clean + VDD * ((t > 5e-9) & (t < 5.5e-9))
    assert div.runts(t, short, VDD, clk) >= 1
    # a bump to a quarter of vdd is noise, not a runt
    assert div.runts(t, clean + 0.25 * VDD * ((t > 5e-9) & (t < 6e-9)), VDD, clk) == 0


def test_runt_counts_as_error(low):
    # below vdd/2: counted as a runt
    table = ideal_table(low, extra_fb=(low.rise[low.fb_clk[0] + 7], 1.2e-9, 0.3), heal_at=low.kick_at + 40e-12)
    result = div.judge(low, table, VDD)
    assert result["runts"] == 1 and result["errors"] == 1
    # the second review's runt, 0.47 V of 0.735 V for 1.2 ns: it crosses vdd/2, so it splits an fb period
    table = ideal_table(low, extra_fb=(low.rise[low.fb_clk[0] + 7], 1.2e-9, 0.47 * VDD / 0.735),
                        heal_at=low.kick_at + 40e-12)
    result = div.judge(low, table, VDD)
    assert result["errors"] >= 2 and result["by_rate"][div.LOW_GHZ] is False


def test_heal_flags():
    t = np.linspace(0, 10e-9, 10001)
    low = np.zeros_like(t)
    assert div.heal_events(t, low, VDD, 3e-9, 6e-9, 1e-9) == (0, 0)
    flagged = VDD * (t > 3.1e-9)
    assert div.heal_events(t, flagged, VDD, 3e-9, 6e-9, 1e-9) == (0, 1)
    # heal before the kick: a false flag, and the kick did not raise it
    early = VDD * (t > 2e-9)
    assert div.heal_events(t, early, VDD, 3e-9, 6e-9, 1e-9) == (1, 0)
    # heal with no kick at all, and heal rising again after the clear
    assert div.heal_events(t, flagged, VDD, None, None, 1e-9) == (1, 0)
    again = VDD * (((t > 3.1e-9) & (t < 6.1e-9)) | (t > 8e-9))
    assert div.heal_events(t, again, VDD, 3e-9, 6e-9, 1e-9) == (1, 1)


def test_late_heal_is_not_a_flag(low):
    result = div.judge(low, ideal_table(low, heal_at=low.clear_at + 1e-9), VDD)
    assert result["flagged"] == 0 and result["false_flags"] == 1


def test_pout_index_order():
    clk = np.arange(10) * 100e-12
    q2b = clk[[2, 6]] + 20e-12
    pout = q2b + 10e-12
    assert list(div.pout_clk_index(clk, q2b, pout)) == [2, 6]
    # an edge taken from the wrong side (before its clk edge) shifts the index
    assert list(div.pout_clk_index(clk, clk[[2, 6]] - 20e-12, pout)) == [1, 5]
    with pytest.raises(measure.MeasureError):
        div.pout_clk_index(clk, q2b[1:], pout[:1] - 50e-12)


def worst_of(seeds):
    fake = []
    for errors, f_high, flagged in seeds:
        deck = type("D", (), {"kick": "period"})()
        fake.append([(deck, {"errors": errors, "by_rate": {0.4: True, 6.6: True, f_high: errors == 0},
                             "pout_wrong": errors, "flagged": flagged, "false_flags": 0})])
    return div.figures(fake, 9.0)


def test_worst_seed_both_orders():
    a, b = (0, 9.0, 1), (2, 9.0, 0)
    for order in ((a, b), (b, a)):
        out = worst_of(order)
        assert out["errors"] == 2
        assert out["heal_flagged"] == 0
        assert out["heal_wrong_periods"] == 2
        assert out["f_high_ghz"] == 6.6
        assert out["reach_margin_pct"] == pytest.approx(100 * (6.6 / 9.0 - 1))
        assert out["f_low_ghz"] == 0.4


def test_reach_of_a_clean_sweep():
    out = worst_of([(0, 9.0, 1), (0, 9.0, 1)])
    assert out["f_high_ghz"] == 9.0 and out["reach_margin_pct"] == 0
    assert out["f_clamp_ghz"] == 9.0


def test_truncated_run_fails(low):
    table = ideal_table(low, heal_at=low.kick_at + 40e-12)
    with pytest.raises(measure.MeasureError):
        div.judge(low, table[: len(table) // 2], VDD)


def test_missing_clk_edges_fail(low):
    table = ideal_table(low, heal_at=low.kick_at + 40e-12)
    table[:, 1] = 0.0
    with pytest.raises(measure.MeasureError):
        div.judge(low, table, VDD)


def test_garbled_and_missing_tables():
    with pytest.raises(measure.MeasureError):
        measure.load_table(CASES / "div_garbled.dat", len(div.SAVED) + 1)
    with pytest.raises(measure.MeasureError):
        measure.load_table(CASES / "div_short_columns.dat", len(div.SAVED) + 1)
    with pytest.raises(measure.MeasureError):
        measure.load_table(CASES / "div_no_such_run.dat", len(div.SAVED) + 1)


def test_dead_fb_fails_every_rate(low):
    table = ideal_table(low, heal_at=low.kick_at + 40e-12)
    table[:, 4] = 0.0
    result = div.judge(low, table, VDD)
    assert result["errors"] > 0 and not any(result["by_rate"].values())
    assert math.isfinite(result["errors"])
