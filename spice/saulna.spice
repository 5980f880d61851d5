* saulna: 915 MHz low-current cascode LNA IP, the level above the leaf cells.
* Leaves (built from cells/*.sch by make netlists): lna_core, lna_bias, lna_load.
* Wire loads below are estimates for the schematic (one line a net); a leaf loses its own
* once it is drawn. Pad capacitances and the gate resistance Rg are kept after drawing.
.subckt saulna VDD VSS RFG SRC OUT BTRIM2 BTRIM1 BTRIM0
xcore VDD VSS GATE SRC OUT IREF lna_core
xbias VDD VSS IREF BTRIM2 BTRIM1 BTRIM0 lna_bias
xload OUT VDD VSS lna_load
* Rg, estimate (the kit's nfet_01v8 has no gate resistance, extraction is capacitance only):
* one finger's poly, 2 um / 0.15 um x 48 ohm/sq = 640 ohm, over 12 for gates contacted at both
* ends, over 50 fingers = 1.1 ohm; plus contacts, about 150 ohm each, 2 x 50 in parallel = 1.5 ohm.
Rg RFG GATE 2.6
* Pad capacitances, estimate: a 60 x 60 um top-metal pad over substrate.
Cpad_rfg RFG VSS 60f
Cpad_src SRC VSS 60f
Cpad_out OUT VSS 60f
* Wire loads, estimates:
Cw_gate GATE VSS 10f
Cw_src SRC VSS 10f
Cw_out OUT VSS 15f
Cw_iref IREF VSS 5f
.ends saulna
