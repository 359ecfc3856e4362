Rails of the post-amplifier: output offset and common mode with nominal devices
.include $HEADER
.include $NETLIST
.include $ROOT/cells/idac6.spice
.include $ROOT/cells/comparator.spice

* supply the block and its bias currents
vsup vdd 0 {vdd}
ipost vdd ibpost dc 10u
itrim vdd ibtrim dc 10u
ithr vdd ibthr dc 20u

* both inputs at 0.9 V through the TIA's output impedance
vcm cm 0 0.9
vdrive drive cm dc 0 ac 1
rsrcp drive inp 100
rsrcn cm inn 100

* cal low through 1 kOhm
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
let supply_ma = i(vpostamp)*1e3
let out_cm_v = (v(outp)+v(outn))/2
let offset_mv = (v(outp)-v(outn))*1e3
echo "supply_ma = $&supply_ma"
echo "out_cm_v = $&out_cm_v"
echo "offset_mv = $&offset_mv"
ac dec 20 10k 1g
let gain = mag(v(outp)-v(outn))
meas ac gain_100k find gain at=100k
echo "gain = $&gain_100k"
.endc
.end
