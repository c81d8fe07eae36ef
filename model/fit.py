"""Block figures to loop-model parameters."""
import math
import re
from pathlib import Path

import numpy as np

from model.pll import Params, read_icp_table

ROOT = Path(__file__).resolve().parent.parent
LPF = ROOT / "circuits" / "lpf.sp"
FREF = 250e6
R_HOLD = 1.5e3           # cp's hold switches, Nhm1 and Nhm2
R_VMID = 5e3             # bias's vmid divider, Rm1 || Rm2, before kr

SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "": 1.0}


def spice_number(text):
    """A SPICE number with its scale suffix (8.2k, 0.29p, 10meg)."""
    match = re.fullmatch(r"(?i)([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip())
    if not match:
        raise ValueError(f"not a SPICE number: {text}")
    return float(match[1]) * SI[(match[2] or "").lower()]


def filter_values(kr=1.0, kc=1.0, path=LPF):
    """R1, C1, C2 of circuits/lpf.sp with the corner's spread applied."""
    text = Path(path).read_text()
    values = {}
    for name, scale in (("R1", kr), ("C1", kc), ("C2", kc)):
        match = re.search(rf"(?m)^{name}\s+\S+\s+\S+\s+\{{([^*}}]+)\*k[rc]\}}", text)
        if not match:
            raise ValueError(f"{path}: no {name} line of the form `{name} a b {{value*kr}}`")
        values[name] = spice_number(match[1]) * scale
    return values


def measured(curves, band):
    """(vctrl, f_hz) rows of one band from band_curves' dict, ordered by vctrl, nan rows dropped."""
    rows = np.array(sorted((v, f) for (b, v), (f, _) in curves.items() if b == band and math.isfinite(f)))
    if len(rows) > 1 and np.any(np.diff(rows[:, 0]) <= 0):
        raise ValueError(f"band {band}: two points at one vctrl")
    return rows


def band_points(curves, band, vmid):
    """A band's curve; a band measured at vmid alone takes the shape of the nearest band measured over the range.

    The logic holds vctrl at vmid while it counts such a band, so only its vmid point bears on the search.
    A band with no point at all stays empty (pll.curve raises UnmeasuredBand if the model meets it).
    """
    rows = measured(curves, band)
    if len(rows) >= 3:
        return rows
    if len(rows) == 0:
        return np.zeros((0, 2))
    full = [b for b in range(16) if len(measured(curves, b)) >= 3]
    if not full or len(rows) < 1:
        raise ValueError(f"band {band}: no frequency at vmid, or no band measured over the range")
    nearest = min(full, key=lambda b: abs(b - band))
    shape = measured(curves, nearest)
    # f_b(v) = f_b(vmid) f_n(v) / f_n(vmid)
    f_mid = float(np.interp(vmid, rows[:, 0], rows[:, 1])) if len(rows) > 1 else float(rows[0, 1])
    return np.column_stack([shape[:, 0], f_mid * shape[:, 1] / np.interp(vmid, shape[:, 0], shape[:, 1])])


def icp_at(pump, vctrl):
    """Each code's Icp (up and dn mean) at vctrl, from pump = {code: rows of (vctrl, up, dn)} (or, per code,
    the three arrays grid, up, dn).

    A code measured at one vctrl alone takes the shape over vctrl of the code measured at the most points.
    """
    rows = {}
    for code, points in pump.items():
        # a tuple holds the three arrays grid, up, dn; a list holds rows
        if isinstance(points, tuple):
            points = list(zip(*points))
        table = np.array(sorted(tuple(float(x) for x in row[:3]) for row in points))
        rows[code] = table[np.all(np.isfinite(table), axis=1)] if len(table) else table
    for code in range(8):
        rows.setdefault(code, np.zeros((0, 3)))
    shape = rows[max(rows, key=lambda code: len(rows[code]))]
    # a code with no finite point has no Icp
    if len(shape) < 2:
        raise ValueError("pump: no code measured at two vctrl points or more")

    def mean_at(table, v):
        return float(np.interp(v, table[:, 0], (table[:, 1] + table[:, 2]) / 2))
    found = []
    for code in range(8):
        table = rows[code]
        if len(table) == 0:
            found.append(math.nan)
        elif len(table) >= 2:
            found.append(mean_at(table, vctrl))
        else:
            # Icp(code, v) = Icp(code, v0) Icp_shape(v) / Icp_shape(v0)
            found.append(mean_at(table, table[0, 0]) * mean_at(shape, vctrl) / mean_at(shape, table[0, 0]))
    return found


def pulse_current(lock, step):
    """The pump's current in the PFD's pulses from two cycles of (dn width, charge into the filter): one in lock
    and one with fb the step ahead of the reference. The model's Icp for a step response: from 0.4 ns pulses the
    pump's steady current reads 2..8 % under what its pulses of 100..300 ps deliver."""
    (width_lock, q_lock), (width_step, q_step) = lock, step
    if not (width_step > width_lock > 0 and q_step < q_lock):
        raise ValueError("pulse current: the step's dn pulse must be the longer and take charge off the filter")
    # Icp = -(q_step - q_lock) / (width_step - width_lock)
    return (q_lock - q_step) / (width_step - width_lock)


def make_params(curves, pump, vdd, vmid, v_hi, v_lo, t_reset, kr=1.0, kc=1.0, N=24, vctrl=None, table=None):
    """Params from the block figures: curves {(band, vctrl): (f, duty)}, pump {code: rows of (vctrl, up, dn)}.

    Icp is taken at vctrl (the settled control voltage of the case at hand), at vmid when none is given.
    """
    values = filter_values(kr, kc)
    return Params(fref=FREF, N=N, R1=values["R1"], C1=values["C1"], C2=values["C2"],
                  icp_amps=icp_at(pump, vmid if vctrl is None else vctrl),
                  bands=[band_points(curves, b, vmid) for b in range(16)], vdd=vdd, vmid=vmid, v_hi=v_hi, v_lo=v_lo,
                  t_reset=t_reset, r_hold=R_HOLD + R_VMID * kr,
                  icp_table=read_icp_table() if table is None else list(table))
