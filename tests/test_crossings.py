"""Crossings record from small configurations and signoff logs."""

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("crossings", ROOT / "sweeps" / "crossings.py")
xing = importlib.util.module_from_spec(_spec)
sys.modules["crossings"] = xing
_spec.loader.exec_module(xing)

LIMITS = """\
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.80
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[spec]]
name = "gain_915"
figure = "ac.gain_db"
min = 12
unit = "dB"

[[spec]]
name = "gain_915_mismatch"
figure = "ac.gain_db"
min = 12
samples = 30
unit = "dB"

[[spec]]
name = "s11_band_tt"
figure = "ac.s11_max_db"
max = -10
corners = ["tt"]
unit = "dB"

[[spec]]
name = "s11_band"
figure = "ac.s11_max_db"
max = -6
unit = "dB"

[[spec]]
name = "k_min"
figure = "ac.k_min"
min = 1

[[spec]]
name = "nf_915"
figure = "noise.nf_db"
max = 4.0
unit = "dB"

[[spec]]
name = "nf_915_tt"
figure = "noise.nf_db"
max = 2.5
stretch = true
corners = ["tt"]
unit = "dB"

[[spec]]
name = "bias_startup"
figure = "startup.t90_us"
max = 12
unit = "us"

[[spec]]
name = "idd_tt"
figure = "idd.idd_ma"
max = 3
corners = ["tt"]
"""

CONFIG = """\
include = "lim.toml"

[[cell]]
name = "lna_core"
schematic = "core.spice"
{layout}
[[cell]]
name = "lna_bias"
schematic = "bias.spice"

[[bench]]
name = "ac"
deck = "ac.sp"

[[bench]]
name = "noise"
deck = "noise.sp"

[[bench]]
name = "startup"
deck = "startup.sp"

# Slow devices against low passives, hot: the worse end.
[[corner]]
name = "ss_lo_rc_hot"
process = "ss"
vdd = 1.62
temp = 125
res = "low"
cap = "low"
"""


def make_config(d: Path, layout: str | None = None) -> Path:
    (d / "lim.toml").write_text(LIMITS)
    p = d / "x.toml"
    p.write_text(CONFIG.format(layout="" if layout is None else f'layout = "{layout}"\n'))
    return p


def good_log(corner, gain="16.8", s11="-19.4", k="3.1", nf="2.0", t90="8.2",
             verdicts=None):
    v = {"gain_915": "met", "s11_band_tt": "met", "s11_band": "met", "k_min": "met",
         "nf_915": "met", "nf_915_tt": "met", "bias_startup": "met"}
    v.update(verdicts or {})
    lines = [f"ac {corner}: gain_db={gain}, s11_max_db={s11}, k_min={k}, f_in_mhz=915.9",
             f"noise {corner}: nf_db={nf}",
             f"startup {corner}: t90_us={t90}, id1_ma=1.04"]
    for row, status in v.items():
        word = {"met": "met on the schematic", "missed": "missed on the schematic",
                "nm": "not measured"}[status]
        lines.append(f"row {row}, {word}: 1.0 (limit) at {corner}")
    lines.append(f"Not a sign-off. Schematic of lna_core, lna_bias; runs in x/{corner}/spec")
    return "\n".join(lines) + "\n"


def write_runs(d: Path, logs: dict, rcs: dict | None = None) -> Path:
    runs = d / "runs"
    runs.mkdir(exist_ok=True)
    for corner, text in logs.items():
        (runs / f"{corner}.log").write_text(text)
        (runs / f"{corner}.rc").write_text(f"{(rcs or {}).get(corner, 0)}\n")
    return runs


# Configuration

def test_corners_included_first_with_their_reasons(tmp_path):
    cfg = xing.read_config(make_config(tmp_path), root=tmp_path)
    assert [c.name for c in cfg.corners] == ["tt", "ss_cold", "ss_lo_rc_hot"]
    assert [c.locked for c in cfg.corners] == [True, True, False]
    own = cfg.corner("ss_lo_rc_hot")
    assert (own.process, own.vdd, own.temp, own.res, own.cap) == ("ss", 1.62, 125, "low", "low")
    assert own.why == "Slow devices against low passives, hot: the worse end."
    assert cfg.corner("tt").res == "typical"
    assert cfg.benches == ["ac", "noise", "startup"]


@pytest.mark.parametrize("layout, source", [(None, "schematic"), ("", "schematic"),
                                            ("layout/lna_core.mag", "extracted")])
