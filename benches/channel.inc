* Channel testbench with calibration logic

* Before including, a deck sets i_echo, t_echo, i_dark, i_ramp, t_ramp_start.
.include $ROOT/benches/channel_core.inc

* clock and reset, released at the end of the supply ramp
Vclk clk_a 0 PULSE(0 {vdd} 25n 1n 1n 49n 100n)
Vrst rst_a 0 PWL(0 0 {t_supply} 0 {t_supply+1n} {vdd})

* threshold setting, altered by the control section
Vset0 set0 0 0
Vset1 set1 0 0
Vset2 set2 0 0
Vset3 set3 0 0
Vset4 set4 0 0
Vset5 set5 0 0

* calibration logic; d_cosim maps vector bits most significant first
aclk_in [set5 set4 set3 set2 set1 set0 stop rst_a clk_a]
+ [d8 d7 d6 d5 d4 d3 d2 d1 d0] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
alogic [d8 d7 d6 d5 d4 d3 d2 d1 d0]
+ [q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0] pukari_cal
.model pukari_cal d_cosim simulation="$ROOT/build/rtl/pukari_cal_cosim.so" delay=10p
alogic_out [q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17]
+ [l_trim0 l_trim1 l_trim2 l_trim3 l_trim4 l_trim5 l_half
+ l_thr0 l_thr1 l_thr2 l_thr3 l_thr4 l_thr5 l_cal done at_limit l_quarter l_bypass] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n

