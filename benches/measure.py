"""Waveform measurements for the benches."""
import datetime
import math
import re
import subprocess
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A waveform or table that cannot give the figure asked of it."""


def load_table(path, columns):
    """Read an ngspice wrdata table of at least `columns` columns; anything short or unparsed is an error."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path}: no such table")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as bad:
        raise MeasureError(f"{path}: unparsed line ({bad})") from None
    if data.shape[0] < 2 or data.shape[1] < columns:
        raise MeasureError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, {columns} wanted")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not a number")
    return data


def crossings(t, v, level, edge="rise"):
    """Times where v crosses level upward (rise) or downward (fall), by linear interpolation."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge}")
    if t.shape != v.shape or t.size < 2 or np.any(np.diff(t) < 0):
        raise MeasureError("time and value must be equal, ordered arrays of two or more points")
    above = v >= level
    if edge == "rise":
        k = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        k = np.nonzero(above[:-1] & ~above[1:])[0]
    share = (level - v[k]) / (v[k + 1] - v[k])
    return t[k] + share * (t[k + 1] - t[k])


def frequency(t, v, level, count=3):
    """Mean frequency over the last `count` whole periods."""
    up = crossings(t, v, level, "rise")
    if len(up) < count + 1:
        raise MeasureError(f"{len(up)} rising edges, {count + 1} needed")
    return count / (up[-1] - up[-1 - count])


def duty_pct(t, v, level, count=3):
    """Share of each of the last `count` whole periods spent above level, in %, averaged."""
    up, down = crossings(t, v, level, "rise"), crossings(t, v, level, "fall")
    if len(up) < count + 1:
        raise MeasureError(f"{len(up)} rising edges, {count + 1} needed")
    shares = []
    for start, end in zip(up[-1 - count:-1], up[-count:]):
        inside = down[(down > start) & (down < end)]
        if len(inside) != 1:
            raise MeasureError(f"{len(inside)} falling edges in the period from {start:.4g} s")
        shares.append((inside[0] - start) / (end - start))
    return 100 * float(np.mean(shares))


def phase_errors(ref_edges, fb_edges, reach):
    """t_fb - t_ref for each reference edge, against the nearest fb edge; nan where none lies within reach."""
    ref_edges, fb_edges = np.asarray(ref_edges, float), np.asarray(fb_edges, float)
    if fb_edges.size == 0:
        return np.full(ref_edges.shape, math.nan)
    nearest = np.abs(fb_edges[None, :] - ref_edges[:, None]).argmin(axis=1)
    errors = fb_edges[nearest] - ref_edges
    errors[np.abs(errors) > reach] = math.nan
    return errors


def lock_index(errors, limit, cycles):
    """First reference edge from which |error| < limit holds for `cycles` edges in a row, or None."""
    good = np.abs(np.nan_to_num(np.asarray(errors, float), nan=math.inf)) < limit
    run = 0
    for k, ok in enumerate(good):
        run = run + 1 if ok else 0
        if run == cycles:
            return k - cycles + 1
    return None


def lock_held(errors, start, limit):
    """True when every error from index start to the end is under limit in magnitude."""
    tail = np.asarray(errors, float)[start:]
    return bool(tail.size) and bool(np.all(np.abs(np.nan_to_num(tail, nan=math.inf)) < limit))


def worst(values, larger_is_worse=True):
    """The worst of several seeds' figures; nan when any seed gave none, so that the row fails."""
    values = [math.nan if value is None else float(value) for value in values]
    if not values or any(math.isnan(value) for value in values):
        return math.nan
    return max(values) if larger_is_worse else min(values)


def read_figures(text):
    """The `name = number` lines that ngspice's echo and meas print, as a dict; other lines are ignored."""
    found = {}
    for name, value in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b", text):
        found[name] = float(value)
    return found


def run_name():
    """The commit of the tree that made the run, and the date."""
    root = Path(__file__).resolve().parent.parent
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root, capture_output=True,
                             text=True)
    if commit.returncode:
        raise MeasureError("no git commit to name the run")
    tree = commit.stdout.strip() + (" with changes" if changed.stdout.strip() else "")
    return f"commit {tree}, {datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d}"
