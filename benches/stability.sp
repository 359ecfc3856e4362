TIA differential and common-mode loop stability
* Loops from benches/stability.inc, then the step overshoot
.include $ROOT/benches/stability.inc

.control
* Measure the step overshoot; 0.5 ns steps resolve a ringing period of 30 ns
* or more (a loop near 30 MHz), and keep the run short with wire resistance
tran 0.5n 1u
let vdiff = v(outp)-v(outn)
meas tran vbase avg vdiff from=50n to=95n
meas tran vfinal avg vdiff from=700n to=1u
meas tran vpeak max vdiff from=100n to=700n
let step_mv = (vfinal - vbase)*1000
echo "step_mv = $&step_mv"
let overshoot_pct = 100*(vpeak - vfinal)/(vfinal - vbase)
echo "overshoot_pct = $&overshoot_pct"
.endc
.end
