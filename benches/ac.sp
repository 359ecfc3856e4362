Pukari ac: transimpedance from the input to the comparator

.param i_echo=0 t_echo=30u i_dark=0 i_ramp=0 t_ramp_start=30u
.include $ROOT/benches/channel.inc

.control
set num_threads=1
let vsup = @vdd[dc]

* mid-scale trim, cal low, threshold at zero
alter vf_trim5 dc = $&vsup
ac dec 40 10k 1g
let zt = mag(v(xdut.cmp_p) - v(xdut.cmp_n))
let zt_db = db(zt)
meas ac zt_mid find zt at=100k
let zt_kohm = zt_mid/1000
let edge_db = db(zt_mid) - 3
meas ac f3db when zt_db=edge_db fall=1
let bw_mhz = f3db/1e6
meas ac zt_peak max zt from=10k to=1g
let peaking_db = db(zt_peak/zt_mid)
echo "zt_kohm = $&zt_kohm"
echo "bw_mhz = $&bw_mhz"
echo "peaking_db = $&peaking_db"

* keep the response for the datasheet
set wr_singlescale
set wr_vecnames
wrdata ac.dat zt
.endc
.end
