"""Bias start-up time from a supply-ramp transient.

The bench ramps the supply from 0 V at t = 0 and writes startup.raw with time (s) and three
currents in A: id1 (the input device's drain current), istart (the start-up branch) and iref
(the reference current into the core). Final values are time-weighted means over the last 5 %
of the record. No figure is printed, and the script fails, when

    final id1 < 0.5 x the design current (ID_DESIGN, default 1.0 mA): the bias did not start;
    final |istart| > 1 % of final |iref|: the start-up branch never lets go;
    id1 strays more than 1 % from its final value over the last 20 % of the record: not settled.

    t90_us = the last time id1 rises through 90 % of its final value (after which it stays
             above), from t = 0, in microseconds, interpolated between time points.
    id1_ma = the settled id1 in mA, for the record (the mirror's accuracy over supply).
"""

from __future__ import annotations

import os

import numpy as np

from . import cli, raw
from .cli import MeasureError
from .settle import tail, tail_mean

ID_DESIGN = 1.0e-3     # A, M1's design current
FINAL_FRAC = 0.05
SETTLE_FRAC = 0.20
SETTLE_TOL = 0.01
MIN_START = 0.5        # of the design current
MAX_ISTART = 0.01      # of iref
LEVEL = 0.9


def t_last_cross(t, v, level):
    """The time after which v stays at or above level (linear between points)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    below = np.nonzero(v < level)[0]
    if below.size == 0:
        return float(t[0])
    i = int(below[-1])
    if i == len(v) - 1:
        raise MeasureError("id1 ends below 90 % of its final value")
    return float(t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))


def id_design(args) -> float:
    text = getattr(args, "id_design", None) or os.environ.get("ID_DESIGN")
    if text is None:
        return ID_DESIGN
    try:
        val = float(text)
    except ValueError:
        raise MeasureError(f"design current '{text}' is not a number") from None
    if not np.isfinite(val) or val <= 0:
        raise MeasureError(f"design current {text} A is not positive")
    return val


def measure(folder, args=None) -> cli.Result:
    idd = id_design(args)
    path = folder / "startup.raw"
    t, v = raw.vectors(path, ["id1", "istart", "iref"], real=True)
    id1 = v["id1"]
    fin = tail_mean(t, id1, FINAL_FRAC)
    fstart = tail_mean(t, v["istart"], FINAL_FRAC)
    fref = tail_mean(t, v["iref"], FINAL_FRAC)
    if fin < MIN_START * idd:
        raise MeasureError(f"{path}: the bias did not start: final id1 {fin * 1e3:.4g} mA, "
                           f"under half the design current {idd * 1e3:.4g} mA")
    if abs(fref) <= 0:
        raise MeasureError(f"{path}: iref is zero at the end of the record")
    if abs(fstart) > MAX_ISTART * abs(fref):
        raise MeasureError(f"{path}: the start-up branch still carries {abs(fstart) * 1e6:.4g} uA, "
                           f"{abs(fstart) / abs(fref):.1%} of iref (limit 1 %)")
    _, tail_id1 = tail(t, id1, SETTLE_FRAC)
    dev = float(np.max(np.abs(tail_id1 - fin)))
    if dev > SETTLE_TOL * fin:
        raise MeasureError(f"{path}: id1 not settled: it strays {dev / fin:.2%} from its final "
                           "value over the last 20 % of the record (limit 1 %)")
    t90 = t_last_cross(t, id1, LEVEL * fin)
    res = cli.Result()
    res.figure("t90_us", t90 * 1e6)
    res.figure("id1_ma", fin * 1e3)
    res.note(f"final id1 {fin * 1e3:.4f} mA (design {idd * 1e3:.4f} mA), "
             f"iref {fref * 1e6:.3f} uA, istart {fstart * 1e6:.4f} uA")
    res.note(f"record {t[0] * 1e6:.3f} to {t[-1] * 1e6:.3f} us")
    return res


def add_args(p):
    p.add_argument("--id-design", help="the input device's design current in A "
                   "(default: $ID_DESIGN, else 1.0e-3)")


def main(argv=None) -> int:
    return cli.main("rf.startup", "Bias start-up time from a supply-ramp transient.",
                    measure, add_args=add_args, argv=argv)


if __name__ == "__main__":
    raise SystemExit(main())
