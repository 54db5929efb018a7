// Korwa behavioural model of the whole macro; benches/model.py fits it at each corner.
`include "disciplines.vams"
`include "constants.vams"

`define KNOTS x0, x1, x2, x3, x4, x5, x6, x7

module korwa(rf_in, rf_out, enable, gnd);
inout rf_in, rf_out, enable, gnd;
electrical rf_in, rf_out, enable, gnd;
electrical power_lp1, power_lp2, slope_lp1, slope_lp2;
electrical mid, mid_l, demod_i1, demod_i2, demod_q1, demod_q2;
electrical quad, quad_l, bias, input_l;

// INPUT MATCH
parameter real r_in = 50 from (0:inf);
parameter real c_in = 0 from [0:inf);
// a shunt inductance where the input susceptance is inductive, 1 H for none
parameter real l_in = 1 from (0:inf);

// DRIVE KNOTS
// amplitude at rf_in of each fit drive, dB of 1 V
parameter real x0 = -20, x1 = -16, x2 = -12, x3 = -8, x4 = -4, x5 = 0, x6 = 4, x7 = 8;

// CE DOUBLER
// 2f0 current into the mid tank at each knot, dB of 1 A and degrees against twice the input phase
parameter real ce_db0 = -40, ce_db1 = -40, ce_db2 = -40, ce_db3 = -40;
parameter real ce_db4 = -40, ce_db5 = -40, ce_db6 = -40, ce_db7 = -40;
parameter real ce_db_slope0 = 0, ce_db_slope1 = 0, ce_db_slope2 = 0, ce_db_slope3 = 0;
parameter real ce_db_slope4 = 0, ce_db_slope5 = 0, ce_db_slope6 = 0, ce_db_slope7 = 0;
parameter real ce_deg0 = 0, ce_deg1 = 0, ce_deg2 = 0, ce_deg3 = 0;
parameter real ce_deg4 = 0, ce_deg5 = 0, ce_deg6 = 0, ce_deg7 = 0;
parameter real ce_deg_slope0 = 0, ce_deg_slope1 = 0, ce_deg_slope2 = 0, ce_deg_slope3 = 0;
parameter real ce_deg_slope4 = 0, ce_deg_slope5 = 0, ce_deg_slope6 = 0, ce_deg_slope7 = 0;
// f0, 3f0 and 5f0 leakage of the input balun's imbalance, against the 2f0 current
parameter real leak1_db = -60, leak1_deg = 0;
parameter real leak3_db = -60, leak3_deg = 0;
parameter real leak5_db = -60, leak5_deg = 0;

// 2F0 TANK AT MID
parameter real r_mid = 300 from (0:inf);
parameter real l_mid = 100p from (0:inf);
parameter real c_mid = 160f from (0:inf);

// SERIES BALUN
// antiphase emitter swing against the mid swing at 2f0
parameter real balun_db = -10, balun_deg = 0;
// common-mode feedthrough of its imbalance from mid into quad
parameter real feed_g = 0, feed_c = 0;

// CB DOUBLER
// 4f0 current into the quad tank over the square of the emitter swing at each knot
parameter real cb_db0 = -20, cb_db1 = -20, cb_db2 = -20, cb_db3 = -20;
parameter real cb_db4 = -20, cb_db5 = -20, cb_db6 = -20, cb_db7 = -20;
parameter real cb_db_slope0 = 0, cb_db_slope1 = 0, cb_db_slope2 = 0, cb_db_slope3 = 0;
parameter real cb_db_slope4 = 0, cb_db_slope5 = 0, cb_db_slope6 = 0, cb_db_slope7 = 0;
parameter real cb_deg0 = 0, cb_deg1 = 0, cb_deg2 = 0, cb_deg3 = 0;
parameter real cb_deg4 = 0, cb_deg5 = 0, cb_deg6 = 0, cb_deg7 = 0;
parameter real cb_deg_slope0 = 0, cb_deg_slope1 = 0, cb_deg_slope2 = 0, cb_deg_slope3 = 0;
parameter real cb_deg_slope4 = 0, cb_deg_slope5 = 0, cb_deg_slope6 = 0, cb_deg_slope7 = 0;

// 4F0 TANK AT QUAD
parameter real r_quad = 100 from (0:inf);
parameter real l_quad = 50p from (0:inf);
parameter real c_quad = 80f from (0:inf);

// BUFFER
parameter real phase4_deg = 0;
parameter real g_buffer = 0.05 from [0:inf);
parameter real v_saturation = 0.5 from (0:inf);
parameter real r_out = 50 from (0:inf);

// UNWANTED HARMONICS AT THE OUTPUT
// f0, 2f0, 3f0 and 5f0 current into rf_out at each knot, dB of 1 A and degrees against k times the input phase
// -200 dB for none, as in the fit's run of the chain alone
parameter real out1_db0 = -200, out1_db1 = -200, out1_db2 = -200, out1_db3 = -200;
parameter real out1_db4 = -200, out1_db5 = -200, out1_db6 = -200, out1_db7 = -200;
parameter real out1_db_slope0 = 0, out1_db_slope1 = 0, out1_db_slope2 = 0, out1_db_slope3 = 0;
parameter real out1_db_slope4 = 0, out1_db_slope5 = 0, out1_db_slope6 = 0, out1_db_slope7 = 0;
parameter real out1_deg0 = 0, out1_deg1 = 0, out1_deg2 = 0, out1_deg3 = 0;
parameter real out1_deg4 = 0, out1_deg5 = 0, out1_deg6 = 0, out1_deg7 = 0;
parameter real out1_deg_slope0 = 0, out1_deg_slope1 = 0, out1_deg_slope2 = 0, out1_deg_slope3 = 0;
parameter real out1_deg_slope4 = 0, out1_deg_slope5 = 0, out1_deg_slope6 = 0, out1_deg_slope7 = 0;
parameter real out2_db0 = -200, out2_db1 = -200, out2_db2 = -200, out2_db3 = -200;
parameter real out2_db4 = -200, out2_db5 = -200, out2_db6 = -200, out2_db7 = -200;
parameter real out2_db_slope0 = 0, out2_db_slope1 = 0, out2_db_slope2 = 0, out2_db_slope3 = 0;
parameter real out2_db_slope4 = 0, out2_db_slope5 = 0, out2_db_slope6 = 0, out2_db_slope7 = 0;
parameter real out2_deg0 = 0, out2_deg1 = 0, out2_deg2 = 0, out2_deg3 = 0;
parameter real out2_deg4 = 0, out2_deg5 = 0, out2_deg6 = 0, out2_deg7 = 0;
parameter real out2_deg_slope0 = 0, out2_deg_slope1 = 0, out2_deg_slope2 = 0, out2_deg_slope3 = 0;
parameter real out2_deg_slope4 = 0, out2_deg_slope5 = 0, out2_deg_slope6 = 0, out2_deg_slope7 = 0;
parameter real out3_db0 = -200, out3_db1 = -200, out3_db2 = -200, out3_db3 = -200;
parameter real out3_db4 = -200, out3_db5 = -200, out3_db6 = -200, out3_db7 = -200;
parameter real out3_db_slope0 = 0, out3_db_slope1 = 0, out3_db_slope2 = 0, out3_db_slope3 = 0;
parameter real out3_db_slope4 = 0, out3_db_slope5 = 0, out3_db_slope6 = 0, out3_db_slope7 = 0;
parameter real out3_deg0 = 0, out3_deg1 = 0, out3_deg2 = 0, out3_deg3 = 0;
parameter real out3_deg4 = 0, out3_deg5 = 0, out3_deg6 = 0, out3_deg7 = 0;
parameter real out3_deg_slope0 = 0, out3_deg_slope1 = 0, out3_deg_slope2 = 0, out3_deg_slope3 = 0;
parameter real out3_deg_slope4 = 0, out3_deg_slope5 = 0, out3_deg_slope6 = 0, out3_deg_slope7 = 0;
parameter real out5_db0 = -200, out5_db1 = -200, out5_db2 = -200, out5_db3 = -200;
parameter real out5_db4 = -200, out5_db5 = -200, out5_db6 = -200, out5_db7 = -200;
parameter real out5_db_slope0 = 0, out5_db_slope1 = 0, out5_db_slope2 = 0, out5_db_slope3 = 0;
parameter real out5_db_slope4 = 0, out5_db_slope5 = 0, out5_db_slope6 = 0, out5_db_slope7 = 0;
parameter real out5_deg0 = 0, out5_deg1 = 0, out5_deg2 = 0, out5_deg3 = 0;
parameter real out5_deg4 = 0, out5_deg5 = 0, out5_deg6 = 0, out5_deg7 = 0;
parameter real out5_deg_slope0 = 0, out5_deg_slope1 = 0, out5_deg_slope2 = 0, out5_deg_slope3 = 0;
parameter real out5_deg_slope4 = 0, out5_deg_slope5 = 0, out5_deg_slope6 = 0, out5_deg_slope7 = 0;

// BIAS SETTLING
parameter real tau_bias = 2n from (0:inf);
parameter real v_enable = 0.6 from (0:inf);

// only a scale for the slope detector's state, not a tuning: the frequency is measured
parameter real w_scale = 1.25e11 from (0:inf);
// the detectors' low-pass, long against an input period and short against bias settling
parameter real tau_detector = 100p from (0:inf);

// cubic Hermite between the knots, with the slopes at the knots given (shape-preserving, from the fit)
analog function real hermite;
    input x, xa, xb, ya, yb, ma, mb;
    real x, xa, xb, ya, yb, ma, mb, h, s;
    begin
        h = xb - xa;
        s = (x - xa) / h;
        hermite = (2 * s * s * s - 3 * s * s + 1) * ya + (s * s * s - 2 * s * s + s) * h * ma
            + (-2 * s * s * s + 3 * s * s) * yb + (s * s * s - s * s) * h * mb;
    end
endfunction

analog function real knot;
    input x, x0, x1, x2, x3, x4, x5, x6, x7, y0, y1, y2, y3, y4, y5, y6, y7, m0, m1, m2, m3, m4, m5, m6, m7;
    real x, x0, x1, x2, x3, x4, x5, x6, x7, y0, y1, y2, y3, y4, y5, y6, y7, m0, m1, m2, m3, m4, m5, m6, m7;
    begin
        if (x <= x0) knot = y0;
        else if (x <= x1) knot = hermite(x, x0, x1, y0, y1, m0, m1);
        else if (x <= x2) knot = hermite(x, x1, x2, y1, y2, m1, m2);
        else if (x <= x3) knot = hermite(x, x2, x3, y2, y3, m2, m3);
        else if (x <= x4) knot = hermite(x, x3, x4, y3, y4, m3, m4);
        else if (x <= x5) knot = hermite(x, x4, x5, y4, y5, m4, m5);
        else if (x <= x6) knot = hermite(x, x5, x6, y5, y6, m5, m6);
        else if (x <= x7) knot = hermite(x, x6, x7, y6, y7, m6, m7);
        else knot = y7;
    end
endfunction

real u, slope, ratio, w, amplitude, level, c1, s1, c2, s2, c3, s3, c4, s4, c5, s5;
real ce_mag, ce_arg, i_ce, i2r, i2i, leak_mag, leak_arg;
real mid_r, mid_i, emitter_r, emitter_i, swing, cb_mag, cb_arg, i4r, i4i, i_cb;
real v_drive, v_buffer, state, balun_arg, rotation;
real out_mag, out_arg, i_unwanted;

analog begin
    // INPUT MATCH
    u = V(rf_in, gnd);
    I(rf_in, gnd) <+ u / r_in + c_in * ddt(u) + V(input_l) / r_in;
    I(input_l) <+ l_in / r_in * ddt(V(input_l)) - u;

    // DRIVE AMPLITUDE AND PHASE
    // A quadrature envelope, A^2 = u^2 + (du/dt)^2 / w^2, with w from the ratio of the two
    // low-passed powers. Every root has a floor, or ngspice stops at zero drive.
    slope = ddt(u) / w_scale;
    I(power_lp1) <+ V(power_lp1) - u * u;
    I(power_lp1) <+ tau_detector * ddt(V(power_lp1));
    I(power_lp2) <+ V(power_lp2) - V(power_lp1);
    I(power_lp2) <+ tau_detector * ddt(V(power_lp2));
    I(slope_lp1) <+ V(slope_lp1) - slope * slope;
    I(slope_lp1) <+ tau_detector * ddt(V(slope_lp1));
    I(slope_lp2) <+ V(slope_lp2) - V(slope_lp1);
    I(slope_lp2) <+ tau_detector * ddt(V(slope_lp2));
    ratio = (max(V(slope_lp2), 0) + 1e-12) / (max(V(power_lp2), 0) + 1e-12);
    w = w_scale * sqrt(ratio);
    amplitude = sqrt(u * u + slope * slope / ratio + 1e-12);
    level = 20 * log(amplitude);

    // CHEBYSHEV RECURSION FOR cos(k theta), sin(k theta)
    c1 = u / amplitude;
    s1 = -slope / sqrt(ratio) / amplitude;
    c2 = c1 * c1 - s1 * s1;  s2 = 2 * s1 * c1;
    c3 = c2 * c1 - s2 * s1;  s3 = s2 * c1 + c2 * s1;
    c4 = c3 * c1 - s3 * s1;  s4 = s3 * c1 + c3 * s1;
    c5 = c4 * c1 - s4 * s1;  s5 = s4 * c1 + c4 * s1;

    // BIAS SETTLING
    I(bias) <+ V(bias) - 0.5 * (1 + tanh((V(enable, gnd) - v_enable) / 0.05));
    I(bias) <+ tau_bias * ddt(V(bias));
    state = V(bias);

    // CE DOUBLER
    ce_mag = state * pow(10, knot(level, `KNOTS, ce_db0, ce_db1, ce_db2, ce_db3, ce_db4, ce_db5, ce_db6, ce_db7,
        ce_db_slope0, ce_db_slope1, ce_db_slope2, ce_db_slope3, ce_db_slope4, ce_db_slope5, ce_db_slope6, ce_db_slope7) / 20);
    ce_arg = knot(level, `KNOTS, ce_deg0, ce_deg1, ce_deg2, ce_deg3, ce_deg4, ce_deg5, ce_deg6, ce_deg7,
        ce_deg_slope0, ce_deg_slope1, ce_deg_slope2, ce_deg_slope3, ce_deg_slope4, ce_deg_slope5, ce_deg_slope6, ce_deg_slope7) * `M_PI / 180;
    i2r = ce_mag * cos(ce_arg);
    i2i = ce_mag * sin(ce_arg);
    i_ce = i2r * c2 - i2i * s2;
    leak_mag = ce_mag * pow(10, leak1_db / 20);  leak_arg = ce_arg + leak1_deg * `M_PI / 180;
    i_ce = i_ce + leak_mag * (cos(leak_arg) * c1 - sin(leak_arg) * s1);
    leak_mag = ce_mag * pow(10, leak3_db / 20);  leak_arg = ce_arg + leak3_deg * `M_PI / 180;
    i_ce = i_ce + leak_mag * (cos(leak_arg) * c3 - sin(leak_arg) * s3);
    leak_mag = ce_mag * pow(10, leak5_db / 20);  leak_arg = ce_arg + leak5_deg * `M_PI / 180;
    i_ce = i_ce + leak_mag * (cos(leak_arg) * c5 - sin(leak_arg) * s5);

    // 2F0 TANK
    I(mid, gnd) <+ -i_ce + V(mid, gnd) / r_mid + c_mid * ddt(V(mid, gnd));
    // inductor current held as V(mid_l) / r_mid, a voltage of the tank's own size
    I(mid, gnd) <+ V(mid_l) / r_mid;
    I(mid_l) <+ l_mid / r_mid * ddt(V(mid_l)) - V(mid, gnd);

    // SERIES BALUN
    // mid swing at 2f0 against twice the input phase, from an I/Q detector
    I(demod_i1) <+ V(demod_i1) - 2 * V(mid, gnd) * c2;
    I(demod_i1) <+ tau_detector * ddt(V(demod_i1));
    I(demod_i2) <+ V(demod_i2) - V(demod_i1);
    I(demod_i2) <+ tau_detector * ddt(V(demod_i2));
    I(demod_q1) <+ V(demod_q1) + 2 * V(mid, gnd) * s2;
    I(demod_q1) <+ tau_detector * ddt(V(demod_q1));
    I(demod_q2) <+ V(demod_q2) - V(demod_q1);
    I(demod_q2) <+ tau_detector * ddt(V(demod_q2));
    mid_r = V(demod_i2);
    mid_i = V(demod_q2);
    balun_arg = balun_deg * `M_PI / 180;
    emitter_r = pow(10, balun_db / 20) * (mid_r * cos(balun_arg) - mid_i * sin(balun_arg));
    emitter_i = pow(10, balun_db / 20) * (mid_r * sin(balun_arg) + mid_i * cos(balun_arg));
    swing = emitter_r * emitter_r + emitter_i * emitter_i;

    // CB DOUBLER
    // 4f0 = twice the emitter phase, current proportional to the squared emitter swing
    cb_mag = state * swing * pow(10, knot(level, `KNOTS, cb_db0, cb_db1, cb_db2, cb_db3, cb_db4, cb_db5, cb_db6, cb_db7,
        cb_db_slope0, cb_db_slope1, cb_db_slope2, cb_db_slope3, cb_db_slope4, cb_db_slope5, cb_db_slope6, cb_db_slope7) / 20);
    cb_arg = knot(level, `KNOTS, cb_deg0, cb_deg1, cb_deg2, cb_deg3, cb_deg4, cb_deg5, cb_deg6, cb_deg7,
        cb_deg_slope0, cb_deg_slope1, cb_deg_slope2, cb_deg_slope3, cb_deg_slope4, cb_deg_slope5, cb_deg_slope6, cb_deg_slope7) * `M_PI / 180
        + 2 * atan2(emitter_i, emitter_r + 1e-15);
    i4r = cb_mag * cos(cb_arg);
    i4i = cb_mag * sin(cb_arg);
    i_cb = i4r * c4 - i4i * s4;

    // 4F0 TANK
    I(quad, gnd) <+ -i_cb - feed_g * V(mid, gnd) - feed_c * ddt(V(mid, gnd))
        + V(quad, gnd) / r_quad + c_quad * ddt(V(quad, gnd)) + V(quad_l) / r_quad;
    I(quad_l) <+ l_quad / r_quad * ddt(V(quad_l)) - V(quad, gnd);

    // 4F0 PHASE
    rotation = phase4_deg * `M_PI / 180;
    v_drive = V(quad, gnd) * cos(rotation) + sin(rotation) * ddt(V(quad, gnd)) / (4 * w);

    // UNWANTED HARMONICS AT THE OUTPUT
    // The input balun's and the series balun's imbalance and the buffer's nonlinearity put these
    // at the output; the model carries them as fitted leakage.
    out_mag = state * pow(10, knot(level, `KNOTS, out1_db0, out1_db1, out1_db2, out1_db3, out1_db4, out1_db5, out1_db6, out1_db7,
        out1_db_slope0, out1_db_slope1, out1_db_slope2, out1_db_slope3, out1_db_slope4, out1_db_slope5, out1_db_slope6, out1_db_slope7) / 20);
    out_arg = knot(level, `KNOTS, out1_deg0, out1_deg1, out1_deg2, out1_deg3, out1_deg4, out1_deg5, out1_deg6, out1_deg7,
        out1_deg_slope0, out1_deg_slope1, out1_deg_slope2, out1_deg_slope3, out1_deg_slope4, out1_deg_slope5, out1_deg_slope6, out1_deg_slope7) * `M_PI / 180;
    i_unwanted = out_mag * (cos(out_arg) * c1 - sin(out_arg) * s1);
    out_mag = state * pow(10, knot(level, `KNOTS, out2_db0, out2_db1, out2_db2, out2_db3, out2_db4, out2_db5, out2_db6, out2_db7,
        out2_db_slope0, out2_db_slope1, out2_db_slope2, out2_db_slope3, out2_db_slope4, out2_db_slope5, out2_db_slope6, out2_db_slope7) / 20);
    out_arg = knot(level, `KNOTS, out2_deg0, out2_deg1, out2_deg2, out2_deg3, out2_deg4, out2_deg5, out2_deg6, out2_deg7,
        out2_deg_slope0, out2_deg_slope1, out2_deg_slope2, out2_deg_slope3, out2_deg_slope4, out2_deg_slope5, out2_deg_slope6, out2_deg_slope7) * `M_PI / 180;
    i_unwanted = i_unwanted + out_mag * (cos(out_arg) * c2 - sin(out_arg) * s2);
    out_mag = state * pow(10, knot(level, `KNOTS, out3_db0, out3_db1, out3_db2, out3_db3, out3_db4, out3_db5, out3_db6, out3_db7,
        out3_db_slope0, out3_db_slope1, out3_db_slope2, out3_db_slope3, out3_db_slope4, out3_db_slope5, out3_db_slope6, out3_db_slope7) / 20);
    out_arg = knot(level, `KNOTS, out3_deg0, out3_deg1, out3_deg2, out3_deg3, out3_deg4, out3_deg5, out3_deg6, out3_deg7,
        out3_deg_slope0, out3_deg_slope1, out3_deg_slope2, out3_deg_slope3, out3_deg_slope4, out3_deg_slope5, out3_deg_slope6, out3_deg_slope7) * `M_PI / 180;
    i_unwanted = i_unwanted + out_mag * (cos(out_arg) * c3 - sin(out_arg) * s3);
    out_mag = state * pow(10, knot(level, `KNOTS, out5_db0, out5_db1, out5_db2, out5_db3, out5_db4, out5_db5, out5_db6, out5_db7,
        out5_db_slope0, out5_db_slope1, out5_db_slope2, out5_db_slope3, out5_db_slope4, out5_db_slope5, out5_db_slope6, out5_db_slope7) / 20);
    out_arg = knot(level, `KNOTS, out5_deg0, out5_deg1, out5_deg2, out5_deg3, out5_deg4, out5_deg5, out5_deg6, out5_deg7,
        out5_deg_slope0, out5_deg_slope1, out5_deg_slope2, out5_deg_slope3, out5_deg_slope4, out5_deg_slope5, out5_deg_slope6, out5_deg_slope7) * `M_PI / 180;
    i_unwanted = i_unwanted + out_mag * (cos(out_arg) * c5 - sin(out_arg) * s5);

    // BUFFER
    v_buffer = v_saturation * tanh(v_drive / v_saturation);
    I(rf_out, gnd) <+ V(rf_out, gnd) / r_out - state * g_buffer * v_buffer - i_unwanted;
end
endmodule
