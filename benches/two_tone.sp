* saulna two-tone bench
.include spice/saulna.spice
.include spice/board.spice

* convert tone power to EMF
.param ptone = {pin}
.param atone = {sqrt(8 * 50 * 1e-3 * pwr(10, ptone / 10))}
.csparam tmax={tmax}

* Start from the operating point, so the record checks the supply current against the idd bench.
Vsup vsup 0 dc {vdd}

* tie trim to mid code 100 and PD low
xdut vddc vssc rfg src out vddc vssc vssc vssc saulna
xboard rfin rfg src out vddc vssc vsup board

* load OUT with mixer gate
Cmix out vssc 0.3p

* apply two tones
V1 emf1 0 dc 0 sin(0 {atone} 914e6)
V2 emf emf1 dc 0 sin(0 {atone} 916e6)
Rs emf rfin 50

.control
set num_threads=1
set filetype=ascii

* Tighten reltol and vntol, because the products are a few uV on nodes near 1.8 V and moved by
* up to 9 dB between steps at the default. Raise trtol so that tmax alone sets an even step,
* because at reltol 1e-5 the truncation-error control took over and the products read 11 dB high.
option reltol=1e-6 vntol=1e-9 trtol=7000
save v(out) v(vssc) v(emf) i(vsup)

* Settle for 2 us and read the last 1 us. A window at 3.5 us moved the products by 0.01 dB, and
* the 25 ps step reads them 0.12 to 0.14 dB above 12.5 ps (extracted core, tt, -40 dBm).
tran 10p 3u 1.9u $&tmax

* write output, source and supply
let vout = v(out) - v(vssc)
let vemf = v(emf)
let idd = -i(vsup)
write two_tone.raw vout vemf idd
.endc
.end
