"""Tests of the transient gain."""

import numpy as np
import pytest

from rf import tran

F0 = 915e6
T = 1 / F0


def grid(cycles=60, t0=2e-6, seed=1):
    """Non-uniform time points, as ngspice's: steps between T/90 and T/25."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(T / 90, T / 25, int(cycles * 60))
    t = t0 + np.concatenate([[0], np.cumsum(steps)])
    return t[t <= t0 + cycles * T]


def write_tran(write_raw, d, t, vout, vemf):
    write_raw(d / "tran.raw", [dict(plotname="Transient Analysis", vectors=[
        ("time", "time", t), ("v(vout)", "voltage", vout), ("v(vemf)", "voltage", vemf)])])


def test_known_gain_offset_drift(write_raw, run_rf, tmp_path):
    """EMF 2 mV, output 12.6 mV on 0.9 V drifting 10 kV/s at another phase, 22.007 dB."""
    t = grid()
    w = 2 * np.pi * F0
    vemf = 2e-3 * np.sin(w * t + 0.3)
    vout = 12.6e-3 * np.sin(w * t + 1.1) + 0.9 + 1e4 * (t - t[0])
    write_tran(write_raw, tmp_path, t, vout, vemf)
    rc, figs, out, err = run_rf("tran", tmp_path)
    assert rc == 0, err
    assert figs["gain_db"] == pytest.approx(20 * np.log10(12.6), abs=0.01)
    assert "# fit residual" in out


def test_small_noise_passes(write_raw, tmp_path):
    t = grid()
    w = 2 * np.pi * F0
    rng = np.random.default_rng(7)
    vout = 5e-3 * np.cos(w * t) * (1 + 0.05 * rng.standard_normal(t.size))
    write_tran(write_raw, tmp_path, t, vout, 2e-3 * np.cos(w * t))
    g = tran.measure(tmp_path).figures["gain_db"]
    assert g == pytest.approx(20 * np.log10(5.0), abs=0.05)


def test_divider_from_ngspice(ngspice, run_rf, tmp_path):
    """tran_divider.sp on ngspice's own time points has a gain of 1.2 (+1.584 dB)."""
    ngspice("tran_divider.sp", tmp_path)
    rc, figs, out, err = run_rf("tran", tmp_path)
    assert rc == 0, err
    assert figs["gain_db"] == pytest.approx(20 * np.log10(1.2), abs=0.01)


@pytest.mark.parametrize("case,match", [
    ("wrong_frequency", "not a settled 915 MHz tone"),
    ("noisy", "not a settled 915 MHz tone"),
    ("unsettled", "not a settled 915 MHz tone"),
    ("short", "fewer than 50"),
    ("no_emf", "holds no 915 MHz tone"),
    ("missing", "missing"),
    ("nan", "not finite"),
])
def test_tran_fails(write_raw, run_rf, damage_raw, tmp_path, case, match):
    t = grid(40 if case == "short" else 60)
    w = 2 * np.pi * F0
    vemf = 2e-3 * np.sin(w * t)
    vout = 10e-3 * np.sin(w * t)

    # damage the signals
    if case == "wrong_frequency":
        vout = 10e-3 * np.sin(2 * np.pi * 900e6 * t)
    elif case == "noisy":
        vout = vout + 3e-3 * np.random.default_rng(3).standard_normal(t.size)
    elif case == "unsettled":
        vout = vout + 0.5 * np.exp(-(t - t[0]) / 20e-9)
    elif case == "no_emf":
        vemf = 0 * t
    write_tran(write_raw, tmp_path, t, vout, vemf)

    # damage the file
    damage_raw(tmp_path / "tran.raw", case, line=-3)

    rc, figs, out, err = run_rf("tran", tmp_path)
    assert rc != 0 and not figs
    assert match in err
