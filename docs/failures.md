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
  um (2.5 ohms at tt), in series with Mdc, MOS capacitance of 288 nfet_01v8 fingers of 5 x 2
  um (23 pF), under Cdm, six 30 x 30 um MIM units (10.9 pF); 34 pF and about 3 ohms with Mdc's
  channel (0.43 ohm at tt, which the kit's model leaves out and Rdd's sizing counts). The loop
  of both wires now resonates near 0.55 GHz, damped: K at least 6.45 at every corner and gain
  20.39 to 21.31 dB, within 0.7 dB of the ideal-rail gain at each corner (ac bench, schematic,
  the five corners). With 0.9 ohm more in series before Mdc's gate, above its channel's worst,
  K stays at 7.4 or more (a copy of the ac bench with that resistor, schematic, five corners).
  The sweep of K against the bond wires is `docs/package.md` (`make package-sweep`).
