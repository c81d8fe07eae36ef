"""Jorvane loop model: phase-domain equations and the event-driven loop."""
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parent.parent
PACKAGE = ROOT / "rtl" / "jorvane_pkg.sv"
ICP_TABLE = ROOT / "rtl" / "icp_table.mem"


def read_package(path=PACKAGE):
    """The `localparam int NAME = value;` lines of the logic's package, as a dict."""
    path = Path(path)
    if not path.exists():
        raise ValueError(f"{path}: no such package")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("//")[0].strip()
        if not text.startswith("localparam"):
            continue
        match = re.fullmatch(r"localparam\s+int\s+([A-Z_][A-Z0-9_]*)\s*=\s*(\d+)\s*;", text)
        if not match:
            raise ValueError(f"{path}:{number}: unparsed localparam line: {line.strip()}")
        found[match[1]] = int(match[2])
    needed = ["N_MIN", "N_MAX", "N_RESET", "BAND_RESET", "SEARCH_TARGET", "LOCK_CYCLES", "UNLOCK_WINDOW",
              "UNLOCK_MISSES", "RAIL_CYCLES", "TIMEOUT_REFWIN"]
    missing = [name for name in needed if name not in found]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return found


def read_icp_table(path=ICP_TABLE):
    """The icp code of each band, band 0 first: a title comment, then 16 lines of 3 binary digits."""
    path = Path(path)
    if not path.exists():
        raise ValueError(f"{path}: no such table")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if not lines or not lines[0].startswith("//"):
        raise ValueError(f"{path}: the first line must be a title comment")
    codes = lines[1:]
    if len(codes) != 16 or not all(re.fullmatch(r"[01]{3}", code) for code in codes):
        raise ValueError(f"{path}: 16 lines of three binary digits wanted, found {codes}")
    return [int(code, 2) for code in codes]


PKG = read_package()
LOR_PERIODS = 5          # refmon's lost-reference timer (its bench: 4.7..5.5 periods)
FBDEAD_EDGES = 8         # refmon: reference edges with no fb edge
REFWIN_HALF = 32         # refmon: refwin is ref/64
FB_WAIT_PERIODS = 16     # next_fb gives up after this many reference periods
GRID = 25e-12            # integration grid of the oscillator's phase, s
PUMP_STEP = 100e-12      # longest segment with the pump on, s, so its current follows vctrl near a rail
HEADROOM = 0.1           # V from a rail over which the pump's current falls to zero


@dataclass
class Params:
    """Fitted loop parameters at one corner (kr, kc already applied)."""
    fref: float
    N: int
    R1: float
    C1: float
    C2: float
    icp_amps: list
    bands: list
    vdd: float
    vmid: float
    v_hi: float
    v_lo: float
    t_reset: float
    lock_window: float = 50e-12
    r_hold: float = 6.5e3                      # hold switch plus vmid's divider
    icp_table: list = field(default_factory=read_icp_table)
    _curves: dict = field(default_factory=dict, repr=False, compare=False)

    @property
    def T(self):
        return 1 / self.fref


# ---- oscillator


class UnmeasuredBand(ValueError):
    """A band the model met that the bench did not measure (it measures the bands the search visits)."""

    def __init__(self, band):
        super().__init__(f"band {band}: not measured")
        self.band = band


def curve(params, band):
    """f(vctrl) of one band: a monotone cubic through its measured points."""
    if band not in params._curves:
        points = np.asarray(params.bands[band], float)
        if points.size == 0:
            raise UnmeasuredBand(band)
        points = points[np.isfinite(points[:, 1])]
        if len(points) < 2:
            raise ValueError(f"band {band}: under two measured points")
        points = points[np.argsort(points[:, 0])]
        params._curves[band] = PchipInterpolator(points[:, 0], points[:, 1], extrapolate=False)
    return params._curves[band]


def f_osc(params, band, vctrl):
    # f = f_band(vctrl), held at the ends of the measured range
    shape = curve(params, band)
    v = np.clip(vctrl, shape.x[0], shape.x[-1])
    return shape(v)


def Kvco(params, band, vctrl):
    # Kvco = df/dvctrl (Hz/V)
    shape = curve(params, band)
    return float(shape.derivative()(np.clip(vctrl, shape.x[0], shape.x[-1])))


def settled_vctrl(params, band, N=None):
    """vctrl where f_band(vctrl) = N fref; nan when the band cannot reach it."""
    N = params.N if N is None else N
    shape = curve(params, band)
    target = N * params.fref
    low, high = shape.x[0], shape.x[-1]
    if not shape(low) <= target <= shape(high):
        return math.nan
    return brentq(lambda v: float(shape(v)) - target, low, high, xtol=1e-6)


def search_band(params, N=None):
    """The band the logic's search picks with ideal counts (fb cycles in 32 reference periods at vmid)."""
    N = params.N if N is None else N
    return search(lambda band: float(f_osc(params, band, params.vmid)), N, params.fref)


def search(f_vmid, N, fref):
    """4-step binary search from BAND_RESET, then a 5th count: the nearer of the two bracketing bands."""
    target = PKG["SEARCH_TARGET"]

    def count(band):
        # count = floor(SEARCH_TARGET f / (N fref))
        return math.floor(target * f_vmid(band) / (N * fref))

    band = PKG["BAND_RESET"]
    for step in (4, 2, 1):
        band += -step if count(band) > target else step
    other = band - 1 if count(band) > target else band + 1
    if 0 <= other <= 15 and abs(count(other) - target) < abs(count(band) - target):
        return other
    return band


# ---- linear loop


def Z(params, s):
    # Z(s) = (1 + s R1 C1) / (s (C1 + C2) (1 + s R1 C1 C2 / (C1 + C2)))
    R1, C1, C2 = params.R1, params.C1, params.C2
    return (1 + s * R1 * C1) / (s * (C1 + C2) * (1 + s * R1 * C1 * C2 / (C1 + C2)))


