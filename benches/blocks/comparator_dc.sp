Comparator DC transfer, trip point and common-mode range

* power the comparator and feed its bias
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u

* drive the inputs through 1 kOhm, the differential source on inp
Vcm cm 0 1.175
Vdiff pdrive cm 0
Rinp pdrive inp 1k
Rinn cm inn 1k

* read the supply of the comparator alone
Vcell vdd vcell 0
Xcmp vcell 0 inp inn out ibias comparator

* load out like the logic input
Cload out 0 10f
XLn lout out 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLp lout out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* divide the supply to 10, 50 and 90 percent
Rd1 vdd p90 100k
Rd2 p90 p50 400k
Rd3 p50 p10 400k
Rd4 p10 0 100k

.control
set num_threads=1

* check the operating point at mid common mode
op
echo "cmp_tail1_v = $&v(xcmp.tail1)"
echo "cmp_s1_v = $&v(xcmp.s1p)"
echo "cmp_s3_v = $&v(xcmp.s3p)"
echo "cmp_tail4_v = $&v(xcmp.tail4)"
echo "cmp_d4_v = $&v(xcmp.d4a)"
echo "cmp_ibias_v = $&v(ibias)"
let isupply = i(vcell)*1e3
echo "cmp_supply_ma = $&isupply"

* sweep the differential input at three common modes
foreach tag 100 118 135
  let vcmv = $tag/100
  alter vcm dc = $&vcmv
  dc Vdiff -20m 20m 10u
  let vd = v(pdrive)-v(cm)
  let front = v(xcmp.s3p)-v(xcmp.s3n)
  meas dc trip_mv find vd when v(out)=v(p50)
  meas dc high_mv find vd when v(out)=v(p90)
  meas dc low_mv find vd when v(out)=v(p10)
  meas dc front_hi find front at=0.5m
  meas dc front_lo find front at=-0.5m
  meas dc out_plus1 find v(out) at=1m
  meas dc out_minus1 find v(out) at=-1m
  let trip = trip_mv*1e3
  let high = high_mv*1e3
  let low = low_mv*1e3
  let gain3 = (front_hi-front_lo)/1m
  let total = 0.8*v(p50)[0]*2/(high_mv-low_mv)
  let vdd_now = 2*v(p50)[0]
  let hi_frac = out_plus1/vdd_now
  let lo_frac = out_minus1/vdd_now
  echo "cmp_trip_mv_cm$tag = $&trip"
  echo "cmp_high_mv_cm$tag = $&high"
  echo "cmp_low_mv_cm$tag = $&low"
  echo "cmp_front_gain_cm$tag = $&gain3"
  echo "cmp_total_gain_cm$tag = $&total"
  echo "cmp_out_plus1mv_frac_cm$tag = $&hi_frac"
  echo "cmp_out_minus1mv_frac_cm$tag = $&lo_frac"
end

* find the common-mode range, up to the supply, that resolves 1 mV both ways
alter vdiff dc = 1m
dc Vcm 0.5 2.0 0.01
let up = v(out)/v(vdd)
set upplot = $curplot
alter vdiff dc = -1m
dc Vcm 0.5 2.0 0.01
let down = v(out)/v(vdd)
let ok = ({$upplot}.up gt 0.9)*(down lt 0.1)*(v(cm) le v(vdd))
let cmlow = vecmin(ok*v(cm) + (1-ok)*9)
let cmhigh = vecmax(ok*v(cm))
echo "cmp_cm_min_v = $&cmlow"
echo "cmp_cm_max_v = $&cmhigh"
.endc
.end
