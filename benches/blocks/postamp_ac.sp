Post-amplifier gain, bandwidth and operating point

* supply the block and its bias currents
vsup vdd 0 {vdd}
ipost vdd ibpost dc 10u
itrim vdd ibtrim dc 10u
ithr vdd ibthr dc 20u

* drive the input from 0.9 V through the TIA output impedance
vcm cm 0 0.9
vdrive drive cm dc 0 ac 1
rsrcp drive inp 100
rsrcn cm inn 100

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
op
let vv = v(vdd)
set vddvalue = "$&vv"
let isup = i(vpostamp)*1e3
let ocm = (v(outp)+v(outn))/2
let odiff = (v(outp)-v(outn))*1e3
let mcm = (v(mid_p)+v(mid_n))/2
echo "supply_ma = $&isup"
echo "out_cm = $&ocm"
echo "out_diff_mv = $&odiff"
echo "mid_cm = $&mcm"
echo "ibias_pin = $&v(ibpost)"
echo "src1 = $&v(xpost.src1p)"
echo "src2 = $&v(xpost.src2p)"
echo "pgate = $&v(xpost.pgate)"
let vsd = v(vdd)-v(outp)
echo "psrc_vsd = $&vsd"
let vds2 = v(outp)-v(xpost.src2p)
echo "m2_vds = $&vds2"
let vds1 = v(mid_p)-v(xpost.src1n)
echo "m1_vds = $&vds1"

* sweep the input common mode
dc vcm 0.8 1.0 0.05
let midcm = (v(mid_p)+v(mid_n))/2
let tail2 = v(xpost.src2p)
print midcm tail2

* measure gain and bandwidth with cal low
ac dec 20 10k 1g
let g = mag(v(outp)-v(outn))
meas ac gain find g at=100k
let g3 = gain/sqrt(2)
meas ac bw when g=g3 fall=1
echo "gain = $&gain"
let gm1 = mag(v(mid_p)-v(mid_n))
meas ac gain1 find gm1 at=100k
echo "gain1 = $&gain1"
let bwm = bw/1e6
echo "bw_mhz = $&bwm"

* raise cal and measure again
alter vcal dc = $vddvalue
op
echo "cal_gate = $&v(cal)"
ac dec 20 10k 1g
let g = mag(v(outp)-v(outn))
meas ac gainc find g at=10k
let g3c = gainc/sqrt(2)
meas ac bwc when g=g3c fall=1
let bwcm = bwc/1e6
echo "bw_cal_mhz = $&bwcm"
.endc
.end
