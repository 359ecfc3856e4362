Pukari trim_search: offset search over DC operating points

* The search keeps a trial bit while stop stays low, the side it has at
* code zero, as the calibration logic does with its votes.
.param i_echo=0 t_echo=30u i_dark=21n i_ramp=0 t_ramp_start=30u
.include $ROOT/benches/channel.inc

.control
set num_threads=1
let vsup = @vdd[dc]
let half_supply = vsup/2

* trials b5 to b0, then the half unit
alter vf_cal dc = $&vsup
foreach pin vf_trim5 vf_trim4 vf_trim3 vf_trim2 vf_trim1 vf_trim0 vf_half
  alter $pin dc = $&vsup
  op
  if v(stop) > half_supply
    alter $pin dc = 0
  end
end
alter vf_cal dc = 0

* centre the residual with the quarter unit, as the logic does when the search ends
alter vf_quarter dc = $&vsup

* measure the comparator input at idle
op
let vd_idle = v(xdut.cmp_p) - v(xdut.cmp_n)
set vd_idle = "$&vd_idle"
set flip_reach = 40e-9
set flip_steps = 18
.endc
.include $ROOT/benches/flip.inc

.control
let residual_mv = abs($flip_vd - $vd_idle)*1000
let flip_na = $flip_current*1e9
echo "flip_current_na = $&flip_na"
echo "residual_mv = $&residual_mv"
.endc
.end
