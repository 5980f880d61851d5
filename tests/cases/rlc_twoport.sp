* Series RLC two-port: 22 nH and 1.5 pF in series from RFIN, then 10 ohms to OUT, and
* 40 ohms from OUT to ground. Open-circuit Z-matrix from AC current drives, both sweeps of the
* AC bench. Z11 = jwL + 1/(jwC) + 50, Z21 = Z12 = Z22 = 40; Im Z11 = 0 at
* 1 / (2 pi sqrt(22 nH x 1.5 pF)) = 876.13 MHz.
i1 0 rfin dc 0 ac 1
i2 0 out dc 0 ac 0
l1 rfin a 22n
c1 a b 1.5p
r1 b out 10
r2 out 0 40
.control
set num_threads=1
set filetype=ascii
ac dec 100 10e6 6e9
alter i1 acmag=0
alter i2 acmag=1
ac dec 100 10e6 6e9
let z11 = ac1.v(rfin)
let z21 = ac1.v(out)
let z12 = v(rfin)
let z22 = v(out)
write zlog.raw frequency z11 z21 z12 z22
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