def open_loop(params, band, icp, f, N=None, vctrl=None):
    """G(j 2 pi f) with the pump's Icp, the filter, Kvco at the settled vctrl, 1/N and the sampling delay."""
    N = params.N if N is None else N
    vctrl = settled_vctrl(params, band, N) if vctrl is None else vctrl
    Icp, T = params.icp_amps[icp], params.T
    s = 2j * np.pi * np.asarray(f, float)
    # G(s) = Icp Z(s) Kvco / (N s) exp(-s T / 2)
    return Icp * Z(params, s) * Kvco(params, band, vctrl) / (N * s) * np.exp(-s * T / 2)


def crossover(params, band, icp, N=None, vctrl=None):
    """fc (Hz) where |G| = 1."""
    def gain_db(log_f):
        return 20 * np.log10(abs(open_loop(params, band, icp, 10 ** log_f, N, vctrl)))
    low, high = 3.0, math.log10(params.fref / 2)
    # no crossover below fref / 2 (or a gain that is not a number): the loop has no bandwidth to give
    if not gain_db(low) > 0 > gain_db(high):
        return math.nan
    return 10 ** brentq(gain_db, low, high, xtol=1e-6)


def phase_margin(params, band, icp, N=None, vctrl=None):
    """Degrees: 180 + angle G(j 2 pi fc), the detector's sampling delay included."""
    fc = crossover(params, band, icp, N, vctrl)
    if math.isnan(fc):
        return math.nan
    w = 2 * math.pi * fc
    R1, C1, C2 = params.R1, params.C1, params.C2
    # PM = atan(w R1 C1) - atan(w R1 C1 C2 / (C1 + C2)) - w T / 2
    return math.degrees(math.atan(w * R1 * C1) - math.atan(w * R1 * C1 * C2 / (C1 + C2)) - w * params.T / 2)


def step_response(params, band, icp, step=200e-12, cycles=250):
    """(t, err): t_fb - t_ref at each reference edge after the reference's edges move later by step.

    The loop starts in lock at params.N; t = 0 is the first moved reference edge, whose error is -step.
    """
    vctrl = settled_vctrl(params, band)
    if math.isnan(vctrl):
        raise ValueError(f"band {band} cannot reach N = {params.N}")
    loop = Loop(params, vctrl=vctrl, band=band, icp=icp, hold_l=0)
    for _ in range(8):
        loop.next_fb()
    t_step = loop.t
    loop.shift_reference(step)
    t_first = t_step + params.T / 2
    while sum(t > t_first for t, _ in loop.pairs[-cycles:]) < cycles:
        if loop.next_fb()["fb_dead"]:
            raise RuntimeError("fb stopped during the step response")
    t_ref, err = np.array([pair for pair in loop.pairs if pair[0] > t_first][:cycles]).T
    return t_ref - t_ref[0], err


def settling_run(params, band, icp, t_ref0, lag, t_step, edges_after, step=200e-12):
    """(t_ref, err): t_fb - t_ref at each reference edge of the loop bench's settling run, which the model runs as
    the bench does: vctrl and C1 at vmid and the pump free, the reference's first edge at t_ref0 and fb's first
    edge lag after it, every reference edge due from t_step on moved later by step; until edges_after reference
    edges past t_step. The loop is still settling from its lock when the step comes, and its response to the
    step rides on that tail (both are in the bench's trace).
    """
    if not (t_ref0 >= 0 and t_step > t_ref0 and edges_after >= 1 and math.isfinite(lag)):
        raise ValueError("settling_run: a start, a lag, a step time after the start and an edge count wanted")
    loop = Loop(params, vctrl=params.vmid, band=band, icp=icp, hold_l=0)
    loop.t_ref = t_ref0
    # fb's first edge at t_ref0 + lag: the divider's count starts that far from its end
    loop.cnt = params.N - float(f_osc(params, band, params.vmid)) * (t_ref0 + lag)
    loop.shift_reference_from(t_step, step)
    t_end = t_step + (edges_after + FB_WAIT_PERIODS) * params.T
    while sum(t >= t_step for t, _ in loop.pairs[-edges_after:]) < edges_after:
        if loop.next_fb()["fb_dead"] or loop.t > t_end:
            raise RuntimeError("settling_run: fb stopped, or the reference's edges went unpaired")
    t_ref, err = np.array(loop.pairs).T
    return t_ref, err


def settling_time(t, err, tol=20e-12):
    """The time from which the error stays inside +-tol: err interpolated linearly between the last reference
    edge outside the band and the next (between edges the phase drifts at the frequency the pump left) crosses
    the band's edge on that edge's side. t[0] when no edge is outside; nan when the last edge is outside."""
    t, err = np.asarray(t, float), np.asarray(err, float)
    if t.size == 0 or t.shape != err.shape:
        raise ValueError("settling_time: equal, non-empty arrays wanted")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(err))):
        raise ValueError("settling_time: an edge time or an error is missing")
    if np.any(np.diff(t) <= 0):
        raise ValueError("settling_time: edge times must rise")
    if not tol > 0:
        raise ValueError("settling_time: the tolerance must be positive")
    outside = np.nonzero(np.abs(err) >= tol)[0]
    if outside.size == 0:
        return float(t[0])
    k = outside[-1]
    if k == t.size - 1:
        return math.nan
    edge = math.copysign(tol, err[k])
    share = (err[k] - edge) / (err[k] - err[k + 1])
    return float(t[k] + share * (t[k + 1] - t[k]))


