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
TOP = 9.0   # GHz, a top rate for the plans
CASES = ROOT / "tests" / "cases"


def ideal_table(deck, stretch=None, extra_fb=None, heal_at=None, en_at=None, dt=1e-12):
    """Waveforms of a divider that follows the plan exactly: clk from the deck's PWL, pout rising 10 ps after
    the clk edge that launches it, fb 20 ps after its pout edge and high for one pout cycle. stretch = (edge,
    clocks) adds clocks to one pout cycle; extra_fb = (time, width, peak) adds a pulse on fb; heal_at raises heal
    (and heal_clr drops it); en_at raises the compensators' enable."""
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
    if heal_at is not None and deck.kick_at is not None:
        heal -= VDD * np.clip((t - deck.clear_at - 50e-12) / 5e-12, 0, 1) * (heal_at < deck.clear_at)
    en = np.zeros_like(t) if en_at is None else VDD * np.clip((t - en_at) / 5e-12, 0, 1)
    return np.column_stack([t, clk, q2b, pout, fb, heal, en])


def right_table(deck, **changes):
    """The plan's waveforms with heal and the compensators' enable raised 40 ps after the kick."""
    return ideal_table(deck, heal_at=deck.kick_at + 40e-12, en_at=deck.kick_at + 40e-12, **changes)


def kicked_cycle(deck):
    """The pout cycle that holds the kick: the second of its period."""
    return div.loads_and_moduli(deck.settings, 0, 64)[0][deck.kick_entry - 1] + 1


@pytest.fixture(scope="module")
def low():
    # seed 0's deck: the 0.4 GHz period, kicked, comes last, after the two at the top rate
    return div.seed_deck(0, VDD, TOP)


@pytest.fixture(scope="module")
def first():
    # seed 1's deck: the 0.4 GHz period, kicked, comes first
    return div.seed_deck(1, VDD, TOP)


def test_model_gives_n(low):
    # a steady setting repeats N = 4P + S clocks, whatever the order of /5 and /4 cycles
    for p, s in div.SETTINGS:
        fb, modulus = div.loads_and_moduli([(p, s)] * 8, 0, 80)
        for a, b in zip(fb[1:-2], fb[2:-1]):
            assert b - a == p
            assert 4 * p + modulus[a:b].sum() == 4 * p + s


def test_carry_sets_the_next_period():
    # after a load of the same carry a period lasts N = 4P + S clocks; after another carry it does not
    for p, s in div.SETTINGS:
        for before in div.SETTINGS:
            fb, modulus = div.loads_and_moduli([before, (p, s), (p, s)], 0, 80)
            n = 4 * p + modulus[fb[0]:fb[1]].sum()
            assert fb[1] - fb[0] == p
            assert (n == 4 * p + s) == (div.carry(*before) == div.carry(p, s))
    assert div.carry(3, 3) == 3 and div.carry(6, 0) == 0 and div.carry(5, 4) == 2


def test_odd_lead_in_keeps_s_and_carry():
    # the odd seeds' lead-in: the same S and carry as the 0.4 GHz setting, the least P; (6, 0) after (3, 0)
    for p, s in div.SETTINGS:
        q, t = div.lead_in(p, s)
        assert t == s and div.carry(q, t) == div.carry(p, s) and 3 <= q <= p
        assert not any(div.carry(r, s) == div.carry(p, s) for r in range(max(3, s), q))
    assert div.lead_in(6, 0) == (3, 0) and div.lead_in(5, 2) == (5, 2) and div.lead_in(3, 1) == (3, 1)
    deck = div.seed_deck(7, VDD, TOP)
    assert deck.settings[:2] == [(3, 0), (6, 0)] and deck.fb_clk[0] == div.RESET_CYCLES + 7


def test_settings_cover_every_ratio():
    assert sorted({4 * p + s for p, s in div.SETTINGS}) == list(range(12, 25))
    assert any(s >= 4 for p, s in div.SETTINGS) and all(s <= p for p, s in div.SETTINGS)
    assert len(div.SETTINGS) == 15
    assert {p for p, _ in div.LOW_SETTINGS} == {3, 4, 5, 6}


def test_right_divider_gives_no_error(low, first):
    for deck in (low, first):
        result = div.judge(deck, right_table(deck), VDD)
        assert result["errors"] == 0 and result["runts"] == 0, result["note"]
        assert result["by_rate"] == {div.LOW_GHZ: True, div.HIGH_GHZ: True, TOP: True}
        assert result["flagged"] == 1 and result["false_flags"] == 0 and result["pout_wrong"] == 0


def test_doubled_cycle_is_caught(low):
    # one pout cycle of 8 clocks in place of 4 in the lead-in (a divider dividing by twice its ratio there)
    result = div.judge(low, right_table(low, stretch=(0, 4)), VDD)
    assert result["errors"] >= 1
    assert result["by_rate"][div.HIGH_GHZ] is False


