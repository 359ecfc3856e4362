Poly resistor noise check
* A 100 kOhm res_high_po with a current input must show 4kT/R, 0.41 pA/rtHz at 27 C.

Vdd vdd 0 {vdd}
Iin 0 a dc 0 ac 1
XRf a 0 0 sky130_fd_pr__res_high_po w=1 l=306

* Read the simulation temperature as a voltage
Btemp tc 0 v=temper
Rtemp tc 0 1meg

.control
set num_threads=1

* Measure the resistor and its noise
op
let tc = v(tc)
ac lin 1 1k 1k
let r_kohm = mag(v(a))/1000
echo "rf_kohm = $&r_kohm"
noise v(a) Iin lin 2 1meg 30meg
setplot noise1
let in_pa = inoise_spectrum[0]*1e12
echo "rf_noise_1mhz_pa = $&in_pa"
let expect_pa = sqrt(4*1.380649e-23*(273.15+op1.tc)/(ac1.r_kohm*1000))*1e12
echo "rf_noise_expected_pa = $&expect_pa"
.endc
.end
