Pukari power: supply current idle after calibration

.param i_echo=0 t_echo=30u i_dark=0 i_ramp=0 t_ramp_start=30u
.include $ROOT/benches/channel.inc

.control
set num_threads=1
save v(stop) v(done) i(vdd)
tran 1n 12.5u
set wr_singlescale
set wr_vecnames
wrdata power.dat v(stop) v(done) i(vdd)
.endc
.end