def test_one_clock_short_is_caught(low, first):
    result = div.judge(low, right_table(low, stretch=(0, -1)), VDD)
    assert result["errors"] >= 1
    # the first pout cycle of the 0.4 GHz period, before the kick
    result = div.judge(first, right_table(first, stretch=(kicked_cycle(first) - 1, -1)), VDD)
    assert result["errors"] >= 1 and result["by_rate"][div.LOW_GHZ] is False


def test_kicked_cycle_counts_for_heal_only(low):
    # the cycle that the kick upsets: judged by heal_repair, not div_errors
    result = div.judge(low, right_table(low, stretch=(kicked_cycle(low), 1)), VDD)
    assert result["pout_wrong"] == 1 and result["errors"] == 0
    # a wrong cycle past the heal window counts for both (P = 5, so the window ends inside the period)
    long = div.seed_deck(6, VDD, TOP)
    assert long.settings[long.kick_entry][0] == 5
    late = kicked_cycle(long) + div.HEAL_CYCLES
    result = div.judge(long, right_table(long, stretch=(late, 1)), VDD)
    assert result["pout_wrong"] == 1 and result["errors"] >= 1


def test_kick_lands_in_the_low_period():
    for index in range(len(div.SEEDS)):
        deck = div.seed_deck(index, VDD, TOP)
        n = int(np.searchsorted(deck.rise, deck.kick_at)) - 1
        assert deck.rates[n][0] == div.LOW_GHZ and deck.rates[n + div.CLEAR_AFTER][0] == div.LOW_GHZ
        assert deck.rise[n] + 0.45e-9 / div.LOW_GHZ < deck.kick_at < deck.rise[n + 1]


def test_plans_cover_the_sweep():
    # every seed one deck; every LOW_SETTINGS entry at 0.4 GHz, every setting at the top rate, each duty at
    # both, and the top rate with the compensators off (before the kick) and latched on (after it)
    low, top, duties, states = [], set(), set(), set()
    for index in range(len(div.SEEDS)):
        deck = div.seed_deck(index, VDD, TOP)
        assert deck.entries[0][0] == div.HIGH_GHZ
        for k, (f_ghz, duty, p, s) in enumerate(deck.entries[1:], 1):
            duties.add((f_ghz, duty))
            if f_ghz == div.LOW_GHZ:
                low.append((p, s))
                assert k == deck.kick_entry
                # loaded after a period of the same carry: the 0.4 GHz period lasts N clocks
                assert div.carry(*deck.settings[k - 1]) == div.carry(p, s)
                assert sum(1 for f, _ in deck.rates if f == div.LOW_GHZ) == 4 * p + s
            else:
                top.add((p, s))
                states.add(k > deck.kick_entry)
    assert sorted(low) == sorted(div.LOW_SETTINGS)
    assert top == set(div.SETTINGS)
    assert duties == {(f, d) for f in (div.LOW_GHZ, TOP) for d in div.DUTIES}
    assert states == {False, True}


