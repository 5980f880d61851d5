* Matched 6 dB pi pad in 50 ohms, its noise figure equal to its loss
* Keep the source noiseless, since rf.noise adds its noise at 290 K.
vsrc emf 0 dc 0 ac 1
rs emf in 50 noisy=0
* size the 6 dB pad
rsh1 in 0 150.47602375
rser in out 37.35187703
rsh2 out 0 150.47602375
* Keep the load noiseless, since a noise figure leaves out the next stage's noise.
rload out 0 50 noisy=0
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
