#!/usr/bin/env python3
"""Input match grid over the locked corners."""
from __future__ import annotations

import argparse
import datetime as dt
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LINE = re.compile(r"^ac (\S+) (.*?): (.*)$")
FIG = re.compile(r"^(\w+)=(\S+)$")
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def parse(text: str) -> tuple[dict, str]:
    """{(corner, params): {figure: value}} and the closing line of signoff's output."""
    runs, closing = {}, ""
    for line in text.splitlines():
        match = LINE.match(line)
        if match:
            figures = [FIG.match(p.strip()) for p in match.group(3).split(", ")]
            key = (match.group(1), match.group(2))
            if all(figures):
                runs[key] = {f.group(1): float(f.group(2)) for f in figures}
            else:
                runs[key] = {"error": match.group(3)}
        elif line.startswith("Not a sign-off"):
            closing = line
    return runs, closing


def leaves(closing: str) -> str:
    """The leaves as signoff named them, in the record's words."""
    match = re.match(r"Not a sign-off\. Schematic of ([^;]*);", closing)
    if not match:
        return f"as signoff said ({closing or 'no closing line'})"
    return (f"{match.group(1).replace(', ', ' and ')} as schematics, "
            "every other leaf extracted")


def board_set() -> str:
    """The match set of spice/board.spice, as signoff names a point of the grid."""
    params = {}
    for line in (ROOT / "spice" / "board.spice").read_text().splitlines():
        if line.lower().startswith(".param"):
            params.update(dict(re.findall(r"(\w+)=(\S+)", line)))
    return " ".join(f"{k}={params.get(k, '?')}" for k in ("cdc", "lg", "ls"))


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--config", default="signoff/saulna.toml")
    parser.add_argument("--lg", required=True)
    parser.add_argument("--ls", required=True)
    parser.add_argument("--cdc", default="4p")
    parser.add_argument("--out", default="doc/match.md")
    parser.add_argument("-j", default="4")
    args = parser.parse_args(argv)
    cmd = ["signoff", "sim", args.config, "ac", "--corner", ",".join(CORNERS), "--samples", "0",
           "--at", f"lg={args.lg}", "--at", f"ls={args.ls}", "--at", f"cdc={args.cdc}",
           "-j", args.j, "--out", "build/match"]

    # Run the grid
    start = time.time()
    print(f"match: grid lg={args.lg} ls={args.ls} cdc={args.cdc} at {len(CORNERS)} corners "
          "started", flush=True)
    print("$ " + " ".join(cmd), flush=True)
    proc = subprocess.run(cmd, capture_output=True, text=True)
    print(f"match: runs done in {time.time() - start:.0f} s, exit status {proc.returncode}",
          flush=True)
    runs, closing = parse(proc.stdout)
    sets = sorted({params for _, params in runs})

    # Stop without any figure
    if not sets:
        print(proc.stdout + proc.stderr, file=sys.stderr)
        print(f"match: signoff sim exited {proc.returncode} and printed no set", file=sys.stderr)
        return 1

    # Rank sets by worst S11
    rows, failed = [], []
    for s in sets:
        got = {c: runs.get((c, s), {"error": "no line"}) for c in CORNERS}
        bad = [c for c, f in got.items() if "s11_max_db" not in f]
        if bad:
            failed.append((s, ", ".join(f"{c}: {got[c].get('error', 'no S11')}" for c in bad)))
            continue
        worst = max(got.values(), key=lambda f: f["s11_max_db"])
        worst_corner = [c for c in CORNERS if got[c] is worst][0]
        rows.append((worst["s11_max_db"], worst_corner, s, got))
    rows.sort(key=lambda r: r[0])

    # Write the record
    lines = [
        "# saulna input match",
        "",
        f"Generated file, written by `python3 {' '.join(sys.argv)}` on "
        f"{dt.datetime.now(dt.timezone.utc):%Y-%m-%d %H:%M} UTC. To change it, run the "
        "command again.",
        "",
        "Each set of Cdc, Lg and Ls (Lg and Ls with Q = 30) ran through the ac testbench with "
        "the package at the five locked corners, and the sets are sorted by their worst S11 "
        "from 902 to 928 MHz over the corners. The set marked * is the one in "
        "`spice/board.spice`, used at every corner. If you change the core, run the grid "
        "again and set the board anew.",
        "",
        f"Source: {leaves(closing)}, from this run.",
        "",
        "    " + " ".join(cmd),
        "",
        "| set | worst S11 dB (corner) | S11 tt dB | f_in tt MHz | gain tt dB | gain min dB | K min |",
        "|---|---|---|---|---|---|---|",
    ]
    chosen = board_set()
    for worst, worst_corner, s, got in rows:
        mark = " *" if s == chosen else ""
        lines.append(f"| {s}{mark} | {worst:.2f} ({worst_corner}) | {got['tt']['s11_max_db']:.2f} | "
                     f"{got['tt']['f_in_mhz']:.1f} | {got['tt']['gain_db']:.2f} | "
                     f"{min(f['gain_db'] for f in got.values()):.2f} | "
                     f"{min(f['k_min'] for f in got.values()):.2f} |")
    for s, why in failed:
        lines.append(f"| {s} | FAILED: {why} | | | | | |")
    Path(args.out).write_text("\n".join(lines) + "\n")
    print(f"match: wrote {args.out}, {len(rows)} sets ranked, {len(failed)} failed")
    print("\n".join(lines[-len(rows) - len(failed):][:6]))
    return 1 if failed else 0


if __name__ == "__main__":
    raise SystemExit(main())
