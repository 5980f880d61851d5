* Common-source stage on ngspice's built-in BSIM4 (level 14, default parameters), inside a
* subcircuit, for the noise1 vector names of a MOSFET (onoise.m.x1.m1 with its sources
* .id, .rg, ...) beside those of resistors (onoise_r.x1.rl with _thermal, _1overf).
* The device rl_b is named so that its vector, onoise_r.x1.rl_b, reads like a source of rl.
vsrc emf 0 dc 0.8 ac 1
rs emf g 50 noisy=0
vdd vdd 0 1.8
.subckt cs g d vdd
m1 d g 0 0 nch w=20u l=0.15u
rl vdd d 1k
rl_b d 0 20k
.ends
x1 g out vdd cs
cmix out 0 0.3p
.model nch nmos level=14 version=4.8
.options temp=16.85
.control
set num_threads=1
set filetype=ascii
noise v(out) vsrc lin 1 915e6 915e6 1
setplot noise1
write noise.raw all
ac lin 1 915e6 915e6
let av = v(out)
write av.raw frequency av
.endc
.end
