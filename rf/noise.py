"""Noise figure at 915 MHz from an ngspice .noise run, and against frequency.

The bench writes, in its run folder:

    noise.raw   the noise1 plot of `.noise v(out,vssc) vs lin N F1 F2 1` (`setplot noise1`,
                `write noise.raw all`): onoise_spectrum and each device's onoise_<device>, at
                one or more frequencies, one of them 915 MHz
    av.raw      an AC run holding av = (V(out) - V(vssc)) / EMF, the mixer's gate voltage
                against the chip's VSS (complex, EMF amplitude 1), at every .noise frequency
                (it may hold more); the bench also keeps vin = V(rfin) / EMF there

The 50-ohm source resistor is noiseless in the deck (noisy=0): in ngspice a resistor's own
`temp=` did not set an absolute temperature, and the source must sit at 290 K while the circuit
sits at the corner's temperature. Its noise is added here, at exactly 290 K:

    Nsrc = 4 k 290 Rs |Av|^2                      (V^2/Hz at OUT, Rs = 50 ohms)
    F    = (Nout + Nsrc) / Nsrc,   nf_db = 10 log10 F

with Nout the output noise power density of the rest of the circuit. Each device adds
Ndev / Nsrc to F - 1; those parts are printed, largest first, and sum to F - 1. The figure and
its parts are those of the 915 MHz sample; nf_spectrum gives F at every .noise frequency, by
the same arithmetic, for the datasheet's curve.

Units: ngspice 45 writes noise1 spectra as V/sqrt(Hz) (type voltage-density) and, under
`set sqrnoise`, as V^2/Hz (type voltage^2-density). The type decides; the device parts must
then add up, in power, to onoise_spectrum within 1 %, or the measurement fails.
"""

from __future__ import annotations

import numpy as np

from . import cli, raw
from .cli import MeasureError

K_BOLTZMANN = 1.380649e-23   # J/K
T0 = 290.0                   # K, the noise figure's reference temperature
RS = 50.0                    # ohms
F0 = 915e6                   # Hz
TOL_HZ = 1.0
SUM_TOL = 0.01               # device parts against the total, relative, in power
TOP = 8                      # contributions printed

TOTAL = "onoise_spectrum"


def _sample(f, f0, path):
    i = int(np.argmin(np.abs(f - f0)))
    if abs(f[i] - f0) > TOL_HZ:
        raise MeasureError(f"{path}: no sample at {f0 / 1e6:g} MHz (nearest {f[i] / 1e6:.6f} MHz)")
    return i


def device_vectors(names) -> list[str]:
    """The per-device onoise vectors among a noise1 plot's names.

    ngspice writes a device's total and its sources beside it: onoise_r.x1.rload with
    onoise_r.x1.rload_thermal and _1overf; onoise.m.x1.m1 with onoise.m.x1.m1.id, .rg, ...
    A vector is a source (not a device) when it is another onoise vector plus '_' or '.'
    and one more word, and has no sources of its own. Should a device ever be taken for a
    source, the parts no longer add up to the total and the measurement fails.
    """
    cand = [n for n in names if n.lower().startswith(("onoise_", "onoise."))
            and n.lower() != TOTAL]
    low = [n.lower() for n in cand]
    lowset = set(low)

    def parent(c):
        # the onoise vector that c is a source of, if any: P + '_' or '.' + one word
        k = max(c.rfind("_"), c.rfind("."))
        return c[:k] if k > 0 and c[:k] in lowset else None

    has_children = {p for p in (parent(c) for c in low) if p}
    return [n for n, c in zip(cand, low) if parent(c) is None or c in has_children]


def to_power(vtype: str, parts: np.ndarray, total: float, path) -> tuple:
    """Convert noise1 values to V^2/Hz by their type; check that the parts add up.

    Returns (total power, part powers, unit word)."""
    t = vtype.lower()
    if t == "voltage-density":
        unit = "V/sqrt(Hz)"
    elif t == "voltage^2-density":
        unit = "V^2/Hz"
    else:
        raise MeasureError(f"{path}: {TOTAL} has type '{vtype}'; expected voltage-density "
                           "or voltage^2-density (output noise of a voltage)")
    if unit == "V/sqrt(Hz)":
        ptot, pparts = total ** 2, parts ** 2
    else:
        ptot, pparts = total, parts
    if np.any(pparts < 0) or ptot < 0:
        raise MeasureError(f"{path}: a noise power is negative")
    s = float(np.sum(pparts))
    if ptot > 0 and abs(s - ptot) > SUM_TOL * ptot:
        raise MeasureError(f"{path}: the device parts add up to {s:.4g} V^2/Hz against "
                           f"{ptot:.4g} in {TOTAL}: the noise units are not as typed")
    return ptot, pparts, unit


