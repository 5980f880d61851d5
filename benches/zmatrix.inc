* Z-matrix sweeps
.control
set num_threads=1
set filetype=ascii
save v(rfin) v(out) v(vssc)
op

* sweep band from each port
alter i1 acmag=1
alter i2 acmag=0
ac lin $&band_points $&band_low $&band_high
alter i1 acmag=0
alter i2 acmag=1
ac lin $&band_points $&band_low $&band_high

* write the band matrix
let z11 = ac1.v(rfin)
let z21 = ac1.v(out) - ac1.v(vssc)
let z12 = ac2.v(rfin)
let z22 = ac2.v(out) - ac2.v(vssc)
write zband.raw z11 z21 z12 z22

* sweep wide from each port
alter i1 acmag=1
alter i2 acmag=0
ac dec 50 10e6 6e9
alter i1 acmag=0
alter i2 acmag=1
ac dec 50 10e6 6e9

* write the wide matrix
let z11 = ac3.v(rfin)
let z21 = ac3.v(out) - ac3.v(vssc)
let z12 = ac4.v(rfin)
let z22 = ac4.v(out) - ac4.v(vssc)
write zlog.raw z11 z21 z12 z22
.endc