def peak_error(t, err):
    """Largest |err| of the overshoot: the samples whose sign is opposite to the first sample's."""
    t, err = np.asarray(t, float), np.asarray(err, float)
    if t.size == 0 or t.shape != err.shape or err[0] == 0:
        raise ValueError("peak_error: equal, non-empty arrays starting from a non-zero error wanted")
    over = err[np.sign(err) == -np.sign(err[0])]
    return float(np.abs(over).max()) if over.size else 0.0


# ---- event-driven loop


class Loop:
    """Reference, PFD, pump, filter, banded ring, divider, lockwin and refmon: the plant without the logic."""

    def __init__(self, params, vctrl=None, seed=0, band=None, icp=None, hold_l=1):
        self.p = params
        self.T = params.T
        self.rng = np.random.default_rng(seed)
        vctrl = params.vmid if vctrl is None else vctrl
        self.t = 0.0
        self.v1 = self.v2 = float(vctrl)
        self.forced = None
        self.scale = 1.0

        # pins as the logic leaves them at reset
        self.band = PKG["BAND_RESET"] if band is None else band
        self.icp = params.icp_table[self.band] if icp is None else icp
        self.N = self.N_next = params.N
        self.P, self.S = n_to_ps(params.N)
        self.sel, self.hold_l, self.gate_l = 0, hold_l, 0

        # reference and refmon
        self.ref_on = True
        self.t_ref = self.T
        self.shift = 0.0
        self.step_from, self.step_dt = math.inf, 0.0
        self.t_fall = math.inf
        self.n_fall = 0
        self.refwin = 0
        self.t_last_ref = 0.0
        self.t_clr = 0.0
        self.lor = self.fbdead = 0
        self.ref_since_fb = 0

        # PFD and lockwin
        self.up = self.dn = 0
        self.t_up = self.t_dn = 0.0
        self.t_rst = math.inf
        self.inwin = 0
        self.phase_err = math.nan
        self.pairs = []

        # divider: first fb edge on the first reference edge (seed 0), else at a drawn phase
        self.div_on = True
        lead = 0.0 if seed == 0 else self.rng.uniform(0, self.T)
        self.cnt = self.N - float(f_osc(params, self.band, self.v2)) * (self.T + lead)
        self.heal = 0
        self._hold_modes()

    # ---- pins and events

    def apply(self, b=None, p=None, s=None, icp=None, sel=None, hold_l=None, gate_l=None, clr=None, heal_clr=None):
        """Set any of the logic's pins now; a new P, S takes effect from the next fb edge."""
        if b is not None:
            self.band = int(b)
        if icp is not None:
            self.icp = int(icp)
        if p is not None:
            self.P = int(p)
        if s is not None:
            self.S = int(s)
        # N = 4P + S, loaded at the next fb edge
        self.N_next = 4 * self.P + self.S
        if sel is not None:
            self.sel = int(sel)
        if hold_l is not None:
            self.hold_l = int(hold_l)
        if gate_l is not None:
            self.gate_l = int(gate_l)
        if clr:
            self.lor = self.fbdead = 0
            self.ref_since_fb = 0
            self.t_clr = self.t
        if heal_clr:
            self.heal = 0

    def stop_reference(self):
        self.ref_on = False
        self.t_ref = math.inf

    def restart_reference(self):
        self.ref_on = True
        self.t_ref = self.t + self.T * (1 + self.rng.uniform())

    def shift_reference(self, dt):
        """Move the reference's edges by dt (a phase step) from the first edge over half a period away."""
        if self.t_ref - self.t > self.T / 2:
            self.t_ref += dt
        else:
            self.shift = dt

    def shift_reference_from(self, t_from, dt):
        """Move every reference edge due at t_from or later by dt: a phase step at a set time, as a bench's
        source makes it."""
        if self.t_ref >= t_from:
            self.t_ref += dt
        else:
            self.step_from, self.step_dt = t_from, dt

    def stop_divider(self):
        self.div_on = False

    def restart_divider(self):
        self.div_on = True
        self.cnt = 0.0

    def scale_bands(self, factor):
        self.scale *= factor

    def force_vctrl(self, volts):
        """Pin vctrl (and C1) at volts until force_vctrl(None)."""
        self.forced = None if volts is None else float(volts)
        if volts is not None:
            self.v1 = self.v2 = float(volts)

    @property
    def hold(self):
        # hold = hold_l or lor or fbdead
        return int(self.hold_l or self.lor or self.fbdead)

    @property
    def gate(self):
        # gate = gate_l and not (lor or fbdead)
        return int(self.gate_l and not (self.lor or self.fbdead))

    def f_now(self):
        return self.scale * float(f_osc(self.p, self.band, self.v2))

    # ---- filter

    def _hold_modes(self):
        # hold: C2 dv2/dt = (vmid - v2)/Rh - (v2 - v1)/R1, C1 dv1/dt = (v2 - v1)/R1
        p = self.p
        A = np.array([[-1 / (p.R1 * p.C1), 1 / (p.R1 * p.C1)],
                      [1 / (p.R1 * p.C2), -1 / (p.R1 * p.C2) - 1 / (p.r_hold * p.C2)]])
        self.hold_lambda, self.hold_V = np.linalg.eig(A)
        self.hold_Vinv = np.linalg.inv(self.hold_V)

    def _filter(self, s, current):
        """(v1, v2) at times s after now, with the pump's current constant (or hold, or a pinned vctrl)."""
        p = self.p
        if self.forced is not None:
            level = np.full_like(s, self.forced)
            return level, level
        if self.hold:
            x0 = np.array([self.v1, self.v2]) - p.vmid
            modes = self.hold_Vinv @ x0
            x = self.hold_V @ (modes[:, None] * np.exp(np.outer(self.hold_lambda, s)))
            return x[0].real + p.vmid, x[1].real + p.vmid
        Ct = p.C1 + p.C2
        tau = p.R1 * p.C1 * p.C2 / Ct
        # d = v2 - v1 relaxes to Icp R1 C1 / (C1 + C2); charge Q = C1 v1 + C2 v2 grows as Icp t
        d_inf = current * p.R1 * p.C1 / Ct
        d = d_inf + (self.v2 - self.v1 - d_inf) * np.exp(-s / tau)
        Q = p.C1 * self.v1 + p.C2 * self.v2 + current * s
        v2 = (Q + p.C1 * d) / Ct
        return v2 - d, v2

    def _current(self):
        # pump: +Icp while up alone, -Icp while dn alone, cut off by hold
        if self.hold or self.up == self.dn:
            return 0.0
        # each side's current falls to zero over the last HEADROOM volts before its rail
        room = (self.p.vdd - self.v2) if self.up else self.v2
        return self.p.icp_amps[self.icp] * (self.up - self.dn) * min(1.0, max(0.0, room / HEADROOM))

    def _advance(self, t_end):
        """Integrate to t_end; stop early at an fb edge and return its time, else None."""
        span = t_end - self.t
        if span <= 0:
            return None
        n = max(2, int(math.ceil(span / GRID)) + 1)
        s = np.linspace(0.0, span, n)
        current = self._current()
        v1, v2 = self._filter(s, current)
        f = self.scale * f_osc(self.p, self.band, v2)
        # phase in cycles: cnt(s) = cnt0 + integral of f
        cnt = self.cnt + np.concatenate(([0.0], np.cumsum((f[1:] + f[:-1]) / 2 * np.diff(s))))
        if self.div_on and cnt[-1] >= self.N:
            k = int(np.argmax(cnt >= self.N))
            share = (self.N - cnt[k - 1]) / (cnt[k] - cnt[k - 1])
            cut = s[k - 1] + share * (s[k] - s[k - 1])
            v1, v2 = self._filter(np.array([cut]), current)
            self.v1, self.v2, self.t, self.cnt = float(v1[0]), float(v2[0]), self.t + cut, 0.0
            return self.t
        self.v1, self.v2, self.t, self.cnt = float(v1[-1]), float(v2[-1]), t_end, float(cnt[-1])
        return None

    # ---- edges

    def _on_ref(self):
        self.t_last_ref = self.t
        self.t_ref = self.t + self.T + self.shift
        self.shift = 0.0
        if self.t_ref >= self.step_from:
            self.t_ref += self.step_dt
            self.step_from = math.inf
        self.t_fall = self.t + self.T / 2
        if self.up:
            self.inwin = 0            # a second reference edge with no fb edge: a slip
        else:
            self.up, self.t_up = 1, self.t
            if self.dn:
                self.t_rst = self.t + self.p.t_reset
        self.ref_since_fb += 1
        if self.ref_since_fb >= FBDEAD_EDGES:
            self.fbdead = 1

    def _on_fall(self):
        self.t_fall = math.inf
        self.n_fall += 1
        if self.n_fall % REFWIN_HALF == 0:
            self.refwin ^= 1

    def _on_fb(self):
        self.N = self.N_next
        self.ref_since_fb = 0
        if self.dn:
            self.inwin = 0            # a second fb edge with no reference edge
        else:
            self.dn, self.t_dn = 1, self.t
            if self.up:
                self.t_rst = self.t + self.p.t_reset

    def _on_reset(self):
        # lockwin: in window when |t_fb - t_ref| < lock_window
        self.phase_err = self.t_dn - self.t_up
        self.pairs.append((self.t_up, self.phase_err))
        self.inwin = int(abs(self.phase_err) < self.p.lock_window)
        self.up = self.dn = 0
        self.t_rst = math.inf

    def _seen(self, fb_dead):
        return {"t": self.t, "inwin": self.inwin, "refwin": self.refwin, "lor": self.lor, "fbdead": self.fbdead,
                "vhi": int(self.v2 > self.p.v_hi), "vlo": int(self.v2 < self.p.v_lo), "heal": self.heal,
                "vctrl": self.v2, "f_osc": self.f_now(), "phase_err": self.phase_err, "fb_dead": fb_dead,
                "band": self.band, "N": self.N, "hold": self.hold, "gate": self.gate}

    def next_fb(self):
        """Advance to the next fb rising edge and return what the logic sees there."""
        deadline = self.t + FB_WAIT_PERIODS * self.T
        while True:
            t_lor = max(self.t_last_ref, self.t_clr) + LOR_PERIODS * self.T if not self.lor else math.inf
            events = [(self.t_ref, "ref"), (self.t_fall, "fall"), (self.t_rst, "reset"), (t_lor, "lor"),
                      (deadline, "deadline")]
            if self.up != self.dn and not self.hold and self.forced is None:
                events.append((self.t + PUMP_STEP, "step"))
            t_next, kind = min(events, key=lambda event: event[0])
            if self._advance(t_next) is not None:
                self._on_fb()
                return self._seen(False)
            if kind == "ref":
                self._on_ref()
            elif kind == "fall":
                self._on_fall()
            elif kind == "reset":
                self._on_reset()
            elif kind == "lor":
                self.lor = 1
            elif kind == "deadline":
                return self._seen(True)


