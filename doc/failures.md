# saulna: design failures

Each failure met while designing, with its cause and its fix. Figures are from the schematic
(xschem leaves, kit models as signoff loads them) unless a line says otherwise.

## The architecture's replica stack had no headroom
- Seen: the plan's VCAS stack, M4 as a diode on M3 as a diode, needs VGS(M3) + VGS(M4): about
  1.58 V at tt and 1.75 V at ss_cold (M4's source sits at M3's drain, so M4 has body effect;
  an nfet_01v8_lvt of W = 8 um still needed 0.76 V at ss_cold). With the PMOS output's
  saturation voltage on top, that is over the 1.5 V budget at 1.62 V (scratch DC sweeps of the
  stack alone, tt and ss_cold).
- Cause: two stacked VGS, each near 0.8 V at L = 0.15 um and low density.
- Fix: a wide-swing, self-biased replica. IREF flows into VCAS, through Rc to M3's gate (GY),
  then down M4 and M3. M3's drain then sits at VCAS - VGS(M4), and the stack needs
  VGS(M3) + IREF Rc: about 1.24 V at tt (VCAS from the startup bench's operating point, IREF
  20 uA, Rc 22 kOhm). M4 stays saturated while IREF Rc is under its threshold.

## Rc too small: the mirror device in triode
- Seen: the first cut of Rc (res_high_po W = 0.69, L = 10, about 5 kOhm) left M3's drain at
  78 mV; M3 in triode needed 0.84 V of gate drive and M1 ran at 1.26 mA instead of 1.0
  (scratch operating point at tt with an ideal 20 uA).
- Cause: IREF Rc (0.1 V) was less than M3's saturation voltage plus the gap between VGS(M4)
  and the drop it must leave.
- Fix: Rc = 22 kOhm (L = 47 um): M3's drain at 0.32 V, M1's drain at 0.40 V, M1 at 1.08 mA.

## The mirror's ratio was not the ratio of widths (a scratch-deck fault, corrected)
- Seen: M1 (50 fingers of 2 um) against M3 (one 2 um finger) at the same gate and drain
  voltages carried 53 to 65 times M3's current, not 50 (scratch operating points at tt), and
  this note first put that on the finger ends.
- Cause: those scratch decks ran without `set ngbehavior=hsa`, so the kit's binning took M1 as
  one 100 um wide device instead of 50 fingers of 2 um. The same pair at the same bias (0.75 V
  gate, 0.4 V drain, tt, sa = sb = sd = 0) reads 68.9 without it and exactly 50.0 with it
  (a scratch operating point run both ways). The finger ends were not the cause.
- Fix: scratch decks carry `set ngbehavior=hsa` in their .spiceinit (signoff sets it itself).
  The 2.2 um M3 of the first cut was sized on signoff's runs and was right there; it is gone
  now: M3 is three of M1's own fingers inside M1's row (see "The mirror on layout stress").

## The mirror on layout stress and mismatch
- Seen: the design review's second round ("saulna plan: design review", DR12 and DR13) found
  that the lone 2.2 um M3 finger, given the diffusion lengths it would have when drawn
  (sa = sb = 0.29 um, sd = 0.28 um), carries 38% less per micron in the kit's stress model
  while the 50-finger M1 carries 17% more: M1 would run 1.67 mA at tt. Neither the schematic
  (sa = sb = sd = 0) nor a Magic extraction (which leaves them out) would show it. The gain
  over 30 mismatch seeds at tt read sigma 0.55 dB, most of it from that single M3 finger.
- Cause: a mirror of unlike devices: a lone finger beside a 50-finger array sees other stress,
  and its small area gives a large threshold mismatch.
