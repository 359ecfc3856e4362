Comparator stage gain and bandwidth

* power the comparator and feed its bias
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u

* drive both inputs through 1 kOhm
Vcm cm 0 1.175
Vdp pdrive cm dc 0 ac 0.5
Vdn ndrive cm dc 0 ac -0.5
Rinp pdrive inp 1k
Rinn ndrive inn 1k

Xcmp vdd 0 inp inn out ibias comparator

* load out like the logic input
Cload out 0 10f
XLn lout out 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLp lout out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
ac dec 40 1meg 10g

* take the gain of each stage and of the chain
let g1 = (v(xcmp.s1p)-v(xcmp.s1n))/(v(inp)-v(inn))
let g2 = (v(xcmp.s2p)-v(xcmp.s2n))/(v(xcmp.s1p)-v(xcmp.s1n))
let g3 = (v(xcmp.s3p)-v(xcmp.s3n))/(v(xcmp.s2p)-v(xcmp.s2n))
let gchain = v(xcmp.s3p)-v(xcmp.s3n)
let m1 = abs(g1)
let m2 = abs(g2)
let m3 = abs(g3)
let mc = abs(gchain)
let dc1 = m1[0]
let dc2 = m2[0]
let dc3 = m3[0]
let dcc = mc[0]
echo "cmp_stage1_gain = $&dc1"
echo "cmp_stage2_gain = $&dc2"
echo "cmp_stage3_gain = $&dc3"
echo "cmp_chain_gain = $&dcc"

* find the -3 dB frequencies
let lim1 = dc1/sqrt(2)
let lim2 = dc2/sqrt(2)
let lim3 = dc3/sqrt(2)
let limc = dcc/sqrt(2)
meas ac f1 when m1=$&lim1 fall=1
meas ac f2 when m2=$&lim2 fall=1
meas ac f3 when m3=$&lim3 fall=1
meas ac fc when mc=$&limc fall=1
let f1m = f1/1e6
let f2m = f2/1e6
let f3m = f3/1e6
let fcm = fc/1e6
echo "cmp_stage1_bw_mhz = $&f1m"
echo "cmp_stage2_bw_mhz = $&f2m"
echo "cmp_stage3_bw_mhz = $&f3m"
echo "cmp_chain_bw_mhz = $&fcm"
.endc
.end
