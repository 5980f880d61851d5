* Matched 6 dB pi pad in 50 ohms: its noise figure equals its loss (3.981, 6.000 dB)
* The pad, the source and the load are all at 290 K. The source resistor is noiseless
* (rf.noise adds its noise at 290 K); the load is noiseless too, because a noise figure
* counts the noise that the two-port adds, not that of the stage after it.
* Pi pad for loss K = 10^(6/20): shunt 50 (K+1)/(K-1), series 50 (K^2-1)/(2K).
vsrc emf 0 dc 0 ac 1
rs emf in 50 noisy=0
rsh1 in 0 150.47602375
rser in out 37.35187703
rsh2 out 0 150.47602375
rload out 0 50 noisy=0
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
