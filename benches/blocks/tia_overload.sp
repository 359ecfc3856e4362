TIA overload recovery
.include $ROOT/cells/tia.spice

* Power the TIA and feed its bias
Vdd vdd 0 {vdd}
Ibias vdd ib 10u

* Drive a 20 uA echo of 10 ns with 1 ns edges at 300 ns through the APD model and pad
Iin 0 in dc 0 pwl(0 0 300n 0 301n 20u 310n 20u 311n 0)
Capd in 0 1.7p
Cpad in 0 1.8p

Xtia vdd 0 in outp outn ib tia

* Load the outputs with the post-amplifier, calibration switch open
Vddpost vddpost 0 {vdd}
Ipost vddpost ibpost 10u
Rcal cal 0 1k
Xpost vddpost 0 outp outn postp postn midp midn cal 0 ibpost postamp

.control
set num_threads=1

* Run through the echo and 1.7 us beyond it
tran 0.2n 2u
let incm = (v(in)+v(xtia.dummy))/2
let outdiff = v(outp)-v(outn)
let postdiff = v(postp)-v(postn)

* Take the rest values ahead of the echo
meas tran cm_rest avg incm from=200n to=295n
meas tran diff_rest avg outdiff from=200n to=295n
meas tran post_rest avg postdiff from=200n to=295n

* Follow the input common mode and the differential output after it
meas tran cm_peak max incm from=300n to=1u
meas tran cm_low min incm from=300n to=1u
let cmdev = abs(incm - cm_rest)
meas tran cm_at_150n find cmdev at=461n
meas tran cm_at_1u find cmdev at=1311n
meas tran t_cm_3mv when cmdev=3m fall=last
meas tran diff_at_1u find outdiff at=1311n
meas tran post_at_1u find postdiff at=1311n
meas tran diff_peak max outdiff from=300n to=1u
meas tran diff_under min outdiff from=311n to=1u

* Report
let cm_peak_mv = (cm_peak - cm_rest)*1000
let cm_low_mv = (cm_low - cm_rest)*1000
let cm_150ns_mv = cm_at_150n*1000
let cm_1us_mv = cm_at_1u*1000
let cm_settle_ns = (t_cm_3mv - 311n)*1e9
let diff_1us_mv = (diff_at_1u - diff_rest)*1000
let post_1us_mv = (post_at_1u - post_rest)*1000
echo "cm_rest_v = $&cm_rest"
echo "cm_peak_mv = $&cm_peak_mv"
echo "cm_low_mv = $&cm_low_mv"
echo "cm_150ns_mv = $&cm_150ns_mv"
echo "cm_1us_mv = $&cm_1us_mv"
echo "cm_settle_3mv_ns = $&cm_settle_ns"
echo "diff_peak_v = $&diff_peak"
let diff_under_mv = (diff_under - diff_rest)*1000
echo "diff_undershoot_mv = $&diff_under_mv"
echo "diff_1us_mv = $&diff_1us_mv"
echo "post_1us_mv = $&post_1us_mv"
.endc
.end
