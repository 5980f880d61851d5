"""Settled values of a transient."""

from __future__ import annotations

import numpy as np

from .cli import MeasureError


def tail(t, v, frac):
    """The last `frac` of the record's duration, its first point interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 2 or np.any(np.diff(t) < 0) or t[-1] <= t[0]:
        raise MeasureError("time does not rise over the record")
    ts = t[-1] - frac * (t[-1] - t[0])
    k = int(np.searchsorted(t, ts, side="right"))
    vs = np.interp(ts, t, v)
    return np.concatenate([[ts], t[k:]]), np.concatenate([[vs], v[k:]])


def tail_mean(t, v, frac):
    """Time-weighted mean over the last `frac` of the record."""
    tt, vv = tail(t, v, frac)
    return float(np.trapezoid(vv, tt) / (tt[-1] - tt[0]))
