Pukari trim_mismatch: calibration with no input current

* The search trims offsets of either sign. A slow ramp of extra input
* current after calibration sweeps the comparator input by more than
* 60 mV each way and finds the residual.
.param i_echo=0 t_echo=30u i_dark=0 i_ramp=60n t_ramp_start=11.5u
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
