* startup: the supply ramps from 0 V to {vdd} in 10 us through a real source impedance, and the
* run goes on to 40 us so that every current has settled. rf.startup prints t90_us, from the
* ramp's start to the time M1's current last reaches 90% of its settled value, and prints no
* figure when that settled current is under half the design current (1.0 mA) or when the
* start-up branch still carries over 1% of IREF at the end.
* M1's current is read in Ls (its source's only DC path), IREF in M3 (all of IREF flows in
* the replica stack), the start-up branch in the bias cell's start-up device.
.include spice/saulna.spice
.include spice/board.spice
Vsup vsup 0 pwl(0 0 10u {vdd})
Rsup vsup vsl 0.5
Lsup vsl vdd 2n
xdut vdd 0 rfg src out vdd 0 0 saulna
xboard rfin rfg src out vdd 0 board
Cmix out 0 0.3p
Rs rfin 0 50
.control
set num_threads=1
set filetype=ascii
save i(l.xboard.ls) @m.xdut.xcore.xm3.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xmsu.msky130_fd_pr__nfet_01v8[id]
tran 20n 40u
let id1 = i(l.xboard.ls)
let iref = @m.xdut.xcore.xm3.msky130_fd_pr__nfet_01v8[id]
let istart = @m.xdut.xbias.xmsu.msky130_fd_pr__nfet_01v8[id]
write startup.raw id1 iref istart
.endc
.end
