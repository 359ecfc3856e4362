* Continuous-time timing comparator

.subckt comparator vdd vss inp inn out ibias

* bias diode and tails
XMbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 10 uA reference, pin near 0.72 V
XMtail1 tail1 ibias vss vss sky130_fd_pr__nfet_01v8 w=48 l=1 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06 ; 12x for 120 uA
XMtail2 tail2 ibias vss vss sky130_fd_pr__nfet_01v8 w=48 l=1 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06 ; 12x for 120 uA
XMtail3 tail3 ibias vss vss sky130_fd_pr__nfet_01v8 w=48 l=1 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06 ; 12x for 120 uA
XMtail4 tail4 ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; 4x for 40 uA

* stage 1
XM1a s1n inp tail1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; 4.8 um2 keeps offset near 2 mV sigma
XM1b s1p inn tail1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; 4.8 um2 keeps offset near 2 mV sigma
XR1a vdd s1n vss sky130_fd_pr__res_high_po w=1 l=17 ; 6 kOhm, gain near 5
XR1b vdd s1p vss sky130_fd_pr__res_high_po w=1 l=17 ; 6 kOhm, gain near 5

* stage 2
XM2a s2n s1p tail2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; moderate inversion at 60 uA
XM2b s2p s1n tail2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; moderate inversion at 60 uA
XR2a vdd s2n vss sky130_fd_pr__res_high_po w=1 l=17 ; 6 kOhm, gain near 4
XR2b vdd s2p vss sky130_fd_pr__res_high_po w=1 l=17 ; 6 kOhm, gain near 4

* stage 3
XM3a s3n s2p tail3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; strong inversion, gain near 3.5 from a larger load drop
XM3b s3p s2n tail3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; strong inversion, gain near 3.5 from a larger load drop
XR3a vdd s3n vss sky130_fd_pr__res_high_po w=1 l=23 ; 8 kOhm drops 0.48 V to keep the next pair saturated
XR3b vdd s3p vss sky130_fd_pr__res_high_po w=1 l=23 ; 8 kOhm drops 0.48 V to keep the next pair saturated

* differential to CMOS
XM4a d4a s3p tail4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 20 uA a side
XM4b d4b s3n tail4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 20 uA a side
XMp4a d4a d4a vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; short pfet for its low threshold at 1.62 V
XMp4b d4b d4b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; short pfet for its low threshold at 1.62 V
XMp5a d5 d4a vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; 1:2 copy
XMp5b dcmos d4b vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; 1:2 copy
XMn5a d5 d5 vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; long for output resistance, diode voltage near the inverter threshold
XMn5b dcmos d5 vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 40 uA sink into dcmos

* output inverter
XMninv out dcmos vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; threshold near the nfet diode voltage to cancel systematic offset
XMpinv out dcmos vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; sub-ns rise into 10 fF and a gate

* estimated wire loads
Cws1n s1n vss 8f ; stage-to-stage route
Cws1p s1p vss 8f
Cws2n s2n vss 8f
Cws2p s2p vss 8f
Cws3n s3n vss 8f
Cws3p s3p vss 8f
Cwcmos dcmos vss 5f ; short route to the inverter
Cwout out vss 10f ; route to the logic input

.ends comparator
