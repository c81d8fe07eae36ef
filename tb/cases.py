"""Closed-loop cases of the control logic."""
import math

import cocotb

from harness import PKG, Harness, pll

COLD_LIMIT = 5e-6        # specification: a cold start or a returning reference relocks within 5 us
STEP_LIMIT = 1e-6        # specification: a ratio step of up to 2 within one band relocks within 1 us
EDGES_PER_US = 400       # edge budget: fb runs at most about 370 MHz before lock at N = 12


def gate_open(record):
    return record["out"]["gate_l"] == 1


def edges_for(seconds):
    return int(seconds * 1e6 * EDGES_PER_US) + 50


def search_counts(h, N):
    """Each band's ideal search count at vmid: SEARCH_TARGET f / (N fref)."""
    return [PKG["SEARCH_TARGET"] * float(pll.f_osc(h.params, band, h.params.vmid)) * h.loop.scale /
            (N * h.params.fref) for band in range(16)]


async def cold_lock(h, N, limit=COLD_LIMIT):
    """Reset, ask for N, and run to the gate opening; return the time from the release (nan if none)."""
    await h.reset()
    t0 = h.loop.t
    h.request(N)
    record = await h.run(until=gate_open, limit=edges_for(limit))
    if record is None:
        h.fail(f"no lock at N = {N} within {limit * 1e6:.1f} us of the reset's release")
        return math.nan
    return record["t"] - t0


