Rails of the bias tree: its five output currents
.include $HEADER
.include $NETLIST

* supply the tree and its reference
Vdd vdd 0 {vdd}
Iref vdd iref 10u

* hold every pin at 0.5 V through its own ammeter
Xbias vdd 0 iref tia post trim thr cmp bias
Vpin pin 0 0.5
Vtia tia pin 0
Vpost post pin 0
Vtrim trim pin 0
Vthr thr pin 0
Vcmp cmp pin 0

.control
set num_threads=1
op
let ib_tia_ua = abs(i(Vtia))*1e6
let ib_post_ua = abs(i(Vpost))*1e6
let ib_trim_ua = abs(i(Vtrim))*1e6
let ib_thr_ua = abs(i(Vthr))*1e6
let ib_cmp_ua = abs(i(Vcmp))*1e6
echo "ib_tia_ua = $&ib_tia_ua"
echo "ib_post_ua = $&ib_post_ua"
echo "ib_trim_ua = $&ib_trim_ua"
echo "ib_thr_ua = $&ib_thr_ua"
echo "ib_cmp_ua = $&ib_cmp_ua"
.endc
.end
