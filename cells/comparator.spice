* Continuous-time timing comparator

.subckt comparator vdd vss inp inn out ibias

* bias diode and tails
XMbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 10 uA reference, pin near 0.72 V
XMtail1 tail1 ibias vss vss sky130_fd_pr__nfet_01v8 w=48 l=1 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06 ; 12x for 120 uA
XMtail2 tail2 ibias vss vss sky130_fd_pr__nfet_01v8 w=48 l=1 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06 ; 12x for 120 uA
XMtail3 tail3 ibias vss vss sky130_fd_pr__nfet_01v8 w=48 l=1 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06 ; 12x for 120 uA
XMtail4 tail4 ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; 4x for 40 uA

* stage 1, laid ABBA
XM1a_0 s1n inp tail1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; two of 4.8 um2 keep offset near 2 mV sigma
XM1b_0 s1p inn tail1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; matched to M1a_0
XM1b_1 s1p inn tail1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; second half of M1b
XM1a_1 s1n inp tail1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; second half of M1a
XR1a vdd s1n vss sky130_fd_pr__res_high_po w=1.41 l=24.42 ; 5.8 kOhm, gain near 5
XR1b vdd s1p vss sky130_fd_pr__res_high_po w=1.41 l=24.42 ; matched to R1a

* stage 2, laid ABBA
XM2a_0 s2n s1p tail2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; moderate inversion at 60 uA, two cells
XM2b_0 s2p s1n tail2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matched to M2a_0
XM2b_1 s2p s1n tail2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; second half of M2b
XM2a_1 s2n s1p tail2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; second half of M2a
XR2a vdd s2n vss sky130_fd_pr__res_high_po w=1.41 l=24.42 ; 5.8 kOhm, gain near 4
XR2b vdd s2p vss sky130_fd_pr__res_high_po w=1.41 l=24.42 ; matched to R2a

* stage 3
XM3a s3n s2p tail3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; strong inversion, gain near 3.5 from a larger load drop
XM3b s3p s2n tail3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matched to M3a
XR3a vdd s3n vss sky130_fd_pr__res_high_po w=1.41 l=32.88 ; 7.7 kOhm drops 0.46 V to keep the next pair saturated
XR3b vdd s3p vss sky130_fd_pr__res_high_po w=1.41 l=32.88 ; matched to R3a

* differential to CMOS
XM4a d4a s3p tail4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 20 uA a side
XM4b d4b s3n tail4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matched to M4a
XMp4a_0 d4a d4a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; short pfet for its low threshold at 1.62 V, two cells
XMp4a_1 d4a d4a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; second half of Mp4a
XMp4b_0 d4b d4b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matched to Mp4a
XMp4b_1 d4b d4b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; second half of Mp4b
XMp5a_0 d5 d4a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 1:2 copy in four cells
XMp5a_1 d5 d4a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as Mp5a_0
XMp5a_2 d5 d4a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as Mp5a_0
XMp5a_3 d5 d4a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as Mp5a_0
XMp5b_0 dcmos d4b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matched to Mp5a
XMp5b_1 dcmos d4b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as Mp5b_0
XMp5b_2 dcmos d4b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as Mp5b_0
XMp5b_3 dcmos d4b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as Mp5b_0
XMn5a d5 d5 vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; long for output resistance, diode voltage near the inverter threshold
XMn5b dcmos d5 vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 40 uA sink into dcmos

* output inverter
XMninv out dcmos vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; threshold near the nfet diode voltage to cancel systematic offset
XMpinv out dcmos vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; sub-ns rise into 10 fF and a gate

.ends comparator