# ---- the logic's algorithm


def n_to_ps(N):
    """P, S for N = 4P + S with S <= P: S = N mod 4."""
    return N // 4, N % 4


class Controller:
    """The logic's registers, one clock a fb edge: synchronisers, band search, lock detector, rail filter,
    configuration port, sequencer and healing status, as the RTL (rtl/jorvane_*.sv) has them."""

    FLAGS = ("inwin", "refwin", "lor", "fbdead", "vhi", "vlo", "heal")

    def __init__(self, params):
        self.table = list(params.icp_table)
        self.K = PKG
        # synchronisers
        self.meta = dict.fromkeys(self.FLAGS, 0)
        self.sync = dict.fromkeys(self.FLAGS, 0)
        self.req_meta = self.req_sync = 0
        self.last_cfg = {"cfg_n": PKG["N_RESET"], "cfg_sel": 0, "cfg_req": 0}
        self.refwin_last = 0
        # band search
        self.s_phase, self.s_step, self.s_count, self.s_count_high, self.s_have_high = "IDLE", 0, 0, 0, 0
        self.s_band, self.s_done, self.s_fail = PKG["BAND_RESET"], 0, 0
        # lock detector and rail filter
        self.run, self.misses = 0, [0] * PKG["UNLOCK_WINDOW"]
        self.high_run = self.low_run = 0
        # configuration port
        self.req_seen, self.capture, self.pending, self.new_n, self.new_sel = 0, 0, 0, PKG["N_RESET"], 0
        self.cfg_err = self.cfg_ack = 0
        # sequencer
        self.state, self.band, self.n, self.sel = "START", PKG["BAND_RESET"], PKG["N_RESET"], 0
        self.icp = self.table[self.band]
        self.gate_l, self.hold_l, self.clr, self.cal_fail = 0, 1, 0, 0
        self.timer, self.timeout, self.n_moved = 0, 0, 0
        self.gap, self.shut = PKG["SEL_GAP_CYCLES"], PKG["GATE_WAIT_CYCLES"]
        # healing status
        self.heal_last, self.pulse, self.heal_clr, self.heal_seen, self.heal_events = 0, 0, 0, 0, 0

    @property
    def N(self):
        return self.n

    def preset_locked(self, band, N, sel=0):
        """Registers as after a search and a lock at band and N."""
        self.state, self.band, self.n, self.sel = "LOCKED", band, N, sel
        self.icp = self.table[band]
        self.gate_l, self.hold_l, self.shut = 1, 0, 0
        self.run = PKG["LOCK_CYCLES"]
        self.meta["inwin"] = self.sync["inwin"] = 1
        self.new_n, self.new_sel = N, sel
        self.last_cfg = {"cfg_n": N, "cfg_sel": sel, "cfg_req": 0}

    def outputs(self):
        return {"b": self.band, "p": self.n >> 2, "s": self.n & 3, "icp": self.icp, "sel": self.sel,
                "gate_l": self.gate_l, "hold_l": self.hold_l, "clr": self.clr, "heal_clr": self.heal_clr,
                "locked": self.gate_l, "cfg_err": self.cfg_err, "state": self.state}

    def step(self, seen):
        """One fb edge: seen is next_fb's dict plus cfg_n, cfg_sel, cfg_req; returns the registered pins."""
        K = self.K
        self.last_cfg = {key: seen.get(key, self.last_cfg[key]) for key in self.last_cfg}
        x = self.sync
        cfg_req_s = self.req_sync
        cfg_n, cfg_sel = self.last_cfg["cfg_n"], self.last_cfg["cfg_sel"]
        refwin_rise = x["refwin"] and not self.refwin_last
        refwin_fall = not x["refwin"] and self.refwin_last
        refwin_edge = x["refwin"] != self.refwin_last
        lost_any = x["lor"] or x["fbdead"]

        # lock detector and rail filter outputs
        lock_ok = self.run == K["LOCK_CYCLES"]
        lock_lost = sum(self.misses) >= K["UNLOCK_MISSES"]
        step_up, step_down = self.high_run == K["RAIL_CYCLES"], self.low_run == K["RAIL_CYCLES"]

        # sequencer
        may_apply = self.pending and self.gap == K["SEL_GAP_CYCLES"] and self.shut == K["GATE_WAIT_CYCLES"]
        timed_out = self.timeout == K["TIMEOUT_REFWIN"]
        state, band, n, sel, fail = self.state, self.band, self.n, self.sel, self.cal_fail
        clr, timer, n_moved = 0, self.timer, self.n_moved
        timeout = self.timeout + 1 if refwin_rise and not timed_out else self.timeout
        start = abort = lock_clear = rail_clear = take = 0

        def apply_cfg():
            nonlocal n, sel, take
            n, sel, take = self.new_n, self.new_sel, 1

        if self.state == "START":
            state, start = "SEARCH", 1
            if may_apply:
                apply_cfg()
        elif self.state == "SEARCH":
            band = self.s_band
            if may_apply:
                apply_cfg()
                start = 1
            elif self.s_done and self.s_fail:
                state, fail, timeout = "CAL_FAIL", 1, 0
            elif self.s_done:
                state, fail, timeout, lock_clear, rail_clear = "LOCKING", 0, 0, 1, 1
        elif self.state == "LOCKING":
            if self.pending:
                state, timer = "CHANGE", 0
            elif lock_ok:
                state = "LOCKED"
            elif step_up or step_down:
                # vctrl sat on a rail: one band the other way, then lock again
                if step_up and self.band != 15:
                    band = self.band + 1
                elif step_down and self.band != 0:
                    band = self.band - 1
                rail_clear = lock_clear = 1
            elif timed_out:
                state, start = "SEARCH", 1
        elif self.state == "LOCKED":
            if lock_lost:
                state, timeout, rail_clear = "LOCKING", 0, 1
            elif self.pending:
                state, timer = "CHANGE", 0
        elif self.state == "CHANGE":
            # apply behind the shut gate, then give the post-divider's synchronisers time
            if self.timer == 0:
                if may_apply:
                    n_moved = int(self.new_n != self.n)
                    apply_cfg()
                    timer = 1
            elif self.timer == K["GATE_WAIT_CYCLES"]:
                state, timeout = "LOCKING", 0
                if self.n_moved:
                    lock_clear = rail_clear = 1
            else:
                timer = self.timer + 1
        elif self.state == "LOST":
            timer = (self.timer + 1) % 8
            clr = int(self.timer < K["CLR_CYCLES"])
            if self.timer == K["CLR_CYCLES"]:
                state = "WAIT_REF"
            if may_apply:
                apply_cfg()
        elif self.state == "WAIT_REF":
            if may_apply:
                apply_cfg()
            if refwin_edge and lost_any:
                state, timer = "LOST", 0
            elif refwin_edge:
                state, start = "SEARCH", 1
        elif self.state == "CAL_FAIL":
            if may_apply:
                apply_cfg()
                state, start = "SEARCH", 1
            elif timed_out:
                state, start = "SEARCH", 1

        # a lost reference or feedback overrides every state but its own
        if lost_any and self.state not in ("LOST", "WAIT_REF"):
            state, band, n, sel, clr, timer, n_moved = "LOST", self.band, self.n, self.sel, 0, 0, self.n_moved
            start, abort, lock_clear, take = 0, 1, 1, 0

        # configuration port: the word read from the pins an edge after the synchronised toggle
        if take:
            self.pending, self.cfg_ack = 0, self.cfg_ack ^ 1
        elif self.capture:
            self.capture = 0
            if K["N_MIN"] <= cfg_n <= K["N_MAX"] and cfg_sel != 3:
                self.pending, self.new_n, self.new_sel, self.cfg_err = 1, cfg_n, cfg_sel, 0
            else:
                # refuse it and keep the old ratio
                self.cfg_err, self.cfg_ack = 1, self.cfg_ack ^ 1
        elif cfg_req_s != self.req_seen:
            self.req_seen, self.capture = cfg_req_s, 1

        self._search(start, abort, x["refwin"], refwin_rise, refwin_fall)

        # lock detector: a run of inwin, and misses over the last UNLOCK_WINDOW cycles
        if lock_clear:
            self.run, self.misses = 0, [0] * K["UNLOCK_WINDOW"]
        else:
            self.run = 0 if not x["inwin"] else min(self.run + 1, K["LOCK_CYCLES"])
            self.misses = [0 if x["inwin"] else 1] + self.misses[:-1]

        # rail filter: consecutive cycles of each flag
        if rail_clear:
            self.high_run = self.low_run = 0
        else:
            self.high_run = min(self.high_run + 1, K["RAIL_CYCLES"]) if x["vhi"] else 0
            self.low_run = min(self.low_run + 1, K["RAIL_CYCLES"]) if x["vlo"] else 0

        # healing status: count each repair, then clear the prescaler's flag
        rise = x["heal"] and not self.heal_last
        pulse = self.pulse
        if rise:
            self.heal_seen, self.heal_events, self.pulse = 1, min(self.heal_events + 1, 15), K["HEAL_CLR_CYCLES"]
        elif pulse:
            self.pulse = pulse - 1
        self.heal_clr = int(rise or pulse > 1)
        self.heal_last = x["heal"]

        # sequencer registers
        self.shut = 0 if self.gate_l else min(self.shut + 1, K["GATE_WAIT_CYCLES"])
        self.gap = 0 if take else min(self.gap + 1, K["SEL_GAP_CYCLES"])
        self.state, self.band, self.n, self.sel, self.cal_fail = state, band, n, sel, fail
        self.icp = self.table[band]
        self.hold_l = int(state not in ("LOCKING", "LOCKED", "CHANGE"))
        self.gate_l = int(state == "LOCKED")
        self.clr, self.timer, self.timeout, self.n_moved = clr, timer, timeout, n_moved
        self.refwin_last = x["refwin"]

        # synchronisers: two flops on every flag and on cfg_req
        self.sync, self.meta = self.meta, {key: int(seen[key]) for key in self.FLAGS}
        self.req_sync, self.req_meta = self.req_meta, self.last_cfg["cfg_req"]
        return self.outputs()

    def _search(self, start, abort, refwin, rise, fall):
        """SAR over the band bits from BAND_RESET, a count a refwin window, then the nearer bracketing band."""
        K = self.K
        target, margin = K["SEARCH_TARGET"], K["CAL_MARGIN"]
        self.s_done = 0
        if abort:
            self.s_phase = "IDLE"
        elif start:
            self.s_phase, self.s_step, self.s_have_high, self.s_band = "ARM", 0, 0, K["BAND_RESET"]
        elif self.s_phase == "ARM":
            # skip a window already running
            if fall:
                self.s_phase = "WAIT"
        elif self.s_phase == "WAIT":
            if rise:
                self.s_phase, self.s_count = "COUNT", 1
        elif self.s_phase == "COUNT":
            count = self.s_count
            if refwin and count != 255:
                self.s_count = count + 1
            if fall:
                if self.s_step < 4:
                    trial = 8 >> self.s_step
                    if count > target:
                        self.s_band = (self.s_band & ~trial) | (trial >> 1)
                        self.s_count_high, self.s_have_high = count, 1
                    else:
                        self.s_band |= trial >> 1
                    self.s_step += 1
                    self.s_phase = "WAIT"
                else:
                    # the nearer of the two bracketing bands; a tie keeps the lower
                    pick_high = self.s_have_high and abs(self.s_count_high - target) < abs(count - target)
                    chosen = self.s_band + 1 if pick_high else self.s_band
                    count_chosen = self.s_count_high if pick_high else count
                    self.s_fail = int((chosen == 15 and count_chosen + margin < target) or
                                      (chosen == 0 and count_chosen > target + margin))
                    self.s_band, self.s_done, self.s_phase = chosen, 1, "IDLE"


