#!/usr/bin/env python3
"""Bench div: prescaler and counters over input rates, ratios, compensator states and mismatch seeds, and a start
with clk held low through rstb's release."""
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import osc  # noqa: E402
from mismatch import SEEDS  # noqa: E402
from spice import Bench, BenchError  # noqa: E402

# Every (P, S) with S <= P and N = 4P + S in 12..24, S >= 4 included
SETTINGS = [(p, s) for p in range(3, 7) for s in range(8) if s <= p and 12 <= 4 * p + s <= 24]
# One period a seed at the lowest rate, each after a load with the same carry (below) so that it lasts N:
# every P, every S of 0..4, N = 12 13 15 17 20 22 24 24
LOW_SETTINGS = [(3, 0), (3, 1), (3, 3), (4, 1), (4, 4), (5, 2), (5, 4), (6, 0)]
LOW_GHZ, HIGH_GHZ = 0.4, 6.6
DUTIES = (0.45, 0.55)
RAMP = 10e-12                # 0..vdd ramp at the driver's input, as the ring buffer's edges
RESET_CYCLES = 4             # clk cycles with rstb low: the prescaler needs two edges to reach its reset state
LAUNCH_CYCLES = 2            # p and s change this many clk cycles after the edge that raises fb
TAIL_CYCLES = 1              # clk cycles at HIGH_GHZ after the last planned fb rise (fb at 90 % in 97 ps, ss_cold)
RAMP_CORNER = 20e-12         # supply ramp's PWL corners
GUARD = 30e-12               # a PWL corner this long before each slow edge, so that a long time step ends before it
KICK_AMPS = 60e-6
KICK_S = {LOW_GHZ: 30e-12, HIGH_GHZ: 10e-12}
HEAL_CYCLES = 3              # pout cycles from the kicked one that row heal_repair judges in place of div_errors
CLEAR_AFTER = 4              # clk cycles from the kick to heal_clr: inside the kicked period (heal rises in 50 ps)
SHORT_PULSE = 3              # an fb pulse under this many clk periods is a runt (a true one lasts a pout cycle)
# gear: trap at the default trtol stalls on the kit driver's inner node in the 0.4 GHz periods; chgtol for
# that driver at the cold corners; trtol 10 for a tenth fewer time points than 7 (fb's edges within 0.7 ps, and
# 14 stalls on that driver); on a stall, the next in turn (last the old 0.4 GHz decks' trap and trtol)
OPTIONS = ["method=gear chgtol=1e-16 trtol=10", "method=gear chgtol=1e-16", "method=trap chgtol=1e-16 trtol=2"]
MAX_STEP = 200e-12           # the clk edges' PWL corners set the step at every rate; this caps the 0.4 GHz flats
SAVED = ["clk", "xpre.q2b", "pout", "fb", "heal", "xpre.en"]
# a start with clk held low through rstb's release, as a ring that starts after rst_n (review F16)
START_RELEASE = 0.6e-9       # rstb rises here, 0.4 ns after the supply has ramped, with clk low since power-up
START_DELAY = 0.5e-9         # clk's first rise after the release
START_LOW_CYCLES = 2         # then clk at 0.4 GHz (long low phases with the comparator on)
START_TOP_CYCLES = 6         # and at the top rate
START_SETTING = (3, 1)


def carry(p, s):
    """The /5 cycles that a load of (P, S) leaves to the period after its own: the S cycles after the load, less
    the P - 3 that its period holds after the load. A period lasts N = 4P + S when the load before it carried
    as many."""
    return max(0, s - p + 3)


def lead_in(p, s):
    """The shortest lead-in for a period of (P, S): the least P' with the same S and carry, so that the period
    lasts N and the lead-in keeps its /5 cycles at 6.6 GHz (only (6, 0) shortens, to (3, 0))."""
    return max(3, s + 3 - carry(p, s)), s


def bits(value, width=3):
    return [(value >> k) & 1 for k in range(width)]


