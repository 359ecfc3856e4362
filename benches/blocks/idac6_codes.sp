Trim and threshold DAC codes at the comparator input

* supply the block and its bias currents
vsup vdd 0 {vdd}
ipost vdd ibpost dc 10u
itrim vdd ibtrim dc 10u
ithr vdd ibthr dc 20u

* hold the input quiet at 0.9 V through the TIA output impedance
vcm cm 0 0.9
rsrcp cm inp 100
rsrcn cm inn 100
rcal cal 0 1k

xpost vdd 0 inp inn outp outn mid_p mid_n cal 0 ibpost postamp

* load mid with the trim DAC, bits through 1 kOhm
xtrim vdd 0 t0 t1 t2 t3 t4 t5 th 0 mid_p mid_n ibtrim idac6
vt0 t0s 0 dc 0
vt1 t1s 0 dc 0
vt2 t2s 0 dc 0
vt3 t3s 0 dc 0
vt4 t4s 0 dc 0
vt5 t5s 0 dc 0
vth ths 0 dc 0
rt0 t0s t0 1k
rt1 t1s t1 1k
rt2 t2s t2 1k
rt3 t3s t3 1k
rt4 t4s t4 1k
rt5 t5s t5 1k
rth ths th 1k

* load outp with the threshold DAC, half tied low
xthr vdd 0 h0 h1 h2 h3 h4 h5 0 0 outp vdd ibthr idac6
vh0 h0s 0 dc 0
vh1 h1s 0 dc 0
vh2 h2s 0 dc 0
vh3 h3s 0 dc 0
vh4 h4s 0 dc 0
vh5 h5s 0 dc 0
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
* read trim code 0
op
let vv = v(vdd)
set hi = "$&vv"
let d0 = (v(outp)-v(outn))*1e3
set d0v = "$&d0"
echo "trim_code0_mv = $&d0"

* set trim code 63, half low
alter vt0 dc = $hi
alter vt1 dc = $hi
alter vt2 dc = $hi
alter vt3 dc = $hi
alter vt4 dc = $hi
alter vt5 dc = $hi
op
let d63 = (v(outp)-v(outn))*1e3
set d63v = "$&d63"
echo "trim_code63_mv = $&d63"
echo "mid_at_63 = $&v(mid_p)"

* set trim code 31
alter vt5 dc = 0
op
let d31 = (v(outp)-v(outn))*1e3
set d31v = "$&d31"
echo "trim_code31_mv = $&d31"

* set trim code 32
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
alter vt5 dc = $hi
op
let d32 = (v(outp)-v(outn))*1e3
set d32v = "$&d32"
echo "trim_code32_mv = $&d32"

* add the half unit
alter vth dc = $hi
op
let d32h = (v(outp)-v(outn))*1e3
set d32hv = "$&d32h"
echo "trim_code32_half_mv = $&d32h"
alter vth dc = 0

* derive LSB, reach and steps
let mid = ($d0v +$d63v )/2
let lsb = ($d0v -$d63v )/63.5
let reach0 = $d0v -mid
let reach63 = mid-$d63v
let dnl32 = ($d31v -$d32v )/lsb-1
let halfstep = ($d32v -$d32hv )/lsb
echo "trim_lsb_mv = $&lsb"
echo "trim_reach_code0_mv = $&reach0"
echo "trim_reach_code63_mv = $&reach63"
echo "trim_dnl_code32_lsb = $&dnl32"
echo "trim_half_step_lsb = $&halfstep"

* step the threshold DAC through codes 0, 1 and 63
op
let z0 = (v(outp)-v(outn))*1e3
set z0v = "$&z0"
alter vh0 dc = $hi
op
let z1 = (v(outp)-v(outn))*1e3
set z1v = "$&z1"
alter vh1 dc = $hi
alter vh2 dc = $hi
alter vh3 dc = $hi
alter vh4 dc = $hi
alter vh5 dc = $hi
op
let z63 = (v(outp)-v(outn))*1e3
set z63v = "$&z63"
let tlsb = ($z0v -$z63v )/63
let tstep1 = $z0v -$z1v
echo "thr_lsb_mv = $&tlsb"
echo "thr_step_code1_mv = $&tstep1"
echo "cmp_p_at_thr63 = $&v(outp)"
.endc
.end
