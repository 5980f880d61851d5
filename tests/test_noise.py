"""Tests of the noise figure."""

import numpy as np
import pytest

from rf import noise, raw

# match the pad's loss
LOSS_DB = 6.0
NOISY_LOAD = ("rload out 0 50 noisy=0", "rload out 0 50")
SQRNOISE = ("set filetype=ascii", "set filetype=ascii\nset sqrnoise")


def test_pad_nf_equals_loss(ngspice, run_rf, tmp_path):
    """A matched attenuator at 290 K has F = L, and its parts add up to L - 1."""
    ngspice("pad_noise.sp", tmp_path)
    rc, figs, out, err = run_rf("noise", tmp_path)
    assert rc == 0, err
    assert figs["nf_db"] == pytest.approx(LOSS_DB, abs=0.05)

    # read the printed parts
    shares = {ln.split()[2]: float(ln.split()[4]) for ln in out.splitlines()
              if ln.startswith("# contribution")}
    assert set(shares) == {"rser", "rsh1", "rsh2"}
    assert sum(shares.values()) == pytest.approx(10 ** (LOSS_DB / 10) - 1, abs=2e-3)
    assert shares["rsh1"] < shares["rsh2"] and shares["rsh1"] < shares["rser"]


def test_pad_with_noisy_load(ngspice, tmp_path):
    """A noisy 50-ohm load doubles the output noise, for F = 2L (9.01 dB)."""
    ngspice("pad_noise.sp", tmp_path, edits=[NOISY_LOAD])
    res = noise.measure(tmp_path)
    assert res.figures["nf_db"] == pytest.approx(10 * np.log10(2 * 10 ** (LOSS_DB / 10)),
                                                 abs=0.05)


def test_noise1_units(ngspice, tmp_path):
    """V/sqrt(Hz) by default and V^2/Hz under `set sqrnoise` give the same figure."""
    ngspice("pad_noise.sp", tmp_path / "a")
    ngspice("pad_noise.sp", tmp_path / "b", edits=[SQRNOISE])
    (pa,) = raw.read(tmp_path / "a" / "noise.raw")
    (pb,) = raw.read(tmp_path / "b" / "noise.raw")

    # check the default units
    devs = ["onoise_rser", "onoise_rsh1", "onoise_rsh2"]
    assert noise.device_vectors(pa.names) == devs
    tot = pa.real("onoise_spectrum")[0]
    amp = np.array([pa.real(d)[0] for d in devs])
    assert pa.type_of("onoise_spectrum") == "voltage-density"
    assert np.sum(amp ** 2) == pytest.approx(tot ** 2, rel=1e-9)
    assert abs(np.sum(amp) - tot) > 0.3 * tot

    # check the squared units
    assert pb.type_of("onoise_spectrum") == "voltage^2-density"
    assert pb.real("onoise_spectrum")[0] == pytest.approx(tot ** 2, rel=1e-9)

    # compare the figures
    fa = noise.measure(tmp_path / "a").figures["nf_db"]
    fb = noise.measure(tmp_path / "b").figures["nf_db"]
    assert fa == pytest.approx(fb, abs=1e-6)


def test_device_names_from_a_mosfet_stage(ngspice, tmp_path):
    """BSIM4 and resistor names in a subcircuit, where rl_b is a device and no source of rl."""
    ngspice("cs_noise.sp", tmp_path)
    (pl,) = raw.read(tmp_path / "noise.raw")
    assert noise.device_vectors(pl.names) == ["onoise.m.x1.m1", "onoise_r.x1.rl",
                                              "onoise_r.x1.rl_b"]

    # check the parts add up
    res = noise.measure(tmp_path)
    assert any(n.startswith("contribution m.x1.m1 ") for n in res.notes)


def test_device_names_by_rule():
    names = ["frequency", "inoise_spectrum", "onoise_r.x.r", "onoise_r.x.r_thermal",
             "onoise_r.x.r_1overf", "onoise_r.x.r_bias", "onoise_r.x.r_bias_thermal",
             "onoise_r.x.r_bias_1overf", "onoise.m.xa.m1", "onoise.m.xa.m1.id",
             "onoise.m.xa.m1.rg", "onoise_spectrum"]
    assert noise.device_vectors(names) == ["onoise_r.x.r", "onoise_r.x.r_bias",
                                           "onoise.m.xa.m1"]


def _pad(ngspice, d):
    ngspice("pad_noise.sp", d)
    return d


def _edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