def loads_and_moduli(plan, first_load, count):
    """Expected pout sequence: for the pout edges 0..count-1 after reset (edge 0 = the first load), the edge
    index of each fb rise and each cycle's modulus (1 = divide by 5). plan[k] = (P, S) captured by load k.

    The counters load on the edge after reset and then two pout edges after each fb rise; fb rises P - 2 edges
    after a load; a load of S makes the S cycles that start on the next S edges divide by 5."""
    fb_edges, modulus = [], np.zeros(count, int)
    load, k = first_load, 0
    while load < count:
        p, s = plan[min(k, len(plan) - 1)]
        modulus[load + 1:min(load + 1 + s, count)] = 1
        fb = load + p - 2
        fb_edges.append(fb)
        load, k = fb + 2, k + 1
    return fb_edges, modulus


class Deck:
    """One seed's transient: a clk PWL at the planned rates and duties, p and s launched after each planned fb
    edge, reset, a charge kick on q1 in one period and a heal_clr pulse after it."""

    def __init__(self, name, vdd, entries, kick_entry):
        self.name, self.vdd, self.entries, self.kick_entry = name, vdd, entries, kick_entry
        self.plan()

    def plan(self):
        """Predict the clk edges, pout edges and fb edges of the plan (entry k sets period k; entry 0 the lead-in)."""
        settings = [(p, s) for _, _, p, s in self.entries]
        # reset: RESET_CYCLES clk edges; the first pout rise (load 0) comes on the fourth edge after release
        first_pout_clk = RESET_CYCLES + 3
        count = 4 + sum(p for p, _ in settings) + 2
        fb_edges, modulus = loads_and_moduli(settings, 0, count)
        pout_clk = [first_pout_clk]
        for e in range(count - 1):
            pout_clk.append(pout_clk[-1] + 4 + modulus[e])
        self.fb_clk = [pout_clk[f] for f in fb_edges[:len(self.entries)]]
        last_clk = self.fb_clk[-1] + TAIL_CYCLES
        # each clk cycle's rate and duty: the entry whose period it lies in; the tail at HIGH_GHZ
        rates = []
        for n in range(last_clk + 1):
            k = sum(1 for f in self.fb_clk if f <= n)
            f_ghz, duty, _, _ = self.entries[k] if k < len(self.entries) else (HIGH_GHZ, *self.entries[-1][1:])
            rates.append((f_ghz, duty))
        self.rates = rates
        self.rise = np.concatenate([[0.2e-9], 0.2e-9 + np.cumsum([1e-9 / f for f, _ in rates])])[:len(rates)]
        self.tstop = self.rise[-1] + 1e-9 / rates[-1][0]
        self.release = self.rise[RESET_CYCLES - 1] + 0.5e-9 / rates[RESET_CYCLES - 1][0]
        # p and s: setting k launched LAUNCH_CYCLES after the clk edge that raises fb k
        self.launch = [0.0] + [self.rise[c + LAUNCH_CYCLES] for c in self.fb_clk[:-1]]
        self.settings = settings
        # the kick: mid-way through the low phase of the period's sixth clk cycle (after its first pout cycle)
        n = self.fb_clk[kick_entry - 1] + 5 if (kick_entry := self.kick_entry) else None
        self.kick_at = self.clear_at = None
        if n is not None:
            f_ghz, duty = rates[n]
            period = 1e-9 / f_ghz
            self.kick_at = self.rise[n] + period * (duty + 0.5 * (1 - duty))
            self.kick_len = KICK_S[LOW_GHZ] if f_ghz <= 1.0 else KICK_S[HIGH_GHZ]
            self.clear_at = self.rise[n + CLEAR_AFTER]

    def clk_pwl(self):
        points = [(0.0, 0.0)]
        for (f_ghz, duty), start in zip(self.rates, self.rise):
            period = 1e-9 / f_ghz
            fall = start + duty * period
            guard = GUARD if min(duty, 1 - duty) * period > 4 * GUARD else 0.0
            for edge, level in ((start, 1.0), (fall, 0.0)):
                if guard:
                    points.append((edge - RAMP / 2 - guard, 1.0 - level))
                points += [(edge - RAMP / 2, 1.0 - level), (edge + RAMP / 2, level)]
        return points

    def setting_at(self, t):
        """(P, S) on the p and s pins at time t."""
        k = int(np.searchsorted(self.launch, t, side="right")) - 1
        return self.settings[max(k, 0)]

    def body(self, options=OPTIONS[0]):
        v = self.vdd
        # ramp the supply from 0 (uic) in 0.2 ns, with a corner every RAMP_CORNER to hold the first steps short:
        # a long first step stalls at the cold corners
        ramp = " ".join(f"{t * 1e12:.0f}p {{vdd*{t / 0.2e-9:.3f}}}" for t in np.arange(0, 0.2e-9 + 1e-15, RAMP_CORNER))
        lines = [f"vsup vdd 0 pwl({ramp})", "vss vss 0 0"]
        pwl = " ".join(f"{t:.6g} {level * v:.4g}" for t, level in self.clk_pwl())
        lines += [f"vclk clkin vss pwl({pwl})", "xdrv clkin clk vdd vss drive"]
        # the logic's pins, each through a kit inverter (so each source gives the inverted level)
        pins = {f"p{i}": [] for i in range(3)} | {f"s{i}": [] for i in range(3)}
        for t, (p, s) in zip(self.launch, self.settings):
            for i, bit in enumerate(bits(p)):
                pins[f"p{i}"].append((t, bit))
            for i, bit in enumerate(bits(s)):
                pins[f"s{i}"].append((t, bit))
        for pin, changes in pins.items():
            lines.append(f"v{pin} {pin}in vss pwl({self.levels(changes, invert=True)})")
            lines.append(f"xi{pin} vss vdd {pin}in {pin} INVx1_ASAP7_75t_L")
        lines.append(f"vrst rstin vss pwl({self.levels([(0.0, 0), (self.release, 1)], invert=True)})")
        lines.append("xirst vss vdd rstin rstb INVx1_ASAP7_75t_L")
        clear = [(0.0, 0)] + ([(self.clear_at, 1), (self.clear_at + 0.3e-9, 0)] if self.clear_at else [])
        lines.append(f"vhc hcin vss pwl({self.levels(clear, invert=True)})")
        lines.append("xihc vss vdd hcin heal_clr INVx1_ASAP7_75t_L")
        # the divider, and its next stages: the PFD, lock window, monitor and logic on fb, a synchroniser on heal
        lines += ["xpre clk mc rstb heal_clr pout heal vdd vss prescaler",
                  "xcnt pout p0 p1 p2 s0 s1 s2 rstb mc fb vdd vss counters",
                  "xlfb1 vss vdd fb fbl1 INVx2_ASAP7_75t_L", "xlfb2 vss vdd fb fbl2 INVx1_ASAP7_75t_L",
                  "xlh vss vdd heal healb INVx1_ASAP7_75t_L"]
        for net in ["clkin", "clk", "pout", "mc", "fb", "heal", "heal_clr", "rstb", "fbl1", "fbl2", "healb",
                    "p0", "p1", "p2", "s0", "s1", "s2", "rstin", "hcin",
                    "p0in", "p1in", "p2in", "s0in", "s1in", "s2in"]:
            lines.append(f"cw_{net} {net} vss {{cw}}")
        # push q1 away from the shadow latch's level during the kick, so it flips whichever level it holds
        if self.kick_at is not None:
            end = self.kick_at + self.kick_len
            lines.append(f"vkick kick vss pwl(0 0 {self.kick_at:.6g} 0 {self.kick_at + 2e-12:.6g} 1 "
                         f"{end:.6g} 1 {end + 2e-12:.6g} 0)")
            lines.append(f"bkick vss xpre.q1 i = {KICK_AMPS:.3g}*v(kick)*tanh(({v / 2:.4g} - v(xpre.l))/0.02)")
        # keep only the judged vectors
        lines += [".save " + " ".join(f"v({n})" for n in SAVED)]
        lines += [f".options {options}", f".tran 1p {self.tstop:.6g} 0 MAXSTEP uic", ".control", "run",
                  "set wr_singlescale",
                  f"wrdata {self.name}.dat " + " ".join(f"v({n})" for n in SAVED), ".endc"]
        return "\n".join(lines)

    def levels(self, changes, invert=False):
        """A PWL of logic levels that change at the given times, with RAMP edges."""
        points, last = [], None
        for t, bit in changes:
            level = (1 - bit if invert else bit) * self.vdd
            if last is None:
                points.append((0.0, level))
            elif level != last:
                points += [(t, last), (t + RAMP, level)]
            last = level
        return " ".join(f"{t:.6g} {level:.4g}" for t, level in points)


