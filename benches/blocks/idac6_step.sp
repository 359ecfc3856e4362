Trim DAC step settling at the comparator input

* supply the block and its bias currents
vsup vdd 0 {vdd}
ipost vdd ibpost dc 10u
itrim vdd ibtrim dc 10u
ithr vdd ibthr dc 20u

* hold the input quiet at 0.9 V through the TIA output impedance
vcm cm 0 0.9
rsrcp cm inp 100
rsrcn cm inn 100

* cal high for the trim steps, as in the search, and low for the threshold step
vcal cals 0 pwl(0 {vdd} 1050n {vdd} 1051n 0)
rcal cals cal 1k

xpost vdd 0 inp inn outp outn mid_p mid_n cal 0 ibpost postamp

* step the trim DAC from code 31 to 32 at 300 ns and from 32 to 0 at 700 ns
xtrim vdd 0 t0 t1 t2 t3 t4 t5 th 0 mid_p mid_n ibtrim idac6
vt0 t0s 0 pwl(0 {vdd} 300n {vdd} 301n 0)
vt1 t1s 0 pwl(0 {vdd} 300n {vdd} 301n 0)
vt2 t2s 0 pwl(0 {vdd} 300n {vdd} 301n 0)
vt3 t3s 0 pwl(0 {vdd} 300n {vdd} 301n 0)
vt4 t4s 0 pwl(0 {vdd} 300n {vdd} 301n 0)
vt5 t5s 0 pwl(0 0 300n 0 301n {vdd} 700n {vdd} 701n 0)
vth ths 0 dc 0
rt0 t0s t0 1k
rt1 t1s t1 1k
rt2 t2s t2 1k
rt3 t3s t3 1k
rt4 t4s t4 1k
rt5 t5s t5 1k
rth ths th 1k

* step the threshold DAC from code 0 to 32 at 1100 ns, half tied low
xthr vdd 0 h0 h1 h2 h3 h4 h5 0 0 outp vdd ibthr idac6
vh0 h0s 0 dc 0
vh1 h1s 0 dc 0
vh2 h2s 0 dc 0
vh3 h3s 0 dc 0
vh4 h4s 0 dc 0
vh5 h5s 0 pwl(0 0 1100n 0 1101n {vdd})
rh0 h0s h0 1k
rh1 h1s h1 1k
rh2 h2s h2 1k
rh3 h3s h3 1k
rh4 h4s h4 1k
rh5 h5s h5 1k

* load the outputs with the comparator
icmp vdd ibcmp dc 10u
xcmp vdd 0 outp outn stop ibcmp comparator
cstop stop 0 10f

.control
set num_threads=1
save v(outp) v(outn) v(mid_p) v(mid_n)
tran 0.1n 1500n
let vd = (v(outp)-v(outn))*1e3

* time the settling to 0.5 mV, a tenth of the trim LSB
meas tran before find vd at=295n
meas tran after find vd at=690n
let err = abs(vd-after)
meas tran tlast when err=0.5 cross=last from=300n to=690n
let ts = (tlast-300e-9)*1e9
echo "trim_step_mv = $&after"
let stepv = after-before
echo "trim_step_size_mv = $&stepv"
echo "trim_settle_ns = $&ts"

* time the most significant bit step
meas tran after3 find vd at=1045n
let err3 = abs(vd-after3)
meas tran tlast3 when err3=0.5 cross=last from=700n to=1045n
let ts3 = (tlast3-700e-9)*1e9
let step3 = after3-after
echo "msb_step_size_mv = $&step3"
echo "msb_settle_ns = $&ts3"
meas tran at_vote find vd at=800n
let vote_err = abs(at_vote-after3)
echo "msb_error_at_first_vote_mv = $&vote_err"

* time the threshold step to a tenth of its LSB, with cal low
meas tran before2 find vd at=1095n
meas tran after2 find vd at=1495n
let err2 = abs(vd-after2)
meas tran tlast2 when err2=0.15 cross=last from=1100n to=1495n
let ts2 = (tlast2-1100e-9)*1e9
let step2 = after2-before2
echo "thr_step_size_mv = $&step2"
echo "thr_settle_ns = $&ts2"
.endc
.end
