"""The crossings of the specification's ranges: the plan of runs, and the record they give.

`make crossings` runs each block's shortest bench (the benches of sweeps/crossings.toml) once
at every corner of that configuration: the five locked corners and the crossings it adds. It
runs one `signoff sim` a corner, so that signoff judges each row at that corner alone, and
keeps each run's output in build/crossings/CORNER.log. This script

    plan CONFIG --runs DIR      prints one line a corner: the name, a space, the command
    doc CONFIG --runs DIR ...   writes the record (Markdown) from the runs' output

The record takes every figure and every verdict from signoff's own output; it judges nothing
itself. For each corner it reads from CORNER.log

    BENCH CORNER: name=value, name=value, ...       the figures the bench printed
    BENCH CORNER: anything else                      the bench gave no figure: the reason
    row ROW, STATUS: text                            signoff's verdict on ROW at that corner

and from CORNER.rc the command's exit status. `--corner` makes signoff judge every row at the
named corner, so a row that the locked limits hold at some corners only (`corners = [...]`) is
taken only at those. A row with samples (mismatch) is not run (`--samples 0`), and a row whose
bench is not in the configuration is listed as not run.

Every corner and every figure named in FIGURES appears in the record: a run that failed, a
figure that is missing and a log that is absent are written as such. `doc` exits 1 when any
figure is missing or any binding row is missed or not measured, after writing the record.

The source of every figure is "extracted" when lna_core has a non-empty `layout` key in the
configuration (signoff then simulates its extracted netlist), else "schematic".
"""

from __future__ import annotations

import argparse
import re
import sys
import tomllib
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# The figures of the record, bench by bench, in the record's column order.
FIGURES = {
    "ac": ["gain_db", "s11_max_db", "k_min", "f_in_mhz"],
    "noise": ["nf_db"],
    "startup": ["t90_us", "id1_ma"],
}
CORE = "lna_core"           # the block whose layout key sets the source
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$")
ROW = re.compile(r"^row ([A-Za-z_][A-Za-z0-9_]*), ([^:]+): (.*)$")


class CrossingsError(Exception):
    """A configuration or a run record that cannot be read."""


# ---- the configuration ----------------------------------------------------------------------

@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str
    locked: bool            # from an included (locked) file, else added by the configuration
    why: str = ""           # the comment lines directly above it in its file


@dataclass
class Config:
    path: Path
    corners: list[Corner]
    benches: list[str]
    rows: list[dict]
    cells: list[dict]
    includes: list[Path]

    @property
    def source(self) -> str:
        for cell in self.cells:
            if cell.get("name") == CORE:
                return "extracted" if str(cell.get("layout", "")).strip() else "schematic"
        raise CrossingsError(f"{self.path}: no [[cell]] named {CORE}")

    def corner(self, name: str) -> Corner:
        for c in self.corners:
            if c.name == name:
                return c
        raise CrossingsError(f"no corner {name} in {self.path}")


def _read_toml(path: Path) -> dict:
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise CrossingsError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as e:
        raise CrossingsError(f"{path}: not TOML: {e}") from None


def _corner_comments(path: Path) -> list[str]:
    """For each [[corner]] of a file, in order, the comment lines directly above it."""
    out, block = [], []
    for line in path.read_text().splitlines():
        s = line.strip()
        if s.startswith("#"):
            block.append(s.lstrip("#").strip())
        elif s == "[[corner]]":
            out.append(" ".join(block))
            block = []
        else:
            block = []
    return out


def _corners(path: Path, data: dict, locked: bool) -> list[Corner]:
    whys = _corner_comments(path)
    out = []
    for k, c in enumerate(data.get("corner", [])):
        try:
            out.append(Corner(name=c["name"], process=c["process"], vdd=float(c["vdd"]),
                              temp=float(c["temp"]), res=c.get("res", "typical"),
                              cap=c.get("cap", "typical"), locked=locked,
                              why=whys[k] if k < len(whys) else ""))
        except KeyError as e:
            raise CrossingsError(f"{path}: a corner has no {e.args[0]}") from None
    return out


