* ac: the two-port from the board input RFIN to OUT (the mixer gate), as an open-circuit
* Z-matrix: each port is driven in turn by an AC current, with no DC path and no other load,
* so OUT carries only the mixer's 0.3 pF (the 50-ohm port of a network analyser would read
* the gain about 11 dB low). A log sweep 10 MHz to 6 GHz for Rollett K, and a linear sweep
* 902 to 928 MHz in 1 MHz steps that holds both band edges and 915 MHz.
* rf.ac computes gain from half the source EMF, S11, K and f_in from what this deck writes.
* The IP sits on the chip's VDD and VSS (vddc, vssc), fed through the package of the board
* (spice/board.spice) from a DC supply on the board.
* Port 1 is RFIN against the board's ground (node 0), where the 50-ohm source sits. Port 2 is
* OUT against the chip's VSS: the mixer is on the chip, and its gate voltage is OUT less the
* chip's VSS, which bounces on the downbond against the board's ground. So port 2's current
* goes into OUT and comes back out of vssc, and its voltage is v(out) - v(vssc).
.include spice/saulna.spice
.include spice/board.spice
Vdd vsup 0 {vdd}
* trim bits at mid code 100: BTRIM2 tied to the chip's VDD, the others to its VSS
xdut vddc vssc rfg src out vddc vssc vssc saulna
xboard rfin rfg src out vddc vssc vsup board
* the mixer: 0.3 pF of gate capacitance, to the chip's VSS
Cmix out vssc 0.3p
* port drives: AC currents, no DC (RFIN is held at DC by 1 TOhm only, to give the node a
* DC path; it loads the port by nothing measurable)
I1 0 rfin dc 0 ac 0
I2 vssc out dc 0 ac 0
Rdc rfin 0 1T
.include benches/zmatrix.inc
.end
