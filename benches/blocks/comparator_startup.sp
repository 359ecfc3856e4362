Comparator start-up from a supply ramp, fed by the bias tree

* ramp the supply with the reference current present
Vdd vdd 0 pwl(0 0 1u {vdd})
Iref vdd iref 10u
Xbias vdd 0 iref ib_tia ib_post ib_trim ib_thr ib_cmp bias

* load the other bias outputs with diodes
XDtia ib_tia ib_tia 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDpost ib_post ib_post 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDtrim ib_trim ib_trim 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDthr ib_thr ib_thr 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* hold the inputs at 0.7 vdd, +2 mV, then -2 mV from 1.5 us
Ecm cm 0 vdd 0 0.7
Vdiff pdrive cm pwl(0 2m 1.5u 2m 1.501u -2m)
Rinp pdrive inp 1k
Rinn cm inn 1k

Xcmp vdd 0 inp inn out ib_cmp comparator

* load out like the logic input
Cload out 0 10f
XLn lout out 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLp lout out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
save v(out) v(vdd) v(ib_cmp) i(vdd)
tran 1n 2u

* read out as a fraction of the supply after the ramp and after the input flips
meas tran out_high find v(out) at=1.2u
meas tran out_low find v(out) at=1.9u
meas tran supply_end find v(vdd) at=1.9u
let high_frac = out_high/supply_end
let low_frac = out_low/supply_end
echo "cmp_startup_high_frac = $&high_frac"
echo "cmp_startup_low_frac = $&low_frac"
meas tran pin find v(ib_cmp) at=1.9u
echo "cmp_startup_ibias_v = $&pin"
.endc
.end