def read_config(path: Path, root: Path = ROOT) -> Config:
    """The configuration with its included files: corners (included first), benches, rows
    and cells."""
    path = Path(path)
    data = _read_toml(path)
    inc = data.get("include", [])
    inc = [inc] if isinstance(inc, str) else list(inc)
    corners, rows, cells, benches, includes = [], [], [], [], []
    for name in inc:
        ipath = root / name
        idata = _read_toml(ipath)
        includes.append(ipath)
        corners += _corners(ipath, idata, locked=True)
        rows += idata.get("spec", [])
        cells += idata.get("cell", [])
        benches += [b["name"] for b in idata.get("bench", [])]
    corners += _corners(path, data, locked=False)
    rows += data.get("spec", [])
    cells += data.get("cell", [])
    benches += [b["name"] for b in data.get("bench", [])]
    if not corners:
        raise CrossingsError(f"{path}: no corners")
    names = [c.name for c in corners]
    dup = sorted({n for n in names if names.count(n) > 1})
    if dup:
        raise CrossingsError(f"{path}: corner named twice: {', '.join(dup)}")
    if not benches:
        raise CrossingsError(f"{path}: no benches")
    return Config(path=path, corners=corners, benches=benches, rows=rows, cells=cells,
                  includes=includes)


def command(cfg: Config, corner: str, runs: Path) -> str:
    """The run at one corner: every bench of the configuration, two simulations at once."""
    return (f"signoff sim {cfg.path} {' '.join(cfg.benches)} --corner {corner} "
            f"--samples 0 -j 2 --out {runs}/{corner}")


# ---- what signoff printed -------------------------------------------------------------------

@dataclass
class Verdict:
    status: str             # as signoff printed it, e.g. "met on the schematic"
    text: str

    @property
    def kind(self) -> str:
        s = self.status.strip().lower()
        if s.startswith("met"):
            return "met"
        if s.startswith("missed"):
            return "missed"
        if s.startswith("not measured"):
            return "not measured"
        return s            # anything else is no pass


@dataclass
class CornerRun:
    corner: str
    rc: int | None                                          # None: no exit status recorded
    log: str | None                                         # None: no log
    figures: dict = field(default_factory=dict)             # bench -> {name: printed value}
    bench_errors: dict = field(default_factory=dict)        # bench -> reason
    verdicts: dict = field(default_factory=dict)            # row -> Verdict
    summary: str = ""                                       # signoff's closing line


def parse_run(text: str, corner: str, benches: list[str]) -> CornerRun:
    """Figures, bench failures and row verdicts from one corner's `signoff sim` output."""
    run = CornerRun(corner=corner, rc=None, log=text)
    for line in text.splitlines():
        line = line.rstrip()
        m = ROW.match(line)
        if m:
            run.verdicts[m.group(1)] = Verdict(m.group(2), m.group(3))
            continue
        for b in benches:
            head = f"{b} {corner}: "
            if line.startswith(head):
                rest = line[len(head):]
                parts = [p.strip() for p in rest.split(", ")]
                figs = [FIGURE.match(p) for p in parts]
                if all(figs) and all(NUMBER.match(f.group(2)) for f in figs):
                    run.figures[b] = {f.group(1): f.group(2) for f in figs}
                else:
                    run.bench_errors[b] = rest
                break
        else:
            if line.startswith(("Not a sign-off", "SIGNOFF")):
                run.summary = line
    return run


def read_run(runs: Path, corner: str, benches: list[str]) -> CornerRun:
    log = runs / f"{corner}.log"
    rcf = runs / f"{corner}.rc"
    if not log.is_file():
        run = CornerRun(corner=corner, rc=None, log=None)
    else:
        run = parse_run(log.read_text(errors="replace"), corner, benches)
    if rcf.is_file():
        try:
            run.rc = int(rcf.read_text().strip())
        except ValueError:
            run.rc = None
    return run


# ---- the rows -------------------------------------------------------------------------------

def limit_text(row: dict) -> str:
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}{unit}")
    return " and ".join(parts) or "no bound"


def rows_for(cfg: Config, bench: str, figure: str, corner: str) -> list[dict]:
    """The locked rows that judge BENCH.FIGURE at this corner (mismatch rows aside)."""
    out = []
    for r in cfg.rows:
        if r.get("figure") != f"{bench}.{figure}" or r.get("samples"):
            continue
        if "corners" in r and corner not in r["corners"]:
            continue
        out.append(r)
    return out


def rows_not_run(cfg: Config) -> list[tuple[dict, str]]:
    out = []
    for r in cfg.rows:
        bench = str(r.get("figure", "")).split(".")[0]
        if bench not in cfg.benches:
            out.append((r, f"its bench {bench} is not one of the crossings' benches"))
        elif r.get("samples"):
            out.append((r, f"a mismatch row ({r['samples']} samples at typical): "
                           "the crossings run no samples"))
    return out


# ---- the record -----------------------------------------------------------------------------

@dataclass
class Cell:
    corner: str
    bench: str
    figure: str
    value: str | None           # as signoff printed it; None: no figure
    reason: str                 # why there is no figure
    judged: list                # (row, Verdict or None)