def test_source_follows_the_cores_layout_key(tmp_path, layout, source):
    cfg = xing.read_config(make_config(tmp_path, layout), root=tmp_path)
    assert cfg.source == source
    text, _ = xing.write_doc(cfg, write_runs(tmp_path, {}), "make crossings", "today", None,
                             root=tmp_path)
    assert f"**Source: {source}.**" in text
    assert f"- tt, ac.gain_db = none: no figure" in text and f"| {source} |" in text


def test_no_core_cell_fails(tmp_path):
    p = make_config(tmp_path)
    p.write_text(p.read_text().replace('name = "lna_core"', 'name = "other"'))
    cfg = xing.read_config(p, root=tmp_path)
    with pytest.raises(xing.CrossingsError, match="lna_core"):
        cfg.source


def test_missing_or_garbled_configuration_fails(tmp_path):
    with pytest.raises(xing.CrossingsError, match="no such file"):
        xing.read_config(tmp_path / "none.toml", root=tmp_path)
    p = make_config(tmp_path)
    (tmp_path / "lim.toml").write_text("kind = \n")
    with pytest.raises(xing.CrossingsError, match="not TOML"):
        xing.read_config(p, root=tmp_path)


def test_a_corner_named_twice_fails(tmp_path):
    p = make_config(tmp_path)
    p.write_text(p.read_text().replace('name = "ss_lo_rc_hot"', 'name = "ss_cold"'))
    with pytest.raises(xing.CrossingsError, match="named twice: ss_cold"):
        xing.read_config(p, root=tmp_path)


