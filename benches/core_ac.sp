* core_ac: the drawn core alone. lna_core (extracted when signoff/lna_core.toml runs it) sits
* between the fixed match of the board and the tuned load lna_load, behind the same pads and
* gate resistance as in the IP (saulna_pads), with the package, and is fed its reference
* current from the chip's VDD: 60 uA, the bias cell's output at typical and mid code, with a
* parallel 1 MOhm for that output's resistance (its PMOS at L = 2 um). The bias cell itself
* is judged in the IP's own configuration.
* The same two-port as the ac bench (each port driven by an AC current, no DC path, OUT loaded
* only by the mixer's 0.3 pF to the chip's VSS); rf.ac prints gain_db (from half the source
* EMF to the mixer gate at 915 MHz), and S11, K and f_in for the record.
.include spice/saulna.spice
.include spice/board.spice
.include build/netlists/lna_load.spice
Vdd vsup 0 {vdd}
xcore vddc vssc gate src out iref lna_core
xload out vddc vssc lna_load
xpads vssc rfg gate src out saulna_pads
Iref vddc iref dc 60u
Rref vddc iref 1Meg
xboard rfin rfg src out vddc vssc vsup board
Cmix out vssc 0.3p
I1 0 rfin dc 0 ac 0
I2 vssc out dc 0 ac 0
Rdc rfin 0 1T
.include benches/zmatrix.inc
.end
