#!/usr/bin/env python3
"""Types out cells/lna_bias.sch and cells/lna_bias.sym (xschem) for the saulna bias cell.

Every device pin gets a short wire and a lab_pin that names its net; the reason for each
device's size is a text element beside it.  Usage: python3 cells/lna_bias_gen.py cells
"""
import sys
from pathlib import Path

out = Path(sys.argv[1] if len(sys.argv) > 1 else ".")

# Sizes.  Widths and lengths in um.
WN, LN, NFN = 20, 1, 4          # MN1; MN2 is K = 4 copies
K = 4
WP, LP, NFP = 80, 2, 4          # MP1, MP2; MPO is KO copies
KO = 3                          # IREF = KO x the reference's 20 uA
WSP, LSP = 0.42, 8              # start-up pull-up, three in series
WSN, LSN = 4, 1                 # start-up release
WSU, LSU = 1, 1                 # start-up injection
WT, LT = 2, 0.15                # trim switches
WU, LU = 0.69, 29               # unit reference resistor

HEAD = """v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
"""

MOS_AREAS = ("ad=\"'int((nf+1)/2) * W/nf * 0.29'\"\n"
             "pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\n"
             "as=\"'int((nf+2)/2) * W/nf * 0.29'\"\n"
             "ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\n"
             "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\n"
             "sa=0 sb=0 sd=0")

lines = []
nlab = [0]


def g(v):
    return f"{v:g}"


def wire(x1, y1, x2, y2, lab):
    lines.append(f"N {g(x1)} {g(y1)} {g(x2)} {g(y2)} {{lab={lab}}}")


def label(x, y, lab, right):
    nlab[0] += 1
    lines.append(f"C {{devices/lab_pin.sym}} {g(x)} {g(y)} 0 {1 if right else 0} "
                 f"{{name=l{nlab[0]} sig_type=std_logic lab={lab}}}")


def text(x, y, words, size=0.2):
    lines.append(f"T {{{words}}} {g(x)} {g(y)} 0 0 {size} {size} {{}}")


def stub(px, py, dx, dy, lab, right):
    wire(px, py, px + dx, py + dy, lab)
    label(px + dx, py + dy, lab, right)


def mos(kind, name, x, y, d, gate, s, b, w, l, nf, why):
    """kind nfet/pfet; pins of the kit symbols: nfet D(20,-30) S(20,30), pfet S(20,-30) D(20,30)."""
    model = f"{kind}_01v8"
    lines.append(f"C {{sky130_fd_pr/{model}.sym}} {g(x)} {g(y)} 0 0 {{name={name}\n"
                 f"L={g(l)}\nW={g(w)}\nnf={nf}\n{MOS_AREAS}\nmult=1\nmodel={model}\nspiceprefix=X\n}}")
    top, bot = (d, s) if kind == "nfet" else (s, d)
    stub(x + 20, y - 30, 0, -20, top, True)
    stub(x + 20, y + 30, 0, 20, bot, True)
    stub(x - 20, y, -20, 0, gate, False)
    stub(x + 20, y, 20, 0, b, True)
    text(x + 90, y - 30, why)


def res(name, x, y, p, m, why):
    lines.append(f"C {{sky130_fd_pr/res_high_po.sym}} {g(x)} {g(y)} 0 0 {{name={name}\n"
                 f"W={g(WU)}\nL={g(LU)}\nmodel=res_high_po\nspiceprefix=X\nmult=1}}")
    stub(x, y - 30, 0, -20, p, True)
    stub(x, y + 30, 0, 20, m, True)
    stub(x - 20, y, -20, 0, "VSS", False)
    text(x + 90, y - 30, why)


# Ports, in the order of the subcircuit: VDD VSS IREF BTRIM2 BTRIM1 BTRIM0.
ports = [("iopin", "VDD"), ("iopin", "VSS"), ("opin", "IREF"),
         ("ipin", "BTRIM2"), ("ipin", "BTRIM1"), ("ipin", "BTRIM0")]
for i, (kind, lab) in enumerate(ports):
    y = -1400 + 40 * i
    lines.append(f"C {{devices/{kind}.sym}} -1500 {y} 0 0 {{name=p{i + 1} lab={lab}}}")

text(-1000, -1800, "lna_bias: beta-multiplier constant-gm current reference for saulna (typed out by cells/lna_bias_gen.py: edit that, not this file)", 0.4)
text(-1000, -1750, "IREF*Rs = VGS(MN1) - VGS(MN2), so gm(MN1) * Rs is about constant and the core's gm follows 1/R of res_high_po,"
     " the kind of its load resistor. MPO sources IREF, three times the reference: about 60 uA at typical, mid code.", 0.25)
text(-1000, -1715, "BTRIM[2:0] add 4, 2, 1 units of conductance to the 16 of the fixed part of Rs: code 0 about -22%,"
     " code 4 nominal, code 7 about +18% of IREF. Start-up: su is pulled up while nbias is low; MSU then pulls pbias down.", 0.25)

# Three columns of devices, one row each, with the reason for the size beside the device.
col = {"a": -1000, "b": 100, "c": 1200}
row = {"a": -1300, "b": -1300, "c": -1300}


def place(c):
    y = row[c]
    row[c] += 160
    return col[c], y


# Start-up (column a).
mos("pfet", "MSP1", *place("a"), "sup1", "VSS", "VDD", "VDD", WSP, LSP, 1,
    "weak pull-up of su, three in series (L=24 in all): 0.25 to 0.8 uA, always on")
