"""Rollett K and gain against the bond wires (make package-sweep)."""

from __future__ import annotations

import argparse
import datetime
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

from .cli import MeasureError
from .touchstone import blocks, leaves_text

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/saulna.toml"
LIMITS = ROOT / "signoff" / "saulna.limits.toml"
OUT = "build/package-sweep"
DOC = ROOT / "doc" / "package.md"
LBW_VDD = ("1n", "2n", "3n")
LBW_VSS = ("0.2n", "0.5n", "1n")
DEFAULT = ("2n", "0.5n")
CORNER = "tt"
JOBS = "2"

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")
K_AT = re.compile(r"^# k_min at ([0-9.eE+-]+) MHz")
NETLISTS = re.compile(r"^Not a sign-off\. (.*?);")


def command() -> list[str]:
    return ["signoff", "sim", CONFIG, "ac", "--corner", CORNER, "--samples", "0",
            "--at", "lbw_vdd=" + ",".join(LBW_VDD), "--at", "lbw_vss=" + ",".join(LBW_VSS),
            "--out", OUT, "-j", JOBS]


def limits() -> dict[str, float]:
    rows = {r["name"]: r for r in tomllib.loads(LIMITS.read_text())["spec"]}
    return {"k_min": float(rows["k_min"]["min"]), "gain_db": float(rows["gain_915"]["min"])}


def run_folder(out: Path, vdd: str, vss: str) -> Path:
    return out / "spec" / "ac" / f"{CORNER}_lbw_vdd_{vdd}_lbw_vss_{vss}"


def read_run(folder: Path) -> dict:
    post = folder / "post.log"
    if not folder.is_dir():
        return {"error": f"no run folder {folder.relative_to(ROOT)}"}
    if not post.is_file():
        log = folder / "run.log"
        tail = log.read_text(errors="replace").strip().splitlines()[-1:] if log.is_file() else []
        return {"error": "the simulation gave no post-script output"
                         + (f" (last line of run.log: {tail[0]})" if tail else "")}
    figs, k_at, other = {}, None, []
    for line in post.read_text(errors="replace").splitlines():
        m = FIGURE.match(line)
        if m:
            figs[m.group(1)] = float(m.group(2))
            continue
        m = K_AT.match(line)
        if m:
            k_at = float(m.group(1))
        elif not line.startswith("#") and line.strip():
            other.append(line.strip())
    if "k_min" not in figs or "gain_db" not in figs or k_at is None:
        why = other[-1] if other else "post.log holds no k_min, gain_db or k_min frequency"
        return {"error": why}
    return {"k_min": figs["k_min"], "k_at_mhz": k_at, "gain_db": figs["gain_db"]}


def verdict(r: dict, lim: dict) -> str:
    if "error" in r:
        return "FAILED: " + r["error"].replace("|", "/")
    missed = []
    if not r["k_min"] > lim["k_min"]:
        missed.append(f"K not above {lim['k_min']:g}")
    if r["gain_db"] < lim["gain_db"]:
        missed.append(f"gain under {lim['gain_db']:g} dB")
    return "FAILED: " + ", ".join(missed) if missed else "met"


def source_words(said: str) -> str:
    """The leaves as the sign-off tool named them, extracted ones first."""
    try:
        extracted, schematic = blocks(said)
    except MeasureError:
        return f"as the sign-off tool said ({said})"
    return leaves_text(extracted, schematic)


def page(rows, lim, cmd, date, netlists, rc) -> str:
    text = [
        "# Package sweep",
        "",
        f"Generated file, written by `rf/package_sweep.py` (`make package-sweep`) on {date}. "
        "To change it, run the command again.",
        "",
        "If your package differs, the table gives you Rollett K (the smallest from 10 MHz to "
        "6 GHz) and the gain at 915 MHz for other bond wires than the 2 nH on VDD and 0.5 nH on "
        "VSS of every other figure (marked *). Each pair is judged against the specification's "
        f"limits (K above {lim['k_min']:g}, gain at least {lim['gain_db']:g} dB), which hold at "
        "every corner, although this sweep runs at tt only.",
        "",
        f"Source: {source_words(netlists)}, with the ac testbench at tt (1.8 V, 27 C) and the "
        "package of `spice/board.spice`, whose VDD bond wire has 0.05 ohm a nH.",
        "",
        "    " + " ".join(cmd),
        "",
        "| VDD bond wire | VSS downbond | K min | K lowest at, MHz | gain at 915 MHz, dB | verdict |",
        "|---|---|---|---|---|---|",
    ]
    for vdd, vss, r in rows:
        mark = " *" if (vdd, vss) == DEFAULT else ""
        wires = f"| {vdd[:-1]} nH | {vss[:-1]} nH{mark} |"
        if "error" in r:
            text.append(f"{wires} - | - | - | {verdict(r, lim)} |")
        else:
            text.append(f"{wires} {r['k_min']:.3f} | {r['k_at_mhz']:.1f} | "
                        f"{r['gain_db']:.2f} | {verdict(r, lim)} |")
    failed = sum(verdict(r, lim) != "met" for _, _, r in rows)
    text += ["", f"Of {len(rows)} pairs, {len(rows) - failed} met the limits and {failed} "
             f"failed, and the sign-off tool exited with status {rc}."]
    return "\n".join(text) + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m rf.package_sweep",
                                     description=__doc__.split("\n")[0])
    parser.add_argument("--doc", default=str(DOC), help="page to write (default doc/package.md)")
    args = parser.parse_args(argv)
    cmd = command()
    date = datetime.date.today().isoformat()

    # Run the sweep
    start = time.time()
    print(f"package-sweep: {len(LBW_VDD) * len(LBW_VSS)} pairs at {CORNER} started", flush=True)
    print("$ " + " ".join(cmd), flush=True)
    proc = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    sys.stdout.write(proc.stdout)
    sys.stderr.write(proc.stderr)
    print(f"package-sweep: runs done in {time.time() - start:.0f} s, exit status "
          f"{proc.returncode}", flush=True)
    netlists = "not reported"
    for line in proc.stdout.splitlines():
        match = NETLISTS.match(line.strip())
        if match:
            netlists = match.group(1)

    # Write the page
    lim = limits()
    rows = [(vdd, vss, read_run(run_folder(ROOT / OUT, vdd, vss)))
            for vdd in LBW_VDD for vss in LBW_VSS]
    Path(args.doc).write_text(page(rows, lim, cmd, date, netlists, proc.returncode))
    print(f"package-sweep: wrote {Path(args.doc).resolve().relative_to(ROOT)}")
    for vdd, vss, r in rows:
        print(f"lbw_vdd={vdd} lbw_vss={vss}: {verdict(r, lim)}")
    bad = any(verdict(r, lim) != "met" for _, _, r in rows)
    return 1 if bad or proc.returncode != 0 else 0


if __name__ == "__main__":
    raise SystemExit(main())
