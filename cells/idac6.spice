* Six-bit current-steering DAC

.subckt idac6 vdd vss b0 b1 b2 b3 b4 b5 half quarter outp outn ibias

* unit array
* Every sink is built from units of 2 um by 8 um, 16 um2 for matching, in one
* common-centroid array. The half and quarter units are two and four units in series.
XMref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=172 l=8 nf=86 ad=49.88 as=49.88 pd=393.88 ps=393.88 ; 86 units, unit 116 nA at 10 uA, so the trim reaches 150 mV with mismatch at ss_hot
XMsink0 tail0 ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1 unit
XMsink1 tail1 ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 ; 2 units
XMsink2 tail2 ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32 ; 4 units
XMsink3 tail3 ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64 ; 8 units
XMsink4 tail4 ibias vss vss sky130_fd_pr__nfet_01v8 w=32 l=8 nf=16 ad=9.28 as=9.28 pd=73.28 ps=73.28 ; 16 units
XMsink5 tail5 ibias vss vss sky130_fd_pr__nfet_01v8 w=64 l=8 nf=32 ad=18.56 as=18.56 pd=146.56 ps=146.56 ; 32 units
XMsinkh_0 tailh ibias midh vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; half unit, upper of two in series
XMsinkh_1 midh ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lower of the half unit
XMsinkq_0 tailq ibias stackq1 vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; quarter unit, top of four in series
XMsinkq_1 stackq1 ibias stackq2 vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; second of the quarter unit
XMsinkq_2 stackq2 ibias stackq3 vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; third of the quarter unit
XMsinkq_3 stackq3 ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; bottom of the quarter unit
XMfill vss ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 nf=5 ad=2.9 as=2.9 pd=22.9 ps=22.9 ; five spare units in the array, off

* steering switches
XMswp0 outp b0_p tail0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, the sink sets the current
XMswn0 outn b0_n tail0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matched to Mswp0
XMswp1 outp b1_p tail1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as Mswp0
XMswn1 outn b1_n tail1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matched to Mswp1
XMswp2 outp b2_p tail2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as Mswp0
XMswn2 outn b2_n tail2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matched to Mswp2
XMswp3 outp b3_p tail3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as Mswp0
XMswn3 outn b3_n tail3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matched to Mswp3
XMswp4 outp b4_p tail4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; wider for the 16-unit current
XMswn4 outn b4_n tail4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matched to Mswp4
XMswp5 outp b5_p tail5 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; wider for up to 7 uA in the threshold copy
XMswn5 outn b5_n tail5 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matched to Mswp5
XMswph outp half_p tailh vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as Mswp0
XMswnh outn half_n tailh vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matched to Mswph
XMswpq outp quarter_p tailq vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as Mswp0
XMswnq outn quarter_n tailq vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matched to Mswpq

* bit drivers
XMinvn_b0 b0_n b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, light load on the pin
XMinvp_b0 b0_n b0 vdrv vdrv sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the nfet for a balanced edge
XMbufn_b0 b0_p b0_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as Minvn_b0
XMbufp_b0 b0_p b0_n vdrv vdrv sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as Minvp_b0
XMinvn_b1 b1_n b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as Minvn_b0
XMinvp_b1 b1_n b1 vdrv vdrv sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as Minvp_b0
XMbufn_b1 b1_p b1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as Minvn_b0
XMbufp_b1 b1_p b1_n vdrv vdrv sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as Minvp_b0
XMinvn_b2 b2_n b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as Minvn_b0
XMinvp_b2 b2_n b2 vdrv vdrv sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as Minvp_b0
XMbufn_b2 b2_p b2_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as Minvn_b0
XMbufp_b2 b2_p b2_n vdrv vdrv sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as Minvp_b0
XMinvn_b3 b3_n b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as Minvn_b0
XMinvp_b3 b3_n b3 vdrv vdrv sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as Minvp_b0
XMbufn_b3 b3_p b3_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as Minvn_b0
XMbufp_b3 b3_p b3_n vdrv vdrv sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as Minvp_b0
XMinvn_b4 b4_n b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as Minvn_b0
XMinvp_b4 b4_n b4 vdrv vdrv sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as Minvp_b0
XMbufn_b4 b4_p b4_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as Minvn_b0
XMbufp_b4 b4_p b4_n vdrv vdrv sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as Minvp_b0
XMinvn_b5 b5_n b5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as Minvn_b0
XMinvp_b5 b5_n b5 vdrv vdrv sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as Minvp_b0
XMbufn_b5 b5_p b5_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as Minvn_b0
XMbufp_b5 b5_p b5_n vdrv vdrv sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as Minvp_b0
XMinvn_half half_n half vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as Minvn_b0
XMinvp_half half_n half vdrv vdrv sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as Minvp_b0
XMbufn_half half_p half_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as Minvn_b0
XMbufp_half half_p half_n vdrv vdrv sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as Minvp_b0
XMinvn_quarter quarter_n quarter vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as Minvn_b0
XMinvp_quarter quarter_n quarter vdrv vdrv sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as Minvp_b0
XMbufn_quarter quarter_p quarter_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as Minvn_b0
XMbufp_quarter quarter_p quarter_n vdrv vdrv sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as Minvp_b0

* quiet supply for the bit drivers
* A supply step moves the gates of the on switches, their sources follow, and
* the sink drains' wiring capacitance then takes its charge out of the output
* current: 10 ns of 0.18 V moved the threshold by 6 mV. The drivers draw no
* static current, so an RC of 43 ns on their rail removes it.
XRdrv vdd vdrv vss sky130_fd_pr__res_high_po w=0.69 l=54 ; 25 kOhm
XCdrv vss vdrv vss vss sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 1.7 pF of gate
.ends idac6
