Post-amplifier start-up from a supply ramp and overload recovery

* ramp the supply in 1 us with the bias currents present
vsup vdd 0 pwl(0 0 1u {vdd})
ipost vdd ibpost dc 10u
itrim vdd ibtrim dc 10u
ithr vdd ibthr dc 20u

* ramp the input with the supply, then drive it to the rails for 10 ns at 4 us
vdrivep drivep 0 pwl(0 0 1u 0.9 4u 0.9 4.001u {vdd} 4.011u {vdd} 4.012u 0.9)
vdriven driven 0 pwl(0 0 1u 0.9 4u 0.9 4.001u 0 4.011u 0 4.012u 0.9)
rsrcp drivep inp 100
rsrcn driven inn 100

* drive cal through 1 kOhm
vcal calsrc 0 dc 0
rcal calsrc cal 1k

* feed the post-amplifier through an ammeter
vpostamp vdd vddpost dc 0
xpost vddpost 0 inp inn outp outn mid_p mid_n cal 0 ibpost postamp

* load mid with the trim DAC at code 32 and outp with the threshold DAC at code 0
xtrim vdd 0 t0 t1 t2 t3 t4 t5 th 0 mid_p mid_n ibtrim idac6
rt0 t0 0 1k
rt1 t1 0 1k
rt2 t2 0 1k
rt3 t3 0 1k
rt4 t4 0 1k
rt5 t5 vdd 1k
rth th 0 1k
xthr vdd 0 h0 h1 h2 h3 h4 h5 0 0 outp vdd ibthr idac6
rh0 h0 0 1k
rh1 h1 0 1k
rh2 h2 0 1k
rh3 h3 0 1k
rh4 h4 0 1k
rh5 h5 0 1k

* load the outputs with the comparator
icmp vdd ibcmp dc 10u
xcmp vdd 0 outp outn stop ibcmp comparator
cstop stop 0 10f

.control
set num_threads=1
save v(outp) v(outn) v(mid_p) v(mid_n) v(vdd) i(vpostamp)
tran 0.2n 6u
let vd = (v(outp)-v(outn))*1e3
let cm = (v(outp)+v(outn))/2

* check the operating point after the ramp
meas tran cm_3us find cm at=3u
meas tran vd_3us find vd at=3.99u
meas tran isup avg i(vpostamp) from=3.5u to=3.99u
let ima = isup*1e3
echo "start_cm = $&cm_3us"
echo "start_diff_mv = $&vd_3us"
echo "start_supply_ma = $&ima"

* measure recovery after the 10 ns overload
meas tran peak max vd from=4u to=4.2u
let err = abs(vd-vd_3us)
meas tran trec when err=1 cross=last from=4.012u to=5.99u
let tr = (trec-4.012e-6)*1e9
meas tran vd_1us find vd at=5.012u
let shift = vd_1us-vd_3us
echo "overload_peak_mv = $&peak"
echo "recover_1mv_ns = $&tr"
echo "shift_after_1us_mv = $&shift"
.endc
.end
