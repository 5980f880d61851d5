* tran: the main function. The supply ramps from 0 V to {vdd} in 10 us through a real source
* impedance, the bias settles, and from 15 us a -50 dBm 915 MHz tone (2 mV EMF amplitude,
* available power 10 nW into 50 ohms) comes through the 50-ohm source and the board.
* rf.tran fits the tone at OUT over the last 50 whole cycles and prints the gain from half
* the source EMF. A bias that never starts gives no gain here.
.include spice/saulna.spice
.include spice/board.spice
* supply: a 10 us ramp into the board (spice/board.spice), whose 0.5 ohm, board decoupling and
* bond wires feed the chip's VDD and VSS (vddc, vssc), on which the IP sits. The output is the
* mixer's gate voltage, OUT against the chip's VSS, as in the ac bench.
Vsup vsup 0 pwl(0 0 10u {vdd})
* trim bits at mid code 100: BTRIM2 tied to the chip's VDD, the others to its VSS
xdut vddc vssc rfg src out vddc vssc vssc saulna
xboard rfin rfg src out vddc vssc vsup board
* the mixer: 0.3 pF of gate capacitance, to the chip's VSS
Cmix out vssc 0.3p
Vs emf 0 dc 0 sin(0 2m 915e6 15u)
Rs emf rfin 50
.control
set num_threads=1
set filetype=ascii
save v(out) v(vssc) v(emf)
* Largest step 50 ps, 22 points a cycle of the tone: the gain read 0.07 dB above a run held to
* 20 ps (schematic, tt), at 2.5 times less time over the 15 us of ramp and settling.
tran 20p 15.1u 15.03u 50p
let vout = v(out) - v(vssc)
let vemf = v(emf)
write tran.raw vout vemf
.endc
.end
