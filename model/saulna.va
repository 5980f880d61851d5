// saulna_core: the cascode core of saulna (the block lna_core) as equations about its bias
// point at one corner. Ports as lna_core: VDD VSS RFG SRC OUT IREF.
//
// The model bench (model/bench.py) takes every parameter from simulations of the extracted
// core at the same corner: the bias point from an operating point of the whole amplifier;
// GM, GM1 and GM2 from a DC sweep of M1's gate about that point; the capacitances,
// conductances and the cascode from the core's Y-matrix at 915 MHz; GAMMA from the core's
// output noise. It is continuous-time only (OpenVAF): no events.
//
//   input admittance at the gate: Cgs,t (M1's gate-source and Cex) to SRC, Cp to VSS, small
//     couplings to OUT and IREF, and Rbias from the mirror's gate voltage, which follows IREF;
//     M1's source feedback (gm, gmb, the transcapacitance) reaches the gate through SRC, where
//     the board's Ls sits;
//   the transconductance into the tuned load: M1's drain current through the cascode M2 to
//     OUT, with the pole of the node d1 between them;
//   output noise: M1's channel noise (with the cascode's share), Rbias and the decoupling's
//     resistor; Rg and the load are outside the core and keep their own noise;
//   the input device's nonlinearity as a polynomial in vgs about the bias point:
//     i1 = ID0 + GM x + GM1/2 x^2 + GM2/6 x^3, x = V(RFG,SRC) - VGS0,
//     and since x is M1's own gate-source voltage, the second-order term GM1 is fed back
//     through Ls (on SRC) and through the cascode in every simulation of the model.
`include "constants.vams"
`include "disciplines.vams"

