# saulna design failures

These are the failures met while designing saulna, each with its cause and its fix. Figures
come from the schematic unless a note says otherwise.

## The replica stack had no headroom

The first VCAS stack, M4 as a diode on M3 as a diode, needed about 1.58 V at tt and 1.75 V at
ss_cold (scratch DC sweeps), over the 1.5 V budget, because two gate-source voltages near 0.8 V
were stacked. In the self-biased replica now used, IREF flows through Rc to M3's gate and then
down M4 and M3, so the stack needs VGS(M3) + IREF Rc, about 1.24 V at tt.

## Rc too small left the mirror in triode

With Rc near 5 kOhm, M3's drain sat at 78 mV and M1 ran at 1.26 mA instead of 1.0 (scratch
operating point at tt), because IREF Rc was under M3's saturation voltage. Rc is now 22 kOhm,
which puts M3's drain at 0.32 V and M1 at 1.08 mA.

## The mirror ratio differed from the width ratio

M1 carried 53 to 65 times M3's current instead of 50 in scratch operating points, because
those decks lacked `set ngbehavior=hsa` and the kit's binning took M1 as one 100 um device.
With the setting the pair reads exactly 50.0. Scratch decks now carry it in their `.spiceinit`
(`signoff` sets it itself).

## Layout stress and mismatch on a lone mirror finger

In the kit's stress model a lone 2.2 um M3 finger carries 38% less per micron when drawn, while
the 50-finger M1 carries 17% more, so M1 would run 1.67 mA at tt. Neither the schematic nor a
Magic extraction shows it, and the same finger set a gain sigma of 0.55 dB over 30 seeds. M3 is
now three of M1's fingers in the middle of M1's row and M4 one of M2's fingers in M2's row, with
IREF at 60 uA and the drawn sa, sb and sd in the schematic. M1 then runs at 1.04 mA at tt and
the gain sigma is 0.299 dB (startup and ac at tt, schematic, before the package was added).

## A resistor's temp= is not absolute in ngspice

A resistor given temp=16.85 produced the noise of 317 K rather than 290 K, because ngspice 45
adds the instance temperature to the nominal 27 C. The noise testbench's source resistor is
therefore noiseless, and rf.noise adds the noise of 50 ohms at 290 K.

## The first match was off in frequency and resistance

The budget's Lg of 56 nH and Ls of 2.3 nH tuned the input to 939 MHz with Re Zin of 58 ohms,
because the hand formula missed part of the gate's capacitance and the device's real part. Lg
of 60.5 nH and Ls of 1.9 nH gave 916.9 MHz and S11 under -18 dB on the schematic, until the
match was set again for the extracted core (see below).

## The load's ports came out in the symbol's order

The idd testbench read 12.3 mA at tt while the AC figures looked right. xschem takes a
subcircuit's port order from its symbol, so Rdq sat from OUT to ground. The symbol's pins now
follow the instance order, and `make netlists` refuses a leaf netlist whose ports differ from
`spice/saulna.spice`.

## The start-up held the reference low, then never let go

With the start-up device from pbias to nbias the reference settled at 0.7 uA at ss_cold, because
that tie made a second operating point. A later version left 45 nA in the start-up device at
ff_cold because its pull-up beat the release device. The start-up device MSU now sinks from
pbias to VSS and can only raise the current, and with a weaker pull-up and a W = 4 release
device the branch carries at most 13 pA once settled.

## A long pull-up failed the kit's model check at ss

ngspice stopped with a fatal model error (Pclm negative) on a W = 0.42, L = 20 pfet at ss,
because that bin's parameters go out of range there. Three L = 8 devices in series replace it.

## A save before .noise stopped the noise run

