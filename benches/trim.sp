Pukari trim: calibration with a 21 nA DC input current

* A slow ramp of extra input current after calibration finds the residual.
.param i_echo=0 t_echo=30u i_dark=21n i_ramp=10n t_ramp_start=11.5u
.include $ROOT/benches/channel.inc

.control
set num_threads=1
save v(stop) v(done) v(xdut.cmp_p) v(xdut.cmp_n)
tran 1n 17.5u
set wr_singlescale
set wr_vecnames
wrdata trim.dat v(stop) v(done) v(xdut.cmp_p) v(xdut.cmp_n)
.endc
.end
