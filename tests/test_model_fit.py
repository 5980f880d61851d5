"""Tests of the core model's fit."""

import math

import numpy as np
import pytest

from model import fit
from model.fit import FitError

# mimic a cold M1
I0, GM, GM1, GM2 = 1.05e-3, 12.9e-3, 0.109, 0.39


def sweep(vg0=0.8, span=0.15, step=1e-3, gm=GM, gm1=GM1, gm2=GM2, fourth=0.5):
    vg = np.arange(vg0 - span, vg0 + span + step / 2, step)
    x = vg - vg0
    i = I0 + gm * x + gm1 / 2 * x ** 2 + gm2 / 6 * x ** 3 + fourth / 24 * x ** 4
    return vg, i


def test_polynomial_gives_back_gm_and_its_derivatives():
    vg, i = sweep()
    i0, gm, gm1, gm2 = fit.polynomial(vg, i, 0.8)
    assert i0 == pytest.approx(I0, rel=1e-3)
    assert gm == pytest.approx(GM, rel=0.01)
    assert gm1 == pytest.approx(GM1, rel=0.01)
    assert gm2 == pytest.approx(GM2, rel=0.01)


def test_polynomial_of_negative_cubic_term():
    """Past the gm'' null the cubic term turns negative, and the sign must come back."""
    vg, i = sweep(gm2=-0.05)
    assert fit.polynomial(vg, i, 0.8)[3] == pytest.approx(-0.05, rel=0.01)


def test_polynomial_bias_point_off_the_sweep_grid():
    vg, i = sweep(vg0=0.8)

    # ask about 0.8123 V
    x = 0.0123
    gm_at = GM + GM1 * x + GM2 / 2 * x ** 2 + 0.5 / 6 * x ** 3
    assert fit.polynomial(vg, i, 0.8 + x)[1] == pytest.approx(gm_at, rel=0.01)


def test_vip3_of_the_bare_device():
    assert fit.vip3(GM, GM2) == pytest.approx(math.sqrt(8 * GM / GM2))
    assert fit.vip3(GM, -GM2) == pytest.approx(math.sqrt(8 * GM / GM2))


def test_flat_sweep_fails():
    vg, _ = sweep()
    with pytest.raises(FitError):
        fit.polynomial(vg, np.full_like(vg, I0), 0.8)


def test_falling_current_fails():
    vg, i = sweep()
    with pytest.raises(FitError):
        fit.polynomial(vg, 2 * I0 - i, 0.8)


def test_garbled_sweep_fails():
    vg, i = sweep()
    rng = np.random.default_rng(7)
    with pytest.raises(FitError):
        fit.polynomial(vg, i * (1 + 0.05 * rng.standard_normal(len(i))), 0.8)


@pytest.mark.parametrize("damage", ["nan", "unsorted", "short", "shape"])
def test_broken_sweep_fails(damage):
    vg, i = sweep()

    # damage the sweep
    if damage == "nan":
        i[100] = np.nan
    elif damage == "unsorted":
        vg[[10, 11]] = vg[[11, 10]]
    elif damage == "short":
        vg, i = vg[:120], i[:120]
    elif damage == "shape":
        i = i[:-1]

    with pytest.raises(FitError):
        fit.polynomial(vg, i, 0.8)


def test_iip3_of_a_bare_device_is_the_textbook_figure():
    """With no feedback vgs is the EMF, and the output the drain current into 1 ohm."""
    got = fit.iip3_dbm(GM1, GM2, h=1, g=GM, zo=1, zv_low=0, zv_2f=0)
    a = math.sqrt(8 * GM / GM2)
    assert got == pytest.approx(10 * math.log10(a ** 2 / (8 * 50) / 1e-3), abs=0.04)


def two_tone_iip3(r, a1, a2, a3, amp=1e-3):
    """IIP3 (dBm from 50 ohms, EMF amplitude per tone) of i = a1 v + a2 v^2 + a3 v^3 with
    v = vin - r i, solved sample by sample, read from the spectrum of i."""
    # place the two tones
    n, k1, k2 = 4096, 101, 111
    t = np.arange(n) / n
    vin = amp * (np.cos(2 * np.pi * k1 * t) + np.cos(2 * np.pi * k2 * t))

    # solve by Newton iteration
    v = vin / (1 + a1 * r)
    for _ in range(60):
        f = a1 * v + a2 * v ** 2 + a3 * v ** 3
        df = a1 + 2 * a2 * v + 3 * a3 * v ** 2
        v -= (v + r * f - vin) / (1 + r * df)

    # read IM3 on bin 91
    i = a1 * v + a2 * v ** 2 + a3 * v ** 3
    spec = np.abs(np.fft.rfft(i)) / (n / 2)
    fund, im3 = spec[k1], spec[2 * k1 - k2]
    a_ip3 = amp * math.sqrt(fund / im3)
    return 10 * math.log10(a_ip3 ** 2 / (8 * 50) / 1e-3)