def _noise_plot(npath):
    """The one noise1 plot of noise.raw and its per-device vectors."""
    plots = [p for p in raw.read(npath) if p.has(TOTAL)]
    if len(plots) != 1:
        raise MeasureError(f"{npath}: {len(plots)} plots hold {TOTAL}, one was expected "
                           "(write the noise1 plot: setplot noise1, write noise.raw all)")
    pl = plots[0]
    devs = device_vectors(pl.names)
    if not devs:
        raise MeasureError(f"{npath}: no per-device onoise vectors (write the noise1 plot "
                           "with all its vectors)")
    return pl, devs


def _at(pl, devs, i, npath):
    """Output noise power and the device parts (V^2/Hz) at sample i, checked to add up."""
    total = float(pl.real(TOTAL)[i])
    parts = np.array([pl.real(d)[i] for d in devs], dtype=float)
    return to_power(pl.type_of(TOTAL), parts, total, npath)


def _source(av, f0, apath) -> float:
    """4 k 290 Rs |Av|^2: the 290 K source's noise at the output, V^2/Hz."""
    if abs(av) <= 1e-12:
        raise MeasureError(f"{apath}: av is zero at {f0 / 1e6:g} MHz: no signal reaches "
                           "the output")
    return 4 * K_BOLTZMANN * T0 * RS * abs(av) ** 2


def nf_spectrum(folder) -> tuple[np.ndarray, np.ndarray]:
    """Frequency (Hz) and noise figure (dB) at every .noise frequency of the run folder.

    Each .noise frequency must have its own sample in av.raw (within TOL_HZ)."""
    npath = folder / "noise.raw"
    apath = folder / "av.raw"
    pl, devs = _noise_plot(npath)
    fa, v = raw.vectors(apath, ["av"])
    fn = pl.scale
    nf = np.empty(len(fn))
    for i, f0 in enumerate(fn):
        nout, _, _ = _at(pl, devs, i, npath)
        nsrc = _source(complex(v["av"][_sample(fa, f0, apath)]), f0, apath)
        nf[i] = 10 * np.log10((nout + nsrc) / nsrc)
    return fn.copy(), nf


def measure(folder, args=None) -> cli.Result:
    npath = folder / "noise.raw"
    apath = folder / "av.raw"
    pl, devs = _noise_plot(npath)
    i = _sample(pl.scale, F0, npath)
    nout, pparts, unit = _at(pl, devs, i, npath)

    fa, v = raw.vectors(apath, ["av"])
    av = complex(v["av"][_sample(fa, F0, apath)])
    nsrc = _source(av, F0, apath)
    f = (nout + nsrc) / nsrc

    res = cli.Result()
    res.figure("nf_db", 10 * np.log10(f))
    res.note(f"F-1 {f - 1:.4f}, output noise {np.sqrt(nout) * 1e9:.3f} nV/sqrt(Hz) "
             f"without the source, |Av| {abs(av):.4f} from the EMF")
    res.note(f"noise1 vectors read as {unit}; the source resistor added at 290 K")
    order = np.argsort(-pparts)
    for j in order[:TOP]:
        name = devs[j][len("onoise_"):]
        res.note(f"contribution {name} adds {pparts[j] / nsrc:.4f} to F-1")
    if len(order) > TOP:
        rest = float(np.sum(pparts[order[TOP:]])) / nsrc
        res.note(f"contribution of the other {len(order) - TOP} devices add {rest:.4f} to F-1")
    return res


def main(argv=None) -> int:
    return cli.main("rf.noise", "Noise figure at 915 MHz from a .noise run.", measure, argv=argv)


if __name__ == "__main__":
    raise SystemExit(main())
