Pukari echoes: one stop pulse for every echo from 200 nA to 1 mA

* Five 10 ns echoes with 1 ns edges follow calibration, 2.5 us apart, so that
* the channel has recovered from each before the next. The measurement counts
* the stop pulses of each echo and reads the input's peak and the comparator
* input 1 us after each.
.param i_echo=0 t_echo=30u i_dark=0 i_ramp=0 t_ramp_start=30u
.include $ROOT/benches/channel.inc
.include $ROOT/benches/threshold.inc

* echo train into the APD node
Itrain 0 in DC 0 PWL(0 0 11.5u 0 11.501u 200n 11.51u 200n 11.511u 0
+ 14u 0 14.001u 20u 14.01u 20u 14.011u 0
+ 16.5u 0 16.501u 100u 16.51u 100u 16.511u 0
+ 19u 0 19.001u 300u 19.01u 300u 19.011u 0
+ 21.5u 0 21.501u 1m 21.51u 1m 21.511u 0)

.control
set num_threads=1
save v(stop) v(done) v(xdut.cmp_p) v(xdut.cmp_n) v(in)
tran 1n 23u
set wr_singlescale
set wr_vecnames
wrdata echoes.dat v(stop) v(done) v(xdut.cmp_p) v(xdut.cmp_n) v(in)
.endc
.end
