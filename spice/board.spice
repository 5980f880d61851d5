* board: the lumped parts outside the chip, one fixed set of values at every corner.
* Each inductor is an L with the series R that gives Q = 30 at 915 MHz (R = 2 pi 915 MHz L / 30).
* The match (Cdc, Lg, Ls) is set once for the core at typical and held at every corner.
.subckt board RFIN RFG SRC OUT VDD VSS
* Cdc: DC block in the series resonance; small, so the gate bias settles through Rbias in
* about 0.3 us (Rbias x (Cdc + Ct)).
Cdc RFIN ncdc 4p
* Lg: (1/Ct + 1/Cdc)/w^2 less Ls, with Ct about 0.6 pF at the gate.
Lg ncdc nlg 60.5n
Rlg nlg RFG 11.6
* Ls: degeneration, Rin = gm Ls Cgs,s / Ct^2 about 35 ohms; the package's ground inductance.
Ls SRC nls 1.9n
Rls nls VSS 0.36
* Lload: the load tank's inductor, and the DC feed of the cascode from VDD.
Lload OUT nll 10n
Rll nll VDD 1.92
.ends board
