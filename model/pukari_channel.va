// Pukari channel model

`include "constants.vams"
`include "disciplines.vams"

// Every voltage below is differential at the comparator input unless named
// otherwise. Internal nodes hold signals as voltages to ground.
module pukari_channel(vdd, vss, in, cal, trim0, trim1, trim2, trim3, trim4, trim5,
                      half, quarter, thr0, thr1, thr2, thr3, thr4, thr5, stop, cmp, noise);
    inout vdd, vss, in, cal, trim0, trim1, trim2, trim3, trim4, trim5, half, quarter;
    inout thr0, thr1, thr2, thr3, thr4, thr5, stop, cmp, noise;
    electrical vdd, vss, in, cal, trim0, trim1, trim2, trim3, trim4, trim5, half, quarter;
    electrical thr0, thr1, thr2, thr3, thr4, thr5, stop, cmp, noise;
    electrical lift, tia, tia_rate, post_in, mid_wide, mid_narrow, out_wide, out_narrow, decision;

    // defaults from the model bench at tt

    // TIA: transimpedance, its pole pair and the doublet that lifts its mid band
    parameter real zt_tia = 9.896e+04 from (0:inf);
    parameter real f_tia = 3.414e+07 from (0:inf);
    parameter real q_tia = 0.6688 from (0:inf);
    parameter real f_tia_zero = 1.044e+07 from (0:inf);
    parameter real f_tia_pole = 1.142e+07 from (0:inf);

    // post-amplifier: Rs pole and two stages, each pole with cal low and high
    parameter real f_in = 1.867e+07 from (0:inf);
    parameter real f_cal = 9.316e+05 from (0:inf);
    parameter real gain1 = 3.825 from (0:inf);
    parameter real f_mid = 8.265e+07 from (0:inf);
    parameter real f_mid_cal = 3.264e+07 from (0:inf);
    parameter real gain2 = 3.728 from (0:inf);
    parameter real f_out = 3.504e+07 from (0:inf);
    parameter real f_out_cal = 1.535e+07 from (0:inf);

    // trim DAC weights, referred to the comparator input
    parameter real trim_w0 = 0.005253;
    parameter real trim_w1 = 0.01049;
    parameter real trim_w2 = 0.02096;
    parameter real trim_w3 = 0.04186;
    parameter real trim_w4 = 0.08376;
    parameter real trim_w5 = 0.1673;
    parameter real trim_half = 0.00271;
    parameter real trim_quarter = 0.001353;

    // threshold DAC weights, sunk from the cmp_p load
    parameter real thr_w0 = 0.001738;
    parameter real thr_w1 = 0.003473;
    parameter real thr_w2 = 0.006939;
    parameter real thr_w3 = 0.01386;
    parameter real thr_w4 = 0.02775;
    parameter real thr_w5 = 0.05543;

    // channel offset at the comparator input, applied at the post-amplifier input
    parameter real offset = 0;

    // comparator: small-signal gain to stop, offset, output pole
    parameter real cmp_gain = 9501 from (0:inf);
    parameter real cmp_offset = 3.41e-05;
    parameter real f_cmp = 5.514e+08 from (0:inf);

    // input sense resistance and logic input softness
    parameter real r_in = 1 from (0:inf);
    parameter real logic_soft = 0.02 from (0:inf);

    real supply, logic_mid, soft, cal_on, tau_in, mid, out;
    real current, code_trim, code_thr, centre, limit_arg;

    // logic level of a digital input, smooth so that the solver can follow it
    analog function real level;
        input value, centre_value, spread;
        real value, centre_value, spread;
        level = 0.5 * (1 + tanh((value - centre_value) / spread));
    endfunction

    analog begin
        // keep the scales finite while the supply is still near zero
        supply = max(V(vdd, vss), 0.5);
        logic_mid = 0.5 * supply;
        soft = logic_soft * supply;

        // sense the input current
        I(in, vss) <+ V(in, vss) / r_in;
        current = V(in, vss) / r_in;

        // TIA doublet: zt (1 + s/wz) / (1 + s/wp)
        I(lift, vss) <+ ddt(V(lift, vss)) / (`M_TWO_PI * f_tia_pole) + V(lift, vss)
                        - zt_tia * (current + ddt(current) / (`M_TWO_PI * f_tia_zero));

        // TIA pole pair: 1 / (1 + s/(w Q) + s^2/w^2)
        I(tia, vss) <+ ddt(V(tia, vss)) / (`M_TWO_PI * f_tia) - V(tia_rate, vss);
        I(tia_rate, vss) <+ ddt(V(tia_rate, vss)) / (`M_TWO_PI * f_tia)
                            + V(tia_rate, vss) / q_tia + V(tia, vss) - V(lift, vss);

        // Rs pole, narrowed by Ccal while cal is high
        cal_on = level(V(cal, vss), logic_mid, soft);
        tau_in = (1 - cal_on) / (`M_TWO_PI * f_in) + cal_on / (`M_TWO_PI * f_cal);
        I(post_in, vss) <+ tau_in * ddt(V(post_in, vss)) + V(post_in, vss)
                           - V(tia, vss) - offset / (gain1 * gain2);

        // trim DAC about its centre, between code 31 with half and code 32; the quarter
        // unit lies outside the search and only centres its result
        code_trim = trim_w0 * level(V(trim0, vss), logic_mid, soft)
                  + trim_w1 * level(V(trim1, vss), logic_mid, soft)
                  + trim_w2 * level(V(trim2, vss), logic_mid, soft)
                  + trim_w3 * level(V(trim3, vss), logic_mid, soft)
                  + trim_w4 * level(V(trim4, vss), logic_mid, soft)
                  + trim_w5 * level(V(trim5, vss), logic_mid, soft)
                  + trim_half * level(V(half, vss), logic_mid, soft)
                  + trim_quarter * level(V(quarter, vss), logic_mid, soft);
        centre = 0.5 * (trim_w0 + trim_w1 + trim_w2 + trim_w3 + trim_w4 + trim_half + trim_w5);

        // stage 1, with the trim current in its loads; cal selects its narrow pole
        I(mid_wide, vss) <+ ddt(V(mid_wide, vss)) / (`M_TWO_PI * f_mid) + V(mid_wide, vss)
                            - gain1 * V(post_in, vss) - (code_trim - centre) / gain2;
        I(mid_narrow, vss) <+ ddt(V(mid_narrow, vss)) / (`M_TWO_PI * f_mid_cal) + V(mid_narrow, vss)
                              - gain1 * V(post_in, vss) - (code_trim - centre) / gain2;
        mid = (1 - cal_on) * V(mid_wide, vss) + cal_on * V(mid_narrow, vss);

        // stage 2, with the threshold current in the cmp_p load; cal selects its narrow pole
        code_thr = thr_w0 * level(V(thr0, vss), logic_mid, soft)
                 + thr_w1 * level(V(thr1, vss), logic_mid, soft)
                 + thr_w2 * level(V(thr2, vss), logic_mid, soft)
                 + thr_w3 * level(V(thr3, vss), logic_mid, soft)
                 + thr_w4 * level(V(thr4, vss), logic_mid, soft)
                 + thr_w5 * level(V(thr5, vss), logic_mid, soft);
        I(out_wide, vss) <+ ddt(V(out_wide, vss)) / (`M_TWO_PI * f_out) + V(out_wide, vss)
                            - gain2 * mid + code_thr;
        I(out_narrow, vss) <+ ddt(V(out_narrow, vss)) / (`M_TWO_PI * f_out_cal) + V(out_narrow, vss)
                              - gain2 * mid + code_thr;
        out = (1 - cal_on) * V(out_wide, vss) + cal_on * V(out_narrow, vss);
        I(cmp, vss) <+ V(cmp, vss) - out;

        // comparator: limited gain, then its output pole
        limit_arg = cmp_gain * (V(cmp, vss) + V(noise, vss) - cmp_offset) / logic_mid;
        I(decision, vss) <+ ddt(V(decision, vss)) / (`M_TWO_PI * f_cmp) + V(decision, vss)
                            - tanh(limit_arg);
        V(stop, vss) <+ logic_mid * (1 + V(decision, vss));
    end
endmodule