class StartDeck(Deck):
    """A power-up with clk held low through rstb's release: the supply ramps, rstb rises at START_RELEASE, and clk
    starts START_DELAY later with START_LOW_CYCLES cycles at 0.4 GHz and START_TOP_CYCLES at the top rate."""

    def __init__(self, name, vdd, f_top_ghz, duty):
        self.f_top_ghz, self.duty = f_top_ghz, duty
        super().__init__(name, vdd, [(LOW_GHZ, duty, *START_SETTING)], None)

    def plan(self):
        self.rates = [(LOW_GHZ, self.duty)] * START_LOW_CYCLES + [(self.f_top_ghz, self.duty)] * START_TOP_CYCLES
        self.release = START_RELEASE
        start = START_RELEASE + START_DELAY
        self.rise = start + np.concatenate([[0.0], np.cumsum([1e-9 / f for f, _ in self.rates])])[:len(self.rates)]
        self.tstop = self.rise[-1] + 1e-9 / self.rates[-1][0]
        self.settings, self.launch = [START_SETTING], [0.0]
        self.kick_at = self.clear_at = None

    def clk_pwl(self):
        # a corner every RAMP_CORNER while clk is held low: long steps there stall on the kit driver's inner node
        held = [(t, 0.0) for t in np.arange(0.0, self.rise[0] - RAMP / 2 - GUARD, RAMP_CORNER)]
        return held + super().clk_pwl()[1:]


