* RC two-port, series 100 ohms then 1 pF to ground
i1 0 rfin dc 0 ac 1
i2 0 out dc 0 ac 0
r1 rfin out 100
c1 out 0 1p
.control
set num_threads=1
set filetype=ascii
* drive each port in turn
ac lin 27 902e6 928e6
alter i1 acmag=0
alter i2 acmag=1
ac lin 27 902e6 928e6
* write the Z-matrix
let z11 = ac1.v(rfin)
let z21 = ac1.v(out)
let z12 = v(rfin)
let z22 = v(out)
write zband.raw frequency z11 z21 z12 z22
.endc
.end