def test_plan_runs_every_corner_with_every_bench(tmp_path, capsys):
    lim = tmp_path / "lim.toml"
    p = make_config(tmp_path)
    p.write_text(p.read_text().replace('include = "lim.toml"', f'include = "{lim}"'))
    assert xing.main(["plan", str(p), "--runs", "build/crossings"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [l.split(" ", 1)[0] for l in lines] == ["tt", "ss_cold", "ss_lo_rc_hot"]
    assert lines[1].split(" ", 1)[1] == (
        f"signoff sim {p} ac noise startup --corner ss_cold --samples 0 -j 2 "
        "--out build/crossings/ss_cold")


# Signoff output

def test_parse_figures_failures_and_verdicts():
    text = ("ac ss_cold: gain_db=14.548, s11_max_db=-9.7915, k_min=-0.54656, f_in_mhz=884.74\n"
            "noise ss_cold: ngspice: Too few parameters for subcircuit type \"board\"; see x\n"
            "row gain_915, met on the schematic: 14.5479 dB (at least 12) at ss_cold\n"
            "row k_min, missed on the schematic: -0.546 (at least 1) at ss_cold\n"
            "row nf_915, not measured: 1 of 1 runs gave no value: at ss_cold, ngspice\n")
    run = xing.parse_run(text, "ss_cold", ["ac", "noise", "startup"])
    assert run.figures == {"ac": {"gain_db": "14.548", "s11_max_db": "-9.7915",
                                  "k_min": "-0.54656", "f_in_mhz": "884.74"}}
    assert run.bench_errors["noise"].startswith("ngspice: Too few parameters")
    assert {k: v.kind for k, v in run.verdicts.items()} == {
        "gain_915": "met", "k_min": "missed", "nf_915": "not measured"}


def test_a_line_of_another_corner_is_not_taken():
    run = xing.parse_run("ac tt: gain_db=20.0\n", "ss_cold", ["ac"])
    assert run.figures == {} and run.bench_errors == {}


def test_a_figure_that_is_not_a_number_is_a_failure():
    run = xing.parse_run("ac tt: gain_db=nan, k_min=2\n", "tt", ["ac"])
    assert "ac" not in run.figures and run.bench_errors["ac"] == "gain_db=nan, k_min=2"


# Record

def test_all_met_gives_no_problem(tmp_path):
    cfg = xing.read_config(make_config(tmp_path), root=tmp_path)
    runs = write_runs(tmp_path, {c.name: good_log(c.name) for c in cfg.corners})
    text, n = xing.write_doc(cfg, runs, "make crossings", "2026-12-23", 24.0, root=tmp_path)
    assert n == 0
    assert "None: every figure was given and every binding row was met" in text
    assert "took 24 s" in text and "`make crossings` on 2026-12-23" in text
    assert "Generated file" in text
    # Check every corner and figure
    for c in cfg.corners:
        for bench, figs in xing.FIGURES.items():
            for f in figs:
                assert f"| {c.name} | 16.8 | -19.4 | 3.1 | 915.9 | 2.0 | 8.2 | 1.04 |" in text
    # Check rows held at tt only
    assert text.count("s11_band_tt,") == 1 and text.count("nf_915_tt (stretch),") == 1
    # Check rows not run
    assert "- gain_915_mismatch (ac.gain_db): a mismatch row" in text
    assert "- idd_tt (idd.idd_ma): its bench idd is not one" in text


def test_a_miss_at_a_crossing_is_listed_there(tmp_path):
    cfg = xing.read_config(make_config(tmp_path), root=tmp_path)
    logs = {c.name: good_log(c.name) for c in cfg.corners}
    logs["ss_lo_rc_hot"] = good_log("ss_lo_rc_hot", s11="-5.1",
                                    verdicts={"s11_band": "missed", "s11_band_tt": "missed"})
    text, n = xing.write_doc(cfg, write_runs(tmp_path, logs), "make crossings", "d", None,
                             root=tmp_path)
    # Count s11_band only, because s11_band_tt does not hold at a crossing
    assert n == 1
    cross = text.split("At the crossings:")[1].split("At the locked corners:")
    assert ("- ss_lo_rc_hot, ac.s11_max_db = -5.1: s11_band, at most -6 dB: missed on the "
            "schematic") in cross[0]
    assert cross[1].strip().startswith("none.")
    assert "| ss_lo_rc_hot | 16.8 | -5.1 **missed** (s11_band) |" in text


def test_a_missed_stretch_row_is_no_problem(tmp_path):
    cfg = xing.read_config(make_config(tmp_path), root=tmp_path)
    logs = {c.name: good_log(c.name) for c in cfg.corners}
    logs["tt"] = good_log("tt", nf="2.9", verdicts={"nf_915_tt": "missed"})
    text, n = xing.write_doc(cfg, write_runs(tmp_path, logs), "m", "d", None, root=tmp_path)
    assert n == 0
    assert "nf_915_tt (stretch), at most 2.5 dB: missed on the schematic" in text


def test_failed_and_absent_runs_are_recorded(tmp_path):
    cfg = xing.read_config(make_config(tmp_path), root=tmp_path)
    logs = {"tt": good_log("tt"),
            "ss_cold": good_log("ss_cold").replace(
                "startup ss_cold: t90_us=8.2, id1_ma=1.04",
                "startup ss_cold: post: the bias did not start").replace(
                "row bias_startup, met on the schematic", "row bias_startup, not measured")}
    text, n = xing.write_doc(cfg, write_runs(tmp_path, logs, {"ss_cold": 1}), "m", "d", None,
                             root=tmp_path)
    # Count two figures and one row at ss_cold, and seven figures and five binding rows
    # without a log at ss_lo_rc_hot
    assert n == 2 + 1 + 7 + 5
    assert "- ss_cold, startup.t90_us = none: no figure: post: the bias did not start" in text
    assert "bias_startup, at most 12 us: not measured" in text
    assert "| ss_lo_rc_hot | crossing | ss, 1.62 V, 125 C, passives low | no run |" in text
    assert "- ss_lo_rc_hot, ac.gain_db = none: no figure: no run log" in text
    assert "gain_915, at least 12 dB: no verdict printed" in text
    assert "| ss_cold | locked | ss, 1.62 V, -40 C, passives high | exit 1 |" in text


def test_a_bench_with_no_line_is_a_missing_figure(tmp_path):
    cfg = xing.read_config(make_config(tmp_path), root=tmp_path)
    logs = {c.name: good_log(c.name) for c in cfg.corners}
    logs["tt"] = "\n".join(l for l in logs["tt"].splitlines() if not l.startswith("noise "))
    text, n = xing.write_doc(cfg, write_runs(tmp_path, logs, {"tt": 1}), "m", "d", None,
                             root=tmp_path)
    assert n == 1
    assert "- tt, noise.nf_db = none: no figure: signoff printed no line for noise at tt " \
           "(exit status 1)" in text


def test_main_writes_the_record_and_fails_on_a_problem(tmp_path, capsys):
    lim = tmp_path / "lim.toml"
    p = make_config(tmp_path)
    p.write_text(p.read_text().replace('include = "lim.toml"', f'include = "{lim}"'))
    cfg = xing.read_config(p, root=tmp_path)
    logs = {c.name: good_log(c.name) for c in cfg.corners}
    out = tmp_path / "crossings.md"
    runs = write_runs(tmp_path, logs)
    assert xing.main(["doc", str(p), "--runs", str(runs), "--out", str(out)]) == 0
    assert out.read_text().startswith("# saulna at the crossings of its ranges")
    (runs / "tt.log").unlink()
    assert xing.main(["doc", str(p), "--runs", str(runs), "--out", str(out)]) == 1
    assert "no figure: no run log" in out.read_text()
    assert xing.main(["doc", str(tmp_path / "none.toml"), "--runs", str(runs),
                      "--out", str(out)]) == 2
