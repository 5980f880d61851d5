# saulna: review table

The plan's design review (the document "saulna plan: design review") found ten faults, DR1 to
DR10, and the plan was mended before any circuit existed. Each line below names the test, row or
run of this project that shows the fault closed, or says what is still open. "Schematic" means
the leaf cells as drawn in xschem, simulated with estimated wire loads; no block is drawn in
layout yet.

| finding | what the project does | shown by | state |
|---|---|---|---|
| DR1 Cex on the IREF wire | Cex (cap_mim_m3_1) sits from M1's gate (RFG) to SRC in `cells/lna_core.sch`; the IREF/VCAS node carries only Rc, M4's gate, M2's gate and its decoupling | the core's schematic and its netlist (`make netlists`: `XCex RFG SRC`); rows gain_915 and s11_band_tt from the ac bench at tt | closed on the schematic |
| DR2 gate bias settling through Rbias into the DC block | Cdc = 4 pF in the series resonance (`spice/board.spice`); Rbias about 64 kOhm, so Rbias (Cdc + Ct) is about 0.3 us | row bias_startup (startup bench) at every corner: t90 7.8 to 9.4 us, the longest at ss_cold (1.62 V, -40 C), in the sign-off run of 2026-12-23, schematic | closed on the schematic |
| DR3 start-up judged against its own end | the startup bench runs to 40 us and rf.startup prints no figure when M1's settled current is under half of 1.0 mA or the start-up branch carries over 1% of IREF; the tran rows start from a supply ramp | the planted fault "start-up never fires" (`tests/faults/startup_never_fires.patch`), caught by signoff on row function_tt; pytest cases of rf.startup (never starts, start-up still on). Without its start-up device the reference stays at zero current at tt, ss_cold and ff_cold; at the hot corners junction leakage starts it late, IREF reaching 10 uA at 54 us (ff_hot) and 146 us (ss_hot), far past the row's 12 us (a 300 us supply-ramp run of the bias cell alone, schematic, outside CI) | closed |
| DR4 a 50-ohm port on OUT | the ac bench drives each port with an AC current (no DC path, no load), gain = 2 Z21/(Z11 + 50) and S11 from Z11 with only the mixer's 0.3 pF on OUT; a linear sweep holds 902, 915 and 928 MHz | pytest: an RC two-port read open and with 50 ohms on its output; the ac bench's printed S11 at both band edges | closed |
| DR5 Rin and tuning without the gate-to-ground capacitance | the match was set by simulation of the whole input (pads, wire estimates, Cgd, Cex), not by the hand formula alone: Lg 60.5 nH, Ls 1.9 nH | f_in_mhz printed by the ac bench at tt; S11 at both band edges | closed on the schematic |
| DR6 the fixed match tuned to the schematic | the core is not drawn yet; the match is set for the schematic at tt for now | rows s11_band_tt and s11_band on the extracted core | open: comes with the drawn core (pending) |
| DR7 the mirror did not set M1's current | replica stack: M4 (M2's current density) on M3 sets VCAS, so M1's drain sits at M3's; Rc between VCAS and M3's gate gives the stack its headroom (see the design notes) | the startup bench's id1_ma at tt: 0.946 mA at 1.62 V, 0.980 mA at 1.8 V, 1.010 mA at 1.98 V (`signoff sim signoff/saulna.toml startup --corner tt --at vdd=1.62,1.98`, schematic), within 10% of 1.0 mA | closed on the schematic |
| DR8 noise budget without the load, Rg never simulated | `spice/saulna.spice` carries Rg estimated from M1's finger geometry; Rdq and Rbias are res_high_po, whose noise .noise reports | the noise bench's list of contributions (rf.noise), with Rg, Rbias and Rdq in it | closed on the schematic |
| DR9 IIP3 from a one-point cubic term | the model and its fit are not built yet | the model bench and the recorded two-tone run | open: comes with the model (pending) |
| DR10 Ls resonating with the source node below 6 GHz | SRC carries the pad (60 fF estimate), a wire estimate (10 fF) and M1's source junctions, under the 0.15 pF budget | row k_min at every corner, 10 MHz to 6 GHz: 45 to 92, 70 at ff_cold (sign-off run of 2026-12-23, schematic) | closed on the schematic; to be shown again on the extracted core |