# ---------------------------------------------------------------------------------------------------------
# measurements

def pout_clk_index(clk_rises, q2b_rises, pout_rises):
    """The clk edge that launched each pout rise: the last clk rise before the q2b rise that precedes it."""
    clk_rises, q2b_rises, pout_rises = (np.asarray(x, float) for x in (clk_rises, q2b_rises, pout_rises))
    k = np.searchsorted(q2b_rises, pout_rises, side="right") - 1
    if np.any(k < 0):
        raise measure.MeasureError("a pout rise with no q2b rise before it")
    n = np.searchsorted(clk_rises, q2b_rises[k], side="right") - 1
    if np.any(n < 0):
        raise measure.MeasureError("a q2b rise with no clk rise before it")
    return n


def fb_pout_index(pout_rises, fb_rises):
    """The pout rise that each fb rise follows."""
    j = np.searchsorted(np.asarray(pout_rises, float), np.asarray(fb_rises, float), side="right") - 1
    if np.any(j < 0):
        raise measure.MeasureError("an fb rise before the first pout rise")
    return j


def expected_cycles(fb_index, settings_at_loads, first_load, count):
    """Modulus of each pout cycle 0..count-1 from the loads that happened: the first at first_load, then two
    pout edges after each fb rise, each with the (P, S) on the pins at that moment."""
    modulus = np.zeros(count, int)
    loads = [first_load] + [f + 2 for f in fb_index]
    for load, (_, s) in zip(loads, settings_at_loads):
        modulus[load + 1:min(load + 1 + s, count)] = 1
    return modulus


