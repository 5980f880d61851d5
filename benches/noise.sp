* noise: noise figure at 915 MHz from a 50-ohm source, by .noise. OUT is loaded only by the
* mixer's 0.3 pF. The circuit is at the corner's temperature. The source resistor is made
* noiseless here and rf.noise adds its noise at exactly 290 K, 4 k 290 Rs |Av|^2 at the output:
* in ngspice an instance temp= on a resistor did not set its temperature absolutely.
* Av is taken from the source EMF (ac 1) to OUT in a separate AC run at the same frequency.
.include spice/saulna.spice
.include spice/board.spice
Vdd vdd 0 {vdd}
* trim bits at mid code 100
Vb2 b2 0 {vdd}
Vb1 b1 0 0
Vb0 b0 0 0
xdut vdd 0 rfg src out b2 b1 b0 saulna
xboard rfin rfg src out vdd 0 board
Cmix out 0 0.3p
Vs emf 0 dc 0 ac 1
Rs emf rfin 50 noisy=0
.control
set num_threads=1
set filetype=ascii
noise v(out) vs lin 1 915e6 915e6 1
setplot noise1
write noise.raw all
* (a save before .noise stops it in ngspice 45: only the AC run saves just OUT)
save v(out)
ac lin 1 915e6 915e6
let av = v(out)
write av.raw av
.endc
.end
