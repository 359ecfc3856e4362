Pukari calibration logic around the channel model

* benches/logic.py fills in the fields between @ signs for each case.
.param vdd=@VDD@

.control
pre_osdi @MODEL@
.endc

@MODEL_CARD@

* supply, DC input current and comparator noise
Vdd vdd 0 {vdd}
Iin 0 in DC @CURRENT@
Vnoise noise 0 @NOISE@

* clock, reset and threshold setting
Vclk clk_a 0 PULSE(0 {vdd} 25n 1n 1n 49n 100n)
Vrst rst_a 0 @RESET@
Vset0 set0 0 @SET0@
Vset1 set1 0 @SET1@
Vset2 set2 0 @SET2@
Vset3 set3 0 @SET3@
Vset4 set4 0 @SET4@
Vset5 set5 0 @SET5@

* calibration logic; d_cosim maps vector bits most significant first
aclk_in [set5 set4 set3 set2 set1 set0 stop rst_a clk_a]
+ [d8 d7 d6 d5 d4 d3 d2 d1 d0] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
alogic [d8 d7 d6 d5 d4 d3 d2 d1 d0]
+ [q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0] pukari_cal
.model pukari_cal d_cosim simulation="@COSIM@" delay=10p
alogic_out [q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17]
+ [l_trim0 l_trim1 l_trim2 l_trim3 l_trim4 l_trim5 l_half
+ l_thr0 l_thr1 l_thr2 l_thr3 l_thr4 l_thr5 l_cal done at_limit l_quarter l_bypass] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n

* logic drive, 1 kOhm each
Rd_trim0 l_trim0 trim0 1k
Rd_trim1 l_trim1 trim1 1k
Rd_trim2 l_trim2 trim2 1k
Rd_trim3 l_trim3 trim3 1k
Rd_trim4 l_trim4 trim4 1k
Rd_trim5 l_trim5 trim5 1k
Rd_half l_half half 1k
Rd_quarter l_quarter quarter 1k
Rd_thr0 l_thr0 thr0 1k
Rd_thr1 l_thr1 thr1 1k
Rd_thr2 l_thr2 thr2 1k
Rd_thr3 l_thr3 thr3 1k
Rd_thr4 l_thr4 thr4 1k
Rd_thr5 l_thr5 thr5 1k
Rd_cal l_cal cal 1k

* channel model
Nchan vdd 0 in cal trim0 trim1 trim2 trim3 trim4 trim5 half quarter
+ thr0 thr1 thr2 thr3 thr4 thr5 stop cmp noise chan

.control
set num_threads=1
set rndseed=@SEED@

* limit the step to 1 ns; without it a trrandom noise source stalled a run at a clock edge
tran 1n @STOP@ 0 1n
set wr_singlescale
set wr_vecnames
wrdata @DATA@ v(clk_a) v(rst_a) v(stop) v(cmp) v(noise)
+ v(l_trim0) v(l_trim1) v(l_trim2) v(l_trim3) v(l_trim4) v(l_trim5) v(l_half)
+ v(l_thr0) v(l_thr1) v(l_thr2) v(l_thr3) v(l_thr4) v(l_thr5) v(l_cal) v(done) v(at_limit)
+ v(l_quarter) v(l_bypass)
quit
.endc
.end