- Fix: M3 is three fingers of M1's own 2 um width in the middle of M1's row (one continuous
  diffusion, dummy fingers at the ends and between the groups), and M4 one finger of M2's 3 um
  in M2's row, at M2's current density; IREF rises to 60 uA (the bias cell's output is three
  copies of its mirror). The schematic carries each group's drawn sa, sb and sd. On the
  schematic at tt: M1 1.04 mA from IREF 61.2 uA (ratio 17.0 against the 16.7 of the finger
  count), 1.00 mA at 1.62 V and 1.07 mA at 1.98 V; gain over the 30 seeds 20.16 to 21.44 dB,
  sigma 0.299 dB (`signoff sim signoff/saulna.toml startup --corner tt` with and without
  `--at vdd=1.62,1.98`, and `signoff sim signoff/saulna.toml ac --corner tt --samples 30`,
  before the package was added to the benches).

## A resistor's temp= in ngspice is not an absolute temperature
- Seen: a 50-ohm resistor given temp=16.85 made the noise of a resistor at 317 K, not 290 K,
  at circuit temperatures of 27 and 125 C alike (scratch .noise runs of a lone resistor).
- Cause: ngspice 45 took the instance temperature as an offset added to the nominal
  temperature (27 C), not as the temperature itself.
- Fix: the noise bench's source resistor is noiseless (noisy=0) and rf.noise adds the noise of
  a 50-ohm source at exactly 290 K, 4 k 290 Rs |Av|^2 at the output. The test with a matched
  resistive pad (noise figure equals its loss) covers the sum.