async def request_and_relock(h, N, sel=0, limit=COLD_LIMIT, late=None):
    """A request from lock; the time from its toggle to the gate opening again (nan if none)."""
    t0 = h.loop.t
    ack = h.trace[-1]["out"]["cfg_ack"]
    before = (h.trace[-1]["out"]["p"], h.trace[-1]["out"]["s"], h.trace[-1]["out"]["sel"])
    start = len(h.trace)
    h.request(N, sel, late)
    closed = await h.run(until=lambda r: r["out"]["gate_l"] == 0, limit=20)
    if closed is None:
        h.fail(f"the gate did not shut for the request N = {N}, sel = {sel}")
        return math.nan
    record = await h.run(until=gate_open, limit=edges_for(limit))
    if record is None:
        h.fail(f"no relock after the request N = {N}, sel = {sel} within {limit * 1e6:.1f} us")
        return math.nan
    out = record["out"]
    if (out["p"], out["s"], out["sel"]) != (N // 4, N % 4, sel):
        h.fail(f"after the request N = {N}, sel = {sel}: P = {out['p']}, S = {out['s']}, sel = {out['sel']}")
    words = {(r["out"]["p"], r["out"]["s"], r["out"]["sel"]) for r in h.trace[start:]} - {before, (N // 4, N % 4, sel)}
    if words:
        h.fail(f"the request N = {N}, sel = {sel} passed through other settings (P, S, sel) {sorted(words)}")
    if out["cfg_ack"] == ack:
        h.fail(f"the request N = {N}, sel = {sel} was not acknowledged")
    return record["t"] - t0


def check_band(h, N, band):
    """The search's band is the nearest to the target at vmid, within one count."""
    counts = search_counts(h, N)
    best = min(abs(c - PKG["SEARCH_TARGET"]) for c in counts)
    if abs(counts[band] - PKG["SEARCH_TARGET"]) > best + 1:
        h.fail(f"N = {N}: band {band} (count {counts[band]:.1f}) where the best count is {best:.1f} from the target")


@cocotb.test()
async def cold_start(dut):
    """From reset with vctrl at 0 V, every N: search, pick the nearest band, lock, open the gate."""
    h = None
    failures, times, edges = [], [], 0
    for N in range(PKG["N_MIN"], PKG["N_MAX"] + 1):
        h = Harness(dut, f"cold_start N={N}", vctrl=0.0)
        h.earlier_edges = edges
        t_lock = await cold_lock(h, N)
        times.append(t_lock)
        if math.isfinite(t_lock):
            out = h.trace[-1]["out"]
            check_band(h, N, out["b"])
            if (out["p"], out["s"]) != (N // 4, N % 4):
                h.fail(f"P = {out['p']}, S = {out['s']} for N = {N}")
            if out["status_cfg_err"] or out["status_cal_fail"]:
                h.fail("an error flag is set in lock")
            await h.run(edges=2)
            if not h.trace[-1]["out"]["status_locked"]:
                h.fail("status_locked is low with the gate open")
            dut._log.info(f"N = {N}: band {out['b']}, lock {t_lock * 1e6:.2f} us")
        failures += h.failures
        edges += len(h.trace)
    h.failures = failures
    h.name = "cold_start"
    h.figures["relock_us_cold"] = max(times) * 1e6 if all(math.isfinite(x) for x in times) else math.nan
    assert not h.result(), f"{len(failures)} failed checks"


@cocotb.test()
async def ratio_steps(dut):
    """Steps of N by one and two from lock: relock without a search, within 1 us inside one band."""
    h = Harness(dut, "ratio_steps", vctrl=0.0)
    await cold_lock(h, 20)
    worst = 0.0
    for N in [22, 20, 18, 19, 21, 20]:
        band = h.trace[-1]["out"]["b"]
        v = pll.settled_vctrl(h.params, band, N)
        inside = math.isfinite(v) and h.params.v_lo < v < h.params.v_hi
        start = len(h.trace)
        t = await request_and_relock(h, N)
        if any(r["out"]["hold_l"] for r in h.trace[start:]):
            h.fail(f"the step to N = {N} held vctrl (a search) where a relock was due")
        if inside and math.isfinite(t):
            worst = max(worst, t)
            if t > STEP_LIMIT:
                h.fail(f"the step to N = {N} inside band {band} took {t * 1e6:.2f} us")
        dut._log.info(f"N = {N}: band {h.trace[-1]['out']['b']}, relock {t * 1e6:.2f} us "
                      f"({'inside' if inside else 'outside'} band {band})")
        await h.run(edges=40)
    h.figures["relock_us_step"] = worst * 1e6
    assert not h.result(), f"{len(h.failures)} failed checks"


@cocotb.test()
async def sel_changes(dut):
    """Post-divider changes back to back: gate shut first, sel steps apart, N untouched, gate reopened."""
    h = Harness(dut, "sel_changes", vctrl=0.0)
    await cold_lock(h, 16)
    for sel in [1, 2, 0, 2, 1, 0]:
        start = len(h.trace)
        t = await request_and_relock(h, 16, sel, limit=0.5e-6)
        changes = sum(1 for a, b in zip(h.trace[start - 1:], h.trace[start:]) if a["out"]["sel"] != b["out"]["sel"])
        if changes != 1:
            h.fail(f"sel changed {changes} times for one request")
        dut._log.info(f"sel {sel:02b}: gate open again after {t * 1e9:.1f} ns")
    assert not h.result(), f"{len(h.failures)} failed checks"


@cocotb.test()
async def torn_cfg(dut):
    """Words written with their toggle in fb's setup window, and words that settle an edge after it: each is taken
    whole, never half old and half new."""
    h = Harness(dut, "torn_cfg", vctrl=0.0)
    await cold_lock(h, 16)
    await request_and_relock(h, 16, 2, limit=0.5e-6)
    # N, sel and the cfg_n, cfg_sel bits that pass the first flop an edge after the toggle; taken on the toggle's
    # edge, the first reads 23, /1, the second the old word 15, /2, the third N = 8 with sel = 11
    for N, sel, late, what in [(15, 1, (0b11000, 0b01), "with its toggle"),
                               (16, 2, (0b11111, 0b11), "an edge late"),
                               (15, 1, (0b00111, 0b10), "with its toggle, the other bits late")]:
        t = await request_and_relock(h, N, sel, late=late)
        dut._log.info(f"N = {N}, sel {sel:02b} written {what}: relock {t * 1e6:.2f} us")
        if h.trace[-1]["out"]["status_cfg_err"]:
            h.fail(f"N = {N}, sel = {sel} written {what} was refused")
        await h.run(edges=20)
    assert not h.result(), f"{len(h.failures)} failed checks"


@cocotb.test()
async def refused_cfg(dut):
    """N outside 12..24 and sel = 11 are refused with cfg_err; the loop stays locked on its old N."""
    h = Harness(dut, "refused_cfg", vctrl=0.0)
    await cold_lock(h, 16)
    for N, sel in [(11, 0), (25, 0), (31, 0), (0, 0), (16, 3)]:
        ack = h.trace[-1]["out"]["cfg_ack"]
        start = len(h.trace)
        h.request(N, sel)
        await h.run(edges=12)
        out = h.trace[-1]["out"]
        if not out["status_cfg_err"]:
            h.fail(f"N = {N}, sel = {sel} was not refused")
        if out["cfg_ack"] == ack:
            h.fail(f"the refusal of N = {N}, sel = {sel} was not acknowledged")
        if any(r["out"]["gate_l"] == 0 for r in h.trace[start:]) or (out["p"], out["s"], out["sel"]) != (4, 0, 0):
            h.fail(f"the refused N = {N}, sel = {sel} disturbed the locked loop")
    await request_and_relock(h, 17)
    if h.trace[-1]["out"]["status_cfg_err"]:
        h.fail("cfg_err stays set after a good request")
    assert not h.result(), f"{len(h.failures)} failed checks"


@cocotb.test()
async def reference_loss(dut):
    """The reference stops in lock, or in the search's first count: flag it, hold, shut the gate, clear; on its
    return search again and relock."""
    failures, figures, edges = [], {}, 0
    for N, settle, search_band in [(12, 10, None), (24, 10, None), (16, 3, None), (20, 7, None), (24, 0, 8)]:
        where = "lock" if search_band is None else f"search band {search_band}"
        h = Harness(dut, f"reference_loss N={N} in {where}", vctrl=0.0)
        h.earlier_edges = edges
        if search_band is None:
            await cold_lock(h, N)
            await h.run(edges=settle)
        else:
            # stop it in the first count, at the reset band: every search counts there, and with N = 24 it
            # gives the slowest fb that a search meets (band 8 sits below 6 GHz at every corner)
            await h.reset()
            h.request(N)
            counting = await h.run(until=lambda r: h.state(r) == "SEARCH" and r["out"]["b"] == search_band
                                   and r["in"]["refwin"] == 1, limit=edges_for(COLD_LIMIT))
            if counting is None:
                h.fail(f"the search for N = {N} never counted at band {search_band}")
                failures += h.failures
                edges += len(h.trace)
                continue
        h.loop.stop_reference()
        t_last = h.loop.t_last_ref
        start = len(h.trace)
        flagged = await h.run(until=lambda r: r["out"]["status_lor"] == 1, limit=80)
        if flagged is None:
            h.fail("no lost-reference flag within 80 fb edges of the reference's last edge")
            periods = math.nan
        else:
            periods = (flagged["t"] - t_last) / h.T
        tag = f"N{N}" if search_band is None else f"N{N}_search"
        h.figures[f"lor_ref_periods_{tag}"] = periods
        dut._log.info(f"N = {N} in {where}: lost-reference flag {periods:.2f} reference periods after the last edge")

        # away for 40 periods: the gate stays shut, vctrl held
        await h.run_for(40 * h.T)
        if not any(r["out"]["clr"] for r in h.trace[start:]):
            h.fail("clr was never pulsed")
        if any(r["out"]["gate_l"] or not r["out"]["hold_l"] for r in h.trace[start + 12:]):
            h.fail("gate open or vctrl free while the reference is away")

        # back: a new search, then lock
        h.loop.restart_reference()
        t_back = h.loop.t
        start = len(h.trace)
        record = await h.run(until=gate_open, limit=edges_for(COLD_LIMIT))
        if record is None:
            h.fail("no relock within 5 us of the reference's return")
        else:
            h.figures[f"relock_us_return_{tag}"] = (record["t"] - t_back) * 1e6
            if not any(h.state(r) == "SEARCH" for r in h.trace[start:]):
                h.fail("the band search did not run again")
            await h.run(edges=2)
            if h.trace[-1]["out"]["status_lor"]:
                h.fail("status_lor still set in lock")
        failures += h.failures
        figures.update(h.figures)
        edges += len(h.trace)
    h.failures, h.figures = failures, figures
    h.name = "reference_loss"
    assert not h.result(), f"{len(failures)} failed checks"


@cocotb.test()
async def fb_death(dut):
    """The divider stops: refmon's gate, lor and fbdead tell the SoC while the logic's status stands still; once fb
    returns, flag it, hold, shut the gate, clear, search and relock."""
    h = Harness(dut, "fb_death", vctrl=0.0)
    await cold_lock(h, 16)
    await h.run(edges=4)
    if h.trace[-1]["refmon"] != {"gate": 1, "lor": 0, "fbdead": 0}:
        h.fail(f"refmon's pins read {h.trace[-1]['refmon']} in lock")
    h.loop.stop_divider()
    await h.run_for(40 * h.T)
    if h.dead_edges == 0:
        h.fail("fb did not stop")
    # refmon's pins over the outage: the SoC reads them through its own synchroniser
    for seen in h.refmon_pins:
        pins = {name: seen[name] for name in ("gate", "lor", "fbdead")}
        if pins != {"gate": 0, "lor": 0, "fbdead": 1}:
            h.fail(f"refmon's pins read {pins} {seen['t'] * 1e6:.3f} us into the run, with fb stopped")
    frozen = h.refmon_pins[-1]["out"] if h.refmon_pins else {}
    dut._log.info(f"fb stopped: refmon's pins read {len(h.refmon_pins)} times; the logic's status stands at "
                  f"locked {frozen.get('status_locked')}, fbdead {frozen.get('status_fbdead')}")
    h.loop.restart_divider()
    start = len(h.trace)
    flagged = await h.run(until=lambda r: r["out"]["status_fbdead"] == 1, limit=10)
    if flagged is None:
        h.fail("no dead-feedback flag within 10 fb edges of fb's return")
    record = await h.run(until=gate_open, limit=edges_for(COLD_LIMIT))
    if record is None:
        h.fail("no relock within 5 us of fb's return")
    else:
        if not any(r["out"]["clr"] for r in h.trace[start:]):
            h.fail("clr was never pulsed")
        if not any(h.state(r) == "SEARCH" for r in h.trace[start:]):
            h.fail("the band search did not run again")
        await h.run(edges=2)
        if h.trace[-1]["refmon"] != {"gate": 1, "lor": 0, "fbdead": 0}:
            h.fail(f"refmon's pins read {h.trace[-1]['refmon']} after the relock")
    assert not h.result(), f"{len(h.failures)} failed checks"


@cocotb.test()
async def railed_vctrl(dut):
    """vctrl pinned at the top rail: lock lost, the band steps up after each RAIL_CYCLES; released, relock."""
    h = Harness(dut, "railed_vctrl", vctrl=0.0)
    await cold_lock(h, 16)
    band = h.trace[-1]["out"]["b"]
    h.loop.force_vctrl(h.params.vdd)
    start = len(h.trace)
    await h.run(edges=4 * PKG["RAIL_CYCLES"] + 20)
    bands = [r["out"]["b"] for r in h.trace[start:]]
    if max(bands) <= band:
        h.fail(f"no band step up from band {band} with vhi held")
    if min(bands) < band:
        h.fail("the band stepped down with vhi held")
    h.loop.force_vctrl(None)
    t0 = h.loop.t
    record = await h.run(until=gate_open, limit=edges_for(2 * COLD_LIMIT))
    if record is None:
        h.fail("no relock after vctrl was released")
    else:
        h.figures["relock_us_rail"] = (record["t"] - t0) * 1e6
    assert not h.result(), f"{len(h.failures)} failed checks"


@cocotb.test()
async def calibration_fails(dut):
    """Every band too slow (and, again, too fast): calibration flagged, vctrl held, no lock claimed."""
    failures, edges = [], 0
    for scale, N in [(0.5, 24), (3.0, 12)]:
        h = Harness(dut, f"calibration_fails x{scale}", vctrl=0.0)
        h.earlier_edges = edges
        h.loop.scale_bands(scale)
        await h.reset()
        h.request(N)
        await h.run_for(8e-6)
        outs = [r["out"] for r in h.trace]
        if any(o["gate_l"] or o["status_locked"] for o in outs):
            h.fail("lock claimed where no band reaches the target")
        if not outs[-1]["status_cal_fail"]:
            h.fail("calibration failure not flagged")
        if h.state() != "CAL_FAIL" and h.state() != "SEARCH":
            h.fail(f"ends in state {h.state()}")
        failures += h.failures
        edges += len(h.trace)
    h.failures = failures
    h.name = "calibration_fails"
    assert not h.result(), f"{len(failures)} failed checks"


@cocotb.test()
async def lost_lock(dut):
    """A reference phase jump: misses shut the gate; relock opens it again after LOCK_CYCLES."""
    h = Harness(dut, "lost_lock", vctrl=0.0)
    await cold_lock(h, 16)
    await h.run(edges=10)
    h.loop.stop_reference()
    await h.run(edges=1)
    h.loop.restart_reference()
    dropped = await h.run(until=lambda r: r["out"]["gate_l"] == 0, limit=40)
    if dropped is None:
        h.fail("the gate stayed open after the phase jump")
    record = await h.run(until=gate_open, limit=edges_for(COLD_LIMIT))
    if record is None:
        h.fail("no relock after the phase jump")
    assert not h.result(), f"{len(h.failures)} failed checks"


@cocotb.test()
async def healing(dut):
    """The prescaler reports a repair: counted, flag cleared by heal_clr, nothing else moves."""
    h = Harness(dut, "healing", vctrl=0.0)
    await cold_lock(h, 16)
    for event in (1, 2):
        before = dict(h.trace[-1]["out"])
        h.heal_forced = 1
        start = len(h.trace)
        cleared = await h.run(until=lambda r: r["out"]["heal_clr"] == 1, limit=6)
        h.heal_forced = 0
        if cleared is None:
            h.fail("heal_clr not pulsed within 6 fb edges of heal")
        await h.run(edges=8)
        out = h.trace[-1]["out"]
        if not out["status_heal"] or out["status_heal_count"] != event:
            h.fail(f"healing status {out['status_heal']}, count {out['status_heal_count']} after {event} repairs")
        for name in ["b", "p", "s", "icp", "sel", "hold_l", "clr"]:
            if any(r["out"][name] != before[name] for r in h.trace[start:]):
                h.fail(f"{name} moved on a healing report")
        if any(r["out"]["gate_l"] == 0 for r in h.trace[start:]):
            h.fail("the gate shut on a healing report")
    assert not h.result(), f"{len(h.failures)} failed checks"


@cocotb.test()
async def lock_timeout(dut):
    """vctrl pinned at vmid, no rail flag and no lock: the search runs again after TIMEOUT_REFWIN refwin periods."""
    h = Harness(dut, "lock_timeout", vctrl=0.0)
    await cold_lock(h, 17)
    h.loop.force_vctrl(h.params.vmid)
    refwin_period = 2 * 32 * h.T
    start = len(h.trace)
    await h.run_for(3 * (PKG["TIMEOUT_REFWIN"] + 6) * refwin_period)

    # each stretch of LOCKING ends in a new search after the time-out
    spans, begin = [], None
    for r in h.trace[start:]:
        state = h.state(r)
        if state == "LOCKING" and begin is None:
            begin = r["t"]
        elif state != "LOCKING" and begin is not None:
            if state == "SEARCH":
                spans.append((r["t"] - begin) / refwin_period)
            begin = None
    if len(spans) < 2:
        h.fail(f"{len(spans)} time-outs where at least two were due")
    for span in spans:
        if not PKG["TIMEOUT_REFWIN"] - 1 <= span <= PKG["TIMEOUT_REFWIN"] + 1:
            h.fail(f"a time-out after {span:.2f} refwin periods, {PKG['TIMEOUT_REFWIN']} due")
    if any(r["out"]["gate_l"] for r in h.trace[start + 40:]):
        h.fail("the gate opened with vctrl pinned away from lock")
    h.figures["timeout_refwin_periods"] = max(spans) if spans else math.nan
    dut._log.info(f"time-outs after {', '.join(f'{s:.2f}' for s in spans)} refwin periods")

    h.loop.force_vctrl(None)
    record = await h.run(until=gate_open, limit=edges_for(2 * COLD_LIMIT))
    if record is None:
        h.fail("no relock after vctrl was released")
    assert not h.result(), f"{len(h.failures)} failed checks"