def wrong_fb_periods(pout_clk, fb_index, modulus, p_at_loads, excused=()):
    """fb periods (between successive fb rises) whose pout count is not P or that hold a pout cycle whose clk
    count is not 4 + its modulus; the cycles in `excused` (those that a kick may upset) are not judged here.
    Returns one flag a period."""
    lengths = np.diff(np.asarray(pout_clk))
    wrong = []
    for k in range(len(fb_index) - 1):
        start, end = fb_index[k], fb_index[k + 1]
        p = p_at_loads[k + 1]
        cycles = [e for e in range(start, min(start + p, end)) if e not in excused]
        wrong.append(end - start != p or any(lengths[e] != 4 + modulus[e] for e in cycles))
    return wrong


def wrong_pout_periods(pout_clk, modulus, first, last):
    """Flags for the pout cycles first..last-1 whose clk count is not 4 + modulus."""
    lengths = np.diff(np.asarray(pout_clk))
    return [bool(lengths[e] != 4 + modulus[e]) for e in range(first, min(last, len(lengths)))]


def runts(t, v, vdd, clk_rises):
    """Excursions past a third of the swing that turn back before vdd/2, and pulses either way shorter than
    SHORT_PULSE periods of the clk around them (a true fb pulse lasts a pout cycle, four or five clk periods)."""
    t, v, clk_rises = np.asarray(t, float), np.asarray(v, float), np.asarray(clk_rises, float)
    mid_up, mid_down = measure.crossings(t, v, vdd / 2, "rise"), measure.crossings(t, v, vdd / 2, "fall")
    count = 0
    for level, leave, back, full in ((vdd / 3, "rise", "fall", mid_up), (2 * vdd / 3, "fall", "rise", mid_down)):
        away, returns = measure.crossings(t, v, level, leave), measure.crossings(t, v, level, back)
        for start in away:
            after = returns[returns > start]
            end = after[0] if after.size else t[-1]
            if not np.any((full > start) & (full < end)):
                count += 1
    edges = np.sort(np.concatenate([mid_up, mid_down]))
    for t0, t1 in zip(edges, edges[1:]):
        k = min(max(int(np.searchsorted(clk_rises, t0)), 1), len(clk_rises) - 1)
        if t1 - t0 < SHORT_PULSE * (clk_rises[k] - clk_rises[k - 1]):
            count += 1
    return count


def heal_events(t, heal, vdd, kick_at, clear_at, since):
    """(false flags, flagged): rises of heal after `since` other than the one that a kick at kick_at may
    cause before clear_at, and whether that kick raised heal (heal low before it, high before clear_at)."""
    t, heal = np.asarray(t, float), np.asarray(heal, float)
    rises = measure.crossings(t, heal, vdd / 2, "rise")
    rises = rises[rises > since]
    high_at_start = heal[np.searchsorted(t, since)] > vdd / 2
    false_flags = int(high_at_start)
    flagged = 0
    for r in rises:
        if kick_at is not None and kick_at <= r < clear_at:
            flagged = 1
        else:
            false_flags += 1
    if kick_at is not None:
        before = heal[np.searchsorted(t, kick_at) - 1] > vdd / 2
        after = heal[np.searchsorted(t, clear_at) - 1] > vdd / 2
        flagged = int(flagged and not before and after)
    return false_flags, flagged


def judge_start(deck, table, vdd):
    """Figures of a start deck: heal's false flags from rstb's release on, the compensators' enable at the end,
    and pout's rises after clk started (a note only)."""
    t = table[:, 0]
    v = {name: table[:, k + 1] for k, name in enumerate(SAVED)}
    if t[-1] < 0.999 * deck.tstop:
        raise measure.MeasureError(f"{deck.name}: the run stopped at {t[-1]:.4g} s of {deck.tstop:.4g} s")
    half = vdd / 2
    clk = measure.crossings(t, v["clk"], half, "rise")
    if clk.size != len(deck.rates) or clk[0] < deck.release:
        raise measure.MeasureError(f"{deck.name}: {clk.size} clk rises at the prescaler, {len(deck.rates)} driven "
                                   "after the release")
    false_flags, _ = heal_events(t, v["heal"], vdd, None, None, deck.release + 1e-12)
    latched = bool(v["xpre.en"][-1] > half)
    pout = measure.crossings(t, v["pout"], half, "rise")
    note = f"{int(np.sum(pout > clk[0]))} pout rises" + (", the compensators latched on" if latched else "")
    return {"errors": 0, "by_rate": {}, "runts": 0, "false_flags": false_flags, "flagged": 0,
            "pout_wrong": 0, "latched": latched, "note": note}


