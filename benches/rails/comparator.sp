Rails of the comparator: supply current with its output settled
.include $HEADER
.include $NETLIST

* power the comparator and feed its bias
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u

* hold the inputs at the common mode of the channel, 10 mV apart so that the
* output has one state
Vcm cm 0 1.175
Vdiff pdrive cm 10m
Rinp pdrive inp 1k
Rinn cm inn 1k

* read the supply of the comparator alone
Vcell vdd vcell 0
Xcmp vcell 0 inp inn out ibias comparator
Cload out 0 10f

.control
set num_threads=1
op
let supply_ma = i(Vcell)*1e3
echo "supply_ma = $&supply_ma"
echo "out_v = $&v(out)"
.endc
.end
