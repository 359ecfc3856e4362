Rails of the DAC: full-scale output current and supply current
.include $HEADER
.include $NETLIST

* supply the block and its bias
Vdd vdd 0 {vdd}
Ibias vdd ib dc 10u

* hold both outputs at the comparator input's level through ammeters
Voutp outp 0 1.2
Voutn outn 0 1.2

* every bit high, half and quarter low, each through 1 kOhm
Rb0 vdd b0 1k
Rb1 vdd b1 1k
Rb2 vdd b2 1k
Rb3 vdd b3 1k
Rb4 vdd b4 1k
Rb5 vdd b5 1k
Rhalf half 0 1k
Rquarter quarter 0 1k

* read the supply of the DAC alone
Vcell vdd vcell 0
Xdac vcell 0 b0 b1 b2 b3 b4 b5 half quarter outp outn ib idac6

.control
set num_threads=1
op
let full_scale_ua = abs(i(Voutp))*1e6 + abs(i(Voutn))*1e6
let supply_ma = i(Vcell)*1e3
echo "full_scale_ua = $&full_scale_ua"
echo "outp_ua = $&i(Voutp)"
echo "supply_ma = $&supply_ma"
.endc
.end
