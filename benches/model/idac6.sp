Pukari model fit: trim and threshold DAC weights at the comparator input
.include $HEADER
.include $NETLIST

* supply and bias currents
Vdd vdd 0 {vdd}
Ipost vdd ibpost 10u
Itrim vdd ibtrim 10u
Ithr vdd ibthr 20u
Icmp vdd ibcmp 10u

* hold the input quiet at the TIA output common mode
Vcm cm 0 $TIA_CM
Rsrcp cm inp 100
Rsrcn cm inn 100
Rcal cal 0 1k

Xpost vdd 0 inp inn cmp_p cmp_n mid_p mid_n cal 0 ibpost postamp

* trim DAC as wired in the channel, bits through 1 kOhm
Xtrim vdd 0 t0 t1 t2 t3 t4 t5 th tq mid_n mid_p ibtrim idac6
Vt0 t0s 0 dc 0
Vt1 t1s 0 dc 0
Vt2 t2s 0 dc 0
Vt3 t3s 0 dc 0
Vt4 t4s 0 dc 0
Vt5 t5s 0 dc 0
Vth ths 0 dc 0
Vtq tqs 0 dc 0
Rt0 t0s t0 1k
Rt1 t1s t1 1k
Rt2 t2s t2 1k
Rt3 t3s t3 1k
Rt4 t4s t4 1k
Rt5 t5s t5 1k
Rth ths th 1k
Rtq tqs tq 1k

* threshold DAC on cmp_p, half tied low
Xthr vdd 0 h0 h1 h2 h3 h4 h5 0 0 cmp_p vdd ibthr idac6
Vh0 h0s 0 dc 0
Vh1 h1s 0 dc 0
Vh2 h2s 0 dc 0
Vh3 h3s 0 dc 0
Vh4 h4s 0 dc 0
Vh5 h5s 0 dc 0
Rh0 h0s h0 1k
Rh1 h1s h1 1k
Rh2 h2s h2 1k
Rh3 h3s h3 1k
Rh4 h4s h4 1k
Rh5 h5s h5 1k

* load with the comparator
Xcmp vdd 0 cmp_p cmp_n stop ibcmp comparator
Cstop stop 0 20f

.control
set num_threads=1
let vsup = @vdd[dc]

* read code zero of both DACs
op
let base = v(cmp_p) - v(cmp_n)
let cm = (v(cmp_p) + v(cmp_n))/2
set base = "$&base"
echo "code_zero = $base"
echo "cmp_cm = $&cm"

* read the two codes about the centre, 32 and 31 with the half unit
alter vt5 dc = $&vsup
op
let centre = v(cmp_p) - v(cmp_n)
set centre = "$&centre"
alter vt5 dc = 0
foreach pin vt0 vt1 vt2 vt3 vt4 vth
  alter $pin dc = $&vsup
end
op
let below = v(cmp_p) - v(cmp_n)
echo "trim_code31_half = $&below"
let gap = ($centre) - below
echo "trim_centre_step = $&gap"
foreach pin vt0 vt1 vt2 vt3 vt4 vth
  alter $pin dc = 0
end
echo "trim_code32 = $centre"

* step each lower bit and the half and quarter units up from code 32, where the
* search decides, since stage 2 compresses steps taken far from balance
alter vt5 dc = $&vsup
foreach pin vt0 vt1 vt2 vt3 vt4 vth vtq
  alter $pin dc = $&vsup
  op
  let step = v(cmp_p) - v(cmp_n) - ($centre)
  echo "trim_$pin = $&step"
  alter $pin dc = 0
end
alter vt5 dc = 0

* step each threshold bit alone, with the trim at code 32
alter vt5 dc = $&vsup
foreach pin vh0 vh1 vh2 vh3 vh4 vh5
  alter $pin dc = $&vsup
  op
  let step = ($centre) - (v(cmp_p) - v(cmp_n))
  echo "thr_$pin = $&step"
  alter $pin dc = 0
end
.endc
.end
