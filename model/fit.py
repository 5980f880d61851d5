"""The fit of the core's model and its IIP3."""

from __future__ import annotations

import math

import numpy as np
from scipy.optimize import least_squares


class FitError(Exception):
    """A sweep or a matrix from which the model cannot be fitted."""


HALF = 0.05
# Fit degree 6 over +-50 mV, since gm'' moved under 0.1% against degrees 5 and 7 and
# windows of +-30 to +-80 mV.
DEGREE = 6
MAX_RESIDUAL = 1e-4


def polynomial(vg, i, vg0, half=HALF, degree=DEGREE):
    """ID0, gm, gm' and gm'' at vg0 from a DC sweep of drain current i against gate voltage vg.

    The sweep must rise, be finite, hold vg0 with `half` volts of it on both sides, and carry
    a smooth, rising current: a flat or garbled sweep raises FitError.
    """
    vg = np.asarray(vg, dtype=float)
    i = np.asarray(i, dtype=float)
    if vg.ndim != 1 or vg.shape != i.shape:
        raise FitError("the sweep's gate voltages and currents differ in shape")
    if not (np.all(np.isfinite(vg)) and np.all(np.isfinite(i))):
        raise FitError("the sweep holds a value that is not finite")
    if len(vg) < 2 or np.any(np.diff(vg) <= 0):
        raise FitError("the sweep's gate voltage does not rise")
    if vg[0] > vg0 - half or vg[-1] < vg0 + half:
        raise FitError(f"the sweep ({vg[0]:.4f} to {vg[-1]:.4f} V) does not hold "
                       f"{vg0:.4f} V +- {half} V")

    # fit the window about vg0
    x = vg - vg0
    m = np.abs(x) <= half * (1 + 1e-9)
    if np.count_nonzero(m) < 2 * degree + 1:
        raise FitError(f"{np.count_nonzero(m)} points within +-{half} V: too few for "
                       f"a polynomial of degree {degree}")
    c = np.polynomial.polynomial.polyfit(x[m], i[m], degree)

    # reject flat or rough currents
    swing = np.ptp(i[m])
    if not swing > 0:
        raise FitError("the current is flat over the window")
    misfit = np.sqrt(np.mean((np.polynomial.polynomial.polyval(x[m], c) - i[m]) ** 2))
    if misfit > MAX_RESIDUAL * swing:
        raise FitError(f"the current is not smooth about the bias point: rms misfit "
                       f"{misfit:.3g} A against a swing of {swing:.3g} A")

    # reject a barely rising current
    i0, gm, gm1, gm2 = c[0], c[1], 2 * c[2], 6 * c[3]
    if not gm > 0:
        raise FitError(f"gm = {gm:.4g} S at the bias point: the current does not rise")
    if gm * half < 1e-3 * abs(i0):
        raise FitError(f"gm = {gm:.4g} S moves the current by under 0.1% over the window")
    return i0, gm, gm1, gm2


def vip3(gm, gm2):
    """The gate-source amplitude at the third-order intercept of the bare device, V."""
    return math.sqrt(8 * gm / abs(gm2)) if gm2 != 0 else math.inf


PORTS = ("RFG", "SRC", "OUT", "VDD", "IREF")
_G, _S, _O, _D, _I, _D1, _DEC = range(7)

# seed the fitted capacitances
CAPS = (("CGS", 450e-15), ("CP", 50e-15), ("CGO", 1e-15), ("CGI", 20e-15), ("CS", 100e-15),
        ("CSI", 30e-15), ("CO", 30e-15), ("COI", 100e-15), ("CI", 2e-12), ("CM", 50e-15),
        ("CGS2", 30e-15), ("CD1", 100e-15))

# Match a Y entry under 0.1 mS to within 0.1 mS, not to a fraction of itself.
FLOOR = 1e-4


