* saulna 433 MHz ac bench
.include spice/saulna.spice
.include spice/board.spice

* supply the board
Vdd vsup 0 {vdd}

* tie trim to mid code 100 and PD low
xdut vddc vssc rfg src out vddc vssc vssc vssc saulna
xboard rfin rfg src out vddc vssc vsup board_433

* load OUT with mixer gate
Cmix out vssc 0.3p

* drive port 1 by current
I1 0 rfin dc 0 ac 0

* Drive port 2 against the chip's VSS, which the mixer sees and which moves on the downbond.
I2 vssc out dc 0 ac 0

* Hold RFIN at DC through 1 TOhm, which loads the port by nothing measurable.
Rdc rfin 0 1T

* sweep band at 30 kHz
.csparam band_low=433.05e6 band_high=434.79e6 band_points=59
.include benches/zmatrix.inc
.end
