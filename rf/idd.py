"""Settled supply current from a transient."""

from __future__ import annotations

import numpy as np

from . import cli, raw
from .cli import MeasureError
from .settle import tail, tail_mean

FRAC = 0.10
SPREAD = 0.02


def measure(folder, args=None) -> cli.Result:
    path = folder / "idd.raw"
    t, v = raw.vectors(path, ["idd"], real=True)

    # average the record's tail
    mean = tail_mean(t, v["idd"], FRAC)
    if mean <= 0:
        raise MeasureError(f"{path}: mean supply current {mean:.4g} A is not positive into "
                           "the circuit")

    # reject an unsettled current
    _, w = tail(t, v["idd"], FRAC)
    spread = float(np.max(w) - np.min(w))
    if spread > SPREAD * mean:
        raise MeasureError(f"{path}: supply current not settled: it spreads {spread / mean:.2%} "
                           "of its mean over the last 10 % of the record (limit 2 %)")

    res = cli.Result()
    res.figure("idd_ma", mean * 1e3)
    res.note(f"spread {spread / mean:.3%} of the mean over the last 10 % of the record, "
             f"{t[-1] * 1e6:.3f} us long")
    return res


def main(argv=None) -> int:
    return cli.main("rf.idd", "Settled supply current from a transient.", measure, argv=argv)


if __name__ == "__main__":
    raise SystemExit(main())
