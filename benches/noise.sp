Pukari noise: input-referred noise of the channel

.param i_echo=0 t_echo=30u i_dark=0 i_ramp=0 t_ramp_start=30u
.include $ROOT/benches/channel.inc

.control
set num_threads=1
let vsup = @vdd[dc]

* mid-band transimpedance at mid-scale trim
alter vf_trim5 dc = $&vsup
ac lin 1 100k 100k
let zt_mid = mag(v(xdut.cmp_p) - v(xdut.cmp_n))
set zt_mid = "$&zt_mid"

* output noise at the comparator input, referred to the input
noise v(xdut.cmp_p, xdut.cmp_n) iecho dec 20 1k 200meg
setplot noise1
let in_density = onoise_spectrum/$zt_mid
set wr_singlescale
set wr_vecnames
wrdata noise.dat in_density
setplot noise2
let out_mv = onoise_total*1000
let in_rms_na = onoise_total/$zt_mid*1e9
echo "out_rms_mv = $&out_mv"
echo "in_rms_na = $&in_rms_na"

* comparator-input noise while calibrating
alter vf_cal dc = $&vsup
noise v(xdut.cmp_p, xdut.cmp_n) iecho dec 20 1k 200meg
setplot noise3
let density = onoise_spectrum
wrdata vote_noise.dat density
setplot noise4
let cal_mv = onoise_total*1000
echo "cal_noise_mv = $&cal_mv"
.endc
.end
