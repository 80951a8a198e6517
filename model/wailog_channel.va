// Behavioural model of one Wailog channel in the pseudo-voltage formalism.
`include "constants.vams"
`include "disciplines.vams"

// Smooth max(u, 0) with a rounding of e
`define smax(u, e) (0.5 * ((u) + sqrt((u) * (u) + (e) * (e))))

module wailog_channel(VDD, VSS, IIN, IBIAS, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0, IOUT);
    inout VDD, VSS, IIN, IBIAS, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0, IOUT;
    electrical VDD, VSS, IIN, IBIAS, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0, IOUT;
    electrical a, b;    // log-domain states v_A, v_B
    electrical filt;    // conveyor input current, 1 V per nA

    // BIAS AND TRIM
    parameter real ib_ratio = 1.0 / 64 from (0:inf);
    parameter real n_offset = 28 from [0:inf);
    parameter real v_ibias = 0.7;
    parameter real i_ibias = 20e-9 from (0:inf);
    parameter real n_ibias = 2.6 from (0:inf);

    // RESONATOR, IN UNITS OF I_T
    parameter real r_unit = 1.0 / 7.2 from (0:inf);
    parameter real r_g = 1.25 from (0:inf);
    parameter real r_q = 0.625 from (0:inf);
    parameter real r_na = 5.0 / 7.2 from (0:inf);
    parameter real r_fba = 6.0 / 7.2 from (0:inf);
    parameter real r_pb = 2.0 / 7.2 from (0:inf);
    parameter real r_fab = 4.0 / 7.2 from (0:inf);
    parameter real r_lb = 0 from [0:inf);    // leak of B's capacitor, a pseudo-conductance
    parameter real k = 8 from (0:inf);
    parameter real c_a = 12e-12 from (0:inf);
    parameter real c_b = 12e-12 from (0:inf);

    // CONVEYOR
    parameter real n_conv = 5 from (0:inf);
    parameter real r_in = 12.0 / 7.2 from (0:inf);
    parameter real v_x = 0.55;
    parameter real r_x = 1e6 from (0:inf);
    parameter real f_conv = 50e3 from (0:inf);

    // OUTPUT AND SUPPLY
    parameter real r_o = 2.5 from [0:inf);
    parameter real r_oc = 4.0 / 7.2 from [0:inf);
    parameter real i_dd0 = 40e-9 from [0:inf);
    parameter real r_dd = 10 from [0:inf);

    localparam real v_edge = 30e-3;     // a bit goes from 0.1 to 0.9 over 66 mV around VDD/2
    localparam real low_clamp = 12;     // UT below zero at which a clamp carries one unit
    localparam real high_clamp = 8;     // UT above zero
    localparam real i_scale = 1e-9;

    real ut, code, i_bias, i_t, e_floor;
    real i_in, i_path, i_conv;
    real x_a, x_b, ip_a, in_a, ip_b, in_b, clamp_a, clamp_b;

    analog begin
        ut = $vt;

        // TRIM CODE
        code = 0.5 * (1 + tanh((V(TRIM0, VSS) - V(VDD, VSS) / 2) / v_edge))
             + 1.0 * (1 + tanh((V(TRIM1, VSS) - V(VDD, VSS) / 2) / v_edge))
             + 2.0 * (1 + tanh((V(TRIM2, VSS) - V(VDD, VSS) / 2) / v_edge))
             + 4.0 * (1 + tanh((V(TRIM3, VSS) - V(VDD, VSS) / 2) / v_edge))
             + 8.0 * (1 + tanh((V(TRIM4, VSS) - V(VDD, VSS) / 2) / v_edge));

        // BIAS AND TRIM DAC
        i_bias = i_ibias * limexp((V(IBIAS, VSS) - v_ibias) / (n_ibias * ut));
        I(IBIAS, VSS) <+ i_bias;
        i_t = ib_ratio * i_bias * (n_offset + code);
        e_floor = 1e-3 * i_t;

        // CONVEYOR
        i_in = (V(IIN, VSS) - v_x) / r_x;
        I(IIN, VSS) <+ i_in;
        I(filt) <+ i_scale * (V(filt) + ddt(V(filt)) / (`M_TWO_PI * f_conv)) - i_in;
        i_path = `smax(r_in * i_t + i_scale * V(filt), e_floor);
        i_conv = i_path / n_conv;

        // STATES
        x_a = limexp(V(a) / ut);
        x_b = limexp(V(b) / ut);

        // STATE CLAMPS
        // The low clamps let a deep excursion recover. The high clamps bound the op search,
        // because without them ngspice found no op for n_conv = 2.5, r_q = 0.3 or r_g = 0.8.
        // At rest both together stay under 1e-4 of r_pb I_T.
        clamp_a = r_unit * i_t * (limexp(-V(a) / ut - low_clamp) - limexp(V(a) / ut - high_clamp));
        clamp_b = r_unit * i_t * (limexp(-V(b) / ut - low_clamp) - limexp(V(b) / ut - high_clamp));

        // INTEGRATOR A
        ip_a = `smax(i_conv + r_fba * i_t - r_g * i_t * x_b - r_q * i_t * x_a, e_floor);
        in_a = r_na * i_t;
        I(a) <+ ddt(k * c_a * ut * x_a) - (ip_a - in_a) - clamp_a;

        // INTEGRATOR B
        ip_b = r_pb * i_t;
        in_b = `smax(r_fab * i_t - r_g * i_t * x_a, e_floor);
        I(b) <+ ddt(k * c_b * ut * x_b) - (ip_b - in_b) + r_lb * i_t * x_b - clamp_b;

        // OUTPUT MIRROR AND SUPPLY
        I(VDD, IOUT) <+ r_o * i_t * x_a;
        I(IOUT, VSS) <+ r_oc * i_t;
        I(VDD, VSS) <+ i_dd0 + r_dd * i_t;

        // SHOT NOISE
        // The model carries no flicker noise and no noise of the bias reference.
        I(a) <+ white_noise(2 * `P_Q * r_fba * i_t, "a_fold");
        I(a) <+ white_noise(2 * `P_Q * r_na * i_t, "a_sink");
        I(a) <+ white_noise(2 * `P_Q * i_conv, "a_conveyor");
        I(a) <+ white_noise(2 * `P_Q * (ip_a + in_a), "a_k_diodes");
        I(a) <+ white_noise(2 * `P_Q * k * x_a * (ip_a + 3 * in_a), "a_k_outputs");
        I(a) <+ white_noise(2 * `P_Q * r_g * i_t * x_b, "a_gyrator");
        I(a) <+ white_noise(2 * `P_Q * r_q * i_t * x_a, "a_damping");

        I(b) <+ white_noise(2 * `P_Q * r_pb * i_t, "b_sink");
        I(b) <+ white_noise(2 * `P_Q * r_fab * i_t, "b_fold");
        I(b) <+ white_noise(2 * `P_Q * (ip_b + in_b), "b_k_diodes");
        I(b) <+ white_noise(2 * `P_Q * k * x_b * (ip_b + 3 * in_b), "b_k_outputs");
        I(b) <+ white_noise(2 * `P_Q * r_g * i_t * x_a, "b_gyrator");

        I(filt) <+ white_noise(2 * `P_Q * r_in * i_t, "conveyor_path");

        I(VDD, IOUT) <+ white_noise(2 * `P_Q * r_o * i_t * x_a, "out_mirror");
        I(IOUT, VSS) <+ white_noise(2 * `P_Q * r_oc * i_t, "carrier_removal");
    end
endmodule