# ---- relock times


def drive(loop, controller, until, limit_s, cfg=None):
    """Run the loop under the controller until until(out) or for limit_s; return the time, or nan."""
    t_end = loop.t + limit_s
    cfg = dict(controller.last_cfg if cfg is None else cfg)
    while loop.t < t_end:
        seen = loop.next_fb()
        if seen["fb_dead"]:
            continue
        out = controller.step({**seen, **cfg})
        loop.apply(b=out["b"], p=out["p"], s=out["s"], icp=out["icp"], sel=out["sel"], hold_l=out["hold_l"],
                   gate_l=out["gate_l"], clr=out["clr"], heal_clr=out["heal_clr"])
        if until(out):
            return loop.t
    return math.nan


def relocked():
    """A test that is true once the gate has been shut and has opened again."""
    shut = [False]

    def test(out):
        shut[0] = shut[0] or not out["locked"]
        return shut[0] and bool(out["locked"])
    return test


def never(out):
    return False


def with_ratio(params, N):
    return Params(**{**params.__dict__, "N": N, "_curves": params._curves})


def preset(params, band, N, seed=0):
    """A loop and controller in lock at band and N."""
    run = with_ratio(params, N)
    loop = Loop(run, vctrl=settled_vctrl(params, band, N), seed=seed, band=band, hold_l=0)
    loop.apply(gate_l=1)
    controller = Controller(run)
    controller.preset_locked(band, N)
    return loop, controller


