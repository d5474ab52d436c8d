"""Vectors from ngspice `wrdata` files (with `set wr_vecnames`, `set wr_singlescale`) and the few
measurements every bench needs: level crossings and integrals (supply charge, energy)."""
from pathlib import Path

import numpy as np


def load(path, until=None):
    """{vector name: array} from a wrdata file whose first line holds the names.  until: the run's
    stop time (s); a file whose time ends before it (a run cut short) is an error, not a shorter run."""
    path = Path(path)
    with open(path) as fh:
        names = fh.readline().split()
    d = np.loadtxt(path, skiprows=1, ndmin=2)
    if d.shape[1] != len(names):
        raise ValueError(f"{path}: {len(names)} names but {d.shape[1]} columns")
    w = {n: d[:, i] for i, n in enumerate(names)}
    if until is not None:
        end = w["time"][-1] if "time" in w and len(d) else None
        if end is None or end < until * (1 - 1e-6):
            raise ValueError(f"{path}: the run stops at {end} s, before its stop time {until:g} s")
    return w


def crossings(t, v, level, direction=+1):
    """Times where v crosses `level` (linear interpolation): direction +1 rising, -1 falling, 0 both
    (True / False are read as rising / falling)."""
    if direction is True or direction is False:
        direction = 1 if direction else -1
    t, v = np.asarray(t), np.asarray(v)
    a, b = v[:-1], v[1:]
    if direction > 0:
        idx = np.nonzero((a < level) & (b >= level))[0]
    elif direction < 0:
        idx = np.nonzero((a > level) & (b <= level))[0]
    else:
        idx = np.nonzero(((a < level) & (b >= level)) | ((a > level) & (b <= level)))[0]
    frac = (level - a[idx]) / (b[idx] - a[idx])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def integrate(t, y, t0=None, t1=None):
    """Trapezoid integral of y over [t0, t1] (whole record by default; end points interpolated)."""
    t, y = np.asarray(t), np.asarray(y)
    if t0 is None and t1 is None:
        return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(t)))
    t0 = t[0] if t0 is None else t0
    t1 = t[-1] if t1 is None else t1
    m = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[m], [t1]))
    yy = np.concatenate(([np.interp(t0, t, y)], y[m], [np.interp(t1, t, y)]))
    return float(np.sum(0.5 * (yy[1:] + yy[:-1]) * np.diff(tt)))


def first_after(times, t0):
    """First element of sorted `times` at or after t0, or None."""
    i = np.searchsorted(times, t0)
    return float(times[i]) if i < len(times) else None
