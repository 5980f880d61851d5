* Common-source stage on ngspice's built-in BSIM4, for the noise1 vector names
vsrc emf 0 dc 0.8 ac 1
rs emf g 50 noisy=0
vdd vdd 0 1.8
.subckt cs g d vdd
m1 d g 0 0 nch w=20u l=0.15u
rl vdd d 1k
* Name rl_b so that its vector reads like a source of rl.
rl_b d 0 20k
.ends
x1 g out vdd cs
cmix out 0 0.3p
.model nch nmos level=14 version=4.8
* run at 290 K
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
