TIA start-up from a supply ramp
.include $ROOT/cells/tia.spice

* Ramp the supply over 1 us with the bias current present
Vdd vdd 0 pwl(0 0 1u {vdd})
Ibias vdd ib 10u

* Hold the input quiet
Iin 0 in dc 0
Capd in 0 1.7p
Cpad in 0 1.8p

Xtia vdd 0 in outp outn ib tia

* Load the outputs with the post-amplifier, calibration switch open
Ipost vdd ibpost 10u
Rcal cal 0 1k
Xpost vdd 0 outp outn postp postn midp midn cal 0 ibpost postamp

.control
set num_threads=1

* Run the ramp and 3 us of settling
tran 1n 4u
let incm = (v(in)+v(xtia.dummy))/2
let outdiff = v(outp)-v(outn)
let outcm = (v(outp)+v(outn))/2

* Compare the state at the end with the one 2 us in
meas tran cm_end avg incm from=3.5u to=4u
meas tran outcm_end avg outcm from=3.5u to=4u
meas tran diff_end avg outdiff from=3.5u to=4u
meas tran cm_2u find incm at=2u
let idd = -i(Vdd)
meas tran idd_end avg idd from=3.5u to=4u
let diff_end_mv = diff_end*1000
let cm_move_mv = (cm_end - cm_2u)*1000
let idd_ma = idd_end*1000
echo "startup_incm_v = $&cm_end"
echo "startup_outcm_v = $&outcm_end"
echo "startup_diff_mv = $&diff_end_mv"
echo "startup_cm_drift_2u_mv = $&cm_move_mv"
echo "startup_supply_ma = $&idd_ma"
.endc
.end
