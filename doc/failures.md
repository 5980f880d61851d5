# saulna design failures

These are the failures met while designing saulna, each with its cause and its fix. Figures
come from the schematic unless a note says otherwise.

## The replica stack had no headroom

The first VCAS stack, M4 as a diode on M3 as a diode, stacked two gate-source voltages near
0.8 V and needed about 1.58 V at tt and 1.75 V at ss_cold, over the 1.5 V budget. The self-biased replica
now used, IREF through Rc to M3's gate and down M4 and M3, needs about 1.24 V at tt.

## Rc too small left the mirror in triode

With Rc near 5 kOhm, IREF Rc was under M3's saturation voltage, M3's drain sat at 78 mV and M1
ran at 1.26 mA instead of 1.0. Rc of 22 kOhm puts M3's drain at 0.32 V and M1 at 1.08 mA.

## The mirror ratio differed from the width ratio

Scratch decks gave M1 53 to 65 times M3's current instead of 50, because without
`set ngbehavior=hsa` the kit's binning took M1 as one 100 um device. With it the ratio is 50.0,
and scratch decks now set it in their `.spiceinit` (`signoff` sets it itself).

## Layout stress and mismatch on a lone mirror finger

In the kit's stress model a lone 2.2 um M3 finger carries 38% less per micron when drawn and the
50-finger M1 17% more, so M1 would run 1.67 mA at tt, which neither the schematic nor a Magic
extraction shows. M3 is now three of M1's fingers in the middle of M1's row and M4 one of M2's,
with IREF at 60 uA and the drawn sa, sb and sd in the schematic. M1 then runs at 1.04 mA at tt,
and the gain sigma over 30 seeds fell from 0.55 to 0.299 dB (before the package was added).

## A resistor's temp= is not absolute in ngspice

ngspice 45 adds a resistor's temp= to the nominal 27 C, so temp=16.85 gave the noise of 317 K.
The noise testbench's source resistor is noiseless, and rf.noise adds the noise of 50 ohms at
290 K.

## The first match was off in frequency and resistance

The budget's Lg of 56 nH and Ls of 2.3 nH tuned the input to 939 MHz with Re Zin of 58 ohms,
because the hand formula missed part of the gate's capacitance and the device's real part. Lg
of 60.5 nH and Ls of 1.9 nH gave 916.9 MHz and S11 under -18 dB, until the match was set again for the extracted
core.

## The load's ports came out in the symbol's order

The idd testbench read 12.3 mA at tt, because xschem takes a subcircuit's port order from its
symbol and Rdq sat from OUT to ground. The symbol's pins now follow the instance order, and
`make netlists` refuses a leaf netlist whose ports differ from `spice/saulna.spice`.

## The start-up held the reference low, then never let go

A start-up device from pbias to nbias made a second operating point at 0.7 uA (ss_cold), and a
later version left 45 nA flowing at ff_cold because its pull-up beat the release device. MSU
now sinks from pbias to VSS, and with a weaker pull-up and a W = 4 release device the branch
carries at most 13 pA once settled.

## A long pull-up failed the kit's model check at ss

ngspice stopped with a fatal model error (Pclm negative) on a W = 0.42, L = 20 pfet at ss,
outside its bin's range. Three L = 8 devices in series replace it.

## A save before .noise stopped the noise run

ngspice 45 aborted the noise analysis with `save v(out)` ahead of the noise line, because it
applies the save list there too. The noise testbench saves nothing before .noise.

## The VDD bond wire rang with the undamped decoupling

With the package added and 3.3 pF of MIM as the only decoupling, the bond wire resonated with
it. The ac testbench read K = -0.603 at 1716 MHz and a gain of 16.82 dB at tt against 20.96 dB
on ideal rails, and the tran testbench oscillated. The decoupling is now damped, Rdd (metal 1,
2.5 ohms) in series with Mdc under Cdm (10.9 pF). A first Mdc of 23 pF gave K of at least 6.45
and a gain within 0.7 dB of ideal rails at every corner, and Mdc is now 72 fingers of
24 x 2 um (27.7 pF).

