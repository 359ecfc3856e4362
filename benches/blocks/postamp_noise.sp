Post-amplifier noise with cal low and high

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

xpost vdd 0 inp inn outp outn mid_p mid_n cal 0 ibpost postamp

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

* integrate the noise with cal low
noise v(outp,outn) vdrive dec 20 1k 200meg
setplot noise1

* read the 1 MHz and 10 MHz points by index, because meas does not work on a noise plot
* (60 and 80 on the 20-a-decade grid from 1 kHz)
let en1 = inoise_spectrum[60]*1e9
let en10 = inoise_spectrum[80]*1e9
let f1 = frequency[60]
echo "check_freq = $&f1"
echo "en_1mhz_nv = $&en1"
echo "en_10mhz_nv = $&en10"
setplot noise2
let vout = onoise_total*1e3
echo "out_rms_mv = $&vout"
setplot const

* raise cal and integrate again
alter vcal dc = $vddvalue
noise v(outp,outn) vdrive dec 20 1k 200meg
setplot noise3
let enc1 = inoise_spectrum[60]*1e9
echo "en_cal_1mhz_nv = $&enc1"
setplot noise4
let voutc = onoise_total*1e3
echo "out_cal_rms_mv = $&voutc"
.endc
.end
