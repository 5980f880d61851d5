v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_load, tuned load} 40 -520 0 0 0.3 0.3 {}
T {Ctank, 2 x (25 x 25 um) MIM, about 2.5 pF. With the 0.3 pF mixer, pads and M2's drain
(about 3 pF in all) it resonates Lload = 10 nH on the board at 915 MHz.} 60 -380 0 0 0.2 0.2 {}
T {Rdq, about 160 ohms at tt (5.73 um wide, 1.5 um long, with its heads). Rload = Rdq || Lload's loss (1.7 kOhm) = 145 ohms,
so the gain from gate to OUT is about 1.9 and the loaded tank Q about 2, wide over process.
Rdq is res_high_po like the bias reference resistor, so gm x Rdq tracks over process and temperature.
VSS ties only its body.} 420 -380 0 0 0.2 0.2 {}
C {devices/iopin.sym} 60 -600 0 0 {name=p1 lab=OUT}
C {devices/iopin.sym} 60 -570 0 0 {name=p2 lab=VDD}
C {devices/iopin.sym} 200 -600 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 -220 0 0 {name=Ctank1 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 -250 0 1 {name=l1 lab=OUT}
C {devices/lab_pin.sym} 120 -190 0 1 {name=l2 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 -220 0 0 {name=Ctank2 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 -250 0 1 {name=l3 lab=OUT}
C {devices/lab_pin.sym} 260 -190 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 480 -220 0 0 {name=Rdq
W=5.73
L=1.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 480 -250 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 480 -190 0 1 {name=l6 lab=OUT}
C {devices/lab_pin.sym} 460 -220 0 0 {name=l7 lab=VSS}
