* saulna compression bench
.include spice/saulna.spice
.include spice/board.spice

* convert tone power to EMF
.param ptone = {pin}
.param atone = {sqrt(8 * 50 * 1e-3 * pwr(10, ptone / 10))}
.csparam tmax={tmax}

* Start from the operating point, so the tone alone moves the bias.
Vsup vsup 0 dc {vdd}

* tie trim to mid code 100 and PD low
xdut vddc vssc rfg src out vddc vssc vssc vssc saulna
xboard rfin rfg src out vddc vssc vsup board

* load OUT with mixer gate
Cmix out vssc 0.3p

* apply one tone
Vs emf 0 dc 0 sin(0 {atone} 915e6)
Rs emf rfin 50

.control
set num_threads=1
set filetype=ascii
save v(out) v(vssc) v(emf)

* Tighten reltol and vntol, because at the defaults the gain at -12 dBm (915 MHz, extracted
* core, tt) read 18.07, 18.19 and 18.32 dB at a largest step of 20, 10 and 5 ps, and with these
* 18.019 and 18.017 dB at 20 and 10 ps. Raise trtol so that tmax alone sets an even step, because
* the tran bench's trtol of 0.005 cut the step to 6 ps under the tone and took 9 minutes a level.
option reltol=1e-6 vntol=1e-9 trtol=7000

* Read 1.5 us of tone. A 2 us run (extracted core, tt, -12 dBm at 915 MHz, 20 ps) read the gain
* within 0.002 dB of its end from 1.2 us, and one at 433.92 MHz and -18 dBm from 0.65 us.
tran 10p 1.5u 0.85u $&tmax

* write output and source
let vout = v(out) - v(vssc)
let vemf = v(emf)
write compression.raw vout vemf
.endc
.end
