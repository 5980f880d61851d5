"""The command line that every post script shares."""

from __future__ import annotations

import argparse
import math
import os
import sys
from pathlib import Path

from .raw import RawError


class MeasureError(Exception):
    """A measurement that cannot be made from what the bench wrote."""


class Result:
    """Figures and notes, printed together once the whole measurement has succeeded."""

    def __init__(self):
        self.figures: dict[str, float] = {}
        self.notes: list[str] = []

    def figure(self, name: str, value: float) -> None:
        value = float(value)
        if not math.isfinite(value):
            raise MeasureError(f"figure {name} is not finite ({value})")
        self.figures[name] = value

    def note(self, text: str) -> None:
        if "=" in text or "\n" in text:
            raise ValueError(f"a note may hold no '=' and no line break: {text!r}")
        self.notes.append(text)

    def lines(self) -> list[str]:
        return ([f"{k} = {v:.6f}" for k, v in self.figures.items()]
                + [f"# {t}" for t in self.notes])


def parser(prog: str, about: str) -> argparse.ArgumentParser:
    p = argparse.ArgumentParser(prog=f"python3 -m {prog}", description=about)
    p.add_argument("--dir", help="run folder the deck wrote into (default: $SIGNOFF_DIR)")
    return p


def run_dir(args) -> Path:
    d = args.dir or os.environ.get("SIGNOFF_DIR")
    if not d:
        raise MeasureError("no run folder: set SIGNOFF_DIR or give --dir DIR")
    p = Path(d)
    if not p.is_dir():
        raise MeasureError(f"run folder {p} does not exist")
    return p


def main(prog: str, about: str, measure, add_args=None, argv=None) -> int:
    """Parse the command line, run measure(folder, args) -> Result, print or fail."""
    p = parser(prog, about)
    if add_args:
        add_args(p)
    args = p.parse_args(argv)
    try:
        res = measure(run_dir(args), args)
        out = res.lines()
    except (MeasureError, RawError) as e:
        print(f"{prog}: error: {e}", file=sys.stderr)
        return 1
    print("\n".join(out))
    return 0
