* noise: noise figure at 915 MHz from a 50-ohm source, by .noise. OUT is loaded only by the
* mixer's 0.3 pF. The circuit is at the corner's temperature. The source resistor is made
* noiseless here and rf.noise adds its noise at exactly 290 K, 4 k 290 Rs |Av|^2 at the output:
* in ngspice an instance temp= on a resistor did not set its temperature absolutely.
* Av is taken from the source EMF (ac 1) to OUT in a separate AC run.
* Both runs sweep a band around 915 MHz for the datasheet's curves; rf.noise takes its figure
* at the 915 MHz sample. .noise: 665 to 1165 MHz in 25 MHz steps, 21 points (the noise figure
* is broad, and each point writes every device's parts). AC: the same span in 1 MHz steps, 501
* points, which hold every .noise point and both band edges; it also keeps V(rfin), from which
* the input's reflection is 2 V(rfin) - 1 (EMF 1, 50 ohms).
* The IP sits on the chip's VDD and VSS (vddc, vssc), fed through the package of the board
* (spice/board.spice) from a DC supply on the board. The output is the mixer's gate voltage,
* OUT against the chip's VSS, as in the ac bench.
.include spice/saulna.spice
.include spice/board.spice
Vdd vsup 0 {vdd}
* trim bits at mid code 100: BTRIM2 tied to the chip's VDD, the others to its VSS
xdut vddc vssc rfg src out vddc vssc vssc saulna
xboard rfin rfg src out vddc vssc vsup board
* the mixer: 0.3 pF of gate capacitance, to the chip's VSS
Cmix out vssc 0.3p
Vs emf 0 dc 0 ac 1
Rs emf rfin 50 noisy=0
.control
set num_threads=1
set filetype=ascii
noise v(out,vssc) vs lin 21 665e6 1165e6 1
setplot noise1
write noise.raw all
* (a save before .noise stops it in ngspice 45: only the AC run saves just the nodes it needs)
save v(out) v(vssc) v(rfin)
ac lin 501 665e6 1165e6
let av = v(out) - v(vssc)
let vin = v(rfin)
write av.raw av vin
.endc
.end
