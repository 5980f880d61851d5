* idd: supply current at {vdd}, trim at mid code, from a settled transient (not from an
* operating point, which can settle on a state the ramp never reaches). The supply ramps from
* 0 V in 10 us through a real source impedance; rf.idd averages the last 10% of 40 us.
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
save i(vsup)
tran 20n 40u
let idd = -i(vsup)
write idd.raw idd
.endc
.end
