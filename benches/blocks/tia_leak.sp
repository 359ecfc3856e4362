TIA input leakage and capacitance at idle
* The core's inputs are reached through 0 V sources, so the feedback network is
* copied line for line from tia rather than included. Any change to tia must be
* made here too. At idle the input clamps are off, and what the core draws from
* each input is their leakage together with the junctions of the input wiring.

Vdd vdd 0 {vdd}
Ibias vdd ib 10u

* Drive the APD model and pad with a small-signal current only
Iin 0 in dc 0 ac 1
Capd in 0 1.7p
Cpad in 0 1.8p

* Reach the core's inputs through the ammeters
Vleakp in inp 0
Vleakn dummy inn 0
Xcore vdd 0 inp inn outp outn ib tia_core

* Copy the feedback network of tia
XRfp in outn 0 sky130_fd_pr__res_high_po w=1 l=306
XCfp in outn sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XRfn dummy outp 0 sky130_fd_pr__res_high_po w=1 l=306
XCfn dummy outp sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XCdummy dummy 0 sky130_fd_pr__cap_mim_m3_1 w=41.7 l=41.7
Cwin in 0 15f
Cwdummy dummy 0 15f
Cwoutp outp 0 10f
Cwoutn outn 0 10f

* Load the outputs with the post-amplifier, calibration switch open
Vddpost vddpost 0 {vdd}
Ipost vddpost ibpost 10u
Rcal cal 0 1k
Xpost vddpost 0 outp outn postp postn midp midn cal 0 ibpost postamp

.control
set num_threads=1
op

* Report the current each input gives to the core, and the idle input level
let leak_p_pa = i(vleakp)*1e12
let leak_n_pa = i(vleakn)*1e12
let leak_pa = max(abs(leak_p_pa), abs(leak_n_pa))
let mismatch_pa = leak_p_pa - leak_n_pa
let in_v = v(in)
echo "in_idle_v = $&in_v"
echo "in_leak_p_pa = $&leak_p_pa"
echo "in_leak_n_pa = $&leak_n_pa"
echo "in_leak_pa = $&leak_pa"
echo "in_leak_mismatch_pa = $&mismatch_pa"

* Report the capacitance that the core adds to the input at 1 MHz
ac lin 1 1meg 1meg
let admittance = i(vleakp)/v(inp)
let cin_ff = imag(admittance)/(2*pi*1e6)*1e15
echo "core_cin_ff = $&cin_ff"
.endc
.end
