* Fully differential TIA

.subckt tia vdd vss in outp outn ibias

Xcore vdd vss in dummy outp outn ibias tia_core

* feedback network
XRfp in outn vss sky130_fd_pr__res_high_po w=1 l=306 ; 100 kOhm
XCfp in outn sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 ; 24 fF, damps the loop to Q near 0.7
XRfn dummy outp vss sky130_fd_pr__res_high_po w=1 l=306 ; matched to Rfp
XCfn dummy outp sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 ; matched to Cfp
XCdummy dummy vss sky130_fd_pr__cap_mim_m3_1 w=41.7 l=41.7 ; 3.5 pF, matches the APD and pad

* estimated wire loads
* The core is drawn and extracted, so these cover only the routes from its port labels to
* the feedback network beside it.
Cwin in vss 15f ; input pad route to Rfp, Cfp and the core
Cwdummy dummy vss 15f ; Cdummy to Rfn, Cfn and the core
Cwoutp outp vss 10f ; core output to Rfn and the post-amplifier
Cwoutn outn vss 10f

.ends tia
