Pukari model fit: post-amplifier stages, cal low and high
.include $HEADER
.include $NETLIST

* supply and bias currents
Vdd vdd 0 {vdd}
Ipost vdd ibpost 10u
Itrim vdd ibtrim 10u
Ithr vdd ibthr 20u
Icmp vdd ibcmp 10u

* drive the input at the TIA output common mode through a low impedance
Vcm cm 0 $TIA_CM
Vdrive drive cm dc 0 ac 1
Rsrcp drive inp 100
Rsrcn cm inn 100
Cw_tia_p inp 0 15f
Cw_tia_n inn 0 15f

* cal through 1 kOhm
Vcal calsrc 0 dc 0
Rcal calsrc cal 1k

Xpost vdd 0 inp inn cmp_p cmp_n mid_p mid_n cal 0 ibpost postamp
Cw_mid_p mid_p 0 10f
Cw_mid_n mid_n 0 10f
Cw_cmp_p cmp_p 0 10f
Cw_cmp_n cmp_n 0 10f

* trim DAC at code 32 on mid, as wired in the channel
Xtrim vdd 0 0 0 0 0 0 vdd 0 0 mid_n mid_p ibtrim idac6

* threshold DAC at code 0 on cmp_p, and the comparator
Xthr vdd 0 0 0 0 0 0 0 0 0 cmp_p vdd ibthr idac6
Xcmp vdd 0 cmp_p cmp_n stop ibcmp comparator
Cstop stop 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let vsup = @vdd[dc]

* cal low: fin and stage 1 (mid) over the input, stage 2 over mid
ac dec 20 10k 200meg
let input = v(inp) - v(inn)
let fin = v(xpost.fin_p) - v(xpost.fin_n)
let mid = v(mid_p) - v(mid_n)
let out = v(cmp_p) - v(cmp_n)
let rs = fin/input
let stage1 = mid/input
let stage2 = out/mid
let rs_re = real(rs)
let rs_im = imag(rs)
let s1_re = real(stage1)
let s1_im = imag(stage1)
let s2_re = real(stage2)
let s2_im = imag(stage2)
wrdata $DIR/postamp_low.dat rs_re rs_im s1_re s1_im s2_re s2_im

* cal high: the same three, narrowed
alter vcal dc = $&vsup
ac dec 20 10k 200meg
let input = v(inp) - v(inn)
let fin = v(xpost.fin_p) - v(xpost.fin_n)
let mid = v(mid_p) - v(mid_n)
let out = v(cmp_p) - v(cmp_n)
let rs = fin/input
let stage1 = mid/input
let stage2 = out/mid
let rs_re = real(rs)
let rs_im = imag(rs)
let s1_re = real(stage1)
let s1_im = imag(stage1)
let s2_re = real(stage2)
let s2_im = imag(stage2)
wrdata $DIR/postamp_cal.dat rs_re rs_im s1_re s1_im s2_re s2_im
.endc
.end
