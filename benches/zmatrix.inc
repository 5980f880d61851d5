* zmatrix.inc: the control part shared by the ac and core_ac benches. Each port is driven in
* turn by an AC current (I1 into RFIN, I2 into OUT against the chip's VSS), giving the open-circuit
* Z-matrix of the two-port; a linear sweep 902 to 928 MHz in 1 MHz steps (both band edges and
* 915 MHz) goes to zband.raw, a log sweep 10 MHz to 6 GHz to zlog.raw, for rf.ac.
.control
set num_threads=1
set filetype=ascii
save v(rfin) v(out) v(vssc)
op
alter i1 acmag=1
alter i2 acmag=0
ac lin 27 902e6 928e6
alter i1 acmag=0
alter i2 acmag=1
ac lin 27 902e6 928e6
let z11 = ac1.v(rfin)
let z21 = ac1.v(out) - ac1.v(vssc)
let z12 = ac2.v(rfin)
let z22 = ac2.v(out) - ac2.v(vssc)
write zband.raw z11 z21 z12 z22
alter i1 acmag=1
alter i2 acmag=0
ac dec 50 10e6 6e9
alter i1 acmag=0
alter i2 acmag=1
ac dec 50 10e6 6e9
let z11 = ac3.v(rfin)
let z21 = ac3.v(out) - ac3.v(vssc)
let z12 = ac4.v(rfin)
let z22 = ac4.v(out) - ac4.v(vssc)
write zlog.raw z11 z21 z12 z22
.endc