@pytest.mark.parametrize("a2_scale", [0.0, 1.0, 2.0])
def test_iip3_with_second_order_feedback_matches_a_two_tone_solution(a2_scale):
    """Degeneration r gives Zv = -r / (1 + a1 r), Zo = 1 / (1 + a1 r), H = Zo and G = a1 Zo."""
    r, a1 = 30.0, GM
    a2, a3 = a2_scale * GM1 / 2, GM2 / 6
    zv = -r / (1 + a1 * r)
    zo = 1 / (1 + a1 * r)
    got = fit.iip3_dbm(2 * a2, 6 * a3, h=zo, g=a1 * zo, zo=zo, zv_low=zv, zv_2f=zv)
    assert got == pytest.approx(two_tone_iip3(r, a1, a2, a3), abs=0.04)


def test_second_order_feedback_moves_iip3_the_right_way():
    """With degeneration the a2^2 term opposes a positive a3, and IIP3 rises with a2."""
    zo, zv = 0.7, -20.0
    low = fit.iip3_dbm(0.0, GM2, h=zo, g=GM * zo, zo=zo, zv_low=zv, zv_2f=zv)
    high = fit.iip3_dbm(GM1, GM2, h=zo, g=GM * zo, zo=zo, zv_low=zv, zv_2f=zv)
    assert high > low + 0.5


def test_iip3_unbounded_fails():
    with pytest.raises(FitError):
        fit.iip3_dbm(0.0, 0.0, h=1, g=GM, zo=1, zv_low=0, zv_2f=0)


TRUE = dict(GM=13.9e-3, GMB=2.5e-3, GDS1=0.95e-3, G2=11.7e-3, GDS2=0.54e-3, GMB2=1.3e-3,
            GI=0.116e-3, RBIAS=69.7e3, KGY=0.093, RDEC=2.52, CDEC=39.7e-12,
            CGS=487e-15, CP=48e-15, CGO=1.2e-15, CGI=24.6e-15, CS=37.7e-15, CSI=12e-15,
            CO=10.9e-15, COI=12.9e-15, CI=1.92e-12, CM=-14e-15, CGS2=61e-15, CD1=151e-15)


def test_conductances_and_capacitances_come_back():
    y_low, vd1_low = fit.small_signal(TRUE, 1e6)
    y0, vd10 = fit.small_signal(TRUE, 915e6)

    # fit the conductances
    fixed = fit.conductances(y_low, vd1_low)
    for k in ("GM", "GMB", "GDS1", "G2", "GDS2", "GMB2", "GI", "RBIAS", "KGY"):
        assert fixed[k] == pytest.approx(TRUE[k], rel=0.01), k

    # fit the decoupling
    fixed["RDEC"], fixed["CDEC"] = fit.decoupling(915e6, y0[3, 3])
    assert fixed["RDEC"] == pytest.approx(TRUE["RDEC"], rel=1e-6)
    assert fixed["CDEC"] == pytest.approx(TRUE["CDEC"], rel=1e-6)

    # fit the capacitances
    p, misfit = fit.fit_core(915e6, y0, vd10, fixed)
    assert misfit < 1e-3
    for k, _ in fit.CAPS:
        assert p[k] == pytest.approx(TRUE[k], rel=0.01, abs=0.05e-15), k


def test_fit_of_a_garbled_matrix_fails():
    y0, vd10 = fit.small_signal(TRUE, 915e6)
    y0[1, 2] = np.nan
    with pytest.raises(FitError):
        fit.fit_core(915e6, y0, vd10, dict(TRUE))


def test_core_that_is_no_cascode_fails():
    y_low, vd1_low = fit.small_signal(TRUE, 1e6)
    with pytest.raises(FitError):
        fit.conductances(y_low, -vd1_low)


def test_decoupling_that_is_no_capacitor_fails():
    with pytest.raises(FitError):
        fit.decoupling(915e6, 1 / complex(2.5, +4.0))