def cells_of(cfg: Config, run: CornerRun) -> list[Cell]:
    out = []
    for bench, figs in FIGURES.items():
        for fig in figs:
            value, reason = None, ""
            if bench not in cfg.benches:
                reason = f"the bench {bench} is not in the configuration"
            elif run.log is None:
                reason = "no run log: the run did not take place"
            elif bench in run.bench_errors:
                reason = run.bench_errors[bench]
            elif bench not in run.figures:
                reason = (f"signoff printed no line for {bench} at {run.corner}"
                          + (f" (exit status {run.rc})" if run.rc is not None else ""))
            elif fig not in run.figures[bench]:
                reason = f"{bench} printed no {fig}"
            else:
                value = run.figures[bench][fig]
            judged = [(r, run.verdicts.get(r["name"]))
                      for r in rows_for(cfg, bench, fig, run.corner)]
            out.append(Cell(run.corner, bench, fig, value, reason, judged))
    return out


def verdict_text(row: dict, v: Verdict | None) -> str:
    tag = " (stretch)" if row.get("stretch") else ""
    name = f"{row['name']}{tag}, {limit_text(row)}"
    if v is None:
        return f"{name}: no verdict printed"
    if v.kind == "not measured":
        return f"{name}: not measured"
    return f"{name}: {v.status}"


def is_bad(row: dict, v: Verdict | None) -> bool:
    """A binding row with no pass at this corner (missed, not measured or no verdict)."""
    return not row.get("stretch") and (v is None or v.kind != "met")


def md(text: str) -> str:
    return text.replace("|", "\\|").replace("\n", " ")


def fmt_corner(c: Corner) -> str:
    rc = c.res if c.res == c.cap else f"res {c.res}, cap {c.cap}"
    return f"{c.process}, {c.vdd:.2f} V, {c.temp:g} C, passives {rc}"


