saulna design review
====================

Each finding of "saulna plan: design review" has a row below with the case that fails, its
severity, the fix or the reason for none, and the test or run that covers it. S1 to S5 are the
sign-off runs of ``signoff/saulna.toml``, ``signoff/lna_core.toml``, ``signoff/lna_bias.toml``,
``signoff/lna_load.toml`` and ``signoff/lna_pads.toml`` (``make signoff``), with every leaf
extracted.

The severity grades are these:

- **high**: a locked row fails, or a check passes a circuit that fails it.
- **medium**: a margin, a budget or a record is wrong, or a stretch row fails.
- **low**: cosmetic.

Plan and schematic
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Cex on the IREF wire detunes the input to 1.7 GHz (gain_915, s11_band_tt).
     - high
     - Cex is placed from M1's gate to SRC.
     - LVS of the core against its schematic (S2). gain_915 and s11_band_tt (S1).
   * - DR2
     - The gate bias settles through Rbias into a large DC block, so t90 is 17 to 35 us.
     - high
     - Cdc is 4 pF, so Rbias (Cdc + Ct) is about 0.3 us.
     - bias_startup (S1), 9.56 us at worst. Crossing ss_lo_rc_hot, 9.40 us
       (``make crossings``).
   * - DR3
     - A reference stuck at zero current still gives a small t90.
     - high
     - rf.startup gives no figure when M1 settles under 0.5 mA or the start-up branch keeps
       over 1% of IREF.
     - Fault "start-up never fires", caught on function_tt (S1). ``tests/test_startup.py``.
   * - DR4
     - A 50-ohm port on OUT reads the gain 11 dB low and draws DC through Lload.
     - high
     - Open ports driven by AC currents, gain 2 Z21 / (Z11 + 50), a linear band sweep.
     - ``tests/test_ac.py`` (an RC two-port open and loaded). S11 at both band edges.
   * - DR5
     - The gate-to-ground capacitance lowers Rin, so S11 passes -10 dB at the band edges.
     - high
     - The match is set by simulating the whole input.
     - f_in_mhz at tt, 912.5 MHz (S1). ``doc/match.md``.
   * - DR6
     - A match set on the schematic resonates near 872 MHz once extracted.
     - high
     - One fixed set is chosen for the extracted core with the package.
     - s11_band_tt and s11_band (S1), -10.13 dB at worst. ``doc/match.md``.
   * - DR7
     - A diode mirror runs M1 at 1.35 to 1.5 mA, following VDD by 15%.
     - medium
     - A replica stack (M4 on M3) sets VCAS, and Rc gives it headroom.
     - M1 at 1.016 and 1.087 mA at 1.62 and 1.98 V (``signoff sim signoff/saulna.toml startup
       --corner tt --at vdd=1.62,1.98``, extracted core).
   * - DR8
     - The noise budget leaves out the load, and Rg is never simulated.
     - medium
     - ``spice/saulna.spice`` carries Rg from M1's geometry.
     - The noise testbench at tt (S1) lists F - 1 = 0.577 with Lg 0.222, Rdq 0.101, Rg 0.049
       and Rbias about 0.02.
   * - DR9
     - IIP3 from a one-point cubic term reads near -19 dBm at the cold corners.
     - medium
     - M1 and M2 carry third-order polynomials in their gate, drain and bulk voltages, fitted
       from DC sweeps at each corner, and the IIP3 is a third-order analysis of the whole model.
     - iip3_model (S1), -8.46 dBm at worst. ``tests/test_model_fit.py``. ``doc/two-tone.md``.
   * - DR10
     - Ls resonates with the SRC node below 6 GHz.
     - high
     - SRC is kept under 0.15 pF (about 57 fF extracted).
     - k_min (S1), 7.01 at worst (ff_cold).
   * - DR11
     - The VDD bond wire rings with 3.3 pF of decoupling, so K is -0.60 at tt.
     - high
     - The package is in every testbench, and the core carries a damped decoupling.
     - k_min, gain_915, s11_band and nf_915 (S1). ``doc/package.md``.
   * - DR12
     - Layout stress on a lone M3 finger runs M1 at 1.67 mA, unseen by simulation.
     - medium
     - M3 and M4 are fingers inside the rows of M1 and M2, so the ratio is the finger count.
       In lna_bias MP1, MP2 and MPO share one row and MN1 and MN2 one common-centroid row,
       with dummies, and the schematic carries each group's drawn sa, sb and sd. An order
       with MP1 and MP2 mirrored about the centre gave MP1 1.4% less than MP2, so the row
       gives both the same neighbours.
     - M1's current (S1), 1.054 mA at tt. IREF 61.60 uA with the drawn stress and 61.59 uA
       without it (schematic, tt, operating point). bias_alone_startup (S3).
   * - DR13
     - One M3 finger gives 3 sigma of 1.65 dB on the gain, over the 1.5 dB budget.
     - medium
     - Three M3 fingers at 60 uA. The 0.3 dB sigma aimed at is not met, because more fingers
       need more than the 0.1 mA bias budget.
     - gain_915_mismatch (S1), 3 sigma 1.20 dB.
   * - DR14
     - One contact a finger end gives Rg of 9.5 ohms and 0.4 dB more noise figure.
     - medium
     - Every M1 finger is contacted at both ends, and Rg (3.0 ohms) is computed from the
       drawing.
     - nf_915 and nf_915_tt (S1) with that Rg.
   * - DR15
     - The kit's MIM generator clamps a plate at 30 um.
     - high
     - Larger capacitors are arrays of units. Ctank is two 25 um units, in the schematic
       and the layout.
     - LVS of the core (S2) and of the load (S4). load_gain_915 (S4).
   * - DR16
     - M1 sits near its gm'' null, so IIP3 from gm and gm'' alone is unbounded.
     - medium
     - The model adds the cascode's, the drain's and the bulk's terms and the gate charge. A
       two-tone transient of the extracted core stands beside it at four corners.
     - iip3_model at ss_hot (S1), -1.44 dBm, against -1.01 dBm in ``doc/two-tone.md``. The
       model is within 1 dB of the two-tone at tt, ss_cold, ss_hot and ff_hot. At ff_hot one
       of the five levels stopped at its initial timepoint, and four levels give the figure.

