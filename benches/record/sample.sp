Pukari residual record: one model sample calibrated by the logic
.control
pre_osdi $OSDI
.endc
.param vdd=$VDD
.include $DIR/$CARD

* supply, quiet input, clock and reset released at 1 us
Vdd vdd 0 {vdd}
Iin 0 in dc 0
Vclk clk_a 0 PULSE(0 {vdd} 25n 1n 1n 49n 100n)
Vrst rst_a 0 PWL(0 0 1u 0 1.001u {vdd})
Vset set 0 0

* vote noise at the comparator, held for each correlation time
Vnoise noise 0 dc 0 trrandom(2 $NOISE_TS 0 $NOISE_RMS 0)

Nchannel vdd 0 in l_cal l_trim0 l_trim1 l_trim2 l_trim3 l_trim4 l_trim5 l_half l_quarter
+ l_thr0 l_thr1 l_thr2 l_thr3 l_thr4 l_thr5 stop cmp noise channel

* calibration logic; d_cosim maps vector bits most significant first
aclk_in [set set set set set set stop rst_a clk_a]
+ [d8 d7 d6 d5 d4 d3 d2 d1 d0] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
alogic [d8 d7 d6 d5 d4 d3 d2 d1 d0]
+ [q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0] pukari_cal
.model pukari_cal d_cosim simulation="$ROOT/build/rtl/pukari_cal_cosim.so" delay=10p
alogic_out [q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16]
+ [l_trim0 l_trim1 l_trim2 l_trim3 l_trim4 l_trim5 l_half
+ l_thr0 l_thr1 l_thr2 l_thr3 l_thr4 l_thr5 l_cal done at_limit l_quarter] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n

.control
set num_threads=1
set rndseed=$SEED
tran 1n 11u 0 1n
meas tran done_at when v(done)={vdd/2} rise=1
meas tran residual find v(cmp) at=11u
foreach bit 0 1 2 3 4 5
  meas tran level$bit find v(l_trim$bit) at=11u
end
meas tran half_level find v(l_half) at=11u
meas tran quarter_level find v(l_quarter) at=11u
meas tran limit_level find v(at_limit) at=11u
let residual_mv = residual*1000
let done_us = done_at*1e6 - 1
echo "residual_mv = $&residual_mv"
echo "cal_time_us = $&done_us"
echo "trim_levels = $&level0 $&level1 $&level2 $&level3 $&level4 $&level5"
echo "half_level = $&half_level"
echo "quarter_level = $&quarter_level"
echo "limit_level = $&limit_level"
.endc
.end
