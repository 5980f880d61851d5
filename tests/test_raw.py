"""Tests of the raw-file reader."""

import numpy as np
import pytest

from rf import raw
from rf.raw import RawError


@pytest.fixture(scope="module")
def formats(tmp_path_factory):
    from conftest import _ngspice
    d = tmp_path_factory.mktemp("formats")
    _ngspice("raw_formats.sp", d)
    return d


def test_ac_complex_and_let_names(formats):
    """ngspice writes `let Z11 = v(in)` as v(z11), and a computed let as its bare name."""
    (pl,) = raw.read(formats / "ac.raw")
    assert pl.is_complex and pl.plotname == "AC Analysis"

    # check the written names
    assert pl.names == ["frequency", "v(z11)", "v(z21)", "zsum"]
    f = pl.scale
    assert f.dtype == float and np.allclose(f, [902e6, 915e6, 928e6])
    z11 = pl.get("z11")
    assert np.array_equal(z11, pl.get("Z11")) and np.array_equal(z11, pl.get("v(z11)"))
    assert np.array_equal(pl.get("zsum"), pl.get("v(zsum)"))

    # compare with the hand values
    w = 2 * np.pi * f
    zp = 100 / (1 + 1j * w * 100e-12)
    assert np.allclose(pl.get("z21"), zp, rtol=1e-9)
    assert np.allclose(z11, 50 + zp, rtol=1e-9)
    assert np.allclose(pl.get("zsum"), 50 + 2 * zp, rtol=1e-9)


def test_tran_real_and_current_names(formats):
    """`let iref = -i(vsense)` stays a current and is written i(iref)."""
    t, v = raw.vectors(formats / "tran.raw", ["iref", "vout", "BIG"], real=True)
    assert t[0] == 0 and np.all(np.diff(t) > 0)
    assert np.allclose(v["iref"], -1e-3)
    assert np.allclose(v["vout"], 0.1)
    assert np.allclose(v["BIG"], 0.2)


def test_complex_vector_makes_a_transient_plot_complex(formats):
    (pl,) = raw.read(formats / "trancx.raw")
    assert pl.is_complex
    assert np.allclose(pl.real("vout"), 0.1)
    with pytest.raises(RawError, match="complex"):
        pl.real("cx")


def test_two_plots_in_one_file(formats):
    """A vector qualified by its plot keeps the prefix in its written name."""
    plots = raw.read(formats / "twoplots.raw")
    assert [p.plotname for p in plots] == ["AC Analysis", "Transient Analysis"]
    assert plots[0].names[1] == "v(ac1.z21)" and not plots[0].has("z21")
    with pytest.raises(RawError, match="another sweep"):
        raw.vectors(formats / "twoplots.raw", ["ac1.z21", "vout"])


def test_noise1_types(formats):
    (pl,) = raw.read(formats / "noise.raw")
    assert pl.type_of("onoise_spectrum") == "voltage-density"
    assert pl.type_of("inoise_spectrum") == "current-density"


def test_missing_vector_and_file(formats, tmp_path):
    with pytest.raises(RawError, match="no vector 'z99'"):
        raw.vectors(formats / "ac.raw", ["z99"])
    with pytest.raises(RawError, match="missing"):
        raw.read(tmp_path / "nothing.raw")


def _text(formats, name):
    return (formats / name).read_text()


@pytest.mark.parametrize("cut", [0.2, 0.5, 0.9, 0.999])
def test_truncated_fails(formats, tmp_path, cut):
    text = _text(formats, "tran.raw").rstrip("\n")
    bad = tmp_path / "cut.raw"
    bad.write_text(text[:int(len(text) * cut)])
    with pytest.raises(RawError, match="truncated|garbled|does not parse"):
        raw.read(bad)


def test_one_point_short_fails(formats, tmp_path):
    text = _text(formats, "ac.raw")

    # drop the last point whole
    i = text.rstrip("\n").rfind("\n 2\t")
    bad = tmp_path / "short.raw"
    bad.write_text(text[:i + 1])
    with pytest.raises(RawError, match="promises 3 points, holds 2"):
        raw.read(bad)


@pytest.mark.parametrize("old,new,match", [
    ("No. Points: 3", "No. Points: three", "garbled header"),
    ("Flags: complex", "Flags: weird", "neither real nor complex"),
    ("Plotname: AC Analysis\n", "", "no 'plotname'"),
    ("Values:", "Binary:", "binary"),
    ("\t1\tv(z11)\tvoltage", "\t7\tv(z11)\tvoltage", "garbled variable line"),
    ("\n 1\t", "\n 5\t", "point index"),
])
def test_garbled_header_fails(formats, tmp_path, old, new, match):
    text = _text(formats, "ac.raw")
    assert old in text
    bad = tmp_path / "bad.raw"
    bad.write_text(text.replace(old, new, 1))
    with pytest.raises(RawError, match=match):
        raw.read(bad)


@pytest.mark.parametrize("value,match", [("nan", "not finite"), ("-inf", "not finite"),
                                         ("1.2.3", "does not parse"),
                                         ("1.0e-03", "does not parse")])
def test_bad_value_fails(formats, tmp_path, value, match):
    """A bad second vector at point 1 of the AC file, "1.0e-03" lacking its imaginary part."""
    lines = _text(formats, "ac.raw").splitlines()
    k = next(i for i, ln in enumerate(lines) if ln.startswith(" 1\t")) + 1
    lines[k] = "\t" + (value if value == "1.0e-03" else f"{value},0.0")
    bad = tmp_path / "bad.raw"
    bad.write_text("\n".join(lines) + "\n")
    with pytest.raises(RawError, match=match):
        raw.read(bad)