With `save v(out)` ahead of the noise line, ngspice 45 aborted the noise analysis ("no data
saved for Noise analysis"), because it applies the save list there too. The noise testbench
saves nothing before .noise.

## The VDD bond wire rang with the undamped decoupling

With the package in every testbench and 3.3 pF of MIM as the only decoupling, the ac testbench
read K = -0.603 at 1716 MHz and a gain of 16.82 dB at tt, against 20.96 dB on ideal rails, and
the tran testbench oscillated (schematic). The bond wire resonated with the 3.3 pF, and Ctank,
Rdq and the cascode gate's decoupling returned through the bouncing rails. The fix is a damped decoupling, Rdd (metal 1, 2.5 ohms) in series
with Mdc under Cdm (10.9 pF). A first Mdc of 23 pF gave K of at least 6.45 and a gain within
0.7 dB of the ideal rails at every corner. Mdc is now 72 fingers of 24 x 2 um (27.7 pF).

## The first drawn M1 had a gate resistance of 7.5 ohms

The first row A had one contact at each finger end and via stacks only at the row's ends.
Each end now has two contacts with a shorter poly neck, the met1 straps are taller, and ten via
stacks run along the row, which gives 3.0 ohms.

## A gate strap shorted RFG to VSS

LVS reported RFG and VSS as one net on an intermediate drawing, because row A's top gate straps
touched metal on row B's tap ring. The ring now carries metal only above the straps, and LVS
matches.

## The extracted transient was too slow

The tran testbench on the extracted core at tt ran over 16 minutes of CPU without finishing,
against 133 s on the schematic. Each of Mdc's 288 fingers was a device in the extraction, and
the deck held the step at 20 ps over 15 us. Mdc was redrawn with 72 fingers, and the largest
step was set to 50 ps, 22 points a cycle, which moved the gain by 0.07 dB (schematic, tt).

## The match set for the schematic was off on the extracted core

With the drawn core the input resonated at 879 MHz instead of 924 MHz, and S11 at tt read
-9.14 dB (ac testbench, extracted, Lg 60.5 nH, Ls 1.9 nH), because the extraction adds about
60 fF at the gate. Cdc, Lg and Ls were set once for the extracted core from a grid over the five
corners (`doc/match.md`). Lg 56 nH and Ls 2.4 nH were taken because their worst S11 is within
0.03 dB of the lowest (Ls 2.7 nH) with 0.4 dB more gain. A larger Cex did not narrow the spread
over the corners, because the MIM and the gate capacitance move against each other there. On
the schematic, Cex of 8 to 16 um a side moved the input between ss_cold and ff_cold by 5.2 to
7.8%, so Cex stays 13 um.

## The gain's mismatch sigma misses its aim on the extracted core

gain_915_mismatch reads a sigma of 0.42 dB over 30 seeds at tt on the extracted core, against
0.299 dB on the schematic before the package and an aim of 0.3 dB. Over 30 startup seeds M1's
current varies by 10.7% and IREF by 2.1% (`signoff sim signoff/saulna.toml startup --corner tt
--samples 30`, extracted), so the mirror ratio carries most of it. M3's three fingers give
3.5 mV of threshold sigma, and M1's current moves 1.25% a mV (a scratch operating point), which
accounts for less than the seeds show. The rest was not traced. It is not fixed, because halving
M3's share needs twelve fingers and 240 uA of IREF, far over the 0.1 mA bias budget.

## The metal-1 resistor model ignores tref

ngspice warns "unrecognized parameter (tref) - ignored" on the kit's
sky130_fd_pr__res_generic_m1 model in every run with Rdd. Its tc1 then counts from 27 C instead
of 30 C, so Rdd reads about 1% low, well within its spread over the corners. It is left as it
is.

## OpenVAF compiled some capacitances wrongly

The model testbench's check of the compiled model failed with a misfit of 110, because IREF's
self-admittance came out with the wrong sign. Written as one `ddt()` contribution a branch, the
model then lost CO from OUT to VSS. A small module of two such branches compiled correctly, and
the fault was not traced inside OpenVAF. `model/saulna.va` writes its capacitances as one charge
a node (`I(n, VSS) <+ ddt(q_n)`), and the check reads 4.9e-9.

## The model needed the cascode node d1

A fit with M1 as gm and gmb into an ideal cascode left 8 to 13% on the source and drain entries
at 915 MHz, because d1 moves almost a volt per volt of the gate. The model now carries d1 with
M1's gds and M2's gm, gds and gmb, and scales the DC sweep's polynomial by
1 + gds1 / (g2 + gds2 + gmb2) into M1's own. The largest misfit left is 0.27 on SRC's coupling
to IREF.

## A bias slip that doubles M1's current is not caught

The first slip tried as the model's planted fault gave the bias cell's output mirror its three
copies twice. M1 rose from 1.05 to 2.02 mA at tt, yet every ac row stayed met at the five
corners (idd, model and ac on a patched copy, extracted core), because the amplifier has margin
for more current. The planted fault is therefore the opposite slip, the copies left out.

## Two-tone products were off by up to 11 dB

With the default tolerances the third-order products of the two-tone run (extracted core, tt,
-40 dBm) moved by up to 9 dB between two largest steps, and with reltol 1e-5 they read 11 dB
high, while the floor bins showed nothing. Uneven time steps moved the products, which was not
traced further inside ngspice. `benches/two_tone.sp` runs with reltol 1e-6, vntol 1e-9 and
trtol 7000, which keep the step even at 25 ps, and the record checks its lowest level at half
the step.
