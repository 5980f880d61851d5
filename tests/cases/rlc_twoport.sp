* Series RLC two-port, 22 nH, 1.5 pF and 10 ohms to OUT, 40 ohms to ground
i1 0 rfin dc 0 ac 1
i2 0 out dc 0 ac 0
l1 rfin a 22n
c1 a b 1.5p
r1 b out 10
r2 out 0 40
.control
set num_threads=1
set filetype=ascii
* run the log sweep
ac dec 100 10e6 6e9
alter i1 acmag=0
alter i2 acmag=1
ac dec 100 10e6 6e9
let z11 = ac1.v(rfin)
let z21 = ac1.v(out)
let z12 = v(rfin)
let z22 = v(out)
write zlog.raw frequency z11 z21 z12 z22
* run the band sweep
alter i1 acmag=1
alter i2 acmag=0
ac lin 27 902e6 928e6
alter i1 acmag=0
alter i2 acmag=1
ac lin 27 902e6 928e6
let z11 = ac3.v(rfin)
let z21 = ac3.v(out)
let z12 = v(rfin)
let z22 = v(out)
write zband.raw frequency z11 z21 z12 z22
.endc
.end
