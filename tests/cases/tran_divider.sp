* A 915 MHz tone of 2 mV EMF on 0.9 V through 50 ohms, into 50 ohms in series and 150 ohms
* to ground: vout = 0.9 V x 150/250 + 0.6 x the tone, gain from half the EMF 1.2 (+1.584 dB).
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
