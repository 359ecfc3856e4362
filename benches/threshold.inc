* Detection threshold from the channel's own noise

* Runs before the deck's own control section. It measures the output rms
* noise at mid-scale trim and the threshold DAC's step at the comparator
* input, then steps the code one at a time from the estimate that the step
* gives, and sets thr_set to the smallest code whose shift is at least five
* times the noise. When code 63 falls short, the run stops with no figure.
.control
set num_threads=1
let vsup = @vdd[dc]

* force mid-scale trim with cal low
alter vf_trim5 dc = $&vsup
noise v(xdut.cmp_p, xdut.cmp_n) iecho dec 20 1k 200meg
setplot noise2
let sigma_mv = onoise_total*1000
echo "out_noise_mv = $&sigma_mv"

* carry figures across plots in variables
set sigma_mv = "$&sigma_mv"

* measure the threshold step in DC
op
let vd_zero = v(xdut.cmp_p) - v(xdut.cmp_n)
set vd_zero = "$&vd_zero"
alter vf_thr5 dc = $&vsup
op
let vd_half = v(xdut.cmp_p) - v(xdut.cmp_n)
alter vf_thr5 dc = 0
let lsb_mv = ($vd_zero - vd_half)/32*1000
let sigma_mv = $sigma_mv
echo "thr_lsb_mv = $&lsb_mv"
if lsb_mv <= 0
  echo "error: the threshold DAC does not lower cmp_p - cmp_n"
  quit 1
end
* start from the code that the 32-code step suggests
let code = ceil(5*sigma_mv/lsb_mv)
if code > 63
  let code = 63
end
if code < 1
  let code = 1
end
set sigma_mv = "$&sigma_mv"
set vsup = "$&vsup"

* step down while the code below still holds, else up until a code holds
* Each op starts a new plot, so the search state is carried in variables.
let direction = 0
let found = 0
while found = 0
  let b0 = code - 2*floor(code/2)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b3 = floor(code/8) - 2*floor(code/16)
  let b4 = floor(code/16) - 2*floor(code/32)
  let b5 = floor(code/32)
  let v0 = b0*vsup
  let v1 = b1*vsup
  let v2 = b2*vsup
  let v3 = b3*vsup
  let v4 = b4*vsup
  let v5 = b5*vsup
  set v0 = "$&v0"
  set v1 = "$&v1"
  set v2 = "$&v2"
  set v3 = "$&v3"
  set v4 = "$&v4"
  set v5 = "$&v5"
  alter vf_thr0 dc = $v0
  alter vf_thr1 dc = $v1
  alter vf_thr2 dc = $v2
  alter vf_thr3 dc = $v3
  alter vf_thr4 dc = $v4
  alter vf_thr5 dc = $v5
  set code = "$&code"
  set direction = "$&direction"
  op
  let vsup = $vsup
  let code = $code
  let direction = $direction
  let found = 0
  let shift_mv = ($vd_zero - (v(xdut.cmp_p) - v(xdut.cmp_n)))*1000
  if shift_mv >= 5*$sigma_mv
    if direction > 0 or code = 1
      let found = 1
    else
      let direction = -1
      let code = code - 1
    end
  else
    if direction < 0
      let code = code + 1
      let found = 1
    else
      if code = 63
        echo "error: threshold shift $&shift_mv mV at code 63 is below five times the noise"
        quit 1
      end
      let direction = 1
      let code = code + 1
    end
  end
end

* check the shift at the chosen code
let b0 = code - 2*floor(code/2)
let b1 = floor(code/2) - 2*floor(code/4)
let b2 = floor(code/4) - 2*floor(code/8)
let b3 = floor(code/8) - 2*floor(code/16)
let b4 = floor(code/16) - 2*floor(code/32)
let b5 = floor(code/32)
let v0 = b0*vsup
let v1 = b1*vsup
let v2 = b2*vsup
let v3 = b3*vsup
let v4 = b4*vsup
let v5 = b5*vsup
set v0 = "$&v0"
set v1 = "$&v1"
set v2 = "$&v2"
set v3 = "$&v3"
set v4 = "$&v4"
set v5 = "$&v5"
alter vf_thr0 dc = $v0
alter vf_thr1 dc = $v1
alter vf_thr2 dc = $v2
alter vf_thr3 dc = $v3
alter vf_thr4 dc = $v4
alter vf_thr5 dc = $v5
set code = "$&code"
op
let shift_mv = ($vd_zero - (v(xdut.cmp_p) - v(xdut.cmp_n)))*1000
let sigmas = shift_mv/$sigma_mv
echo "thr_code = $code"
echo "thr_mv = $&shift_mv"
echo "thr_sigmas = $&sigmas"
if shift_mv < 5*$sigma_mv
  echo "error: threshold shift $&shift_mv mV is below five times the noise"
  quit 1
end

* hand the code to the logic and release the forced pins
alter vset0 dc = $v0
alter vset1 dc = $v1
alter vset2 dc = $v2
alter vset3 dc = $v3
alter vset4 dc = $v4
alter vset5 dc = $v5
alter vf_thr0 dc = 0
alter vf_thr1 dc = 0
alter vf_thr2 dc = 0
alter vf_thr3 dc = 0
alter vf_thr4 dc = 0
alter vf_thr5 dc = 0
alter vf_trim5 dc = 0
let vsup = @vdd[dc]
.endc