## The first drawn M1 had a gate resistance of 7.5 ohms

Row A had one contact at each finger end and via stacks only at the row's ends. Two contacts at
each end with a shorter poly neck, taller met1 straps and ten via stacks along the row give
3.0 ohms.

## A gate strap shorted RFG to VSS

LVS found RFG and VSS as one net, because row A's top gate straps touched metal on row B's tap
ring. The ring now carries metal only above the straps.

## The extracted transient was too slow

The tran testbench on the extracted core ran over 16 minutes of CPU at tt without finishing,
against 133 s on the schematic, because each of Mdc's 288 fingers was a device and the step was
held at 20 ps over 15 us. Mdc now has 72
fingers and the largest step is 50 ps (22 points a cycle), which moved the gain by 0.07 dB.

## The match set for the schematic was off on the extracted core

The extraction adds about 60 fF at the gate, so the input resonated at 879 MHz instead of
924 MHz and S11 at tt read -9.14 dB (extracted, Lg 60.5 nH, Ls 1.9 nH). The match was set again
from a grid over the five corners (`doc/match.md`). Lg 56 nH and Ls 2.4 nH were taken, because
their worst S11 is within 0.03 dB of the lowest (Ls 2.7 nH) with 0.4 dB more gain. Cex stays
13 um, because the MIM and the gate capacitance move against each other over the corners (8 to
16 um a side moved the input between ss_cold and ff_cold by 5.2 to 7.8%).

## The gain's mismatch sigma misses its aim on the extracted core

gain_915_mismatch reads a sigma of 0.42 dB over 30 seeds at tt on the extracted core, against
0.299 dB on the schematic before the package and an aim of 0.3 dB. Over 30 startup seeds M1's
current varies by 10.7% and IREF by 2.1% (`signoff sim signoff/saulna.toml startup --corner tt
--samples 30`, extracted), so the mirror ratio carries most of it. M3's three fingers give
3.5 mV of threshold sigma and M1's current moves 1.25% a mV, which accounts for less than the
seeds show, and the rest was not traced. It is not fixed, because halving M3's share needs
twelve fingers and 240 uA of IREF, far over the 0.1 mA bias budget.

## The metal-1 resistor model ignores tref

ngspice warns "unrecognized parameter (tref) - ignored" on the kit's
sky130_fd_pr__res_generic_m1 model. Rdd's tc1 then counts from 27 C instead of 30 C and Rdd
reads about 1% low, well within its spread over the corners, and it is left as it is.

## OpenVAF compiled some capacitances wrongly

The check of the compiled model failed with a misfit of 110, because IREF's self-admittance came
out with the wrong sign. Written as one `ddt()` a branch, the model then lost CO from OUT to
VSS, although a small module of two such branches compiled correctly. `model/saulna.va` writes
one charge a node (`I(n, VSS) <+ ddt(q_n)`), and the check reads 4.9e-9. The fault was not
traced inside OpenVAF.

## The model needed the cascode node d1

A fit into an ideal cascode left 8 to 13% on the source and drain entries at 915 MHz, because d1
moves almost a volt per volt of the gate. The model now carries d1 with M1's gds and M2's gm,
gds and gmb, and scales the DC sweep's polynomial by 1 + gds1 / (g2 + gds2 + gmb2). The largest
misfit left is 0.27 on SRC's coupling to IREF.

## A bias slip that doubles M1's current is not caught

Giving the bias cell's output mirror its three copies twice raised M1 from 1.05 to 2.02 mA at
tt, yet every ac row stayed met at the five corners (extracted core), because the amplifier has
margin for more current. The planted fault is the opposite slip, the copies left out.

## Two-tone products were off by up to 11 dB

With the default tolerances the two-tone products (extracted core, tt, -40 dBm) moved by up to
9 dB between two largest steps, and with reltol 1e-5 they read 11 dB high, while the floor bins
showed nothing. Uneven time steps moved them, which was not traced inside ngspice.
`benches/two_tone.sp` runs with reltol 1e-6, vntol 1e-9 and trtol 7000, which keep the step
even at 25 ps, and the record checks its lowest level at half the step.
