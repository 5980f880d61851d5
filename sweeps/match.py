#!/usr/bin/env python3
"""The input match, set once: a grid of Lg and Ls (and Cdc) run through the ac bench at the
five locked corners, the worst in-band S11 of each set, and the record doc/match.md.

    python3 sweeps/match.py --lg 58n,59n,60n --ls 1.7n,1.9n [--cdc 4p] [--config CONFIG]

Every set runs through `signoff sim CONFIG ac --at lg=... --at ls=... --at cdc=...` at every
corner of the configuration; the figures are signoff's printed ones. A set that gives no
figure at some corner is listed as failed, never dropped. The record sorts the sets by the
worst S11 over the corners, with S11 at tt, the gain and f_in beside it, and says whether
lna_core was its extracted layout or its schematic (signoff's closing line). Outside CI.
"""
from __future__ import annotations

import argparse
import datetime as dt
import re
import subprocess
import sys
from pathlib import Path

LINE = re.compile(r"^ac (\S+) (.*?): (.*)$")
FIG = re.compile(r"^(\w+)=(\S+)$")
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def parse(text: str) -> tuple[dict, str]:
    """{(corner, params): {figure: value}} and the closing line, from signoff's output."""
    runs, closing = {}, ""
    for line in text.splitlines():
        m = LINE.match(line)
        if m:
            figs = [FIG.match(p.strip()) for p in m.group(3).split(", ")]
            if all(figs):
                runs[(m.group(1), m.group(2))] = {f.group(1): float(f.group(2)) for f in figs}
            else:
                runs[(m.group(1), m.group(2))] = {"error": m.group(3)}
        elif line.startswith("Not a sign-off"):
            closing = line
    return runs, closing


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--config", default="signoff/saulna.toml")
    ap.add_argument("--lg", required=True)
    ap.add_argument("--ls", required=True)
    ap.add_argument("--cdc", default="4p")
    ap.add_argument("--out", default="doc/match.md")
    ap.add_argument("-j", default="4")
    a = ap.parse_args(argv)
    cmd = ["signoff", "sim", a.config, "ac", "--corner", ",".join(CORNERS), "--samples", "0",
           "--at", f"lg={a.lg}", "--at", f"ls={a.ls}", "--at", f"cdc={a.cdc}", "-j", a.j,
           "--out", "build/match"]
    p = subprocess.run(cmd, capture_output=True, text=True)
    runs, closing = parse(p.stdout)
    sets = sorted({params for _, params in runs})
    if not sets:
        # signoff sim exits 1 when a row is missed; only a run with no figure at all is void
        print(p.stdout + p.stderr, file=sys.stderr)
        print(f"match: signoff sim exited {p.returncode} and printed no set", file=sys.stderr)
        return 1
    rows, failed = [], []
    for s in sets:
        got = {c: runs.get((c, s), {"error": "no line"}) for c in CORNERS}
        bad = [c for c, f in got.items() if "s11_max_db" not in f]
        if bad:
            failed.append((s, ", ".join(f"{c}: {got[c].get('error', 'no S11')}" for c in bad)))
            continue
        worst = max(got.values(), key=lambda f: f["s11_max_db"])
        wc = [c for c in CORNERS if got[c] is worst][0]
        rows.append((worst["s11_max_db"], wc, s, got))
    rows.sort(key=lambda r: r[0])
    L = ["# saulna: the input match, set once", "",
         f"Made by `sweeps/match.py` (`python3 {' '.join(sys.argv)}`) on "
         f"{dt.datetime.now(dt.timezone.utc):%Y-%m-%d %H:%M} UTC, from `{' '.join(cmd)}`.",
         f"signoff said: {closing or '(no closing line)'} (a leaf that it does not name as a "
         "schematic is its extracted layout).", "",
         "Each set of the grid at the five locked corners, sorted by its worst in-band S11 "
         "(902 to 928 MHz); the ac bench with the package. Lg and Ls carry the loss of Q = 30.", "",
         "| set | worst S11 dB (corner) | S11 tt dB | f_in tt MHz | gain tt dB | gain min dB | K min |",
         "|---|---|---|---|---|---|---|"]
    for worst, wc, s, got in rows:
        L.append(f"| {s} | {worst:.2f} ({wc}) | {got['tt']['s11_max_db']:.2f} | "
                 f"{got['tt']['f_in_mhz']:.1f} | {got['tt']['gain_db']:.2f} | "
                 f"{min(f['gain_db'] for f in got.values()):.2f} | "
                 f"{min(f['k_min'] for f in got.values()):.2f} |")
    for s, why in failed:
        L.append(f"| {s} | FAILED: {why} | | | | | |")
    Path(a.out).write_text("\n".join(L) + "\n")
    print("\n".join(L[:16]))
    return 1 if failed else 0


if __name__ == "__main__":
    raise SystemExit(main())
