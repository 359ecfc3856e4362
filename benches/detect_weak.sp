Pukari detect_weak: 100 nA echo after calibration

.param i_echo=100n t_echo=11.5u i_dark=0 i_ramp=0 t_ramp_start=20u
.include $ROOT/benches/channel.inc
.include $ROOT/benches/threshold.inc

.control
save v(stop) v(done) v(xdut.cmp_p) v(xdut.cmp_n)
tran 1n 12.5u
set wr_singlescale
set wr_vecnames
wrdata detect.dat v(stop) v(done) v(xdut.cmp_p) v(xdut.cmp_n)
.endc
.end
