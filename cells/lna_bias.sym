v {xschem version=3.4.5 file_version=1.2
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
