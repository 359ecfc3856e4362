* Input current that flips stop, found in DC

* Runs where it is included, after the deck has set the variables flip_reach
* (largest extra input current, A) and flip_steps. It bisects the extra input
* current for the point where stop crosses half the supply, stops the run
* when stop does not flip within the reach, and leaves the current and the
* comparator input there in the variables flip_current and flip_vd.
.control
let half_supply = @vdd[dc]/2
set half_supply = "$&half_supply"
let low_current = -$flip_reach
set low_current = "$&low_current"
set high_current = $flip_reach

* bisect, carrying the bounds in variables across each op's plot
repeat $flip_steps
  let middle = ($low_current + $high_current)/2
  set middle = "$&middle"
  alter iextra dc = $middle
  op
  if v(stop) > $half_supply
    set high_current = $middle
  else
    set low_current = $middle
  end
end

let edge = 0.99*$flip_reach
if $high_current > edge
  echo "error: stop does not flip within $flip_reach A of extra input current"
  quit 1
end
if $low_current < -edge
  echo "error: stop does not flip within -$flip_reach A of extra input current"
  quit 1
end

* settle on the flip point
let middle = ($low_current + $high_current)/2
set flip_current = "$&middle"
alter iextra dc = $flip_current
op
let vd_flip = v(xdut.cmp_p) - v(xdut.cmp_n)
set flip_vd = "$&vd_flip"
.endc