def write_doc(cfg: Config, runs: Path, made_by: str, when: str, seconds: float | None,
              root: Path = ROOT) -> tuple[str, int]:
    """The record as Markdown, and the number of problems (missing figures, binding rows
    not met)."""
    rel = lambda p: Path(p).resolve().relative_to(root.resolve()) \
        if Path(p).resolve().is_relative_to(root.resolve()) else Path(p)
    source = cfg.source
    runs_by = {c.name: read_run(runs, c.name, cfg.benches) for c in cfg.corners}
    cells = {c.name: cells_of(cfg, runs_by[c.name]) for c in cfg.corners}
    problems = []
    for c in cfg.corners:
        for cell in cells[c.name]:
            if cell.value is None:
                problems.append((c, cell, None, f"no figure: {cell.reason}"))
            for row, v in cell.judged:
                if is_bad(row, v):
                    problems.append((c, cell, row, verdict_text(row, v)))

    L = []
    L.append("# saulna at the crossings of its ranges")
    L.append("")
    L.append(f"Generated file: written by `sweeps/crossings.py` from the runs of `{made_by}` on "
             f"{when}; do not edit it by hand, run the command again.")
    L.append("")
    L.append("The specification asks, before the corners count as closed, that each block's "
             "shortest bench run once, outside CI, at the crossings that its ranges allow. "
             f"The configuration `{rel(cfg.path)}` (kept out of CI) includes the locked limits, "
             "and adds the crossings to the five locked corners. Its benches: "
             + ", ".join(f"`{b}`" for b in cfg.benches)
             + " (ac and noise for lna_core and lna_load, startup for lna_bias).")
    L.append("")
    core = next(c for c in cfg.cells if c.get("name") == CORE)
    if source == "extracted":
        L.append(f"**Source: extracted.** lna_core has the `layout` key `{core['layout']}` in "
                 "the configuration, so its extracted netlist is simulated; the other leaves "
                 "are simulated as "
                 + ", ".join(f"{c['name']} ({'layout' if c.get('layout') else 'schematic'})"
                             for c in cfg.cells if c.get("name") != CORE) + ".")
    else:
        L.append("**Source: schematic.** lna_core has no `layout` key in the configuration, so "
                 "its schematic netlist is simulated (xschem transistors with estimated wire "
                 "loads), as are lna_bias and lna_load. No figure here is from the model or an "
                 "extracted layout.")
    L.append("")
    L.append("Each corner is one run, so that each row is judged at that corner alone:")
    L.append("")
    L.append("    " + command(cfg, "NAME", rel(runs)))
    L.append("")
    L.append("Every verdict below is signoff's own, as it printed it for that run; a row that "
             "the locked limits hold at some corners only is shown only at those."
             + (f" The runs of all corners took {seconds:.0f} s (two simulations at once)."
                if seconds is not None else ""))
    L.append("")

    # Corners
    L.append("## Corners")
    L.append("")
    L.append("| corner | set | process, supply, temperature, passives | run | why |")
    L.append("|---|---|---|---|---|")
    for c in cfg.corners:
        r = runs_by[c.name]
        st = ("no run" if r.log is None else
              f"exit {r.rc}" if r.rc is not None else "exit status not recorded")
        why = c.why if not c.locked else "a locked corner, for comparison"
        L.append(f"| {c.name} | {'locked' if c.locked else 'crossing'} | {fmt_corner(c)} | "
                 f"{st} | {md(why)} |")
    L.append("")

    # Summary table
    cols = [(b, f) for b, fs in FIGURES.items() for f in fs]
    L.append(f"## Figures ({source})")
    L.append("")
    L.append("A figure that misses a binding row is marked **missed**; one that no run gave is "
             "**no figure**. Rows and verdicts for each are in the next table.")
    L.append("")
    L.append("| corner | " + " | ".join(f"{f} ({b})" for b, f in cols) + " |")
    L.append("|---|" + "---|" * len(cols))
    for c in cfg.corners:
        out = []
        for cell in cells[c.name]:
            if cell.value is None:
                out.append("**no figure**")
                continue
            bad = [row["name"] for row, v in cell.judged if is_bad(row, v)]
            out.append(cell.value + (f" **missed** ({', '.join(bad)})" if bad else ""))
        L.append(f"| {c.name} | " + " | ".join(out) + " |")
    L.append("")

    # Long table
    L.append("## Each figure, its row and its verdict")
    L.append("")
    L.append("| corner | bench | figure | value | row, limit: verdict | source |")
    L.append("|---|---|---|---|---|---|")
    for c in cfg.corners:
        for cell in cells[c.name]:
            val = cell.value if cell.value is not None else f"no figure: {cell.reason}"
            rows = ("; ".join(verdict_text(r, v) for r, v in cell.judged)
                    or "no row: for the record")
            L.append(f"| {c.name} | {cell.bench} | {cell.figure} | {md(val)} | {md(rows)} | "
                     f"{source} |")
    L.append("")

    # Problems
    L.append("## Missed rows and missing figures")
    L.append("")
    cross = [p for p in problems if not p[0].locked]
    locked = [p for p in problems if p[0].locked]
    if not problems:
        L.append("None: every figure was given and every binding row was met at every corner "
                 f"({source}).")
    for title, ps in (("At the crossings", cross), ("At the locked corners", locked)):
        if not problems:
            break
        L.append(f"{title}:" + (" none." if not ps else ""))
        if ps:
            L.append("")
            for c, cell, row, text in ps:
                L.append(f"- {c.name}, {cell.bench}.{cell.figure} = "
                         f"{cell.value if cell.value is not None else 'none'}: {md(text)}")
        L.append("")

    # Not run
    L.append("## Not run here")
    L.append("")
    nr = rows_not_run(cfg)
    for r, why in nr:
        L.append(f"- {r['name']} ({r.get('figure')}{', stretch' if r.get('stretch') else ''}): "
                 f"{why}.")
    L.append("- The spread goal over the locked corners: it is judged by the sign-off run, not "
             "here.")
    L.append("")
    text = "\n".join(L).replace("\n\n\n", "\n\n")
    return text, len(problems)


# ---- the command ----------------------------------------------------------------------------

def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="sweeps/crossings.py", description=__doc__.split("\n")[0])
    sub = ap.add_subparsers(dest="what", required=True)
    p = sub.add_parser("plan", help="one line a corner: name, space, command")
    p.add_argument("config", type=Path)
    p.add_argument("--runs", type=Path, required=True)
    d = sub.add_parser("doc", help="write the record from the runs")
    d.add_argument("config", type=Path)
    d.add_argument("--runs", type=Path, required=True)
    d.add_argument("--out", type=Path, required=True)
    d.add_argument("--made-by", default="make crossings")
    d.add_argument("--seconds", type=float)
    args = ap.parse_args(argv)
    try:
        cfg = read_config(args.config)
        if args.what == "plan":
            for c in cfg.corners:
                print(f"{c.name} {command(cfg, c.name, args.runs)}")
            return 0
        when = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
        text, n = write_doc(cfg, args.runs, args.made_by, when, args.seconds)
    except CrossingsError as e:
        print(f"crossings: {e}", file=sys.stderr)
        return 2
    args.out.write_text(text)
    print(f"crossings: wrote {args.out}; "
          + (f"{n} missed rows or missing figures (listed there)" if n else
             "every figure given and every binding row met"))
    return 1 if n else 0


if __name__ == "__main__":
    raise SystemExit(main())