def cold_start(params, N=None, seed=0, limit_s=10e-6):
    """Time from reset (vctrl and C1 at 0 V) to lock, and the band locked in; N requested at reset."""
    N = PKG["N_RESET"] if N is None else N
    run = with_ratio(params, PKG["N_RESET"])
    loop = Loop(run, vctrl=0.0, seed=seed)
    controller = Controller(run)
    cfg = {"cfg_n": N, "cfg_sel": 0, "cfg_req": int(N != PKG["N_RESET"])}
    t = drive(loop, controller, relocked(), limit_s, cfg)
    return t, controller.band


def returning_reference(params, band, N, away=20, seed=0, limit_s=10e-6):
    """Time from the reference's return (after `away` periods) to lock, from lock at band and N."""
    loop, controller = preset(params, band, N, seed)
    drive(loop, controller, never, 20 * params.T)
    loop.stop_reference()
    drive(loop, controller, never, away * params.T)
    loop.restart_reference()
    t0 = loop.t
    t = drive(loop, controller, relocked(), limit_s)
    return t - t0, controller.band


def ratio_step(params, band, N1, N2, seed=0, limit_s=5e-6):
    """Time from a request N1 -> N2 (in lock at band) to lock again."""
    loop, controller = preset(params, band, N1, seed)
    drive(loop, controller, never, 10 * params.T)
    t0 = loop.t
    cfg = {"cfg_n": N2, "cfg_sel": 0, "cfg_req": 1 - controller.last_cfg["cfg_req"]}
    t = drive(loop, controller, relocked(), limit_s, cfg)
    return t - t0