def judge(deck, table, vdd):
    """Figures of one deck: wrong periods by rate, runts, heal events, wrong pout periods after the kick."""
    t = table[:, 0]
    v = {name: table[:, k + 1] for k, name in enumerate(SAVED)}
    if t[-1] < 0.999 * deck.tstop:
        raise measure.MeasureError(f"{deck.name}: the run stopped at {t[-1]:.4g} s of {deck.tstop:.4g} s")
    half = vdd / 2
    clk = measure.crossings(t, v["clk"], half, "rise")
    if clk.size != len(deck.rates):
        raise measure.MeasureError(f"{deck.name}: {clk.size} clk rises at the prescaler, {len(deck.rates)} driven")
    q2b = measure.crossings(t, v["xpre.q2b"], half, "rise")
    pout = measure.crossings(t, v["pout"], half, "rise")
    pout = pout[pout > deck.release]
    fb = measure.crossings(t, v["fb"], half, "rise")
    if pout.size < 3 or fb.size < 2:
        # a dead divider: every period wrong, and no figure for the repair
        note = f"{pout.size} pout and {fb.size} fb rises after reset"
        return {"errors": len(deck.entries), "by_rate": {f: False for f, _ in deck.rates}, "note": note,
                "runts": 0, "false_flags": 0, "flagged": 0, "pout_wrong": math.nan, "latched": False}
    pout_clk = pout_clk_index(clk, q2b, pout)
    fb_index = fb_pout_index(pout, fb)
    settings = [deck.setting_at(pout[0])] + [deck.setting_at(pout[f + 2]) if f + 2 < pout.size else (3, 0)
                                             for f in fb_index]
    modulus = expected_cycles(fb_index, settings, 0, pout.size)
    # the pout cycle that a kick on q1 upsets and the two after it count for heal_wrong_periods only
    kicked = int(np.searchsorted(pout, deck.kick_at)) - 1 if deck.kick_at is not None else None
    excused = set(range(kicked, kicked + HEAL_CYCLES)) if kicked is not None else set()
    wrong = wrong_fb_periods(pout_clk, fb_index, modulus, [p for p, _ in settings], excused)
    # a missing fb edge at the end: the last period would have ended before the tail
    p_last = settings[len(fb_index)][0]
    last_needed = fb_index[-1] + p_last
    missing = int(last_needed < pout.size - 1 and fb.size == len(fb_index))
    by_rate = {}
    for k, bad in enumerate(wrong):
        f_ghz = deck.rates[min(pout_clk[fb_index[k]], len(deck.rates) - 1)][0]
        by_rate[f_ghz] = by_rate.get(f_ghz, True) and not bad
    # the lead-in's pout cycles
    lead_wrong = wrong_pout_periods(pout_clk, modulus, 0, fb_index[0])
    if lead_wrong:
        by_rate[deck.rates[0][0]] = by_rate.get(deck.rates[0][0], True) and not any(lead_wrong)
    keep = t > deck.release
    runt_count = runts(t[keep], v["fb"][keep], vdd, clk)
    false_flags, flagged = heal_events(t, v["heal"], vdd, deck.kick_at,
                                       deck.clear_at, deck.release + 1e-12)
    result = {"errors": sum(wrong) + sum(lead_wrong) + missing + runt_count, "by_rate": by_rate,
              "runts": runt_count, "false_flags": false_flags, "flagged": flagged, "pout_wrong": 0,
              "latched": True, "note": ""}
    if kicked is not None:
        result["pout_wrong"] = sum(wrong_pout_periods(pout_clk, modulus, max(kicked, 0), pout.size - 1))
    if deck.kick_at is not None:
        # the compensators: off from reset to the kick, latched on from it to the end
        off_before = bool(v["xpre.en"][np.searchsorted(t, deck.kick_at) - 1] < half)
        result["latched"] = bool(v["xpre.en"][-1] > half)
        if not off_before:
            result["errors"] += 1
            result["note"] = "the compensators were on before the kick"
        if not result["latched"]:
            result["errors"] += 1
            result["note"] += " the kick did not latch the compensators on"
    return result