def small_signal(p: dict, f: float):
    """The model's nodal admittance about its bias point at f (VSS the reference).

    Returns the 5 x 5 port Y-matrix (ports as PORTS, current into the port per volt) and,
    for each port driven alone, the voltage of d1 (a vector of 5). Same branches as
    model/saulna.va; GM1 and GM2 do not enter at the bias point.
    """
    w = 2j * math.pi * f
    y = np.zeros((7, 7), dtype=complex)

    def adm(a, b, g):
        y[a, a] += g
        if b is not None:
            y[b, b] += g
            y[a, b] -= g
            y[b, a] -= g

    def vccs(p_, q, c, d, g):
        """Current g (V(c) - V(d)) through a branch from node p_ to node q."""
        for node, sign in ((p_, 1), (q, -1)):
            if node is None:
                continue
            if c is not None:
                y[node, c] += sign * g
            if d is not None:
                y[node, d] -= sign * g

    vccs(_D1, _S, _G, _S, p["GM"] - w * p["CM"])
    vccs(_D1, _S, None, _S, p["GMB"])
    vccs(_D1, _S, _D1, _S, p["GDS1"])
    vccs(_O, _D1, _I, _D1, p["G2"])
    vccs(_O, _D1, _O, _D1, p["GDS2"])
    vccs(_O, _D1, None, _D1, p["GMB2"])
    adm(_I, _D1, w * p["CGS2"])
    adm(_D1, None, w * p["CD1"])
    adm(_G, None, 1 / p["RBIAS"])
    vccs(_G, None, _I, None, -p["KGY"] / p["RBIAS"])
    adm(_G, _S, w * p["CGS"])
    adm(_G, None, w * p["CP"])
    adm(_G, _O, w * p["CGO"])
    adm(_G, _I, w * p["CGI"])
    adm(_S, None, w * p["CS"])
    adm(_S, _I, w * p["CSI"])
    adm(_O, None, w * p["CO"])
    adm(_O, _I, w * p["COI"])
    adm(_I, None, p["GI"] + w * p["CI"])
    adm(_D, _DEC, 1 / p["RDEC"])
    adm(_DEC, None, w * p["CDEC"])

    # eliminate the inner nodes
    ports, inner = slice(0, 5), slice(5, 7)
    a, b = y[ports, ports], y[ports, inner]
    c, d = y[inner, ports], y[inner, inner]
    inner_v = -np.linalg.solve(d, c)
    return a + b @ inner_v, inner_v[0]


def decoupling(f, y_dd):
    """RDEC and CDEC, a series R and C, from the admittance at VDD."""
    z = 1 / complex(y_dd)
    if not (z.real > 0 and z.imag < 0):
        raise FitError(f"VDD's impedance {z:.4g} ohm is not a lossy capacitor")
    return z.real, -1 / (2 * math.pi * f * z.imag)


def conductances(y, vd1):
    """The model's conductances and transconductances from the core's Y-matrix and d1's
    voltages at a low frequency, where the capacitances carry nothing (real parts only).

    With D = G2 + GDS2 + GMB2 + GDS1, the sum of conductances at d1, the core's drain current
    under each drive (the current into OUT) and d1's voltage are, held ports at 0 V:
        IREF: d1 = G2 / D,      i = GDS1 d1          -> GDS1
        OUT:  d1 = GDS2 / D                         -> GDS2 (once D is known)
        RFG:  d1 = -GM / D,     i = GM + GDS1 d1     -> GM, D, then G2, GMB2
        SRC:  i = -(GM + GMB + GDS1) + GDS1 d1      -> GMB
    and at the gate Rbias to the mirror's gate, which follows IREF by KGY.
    """
    yr = np.asarray(y, dtype=complex).real
    v = np.asarray(vd1, dtype=complex).real
    g, s, o, i = 0, 1, 2, 4
    if not v[i] > 0 or not v[g] < 0:
        raise FitError(f"d1 does not follow the drives as a cascode's source would "
                       f"(d1 per volt: {v[g]:.3g} from the gate, {v[i]:.3g} from IREF)")

    # solve the drives in turn
    gds1 = yr[o, i] / v[i]
    gm = yr[o, g] - gds1 * v[g]
    d = -gm / v[g]
    g2 = v[i] * d
    gds2 = v[o] * d
    gmb2 = d - g2 - gds2 - gds1
    gmb = -yr[o, s] + gds1 * v[s] - gm - gds1
    rbias = 1 / yr[g, g] if yr[g, g] > 0 else -1.0
    p = dict(GM=gm, GMB=gmb, GDS1=gds1, G2=g2, GDS2=gds2, GMB2=gmb2, GI=yr[i, i] - 0.0,
             RBIAS=rbias, KGY=-yr[g, i] * rbias)

    # reject impossible signs
    for k in ("GM", "GDS1", "G2", "RBIAS"):
        if not p[k] > 0:
            raise FitError(f"{k} = {p[k]:.4g} from the low-frequency Y-matrix is not positive")
    for k in ("GMB", "GDS2", "GMB2", "GI"):
        if p[k] < 0:
            raise FitError(f"{k} = {p[k]:.4g} from the low-frequency Y-matrix is negative")
    return p


