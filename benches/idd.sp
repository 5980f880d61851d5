* idd: supply current at {vdd}, trim at mid code, from a settled transient (not from an
* operating point, which can settle on a state the ramp never reaches). The supply ramps from
* 0 V in 10 us through a real source impedance; rf.idd averages the last 10% of 40 us.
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
save i(vsup)
tran 20n 40u
let idd = -i(vsup)
write idd.raw idd
.endc
.end
