* ngspice raw-file formats that the rf reader must take
i1 0 in dc 1m ac 1
r1 in mid 50
vsense mid out dc 0
r2 out 0 100
c1 out 0 1p
.control
set num_threads=1
set filetype=ascii
* write an AC plot
ac lin 3 902e6 928e6
let Z11 = v(in)
let z21 = v(out)
let zsum = v(in) + v(out)
write ac.raw frequency Z11 z21 zsum
* write transient plots
tran 10p 1n
let iref = -i(vsense)
let Vout = v(out)
let big = v(out) * 2
write tran.raw time iref Vout big
let cx = v(out) + j(1)
write trancx.raw time Vout cx
* write two plots together
write twoplots.raw ac1.z21 Vout
* write the noise1 plot
noise v(out) i1 lin 1 915e6 915e6 1
setplot noise1
write noise.raw all
.endc
.end
