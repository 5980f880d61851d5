v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_core: input device M1, cascode M2, replica stack M4 on M3 that sets VCAS (M1's drain at M3's),
Rbias from M3's gate to M1's gate, Cex from gate to SRC (never to IREF), decoupling of VCAS and VDD.
Typical bias: IREF 20 uA into VCAS; M1 about 1.0 mA (mirror about 1:50).} 40 -960 0 0 0.3 0.3 {}
T {M1: 50 fingers of 2 um at L = 0.15: gm/ID about 13 at 1 mA, Cgs about 70 fF,
least noise at its current; gates contacted at both ends in the layout (Rg in the IP top).} 520 -420 0 0 0.2 0.2 {}
T {M2: cascode, 10 fingers of 5 um: the same current density as M4, so VGS2 = VGS4
and M1's drain sits at M3's drain.} 520 -680 0 0 0.2 0.2 {}
T {M3: mirror reference, one 2.2 um finger at L = 0.15 like M1's fingers;
width set so that M1 carries 1.0 mA from 20 uA at tt (the finger ends make the ratio differ from 50).} 40 -320 0 0 0.2 0.2 {}
T {M4: replica cascode, 1 um: M2's density at IREF, its source sets M3's drain.} 40 -560 0 0 0.2 0.2 {}
T {Rc: 22 kOhm; IREF x Rc (0.44 V) keeps M4 saturated and lifts VCAS above M3's gate,
so the stack needs VGS3 + VGS4 - VT of headroom, not two VGS.} 40 -760 0 0 0.2 0.2 {}
T {Rbias: 64 kOhm; Rbias x (Cdc + Ct) about 0.3 us, so the gate settles within the ramp;
its noise is small against the 50-ohm source (gate node impedance about 300 ohms).} 740 -300 0 0 0.2 0.2 {}
T {Cex: 13 x 13 um MIM (about 0.36 pF): sets the gate-to-source capacitance,
so the tuning and Rin depend less on M1's own Cgs.} 740 -200 0 0 0.2 0.2 {}
T {Cv: VCAS decoupling, 30 x 30 um (about 1.9 pF): the cascode gate is AC ground.} 40 -860 0 0 0.2 0.2 {}
T {Cd: VDD decoupling, 40 x 40 um (about 3.3 pF).} 1000 -860 0 0 0.2 0.2 {}
C {devices/iopin.sym} 60 -1040 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 60 -1010 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} 200 -1040 0 0 {name=p3 lab=RFG}
C {devices/iopin.sym} 200 -1010 0 0 {name=p4 lab=SRC}
C {devices/iopin.sym} 340 -1040 0 0 {name=p5 lab=OUT}
C {devices/iopin.sym} 340 -1010 0 0 {name=p6 lab=IREF}
C {sky130_fd_pr/nfet_01v8.sym} 480 -400 0 0 {name=M1
L=0.15
W=100
nf=50
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 500 -430 0 1 {name=l1 lab=D1}
C {devices/lab_pin.sym} 460 -400 0 0 {name=l2 lab=RFG}
C {devices/lab_pin.sym} 500 -370 0 1 {name=l3 lab=SRC}
C {devices/lab_pin.sym} 500 -400 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 -660 0 0 {name=M2
L=0.15
W=50
nf=10
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 500 -690 0 1 {name=l5 lab=OUT}
C {devices/lab_pin.sym} 460 -660 0 0 {name=l6 lab=IREF}
C {devices/lab_pin.sym} 500 -630 0 1 {name=l7 lab=D1}
C {devices/lab_pin.sym} 500 -660 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 160 -300 0 0 {name=M3
L=0.15
W=2.2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -330 0 1 {name=l9 lab=P}
C {devices/lab_pin.sym} 140 -300 0 0 {name=l10 lab=GY}
C {devices/lab_pin.sym} 180 -270 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 180 -300 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 160 -540 0 0 {name=M4
L=0.15
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -570 0 1 {name=l13 lab=GY}
C {devices/lab_pin.sym} 140 -540 0 0 {name=l14 lab=IREF}
C {devices/lab_pin.sym} 180 -510 0 1 {name=l15 lab=P}
C {devices/lab_pin.sym} 180 -540 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 160 -720 0 0 {name=Rc
W=0.69
L=47
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 160 -750 0 1 {name=l17 lab=IREF}
C {devices/lab_pin.sym} 160 -690 0 1 {name=l18 lab=GY}
C {devices/lab_pin.sym} 140 -720 0 0 {name=l19 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 -300 0 0 {name=Rbias
W=0.35
L=65
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 700 -330 0 1 {name=l20 lab=GY}
C {devices/lab_pin.sym} 700 -270 0 1 {name=l21 lab=RFG}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l22 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -180 0 0 {name=Cex model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -210 0 1 {name=l23 lab=RFG}
C {devices/lab_pin.sym} 700 -150 0 1 {name=l24 lab=SRC}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 -840 0 0 {name=Cv model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 160 -870 0 1 {name=l25 lab=IREF}
C {devices/lab_pin.sym} 160 -810 0 1 {name=l26 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 -840 0 0 {name=Cd model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 -870 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 960 -810 0 1 {name=l28 lab=VSS}
