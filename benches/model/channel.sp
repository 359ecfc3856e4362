Pukari model fit: transistor channel from the input to the comparator
.include $HEADER
.include $NETLIST
.param i_echo=0 t_echo=30u i_dark=0 i_ramp=0 t_ramp_start=30u
.include $DIR/channel_core.inc

* mid-scale trim, cal, bypass and threshold low
Vl_trim5 l_trim5 0 {vdd}
Vl_trim4 l_trim4 0 0
Vl_trim3 l_trim3 0 0
Vl_trim2 l_trim2 0 0
Vl_trim1 l_trim1 0 0
Vl_trim0 l_trim0 0 0
Vl_half l_half 0 0
Vl_quarter l_quarter 0 0
Vl_thr5 l_thr5 0 0
Vl_thr4 l_thr4 0 0
Vl_thr3 l_thr3 0 0
Vl_thr2 l_thr2 0 0
Vl_thr1 l_thr1 0 0
Vl_thr0 l_thr0 0 0
Vl_cal l_cal 0 0
Vl_bypass l_bypass 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 10k 200meg
let h = v(xdut.cmp_p) - v(xdut.cmp_n)
let h_re = real(h)
let h_im = imag(h)
wrdata $DIR/channel.dat h_re h_im
.endc
.end
