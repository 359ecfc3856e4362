TIA input leakage and capacitance at idle
* The core's inputs are reached through 0 V sources, so the feedback network is
* copied line for line from tia rather than included. Any change to tia must be
* made here too. At idle the input clamps are off. What the core draws from each
* input is set by ngspice's gmin across each junction, so it is not the input leakage.

Vss vss 0 0
Vdd vdd vss {vdd}
Ibias vdd ib 10u

* Drive the APD model and pad with a small-signal current only
Iin vss in dc 0 ac 1
Capd in vss 1.7p
Cpad in vss 1.8p

* Reach the core's inputs through the ammeters
Vleakp in inp 0
Vleakn dummy inn 0
Xcore vdd vss inp inn outp outn ib tia_core

* Copy the feedback network of tia
XRfp in outn vss sky130_fd_pr__res_high_po w=1 l=306
XCfp in outn sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XRfn dummy outp vss sky130_fd_pr__res_high_po w=1 l=306
XCfn dummy outp sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XCdummy dummy vss sky130_fd_pr__cap_mim_m3_1 w=41.7 l=41.7
Cwin in vss 15f
Cwdummy dummy vss 15f
Cwoutp outp vss 10f
Cwoutn outn vss 10f

* Load the outputs with the post-amplifier, calibration switch open
Vddpost vddpost vss {vdd}
Ipost vddpost ibpost 10u
Rcal cal vss 1k
Xpost vddpost vss outp outn postp postn midp midn cal vss ibpost postamp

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