# ---------------------------------------------------------------------------------------------------------

def top_plan(seeds):
    """Settings at the top rate, a list a seed, all fifteen among them: an even seed's second is its 0.4 GHz
    setting (loaded just before that period, so the period lasts N), the rest in order, two a seed."""
    low = [LOW_SETTINGS[k % len(LOW_SETTINGS)] for k in range(seeds)]
    rest = [x for x in SETTINGS if x not in low[0::2]]
    plan = []
    for k in range(seeds):
        take = 1 if k % 2 == 0 else 2
        mine, rest = rest[:take], rest[take:]
        plan.append(mine + [low[k]] if k % 2 == 0 else mine)
    return plan


def seed_deck(seed_index, vdd, f_top_ghz, seeds=len(SEEDS)):
    """One seed's deck: reset and a lead-in at 6.6 GHz, fb periods at the top rate with the seed's top_plan
    settings, and one period at 0.4 GHz with its LOW_SETTINGS entry, in which a kick on q1 latches the
    compensators on. Even seeds: the 0.4 GHz period last, after a top-rate period of the same setting (the top
    rate with the compensators off). Odd seeds: the lead-in loads the 0.4 GHz period's lead_in setting, that
    period comes first, and the top rate follows with the compensators on."""
    x = LOW_SETTINGS[seed_index % len(LOW_SETTINGS)]
    d0, d1 = DUTIES[seed_index % 2], DUTIES[1 - seed_index % 2]
    top = [(f_top_ghz, (d1, d0)[k % 2], *t) for k, t in enumerate(top_plan(seeds)[seed_index])]
    low = (LOW_GHZ, d1, *x)
    if seed_index % 2:
        return Deck(f"div_s{seed_index}", vdd, [(HIGH_GHZ, d0, *lead_in(*x)), low, *top], kick_entry=1)
    return Deck(f"div_s{seed_index}", vdd, [(HIGH_GHZ, d0, 3, 1), *top, low], kick_entry=len(top) + 1)


def simulate(bench, deck, seed):
    """Run one deck with each of OPTIONS in turn while it stalls, and return its table."""
    for k, options in enumerate(OPTIONS):
        try:
            bench.run(deck.name, deck.body(options), steps=[MAX_STEP], seed=seed)
            break
        except BenchError as error:
            if "timestep too small" not in str(error).lower() or k + 1 == len(OPTIONS):
                raise
            (bench.dir / f"{deck.name}.log").rename(bench.dir / f"{deck.name}.stall{k}.log")
            bench.say(f"{deck.name} stalled with {options}; again with {OPTIONS[k + 1]}")
    return measure.load_table(bench.dir / f"{deck.name}.dat", len(SAVED) + 1)


def start_deck(seed_index, vdd, f_top_ghz):
    """The start with clk held low through the release: seed seed_index, or nominal devices (None)."""
    name = "start_nom" if seed_index is None else f"start_s{seed_index}"
    return StartDeck(name, vdd, f_top_ghz, DUTIES[(seed_index or 0) % 2])


