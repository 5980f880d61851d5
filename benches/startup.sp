* startup: the supply ramps from 0 V to {vdd} in 10 us through a real source impedance, and the
* run goes on to 40 us so that every current has settled. rf.startup prints t90_us, from the
* ramp's start to the time M1's current last reaches 90% of its settled value, and prints no
* figure when that settled current is under half the design current (1.0 mA) or when the
* start-up branch still carries over 1% of IREF at the end.
* M1's current is read in Ls (its source's only DC path); IREF and the start-up branch in the
* bias cell's output device MPO and start-up device MSU (the bias cell stays a schematic; the
* core may be its extracted netlist, whose devices signoff renumbers).
.include spice/saulna.spice
.include spice/board.spice
* The supply source feeds the board (spice/board.spice): its 0.5 ohm, the board decoupling and
* the package's bond wires; the IP sits on the chip's VDD and VSS (vddc, vssc).
Vsup vsup 0 pwl(0 0 10u {vdd})
* trim bits at mid code 100: BTRIM2 tied to the chip's VDD, the others to its VSS
xdut vddc vssc rfg src out vddc vssc vssc saulna
xboard rfin rfg src out vddc vssc vsup board
* the mixer: 0.3 pF of gate capacitance, to the chip's VSS
Cmix out vssc 0.3p
Rs rfin 0 50
.control
set num_threads=1
set filetype=ascii
save i(l.xboard.ls) @m.xdut.xring.xbias.xmpo.msky130_fd_pr__pfet_01v8[id] @m.xdut.xring.xbias.xmsu.msky130_fd_pr__nfet_01v8[id]
tran 20n 40u
let id1 = i(l.xboard.ls)
let iref = @m.xdut.xring.xbias.xmpo.msky130_fd_pr__pfet_01v8[id]
let istart = @m.xdut.xring.xbias.xmsu.msky130_fd_pr__nfet_01v8[id]
write startup.raw id1 iref istart
.endc
.end
