* tran: the main function. The supply ramps from 0 V to {vdd} in 10 us through a real source
* impedance, the bias settles, and from 15 us a -50 dBm 915 MHz tone (2 mV EMF amplitude,
* available power 10 nW into 50 ohms) comes through the 50-ohm source and the board.
* rf.tran fits the tone at OUT over the last 50 whole cycles and prints the gain from half
* the source EMF. A bias that never starts gives no gain here.
.include spice/saulna.spice
.include spice/board.spice
* supply: 10 us ramp, 0.5 ohm and 2 nH of source impedance, 100 nF of board decoupling
Vsup vsup 0 pwl(0 0 10u {vdd})
Rsup vsup vsl 0.5
Lsup vsl vdd 2n
Cbrd vdd 0 100n
* trim bits at mid code 100, BTRIM2 tied to the supply
xdut vdd 0 rfg src out vdd 0 0 saulna
xboard rfin rfg src out vdd 0 board
Cmix out 0 0.3p
Vs emf 0 dc 0 sin(0 2m 915e6 15u)
Rs emf rfin 50
.control
set num_threads=1
set filetype=ascii
save v(out) v(emf)
tran 20p 15.1u 15.03u
let vout = v(out)
let vemf = v(emf)
write tran.raw vout vemf
.endc
.end
