Pukari model fit: comparator gain, trip point and bandwidth
.include $HEADER
.include $NETLIST

* supply and bias
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u

* drive both inputs at the post-amplifier output common mode through 1 kOhm
Vcm cm 0 $CMP_CM
Vdiff pdrive cm dc 0 ac 0.5
Vdiffn ndrive cm dc 0 ac -0.5
Rinp pdrive inp 1k
Rinn ndrive inn 1k

Xcmp vdd 0 inp inn out ibias comparator

* load out like the logic input
Cload out 0 20f
XLn lout out 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLp lout out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* sweep the differential input through the trip point
dc Vdiff -10m 10m 20u
let vd = v(inp) - v(inn)
let vout = v(out)
wrdata $DIR/comparator_dc.dat vd vout

* read the gain of the three linear stages
ac dec 20 1meg 10g
let chain = v(xcmp.s3p) - v(xcmp.s3n)
let c_re = real(chain)
let c_im = imag(chain)
wrdata $DIR/comparator_ac.dat c_re c_im
.endc
.end
