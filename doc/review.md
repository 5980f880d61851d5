# saulna: review table

The plan's design review (the document "saulna plan: design review") found ten faults, DR1 to
DR10, and the plan was mended before any circuit existed; its second round, on the amplifier as
built on the schematic, found six more, DR11 to DR16. Each line below names the test, row or run
of this project that shows the fault closed, or says what is still open. "Schematic" means the
leaf cells as drawn in xschem; "extracted" means lna_core as drawn (`layout/lna_core.tcl`) and
extracted by signoff, with lna_bias and lna_load still schematics. "The sign-off run" is
`make signoff` of 2026-12-24 (`signoff run` on signoff/lna_core.toml and signoff/saulna.toml),
every bench at the five locked corners with the package.

| finding | what the project does | shown by | state |
|---|---|---|---|
| DR1 Cex on the IREF wire | Cex (cap_mim_m3_1) sits from M1's gate (RFG) to SRC in `cells/lna_core.sch`; the IREF/VCAS node carries only Rc, M4's gate, M2's gate and its decoupling | the core's schematic and its netlist (`make netlists`: `XCex RFG SRC`); the drawn core, whose LVS against that schematic matches in the sign-off run; rows gain_915 and s11_band_tt, extracted | closed |
| DR2 gate bias settling through Rbias into the DC block | Cdc = 4 pF in the series resonance (`spice/board.spice`); Rbias about 64 kOhm, so Rbias (Cdc + Ct) is about 0.3 us | row bias_startup (startup bench) at every corner: t90 7.91 to 9.39 us, the longest at ss_cold (1.62 V, -40 C), in the sign-off run, extracted, with the package; 9.41 us at the slow crossing with low passives (`doc/crossings.md`) | closed |
| DR3 start-up judged against its own end | the startup bench runs to 40 us and rf.startup prints no figure when M1's settled current is under half of 1.0 mA or the start-up branch carries over 1% of IREF; the tran rows start from a supply ramp | the planted fault "start-up never fires" (`tests/faults/startup_never_fires.patch`), caught by signoff on row function_tt (the sign-off run, extracted core); pytest cases of rf.startup (never starts, start-up still on). Without its start-up device the reference stays at zero current at tt, ss_cold and ff_cold; at the hot corners junction leakage starts it late, IREF reaching 10 uA at 54 us (ff_hot) and 146 us (ss_hot), far past the row's 12 us (a 300 us supply-ramp run of the bias cell alone, schematic, outside CI) | closed |
| DR4 a 50-ohm port on OUT | the ac bench drives each port with an AC current (no DC path, no load), gain = 2 Z21/(Z11 + 50) and S11 from Z11 with only the mixer's 0.3 pF on OUT; a linear sweep holds 902, 915 and 928 MHz | pytest: an RC two-port read open and with 50 ohms on its output; the ac bench's printed S11 at both band edges | closed |
| DR5 Rin and tuning without the gate-to-ground capacitance | the match was set by simulation of the whole input (pads, wire estimates, Cgd, Cex), not by the hand formula alone; on the drawn core by the grid of `sweeps/match.py`: Lg 56 nH, Ls 2.4 nH | f_in_mhz printed by the ac bench at tt, 913.5 MHz, extracted; S11 at both band edges (`doc/match.md`) | closed |
| DR6 the fixed match tuned to the schematic | the core's own wire-load estimates are gone from `spice/saulna.spice` (pads, Rg and top-level wires stay, marked as estimates); the one fixed set Cdc 4 pF, Lg 56 nH, Ls 2.4 nH is set once for the extracted core with the package, as the set of a grid of Lg and Ls whose worst S11 over the five corners is lowest (`sweeps/match.py`, record `doc/match.md`) | rows s11_band_tt and s11_band in the sign-off run, extracted: -19.55 dB at tt, -10.45 dB at worst (ss_cold) | closed |
| DR7 the mirror did not set M1's current | replica stack: M4 (M2's current density) on M3 sets VCAS, so M1's drain sits at M3's; Rc between VCAS and M3's gate gives the stack its headroom (see the design notes) | the startup bench's id1_ma at tt: 1.016 mA at 1.62 V, 1.054 mA at 1.8 V, 1.087 mA at 1.98 V (`signoff sim signoff/saulna.toml startup --corner tt --at vdd=1.62,1.98`, extracted core, with the package), within 10% of 1.0 mA | closed |
| DR8 noise budget without the load, Rg never simulated | `spice/saulna.spice` carries Rg estimated from M1's finger geometry; Rdq and Rbias are res_high_po, whose noise .noise reports | the noise bench's list of contributions at tt (rf.noise; `signoff sim signoff/saulna.toml noise --corner tt`, extracted core): of F - 1 = 0.576, Lg's loss 0.222, Rdq 0.101 (body and heads), Rg 0.049, Rbias's four segments about 0.02, the rest (M1's 50 fingers among 197 devices) 0.163 | closed |
| DR9 IIP3 from a one-point cubic term | the model bench (model/bench.py) sweeps M1's gate in DC at each corner on the extracted core and fits gm, gm' and gm'' (6th-order polynomial over +-50 mV); model/saulna.va carries the whole polynomial in vgs, and the IIP3 is the Volterra figure with gm' fed back (model/fit.py) | iip3_model printed at five corners by the model bench in the sign-off run: -9.4 dBm at ss_cold, the lowest, against -16; pytest: a known polynomial gives back gm, gm', gm'' within 1%, the IIP3 formula matches a two-tone solution of a degenerated device within 0.04 dB; the two-tone transient record doc/two-tone.md (`make two-tone`, extracted core, 2026-12-24): IIP3 -2.05, -8.47 and -0.76 dBm at tt, ss_cold and ff_hot, against the model's -1.95, -9.39 and +0.51 | closed |
| DR10 Ls resonating with the source node below 6 GHz | SRC carries the pad (60 fF estimate), a top-level wire estimate (10 fF) and the drawn core's SRC: 66 fF of wiring in the extraction (32 fF of it to RFG), about 57 fF to VSS with M1's source junctions, under the 0.15 pF budget | row k_min at every corner, 10 MHz to 6 GHz, in the sign-off run, extracted: 7.07 to 14.3, 7.07 at ff_cold | closed |
| DR11 ideal supply and ground in the benches | the package is in every bench (`spice/board.spice`: 0.5 ohm and 100 nF on the board, 2 nH and 0.1 ohm to the chip's VDD, 0.5 nH from its VSS, Lload to the board's VDD, the mixer to the chip's VSS; the ac port 2 across OUT and the chip's VSS); the core carries a damped decoupling across VDD and VSS: Rdd (metal-1 resistor, 2.5 ohms) in series with Mdc (72 nfet_01v8 fingers of 24 x 2 um, 27.7 pF) under Cdm (six 30 x 30 um MIM units, 10.9 pF) | with the package and the old 3.3 pF, K -0.60 at tt (ac bench, schematic; doc/failures.md); rows k_min, gain_915, s11 and nf_915 in the sign-off run, extracted: K 7.07 at worst, gain 19.10 to 20.15 dB; `make package-sweep` (`doc/package.md`): K and gain at tt over 1 to 3 nH of VDD bond wire and 0.2 to 1 nH of downbond | closed |
| DR12 the mirror's ratio rests on layout stress | M3 is three of M1's own 2 um fingers in the middle of M1's row, M4 one of M2's 3 um fingers in M2's row, dummies at the row ends and between groups (`layout/lna_core.tcl`); the schematic carries each group's drawn sa, sb and sd; the ratio is the finger count, 50/3 | startup bench's id1_ma in the sign-off run, extracted: 1.053 mA at tt (IREF 61.2 uA: ratio 17.2 against 16.7), 0.754 ss_cold, 1.056 ss_hot, 1.126 ff_cold, 1.534 ff_hot; on the schematic with the drawn sa, sb and sd, 1.041 mA at tt (ratio 17.0). Magic's extraction leaves sa, sb and sd out, so the extracted rows see no stress at all; with M3 inside M1's row both see the same | closed |
| DR13 the bias mirror's mismatch | three M3 fingers at IREF = 60 uA (three copies of the bias cell's output device), M4 at M2's density | row gain_915_mismatch in the sign-off run, extracted, 30 seeds at tt: 19.26 to 20.95 dB, sigma 0.42 dB, 3 sigma 1.26 dB (the architecture's budget is 3 sigma under 1.5 dB); on the schematic before the package, sigma 0.299 dB. The aim of a sigma under 0.3 dB is not met on the extracted core: M3's 0.9 um2 of gate gives 3.5 mV of threshold sigma in the kit's model, and M1's current moves 1.25% a mV of it (a scratch operating point of the stack); more M3 fingers need more IREF than the 60 uA budget | closed against the budget; the 0.3 dB aim is not met (doc/failures.md) |
| DR14 gates contacted at both ends | every M1 finger has a poly strap with two licons at both ends, strapped in metal and tied to the gate plate by ten via stacks; `Rg` in `spice/saulna.spice` is computed from the drawing, 3.0 ohms, with its arithmetic | rows nf_915 and nf_915_tt in the sign-off run, extracted, with that Rg: 1.97 dB at tt, 2.84 dB at ss_hot | closed |
| DR15 the MIM generator clamps a plate at 30 um | no MIM plate is over 30 um a side in schematic or layout: Cex 13 x 13, Cv 30 x 30, Cdm six units of 30 x 30 (lna_load's Ctank, two units of 25 x 25, is not drawn yet) | LVS of the drawn core in the sign-off run matches (signoff/lna_core.toml) | closed for the drawn core |
| DR16 the cubic term near the gm'' null | the model's polynomial carries gm' and the IIP3 takes gm'^2 fed back through the model's own surroundings at 2 MHz and 1830 MHz (a current injected in M1's place: Ls, the cascode, the bias network, the board), so a gm'' near zero leaves a bounded figure | the model bench at ss_hot, where gm'' is 19 mS/V^2 (near its null): iip3_dbm +4.5 dBm, bounded; doc/two-tone.md sets the transistors' two-tone figure beside the model's at tt, ss_cold and ff_hot: the model reads 0.93 dB under the transistors at ss_cold and 0.10 and 1.27 dB over them at tt and ff_hot (ss_hot, the corner nearest the null, was not in the two-tone run) | closed |

## Planted faults

Each is a patch that signoff's [[fault]] applies to a copy of the project; signoff then reruns
the named row and passes only if the row fails.

| fault | patch | caught on |
|---|---|---|
| the start-up device's gate tied to VSS (circuit, bias cell) | `tests/faults/startup_never_fires.patch` | function_tt (signoff/saulna.toml) |
| M1B's drain vias shifted one strip (layout) | `tests/faults/m1b_drain_vias_shifted.patch` | LVS (signoff/lna_core.toml) |
| the bias cell's output mirror drawn as one copy instead of three (circuit, bias cell; moves the model) | `tests/faults/bias_output_copies_left_out.patch` | nf_915 (signoff/saulna.toml): 4.74 dB at ss_hot against 4.0 |

How the third moves the model: the model bench on the patched copy (`signoff sim
signoff/saulna.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`, extracted core, run
on 2026-12-24) against the same bench on the project as it stands (the same command):

| corner | M1, mA | fitted gm, mS | model gain, dB | model IIP3, dBm | gain error, dB |
|---|---|---|---|---|---|
| tt | 1.054 -> 0.363 | 12.95 -> 5.57 | 20.27 -> 14.93 | -2.0 -> -14.4 | 0.12 -> 0.28 |
| ss_cold | 0.754 -> 0.259 | 11.23 -> 4.67 | 19.58 -> 13.45 | -9.4 -> -16.9 | 0.11 -> 0.27 |
| ss_hot | 1.056 -> 0.367 | 11.06 -> 4.70 | 19.24 -> 13.29 | 4.5 -> -5.6 | 0.13 -> 0.31 |
| ff_cold | 1.126 -> 0.388 | 15.48 -> 6.71 | 20.20 -> 15.31 | -3.7 -> -16.7 | 0.11 -> 0.23 |
| ff_hot | 1.534 -> 0.532 | 14.78 -> 6.32 | 20.02 -> 14.97 | 0.5 -> -13.2 | 0.13 -> 0.29 |

The model follows the slip (its gain error stays under 0.32 dB), so the fault is caught by the
transistors' rows, not by the model's agreement; the model's own figures move by 5 to 6 dB of
gain and 8 to 13 dB of IIP3.
