"""Closed-loop harness: the logic in Icarus around the model's event-driven plant."""
import json
import math
import os
import sys
from pathlib import Path

from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import fit, pll  # noqa: E402

PKG = pll.read_package()
TABLE = pll.read_icp_table()
FLAGS = ["inwin", "refwin", "lor", "fbdead", "vhi", "vlo", "heal"]
CONTROLS = ["b", "p", "s", "icp", "sel", "gate_l", "hold_l", "clr", "heal_clr"]
STATUS = ["status_locked", "status_lor", "status_fbdead", "status_heal", "status_heal_count", "status_band",
          "status_icp", "status_state", "status_cfg_err", "status_cal_fail", "cfg_ack"]
STATES = ["START", "SEARCH", "LOCKING", "LOCKED", "CHANGE", "LOST", "WAIT_REF", "CAL_FAIL"]
TWIN = {}                # case: edges compared with the model's Controller, edges that differ, its first error

SETUP_PS = 10            # flags settle this long before fb rises
SAMPLE_PS = 50           # outputs read this long after fb rises
LOW_PS = 100             # fb falls this long after it rises
SYNC = 2                 # flops in each synchroniser
T_RESET = 80e-12         # PFD reset delay of the plant (the PFD check deck gives 77.9 ps at tt)


def plant(N):
    """Model parameters from the transistor figures that benches/logic.py measured in this run."""
    path = os.environ.get("JORVANE_PLANT")
    if not path or not Path(path).exists():
        raise RuntimeError(f"no plant figures at {path!r}: run the bench through benches/logic.py")
    data = json.loads(Path(path).read_text())
    curves = {(band, v): (f, math.nan) for band, points in enumerate(data["bands"]) for v, f in points}
    pump = {int(code): (grid, up, dn) for code, (grid, up, dn) in data["pump"].items()}
    for code in range(8):
        pump.setdefault(code, ([0.0, data["vdd"]], [math.nan] * 2, [math.nan] * 2))
    return fit.make_params(curves, pump, data["vdd"], data["vmid"], data["v_hi"], data["v_lo"], T_RESET, N=N)


def torn_word(old, new, late, widths=(5, 2)):
    """(cfg_n, cfg_sel) as the first flops take them on the toggle's edge: new, but old in the bits set in late."""
    words = (old, new, late)
    if any(len(word) != len(widths) for word in words) or \
            any(not 0 <= value < 1 << width for word in words for value, width in zip(word, widths)):
        raise ValueError(f"words of {len(widths)} fields of {widths} bits wanted: {words}")
    return tuple((o & m) | (n & ~m) for o, n, m in zip(old, new, late))


def longest_run(values):
    best = run = 0
    for value in values:
        run = run + 1 if value else 0
        best = max(best, run)
    return best