module saulna_core(VDD, VSS, RFG, SRC, OUT, IREF);
    inout VDD, VSS, RFG, SRC, OUT, IREF;
    electrical VDD, VSS, RFG, SRC, OUT, IREF;
    electrical d1, dec;

    // bias point, all against VSS
    parameter real VG0 = 0.797;         // M1's gate (RFG), V
    parameter real VS0 = 0.0;           // SRC, V
    parameter real VD10 = 0.418;        // d1, M1's drain, V
    parameter real VO0 = 1.797;         // OUT, V
    parameter real VIR0 = 1.275;        // IREF, the cascode's gate, V
    parameter real ID0 = 1.05e-3 from [0:inf);   // M1's drain current, A
    parameter real IIR0 = 61e-6 from [0:inf);    // current into IREF, A
    // M1: the polynomial and its small-signal terms
    parameter real GM = 13e-3 from (0:inf);      // dI/dVgs, S
    parameter real GM1 = 0.1;           // d2I/dVgs2 (gm'), S/V
    parameter real GM2 = 0.1;           // d3I/dVgs3 (gm''), S/V^2
    parameter real GMB = 3e-3 from [0:inf);      // body transconductance (body at VSS), S
    parameter real GDS1 = 0.1e-3 from [0:inf);   // output conductance, S
    parameter real CM = 60e-15;         // transcapacitance: the part of the gate's charge
                                        // current that leaves by the drain, F
    parameter real GAMMA = 1.0 from [0:inf);     // channel noise 4kT GAMMA GM
    // the cascode M2 (its gate is IREF) and the node d1
    parameter real G2 = 20e-3 from (0:inf);      // M2's gm, S
    parameter real GDS2 = 1e-3 from [0:inf);     // M2's output conductance, S
    parameter real GMB2 = 1e-3 from [0:inf);     // M2's body transconductance (body at VSS), S
    parameter real CGS2 = 30e-15 from [0:inf);   // M2's gate-source, IREF to d1, F
    parameter real CD1 = 150e-15 from [0:inf);   // d1 to VSS, F
    // the gate's bias and the passives at the ports
    parameter real RBIAS = 60e3 from (0:inf);    // from the mirror's gate to RFG, ohm
    parameter real KGY = 0.1;           // the mirror's gate voltage per volt on IREF
    parameter real CGS = 490e-15 from [0:inf);   // RFG to SRC: Cgs of M1 and Cex, F
    parameter real CP = 40e-15;         // RFG to VSS, F
    parameter real CGO = 1e-15;         // RFG to OUT, F
    parameter real CGI = 25e-15;        // RFG to IREF, F
    parameter real CS = 100e-15;        // SRC to VSS, F
    parameter real CSI = 50e-15;        // SRC to IREF, F
    parameter real CO = 30e-15;         // OUT to VSS, F
    parameter real COI = 100e-15;       // OUT to IREF (M2's gate-drain), F
    parameter real CI = 2e-12;          // IREF to VSS (Cv and the mirror), F
    parameter real GI = 0.1e-3 from [0:inf);     // IREF to VSS: the mirror stack's conductance, S
    // the damped decoupling
    parameter real RDEC = 2.5 from (0:inf);      // ohm
    parameter real CDEC = 40e-12 from (0:inf);   // F

    real x, i1, i2, kt4;
    real qg, qs, qo, qi, qd1, qdec;     // each node's charge in the capacitances, C

    analog begin
        kt4 = 4 * `P_K * $temperature;

        // M1: the polynomial in vgs, the body and drain terms, the transcapacitance
        x = V(RFG, SRC) - (VG0 - VS0);
        i1 = ID0 + GM * x + GM1 / 2 * x * x + GM2 / 6 * x * x * x
             + GMB * (V(VSS, SRC) + VS0) + GDS1 * (V(d1, SRC) - (VD10 - VS0));
        I(d1, SRC) <+ i1 - ddt(CM * V(RFG, SRC));
        I(d1, SRC) <+ white_noise(kt4 * GAMMA * GM, "channel");

        // M2, the cascode: gate on IREF, source d1, drain OUT
        i2 = ID0 + G2 * (V(IREF, d1) - (VIR0 - VD10)) + GDS2 * (V(OUT, d1) - (VO0 - VD10))
             + GMB2 * (V(VSS, d1) + VD10);
        I(OUT, d1) <+ i2;

        // the gate: Rbias from the mirror's gate, which sits at VG0 and follows IREF by KGY
        I(RFG, VSS) <+ (V(RFG, VSS) - VG0 - KGY * (V(IREF, VSS) - VIR0)) / RBIAS;
        I(RFG, VSS) <+ white_noise(kt4 / RBIAS, "rbias");

        // IREF: the mirror stack as a conductance about its bias
        I(IREF, VSS) <+ IIR0 + GI * (V(IREF, VSS) - VIR0);

        // the damped decoupling from VDD to VSS
        I(VDD, dec) <+ V(VDD, dec) / RDEC;
        I(VDD, dec) <+ white_noise(kt4 / RDEC, "rdec");

        // The capacitances, as each node's charge to VSS. (Written as one ddt a node:
        // OpenVAF compiled some of twelve branch-wise ddt contributions with a wrong sign or
        // not at all; the model bench's check of the compiled model against its equations
        // found it.)
        qg = CGS * V(RFG, SRC) + CP * V(RFG, VSS) + CGO * V(RFG, OUT) + CGI * V(RFG, IREF);
        qs = CGS * V(SRC, RFG) + CS * V(SRC, VSS) + CSI * V(SRC, IREF);
        qo = CGO * V(OUT, RFG) + CO * V(OUT, VSS) + COI * V(OUT, IREF);
        qi = CGI * V(IREF, RFG) + CSI * V(IREF, SRC) + COI * V(IREF, OUT) + CI * V(IREF, VSS)
             + CGS2 * V(IREF, d1);
        qd1 = CGS2 * V(d1, IREF) + CD1 * V(d1, VSS);
        qdec = CDEC * V(dec, VSS);
        I(RFG, VSS) <+ ddt(qg);
        I(SRC, VSS) <+ ddt(qs);
        I(OUT, VSS) <+ ddt(qo);
        I(IREF, VSS) <+ ddt(qi);
        I(d1, VSS) <+ ddt(qd1);
        I(dec, VSS) <+ ddt(qdec);
    end
endmodule