mos("pfet", "MSP2", *place("a"), "sup2", "VSS", "sup1", "VDD", WSP, LSP, 1, "second of the pull-up stack")
mos("pfet", "MSP3", *place("a"), "su", "VSS", "sup2", "VDD", WSP, LSP, 1, "third of the pull-up stack")
mos("nfet", "MSN", *place("a"), "su", "nbias", "VSS", "VSS", WSN, LSN, 1,
    "MN1 at 1/5 (3 to 6 uA in saturation) against the 0.25 to 0.8 uA pull-up: holds su under 15 mV once the reference runs")
mos("nfet", "MSU", *place("a"), "pbias", "su", "VSS", "VSS", WSU, LSU, 1,
    "start-up device: pulls pbias down while su is high (up to 15 uA); 13 pA at most once su is low")
# Fixed part of Rs (column a).
for i in range(4):
    res(f"RF{i + 1}", *place("a"), "rs", "VSS",
        f"Rs, fixed unit {i + 1} of 4 in parallel: W={g(WU)} L={g(LU)}, about 14 kOhm, the load's resistor kind")

# Mirror and pair (column b).
mos("pfet", "MP2", *place("b"), "pbias", "pbias", "VDD", "VDD", WP, LP, NFP,
    "diode of the 1:1 PMOS mirror; L=2 for output resistance, W/L=40 for gm/ID about 12 at 20 uA (low saturation voltage)")
mos("pfet", "MP1", *place("b"), "nbias", "pbias", "VDD", "VDD", WP, LP, NFP,
    "copy of MP2: feeds the diode MN1")
mos("pfet", "MPO", *place("b"), "IREF", "pbias", "VDD", "VDD", WP * KO, LP, NFP * KO,
    "KO = 3 copies of MP2: sources IREF = 3 x 20 uA into the core's 3 mirror fingers; MP2's density, so the same saturation voltage")
mos("nfet", "MN1", *place("b"), "nbias", "nbias", "VSS", "VSS", WN, LN, NFN,
    "unit device: gm/ID about 17 at 20 uA, weak to moderate inversion; L=1 for output resistance")
mos("nfet", "MN2", *place("b"), "pbias", "nbias", "rs", "VSS", WN * K, LN, NFN * K,
    "K = 4 copies of MN1: IREF*Rs = VGS(MN1) - VGS(MN2), about 58 mV at typical")

# Trim branches of Rs (column c).
res("RT2", *place("c"), "rs", "tr2", "Rs, trim bit 2: one unit, 4 units of conductance")
mos("nfet", "MT2", *place("c"), "tr2", "BTRIM2", "VSS", "VSS", WT, LT, 1,
    "bit 2 switch at VSS, gate on the pin: Ron about 0.5 kOhm against 14 kOhm")
res("RT1A", *place("c"), "rs", "tr1a", "Rs, trim bit 1: two units in series, 2 units of conductance")
res("RT1B", *place("c"), "tr1a", "tr1", "second unit of bit 1")
mos("nfet", "MT1", *place("c"), "tr1", "BTRIM1", "VSS", "VSS", WT, LT, 1,
    "bit 1 switch at VSS: Ron about 0.5 kOhm against 28 kOhm")
res("RT0A", *place("c"), "rs", "tr0a", "Rs, trim bit 0: four units in series, 1 unit of conductance")
res("RT0B", *place("c"), "tr0a", "tr0b", "second unit of bit 0")
res("RT0C", *place("c"), "tr0b", "tr0c", "third unit of bit 0")
res("RT0D", *place("c"), "tr0c", "tr0", "fourth unit of bit 0")
mos("nfet", "MT0", *place("c"), "tr0", "BTRIM0", "VSS", "VSS", WT, LT, 1,
    "bit 0 switch at VSS: Ron about 0.5 kOhm against 57 kOhm")

(out / "lna_bias.sch").write_text(HEAD + "\n".join(lines) + "\n")

SYM = """v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -70 130 -70 {}
L 4 -130 70 130 70 {}
L 4 -130 -70 -130 70 {}
L 4 130 -70 130 70 {}
L 4 0 -90 0 -70 {}
L 4 0 70 0 90 {}
L 4 130 0 150 0 {}
L 4 -150 -40 -130 -40 {}
L 4 -150 0 -130 0 {}
L 4 -150 40 -130 40 {}
B 5 -2.5 -92.5 2.5 -87.5 {name=VDD dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=VSS dir=inout}
B 5 147.5 -2.5 152.5 2.5 {name=IREF dir=out}
B 5 -152.5 -42.5 -147.5 -37.5 {name=BTRIM2 dir=in}
B 5 -152.5 -2.5 -147.5 2.5 {name=BTRIM1 dir=in}
B 5 -152.5 37.5 -147.5 42.5 {name=BTRIM0 dir=in}
T {@symname} -60 -15 0 0 0.3 0.3 {}
T {@name} 135 -90 0 0 0.2 0.2 {}
T {VDD} 5 -65 0 0 0.2 0.2 {}
T {VSS} 5 45 0 0 0.2 0.2 {}
T {IREF} 125 -15 0 1 0.2 0.2 {}
T {BTRIM2} -125 -50 0 0 0.2 0.2 {}
T {BTRIM1} -125 -10 0 0 0.2 0.2 {}
T {BTRIM0} -125 30 0 0 0.2 0.2 {}
"""
(out / "lna_bias.sym").write_text(SYM)