def relock_times(params, ratios=None):
    """relock_step_us (every ratio pair within one band) and relock_cold_us (cold start, returning reference)."""
    ratios = list(range(PKG["N_MIN"], PKG["N_MAX"] + 1)) if ratios is None else ratios
    cold, bands = {}, {}
    t, band = cold_start(params)
    cold["cold_start"] = t
    for N in ratios:
        start = search_band(params, N)
        if math.isnan(settled_vctrl(params, start, N)):
            cold[f"return_N{N}"] = math.nan
            continue
        t, bands[N] = returning_reference(params, start, N)
        cold[f"return_N{N}"] = t
    steps = {}
    for N1, band in bands.items():
        for N2 in ratios:
            if N2 != N1 and max(N1, N2) <= 2 * min(N1, N2) and params.v_lo < settled_vctrl(params, band, N2) < params.v_hi:
                steps[(N1, N2)] = ratio_step(params, band, N1, N2)
    worst_cold = max(cold.values()) if cold and not any(math.isnan(x) for x in cold.values()) else math.nan
    worst_step = max(steps.values()) if steps and not any(math.isnan(x) for x in steps.values()) else math.nan
    return {"relock_step_us": worst_step * 1e6, "relock_cold_us": worst_cold * 1e6, "bands": bands,
            "cold": cold, "steps": steps}


# ---- noise

BOLTZMANN = 1.380649e-23
JITTER_BAND = (1e6, 125e6)   # Hz, the specification's integration band
CYCLE_GRID = 512             # points a cycle for the sensitivity's averages


def on_cycle(x, values, grid=CYCLE_GRID):
    """values at phases x (0..1, any order) on an even grid over one cycle, linear between points, wrapping."""
    x, values = np.asarray(x, float), np.asarray(values, float)
    if x.size < 2 or x.shape != values.shape or not (np.all(np.isfinite(x)) and np.all(np.isfinite(values))):
        raise ValueError("on_cycle: two or more finite points of equal arrays wanted")
    order = np.argsort(x % 1.0)
    return np.interp((np.arange(grid) + 0.5) / grid, x[order] % 1.0, values[order], period=1.0)


def isf_figures(x, g, q_max):
    """Gamma_rms and Gamma_dc of Gamma(x) = q_max dphi/dq over the cycle."""
    if not q_max > 0:
        raise ValueError("isf_figures: q_max must be positive")
    gamma = q_max * on_cycle(x, g)
    # Gamma_rms^2 = <Gamma^2>, Gamma_dc = <Gamma>
    return float(np.sqrt(np.mean(gamma ** 2))), float(np.mean(gamma))


