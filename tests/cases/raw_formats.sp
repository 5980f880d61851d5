* ngspice raw-file formats the rf reader must take: AC complex, transient real, a
* complex vector in a transient plot, one file of two plots, the noise1 plot.
* 50 ohms from IN to OUT (through VSENSE), 100 ohms from OUT to ground.
i1 0 in dc 1m ac 1
r1 in mid 50
vsense mid out dc 0
r2 out 0 100
c1 out 0 1p
.control
set num_threads=1
set filetype=ascii
ac lin 3 902e6 928e6
let Z11 = v(in)
let z21 = v(out)
let zsum = v(in) + v(out)
write ac.raw frequency Z11 z21 zsum
tran 10p 1n
let iref = -i(vsense)
let Vout = v(out)
let big = v(out) * 2
write tran.raw time iref Vout big
let cx = v(out) + j(1)
write trancx.raw time Vout cx
write twoplots.raw ac1.z21 Vout
noise v(out) i1 lin 1 915e6 915e6 1
setplot noise1
write noise.raw all
.endc
.end
