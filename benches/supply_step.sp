Pukari supply step: comparator input and stop while the supply jumps by 0.18 V

* After calibration the supply steps by 0.18 V in 10 ns towards the middle of
* its range (down from 1.8 V and 1.98 V, up from 1.62 V), holds for 2 us and
* steps back. The input is quiet, so any stop pulse is a false one.
.param i_echo=0 t_echo=30u i_dark=0 i_ramp=0 t_ramp_start=30u
.include $ROOT/benches/channel.inc
.include $ROOT/benches/threshold.inc

.control
set num_threads=1
let vstep = $&vsup - 0.18
if $&vsup < 1.7
  let vstep = $&vsup + 0.18
end
echo "supply_from_v = $&vsup"
echo "supply_to_v = $&vstep"
alter @vdd[pwl] = [ 0 0 1u $&vsup 11.5u $&vsup 11.51u $&vstep 13.5u $&vstep 13.51u $&vsup ]
save v(stop) v(done) v(xdut.cmp_p) v(xdut.cmp_n) v(vdd)
tran 1n 15.5u
set wr_singlescale
set wr_vecnames
wrdata supply_step.dat v(stop) v(done) v(xdut.cmp_p) v(xdut.cmp_n) v(vdd)
.endc
.end
