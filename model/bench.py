"""Model bench for the core's Verilog-A model."""

from __future__ import annotations

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from rf import cli, raw
from rf import noise as rfnoise
from rf.cli import MeasureError
from rf.raw import RawError

from . import fit
from .fit import FitError

ROOT = Path(__file__).resolve().parents[1]
VA = ROOT / "model" / "saulna.va"
F0 = 915e6
# Read the conductances at 1 MHz, where every capacitance carries under 1% of them.
F_LOW = 1e6
# Inject at the two tones' spacing (914 and 916 MHz).
DF = 2e6
SWEEP = 0.15
STEP = 1e-3
# keep fit.PORTS order
PORTS = ("vg", "vs", "vo", "vdd", "vir")
CHECK_TOL = 1e-3
TIMEOUT = 900
ERROR = re.compile(r"^\s*(error|fatal)|\berror\b.*:|singular matrix|timestep too small|"
                   r"doAnalyses:|no such vector|cannot|unknown (model|subckt|device)",
                   re.IGNORECASE)

HEAD = """.include {header}
.include {netlist}
"""

AMP = HEAD + """.include {root}/spice/saulna.spice
.include {root}/spice/board.spice
Vdd vsup 0 {{vdd}}
* tie the trim to mid code and PD low
xdut vddc vssc rfg src out vddc vssc vssc vssc saulna
xboard rfin rfg src out vddc vssc vsup board
Cmix out vssc 0.3p
Vemf emf 0 dc 0 ac 1
Rs emf rfin 50
.control
set num_threads=1
set filetype=ascii
op
let vg0 = v(xdut.gate) - v(vssc)
let vs0 = v(src) - v(vssc)
let vo0 = v(out) - v(vssc)
let vdd0 = v(vddc) - v(vssc)
let vir0 = v(xdut.iref) - v(vssc)
write op.raw vg0 vs0 vo0 vdd0 vir0
ac lin 1 {f0} {f0}
let av = v(out) - v(vssc)
write amp.raw av
.endc
.end
"""

CORE = HEAD + """.options reltol=1e-6 abstol=1e-15 vntol=1e-9
* hold each port at its operating point
Vdd vdd 0 {vdd0} ac 0
Vir iref 0 {vir0} ac 0
Vg g 0 {vg0} ac 0
Vs s 0 {vs0} ac 0
Vo o 0 {vo0} ac 0
* copy OUT's current onto 1 ohm
Fsen 0 nsen Vo 1
Rsen nsen 0 1 noisy=0
xcore vdd 0 g s o iref 0 lna_core
.control
set num_threads=1
set filetype=ascii
op
let id0 = -i(vo)
let iir0 = -i(vir)
let vd10 = v(xcore.d1)
write core_op.raw id0 iir0 vd10
dc vg {vg_lo} {vg_hi} {step}
let id = -i(vo)
write dc.raw id
{ac_runs}
noise v(nsen) vg lin 1 {f0} {f0} 1
write core_noise.raw onoise_spectrum
.endc
.end
"""

CHECK = HEAD + """.control
pre_osdi {osdi}
.endc
.model core_fit saulna_core {params}
Vdd vdd 0 {vdd0} ac 0
Vir iref 0 {vir0} ac 0
Vg g 0 {vg0} ac 0
Vs s 0 {vs0} ac 0
Vo o 0 {vo0} ac 0
N1 vdd 0 g s o iref core_fit
.control
set num_threads=1
set filetype=ascii
op
let id0 = -i(vo)
write check_op.raw id0
{ac_runs}
.endc
.end
"""

