* Bias mirror tree

.subckt bias vdd vss iref ib_tia ib_post ib_trim ib_thr ib_cmp

* reference diode and its nfet copy, interleaved ABBA ABBA
XMref_0 iref iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; long channel for matching, a quarter of the 10 uA diode
XMsink_0 pgate iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 1:1 copy of Mref, a quarter in each cell
XMsink_1 pgate iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as Msink_0
XMref_1 iref iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as Mref_0
XMref_2 iref iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as Mref_0
XMsink_2 pgate iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as Msink_0
XMsink_3 pgate iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as Msink_0
XMref_3 iref iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as Mref_0

* pfet diode and outputs, 10 uA a device, each in two cells on opposite rows
XMpdiode_0 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; low overdrive keeps outputs saturated to 1 V at 1.62 V
XMpdiode_1 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; second half of Mpdiode
XMtia_0 ib_tia pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; one unit
XMtia_1 ib_tia pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; second half of Mtia
XMpost_0 ib_post pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; one unit
XMpost_1 ib_post pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; second half of Mpost
XMtrim_0 ib_trim pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; one unit
XMtrim_1 ib_trim pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; second half of Mtrim
XMthr1_0 ib_thr pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; first of two units for 20 uA
XMthr1_1 ib_thr pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; second half of Mthr1
XMthr2_0 ib_thr pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; second unit of ib_thr
XMthr2_1 ib_thr pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; second half of Mthr2
XMcmp_0 ib_cmp pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; one unit
XMcmp_1 ib_cmp pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; second half of Mcmp

.ends bias
