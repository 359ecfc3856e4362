Bias tree start-up and settling after a supply step

* ramp the supply, then drop it by 100 mV at 2 us
Vdd vdd 0 pwl(0 0 1u {vdd} 2u {vdd} 2.001u {vdd-0.1})
Iref vdd iref 10u
Xbias vdd 0 iref tia post trim thr cmp bias

* load the pins with consumer diodes through ammeters
Vtia tia ltia 0
Vthr thr lthr 0
Vcmp cmp lcmp 0
XDtia ltia ltia 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDpost post post 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDtrim trim trim 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDthr lthr lthr 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XDcmp lcmp lcmp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
save i(vtia) i(vthr) i(vcmp) v(xbias.pgate) v(vdd)
tran 0.5n 3u

* read the settled values of each phase
meas tran tia_up find i(vtia) at=1.95u
meas tran tia_end find i(vtia) at=2.95u
meas tran thr_end find i(vthr) at=2.95u
let tia_up_ua = tia_up*1e6
let tia_end_ua = tia_end*1e6
let thr_end_ua = thr_end*1e6
echo "bias_startup_tia_ua = $&tia_up_ua"
echo "bias_stepped_tia_ua = $&tia_end_ua"
echo "bias_stepped_thr_ua = $&thr_end_ua"

* time the settling to 1 percent after the ramp and after the step
let err_up = abs(i(vtia)/tia_up - 1)
let err_step = abs(i(vtia)/tia_end - 1)
meas tran ramp_settle when err_up=0.01 cross=last from=0 to=1.95u
meas tran step_settle when err_step=0.01 cross=last from=2u to=2.95u
let ramp_ns = (ramp_settle-1u)*1e9
let step_ns = (step_settle-2u)*1e9
echo "bias_ramp_settle_ns = $&ramp_ns"
echo "bias_step_settle_ns = $&step_ns"
.endc
.end
