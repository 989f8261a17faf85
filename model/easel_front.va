// easel-front behavioural model: core, follower, test switch and detector, composed in model/easel_front_model.spice

`include "constants.vams"
`include "disciplines.vams"

// Inductively degenerated cascode between its coils, with its load tank.
// The input network is the series r_in and c_in seen at RFG, with Ls folded in. M1's
// current follows the voltage on c_in (its gate-source voltage) through one lag. The
// core's noise is referred to that voltage, so that it reaches the output as M1's
// drain noise does. LG high switches the low-gain shunt (g_lg, c_lg) onto DRN.
module easel_front_core(rfin, drn, lg, vdd, vss);
    inout rfin, drn, lg, vdd, vss;
    electrical rfin, drn, lg, vdd, vss;
    electrical gate, lagged;

    parameter real r_in = 43 from (0:inf);
    parameter real c_in = 0.43e-12 from (0:inf);
    parameter real gm = 0.06 from [0:inf);
    parameter real tau_gm = 0 from [0:inf);
    parameter real k3 = 0;
    parameter real k3_quadrature = 0;
    parameter real k5 = 0;
    parameter real k5_quadrature = 0;
    parameter real k7 = 0;
    parameter real k7_quadrature = 0;
    parameter real f0 = 2.44e9 from (0:inf);
    parameter real c_fb = 0 from [0:inf);
    parameter real g_out = 0;
    parameter real c_out = 0 from [0:inf);
    parameter real g_tank = 7.7e-3 from (0:inf);
    parameter real c_tank = 0;
    parameter real l_tank = 6.5e-9 from (0:inf);
    parameter real g_lg = 0 from [0:inf);
    parameter real c_lg = 0;
    parameter real v_edge = 0.05 from (0:inf);
    // input-referred noise, V2/Hz on the controlling voltage
    parameter real en2 = 0 from [0:inf);
    parameter real g_dc = 1e-9 from (0:inf);

    branch (drn, vss) tank_coil;
    real v, low;

    analog begin
        // input network
        I(rfin, gate) <+ V(rfin, gate) / r_in;
        I(gate, vss) <+ c_in * ddt(V(gate, vss));
        I(rfin, drn) <+ c_fb * ddt(V(rfin, drn));

        // The gate's DC path is the bias feed, open at RF; g_dc only keeps RFIN defined.
        I(rfin, vss) <+ g_dc * V(rfin, vss);

        // transconductance, lag as a one-pole node in volts
        I(lagged, vss) <+ V(lagged, vss) + tau_gm * ddt(V(lagged, vss)) - V(gate, vss);
        // The quadrature terms are in phase with dv/dt at f0, so k3 and k3_quadrature are
        // the real and imaginary parts of the one-tone cubic term (k5 and k7 likewise).
        v = V(lagged, vss);
        I(drn, vss) <+ gm * (v + (k3 + (k5 + k7 * v * v) * v * v) * v * v * v
                             + (3 * k3_quadrature
                                + (5 * k5_quadrature + 7 * k7_quadrature * v * v) * v * v)
                               * v * v * ddt(v) / (`M_TWO_PI * f0));
        I(drn, vss) <+ white_noise(gm * gm * en2, "input");

        // output admittance and tank
        I(drn, vss) <+ g_out * V(drn, vss) + c_out * ddt(V(drn, vss));
        I(drn, vss) <+ g_tank * V(drn, vss) + c_tank * ddt(V(drn, vss));
        I(drn, vss) <+ white_noise(4 * `P_K * $temperature * g_tank, "tank");
        V(tank_coil) <+ l_tank * ddt(I(tank_coil));

        // low-gain shunt, LG against half the supply
        low = 0.5 * (1 + tanh((V(lg, vss) - 0.5 * V(vdd, vss)) / v_edge));
        I(drn, vss) <+ low * (g_lg * V(drn, vss) + c_lg * ddt(V(drn, vss)));
        I(drn, vss) <+ white_noise(4 * `P_K * $temperature * low * g_lg, "shunt");
    end
endmodule

// Source follower into the 50 ohm port: open-circuit gain with third- and fifth-order terms
// behind its output impedance (r_out with c_out in series, or l_out when it is inductive).
module easel_front_follower(in, out, vss);
    inout in, out, vss;
    electrical in, out, vss;
    electrical source, series;

    parameter real gain = 0.84 from (0:inf);
    parameter real k3 = 0;
    parameter real k3_quadrature = 0;
    parameter real k5 = 0;
    parameter real k5_quadrature = 0;
    parameter real f0 = 2.44e9 from (0:inf);
    parameter real r_out = 16 from (0:inf);
    parameter real c_out = 1 from (0:inf);
    parameter real l_out = 0 from [0:inf);
    parameter real g_in = 0;
    parameter real c_in = 0 from [0:inf);

    branch (series, out) reactance;
    real v;

    analog begin
        I(in, vss) <+ g_in * V(in, vss) + c_in * ddt(V(in, vss));

        v = V(in, vss);
        V(source, vss) <+ gain * (v + (k3 + k5 * v * v) * v * v * v
                                  + (3 * k3_quadrature + 5 * k5_quadrature * v * v) * v * v
                                    * ddt(v) / (`M_TWO_PI * f0));
        I(source, series) <+ V(source, series) / r_out;
        if (l_out > 0)
            V(reactance) <+ l_out * ddt(I(reactance));
        else
            I(reactance) <+ c_out * ddt(V(reactance));
    end
