Rails of the TIA core: supply current and closed-loop bandwidth
.include $HEADER
.include $NETLIST
.include $ROOT/cells/tia.spice
.include $ROOT/cells/postamp.spice

* supply the TIA alone so that its current reads apart
Vdd vdd 0 {vdd}
Ibias vdd ib 10u

* APD model and pad at the input
Iin 0 in dc 0 ac 1
Capd in 0 1.7p
Cpad in 0 1.8p

Xtia vdd 0 in outp outn ib tia

* load the outputs with the post-amplifier, calibration switch open
Vddpost vddpost 0 {vdd}
Ipost vddpost ibpost 10u
Rcal cal 0 1k
Xpost vddpost 0 outp outn postp postn midp midn cal 0 ibpost postamp

.control
set num_threads=1
op
let idd_ma = -i(Vdd)*1000
let out_cm_v = (v(outp)+v(outn))/2
echo "idd_ma = $&idd_ma"
echo "out_cm_v = $&out_cm_v"
ac dec 40 1k 1g
let zt = mag(v(outp)-v(outn))
meas ac zt_1m find zt at=1e6
let limit = zt_1m/sqrt(2)
meas ac f3db when zt=limit fall=last
let bw_mhz = f3db/1e6
echo "bw_mhz = $&bw_mhz"
.endc
.end