## The input match from the plan's numbers was off in frequency and resistance
- Seen: Lg = 56 nH and Ls = 2.3 nH (the budget's values) put the input's resonance at 939 MHz
  with Re Zin = 58 ohms (ac bench, tt, ideal 20 uA reference).
- Cause: the budget's hand formula missed part of the gate's capacitance and the input
  device's real part; R(Lg) also grows with Lg.
- Fix: Lg = 60.5 nH (11.6 ohm of loss), Ls = 1.9 nH (0.36 ohm): f_in 916.9 MHz and S11 under
  -18 dB across the band at tt (ac bench at tt with the bias cell). The match is one fixed set
  at every corner, to be set again for the extracted core.

## The load's ports came out in the symbol's order
- Seen: the supply current read 12.3 mA at tt (idd bench) while the AC figures looked right.
- Cause: xschem takes a subcircuit's port order from its symbol, not from the schematic's pins;
  the symbol listed VDD VSS OUT, the IP top instantiates OUT VDD VSS, so Rdq sat from OUT to
  ground and drew 11 mA through Lload (an AC ground either way, so the AC benches hid it).
- Fix: the symbol's pins are in the instance order, and `make netlists` now refuses a leaf
  netlist whose ports differ from the order spice/saulna.spice uses. Idd is 1.04 mA at tt.

## The bias: a start-up that held the reference low, then one that never let go
- Seen: with the start-up device from pbias to nbias, the reference settled at 0.7 uA at
  ss_cold; with a single W = 0.42, L = 8 pull-up and a W = 2 release device, the start-up
  device still carried 45 nA at ff_cold (the bias cell's own scratch benches at the five
  corners).
- Cause: tying pbias to nbias made a second operating point where VSG(P) + VGS(N) = VDD; the
  pull-up's 2.2 uA at ff_cold beat the release device.
- Fix: the start-up device MSU sinks from pbias to VSS, so it can only raise the current; the
  pull-up is three W = 0.42, L = 8 devices in series and the release device is W = 4. The
  start-up branch now carries at most 13 pA once settled (same benches).

## The bias: a long pull-up failed the kit's model check at ss
- Seen: ngspice stopped with a fatal model error (Pclm negative) for a W = 0.42, L = 20 pfet
  at the ss corner.
- Cause: that size falls in a bin of the kit's model whose parameters go out of range at ss.
- Fix: three W = 0.42, L = 8 devices in series.

## A save before .noise stopped the noise run
- Seen: with `save v(out)` ahead of the `noise` line, ngspice 45 aborted the noise analysis
  ("no data saved for Noise analysis"), and the noise bench printed no figure (noise bench, tt).
- Cause: ngspice 45 applies a save list in force to the noise analysis too, which then had no
  data to keep (its own message); the rule behind it was not studied further.
- Fix: the noise bench saves nothing before .noise and saves only OUT for its AC run of Av.

## The package: the VDD bond wire rang with the core's undamped decoupling (DR11)
- Seen: with the package in every bench (`spice/board.spice`: the supply's 0.5 ohm and 100 nF
  on the board, a 2 nH VDD bond wire of 0.1 ohm, a 0.5 nH VSS downbond, Lload back to the
  board's VDD, the mixer's 0.3 pF to the chip's VSS) and Cd (3.3 pF MIM) as the core's only VDD
  decoupling, the ac bench at tt read K = -0.603 at 1716 MHz (|delta| 1.05) and a gain of
  16.82 dB against 20.96 dB on ideal rails; at the other four corners K read -0.42 to -0.67 near
  1.64 to 1.80 GHz and the gain 14.5 to 17.7 dB. The tran bench at tt gave no figure: OUT was
  not a settled 915 MHz tone (fit residual 1.27 V against 5.3 mV), the amplifier oscillated.
  (Schematic; `signoff sim signoff/saulna.toml ac --corner tt --samples 0`, and the same at the
  other corners and for tran, on the core with Cd.)
- Cause: the VDD bond wire resonates with the 3.3 pF near 1.8 GHz with nothing to damp it;
  Ctank and Rdq return to the chip's VDD through it, and the cascode gate's decoupling rides on
  the chip's VSS, which bounces on the downbond (the path of the feedback was not traced
  further).
- Fix: Cd replaced by a damped decoupling from VDD to VSS: Rdd, a metal-1 resistor of 3 x 60
  um (2.5 ohms at tt), in series with Mdc, MOS capacitance under Cdm, six 30 x 30 um MIM units
  (10.9 pF). Mdc was first 288 nfet_01v8 fingers of 5 x 2 um (23 pF, 0.43 ohm of channel at tt,
  which the kit's model leaves out and Rdd's sizing counts): K at least 6.45 at every corner and
  gain 20.39 to 21.31 dB, within 0.7 dB of the ideal-rail gain at each corner (ac bench,
  schematic, the five corners). With 0.9 ohm more in series before Mdc's gate, K stayed at 7.4
  or more (a copy of the ac bench with that resistor, schematic, five corners). Mdc is now 72
  fingers of 24 x 2 um (27.7 pF, about 1 ohm of channel and gate poly; see "The extracted core's
  transient was too slow"). The sweep of K against the bond wires is `doc/package.md` (`make package-sweep`).

## The first drawn M1 had one contact row a finger end and a gate resistance of 7.5 ohms
- Seen: the first drawing of row A had one licon at each finger end and via stacks to the gate
  plate only at the row's ends: about 7.5 ohms by the arithmetic on the drawing, against the
  3 ohms aimed at (the review's second round, DR14, put 0.4 dB of noise figure on 9.5 ohms).
- Cause: each finger end's single licon (152 ohms) and the long met1 straps fed from the ends.
- Fix: two licons on each finger end with a shorter poly neck, taller met1 straps and ten via
  stacks along the row: Rg 3.0 ohms, with its arithmetic in `spice/saulna.spice`.

## A gate strap touched the tap ring: RFG shorted to VSS
- Seen: an intermediate drawing had row A's top gate straps touching the metal on row B's tap
  ring sides; LVS (signoff's Magic and netgen run) reported RFG and VSS as one net.
- Cause: metal of the tap ring ran at the height of the straps.
- Fix: those sides of the ring carry metal only above the straps; LVS matches.

## The extracted core's transient was too slow
- Seen: the tran bench on the extracted core at tt ran over 16 minutes of CPU without finishing,
  against 133 s on the schematic (`signoff sim signoff/saulna.toml tran --corner tt`, with and
  without `--schematic`); the extracted core held 366 MOS devices, 288 of them Mdc's fingers.
  A copy of the same run with Mdc's 288 fingers merged into one device and a largest step of
  50 ps took 159 s.
- Cause: every drawn finger is a device in Magic's extraction, and the tran deck held the
  largest step at 20 ps (ngspice takes the smaller of tstep and the span over 50) over all of
  its 15 us of ramp and settling.
- Fix: Mdc redrawn as 72 fingers of 24 x 2 um, one unit of 12 under each MIM tile (150 MOS
  devices in the extracted core, the same gain within 0.07 dB in core_ac at tt), and the tran
  deck's largest step set to 50 ps, 22 points a cycle of the tone (the gain read 0.07 dB above
  the 20 ps run, schematic, tt: 20.33 against 20.25 dB).

## The match set for the schematic was off on the extracted core (DR6)
- Seen: with the drawn core in place of the schematic and its wire estimates, the input
  resonated at 879 MHz instead of 924 MHz and S11 at tt read -9.14 dB, over the -10 dB of the
  typical row (`signoff sim signoff/saulna.toml ac --corner tt`, extracted, the schematic's
  match Lg 60.5 nH, Ls 1.9 nH). At the corners on the schematic with the package the worst S11
  had been -8.45 dB, at ff_cold.
- Cause: the extraction adds about 60 fF at the gate (32 fF of it to SRC) over the schematic's
  estimates, and the capacitor corners move the input by about 3.5% either way (the MIM's
  capacitance moves 11.5% with the kit's cap corner and Cex is most of the gate's capacitance).
- Fix: Cdc, Lg and Ls set once for the extracted core with the package, from a grid over the
  five corners (`sweeps/match.py`, `doc/match.md`): Lg 56 nH and Ls 2.4 nH, Cdc 4 pF. S11 is
  -19.55 dB at tt and -10.45 dB at worst (ss_cold), so the aim of -10 dB at every corner is met.
  The hint that more of the gate's capacitance in Cex would narrow the spread did not hold here:
  on the schematic, Cex of 8, 11, 13 and 16 um a side moved the input between ss_cold and
  ff_cold by 5.2, 6.6, 7.1 and 7.8% of its frequency (copies of the core's netlist with only Cex
  changed, ac bench at tt, ss_cold and ff_cold). In the locked corners the MIM and the MOS gate
  capacitance move against each other (ss with high capacitors, ff with low), so more MIM widens
  the spread; Cex stays 13 um.

## The gain's mismatch sigma: the 0.3 dB aim is not met on the extracted core
- Seen: gain_915_mismatch over 30 seeds at tt reads sigma 0.42 dB on the extracted core (19.26
  to 20.95 dB, the sign-off run), against 0.299 dB on the schematic before the package and the
  aim of 0.3 dB; 3 sigma, 1.26 dB, is inside the architecture's budget of 1.5 dB. Over 30 seeds
  of the startup bench at tt, M1's current varies by 10.7% (sigma) and IREF by 2.1%, so the
  mirror's ratio carries most of it (`signoff sim signoff/saulna.toml startup --corner tt
  --samples 30`, extracted).
- Cause: M3's three fingers hold 0.9 um2 of gate; the kit's threshold mismatch, 3.36 mV um over
  the root of the area, gives 3.5 mV, and M1's current moves 1.25% for each mV of it at the bias
  point (a scratch operating point of the stack with a 5 mV offset in each gate in turn: M1
  -6.1%, M3 +6.3%, M2 -0.4%, M4 +0.4%, IREF +1% for +1%). The seeds of the extracted core read
  more than this sum of threshold terms gives; that difference was not traced.
- Not fixed: halving M3's share needs four times its area, twelve fingers at 240 uA of IREF,
  far over the bias budget of 0.1 mA. It stays as a recorded miss of the aim, not of a row.

## The kit's metal-1 resistor model: tref ignored
- Seen: ngspice warns "unrecognized parameter (tref) - ignored" on the kit's
  sky130_fd_pr__res_generic_m1 model (every run with Rdd).
- Cause: the model card gives tref = 30, which ngspice's r model does not take; its tc1 of
  3.2e-3 per K then counts from the nominal 27 C.
- Effect: Rdd reads about 1% low at every temperature (3 K of tc1), within its spread over the
  corners (1.7 to 3.9 ohms); left as it is.

## OpenVAF: capacitances in the core's model compiled with a wrong sign or dropped
- Seen: the model bench's check of the compiled model (check.sp: the Verilog-A core alone, its
  Y-matrix at 915 MHz against model/fit.py's own linearisation) failed with a misfit of 110:
  IREF's self-admittance came out as -jwCI instead of +jwCI, and a +jwCI appeared from OUT to
  IREF. Written as `I(IREF, VSS) <+ ddt(CI * V(IREF, VSS))` for every branch, the same check
  then lost CO from OUT to VSS (misfit 0.33).
- Cause: the compiled code of OpenVAF (the version installed here) for a module with many
  branch-wise `C * ddt(V(a, b))` contributions: a small module of two such branches, compiled
  apart, was right, so the fault lies with the combination, not with one statement. Not traced
  further inside OpenVAF.
- Fix: model/saulna.va writes its capacitances as one charge a node (`I(n, VSS) <+ ddt(q_n)`,
  each q_n the sum of that node's capacitances times their voltages); the check then reads
  4.9e-9. The check stays in the bench, so a compiled model that departs from its equations
  by more than 1e-3 stops every run.

## The core's model: the cascode's node d1 had to be in it
- Seen: the first fit of the core's Y-matrix with M1 as gm and gmb into an ideal cascode left
  8 to 13% on the source and drain entries at 915 MHz and put gmb near zero; with M1's output
  conductance and gm held at the DC sweep's value, the same.
- Cause: d1 moves almost a volt per volt of the gate (the core at tt: -0.96 from RFG, +0.81
  from IREF, at 1 MHz), so M1's gds (0.95 mS) and the cascode's body effect (1.3 mS) both act;
  the DC sweep's gm is M1's own over 1 + gds1 / (g2 + gds2 + gmb2) = 1.07.
- Fix: the model carries d1 with M1's gds, and M2's gm, gds and gmb; the conductances come
  in closed form from the Y-matrix and d1's voltages at 1 MHz (fit.conductances), the
  capacitances by a least-squares fit at 915 MHz, and the DC sweep's polynomial is scaled by
  that factor into M1's own. The largest misfit left at 915 MHz is 0.27 on SRC's coupling to
  IREF, 0.77 mS; the gain error is 0.11 to 0.13 dB at the five corners.

## The second planted circuit fault: a slip that doubles M1's current is not caught
- Seen: the first slip tried for the model's fault, the bias cell's output mirror given its
  three copies twice (MPO with mult = 3 on top of W = 3 x 80 um), took M1 from 1.05 to 2.02 mA
  at tt (IREF is held back by the PMOS output's headroom), Idd to 2.18 mA, and every row of the
  ac bench stayed met at the five corners (worst S11 -7.6 dB at ff_cold against -6); the model
  moved (gain 22.5 dB, IIP3 -3.9 dBm at tt). Runs on a patched copy: `signoff sim
  signoff/saulna.toml idd model ac`, extracted core.
- Cause: the amplifier has margin for more current: more gm raises the gain and Rin, and the
  fixed match holds S11 within -6 dB.
- What stands: the fault is the opposite slip, the copies left out (MPO one copy): M1 at 0.36
  mA, and nf_915 at ss_hot 4.74 dB against 4.0, which signoff catches.

## The two-tone transient: third-order products off by up to 11 dB with the default tolerances
- Seen: with ngspice's default tolerances the products of the two-tone run (914 and 916 MHz,
  extracted core, tt, -40 dBm a tone) moved by up to 9 dB between two largest steps; with
  reltol 1e-5 they read 11 dB high. The floor bins (911 to 919 MHz at odd MHz) did not show
  it: the error lands on the products themselves.
- Cause, traced only this far: under the looser tolerances the simulator's time steps were
  uneven, and the products moved with the step; inside ngspice it was not traced.
- Fix: benches/two_tone.sp runs with reltol 1e-6, vntol 1e-9 and trtol 7000, which hold the
  step even at the largest step of 25 ps; the record reruns the lowest level at 12.5 ps and
  fails if a tone moves by over 0.3 dB (it moved the products by 0.11 and 0.13 dB).
