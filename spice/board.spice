* board: the lumped parts outside the chip and the package, one fixed set of values at every
* corner. Each inductor of the match and the load is an L with the series R that gives Q = 30
* at 915 MHz (R = 2 pi 915 MHz L / 30). The match (Cdc, Lg, Ls) is set once for the core at
* typical and held at every corner.
*
* Ports: RFIN the source's side of the match; RFG, SRC, OUT the chip's pads; VDDC and VSSC the
* chip's supply and ground, on which the IP sits; VSUP the bench's supply source. The board's
* ground is the bench's ground, node 0: the source, the board decoupling, Ls and the VSS
* downbond all return to it, so the chip's ground moves against it through the downbond.
*
* The package (the datasheet's conditions for every figure): the supply reaches the board's VDD
* through 0.5 ohm, with 100 nF of board decoupling there; a bond wire lbw_vdd (2 nH) takes it to
* the chip's VDD, and a downbond lbw_vss (0.5 nH) ties the chip's VSS to the board's ground. Both
* are parameters, so that a sweep can set them; the bond wire's resistance goes with its length
* (0.1 ohm at 2 nH), the downbond is taken without loss.
.param lbw_vdd=2n lbw_vss=0.5n
* The match, one fixed set at every corner, set once for the extracted core with the package at
* tt: from a grid of Lg and Ls over the five corners (sweeps/match.py, record doc/match.md),
* the set with the second-lowest worst in-band S11, -10.45 dB, 0.03 dB from the lowest (Ls 2.7 nH)
* with 0.4 dB more gain and less degeneration loss. Parameters, so that a search can set them.
.param cdc=4p lg=56n ls=2.4n
* The series R of an inductor of Q = 30 at 915 MHz.
.param q30 = '2 * 3.14159265 * 915e6 / 30'
.subckt board RFIN RFG SRC OUT VDDC VSSC VSUP
* Cdc: DC block in the series resonance; small, so the gate bias settles through Rbias in
* about 0.3 us (Rbias x (Cdc + Ct)).
Cdc RFIN ncdc {cdc}
* Lg: (1/Ct + 1/Cdc)/w^2 less Ls, with Ct about 0.6 pF at the gate; it takes in the input's
* bond wire.
Lg ncdc nlg {lg}
Rlg nlg RFG {q30 * lg}
* Ls: degeneration, Rin = gm Ls Cgs,s / Ct^2 about 30 ohms; the source's own bond wire to the
* board's ground.
Ls SRC nls {ls}
Rls nls 0 {q30 * ls}
* Lload: the load tank's inductor, and the DC feed of the cascode from the board's VDD.
Lload OUT nll 10n
Rll nll vddb {q30 * 10n}
* Supply: the source's 0.5 ohm and the board decoupling at the board's VDD.
Rsup VSUP vddb 0.5
Cbrd vddb 0 100n
* Bond wire to the chip's VDD, 0.05 ohm a nH of wire.
Lbw_vdd vddb nbw {lbw_vdd}
Rbw_vdd nbw VDDC {5e7 * lbw_vdd}
* Downbond from the chip's VSS to the board's ground.
Lbw_vss VSSC 0 {lbw_vss}
.ends board