def test_compensators_on_before_the_kick_fail(low):
    table = ideal_table(low, heal_at=low.kick_at + 40e-12, en_at=0.0)
    result = div.judge(low, table, VDD)
    assert result["errors"] == 1 and "before the kick" in result["note"]
    # and never latched on
    table = ideal_table(low, heal_at=low.kick_at + 40e-12)
    result = div.judge(low, table, VDD)
    assert result["errors"] == 1 and not result["latched"]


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
    # below vdd/2, in the 0.4 GHz period while fb is low: counted as a runt
    at = low.rise[low.fb_clk[low.kick_entry - 1] + 7]
    table = right_table(low, extra_fb=(at, 1.2e-9, 0.3))
    result = div.judge(low, table, VDD)
    assert result["runts"] == 1 and result["errors"] == 1
    # the second review's runt, 0.47 V of 0.735 V for 1.2 ns: it crosses vdd/2, so it splits an fb period
    table = right_table(low, extra_fb=(at, 1.2e-9, 0.47 * VDD / 0.735))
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
    result = div.judge(low, ideal_table(low, heal_at=low.clear_at + 1e-9, en_at=low.kick_at + 40e-12), VDD)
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
        deck = type("D", (), {"kick_at": 1e-9})()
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
    table = right_table(low)
    with pytest.raises(measure.MeasureError):
        div.judge(low, table[: len(table) // 2], VDD)


def test_missing_clk_edges_fail(low):
    table = right_table(low)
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
    table = right_table(low)
    table[:, 4] = 0.0
    result = div.judge(low, table, VDD)
    assert result["errors"] > 0 and not any(result["by_rate"].values())
    assert math.isfinite(result["errors"])


def start_table(deck, heal_at=None, en_at=None, dt=1e-12):
    """A start deck's waveforms: clk from its PWL, pout every fourth clk edge, heal and the compensators' enable
    raised at the given times."""
    t = np.arange(0.0, deck.tstop + 1e-12, dt)
    clk_points = np.array(deck.clk_pwl())
    clk = VDD * np.interp(t, clk_points[:, 0], clk_points[:, 1])
    pout = VDD * np.isin(np.searchsorted(deck.rise, t) // 4 % 2, [1])
    step = [np.zeros_like(t) if at is None else VDD * np.clip((t - at) / 5e-12, 0, 1) for at in (heal_at, en_at)]
    zero = np.zeros_like(t)
    return np.column_stack([t, clk, zero, pout, zero, *step])


@pytest.fixture(scope="module")
def start():
    return div.start_deck(None, VDD, TOP)


def test_start_holds_clk_low_through_the_release(start):
    assert start.rise[0] - start.release == pytest.approx(div.START_DELAY)
    points = np.array(start.clk_pwl())
    assert np.all(points[points[:, 0] < start.rise[0] - div.RAMP][:, 1] == 0)
    # no long flat step before the first edge
    held = points[points[:, 0] < start.rise[0], 0]
    assert np.max(np.diff(held)) <= div.GUARD + 1e-15
    rates = [f for f, _ in start.rates]
    assert rates.count(div.LOW_GHZ) == div.START_LOW_CYCLES and rates.count(TOP) == div.START_TOP_CYCLES
    assert div.start_deck(1, VDD, TOP).duty != div.start_deck(0, VDD, TOP).duty


def test_quiet_start_gives_no_flag(start):
    result = div.judge_start(start, start_table(start), VDD)
    assert result["false_flags"] == 0 and not result["latched"] and result["errors"] == 0


def test_heal_at_the_release_is_a_false_flag(start):
    # the review's fault: heal high from before the release (counted once), or rising after it
    for at in (start.release - 0.2e-9, start.release + 20e-12, start.rise[3]):
        result = div.judge_start(start, start_table(start, heal_at=at, en_at=at), VDD)
        assert result["false_flags"] == 1 and result["latched"], at
    # a heal that rose and fell in reset is no flag
    table = start_table(start, heal_at=0.3e-9)
    table[:, 5] -= VDD * np.clip((table[:, 0] - 0.4e-9) / 5e-12, 0, 1)
    assert div.judge_start(start, table, VDD)["false_flags"] == 0


def test_start_with_a_running_or_missing_clock_fails(start):
    table = start_table(start)
    early = table.copy()
    early[:, 1] = VDD * ((early[:, 0] > 0.3e-9) & (early[:, 0] < 0.35e-9)) + table[:, 1]
    with pytest.raises(measure.MeasureError):
        div.judge_start(start, early, VDD)
    dead = table.copy()
    dead[:, 1] = 0.0
    with pytest.raises(measure.MeasureError):
        div.judge_start(start, dead, VDD)
    with pytest.raises(measure.MeasureError):
        div.judge_start(start, table[: len(table) // 2], VDD)


def test_nominal_start_counts_in_heal_false_both_orders():
    deck = type("D", (), {"kick_at": 1e-9})()
    seed = [(deck, {"errors": 0, "by_rate": {0.4: True, 9.0: True}, "pout_wrong": 0, "flagged": 1,
                    "false_flags": 0})]
    start_deck = type("S", (), {"kick_at": None})()
    flagged, quiet = {"errors": 0, "by_rate": {}, "false_flags": 1}, {"errors": 0, "by_rate": {}, "false_flags": 0}
    for nominal in ([[(start_deck, flagged)], [(start_deck, quiet)]], [[(start_deck, quiet)], [(start_deck, flagged)]]):
        out = div.figures([seed, seed], 9.0, nominal)
        assert out["heal_false_flags"] == 1 and out["errors"] == 0 and out["heal_flagged"] == 1
    # a seed's start deck counts with its seed
    out = div.figures([seed + [(start_deck, {**flagged, "false_flags": 2})], seed], 9.0, [[(start_deck, quiet)]])
    assert out["heal_false_flags"] == 2 and out["f_high_ghz"] == 9.0


class LadderBench:
    """A bench whose ngspice stalls with the first `stalls` option sets, or fails with another error."""

    def __init__(self, folder, stalls, error="Timestep too small"):
        self.dir, self.stalls, self.error, self.used, self.said = folder, stalls, error, [], []

    def run(self, name, body, steps=None, seed=None):
        self.used.append(body)
        (self.dir / f"{name}.log").write_text(body)
        if len(self.used) <= self.stalls:
            raise div.BenchError(f"ngspice {name}: {self.error}; see {name}.log")
        np.savetxt(self.dir / f"{name}.dat", np.ones((3, len(div.SAVED) + 1)))

    def say(self, text):
        self.said.append(text)


def test_stall_takes_the_next_options_in_turn(tmp_path):
    deck = type("D", (), {"name": "div_s0", "body": lambda self, options: options})()
    bench = LadderBench(tmp_path, stalls=1)
    assert div.simulate(bench, deck, 101).shape == (3, len(div.SAVED) + 1)
    assert bench.used == div.OPTIONS[:2] and (tmp_path / "div_s0.stall0.log").exists()
    # a stall with every option set, or any other error, fails the bench
    with pytest.raises(div.BenchError):
        div.simulate(LadderBench(tmp_path, stalls=len(div.OPTIONS)), deck, 101)
    other = LadderBench(tmp_path, stalls=1, error="singular matrix")
    with pytest.raises(div.BenchError):
        div.simulate(other, deck, 101)
    assert other.used == div.OPTIONS[:1]
