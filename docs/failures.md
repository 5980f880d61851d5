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

## The mirror's ratio was not the ratio of widths
- Seen: M1 (50 fingers of 2 um) against M3 (one 2 um finger) at the same gate and drain
  voltages carried 53 to 65 times M3's current, not 50 (scratch operating points at tt; the
  ratio moves with the drain voltages and with how many fingers share their diffusions).
- Cause: the kit's model gives a single finger with its own source and drain ends less current
  per micron than a finger inside a 50-finger device.
- Fix: M3's width is set by simulation, 2.2 um, for 1.0 mA from 20 uA at tt: the startup
  bench reads 0.98 mA at tt, 0.94 mA at 1.62 V and 1.01 mA at 1.98 V (tt, schematic).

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
