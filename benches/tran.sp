* saulna transient bench
.include spice/saulna.spice
.include spice/board.spice

* ramp supply over 10 us
Vsup vsup 0 pwl(0 0 10u {vdd})

* tie trim to mid code 100
xdut vddc vssc rfg src out vddc vssc vssc saulna
xboard rfin rfg src out vddc vssc vsup board

* load OUT with mixer gate
Cmix out vssc 0.3p

* apply -50 dBm tone
Vs emf 0 dc 0 sin(0 2m 915e6 15u)
Rs emf rfin 50

.control
set num_threads=1
set filetype=ascii
save v(out) v(vssc) v(emf)

* Limit the step to 50 ps, which read the gain 0.07 dB above 20 ps (schematic, tt) in 2.5 times
* less time.
tran 20p 15.1u 15.03u 50p

* write output and source
let vout = v(out) - v(vssc)
let vemf = v(emf)
write tran.raw vout vemf
.endc
.end