MODEL = HEAD + """.include {root}/spice/saulna.spice
.include {root}/spice/board.spice
.control
pre_osdi {osdi}
.endc
.model core_fit saulna_core {params}
Vdd vsup 0 {{vdd}}
* put the model in the core's place
N1 vddc vssc gate src out iref core_fit
xring vddc vssc rfg gate src out iref vddc vssc vssc vssc charge saulna_ring
xboard rfin rfg src out vddc vssc vsup board
Cmix out vssc 0.3p
Vemf emf 0 dc 0 ac 1
Rs emf rfin 50 noisy=0
* inject a current in M1's place
Iinj out src dc 0 ac 0
.control
set num_threads=1
set filetype=ascii
op
ac lin 1 {f0} {f0}
let av = v(out) - v(vssc)
let hv = v(gate) - v(src)
let vin = v(rfin)
write model_ac.raw av hv
write noise/av.raw av vin
noise v(out,vssc) vemf lin 1 {f0} {f0} 1
write noise/noise.raw all
alter vemf acmag=0
alter iinj acmag=1
ac lin 1 {df} {df}
let zv = v(gate) - v(src)
write inj_low.raw zv
ac lin 1 {f0} {f0}
let zo = v(out) - v(vssc)
write inj_f0.raw zo
ac lin 1 {f2} {f2}
let zv = v(gate) - v(src)
write inj_2f.raw zv
.endc
.end
"""


def ac_runs(tag: str) -> str:
    """Each held port driven in turn, every port's current written (files TAG_y_PORT_F.raw):
    for the core at F_LOW and F0 with d1's voltage, for the compiled model at F0."""
    freqs = (("low", F_LOW), ("f0", F0)) if tag == "core" else (("f0", F0),)
    probe = " v(xcore.d1)" if tag == "core" else ""
    lines = []
    for p in PORTS:
        lines.append(f"alter {p} acmag=1")
        for fname, f in freqs:
            lines.append(f"ac lin 1 {f:g} {f:g}")
            lines.append(f"write {tag}_y_{p}_{fname}.raw "
                         + " ".join(f"i({q})" for q in PORTS) + probe)
        lines.append(f"alter {p} acmag=0")
    return "\n".join(lines)


class Progress:
    """Progress lines on standard error, each step's time and the total, never `name = number`."""

    def __init__(self):
        self.start = self.last = time.monotonic()

    def done(self, step: str) -> None:
        now = time.monotonic()
        print(f"model: {step} done in {now - self.last:.2f} s, {now - self.start:.1f} s in all",
              file=sys.stderr, flush=True)
        self.last = now


def run(deck: str, name: str, folder: Path) -> None:
    """Write and run one ngspice deck; fail on a non-zero exit or an error in its log."""
    path = folder / f"{name}.sp"
    path.write_text(f"* {name}: written by model/bench.py\n" + deck)
    log = folder / f"{name}.log"
    try:
        with open(log, "w") as out:
            res = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=out,
                                 stderr=subprocess.STDOUT, timeout=TIMEOUT)
    except FileNotFoundError:
        raise MeasureError("ngspice is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{path.name}: ngspice took over {TIMEOUT} s") from None

    # reject a failed run
    text = log.read_text(errors="replace")
    bad = [ln for ln in text.splitlines() if ERROR.search(ln)]
    if res.returncode != 0 or bad:
        raise MeasureError(f"{path.name}: ngspice failed (exit {res.returncode}"
                           + (f"; {bad[0].strip()}" if bad else "") + f"); see {log}")


def scalar(path: Path, name: str) -> complex:
    _, v = raw.vectors(path, [name])
    if len(v[name]) != 1:
        raise MeasureError(f"{path}: {name} holds {len(v[name])} values, one was expected")
    return complex(v[name][0])


def y_matrix(folder: Path, tag: str, fname: str):
    """The 5 x 5 Y-matrix (current into each port per volt; ports as fit.PORTS) and d1."""
    y = np.zeros((5, 5), dtype=complex)
    vd1 = np.zeros(5, dtype=complex)
    with_d1 = tag == "core"
    names = [f"i({q})" for q in PORTS] + (["v(xcore.d1)"] if with_d1 else [])
    for j, p in enumerate(PORTS):
        _, v = raw.vectors(folder / f"{tag}_y_{p}_{fname}.raw", names)
        for i, q in enumerate(PORTS):
            # Negate ngspice's i(V), which flows into the source, not the port.
            y[i, j] = -complex(v[f"i({q})"][0])
        if with_d1:
            vd1[j] = complex(v["v(xcore.d1)"][0])
    return y, vd1


