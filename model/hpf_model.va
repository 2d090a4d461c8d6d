// ==========================================================================
//  hpf_model.va  --  behavioural blocks of the filter model
// ==========================================================================
// Voltages are small-signal, taken from each block's operating point, so
// the model's signal ground is 0 V. Every delay is a first-order all-pass,
// V(m) = u / (1 + s tau / 2) and u_delayed = 2 V(m) - u, which has unit
// gain and the phase of tau to within 0.1 degree below 20 MHz here.

`include "disciplines.vams"

// --------------------------------------------------------------------------
//  Linearized transconductor
// --------------------------------------------------------------------------
// Buffer, then the -1 and -cbrt(2) amplifiers to their taps, then two main
// units on the -1 tap and the cancelling unit on the other. Each unit is
// its own fifth-order polynomial, fitted against its tap voltage.
module gm_lin_model(in, out);
    inout in, out;
    electrical in, out;
    electrical mb, m1, mc, mum, muc;

    // buffer
    parameter real b1 = 0.92;
    parameter real b2 = 0;
    parameter real b3 = 0;
    parameter real tb = 0;

    // amplifier paths, tap over buffer output
    parameter real a1 = -0.5;
    parameter real t1 = 0;
    parameter real ac = -0.63;
    parameter real tc = 0;

    // main unit, current out of OUT against its tap
    parameter real gm1 = 1e-4;
    parameter real gm2 = 0;
    parameter real gm3 = 0;
    parameter real gm4 = 0;
    parameter real gm5 = 0;

    // cancelling unit, against its tap
    parameter real gc1 = -1e-4;
    parameter real gc2 = 0;
    parameter real gc3 = 0;
    parameter real gc4 = 0;
    parameter real gc5 = 0;

    // units' lags and output admittance
    parameter real tum = 0;
    parameter real tuc = 0;
    parameter real go = 0;
    parameter real co = 0;

    real x, vb, vbd, tap1, tapc, p1, pc;

    analog begin
        x  = V(in);
        vb = b1 * x + b2 * x * x + b3 * x * x * x;
        V(mb) <+ vb - 0.5 * tb * ddt(V(mb));
        vbd = 2 * V(mb) - vb;

        V(m1) <+ a1 * vbd - 0.5 * t1 * ddt(V(m1));
        V(mc) <+ ac * vbd - 0.5 * tc * ddt(V(mc));
        tap1 = 2 * V(m1) - a1 * vbd;
        tapc = 2 * V(mc) - ac * vbd;

        // Horner form, since pow() of a negative tap is undefined
        p1 = tap1 * (gm1 + tap1 * (gm2 + tap1 * (gm3 + tap1 * (gm4 + tap1 * gm5))));
        pc = tapc * (gc1 + tapc * (gc2 + tapc * (gc3 + tapc * (gc4 + tapc * gc5))));

        // each unit's lag, on a node in volts per ampere
        V(mum) <+ 2 * p1 - 0.5 * tum * ddt(V(mum));
        V(muc) <+ pc - 0.5 * tuc * ddt(V(muc));
        I(out) <+ -(2 * V(mum) - 2 * p1) - (2 * V(muc) - pc) + go * V(out) + co * ddt(V(out));
    end
endmodule

// --------------------------------------------------------------------------
//  Output follower
// --------------------------------------------------------------------------
// out_sf with its hold switch, into the next section, as a cubic and a delay.
module follower_model(in, out);
    inout in, out;
    electrical in, out;
    electrical m;

    parameter real s1 = 1;
    parameter real s2 = 0;
    parameter real s3 = 0;
    parameter real ts = 0;

    real x, y;

    analog begin
        x = V(in);
        y = s1 * x + s2 * x * x + s3 * x * x * x;
        V(m) <+ y - 0.5 * ts * ddt(V(m));
        V(out) <+ 2 * V(m) - y;
    end
endmodule
