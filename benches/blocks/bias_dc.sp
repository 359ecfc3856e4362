Bias tree output currents against pin voltage

* supply the tree and its reference
Vdd vdd 0 {vdd}
Iref vdd iref 10u

* read the supply of the swept copy
Vcell vdd vcell 0
Xbias vcell 0 iref tia post trim thr cmp bias

* hold every pin through its own ammeter
Vpin pin 0 0.5
Vtia tia pin 0
Vpost post pin 0
Vtrim trim pin 0
Vthr thr pin 0
Vcmp cmp pin 0

* load a second copy with consumer diodes
Iref2 vdd iref2 10u
Xload vdd 0 iref2 ltia lpost ltrim lthr lcmp bias
XDtia ltia ltia 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDpost lpost lpost 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDtrim ltrim ltrim 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDthr lthr lthr 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XDcmp lcmp lcmp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1

* report the diode-loaded pin voltages
op
echo "bias_pin_tia_v = $&v(ltia)"
echo "bias_pin_thr_v = $&v(lthr)"
echo "bias_iref_v = $&v(iref)"
echo "bias_pgate_v = $&v(xbias.pgate)"
let overhead = (i(vcell) - i(vtia) - i(vpost) - i(vtrim) - i(vthr) - i(vcmp))*1e6
echo "bias_overhead_ua = $&overhead"

* sweep the pin voltage
dc Vpin 0.4 1.0 0.01
let itia = i(vtia)*1e6
let ipost = i(vpost)*1e6
let itrim = i(vtrim)*1e6
let ithr = i(vthr)*1e6
let icmp = i(vcmp)*1e6
meas dc tia_05_ua find itia at=0.5
meas dc tia_09_ua find itia at=0.9
meas dc post_05_ua find ipost at=0.5
meas dc post_09_ua find ipost at=0.9
meas dc trim_05_ua find itrim at=0.5
meas dc trim_09_ua find itrim at=0.9
meas dc thr_05_ua find ithr at=0.5
meas dc thr_09_ua find ithr at=0.9
meas dc cmp_05_ua find icmp at=0.5
meas dc cmp_09_ua find icmp at=0.9

* find the worst error from 0.4 to 1.0 V
let err = 100*vecmax(abs(itia/10-1))
let errthr = 100*vecmax(abs(ithr/20-1))
echo "bias_tia_worst_error_pct = $&err"
echo "bias_thr_worst_error_pct = $&errthr"
.endc
.end