Power-down and 433 MHz band
---------------------------

DR18 to DR21 are built with the power-down, and DR17 with the 433 MHz band.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR17
     - The 433 MHz tone moves M1's current by 15%, so wake_433 reads the end of the run.
     - high
     - The tone starts at 17.2 us, 4 us after PD's last fall. ``rf.wake`` gives no figure
       when the tone reaches 1% of its amplitude before the last window closes.
     - wake_433 and function_433 (S1). ``tests/test_wake.py``.
   * - DR18
     - A wake that never happens passes wake_915 and idd_pd.
     - high
     - The wake testbench reads M1's settled current 3.4 to 3.9 us after each of three falls.
       A wake under 0.5 mA is timed as its whole 4 us run, over the limit, because signoff
       takes a missing figure as a crash and not a catch. ``rf.wake`` gives no figure when the
       wakes differ by over 2%, the start-up branch carries over 1% of IREF or CHARGE has not
       fallen.
     - wake_915 (S1). The start-up fault against wake_915, and the timer fault, both caught.
       ``tests/test_wake.py``.
   * - DR19
     - The supply current carries the board's 100 nF recharging after the power-down.
     - high
     - The wake testbench reads the VDD bond wire's and Lload's currents over the last 1 us of a
       4 us power-down entered from running, and over the state held from the start.
     - idd_pd (S1). The long power-down reads 8 to 12 uA in its first 1 us and a few nA from
       0.5 us on (schematic probe at the five corners).
   * - DR20
     - The start-up's pull-up stays on in power-down, about 0.8 uA at ff_cold.
     - high
     - MSP1 to MSP3 take their gates from PD, and MXS holds su low in power-down. The logic's
       PMOS devices have L = 0.35, because at L = 0.15 their leakage gave 0.45 uA at ff_hot.
     - idd_pd at every corner (S1).
   * - DR21
     - t90 is 1.8 to 1.9 us against 2 us at the slow corners, and a larger Cdc fails wake_433.
     - high
     - Mcharge in lna_core shorts Rbias while CHARGE is high, 1.0 to 1.4 us after PD's fall
       or a supply step with PD low, timed by an RC of res_high_po and MOS capacitance in
       lna_bias. The match and Rbias are unchanged.
     - wake_915 and powerup_915 (S1), with nf_915 and the S11 rows. The core_ac gain moves by at
       most 0.022 dB with Mcharge drawn (S2).

Beyond the specification
------------------------

