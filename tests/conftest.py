"""Shared helpers for the rf tests."""

from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

# Hold BLAS to one thread before numpy loads, here and in the runs started from here.
for _v in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_v, "1")

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIXTURES = ROOT / "tests" / "fixtures"
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")


def _ngspice(deck, cwd: Path, edits=()) -> str:
    """Run ngspice in batch mode on a deck (path in tests/cases, or text) in folder cwd.

    edits: (old, new) text replacements, each of which must apply, for a variant of a deck."""
    exe = shutil.which("ngspice")
    if exe is None:
        pytest.fail("ngspice is not on PATH: the test cannot run")

    # apply the edits
    text = (CASES / deck).read_text() if not str(deck).startswith("*") else str(deck)
    for old, new in edits:
        assert old in text, f"deck edit '{old}' does not apply"
        text = text.replace(old, new)

    # run the deck
    cwd.mkdir(parents=True, exist_ok=True)
    path = cwd / "deck.sp"
    path.write_text(text)
    p = subprocess.run([exe, "-b", str(path)], cwd=cwd, capture_output=True, text=True,
                       timeout=60)
    log = p.stdout + p.stderr
    if p.returncode != 0 or re.search(r"^\s*error", log, re.I | re.M):
        pytest.fail(f"ngspice failed on {deck}:\n{log[-3000:]}")
    return log


@pytest.fixture
def ngspice():
    return _ngspice


def _write_raw(path: Path, plots, title="* synthetic record") -> Path:
    """Write plots in ngspice's ASCII raw format.

    Each plot: dict(plotname=..., vectors=[(name, type, array), ...]); the first vector is
    the scale. A plot is complex when any of its arrays is complex, as in ngspice."""
    out = []
    for pl in plots:
        vecs = pl["vectors"]
        cplx = any(np.iscomplexobj(a) for _, _, a in vecs)
        n = len(vecs[0][2])
        out += [f"Title: {title}", "Date: Thu Jan  1 00:00:00  1970",
                "Command: ngspice-45", f"Plotname: {pl['plotname']}",
                f"Flags: {'complex' if cplx else 'real'}",
                f"No. Variables: {len(vecs)}", f"No. Points: {n}", "Variables:"]
        out += [f"\t{k}\t{name}\t{typ}" for k, (name, typ, _) in enumerate(vecs)]
        out.append("Values:")
        for p in range(n):
            for k, (_, _, a) in enumerate(vecs):
                v = a[p]
                s = (f"{complex(v).real:.15e},{complex(v).imag:.15e}" if cplx
                     else f"{float(v):.15e}")
                out.append(f" {p}\t{s}" if k == 0 else f"\t{s}")
            out.append("")
    path.write_text("\n".join(out) + "\n")
    return path


@pytest.fixture
def write_raw():
    return _write_raw


def _damage_raw(path: Path, case: str, line: int = -4) -> None:
    """Remove a raw file ("missing") or put nan in place of one value ("nan")."""
    if case == "missing":
        path.unlink()
    elif case == "nan":
        lines = path.read_text().splitlines()
        lines[line] = "\tnan"
        path.write_text("\n".join(lines) + "\n")


@pytest.fixture
def damage_raw():
    return _damage_raw


def _run_rf(module: str, folder=None, *args, env=None):
    """python3 -m rf.<module> [--dir folder] args, from the project root, as the sign-off
    tool runs a bench's post script. Returns (returncode, figures dict, stdout, stderr)."""
    e = {k: v for k, v in os.environ.items() if k not in ("SIGNOFF_DIR", "ID_DESIGN")}
    e.update(env or {})

    # run the module
    cmd = [sys.executable, "-m", f"rf.{module}"]
    if folder is not None:
        cmd += ["--dir", str(folder)]
    p = subprocess.run(cmd + list(args), cwd=ROOT, capture_output=True, text=True,
                       env=e, timeout=60)

    # read figures and notes
    figs = {}
    for line in p.stdout.splitlines():
        m = FIGURE.match(line)
        if m:
            figs[m.group(1)] = float(m.group(2))
        else:
            assert line.startswith("# ") and "=" not in line, f"stray output line: {line!r}"

    # check a failed run
    if p.returncode != 0:
        assert not figs, f"a failed run printed figures: {p.stdout}"
        assert p.stderr.strip(), "a failed run gave no reason on stderr"
    return p.returncode, figs, p.stdout, p.stderr


@pytest.fixture
def run_rf():
    return _run_rf
