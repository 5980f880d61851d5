* ac: the two-port from the board input RFIN to OUT (the mixer gate), as an open-circuit
* Z-matrix: each port is driven in turn by an AC current, with no DC path and no other load,
* so OUT carries only the mixer's 0.3 pF (the 50-ohm port of a network analyser would read
* the gain about 11 dB low). A log sweep 10 MHz to 6 GHz for Rollett K, and a linear sweep
* 902 to 928 MHz in 1 MHz steps that holds both band edges and 915 MHz.
* rf.ac computes gain from half the source EMF, S11, K and f_in from what this deck writes.
.include spice/saulna.spice
.include spice/board.spice
Vdd vdd 0 {vdd}
* trim bits at mid code 100
Vb2 b2 0 {vdd}
Vb1 b1 0 0
Vb0 b0 0 0
xdut vdd 0 rfg src out b2 b1 b0 saulna
xboard rfin rfg src out vdd 0 board
* the mixer: 0.3 pF of gate capacitance
Cmix out 0 0.3p
* port drives: AC currents, no DC (RFIN is held at DC by 1 TOhm only, to give the node a
* DC path; it loads the port by nothing measurable)
I1 0 rfin dc 0 ac 0
I2 0 out dc 0 ac 0
Rdc rfin 0 1T
.control
set num_threads=1
set filetype=ascii
save v(rfin) v(out)
op
alter i1 acmag=1
alter i2 acmag=0
ac lin 27 902e6 928e6
alter i1 acmag=0
alter i2 acmag=1
ac lin 27 902e6 928e6
let z11 = ac1.v(rfin)
let z21 = ac1.v(out)
let z12 = ac2.v(rfin)
let z22 = ac2.v(out)
write zband.raw z11 z21 z12 z22
alter i1 acmag=1
alter i2 acmag=0
ac dec 50 10e6 6e9
alter i1 acmag=0
alter i2 acmag=1
ac dec 50 10e6 6e9
let z11 = ac3.v(rfin)
let z21 = ac3.v(out)
let z12 = ac4.v(rfin)
let z22 = ac4.v(out)
write zlog.raw z11 z21 z12 z22
.endc
.end