DR22 to DR26 come from the review of the plan for the pads, the modes and the drawn macro.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR22
     - No junction stack can clamp M1's gate: one that stays off at P1dB when hot holds far over
       1.95 V when cold, and a max_input run in high gain alone never reaches the clamping end.
     - high
     - No junction clamp on the gate (``lna_pads`` holds only RFG's diodes to VDD and VSS). The
       high-gain mode has a rated input, -10 dBm, at which every device on RFG, GATE, SRC and
       OUT stays inside its rating while it runs. LG, which protects the gate for stronger
       inputs, is not built yet.
     - Open. max_input_915 and max_input_433 at -10 dBm (S1). The 0 dBm runs in high gain are
       printed as stretch rows. The 0 dBm case in LG waits for LG.
   * - DR23
     - OUT peaks near VDD + 0.7 V, so a -10 dBm 915 MHz tone puts 2.18 V across the single
       cascode M2 at ff_cold, over the 1.95 V rating of the 1.8 V devices.
     - high
     - M5, a second cascode (nfet_01v8_lvt, 16 fingers of 3 um) with its gate on VDD, takes
       M2's drain, and Rc is 17.8 um long so that M1's drain keeps its headroom. A
       thick-oxide M2 would need 1.25 V of VGS at ss_cold and VCAS near 1.58 V.
     - max_input_915 and max_input_433 at every corner (S1): at most 1.42 and 1.55 V on any
       1.8 V device at -10 dBm. The input P1dB in scratch runs of ``sweeps/compression.toml``,
       every leaf extracted: -14.3 dBm at tt, -14.6 at ss_cold and -14.0 at ff_cold, within
       0.35 dB of the single cascode's. LVS of the core (S2).
   * - DR24
     - A gate shunt alone cannot give LG its gain step and its S11 (a step of d at the gate gives
       S11 of 1 - 1/d).
     - high
     - Not built yet. LG takes at most about 5 dB at the gate and steers the rest through a
       second cascode.
     - Open. lg_gain_915 and lg_s11 come with LG.
   * - DR25
     - max_input reads only M1 and M2, so Mcharge (gate at 0 V, drain on the gate node) and an
       off LG switch pass unseen.
     - high
     - ``benches/max_input.inc`` writes every terminal pair of M1, M2, M5 and Mcharge and the
       reverse voltage of every pad diode, and ``rf.max_input`` judges the largest of each kind.
       The LG devices join it with LG.
     - Open. max_input_915 and max_input_433 at every corner (S1), with Mcharge's pairs read.
       The LG switch waits for LG.
   * - DR26
     - A pad with diodes like RFG's puts SRC near 0.3 pF, so Ls resonates below 6 GHz and Re Z11
       falls under zero at the fast corners.
     - high
     - SRC's diodes are half RFG's length (1 kV by the sizing rule, against 2 kV on RFG and
       OUT), so SRC holds about 126 fF with the core and the wire at tt.
     - The ac testbench at ff_cold and ff_hot with the extracted pads before the board sets
       were set again: least Re Z11 to 6 GHz 45.6 and 47.2 ohms. k_min at every corner (S1).
       input_loop_915 and input_loop_433 to 30 GHz (S1).
   * - Unbiased input
     - A -10 dBm tone during power-up or wake-up takes Mcharge past 1.95 V, in power-down M2.
     - high
     - Not fixed. The rating names the running amplifier only.
     - No testbench. max_input starts its tone after the bias settles.

Planted faults
--------------

Each fault is a patch that signoff's ``[[fault]]`` applies to a copy of the project, and the
sign-off run passes only if the named check then fails. The three bias patches plant the same slip
in the schematic, its generator and the layout, so LVS matches and the extracted slip is
simulated.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch in ``tests/faults/``
     - Entry
     - Caught by
   * - Start-up device's gate tied to VSS
     - ``startup_never_fires.patch``
     - ``signoff/saulna.toml``
     - function_tt (S1)
   * - Bias output mirror with one copy instead of three
     - ``bias_output_copies_left_out.patch``
     - ``signoff/saulna.toml``
     - nf_915 (S1), 4.79 dB at ss_hot
   * - M1B's drain vias shifted one strip
     - ``m1b_drain_vias_shifted.patch``
     - ``signoff/lna_core.toml``
     - LVS (S2)
   * - Start-up device's gate tied to VSS, against the wake
     - ``startup_never_fires.patch``
     - ``signoff/saulna.toml``
     - wake_915 (S1)
   * - su held low by timing, high until the timer runs out, instead of PD
     - ``startup_held_by_timer.patch``
     - ``signoff/saulna.toml``
     - wake_915 (S1), 2.3 to 3.1 us
   * - MP2B's drain strip taken to the IREF track
     - ``mp2b_drain_on_iref.patch``
     - ``signoff/lna_bias.toml``
     - LVS (S3)
   * - GATE's label on the pad's end of Rg, so the pad reaches the core without Rg
     - ``gate_labelled_at_pad_end.patch``
     - ``signoff/lna_pads.toml``
     - LVS (S5)

The second fault moves the model. Each cell below gives the model testbench's figure on the
project and then on the patched copy (``signoff sim signoff/saulna.toml model --samples 0`` at
every corner, every leaf extracted, 2026-12-24). At ss_cold and ff_cold the patched copy gives
no figure, because M1's current at a third of its design is not smooth enough about the bias
point for the fit, and the bench exits with an error. Where it fits, the gain error stays under
0.12 dB, so the transistors' rows catch the fault rather than the model's agreement.

.. list-table::
   :header-rows: 1

   * - Corner
     - M1, mA
     - gm, mS
     - Model gain, dB
     - Model IIP3, dBm
     - Gain error, dB
   * - tt
     - 1.054, 0.363
     - 13.86, 6.10
     - 20.14, 14.58
     - -2.5, -12.9
     - 0.08, 0.10
   * - ss_cold
     - 0.751, none
     - 11.95, none
     - 19.20, none
     - -8.5, none
     - 0.07, none
   * - ss_hot
     - 1.054, 0.366
     - 11.71, 5.13
     - 18.81, 12.67
     - -1.4, -7.5
     - 0.08, 0.06
   * - ff_cold
     - 1.131, none
     - 16.75, none
     - 20.27, none
     - -4.7, none
     - 0.06, none
   * - ff_hot
     - 1.538, 0.533
     - 15.92, 6.99
     - 20.04, 14.78
     - -1.5, -11.8
     - 0.08, 0.11
