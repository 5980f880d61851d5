* saulna start-up bench
.include spice/saulna.spice
.include spice/board.spice

* ramp supply over 10 us
Vsup vsup 0 pwl(0 0 10u {vdd})

* tie trim to mid code 100 and PD low
xdut vddc vssc rfg src out vddc vssc vssc vssc saulna
xboard rfin rfg src out vddc vssc vsup board

* load OUT with mixer gate
Cmix out vssc 0.3p

* terminate the input
Rs rfin 0 50

.control
set num_threads=1
set filetype=ascii

* Read M1's current in Ls, its source's only DC path, and IREF and the start-up current in the
* bias cell, because signoff renumbers the devices of an extracted core.
save i(l.xboard.ls) @m.xdut.xring.xbias.xmpo.msky130_fd_pr__pfet_01v8[id] @m.xdut.xring.xbias.xmsu.msky130_fd_pr__nfet_01v8[id]
tran 20n 40u

* write the three currents
let id1 = i(l.xboard.ls)
let iref = @m.xdut.xring.xbias.xmpo.msky130_fd_pr__pfet_01v8[id]
let istart = @m.xdut.xring.xbias.xmsu.msky130_fd_pr__nfet_01v8[id]
write startup.raw id1 iref istart
.endc
.end
