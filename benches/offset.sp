Pukari offset: pre-trim offset and the trim DAC's reach

* With no input current, the trim DAC's centre lies between code 31 with the
* half unit and code 32 without it. The pre-trim offset is the comparator
* input there, less the input at which stop flips.
.param i_echo=0 t_echo=30u i_dark=0 i_ramp=0 t_ramp_start=30u
.include $ROOT/benches/channel.inc

.control
set num_threads=1
let vsup = @vdd[dc]
let half_supply = vsup/2

* code 0, the bottom end
op
let vd_bottom = v(xdut.cmp_p) - v(xdut.cmp_n)
set vd_bottom = "$&vd_bottom"

* code 31 and the half unit
foreach pin vf_trim4 vf_trim3 vf_trim2 vf_trim1 vf_trim0 vf_half
  alter $pin dc = $&vsup
end
op
let vd_below = v(xdut.cmp_p) - v(xdut.cmp_n)
set vd_below = "$&vd_below"

* code 63 and the half unit, the top end
alter vf_trim5 dc = $&vsup
op
let vd_top = v(xdut.cmp_p) - v(xdut.cmp_n)
set vd_top = "$&vd_top"

* code 32
foreach pin vf_trim4 vf_trim3 vf_trim2 vf_trim1 vf_trim0 vf_half
  alter $pin dc = 0
end
op
let vd_centre = ($vd_below + v(xdut.cmp_p) - v(xdut.cmp_n))/2
set vd_centre = "$&vd_centre"

* find the comparator input at which stop flips, at code 32
set flip_reach = 200e-9
set flip_steps = 20
.endc
.include $ROOT/benches/flip.inc

.control
let up_mv = ($vd_top - $vd_centre)*1000
let down_mv = ($vd_centre - $vd_bottom)*1000
let range_mv = up_mv
if down_mv < up_mv
  let range_mv = down_mv
end
let pretrim_mv = abs($vd_centre - $flip_vd)*1000
let pretrim_signed_mv = ($vd_centre - $flip_vd)*1000
echo "reach_up_mv = $&up_mv"
echo "reach_down_mv = $&down_mv"
echo "range_mv = $&range_mv"
echo "pretrim_mv = $&pretrim_mv"
echo "pretrim_signed_mv = $&pretrim_signed_mv"
.endc
.end
