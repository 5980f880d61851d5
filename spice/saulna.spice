* saulna: 915 MHz low-current cascode LNA IP, the level above the leaf cells.
* Leaves (built from cells/*.sch by make netlists): lna_core, lna_bias, lna_load.
* lna_core is drawn: its own wiring comes from its extracted netlist, and the estimates of it
* that the schematic carried are gone. The pads, Rg and the top-level wires stay estimates.
.subckt saulna VDD VSS RFG SRC OUT BTRIM2 BTRIM1 BTRIM0
xcore VDD VSS GATE SRC OUT IREF lna_core
xring VDD VSS RFG GATE SRC OUT IREF BTRIM2 BTRIM1 BTRIM0 saulna_ring
.ends saulna

* Everything of the IP around the core: the bias, the load, the pads and the top-level wires.
* Apart from the core so that the model bench puts the Verilog-A core (model/saulna.va) into
* the same ring in place of the transistors.
.subckt saulna_ring VDD VSS RFG GATE SRC OUT IREF BTRIM2 BTRIM1 BTRIM0
xbias VDD VSS IREF BTRIM2 BTRIM1 BTRIM0 lna_bias
xload OUT VDD VSS lna_load
xpads VSS RFG GATE SRC OUT saulna_pads
* Top-level wire from the bias cell to the core, estimate: about 50 um of metal.
Cw_iref IREF VSS 5f
.ends saulna_ring

* The pads, the gate resistance and the top-level wires from the pads to the core and on to
* the load, apart so that the core's own bench (core_ac) puts the same ones between the match
* and the drawn core.
.subckt saulna_pads VSS RFG GATE SRC OUT
* Rg, from M1 as drawn (layout/lna_core.tcl; the kit's nfet_01v8 has no gate resistance and the
* extraction is capacitance only), with the kit's extraction values: poly 48.2 ohm/sq, licon on
* poly 152 ohm, mcon 9.3, via1 4.5, via2 and via3 3.41 ohm a cut, met1 0.125 ohm/sq.
*   finger poly: 2 um / 0.15 um x 48.2 = 643 ohm, over 12 (contacted at both ends), over 50
*     fingers = 1.07 ohm;
*   each finger end: 0.11 um of finger and 0.08 um of strap before the licon, 1.20 squares =
*     58 ohm; then two licons, the second 0.36 um (0.84 square of strap) further, each with its
*     mcon: 161 || 202 = 90 ohm; 148 ohm an end, 100 ends in parallel = 1.48 ohm;
*   the top straps (met1, 0.93 um high) fed from the row ends through 0.56 um links: 0.15 ohm;
*   ten via stacks from the bottom strap to the met4 gate plate (eight of 2 x 2 cuts, two of
*     1 x 2): 0.31 ohm.
Rg RFG GATE 3.0
* Pad capacitances, estimate: a 60 x 60 um top-metal pad over substrate.
Cpad_rfg RFG VSS 60f
Cpad_src SRC VSS 60f
Cpad_out OUT VSS 60f
* Top-level wires, estimates: RFG and SRC from their pads to the core, about 50 um each; OUT
* from the core to the load and its pad, about 80 um.
Cw_rfg RFG VSS 10f
Cw_src SRC VSS 10f
Cw_out OUT VSS 15f
.ends saulna_pads
