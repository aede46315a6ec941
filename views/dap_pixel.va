// dap_pixel behavioural model, written by hand; dapsim.model fits its parameters and puts them on the bench's .model line
`include "disciplines.vams"
`include "constants.vams"

// The fitted poles already hold the detector capacitance of the benches, so drive PD with the detector current
// alone. Port A gives node A's voltage, because ngspice cannot probe an OSDI internal node.
module dap_pixel_va(VDD, VSS, PD, VREF, VBP, OUT, A);
    inout VDD, VSS, PD, VREF, VBP, OUT, A;
    electrical VDD, VSS, PD, VREF, VBP, OUT, A;
    electrical pole1, pole2;

    parameter real gain = 64 from (0:inf);
    parameter real f1 = 70e3 from (0:inf);       // Hz
    parameter real f2 = 1e6 from (0:inf);        // Hz
    parameter real vt0 = 0.4;                    // V
    parameter real n = 1.3 from (0:inf);
    parameter real is = 2e-7 from (0:inf);       // A
    parameter real isd = 1e-15 from (0:inf);     // A
    parameter real npd = 1.3 from (0:inf);
    parameter real vos = 0;                      // V
    parameter real vs = 1e-3 from (0:inf);       // V
    parameter real rout = 1e5 from (0:inf);      // ohm

    // Currents are carried on the pole nodes as volts, 1 V per uA.
    localparam real scale = 1e6;

    real ut, detector, current, inversion, va, out;

    analog begin
        ut = $vt;

        // MIRROR 1 DIODE
        detector = isd * (limexp(V(VDD, PD) / (npd * ut)) - 1);
        I(VDD, PD) <+ detector;

        // GAIN AND POLES
        I(pole1) <+ V(pole1) - gain * detector * scale;
        I(pole1) <+ ddt(V(pole1)) / (`M_TWO_PI * f1);
        I(pole2) <+ V(pole2) - V(pole1);
        I(pole2) <+ ddt(V(pole2)) / (`M_TWO_PI * f2);
        current = max(V(pole2) / scale, 1e-18);

        // NODE A, EKV INVERSE OF THE LOAD
        inversion = sqrt(current / is);
        if (inversion > 1e-6)
            va = vt0 + 2 * n * ut * (inversion + ln(1 - exp(-inversion)));
        else
            va = vt0 + 2 * n * ut * ln(inversion);
        V(A, VSS) <+ va;

        // COMPARATOR
        out = V(VDD, VSS) / (1 + limexp(-(va - V(VREF, VSS) - vos) / vs));
        I(OUT, VSS) <+ (V(OUT, VSS) - out) / rout;
    end
endmodule