def model_params(op: dict, poly, p: dict, k: float, gamma: float) -> dict:
    """Every parameter of model/saulna.va: the bias point, the polynomial and the fit.

    The gate sweep moves d1 with the current, which divides M1's own gm by
    k = 1 + GDS1 / (G2 + GDS2 + GMB2) = GM / gm_dc, so the sweep's polynomial is scaled by k."""
    _, _, gm1_dc, gm2_dc = poly
    q = dict(p)
    q.update(VG0=op["vg0"], VS0=op["vs0"], VD10=op["vd10"], VO0=op["vo0"], VIR0=op["vir0"],
             ID0=op["id0"], IIR0=op["iir0"], GM1=gm1_dc * k, GM2=gm2_dc * k, GAMMA=gamma)
    return q


def params_line(q: dict) -> str:
    return " ".join(f"{k.lower()}={v:.9g}" for k, v in sorted(q.items()))


def measure(folder: Path) -> cli.Result:
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist or not os.environ.get("SIGNOFF_TEMP"):
        raise MeasureError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_TEMP must be set "
                           "(signoff sets them)")
    for f in (header, netlist):
        if not Path(f).is_file():
            raise MeasureError(f"{f}: missing")
    folder = folder.resolve()
    res = cli.Result()
    base = dict(header=header, netlist=netlist, root=ROOT, f0=f"{F0:g}")
    progress = Progress()

    # run the amplifier on transistors
    run(AMP.format(**base), "amp", folder)
    op = {n: scalar(folder / "op.raw", n).real for n in ("vg0", "vs0", "vo0", "vdd0", "vir0")}
    gain_tr = 20 * math.log10(2 * abs(scalar(folder / "amp.raw", "av")))
    progress.done("operating point")

    # run the core alone
    run(CORE.format(**base, **op, vg_lo=f"{op['vg0'] - SWEEP:.9g}",
                    vg_hi=f"{op['vg0'] + SWEEP:.9g}", step=f"{STEP:g}",
                    ac_runs=ac_runs("core")), "core", folder)
    for n in ("id0", "iir0", "vd10"):
        op[n] = scalar(folder / "core_op.raw", n).real
    progress.done("core sweep, Y-matrices and noise")

    # fit M1's polynomial
    vg, v = raw.vectors(folder / "dc.raw", ["id"], real=True)
    poly = fit.polynomial(vg, v["id"], op["vg0"])
    i0, gm_dc, gm1_dc, gm2_dc = poly
    if abs(i0 - op["id0"]) > 1e-3 * op["id0"]:
        raise FitError(f"the sweep's current at the bias ({i0:.6g} A) is not the operating "
                       f"point's ({op['id0']:.6g} A)")

    # fit the small-signal core
    y_low, vd1_low = y_matrix(folder, "core", "low")
    y_f0, vd1_f0 = y_matrix(folder, "core", "f0")
    fixed = fit.conductances(y_low, vd1_low)
    fixed["RDEC"], fixed["CDEC"] = fit.decoupling(F0, y_f0[3, 3])
    p, misfit = fit.fit_core(F0, y_f0, vd1_f0, fixed)

    # Scale the noise current at OUT (A/sqrt(Hz) on the 1-ohm copy) by k, since M1's channel
    # noise reaches OUT divided by k.
    k = p["GM"] / gm_dc
    i_n = scalar(folder / "core_noise.raw", "onoise_spectrum").real
    temp = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    gamma = i_n ** 2 * k ** 2 / (4 * rfnoise.K_BOLTZMANN * temp * p["GM"])
    q = model_params(op, poly, p, k, gamma)
    progress.done("fit")

    # compile the model
    osdi = folder / "saulna.osdi"
    try:
        c = subprocess.run(["openvaf", str(VA), "-o", str(osdi)], cwd=folder,
                           capture_output=True, text=True, timeout=300)
    except FileNotFoundError:
        raise MeasureError("openvaf is not on the PATH") from None
    (folder / "openvaf.log").write_text(c.stdout + c.stderr)
    if c.returncode != 0 or not osdi.is_file():
        raise MeasureError(f"openvaf failed to compile {VA} (exit {c.returncode}); see "
                           f"{folder / 'openvaf.log'}")
    mdl = dict(base, osdi=osdi, params=params_line(q))
    progress.done("OpenVAF compile")

    # check the compiled model
    run(CHECK.format(**mdl, **op, ac_runs=ac_runs("check")), "check", folder)
    id_va = scalar(folder / "check_op.raw", "id0").real
    if abs(id_va - op["id0"]) > 1e-6 + 1e-3 * op["id0"]:
        raise FitError(f"the compiled model draws {id_va:.6g} A at the bias point, the core "
                       f"{op['id0']:.6g} A")
    y_va, _ = y_matrix(folder, "check", "f0")
    y_py, _ = fit.small_signal(q, F0)
    dev = float(np.max(np.abs(y_va - y_py) / np.maximum(np.abs(y_py), fit.FLOOR)))
    if dev > CHECK_TOL:
        raise FitError(f"the compiled model's Y-matrix departs from the fit's equations by "
                       f"{dev:.3g} (relative): model/saulna.va and model/fit.py disagree")
    progress.done("model check")

    # run the model in circuit
    (folder / "noise").mkdir(exist_ok=True)
    run(MODEL.format(**mdl, df=f"{DF:g}", f2=f"{2 * F0:g}"), "model", folder)
    av = scalar(folder / "model_ac.raw", "av")
    hv = scalar(folder / "model_ac.raw", "hv")
    gain_model = 20 * math.log10(2 * abs(av))
    zv_low = scalar(folder / "inj_low.raw", "zv")
    zo = scalar(folder / "inj_f0.raw", "zo")
    zv_2f = scalar(folder / "inj_2f.raw", "zv")
    iip3 = fit.iip3_dbm(gm1_dc, gm2_dc, hv, av, zo, zv_low, zv_2f)
    nf = rfnoise.measure(folder / "noise").figures["nf_db"]
    progress.done("model in the amplifier")

    # record figures and notes
    res.figure("gain_error_db", abs(gain_model - gain_tr))
    res.figure("iip3_dbm", iip3)
    res.figure("gain_model_db", gain_model)
    res.figure("gain_transistors_db", gain_tr)
    res.figure("nf_model_db", nf)
    res.figure("id1_ma", op["id0"] * 1e3)
    res.figure("gm_ms", gm_dc * 1e3)
    res.figure("gm1_ms_v", gm1_dc * 1e3)
    res.figure("gm2_ms_v2", gm2_dc * 1e3)
    res.figure("vip3_v", fit.vip3(gm_dc, gm2_dc))
    res.note(f"model from the extracted core: Y-matrix misfit at 915 MHz {misfit:.3g} "
             f"(largest, relative or against {fit.FLOOR:g} S); compiled model against the "
             f"equations {dev:.2g}; gamma {gamma:.3f}; M1's own gm {p['GM'] * 1e3:.3f} mS "
             f"(k {k:.4f})")
    return res


def main(argv=None) -> int:
    p = cli.parser("model.bench", "fit the core's model at one corner and compare it")
    args = p.parse_args(argv)
    try:
        folder = cli.run_dir(args)
        res = measure(folder)
    except (MeasureError, RawError, FitError) as e:
        print(f"model: {e}", file=sys.stderr)
        return 1
    print("\n".join(res.lines()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