class Harness:
    """One case: the plant, the logic's pins, a record of every fb edge, and the checks that hold at each."""

    def __init__(self, dut, name, N=PKG["N_RESET"], vctrl=None, seed=0):
        self.dut = dut
        self.name = name
        self.params = plant(N)
        self.loop = pll.Loop(self.params, vctrl=vctrl, seed=seed)
        self.T = self.params.T
        self.trace = []
        self.failures = []
        self.figures = {}
        self.dead_edges = 0
        self.earlier_edges = 0
        # the model's Controller, clocked beside the RTL once it leaves reset
        self.twin = None
        self.twin_wait = 0
        self.tally = TWIN.setdefault(name.split()[0], {"compared": 0, "mismatches": 0, "error": None})
        self.heal_forced = None
        self.req = 0
        self.pending_req = None
        self.pending_word = None
        self.late_word = None
        self.refmon_pins = []
        self.last_sel_change = -100
        # the plant's time 0 is now, in the simulator
        self.offset_ps = get_sim_time("ps") + 1000

    # ---- pins

    def fail(self, text):
        t_us = self.trace[-1]["t"] * 1e6 if self.trace else 0.0
        message = f"{self.name}: {text} (t = {t_us:.3f} us)"
        if len(self.failures) < 50:
            self.dut._log.error(message)
        self.failures.append(message)

    def read(self):
        """Every output as an int; None for one with an x or z bit."""
        values = {}
        for name in CONTROLS + STATUS:
            value = getattr(self.dut, name).value
            if not value.is_resolvable:
                values[name] = None
            else:
                values[name] = value.to_unsigned() if hasattr(value, "to_unsigned") else int(value)
        return values

    async def reset(self, edges=4):
        """rst_n low over a few fb edges with the plant running, then released between edges.

        The SoC's request toggle resets with rst_n, as the logic's record of it does.
        """
        dut = self.dut
        for name in FLAGS:
            getattr(dut, name).value = 0
        dut.cfg_n.value = PKG["N_RESET"]
        dut.cfg_sel.value = 0
        self.req = 0
        dut.cfg_req.value = 0
        dut.fb.value = 0
        dut.rst_n.value = 0
        for _ in range(edges):
            await self.edge()
        dut.rst_n.value = 1
        try:
            self.twin = pll.Controller(self.params)
        except Exception as error:  # the model's own fault: reported, not the logic's
            self.twin = None
            self.tally["error"] = self.tally["error"] or f"Controller(): {error!r}"
        self.twin_wait = SYNC

    def request(self, N, sel=0, late=None):
        """A configuration request: data first, then the toggle (before the next edge).

        late = (cfg_n bits, cfg_sel bits): one write in fb's setup window instead. The toggle and the other bits
        change just before the next edge, these bits just after it, as the first flops would resolve them.
        """
        word = (N & 0x1F, sel & 0x3)
        self.req ^= 1
        self.pending_req = self.req
        if late is None:
            self.dut.cfg_n.value, self.dut.cfg_sel.value = word
            return
        self.pending_word = torn_word((self.pin("cfg_n"), self.pin("cfg_sel")), word, late)
        self.late_word = word

    async def edge(self):
        """Advance the plant to its next fb edge and clock the logic there; return the record (None: fb dead)."""
        seen = self.loop.next_fb()
        t_ps = self.offset_ps + round(seen["t"] * 1e12)
        now = get_sim_time("ps")
        if seen["fb_dead"]:
            self.dead_edges += 1
            if t_ps > now:
                await Timer(t_ps - now, "ps")
            # refmon's pins, which the SoC reads without fb, beside the logic's frozen status
            self.refmon_pins.append({"t": seen["t"], "gate": seen["gate"], "lor": seen["lor"],
                                     "fbdead": seen["fbdead"], "out": self.read()})
            return None
        if t_ps - now < SETUP_PS + 1:
            raise RuntimeError(f"fb edge at {t_ps} ps is under {SETUP_PS + 1} ps after the last event ({now} ps)")
        await Timer(t_ps - now - SETUP_PS, "ps")
        if self.heal_forced is not None:
            seen["heal"] = self.heal_forced
        for name in FLAGS:
            getattr(self.dut, name).value = int(seen[name])
        late = None
        if self.pending_req is not None:
            self.dut.cfg_req.value = self.pending_req
            self.pending_req = None
            if self.pending_word is not None:
                self.dut.cfg_n.value, self.dut.cfg_sel.value = self.pending_word
                self.pending_word, late, self.late_word = None, self.late_word, None
        await Timer(SETUP_PS, "ps")
        cfg = {name: self.pin(name) for name in ("cfg_n", "cfg_sel", "cfg_req")}
        self.dut.fb.value = 1
        await Timer(1, "ps")
        if late is not None:
            self.dut.cfg_n.value, self.dut.cfg_sel.value = late
        await Timer(SAMPLE_PS - 1, "ps")
        out = self.read()
        if all(out[name] is not None for name in CONTROLS):
            self.loop.apply(**{name: out[name] for name in CONTROLS})
        await Timer(LOW_PS - SAMPLE_PS, "ps")
        self.dut.fb.value = 0
        record = {"t": seen["t"], "in": {name: int(seen[name]) for name in FLAGS}, "out": out,
                  "refmon": {name: int(seen[name]) for name in ("gate", "lor", "fbdead")},
                  "vctrl": seen["vctrl"], "f_osc": seen["f_osc"], "phase_err": seen["phase_err"]}
        self.trace.append(record)
        self.check(len(self.trace) - 1)
        self.compare_twin(seen, cfg, out)
        return record

    def pin(self, name):
        value = getattr(self.dut, name).value
        return int(value) if value.is_resolvable else None

    def compare_twin(self, seen, cfg, out):
        """Step the model's Controller on the same inputs and count the edges where its pins differ."""
        if self.twin is None:
            return
        if self.twin_wait > 0:
            self.twin_wait -= 1
            return
        try:
            model = self.twin.step({**seen, **cfg})
        except Exception as error:  # the model's own fault: reported, not the logic's
            self.twin = None
            self.tally["error"] = self.tally["error"] or f"Controller.step: {error!r}"
            return
        self.tally["compared"] += 1
        differ = [name for name in CONTROLS if model.get(name) != out[name]]
        if differ:
            if self.tally["mismatches"] == 0:
                self.dut._log.warning(f"{self.name}: the model's Controller differs in {differ} at "
                                      f"t = {seen['t'] * 1e6:.3f} us: {[(model.get(n), out[n]) for n in differ]}")
            self.tally["mismatches"] += 1

    async def run(self, edges=None, until=None, limit=4000):
        """Clock up to `edges` fb edges, or until until(record) holds (then return that record; None if not)."""
        count = edges if edges is not None else limit
        for _ in range(count):
            record = await self.edge()
            if until is not None and record is not None and until(record):
                return record
        return None

    async def run_for(self, seconds):
        t_end = self.loop.t + seconds
        while self.loop.t < t_end:
            await self.edge()

    # ---- what holds at every edge

    def check(self, k):
        rec = self.trace[k]
        out = rec["out"]
        unknown = [name for name, value in out.items() if value is None]
        if unknown:
            self.fail(f"unknown outputs {unknown}")
            return
        prev = self.trace[k - 1]["out"] if k > 0 else None
        inputs = [r["in"] for r in self.trace]

        # codes: icp from the table, a legal N
        if out["icp"] != TABLE[out["b"]]:
            self.fail(f"icp {out['icp']:03b} is not the table's {TABLE[out['b']]:03b} for band {out['b']}")
        N = 4 * out["p"] + out["s"]
        if not (PKG["N_MIN"] <= N <= PKG["N_MAX"] and out["s"] <= out["p"]):
            self.fail(f"illegal divider setting P = {out['p']}, S = {out['s']}")
        if out["sel"] == 3:
            self.fail("sel = 11")
        if out["gate_l"] and out["hold_l"]:
            self.fail("gate open while vctrl is held")
        if prev is None or any(v is None for v in prev.values()):
            return

        # clr only once hold and gate are set
        if out["clr"] and not (prev["gate_l"] == 0 and prev["hold_l"] == 1):
            self.fail("clr pulsed before gate_l = 0 and hold_l = 1")

        # the gate opens only after LOCK_CYCLES reference cycles in the window
        lock = PKG["LOCK_CYCLES"]
        if out["gate_l"] and not prev["gate_l"]:
            window = [r["inwin"] for r in inputs[max(0, k - lock - SYNC):k - SYNC]]
            if len(window) < lock or not all(window):
                self.fail(f"gate opened after {longest_run(window)} cycles in the window, {lock} needed")

        # the gate is shut within a few cycles of UNLOCK_MISSES misses in UNLOCK_WINDOW
        width = PKG["UNLOCK_WINDOW"]
        if out["gate_l"] and k >= width + SYNC + 1:
            misses = sum(1 - r["inwin"] for r in inputs[k - SYNC - width:k - SYNC])
            if misses >= PKG["UNLOCK_MISSES"]:
                self.fail(f"gate still open after {misses} misses in the last {width} cycles")

        # N and sel move only behind a closed gate
        gate_wait = PKG["GATE_WAIT_CYCLES"]
        moved_n = (out["p"], out["s"]) != (prev["p"], prev["s"])
        moved_sel = out["sel"] != prev["sel"]
        if moved_n or moved_sel:
            closed = [self.trace[j]["out"]["gate_l"] == 0 for j in range(max(0, k - gate_wait), k)]
            if out["gate_l"] or not all(closed) or len(closed) < gate_wait:
                self.fail(f"N or sel moved without the gate shut for {gate_wait} cycles first")
        if moved_sel:
            if k - self.last_sel_change < PKG["SEL_GAP_CYCLES"]:
                self.fail(f"sel moved {k - self.last_sel_change} cycles after the last change")
            self.last_sel_change = k

        # a band step in the closed loop follows RAIL_CYCLES cycles of one rail flag
        if out["b"] != prev["b"] and out["hold_l"] == 0 and prev["hold_l"] == 0:
            step = out["b"] - prev["b"]
            rails = PKG["RAIL_CYCLES"]
            flag = "vhi" if step > 0 else "vlo"
            window = [r[flag] for r in inputs[max(0, k - rails - SYNC):k - SYNC]]
            if abs(step) != 1:
                self.fail(f"band moved by {step} in the closed loop")
            elif len(window) < rails or not all(window):
                self.fail(f"band stepped {step:+d} after {longest_run(window)} cycles of {flag}, {rails} needed")

    # ---- figures of a case

    def state(self, record=None):
        record = record or self.trace[-1]
        return STATES[record["out"]["status_state"]]

    def result(self):
        path = os.environ.get("JORVANE_RESULTS")
        if path:
            with open(path, "a") as stream:
                stream.write(json.dumps({"case": self.name, "failures": self.failures, "figures": self.figures,
                                         "twin": self.tally,
                                         "edges": self.earlier_edges + len(self.trace)}) + "\n")
        return self.failures