def fit_core(f, y, vd1, fixed: dict):
    """The capacitances (CAPS) from the core's Y-matrix y (5 x 5) and d1's voltage under each
    drive (vd1, 5) at frequency f; `fixed` holds every other parameter (conductances(),
    decoupling()).

    Each entry is matched in its real and imaginary parts, relative to its size, or to
    within FLOOR where it is smaller. Returns the whole parameter set and the largest misfit
    left, in the same measure.
    """
    y = np.asarray(y, dtype=complex)
    vd1 = np.asarray(vd1, dtype=complex)
    if y.shape != (5, 5) or vd1.shape != (5,):
        raise FitError("the Y-matrix must be 5 x 5 and d1's voltages 5")
    if not (np.all(np.isfinite(y)) and np.all(np.isfinite(vd1))):
        raise FitError("the Y-matrix or d1's voltages hold a value that is not finite")

    # weigh each entry
    target = np.concatenate([y.ravel(), vd1])
    floor = np.concatenate([np.full(25, FLOOR), np.full(5, 1e-2)])
    weight = 1 / np.maximum(np.abs(target), floor)
    names = [n for n, _ in CAPS]

    def params(xs):
        p = dict(fixed)
        p.update(zip(names, xs * 1e-15))
        return p

    def resid(xs):
        ym, vm = small_signal(params(xs), f)
        e = (np.concatenate([ym.ravel(), vm]) - target) * weight
        return np.concatenate([e.real, e.imag])

    # fit the capacitances in fF
    x0 = np.array([v for _, v in CAPS]) / 1e-15
    sol = least_squares(resid, x0, xtol=1e-12, ftol=1e-12, gtol=1e-12, max_nfev=20000)
    if not sol.success:
        raise FitError(f"the Y-matrix fit did not converge: {sol.message}")

    # measure the misfit left
    p = params(sol.x)
    ym, vm = small_signal(p, f)
    err = np.abs(np.concatenate([ym.ravel(), vm]) - target) * weight
    return p, float(err.max())


RS = 50.0


def iip3_dbm(gm1, gm2, h, g, zo, zv_low, zv_2f, rs=RS):
    """Input IIP3 (dBm, available power of each tone) from gm' and gm''.

    h and g are vgs and the output per volt of EMF; zo and zv are the output and vgs per
    ampere injected in M1's place, zv at the tones' spacing (zv_low) and at twice the tone
    (zv_2f). gm itself enters through h, g and zo.
    """
    a2, a3 = gm1 / 2, gm2 / 6

    # Feed the second-order term back through zv (a Volterra series), as it moves the cubic
    # term at the intercept.
    a3_eff = a3 + (2 / 3) * a2 ** 2 * (2 * complex(zv_low) + complex(zv_2f))
    if abs(a3_eff) == 0 or abs(h) == 0 or abs(zo) == 0:
        raise FitError("IIP3 is unbounded: the effective cubic term or a transfer is zero")

    # find the intercept amplitude
    amp2 = (4 / 3) * abs(g) / (abs(zo) * abs(h) ** 3 * abs(a3_eff))
    return 10 * math.log10(amp2 / (8 * rs) / 1e-3)
