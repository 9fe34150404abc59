// behavioural model of the receiver, from the photodiode current at in to clk
//
// signals inside are in the sense of the light: u = pan - pap, which rises with the
// photocurrent, and clk is high while u is above the d2s threshold. openvaf builds
// continuous-time models only, so delays are lags and every switch is a tanh.

`include "disciplines.vams"
`include "constants.vams"

module shoal_rx(in, clk, vdd, vss);
    inout in, clk, vdd, vss;
    electrical in, clk, vdd, vss;
    electrical ty, tz, p1, p2, pa, av, vctl, d1, d2, d3, cb;

    // tia: second order, rune paper section 3.1
    parameter real vin0 = 0.85 from (0:inf);
    parameter real rin = 100 from (0:inf);
    parameter real z0 = 15e3 from (0:inf);
    parameter real fn = 1.5e9 from (0:inf);
    parameter real q = 0.7 from (0:inf);

    // post-amplifier, a zero and up to three poles; a time constant of 0 leaves its corner out
    parameter real gpa = 10 from (0:inf);
    parameter real vlim = 0.5 from (0:inf);
    parameter real tau_pz = 0 from [0:inf);
    parameter real tau_p1 = 160e-12 from (0:inf);
    parameter real tau_p2 = 0 from [0:inf);
    parameter real tau_p3 = 0 from [0:inf);

    // dc restore
    parameter real frc = 30e6 from (0:inf);
    parameter real gm = 300e-6 from (0:inf);
    parameter real iup = 60e-6 from (0:inf);
    parameter real idn = 60e-6 from (0:inf);
    parameter real vos_ota = 0;
    parameter real cint = 20e-12 from (0:inf);
    parameter real vfloor = 0.4;
    parameter real gfloor = 200e-6 from [0:inf);
    parameter real ksink = 1e-4 from (0:inf);
    parameter real vtsink = 0.4;

    // d2s and kit inverter
    parameter real vos_d2s = 0;
    parameter real vcmp = 2e-3 from (0:inf);
    parameter real tau_a = 800e-12 from (0:inf);
    parameter real tau_r = 100e-12 from (0:inf);
    parameter real tau_f = 100e-12 from (0:inf);
    parameter real rout = 100 from (0:inf);

    real wn, itia, p, e, iota, ifloor, ov, isink, c1, c2, tau_b;

    analog begin
        wn = 2 * `M_PI * fn;

        // input held near the trip point, sink drawn from it
        itia = (V(in, vss) - vin0) / rin;
        ov = 0.05 * ln(1 + exp((V(vctl, vss) - vtsink) / 0.05));
        isink = ksink * ov * ov;
        I(in, vss) <+ itia + isink;

        // tia: y' = wn z, z' = wn (z0 i - y) - wn z / q
        I(ty) <+ ddt(V(ty)) / wn - V(tz);
        I(tz) <+ ddt(V(tz)) / wn - (z0 * itia - V(ty)) + V(tz) / q;

        // post-amplifier, tanh limit, then (1 + s tau_pz) / (1 + s tau_p1), and the other two poles
        p = vlim * tanh(gpa * V(ty) / vlim);
        I(p1) <+ ddt(V(p1)) * tau_p1 + V(p1) - p;
        I(p2) <+ ddt(V(p2)) * tau_p2 + V(p2) - (tau_pz / tau_p1 * p + (1 - tau_pz / tau_p1) * V(p1));
        I(pa) <+ ddt(V(pa)) * tau_p3 + V(pa) - V(p2);

        // rc average
        I(av) <+ ddt(V(av)) / (2 * `M_PI * frc) + V(av) - V(pa);

        // ota with its offset and its two output-current limits
        e = V(av) - vos_ota;
        if (e >= 0)
            iota = iup * tanh(gm * e / iup);
        else
            iota = idn * tanh(gm * e / idn);

        // floor pushes vctl up only below its level
        ifloor = gfloor * 0.01 * ln(1 + exp((vfloor - V(vctl)) / 0.01));

        // integrator
        I(vctl) <+ ddt(cint * V(vctl)) - iota - ifloor;

        // d2s decision, its delay, then the rise-fall imbalance of the last stages.
        // the delay is three lags of tau_a / 3, each sliced again, because one slow lag still
        // holds a third of the previous edge after half a period and turns that into jitter
        c1 = tanh((V(pa) - vos_d2s) / vcmp);
        I(d1) <+ ddt(V(d1)) * tau_a / 3 + V(d1) - c1;
        I(d2) <+ ddt(V(d2)) * tau_a / 3 + V(d2) - tanh(V(d1) / 0.05);
        I(d3) <+ ddt(V(d3)) * tau_a / 3 + V(d3) - tanh(V(d2) / 0.05);
        c2 = tanh(V(d3) / 0.05);
        tau_b = tau_f + (tau_r - tau_f) * (1 + c2) / 2;
        I(cb) <+ ddt(V(cb)) * tau_b + V(cb) - c2;
        I(clk, vss) <+ (V(clk, vss) - V(vdd, vss) * (1 + tanh(V(cb) / 0.05)) / 2) / rout;
    end
endmodule