def ring_phase_noise(f, x, g, stage, stages=3):
    """Free-running phase noise of the ring (rad^2/Hz, one-sided), as in Hajimiri and Lee, "A general theory of phase
    noise in electrical oscillators", its sections on the impulse sensitivity function and on cyclostationary
    noise: each branch's noise current i = alpha(x) n(t) into the node whose sensitivity is g(x) = Gamma(x) / q_max;
    stage = {"x", "white": {branch: W(x)}, "flicker": {branch: F(x)}} with the branch's noise W(x) + F(x) / f
    (A^2/Hz) at phases x; the stages alike and independent."""
    f = np.asarray(f, float)
    if np.any(f <= 0):
        raise ValueError("ring_phase_noise: offsets must be positive")
    gg = on_cycle(x, g)
    white = flicker = 0.0
    for branch, W in stage["white"].items():
        # white: <g^2 W>; flicker: <g sqrt(F)>^2 (the modulated 1/f noise up-converted through Gamma_dc)
        white += np.mean(gg ** 2 * on_cycle(stage["x"], W))
        flicker += np.mean(gg * np.sqrt(on_cycle(stage["x"], stage["flicker"][branch]))) ** 2
    # S_phi = stages (<g^2 W> + <g sqrt(F)>^2 / f) / (2 pi f)^2
    return stages * (white + flicker / f) / (2 * np.pi * f) ** 2


def transfers(params, band, icp, f, N=None, vctrl=None):
    """Each source's transfer to the output phase at offsets f: the ring's own phase, a voltage at vctrl, R1's
    series voltage, the pump's current and a phase at the PFD's fb input (the dividers')."""
    N = params.N if N is None else N
    vctrl = settled_vctrl(params, band, N) if vctrl is None else vctrl
    s = 2j * np.pi * np.asarray(f, float)
    G = open_loop(params, band, icp, f, N, vctrl)
    R1, C1, C2 = params.R1, params.C1, params.C2
    # H_ring = 1 / (1 + G)
    ring = 1 / (1 + G)
    # H_v = 2 pi Kvco / (s (1 + G))
    at_vctrl = 2 * np.pi * Kvco(params, band, vctrl) / (s * (1 + G))
    # H_R1 = C1 / (C1 + C2 + s R1 C1 C2) H_v
    r1 = C1 / (C1 + C2 + s * R1 * C1 * C2) * at_vctrl
    # H_cp = Z(s) H_v
    pump = Z(params, s) * at_vctrl
    # H_div = N G / (1 + G)
    div = N * G / (1 + G)
    return {"ring": ring, "vctrl": at_vctrl, "r1": r1, "pump": pump, "div": div}


def white_edges(sigma_t, rate):
    """One-sided phase noise (rad^2/Hz) of edges at `rate` moved by independent errors of sigma_t rms, read
    against a clock at that rate: S = 2 (2 pi rate sigma_t)^2 / rate, flat up to rate / 2."""
    return 2 * (2 * math.pi * rate * sigma_t) ** 2 / rate


def phase_noise(params, band, icp, f, noise, N=None, vctrl=None, temp_c=25.0):
    """The output phase noise of each source (rad^2/Hz, one-sided) at offsets f, the reference taken as clean.

    noise: the ring's sensitivity (isf_x, isf_g) and branch noise (stage), the bias's noise referred to vctrl and
    the pump's with up and dn on (bias, pump_on: white V^2/Hz or A^2/Hz and flicker V^2 or A^2), the PFD's reset
    time (t_reset), and the dividers' and post-divider's edge jitter (div_jitter, postdiv_jitter, s rms)."""
    N = params.N if N is None else N
    f = np.asarray(f, float)
    H = transfers(params, band, icp, f, N, vctrl)
    kT = BOLTZMANN * (temp_c + 273.15)
    # the pump is on for the reset pulse: white noise by its duty d, flicker (slow) by d^2
    duty = noise["t_reset"] * params.fref
    pump_w, pump_f = noise["pump_on"]
    bias_w, bias_f = noise["bias"]
    f0 = N * params.fref
    sources = {
        "ring": ring_phase_noise(f, noise["isf_x"], noise["isf_g"], noise["stage"]) * abs(H["ring"]) ** 2,
        "bias": (bias_w + bias_f / f) * abs(H["vctrl"]) ** 2,
        # S_R1 = 4 k T R1
        "r1": 4 * kT * params.R1 * abs(H["r1"]) ** 2,
        "pump": (duty * pump_w + duty ** 2 * pump_f / f) * abs(H["pump"]) ** 2,
        "div": white_edges(noise["div_jitter"], params.fref) * abs(H["div"]) ** 2,
        "postdiv": np.full(f.shape, white_edges(noise["postdiv_jitter"], f0)),
    }
    return sources


def integrated_jitter(f, S, f0, band=JITTER_BAND):
    """rms jitter (s) of the phase noise S (rad^2/Hz, one-sided) at offsets f over band:
    sigma_t = sqrt(integral S df) / (2 pi f0)."""
    f, S = np.asarray(f, float), np.asarray(S, float)
    if f.size < 2 or f.shape != S.shape or np.any(np.diff(f) <= 0):
        raise ValueError("integrated_jitter: rising offsets and a density of equal length wanted")
    if not (np.all(np.isfinite(S)) and np.all(S >= 0)):
        raise ValueError("integrated_jitter: a density not a number or negative")
    if f[0] > band[0] * (1 + 1e-9) or f[-1] < band[1] * (1 - 1e-9):
        raise ValueError("integrated_jitter: the offsets do not cover the band")
    inside = (f >= band[0] * (1 - 1e-9)) & (f <= band[1] * (1 + 1e-9))
    return math.sqrt(np.trapezoid(S[inside], f[inside])) / (2 * math.pi * f0)


def offsets(band=JITTER_BAND, points=400):
    """A logarithmic grid over the integration band."""
    return np.logspace(math.log10(band[0]), math.log10(band[1]), points)
