# saulna design failures

Each note gives a failure met in the design, its cause and its fix, so you can avoid it. Figures
come from the schematic unless a note says otherwise.

## Bias and mirror

**A lone mirror finger carried 38% less when drawn.** The kit's stress model moves a lone
finger's current. M3 is three of M1's fingers inside M1's row, with the drawn sa, sb and sd in
the schematic.

## Power-down

**CHARGE fired on PD's fall only.** The timer was precharged to VDD in power-down, so a supply
that rose with PD low found it run out, and the gate charged through Rbias: t90 2.03 us at
ss_cold after a 100 ns supply step. PD now holds the timer at VSS and it charges from VDD while
running, so both edges start it from VSS. MTC is a PMOS gate over an n-well on VSS, because an
NMOS gate in depletion below 0.5 V cut CHARGE to 0.39 us at ss_cold.

**Mcharge barely conducts at ss_cold.** Both its ends sit near 0.83 V, so the wake there is
the slowest. A match with Cdc 6.2 pF woke in 1.50 us at ss_cold, so the 915 MHz set holds 3 pF.

## Pads and ratings

**The kit's diode card stalled every transient.** The combined card sets rs_int to 600e-12, a
5e-11 ohm series resistance whose inner node left startup, tran and wake with "timestep too
small", and moved core_ac by 2 dB without a warning. Each pad diode passes rs_int = 0, as the
kit's own parasitic diodes do, in the schematic and in the project's extraction of `lna_pads`.

**SRC's diodes at 2 kV took SRC over 0.16 pF.** Magic puts about 0.6 fF a micron of stripe on
the metal beside each junction, and SRC read about 161 fF in all. Stripes of half the length
give 1 kV and about 126 fF.

**OUT's string leaks at 125 C.** Two junctions of 2 kV carry 15 uA at VDD + 0.8 V, 2 uA over a
cycle, small against M1's 1 mA. A string under 1 uA would hold about 140 V.

**M5 first cost 1.5 dB of input P1dB.** M2 lost 0.9 V of drain voltage and 40 mV of DIBL, so
M1's drain fell and M1 reached triode earlier. Rc is now 17.8 um long, lifting M1's drain by
60 mV, and M5 is low-Vt.

**The input pin's real part is thin near 12 GHz at ff_cold.** Above SRC's resonance with Ls the
degeneration turns capacitive, and Re Z at RFG dips to 0.14 ohm at ff_cold (S1) while its
imaginary part is far from zero. The row holds, with little margin.

## Simulation

**One two-tone level at ff_hot stopped at its initial timepoint.** A 1e15 ohm shunt on every
node (`rshunt`) lets it start at the same tolerances.

**The 0 dBm tone stopped max_input at tt.** Trapezoidal integration gave "timestep too small" as
the pad diodes began to conduct, so the largest input testbenches integrate by gear.

**The 433 MHz compression record stops at -14 dBm.** With the pad diodes, that level gives
"timestep too small" at 21 ns at tt, and the record gives no 433 MHz P1dB. It stays listed.

**The 0 dBm runs at ss_cold stop with too small a step.** Gear, a node shunt and shaped tone
ends cure the rated runs, not these. Halving the largest step let the 433.92 MHz one converge
in a scratch run, not the 915 MHz one. Both stay listed as failed.

## Package, layout and match

**The pads moved the 915 MHz input to 894 MHz.** The drawn RFG holds 90 fF against the 70 fF
estimate, and the worst S11 read -7.4 dB at ss_cold. Both sets were matched again.

## 433 MHz band

**The 433 MHz board oscillated at 10 GHz at ff.** The board's pin capacitor, the input bond wire
and M1's gate read -1106 ohms at the RFG pin at ff_hot, unseen by K. 10 ohms in series with it keep the
pin's real part positive to 30 GHz.
