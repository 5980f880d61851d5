* saulna top level
.subckt saulna VDD VSS RFG SRC OUT BTRIM2 BTRIM1 BTRIM0 PD
xcore VDD VSS GATE SRC OUT IREF CHARGE lna_core
xring VDD VSS RFG GATE SRC OUT IREF BTRIM2 BTRIM1 BTRIM0 PD CHARGE saulna_ring
.ends saulna

* Keep the ring apart, because the model bench puts the Verilog-A core into it.
.subckt saulna_ring VDD VSS RFG GATE SRC OUT IREF BTRIM2 BTRIM1 BTRIM0 PD CHARGE
xbias VDD VSS IREF_BIAS BTRIM2 BTRIM1 BTRIM0 PD CHARGE lna_bias

* Carry IREF through a 0 V source, a wire that the benches read, because extraction renumbers
* the bias cell's devices.
Viref IREF_BIAS IREF 0
xload OUT VDD VSS lna_load
xpads VSS RFG GATE SRC OUT saulna_pads
Cw_iref IREF VSS 5f $ wire estimate, about 50 um
Cw_charge CHARGE VSS 5f $ wire estimate, about 50 um
.ends saulna_ring

* Keep the pads apart, because the core_ac bench puts them around the drawn core.
.subckt saulna_pads VSS RFG GATE SRC OUT

* Add Rg by hand, because the kit's nfet has no gate resistance and extraction is C only. From
* M1 as drawn it is finger poly 1.07, finger ends 1.48, straps 0.15 and via stacks 0.31 ohm.
Rg RFG GATE 3.0

* estimate pad capacitance
Cpad_rfg RFG VSS 60f $ 60 um square top-metal pad
Cpad_src SRC VSS 60f
Cpad_out OUT VSS 60f

* estimate top-level wires
Cw_rfg RFG VSS 10f $ about 50 um to the core
Cw_src SRC VSS 10f $ about 50 um to the core
Cw_out OUT VSS 15f $ about 80 um to the load and its pad
.ends saulna_pads
