Comparator delay and pulse count on 10 ns echoes

* power the comparator and feed its bias
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u

* step from 50 mV below the threshold to 20 mV and 200 mV above it for 10 ns, 1 ns edges
Vcm cm 0 1.175
Vecho pdrive cm pwl(0 -50m 20n -50m 21n 20m 31n 20m 32n -50m 120n -50m 121n 200m 131n 200m 132n -50m)
Rinp pdrive inp 1k
Rinn cm inn 1k
Ediff vd 0 pdrive cm 1

* read the supply of the comparator alone
Vcell vdd vcell 0
Xcmp vcell 0 inp inn out ibias comparator

* load out like the logic input
Cload out 0 10f
XLn lout out 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLp lout out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
save v(out) v(vd) v(vdd) i(vcell)
tran 10p 220n

* scale the thresholds to the supply of this run
let supply = v(vdd)[0]
let half = supply/2
let lo10 = supply*0.1
let hi90 = supply*0.9

* time from the input crossing the threshold to out at half supply
meas tran d20_rise trig v(vd) val=0 rise=1 targ v(out) val=$&half rise=1
meas tran d20_fall trig v(vd) val=0 fall=1 targ v(out) val=$&half fall=1
meas tran d200_rise trig v(vd) val=0 rise=2 targ v(out) val=$&half rise=2
meas tran d200_fall trig v(vd) val=0 fall=2 targ v(out) val=$&half fall=2
let t20r = d20_rise*1e9
let t20f = d20_fall*1e9
let t200r = d200_rise*1e9
let t200f = d200_fall*1e9
echo "cmp_delay20_rise_ns = $&t20r"
echo "cmp_delay20_fall_ns = $&t20f"
echo "cmp_delay200_rise_ns = $&t200r"
echo "cmp_delay200_fall_ns = $&t200f"

* time the output edges, 10 to 90 percent
meas tran tr trig v(out) val=$&lo10 rise=1 targ v(out) val=$&hi90 rise=1
meas tran tf trig v(out) val=$&hi90 fall=1 targ v(out) val=$&lo10 fall=1
let trise = tr*1e12
let tfall = tf*1e12
echo "cmp_out_rise_ps = $&trise"
echo "cmp_out_fall_ps = $&tfall"

* count rising edges of out for each echo
let above = v(out) gt half
let count = length(above)
let steps = above[1,count-1] - above[0,count-2]
let early = time[1,count-1] lt 100n
let first = mean((steps gt 0.5)*early)*(count-1)
let second = mean((steps gt 0.5)*(1-early))*(count-1)
echo "cmp_pulses_od20 = $&first"
echo "cmp_pulses_od200 = $&second"

* average the supply current below and above the threshold
meas tran iidle avg i(vcell) from=60n to=100n
meas tran ifired avg i(vcell) from=25n to=30n
let idle_ma = iidle*1e3
let fired_ma = ifired*1e3
echo "cmp_idle_supply_ma = $&idle_ma"
echo "cmp_fired_supply_ma = $&fired_ma"
.endc
.end
