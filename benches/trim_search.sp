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

* find the extra input current that flips stop; variables outlive each op's plot
op
let vd_idle = v(xdut.cmp_p) - v(xdut.cmp_n)
set vd_idle = "$&vd_idle"
set low_current = -40e-9
set high_current = 40e-9
repeat 18
  let middle = ($low_current + $high_current)/2
  set middle = "$&middle"
  alter iextra dc = $middle
  op
  if v(stop) > half_supply
    set high_current = $middle
  else
    set low_current = $middle
  end
end
let reach = 39.9e-9
if $high_current > reach
  echo "error: stop does not flip within 40 nA of extra input current"
  quit 1
end
if $low_current < -reach
  echo "error: stop does not flip within -40 nA of extra input current"
  quit 1
end
let middle = ($low_current + $high_current)/2
set middle = "$&middle"
alter iextra dc = $middle
op
let residual_mv = abs(v(xdut.cmp_p) - v(xdut.cmp_n) - $vd_idle)*1000
let flip_na = $middle*1e9
echo "flip_current_na = $&flip_na"
echo "residual_mv = $&residual_mv"
.endc
.end
