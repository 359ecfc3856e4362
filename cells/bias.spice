* Bias mirror tree

.subckt bias vdd vss iref ib_tia ib_post ib_trim ib_thr ib_cmp

* reference diode and its nfet copy
XMref iref iref vss vss sky130_fd_pr__nfet_01v8 w=32 l=8 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 ; long channel for matching
XMsink pgate iref vss vss sky130_fd_pr__nfet_01v8 w=32 l=8 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 ; 1:1 copy of Mref

* pfet diode
XMpdiode pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 ; low overdrive keeps outputs saturated to 1 V at 1.62 V

* outputs, 10 uA a unit
XMtia ib_tia pgate vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 ; one unit
XMpost ib_post pgate vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 ; one unit
XMtrim ib_trim pgate vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 ; one unit
XMthr1 ib_thr pgate vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 ; two units for 20 uA
XMthr2 ib_thr pgate vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 ; second unit of ib_thr
XMcmp ib_cmp pgate vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 ; one unit

* estimated wire loads
Cwpgate pgate vss 30f ; gate line along the mirror row
Cwtia ib_tia vss 40f ; route to each consumer across the channel
Cwpost ib_post vss 40f
Cwtrim ib_trim vss 40f
Cwthr ib_thr vss 40f
Cwcmp ib_cmp vss 40f

.ends bias