endmodule

// Test switch: the coupler c_c from RFG to a far plate that goes to TEST_TONE in test mode
// and to VSS in normal mode, the tone tap, and the detector select.
module easel_front_switch(tone, rfin, rfout, det, test_en, sel_in, sel_out, vdd, vss);
    inout tone, rfin, rfout, det, test_en, sel_in, sel_out, vdd, vss;
    electrical tone, rfin, rfout, det, test_en, sel_in, sel_out, vdd, vss;
    electrical far;

    parameter real c_c = 40e-15 from (0:inf);
    parameter real g_series = 0.02 from (0:inf);
    parameter real g_shunt = 0.05 from (0:inf);
    parameter real c_tone = 0 from [0:inf);
    parameter real c_out_normal = 0 from [0:inf);
    parameter real c_out_test = 0 from [0:inf);
    parameter real h_tap = 0.4;
    parameter real h_out = 1;
    parameter real v_edge = 0.05 from (0:inf);

    real half, test, tap_on, out_on;

    analog begin
        // pins against half the supply, smoothly
        half = 0.5 * V(vdd, vss);
        test = 0.5 * (1 + tanh((V(test_en, vss) - half) / v_edge));
        tap_on = 0.5 * (1 + tanh((V(sel_in, vss) - half) / v_edge));
        out_on = 0.5 * (1 + tanh((V(sel_out, vss) - half) / v_edge));

        // coupler
        I(rfin, far) <+ c_c * ddt(V(rfin, far));
        I(far, tone) <+ test * g_series * V(far, tone);
        I(far, vss) <+ (1 - test) * g_shunt * V(far, vss);
        I(far, vss) <+ white_noise(4 * `P_K * $temperature * (1 - test) * g_shunt, "shunt");

        // loads of the tap and the select switch
        I(tone, vss) <+ c_tone * ddt(V(tone, vss));
        I(rfout, vss) <+ (c_out_normal + out_on * (c_out_test - c_out_normal)) * ddt(V(rfout, vss));

        // detector input
        V(det, vss) <+ tap_on * h_tap * V(tone, vss) + out_on * h_out * V(rfout, vss);
    end
endmodule

// Squaring envelope detector. The mean square of DET over tau (its output filter) gives the
// tone's peak A, and the reading's step is a curve in A squared fitted to the block's steps.
module easel_front_detector(det, vdetp, vdetn, test_en, vdd, vss);
    inout det, vdetp, vdetn, test_en, vdd, vss;
    electrical det, vdetp, vdetn, test_en, vdd, vss;
    electrical mean_square;

    parameter real tau = 10e-9 from (0:inf);
    parameter real step1 = 0;
    parameter real step2 = 0;
    parameter real step3 = 0;
    parameter real r_common = 1e3 from (0:inf);
    parameter real v_edge = 0.05 from (0:inf);

    real test, peak2;

    analog begin
        test = 0.5 * (1 + tanh((V(test_en, vss) - 0.5 * V(vdd, vss)) / v_edge));

        I(mean_square, vss) <+ V(mean_square, vss) + tau * ddt(V(mean_square, vss))
                                - V(det, vss) * V(det, vss);
        peak2 = 2 * V(mean_square, vss);

        V(vdetp, vdetn) <+ test * peak2 * (step1 + peak2 * (step2 + peak2 * step3));
        I(vdetn, vss) <+ V(vdetn, vss) / r_common;
    end
endmodule
