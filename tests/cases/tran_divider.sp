* A 915 MHz tone through a divider, gain 1.2 from half the EMF
vsrc emf 0 dc 0 sin(0.9 2m 915e6)
rs emf in 50
r1 in out 50
r2 out 0 150
.control
set num_threads=1
set filetype=ascii
tran 20p 70n 0 40p
let vout = v(out)
let vemf = v(emf)
write tran.raw time vout vemf
.endc
.end
