// saulna_core Verilog-A model
`include "constants.vams"
`include "disciplines.vams"

module saulna_core(VDD, VSS, RFG, SRC, OUT, IREF);
    inout VDD, VSS, RFG, SRC, OUT, IREF;
    electrical VDD, VSS, RFG, SRC, OUT, IREF;
    electrical d1, dec;

    // bias point against VSS
    parameter real VG0 = 0.797;         // M1 gate (RFG), V
    parameter real VS0 = 0.0;           // SRC, V
    parameter real VD10 = 0.418;        // d1, M1 drain, V
    parameter real VO0 = 1.797;         // OUT, V
    parameter real VIR0 = 1.275;        // IREF, cascode gate, V
    parameter real ID0 = 1.05e-3 from [0:inf);   // M1 drain current, A
    parameter real IIR0 = 61e-6 from [0:inf);    // current into IREF, A

    // input device M1
    parameter real GM = 13e-3 from (0:inf);      // dI/dVgs, S
    parameter real GM1 = 0.1;           // d2I/dVgs2, S/V
    parameter real GM2 = 0.1;           // d3I/dVgs3, S/V^2
    parameter real GMB = 3e-3 from [0:inf);      // body transconductance, S
    parameter real GDS1 = 0.1e-3 from [0:inf);   // output conductance, S
    parameter real CM = 60e-15;         // transcapacitance, F
    parameter real CGD = 20e-15;        // RFG to d1, F
    parameter real QG2 = 0.0;           // gate charge per Vgs^2, F/V
    parameter real QG3 = 0.0;           // gate charge per Vgs^3, F/V^2
    parameter real GAMMA = 1.0 from [0:inf);     // channel noise factor

    // M1 drain, bulk and cross terms, derivatives against Vgs, Vds and Vbs
    parameter real M1_GD = 0.0;
    parameter real M1_GB = 0.0;
    parameter real M1_DD = 0.0;
    parameter real M1_DB = 0.0;
    parameter real M1_BB = 0.0;
    parameter real M1_GGD = 0.0;
    parameter real M1_GGB = 0.0;
    parameter real M1_GDD = 0.0;
    parameter real M1_GDB = 0.0;
    parameter real M1_GBB = 0.0;
    parameter real M1_DDD = 0.0;
    parameter real M1_DDB = 0.0;
    parameter real M1_DBB = 0.0;
    parameter real M1_BBB = 0.0;

    // cascode M2 and node d1
    parameter real G2 = 20e-3 from (0:inf);      // M2 gm, S
    parameter real GDS2 = 1e-3 from [0:inf);     // M2 output conductance, S
    parameter real GMB2 = 1e-3 from [0:inf);     // M2 body transconductance, S
    parameter real CGS2 = 30e-15 from [0:inf);   // IREF to d1, F
    parameter real CD1 = 150e-15 from [0:inf);   // d1 to VSS, F

    // M2 terms, derivatives against its Vgs, Vds and Vbs
    parameter real M2_GG = 0.0;
    parameter real M2_GD = 0.0;
    parameter real M2_GB = 0.0;
    parameter real M2_DD = 0.0;
    parameter real M2_DB = 0.0;
    parameter real M2_BB = 0.0;
    parameter real M2_GGG = 0.0;
    parameter real M2_GGD = 0.0;
    parameter real M2_GGB = 0.0;
    parameter real M2_GDD = 0.0;
    parameter real M2_GDB = 0.0;
    parameter real M2_GBB = 0.0;
    parameter real M2_DDD = 0.0;
    parameter real M2_DDB = 0.0;
    parameter real M2_DBB = 0.0;
    parameter real M2_BBB = 0.0;

    // gate bias and port passives
    parameter real RBIAS = 60e3 from (0:inf);    // mirror gate to RFG, ohm
    parameter real KGY = 0.1;           // mirror gate per IREF volt
    parameter real CGS = 490e-15 from [0:inf);   // M1 Cgs and Cex, F
    parameter real CP = 40e-15;         // RFG to VSS, F
    parameter real CGO = 1e-15;         // RFG to OUT, F
    parameter real CGI = 25e-15;        // RFG to IREF, F
    parameter real CS = 100e-15;        // SRC to VSS, F
    parameter real CSI = 50e-15;        // SRC to IREF, F
    parameter real CO = 30e-15;         // OUT to VSS, F
    parameter real COI = 100e-15;       // M2 gate-drain, F
    parameter real CI = 2e-12;          // Cv and mirror, F
    parameter real GI = 0.1e-3 from [0:inf);     // mirror stack conductance, S

    // damped decoupling
    parameter real RDEC = 2.5 from (0:inf);      // damping resistance, ohm
    parameter real CDEC = 40e-12 from (0:inf);   // decoupling capacitance, F

    // Hold the polynomials' nonlinear terms at their value 0.1 V from the bias, because past
    // the fitted range a cubic can fold back and give the cascode a second operating point.
    parameter real LIM = 0.1 from (0:inf);       // V

    real x, y, z, g, d, b, i1, i2, kt4;
    real qnl, qg, qs, qo, qi, qd1, qdec;

    analog begin
        kt4 = 4 * `P_K * $temperature;

        // expand M1 about its bias, gate, drain and bulk against its source
        x = V(RFG, SRC) - (VG0 - VS0);
        y = V(d1, SRC) - (VD10 - VS0);
        z = V(VSS, SRC) + VS0;
        g = min(max(x, -LIM), LIM);
        d = min(max(y, -LIM), LIM);
        b = min(max(z, -LIM), LIM);
        i1 = ID0 + GM * x + GDS1 * y + GMB * z
             + (GM1 * g * g + M1_DD * d * d + M1_BB * b * b) / 2
             + M1_GD * g * d + M1_GB * g * b + M1_DB * d * b
             + (GM2 * g * g * g + M1_DDD * d * d * d + M1_BBB * b * b * b) / 6
             + (M1_GGD * g * g * d + M1_GGB * g * g * b + M1_GDD * g * d * d
                + M1_GBB * g * b * b + M1_DDB * d * d * b + M1_DBB * d * b * b) / 2
             + M1_GDB * g * d * b;
        I(d1, SRC) <+ i1 - ddt(CM * V(RFG, SRC));
        I(d1, SRC) <+ white_noise(kt4 * GAMMA * GM, "channel");

        // add the gate charge past the linear
        qnl = QG2 * g * g + QG3 * g * g * g;

        // expand the cascode M2 about its bias
        x = V(IREF, d1) - (VIR0 - VD10);
        y = V(OUT, d1) - (VO0 - VD10);
        z = V(VSS, d1) + VD10;
        g = min(max(x, -LIM), LIM);
        d = min(max(y, -LIM), LIM);
        b = min(max(z, -LIM), LIM);
        i2 = ID0 + G2 * x + GDS2 * y + GMB2 * z
             + (M2_GG * g * g + M2_DD * d * d + M2_BB * b * b) / 2
             + M2_GD * g * d + M2_GB * g * b + M2_DB * d * b
             + (M2_GGG * g * g * g + M2_DDD * d * d * d + M2_BBB * b * b * b) / 6
             + (M2_GGD * g * g * d + M2_GGB * g * g * b + M2_GDD * g * d * d
                + M2_GBB * g * b * b + M2_DDB * d * d * b + M2_DBB * d * b * b) / 2
             + M2_GDB * g * d * b;
        I(OUT, d1) <+ i2;

        // gate bias through Rbias
        I(RFG, VSS) <+ (V(RFG, VSS) - VG0 - KGY * (V(IREF, VSS) - VIR0)) / RBIAS;
        I(RFG, VSS) <+ white_noise(kt4 / RBIAS, "rbias");

        // mirror stack at IREF
        I(IREF, VSS) <+ IIR0 + GI * (V(IREF, VSS) - VIR0);

        // damped decoupling
        I(VDD, dec) <+ V(VDD, dec) / RDEC;
        I(VDD, dec) <+ white_noise(kt4 / RDEC, "rdec");

        // Write one charge and one ddt per node, because OpenVAF compiled some branch-wise ddt
        // contributions with a wrong sign or not at all.
        qg = qnl + CGD * V(RFG, d1) + CGS * V(RFG, SRC) + CP * V(RFG, VSS) + CGO * V(RFG, OUT)
             + CGI * V(RFG, IREF);
        qs = -qnl + CGS * V(SRC, RFG) + CS * V(SRC, VSS) + CSI * V(SRC, IREF);
        qo = CGO * V(OUT, RFG) + CO * V(OUT, VSS) + COI * V(OUT, IREF);
        qi = CGI * V(IREF, RFG) + CSI * V(IREF, SRC) + COI * V(IREF, OUT) + CI * V(IREF, VSS)
             + CGS2 * V(IREF, d1);
        qd1 = CGD * V(d1, RFG) + CGS2 * V(d1, IREF) + CD1 * V(d1, VSS);
        qdec = CDEC * V(dec, VSS);

        // charge each node to VSS
        I(RFG, VSS) <+ ddt(qg);
        I(SRC, VSS) <+ ddt(qs);
        I(OUT, VSS) <+ ddt(qo);
        I(IREF, VSS) <+ ddt(qi);
        I(d1, VSS) <+ ddt(qd1);
        I(dec, VSS) <+ ddt(qdec);
    end
endmodule
