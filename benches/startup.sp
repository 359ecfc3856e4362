Pukari startup: channel settling after the supply ramp

* The code, cal and bypass follow the logic through its start wait: code
* zero, cal and bypass raised on the third clock edge after reset release
* (225 ns after the end of the ramp), and bypass dropped where the first
* trial begins, on the twelfth edge (1125 ns). The code stays at zero, which
* keeps the trials' own steps out of the run.
.param i_echo=0 t_echo=30u i_dark=0 i_ramp=0 t_ramp_start=30u
.param t_cal={t_supply+225n}
.param t_open={t_supply+1125n}
.include $ROOT/benches/channel_core.inc

* code, cal and bypass drive
Vl_trim0 l_trim0 0 0
Vl_trim1 l_trim1 0 0
Vl_trim2 l_trim2 0 0
Vl_trim3 l_trim3 0 0
Vl_trim4 l_trim4 0 0
Vl_trim5 l_trim5 0 0
Vl_half l_half 0 0
Vl_quarter l_quarter 0 0
Vl_thr0 l_thr0 0 0
Vl_thr1 l_thr1 0 0
Vl_thr2 l_thr2 0 0
Vl_thr3 l_thr3 0 0
Vl_thr4 l_thr4 0 0
Vl_thr5 l_thr5 0 0
Vl_cal l_cal 0 DC 0 PWL(0 0 {t_cal} 0 {t_cal+1n} {vdd})
Vl_bypass l_bypass 0 DC 0 PWL(0 0 {t_cal} 0 {t_cal+1n} {vdd} {t_open} {vdd} {t_open+1n} 0)

.control
set num_threads=1
let vsup = @vdd[dc]

* trim LSB at the comparator input with cal high, from codes 0 and 32
alter vf_cal dc = $&vsup
op
let vd_zero = v(xdut.cmp_p) - v(xdut.cmp_n)
set vd_zero = "$&vd_zero"
alter vf_trim5 dc = $&vsup
op
let lsb_mv = (v(xdut.cmp_p) - v(xdut.cmp_n) - $vd_zero)/32*1000
echo "trim_lsb_mv = $&lsb_mv"
alter vf_trim5 dc = 0
alter vf_cal dc = 0

* supply ramp and 4 us of settling
save v(stop) v(xdut.tia_p) v(xdut.tia_n) v(xdut.cmp_p) v(xdut.cmp_n) v(xdut.mid_p) v(xdut.mid_n)
tran 1n 5u
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(stop) v(xdut.tia_p) v(xdut.tia_n) v(xdut.cmp_p) v(xdut.cmp_n) v(xdut.mid_p) v(xdut.mid_n)
.endc
.end