@pytest.mark.parametrize("case,match", [
    ("nan", "not finite"),
    ("av_zero", "av is zero"),
    ("no_av", "missing"),
    ("no_total", "0 plots hold onoise_spectrum"),
    ("wrong_units", "not as typed"),
    ("truncated", "truncated"),
])
def test_noise_fails(ngspice, run_rf, tmp_path, case, match):
    d = _pad(ngspice, tmp_path)
    n, a = d / "noise.raw", d / "av.raw"

    # damage one file
    if case == "nan":
        lines = n.read_text().splitlines()
        lines[-2] = "\tnan"
        n.write_text("\n".join(lines) + "\n")
    elif case == "av_zero":
        lines = a.read_text().splitlines()
        lines[-2] = "\t0.000000000000000e+00,0.000000000000000e+00"
        a.write_text("\n".join(lines) + "\n")
    elif case == "no_av":
        a.unlink()
    elif case == "no_total":
        _edit(n, "onoise_spectrum", "onoise_spectrux")
    elif case == "wrong_units":
        _edit(n, "onoise_spectrum\tvoltage-density", "onoise_spectrum\tvoltage^2-density")
    elif case == "truncated":
        text = n.read_text()
        n.write_text(text[:len(text) - 30])

    rc, figs, out, err = run_rf("noise", d)
    assert rc != 0 and not figs
    assert match in err


# sweep the datasheet's curve
SWEEP_NOISE = ("noise v(out) vsrc lin 1 915e6 915e6 1", "noise v(out) vsrc lin 5 865e6 965e6 1")
SWEEP_AC = ("ac lin 1 915e6 915e6", "ac lin 21 865e6 965e6")


def test_swept_pad_is_flat_and_the_figure_stays_at_915(ngspice, run_rf, tmp_path):
    """The flat pad reads its loss at every point, and the figure stays the 915 MHz one."""
    ngspice("pad_noise.sp", tmp_path, edits=[SWEEP_NOISE, SWEEP_AC])
    f, nf = noise.nf_spectrum(tmp_path)
    assert np.allclose(f, [865e6, 890e6, 915e6, 940e6, 965e6])
    assert np.allclose(nf, LOSS_DB, atol=0.05)

    # measure at 915 MHz
    rc, figs, out, err = run_rf("noise", tmp_path)
    assert rc == 0, err
    assert figs["nf_db"] == pytest.approx(LOSS_DB, abs=0.05)


def test_swept_nf_follows_the_gain(ngspice, tmp_path):
    """A series 2 pF into a noisy 50-ohm load gives F - 1 = |Rs + Zc|^2 / (Rs Rl)."""
    deck = ("* series C into a noisy 50-ohm load\n"
            "vsrc emf 0 dc 0 ac 1\nrs emf in 50 noisy=0\nc1 in out 2p\nrl out 0 50\n"
            ".options temp=16.85\n.control\nset num_threads=1\nset filetype=ascii\n"
            "noise v(out) vsrc lin 5 865e6 965e6 1\nsetplot noise1\nwrite noise.raw all\n"
            "ac lin 21 865e6 965e6\nlet av = v(out)\nwrite av.raw frequency av\n.endc\n.end\n")
    ngspice(deck, tmp_path)
    f, nf = noise.nf_spectrum(tmp_path)

    # compare with the hand figure
    zc = 1 / (1j * 2 * np.pi * f * 2e-12)
    want = 10 * np.log10(1 + np.abs(50 + zc) ** 2 / (50 * 50))
    assert np.allclose(nf, want, atol=0.02)
    assert nf[0] > nf[-1] + 0.3


def test_swept_ac_must_hold_every_noise_point(ngspice, tmp_path):
    ngspice("pad_noise.sp", tmp_path,
            edits=[SWEEP_NOISE, ("ac lin 1 915e6 915e6", "ac lin 11 865e6 965e6")])
    with pytest.raises(noise.MeasureError, match="no sample at 890 MHz"):
        noise.nf_spectrum(tmp_path)


def test_433_band_reads_its_centre(ngspice, run_rf, tmp_path):
    """The pad swept round 433.92 MHz reads its loss there, and has no 915 MHz sample."""
    ngspice("pad_noise.sp", tmp_path, edits=[
        ("noise v(out) vsrc lin 1 915e6 915e6 1", "noise v(out) vsrc lin 3 383.92e6 483.92e6 1"),
        ("ac lin 1 915e6 915e6", "ac lin 3 383.92e6 483.92e6")])
    rc, figs, out, err = run_rf("noise", tmp_path, "--band", "433")
    assert rc == 0, err
    assert figs["nf_db"] == pytest.approx(LOSS_DB, abs=0.05)
    rc, figs, out, err = run_rf("noise", tmp_path)
    assert rc != 0 and "no sample at 915 MHz" in err