def main():
    bench = Bench("div")
    try:
        bench.say("the ring's clamped maximum: band 15, vctrl at the supply, nominal devices")
        f_clamp = osc.band_curves(bench, [15], [bench.vdd])[(15, bench.vdd)][0]
        if not math.isfinite(f_clamp):
            bench.fail("the ring gave no frequency at band 15 with vctrl at the supply")
        f_clamp_ghz = round(f_clamp / 1e9, 3)
        f_top_ghz = max(f_clamp_ghz, HIGH_GHZ)
        bench.say(f"f_clamp = {f_clamp_ghz:.3f} GHz; top rate {f_top_ghz:.3f} GHz")
        nominal, seeds, points = [], [], 0
        for index, seed in [(None, None)] + list(enumerate(SEEDS)):
            results = []
            decks = [start_deck(index, bench.vdd, f_top_ghz)]
            if seed is not None:
                decks.insert(0, seed_deck(index, bench.vdd, f_top_ghz))
            for deck in decks:
                start = isinstance(deck, StartDeck)
                plan = (f"clk held low through the release, started {START_DELAY * 1e9:g} ns after it"
                        if start else ", ".join(f"{p},{s} at {f:g} GHz" for f, _, p, s in deck.entries))
                bench.say(f"seed {seed or 'none (nominal devices)'}: {deck.name}, {len(deck.rates)} clk cycles: {plan}")
                table = simulate(bench, deck, seed)
                result = judge_start(deck, table, bench.vdd) if start else judge(deck, table, bench.vdd)
                bench.say(f"seed {seed or 'none'}: {deck.name}: errors {result['errors']}, runts {result['runts']}, "
                          f"heal flagged {result['flagged']}, false heal {result['false_flags']}, "
                          f"cpu {bench.cpu[deck.name]:.0f} s over {len(table)} time points {result['note']}")
                results.append((deck, result))
                points += len(table)
            (nominal if seed is None else seeds).append(results)
        # time points do not depend on the machine's load, CPU seconds do: both, to compare runs on two machines
        bench.say(f"{points} time points in the decks, {bench.cpu_s():.0f} s of CPU in all")
    except (BenchError, measure.MeasureError) as error:
        bench.fail(str(error))
    bench.report(figures(seeds, f_clamp_ghz, nominal))


def seed_figures(results, f_clamp_ghz):
    """One seed's figures from its decks."""
    ok = {}
    for _, result in results:
        for f_ghz, good in result["by_rate"].items():
            ok[f_ghz] = ok.get(f_ghz, True) and good
    rates = sorted(ok)
    passing = [f for f in rates if ok[f]]
    f_low = passing[0] if passing else math.nan
    f_high = math.nan
    for f in rates:
        if f < f_low:
            continue
        if not ok[f]:
            break
        f_high = f
    low = [r for d, r in results if d.kick_at is not None]
    return {"errors": sum(r["errors"] for _, r in results), "f_low_ghz": f_low, "f_high_ghz": f_high,
            "reach_margin_pct": 100 * (f_high / f_clamp_ghz - 1),
            "heal_wrong_periods": low[0]["pout_wrong"] if low else math.nan,
            "heal_flagged": low[0]["flagged"] if low else math.nan,
            "heal_false_flags": sum(r["false_flags"] for _, r in results)}


def figures(seeds, f_clamp_ghz, nominal=()):
    """The worst seed's figure of each kind, and f_clamp_ghz; heal_false_flags also over the nominal decks."""
    each = [seed_figures(results, f_clamp_ghz) for results in seeds]
    larger_is_worse = {"errors": True, "f_low_ghz": True, "f_high_ghz": False, "reach_margin_pct": False,
                       "heal_wrong_periods": True, "heal_flagged": False, "heal_false_flags": True}
    out = {name: measure.worst([e[name] for e in each], worse) for name, worse in larger_is_worse.items()}
    nominal_flags = [sum(r["false_flags"] for _, r in results) for results in nominal]
    out["heal_false_flags"] = measure.worst([out["heal_false_flags"], *nominal_flags])
    out["f_clamp_ghz"] = f_clamp_ghz
    return out


if __name__ == "__main__":
    main()
