v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -1500 -1400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -1500 -1360 0 0 {name=p2 lab=VSS}
C {devices/opin.sym} -1500 -1320 0 0 {name=p3 lab=IREF}
C {devices/ipin.sym} -1500 -1280 0 0 {name=p4 lab=BTRIM2}
C {devices/ipin.sym} -1500 -1240 0 0 {name=p5 lab=BTRIM1}
C {devices/ipin.sym} -1500 -1200 0 0 {name=p6 lab=BTRIM0}
T {lna_bias: beta-multiplier constant-gm current reference for saulna (typed out by cells/lna_bias_gen.py: edit that, not this file)} -1000 -1800 0 0 0.4 0.4 {}
T {IREF*Rs = VGS(MN1) - VGS(MN2), so gm(MN1) * Rs is about constant and the core's gm follows 1/R of res_high_po, the kind of its load resistor. MPO sources IREF, three times the reference: about 60 uA at typical, mid code.} -1000 -1750 0 0 0.25 0.25 {}
T {BTRIM[2:0] add 4, 2, 1 units of conductance to the 16 of the fixed part of Rs: code 0 about -22%, code 4 nominal, code 7 about +18% of IREF. Start-up: su is pulled up while nbias is low; MSU then pulls pbias down.} -1000 -1715 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -1000 -1300 0 0 {name=MSP1
L=8
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
N -980 -1330 -980 -1350 {lab=VDD}
C {devices/lab_pin.sym} -980 -1350 0 1 {name=l1 sig_type=std_logic lab=VDD}
N -980 -1270 -980 -1250 {lab=sup1}
C {devices/lab_pin.sym} -980 -1250 0 1 {name=l2 sig_type=std_logic lab=sup1}
N -1020 -1300 -1040 -1300 {lab=VSS}
C {devices/lab_pin.sym} -1040 -1300 0 0 {name=l3 sig_type=std_logic lab=VSS}
N -980 -1300 -960 -1300 {lab=VDD}
C {devices/lab_pin.sym} -960 -1300 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {weak pull-up of su, three in series (L=24 in all): 0.25 to 0.8 uA, always on} -910 -1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1000 -1140 0 0 {name=MSP2
L=8
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
N -980 -1170 -980 -1190 {lab=sup1}
C {devices/lab_pin.sym} -980 -1190 0 1 {name=l5 sig_type=std_logic lab=sup1}
N -980 -1110 -980 -1090 {lab=sup2}
C {devices/lab_pin.sym} -980 -1090 0 1 {name=l6 sig_type=std_logic lab=sup2}
N -1020 -1140 -1040 -1140 {lab=VSS}
C {devices/lab_pin.sym} -1040 -1140 0 0 {name=l7 sig_type=std_logic lab=VSS}
N -980 -1140 -960 -1140 {lab=VDD}
C {devices/lab_pin.sym} -960 -1140 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {second of the pull-up stack} -910 -1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1000 -980 0 0 {name=MSP3
L=8
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
N -980 -1010 -980 -1030 {lab=sup2}
C {devices/lab_pin.sym} -980 -1030 0 1 {name=l9 sig_type=std_logic lab=sup2}
N -980 -950 -980 -930 {lab=su}
C {devices/lab_pin.sym} -980 -930 0 1 {name=l10 sig_type=std_logic lab=su}
N -1020 -980 -1040 -980 {lab=VSS}
C {devices/lab_pin.sym} -1040 -980 0 0 {name=l11 sig_type=std_logic lab=VSS}
N -980 -980 -960 -980 {lab=VDD}
C {devices/lab_pin.sym} -960 -980 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {third of the pull-up stack} -910 -1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1000 -820 0 0 {name=MSN
L=1
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
N -980 -850 -980 -870 {lab=su}
C {devices/lab_pin.sym} -980 -870 0 1 {name=l13 sig_type=std_logic lab=su}
N -980 -790 -980 -770 {lab=VSS}
C {devices/lab_pin.sym} -980 -770 0 1 {name=l14 sig_type=std_logic lab=VSS}
N -1020 -820 -1040 -820 {lab=nbias}
C {devices/lab_pin.sym} -1040 -820 0 0 {name=l15 sig_type=std_logic lab=nbias}
N -980 -820 -960 -820 {lab=VSS}
C {devices/lab_pin.sym} -960 -820 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {MN1 at 1/5 (3 to 6 uA in saturation) against the 0.25 to 0.8 uA pull-up: holds su under 15 mV once the reference runs} -910 -850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1000 -660 0 0 {name=MSU
L=1
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
N -980 -690 -980 -710 {lab=pbias}
C {devices/lab_pin.sym} -980 -710 0 1 {name=l17 sig_type=std_logic lab=pbias}
N -980 -630 -980 -610 {lab=VSS}
C {devices/lab_pin.sym} -980 -610 0 1 {name=l18 sig_type=std_logic lab=VSS}
N -1020 -660 -1040 -660 {lab=su}
C {devices/lab_pin.sym} -1040 -660 0 0 {name=l19 sig_type=std_logic lab=su}
N -980 -660 -960 -660 {lab=VSS}
C {devices/lab_pin.sym} -960 -660 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {start-up device: pulls pbias down while su is high (up to 15 uA); 13 pA at most once su is low} -910 -690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -1000 -500 0 0 {name=RF1
W=0.69
L=29
model=res_high_po
spiceprefix=X
mult=1}
N -1000 -530 -1000 -550 {lab=rs}
C {devices/lab_pin.sym} -1000 -550 0 1 {name=l21 sig_type=std_logic lab=rs}
N -1000 -470 -1000 -450 {lab=VSS}
C {devices/lab_pin.sym} -1000 -450 0 1 {name=l22 sig_type=std_logic lab=VSS}
N -1020 -500 -1040 -500 {lab=VSS}
C {devices/lab_pin.sym} -1040 -500 0 0 {name=l23 sig_type=std_logic lab=VSS}
T {Rs, fixed unit 1 of 4 in parallel: W=0.69 L=29, about 14 kOhm, the load's resistor kind} -910 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -1000 -340 0 0 {name=RF2
W=0.69
L=29
model=res_high_po
spiceprefix=X
mult=1}
N -1000 -370 -1000 -390 {lab=rs}
C {devices/lab_pin.sym} -1000 -390 0 1 {name=l24 sig_type=std_logic lab=rs}
N -1000 -310 -1000 -290 {lab=VSS}
C {devices/lab_pin.sym} -1000 -290 0 1 {name=l25 sig_type=std_logic lab=VSS}
N -1020 -340 -1040 -340 {lab=VSS}
C {devices/lab_pin.sym} -1040 -340 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {Rs, fixed unit 2 of 4 in parallel: W=0.69 L=29, about 14 kOhm, the load's resistor kind} -910 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -1000 -180 0 0 {name=RF3
W=0.69
L=29
model=res_high_po
spiceprefix=X
mult=1}
N -1000 -210 -1000 -230 {lab=rs}
C {devices/lab_pin.sym} -1000 -230 0 1 {name=l27 sig_type=std_logic lab=rs}
N -1000 -150 -1000 -130 {lab=VSS}
C {devices/lab_pin.sym} -1000 -130 0 1 {name=l28 sig_type=std_logic lab=VSS}
N -1020 -180 -1040 -180 {lab=VSS}
C {devices/lab_pin.sym} -1040 -180 0 0 {name=l29 sig_type=std_logic lab=VSS}
T {Rs, fixed unit 3 of 4 in parallel: W=0.69 L=29, about 14 kOhm, the load's resistor kind} -910 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -1000 -20 0 0 {name=RF4
W=0.69
L=29
model=res_high_po
spiceprefix=X
mult=1}
N -1000 -50 -1000 -70 {lab=rs}
C {devices/lab_pin.sym} -1000 -70 0 1 {name=l30 sig_type=std_logic lab=rs}
N -1000 10 -1000 30 {lab=VSS}
C {devices/lab_pin.sym} -1000 30 0 1 {name=l31 sig_type=std_logic lab=VSS}
N -1020 -20 -1040 -20 {lab=VSS}
C {devices/lab_pin.sym} -1040 -20 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {Rs, fixed unit 4 of 4 in parallel: W=0.69 L=29, about 14 kOhm, the load's resistor kind} -910 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -1300 0 0 {name=MP2
L=2
W=80
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
N 120 -1330 120 -1350 {lab=VDD}
C {devices/lab_pin.sym} 120 -1350 0 1 {name=l33 sig_type=std_logic lab=VDD}
N 120 -1270 120 -1250 {lab=pbias}
C {devices/lab_pin.sym} 120 -1250 0 1 {name=l34 sig_type=std_logic lab=pbias}
N 80 -1300 60 -1300 {lab=pbias}
C {devices/lab_pin.sym} 60 -1300 0 0 {name=l35 sig_type=std_logic lab=pbias}
N 120 -1300 140 -1300 {lab=VDD}
C {devices/lab_pin.sym} 140 -1300 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {diode of the 1:1 PMOS mirror; L=2 for output resistance, W/L=40 for gm/ID about 12 at 20 uA (low saturation voltage)} 190 -1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -1140 0 0 {name=MP1
L=2
W=80
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
N 120 -1170 120 -1190 {lab=VDD}
C {devices/lab_pin.sym} 120 -1190 0 1 {name=l37 sig_type=std_logic lab=VDD}
N 120 -1110 120 -1090 {lab=nbias}
C {devices/lab_pin.sym} 120 -1090 0 1 {name=l38 sig_type=std_logic lab=nbias}
N 80 -1140 60 -1140 {lab=pbias}
C {devices/lab_pin.sym} 60 -1140 0 0 {name=l39 sig_type=std_logic lab=pbias}
N 120 -1140 140 -1140 {lab=VDD}
C {devices/lab_pin.sym} 140 -1140 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {copy of MP2: feeds the diode MN1} 190 -1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -980 0 0 {name=MPO
L=2
W=240
nf=12
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
N 120 -1010 120 -1030 {lab=VDD}
C {devices/lab_pin.sym} 120 -1030 0 1 {name=l41 sig_type=std_logic lab=VDD}
N 120 -950 120 -930 {lab=IREF}
C {devices/lab_pin.sym} 120 -930 0 1 {name=l42 sig_type=std_logic lab=IREF}
N 80 -980 60 -980 {lab=pbias}
C {devices/lab_pin.sym} 60 -980 0 0 {name=l43 sig_type=std_logic lab=pbias}
N 120 -980 140 -980 {lab=VDD}
C {devices/lab_pin.sym} 140 -980 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {KO = 3 copies of MP2: sources IREF = 3 x 20 uA into the core's 3 mirror fingers; MP2's density, so the same saturation voltage} 190 -1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -820 0 0 {name=MN1
L=1
W=20
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
N 120 -850 120 -870 {lab=nbias}
C {devices/lab_pin.sym} 120 -870 0 1 {name=l45 sig_type=std_logic lab=nbias}
N 120 -790 120 -770 {lab=VSS}
C {devices/lab_pin.sym} 120 -770 0 1 {name=l46 sig_type=std_logic lab=VSS}
N 80 -820 60 -820 {lab=nbias}
C {devices/lab_pin.sym} 60 -820 0 0 {name=l47 sig_type=std_logic lab=nbias}
N 120 -820 140 -820 {lab=VSS}
C {devices/lab_pin.sym} 140 -820 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {unit device: gm/ID about 17 at 20 uA, weak to moderate inversion; L=1 for output resistance} 190 -850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -660 0 0 {name=MN2
L=1
W=80
nf=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
N 120 -690 120 -710 {lab=pbias}
C {devices/lab_pin.sym} 120 -710 0 1 {name=l49 sig_type=std_logic lab=pbias}
N 120 -630 120 -610 {lab=rs}
C {devices/lab_pin.sym} 120 -610 0 1 {name=l50 sig_type=std_logic lab=rs}
N 80 -660 60 -660 {lab=nbias}
C {devices/lab_pin.sym} 60 -660 0 0 {name=l51 sig_type=std_logic lab=nbias}
N 120 -660 140 -660 {lab=VSS}
C {devices/lab_pin.sym} 140 -660 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {K = 4 copies of MN1: IREF*Rs = VGS(MN1) - VGS(MN2), about 58 mV at typical} 190 -690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 -1300 0 0 {name=RT2
W=0.69
L=29
model=res_high_po
spiceprefix=X
mult=1}
N 1200 -1330 1200 -1350 {lab=rs}
C {devices/lab_pin.sym} 1200 -1350 0 1 {name=l53 sig_type=std_logic lab=rs}
N 1200 -1270 1200 -1250 {lab=tr2}
C {devices/lab_pin.sym} 1200 -1250 0 1 {name=l54 sig_type=std_logic lab=tr2}
N 1180 -1300 1160 -1300 {lab=VSS}
C {devices/lab_pin.sym} 1160 -1300 0 0 {name=l55 sig_type=std_logic lab=VSS}
T {Rs, trim bit 2: one unit, 4 units of conductance} 1290 -1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -1140 0 0 {name=MT2
L=0.15
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1220 -1170 1220 -1190 {lab=tr2}
C {devices/lab_pin.sym} 1220 -1190 0 1 {name=l56 sig_type=std_logic lab=tr2}
N 1220 -1110 1220 -1090 {lab=VSS}
C {devices/lab_pin.sym} 1220 -1090 0 1 {name=l57 sig_type=std_logic lab=VSS}
N 1180 -1140 1160 -1140 {lab=BTRIM2}
C {devices/lab_pin.sym} 1160 -1140 0 0 {name=l58 sig_type=std_logic lab=BTRIM2}
N 1220 -1140 1240 -1140 {lab=VSS}
C {devices/lab_pin.sym} 1240 -1140 0 1 {name=l59 sig_type=std_logic lab=VSS}
T {bit 2 switch at VSS, gate on the pin: Ron about 0.5 kOhm against 14 kOhm} 1290 -1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 -980 0 0 {name=RT1A
W=0.69
L=29
model=res_high_po
spiceprefix=X
mult=1}
N 1200 -1010 1200 -1030 {lab=rs}
C {devices/lab_pin.sym} 1200 -1030 0 1 {name=l60 sig_type=std_logic lab=rs}
N 1200 -950 1200 -930 {lab=tr1a}
C {devices/lab_pin.sym} 1200 -930 0 1 {name=l61 sig_type=std_logic lab=tr1a}
N 1180 -980 1160 -980 {lab=VSS}
C {devices/lab_pin.sym} 1160 -980 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {Rs, trim bit 1: two units in series, 2 units of conductance} 1290 -1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 -820 0 0 {name=RT1B
W=0.69
L=29
model=res_high_po
spiceprefix=X
mult=1}
N 1200 -850 1200 -870 {lab=tr1a}
C {devices/lab_pin.sym} 1200 -870 0 1 {name=l63 sig_type=std_logic lab=tr1a}
N 1200 -790 1200 -770 {lab=tr1}
C {devices/lab_pin.sym} 1200 -770 0 1 {name=l64 sig_type=std_logic lab=tr1}
N 1180 -820 1160 -820 {lab=VSS}
C {devices/lab_pin.sym} 1160 -820 0 0 {name=l65 sig_type=std_logic lab=VSS}
T {second unit of bit 1} 1290 -850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -660 0 0 {name=MT1
L=0.15
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1220 -690 1220 -710 {lab=tr1}
C {devices/lab_pin.sym} 1220 -710 0 1 {name=l66 sig_type=std_logic lab=tr1}
N 1220 -630 1220 -610 {lab=VSS}
C {devices/lab_pin.sym} 1220 -610 0 1 {name=l67 sig_type=std_logic lab=VSS}
N 1180 -660 1160 -660 {lab=BTRIM1}
C {devices/lab_pin.sym} 1160 -660 0 0 {name=l68 sig_type=std_logic lab=BTRIM1}
N 1220 -660 1240 -660 {lab=VSS}
C {devices/lab_pin.sym} 1240 -660 0 1 {name=l69 sig_type=std_logic lab=VSS}
T {bit 1 switch at VSS: Ron about 0.5 kOhm against 28 kOhm} 1290 -690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 -500 0 0 {name=RT0A
W=0.69
L=29
model=res_high_po
spiceprefix=X
mult=1}
N 1200 -530 1200 -550 {lab=rs}
C {devices/lab_pin.sym} 1200 -550 0 1 {name=l70 sig_type=std_logic lab=rs}
N 1200 -470 1200 -450 {lab=tr0a}
C {devices/lab_pin.sym} 1200 -450 0 1 {name=l71 sig_type=std_logic lab=tr0a}
N 1180 -500 1160 -500 {lab=VSS}
C {devices/lab_pin.sym} 1160 -500 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {Rs, trim bit 0: four units in series, 1 unit of conductance} 1290 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 -340 0 0 {name=RT0B
W=0.69
L=29
model=res_high_po
spiceprefix=X
mult=1}
N 1200 -370 1200 -390 {lab=tr0a}
C {devices/lab_pin.sym} 1200 -390 0 1 {name=l73 sig_type=std_logic lab=tr0a}
N 1200 -310 1200 -290 {lab=tr0b}
C {devices/lab_pin.sym} 1200 -290 0 1 {name=l74 sig_type=std_logic lab=tr0b}
N 1180 -340 1160 -340 {lab=VSS}
C {devices/lab_pin.sym} 1160 -340 0 0 {name=l75 sig_type=std_logic lab=VSS}
T {second unit of bit 0} 1290 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 -180 0 0 {name=RT0C
W=0.69
L=29
model=res_high_po
spiceprefix=X
mult=1}
N 1200 -210 1200 -230 {lab=tr0b}
C {devices/lab_pin.sym} 1200 -230 0 1 {name=l76 sig_type=std_logic lab=tr0b}
N 1200 -150 1200 -130 {lab=tr0c}
C {devices/lab_pin.sym} 1200 -130 0 1 {name=l77 sig_type=std_logic lab=tr0c}
N 1180 -180 1160 -180 {lab=VSS}
C {devices/lab_pin.sym} 1160 -180 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {third unit of bit 0} 1290 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 -20 0 0 {name=RT0D
W=0.69
L=29
model=res_high_po
spiceprefix=X
mult=1}
N 1200 -50 1200 -70 {lab=tr0c}
C {devices/lab_pin.sym} 1200 -70 0 1 {name=l79 sig_type=std_logic lab=tr0c}
N 1200 10 1200 30 {lab=tr0}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l80 sig_type=std_logic lab=tr0}
N 1180 -20 1160 -20 {lab=VSS}
C {devices/lab_pin.sym} 1160 -20 0 0 {name=l81 sig_type=std_logic lab=VSS}
T {fourth unit of bit 0} 1290 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 140 0 0 {name=MT0
L=0.15
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1220 110 1220 90 {lab=tr0}
C {devices/lab_pin.sym} 1220 90 0 1 {name=l82 sig_type=std_logic lab=tr0}
N 1220 170 1220 190 {lab=VSS}
C {devices/lab_pin.sym} 1220 190 0 1 {name=l83 sig_type=std_logic lab=VSS}
N 1180 140 1160 140 {lab=BTRIM0}
C {devices/lab_pin.sym} 1160 140 0 0 {name=l84 sig_type=std_logic lab=BTRIM0}
N 1220 140 1240 140 {lab=VSS}
C {devices/lab_pin.sym} 1240 140 0 1 {name=l85 sig_type=std_logic lab=VSS}
T {bit 0 switch at VSS: Ron about 0.5 kOhm against 57 kOhm} 1290 110 0 0 0.2 0.2 {}
