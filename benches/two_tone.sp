* two_tone: third-order intermodulation of the whole amplifier. Two equal tones at 914 and
* 916 MHz come through the 50-ohm source and the board; rf.two_tone reads the output's tones at
* 914 and 916 MHz and its third-order products at 912 and 918 MHz over the last 1 us. Not a
* row of the specification: a record outside CI (`make two-tone`, sweeps/two_tone.toml).
* Parameters, set by `signoff sim ... --at pin=-40 --at tmax=25p`:
*   pin   the available power of each tone from 50 ohms, dBm: EMF amplitude A,
*         P = A^2 / (8 x 50 ohm), so A = sqrt(8 x 50 x 1 mW x 10^(pin/10)), 6.3 mV at -40 dBm
*   tmax  the largest time step
.include spice/saulna.spice
.include spice/board.spice
.param ptone = {pin}
.param atone = {sqrt(8 * 50 * 1e-3 * pwr(10, ptone / 10))}
.csparam tmax={tmax}
* No supply ramp: the run starts from the operating point, with the supply at {vdd} through
* the board (spice/board.spice). The bias is a self-biased reference, so rf.two_tone gives the
* mean supply current over the window, and the record compares it with the idd bench's, which
* is taken after a ramp.
Vsup vsup 0 dc {vdd}
* trim bits at mid code 100: BTRIM2 tied to the chip's VDD, the others to its VSS
xdut vddc vssc rfg src out vddc vssc vssc saulna
xboard rfin rfg src out vddc vssc vsup board
* the mixer: 0.3 pF of gate capacitance, to the chip's VSS
Cmix out vssc 0.3p
* The source: two EMFs in series, each a sine from zero at t = 0, then 50 ohms.
V1 emf1 0 dc 0 sin(0 {atone} 914e6)
V2 emf emf1 dc 0 sin(0 {atone} 916e6)
Rs emf rfin 50
.control
set num_threads=1
set filetype=ascii
* Tolerances: the third-order products at -40 dBm are about 76 dB under the tones at tt, a
* few uV on nodes near 1.8 V (under 1 uV at -46 dBm). With the default reltol (1e-3, 1.8 mV
* on such a node) the products moved by up to 9 dB from one step to another (tt, -40 dBm);
* with reltol 1e-5 the truncation-error control took over the step and left it uneven, and
* the products read 11 dB high. reltol 1e-6 and vntol 1 nV hold the Newton error under them;
* trtol 7000 keeps the product of trtol and reltol at its default, so the truncation-error
* control allows the same steps as by default, and tmax sets an even step (trapezoidal rule).
option reltol=1e-6 vntol=1e-9 trtol=7000
save v(out) v(vssc) v(emf) i(vsup)
* Window: 2 us to settle from the operating point (the input network's Q of about 3 and the
* load's of about 2 settle in tens of ns; what the tones' start leaves on the gate's bias
* network decays with about 0.4 us), then the last 1 us, two whole periods of the tones'
* 2 MHz pattern. From a 4.5 us run (tt, -40 dBm) the products read over 2 to 3 us were within
* 0.01 dB of those over 3.5 to 4.5 us.
* Step: 25 ps, 44 points a cycle. At tt, -40 dBm the products read 0.5 dB higher at 50 ps and
* 0.12 to 0.14 dB lower at 12.5 ps; the record runs its lowest level at half the step again.
* (Figures above: extracted core, `signoff sim sweeps/two_tone.toml two_tone --corner tt
* --at pin=-40 --at tmax=50p,25p,12.5p`, with the options of each trial.)
tran 10p 3u 1.9u $&tmax
let vout = v(out) - v(vssc)
let vemf = v(emf)
let idd = -i(vsup)
write two_tone.raw vout vemf idd
.endc
.end
