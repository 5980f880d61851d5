* saulna wake-up bench
.include spice/saulna.spice
.include spice/board.spice
.include benches/bias_sense.inc

* settle supply before the run
Vsup vsup 0 dc {vdd}

* tie trim to mid code 100
xdut vddc vssc rfg src out vddc vssc vssc pd saulna
xboard rfin rfg src out vddc vssc vsup board

* copy the start-up branch's device
xstart vssc xdut.xring.xbias.su xdut.xring.xbias.pbias start_sense

* load OUT with mixer gate
Cmix out vssc 0.3p

* terminate the input
Rs rfin 0 50

* Drive PD from on-chip logic through 1 kOhm with 2 ns edges. It is high from the operating
* point, falls at 1 us, rises at 5 us for a long power-down, falls at 9 us, rises at 13 us for a
* 0.2 us power-down and falls at 13.2 us.
Vpd npd vssc pwl(0 {vdd} 1u {vdd} 1.002u 0 5u 0 5.002u {vdd} 9u {vdd} 9.002u 0
+ 13u 0 13.002u {vdd} 13.2u {vdd} 13.202u 0)
Rpd npd pd 1k

.control
set num_threads=1
set filetype=ascii

* Read M1's current in Ls, and the IP's own supply in the VDD bond wire and Lload, because the
* supply source also recharges the board's 100 nF. Read IREF and the start-up current in the
* ring's 0 V source and the copy's source VCVS, because extraction renumbers the bias cell's devices.
save v(pd) v(vssc) v(xdut.charge) i(l.xboard.ls) i(l.xboard.lbw_vdd) i(l.xboard.lload) i(v.xdut.xring.viref) i(e.xstart.esource)
tran 5n 17.2u

* write PD, currents and supply
let vpd = v(pd) - v(vssc)
let vcharge = v(xdut.charge) - v(vssc)
let id1 = i(l.xboard.ls)
let iip = i(l.xboard.lbw_vdd) - i(l.xboard.lload)
let iref = i(v.xdut.xring.viref)
let istart = i(e.xstart.esource)
write wake.raw vpd vcharge id1 iip iref istart
.endc
.end
