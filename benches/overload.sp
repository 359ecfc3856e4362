Pukari overload: 20 uA echo after calibration

.param i_echo=20u t_echo=11.5u i_dark=0 i_ramp=0 t_ramp_start=30u
.include $ROOT/benches/channel.inc
.include $ROOT/benches/threshold.inc

.control
save v(stop) v(done) v(xdut.cmp_p) v(xdut.cmp_n) v(in) v(xdut.xtia.dummy)
tran 1n 12.55u
let in_cm = (v(in) + v(xdut.xtia.dummy))/2
set wr_singlescale
set wr_vecnames
wrdata overload.dat v(stop) v(done) v(xdut.cmp_p) v(xdut.cmp_n) in_cm
.endc
.end
