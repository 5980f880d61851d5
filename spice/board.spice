* saulna board and package

* set bond wires
.param lbw_vdd=2n lbw_vss=0.5n

* Hold one match at every corner. From the grid of sweeps/match.py it has the second-lowest worst
* S11 (-10.22 dB), 0.35 dB from the lowest (Ls 2.7 nH) with 0.4 dB more gain.
.param cdc=4p lg=56n ls=2.4n

* set inductor Q to 30
.param q30 = '2 * 3.14159265 * 915e6 / 30'

.subckt board RFIN RFG SRC OUT VDDC VSSC VSUP

* place the input match
Cdc RFIN ncdc {cdc} $ small, so the gate bias settles through Rbias in about 0.3 us
Lg ncdc nlg {lg} $ with Ls, tunes Cdc in series with Ct (about 0.6 pF), input bond wire included
Rlg nlg RFG {q30 * lg}
Ls SRC nls {ls} $ Rin about 30 ohms, with the source bond wire to board ground
Rls nls 0 {q30 * ls}

* place the load inductor
Lload OUT nll 10n $ tunes the load tank and feeds the cascode from the board VDD
Rll nll vddb {q30 * 10n}

* supply the board
Rsup VSUP vddb 0.5
Cbrd vddb 0 100n

* bond the chip VDD
Lbw_vdd vddb nbw {lbw_vdd}
Rbw_vdd nbw VDDC {5e7 * lbw_vdd} $ 0.05 ohm a nH

* downbond the chip VSS
Lbw_vss VSSC 0 {lbw_vss} $ taken as lossless
.ends board
