* saulna 433 MHz wake-up bench
.include spice/saulna.spice
.include spice/board.spice
.include benches/bias_sense.inc

* settle supply before the run
Vsup vsup 0 dc {vdd}

* tie trim to mid code 100
xdut vddc vssc rfg src out vddc vssc vssc pd saulna
xboard rfin rfg src out vddc vssc vsup board_433

* copy the start-up branch's device
xstart vssc xdut.xring.xbias.su xdut.xring.xbias.pbias start_sense

* load OUT with mixer gate
Cmix out vssc 0.3p

* Start the -50 dBm tone 4 us after PD's last fall, because it swings M1's current by about 15%
* and would move the settled current that t90 is timed against.
Vs emf 0 dc 0 sin(0 2m 433.92e6 17.2u)
Rs emf rfin 50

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
save v(out) v(emf) v(pd) v(vssc) v(xdut.charge) i(l.xboard.ls) i(l.xboard.lbw_vdd) i(l.xboard.lload) i(v.xdut.xring.viref) i(e.xstart.esource)

* Let truncation error set the step once the tone runs, and hold it to 5 ns before, where the
* wakes are timed. This read 19.763 dB and t90 0.2058 us in 46 s, against 19.769 dB and
* 0.2059 us in 969 s with a 20 ps largest step (extracted core, tt). The default trtol read
* 18.72 dB.
option trtol=0.05
tran 5n 17.35u 0 5n

* write PD, currents, supply and tone
let vpd = v(pd) - v(vssc)
let vcharge = v(xdut.charge) - v(vssc)
let id1 = i(l.xboard.ls)
let iip = i(l.xboard.lbw_vdd) - i(l.xboard.lload)
let iref = i(v.xdut.xring.viref)
let istart = i(e.xstart.esource)
let vout = v(out) - v(vssc)
let vemf = v(emf)
write wake.raw vpd vcharge id1 iip iref istart vout vemf
.endc
.end
