// dap_pixel behavioural model, written by hand; dapsim.pixel.model fits its parameters into views/dap_pixel_model.spice
`include "disciplines.vams"
`include "constants.vams"

// The wrapper dap_pixel_model places a 0 V sense source from IOUT to A, so a bench reads the chain's output
// current as the gain bench does, and it picks each parameter's process corner from the kit's own corner
// parameters. The detector capacitance stays in the bench, so the PD pole follows it and the input current.
module dap_pixel_va(VDD, VSS, PD, VREF, VBP, OUT, IOUT, A);
    inout VDD, VSS, PD, VREF, VBP, OUT, IOUT, A;
    electrical VDD, VSS, PD, VREF, VBP, OUT, IOUT, A;
    electrical stage;

    // TEMPERATURE GRID
    // Each pair of three is given at -40 C, 27 C and 85 C and interpolated by a parabola through them.
    parameter real vt0_cold = 0.25, vt0_room = 0.21, vt0_hot = 0.18;      // V, load threshold
    parameter real n_cold = 1.25, n_room = 1.25, n_hot = 1.25;            // load slope factor
    parameter real lis_cold = -15, lis_room = -15, lis_hot = -15;         // ln(A), load specific current
    parameter real vd_cold = 0.35, vd_room = 0.32, vd_hot = 0.29;         // V, mirror 1 diode threshold
    parameter real npd_cold = 1.1, npd_room = 1.1, npd_hot = 1.1;         // mirror 1 slope factor
    parameter real lisd_cold = -18, lisd_room = -18, lisd_hot = -18;      // ln(A), mirror 1 specific current
    parameter real gain_cold = 64, gain_room = 64, gain_hot = 64;         // current gain at 10 nA
    parameter real vos_cold = 0, vos_room = 0, vos_hot = 0;               // V, comparator offset at node A
    parameter real liq_cold = -15, liq_room = -15, liq_hot = -15;         // ln(A), dark supply current
    parameter real qhigh_cold = 1, qhigh_room = 1, qhigh_hot = 1;         // comparator current lit, to dark
    parameter real vbp_cold = 0.4, vbp_room = 0.4, vbp_hot = 0.4;         // V, VDD less VBP at that current
    parameter real std_cold = 0, std_room = 0, std_hot = 0;               // A, follower bias once lit

    // SHAPE
    parameter real ga = 0;                       // gain slope per unit of ln(I / 10 nA)
    parameter real gb = 0;                       // gain curvature
    parameter real vs = 1e-4 from (0:inf);       // V, comparator transition
    parameter real nbp = 1.3 from (0:inf);       // slope factor of the comparator bias from VBP
    parameter real mid = 20 from [0:inf);        // mirror 1 and 2 output currents per unit input
    parameter real cpd = 1e-14 from [0:inf);     // F, PD node
    parameter real cstage = 1e-13 from (0:inf);  // F, mirror chain at 10 nA, at unit slope
    parameter real beta = 0.5 from [0:1);        // the chain pole grows as the chain current to this power
    parameter real ca = 1e-13 from (0:inf);      // F, node A
    parameter real rout = 1e5 from (0:inf);      // ohm

    // The stage node carries ln of the chain current, and its charge is shaped so that the chain pole moves as
    // that current to the power beta. Its KCL is scaled up to sit far above ngspice's absolute current tolerance.
    localparam real scale = 1e6;
    localparam real ref = 1e-8;                  // A, stage reference
    localparam real leak = 1e-15;                // A, keeps the stage node finite in the dark
    localparam real xspan = 4.6;                 // gain shape held within 0.1 nA to 1 uA
    localparam real knee = 5e-11;                // A, input at which the follower's sources reach half their bias

    real ut, tc, vt0, n, is, vd, npd, isd, gain, vos, iq, qhigh, vbp, standing;
    real detector, bias, chain, x, ratio, drive, soft, load, threshold, out;

    analog function real softplus;
        input arg;
        real arg;
        begin
            // written so that it neither overflows when lit nor rounds to zero in the dark
            if (arg < -30)
                softplus = exp(arg);
            else
                softplus = max(arg, 0) + ln(1 + exp(-abs(arg)));
        end
    endfunction

    analog function real parabola;
        input cold, room, hot, t;
        real cold, room, hot, t;
        begin
            parabola = cold * (t - 27) * (t - 85) / (67 * 125) - room * (t + 40) * (t - 85) / (67 * 58)
                       + hot * (t + 40) * (t - 27) / (125 * 58);
        end
    endfunction

    analog begin
        ut = $vt;
        tc = $temperature - `P_CELSIUS0;
        vt0 = parabola(vt0_cold, vt0_room, vt0_hot, tc);
        n = parabola(n_cold, n_room, n_hot, tc);
        is = exp(parabola(lis_cold, lis_room, lis_hot, tc));
        vd = parabola(vd_cold, vd_room, vd_hot, tc);
        npd = parabola(npd_cold, npd_room, npd_hot, tc);
        isd = exp(parabola(lisd_cold, lisd_room, lisd_hot, tc));
        gain = parabola(gain_cold, gain_room, gain_hot, tc);
        vos = parabola(vos_cold, vos_room, vos_hot, tc);
        iq = exp(parabola(liq_cold, liq_room, liq_hot, tc));
        qhigh = parabola(qhigh_cold, qhigh_room, qhigh_hot, tc);
        vbp = parabola(vbp_cold, vbp_room, vbp_hot, tc);
        standing = parabola(std_cold, std_room, std_hot, tc);

        // MIRROR 1 DIODE, EKV
        soft = softplus((V(VDD, PD) - vd) / (2 * npd * ut));
        bias = softplus(-vd / (2 * npd * ut));
        detector = isd * (soft * soft - bias * bias);
        // 1 pS across the diode keeps PD defined at the start of an operating point, where the follower puts
        // the diode's threshold near 0.65 V and the EKV law has almost no slope; it is 0.07% of 1 nA.
        I(VDD, PD) <+ detector + 1e-12 * V(VDD, PD) + cpd * ddt(V(VDD, PD));

        // MIRROR CHAIN
        chain = ref * limexp(V(stage) / ut);
        I(stage) <+ scale * (chain - detector - leak);
        I(stage) <+ scale * ddt(cstage * ut / (1 - beta) * pow(chain / ref, 1 - beta));
        x = ln(max(chain, 1e-18) / 1e-8);
        x = min(max(x, -xspan), xspan);
        ratio = gain * (1 + ga * x + gb * x * x);
        drive = ratio * max(chain - leak, 0);
        I(VDD, IOUT) <+ drive;

        // LOAD, EKV DIODE
        soft = softplus((V(A, VSS) - vt0) / (2 * n * ut));
        load = is * soft * soft;
        // 1 pS to VSS keeps node A defined at the start of an operating point, where the load has no
        // conductance and ngspice found the matrix singular
        I(A, VSS) <+ load + 1e-12 * V(A, VSS) + ca * ddt(V(A, VSS));

        // COMPARATOR
        threshold = V(VREF, VSS) + vos;
        out = V(VDD, VSS) / (1 + limexp(-(V(A, VSS) - threshold) / vs));
        I(OUT, VSS) <+ (V(OUT, VSS) - out) / rout;

        // SUPPLY
        // the comparator's current moves with its decision, as OUT does
        iq = iq * (1 + (qhigh - 1) * out / max(V(VDD, VSS), 1e-3));
        // In the dark mirror 1's gates sit near VDD and the follower's sources carry nothing. From a fraction
        // of a nanoampere on they carry their full bias, which follows IREF and not the input.
        I(VDD, VSS) <+ iq * limexp((V(VDD, VBP) - vbp) / (nbp * ut)) + mid * max(chain - leak, 0)
                       + standing * max(chain - leak, 0) / (max(chain - leak, 0) + knee);
    end
endmodule
