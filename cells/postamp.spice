* Band-limiting post-amplifier

.subckt postamp vdd vss inp inn outp outn mid_p mid_n cal bypass ibias

* bias mirrors
XMbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 ; 10 uA reference, pin near 0.66 V
XMtail1a src1p ibias vss vss sky130_fd_pr__nfet_01v8 w=60 l=4 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 ; 30 uA, the smaller share of the stage-1 current
XMtail1b src1n ibias vss vss sky130_fd_pr__nfet_01v8 w=60 l=4 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 ; matched to Mtail1a
XMtail2a src2p ibias vss vss sky130_fd_pr__nfet_01v8 w=200 l=4 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38 ; 100 uA, low density keeps 150 mV of headroom
XMtail2b src2n ibias vss vss sky130_fd_pr__nfet_01v8 w=200 l=4 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38 ; matched to Mtail2a
XMpref pgate ibias vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 ; 20 uA into the pfet diode
XMpdiode pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 ; reference for Mpsrc, 20 uA

* input filter
* Ccal is 20 MIM units a side of 27 um by 27 um, in one common-centroid array.
XRsp inp fin_p vss sky130_fd_pr__res_high_po w=1.41 l=20.92 ; 5.0 kOhm, 1 MHz with Ccal while cal is high
XRsn inn fin_n vss sky130_fd_pr__res_high_po w=1.41 l=20.92 ; matched to Rsp
XCcalp_0 fin_p bot_p sky130_fd_pr__cap_mim_m3_1 w=27 l=27 ; 1.48 pF, 20 units make 29.6 pF
XCcalp_1 fin_p bot_p sky130_fd_pr__cap_mim_m3_1 w=27 l=27 ; as XCcalp_0
XCcalp_2 fin_p bot_p sky130_fd_pr__cap_mim_m3_1 w=27 l=27 ; as XCcalp_0
XCcalp_3 fin_p bot_p sky130_fd_pr__cap_mim_m3_1 w=27 l=27 ; as XCcalp_0
XCcalp_4 fin_p bot_p sky130_fd_pr__cap_mim_m3_1 w=27 l=27 ; as XCcalp_0
XCcalp_5 fin_p bot_p sky130_fd_pr__cap_mim_m3_1 w=27 l=27 ; as XCcalp_0
XCcalp_6 fin_p bot_p sky130_fd_pr__cap_mim_m3_1 w=27 l=27 ; as XCcalp_0
XCcalp_7 fin_p bot_p sky130_fd_pr__cap_mim_m3_1 w=27 l=27 ; as XCcalp_0
XCcalp_8 fin_p bot_p sky130_fd_pr__cap_mim_m3_1 w=27 l=27 ; as XCcalp_0
XCcalp_9 fin_p bot_p sky130_fd_pr__cap_mim_m3_1 w=27 l=27 ; as XCcalp_0
XCcalp_10 fin_p bot_p sky130_fd_pr__cap_mim_m3_1 w=27 l=27 ; as XCcalp_0
XCcalp_11 fin_p bot_p sky130_fd_pr__cap_mim_m3_1 w=27 l=27 ; as XCcalp_0
XCcalp_12 fin_p bot_p sky130_fd_pr__cap_mim_m3_1 w=27 l=27 ; as XCcalp_0
XCcalp_13 fin_p bot_p sky130_fd_pr__cap_mim_m3_1 w=27 l=27 ; as XCcalp_0
XCcalp_14 fin_p bot_p sky130_fd_pr__cap_mim_m3_1 w=27 l=27 ; as XCcalp_0
XCcalp_15 fin_p bot_p sky130_fd_pr__cap_mim_m3_1 w=27 l=27 ; as XCcalp_0
XCcalp_16 fin_p bot_p sky130_fd_pr__cap_mim_m3_1 w=27 l=27 ; as XCcalp_0
XCcalp_17 fin_p bot_p sky130_fd_pr__cap_mim_m3_1 w=27 l=27 ; as XCcalp_0
XCcalp_18 fin_p bot_p sky130_fd_pr__cap_mim_m3_1 w=27 l=27 ; as XCcalp_0
XCcalp_19 fin_p bot_p sky130_fd_pr__cap_mim_m3_1 w=27 l=27 ; as XCcalp_0
XCcaln_0 fin_n bot_n sky130_fd_pr__cap_mim_m3_1 w=27 l=27 ; matched to the p side
XCcaln_1 fin_n bot_n sky130_fd_pr__cap_mim_m3_1 w=27 l=27 ; as XCcaln_0
XCcaln_2 fin_n bot_n sky130_fd_pr__cap_mim_m3_1 w=27 l=27 ; as XCcaln_0
XCcaln_3 fin_n bot_n sky130_fd_pr__cap_mim_m3_1 w=27 l=27 ; as XCcaln_0
XCcaln_4 fin_n bot_n sky130_fd_pr__cap_mim_m3_1 w=27 l=27 ; as XCcaln_0
XCcaln_5 fin_n bot_n sky130_fd_pr__cap_mim_m3_1 w=27 l=27 ; as XCcaln_0
XCcaln_6 fin_n bot_n sky130_fd_pr__cap_mim_m3_1 w=27 l=27 ; as XCcaln_0
XCcaln_7 fin_n bot_n sky130_fd_pr__cap_mim_m3_1 w=27 l=27 ; as XCcaln_0
XCcaln_8 fin_n bot_n sky130_fd_pr__cap_mim_m3_1 w=27 l=27 ; as XCcaln_0
XCcaln_9 fin_n bot_n sky130_fd_pr__cap_mim_m3_1 w=27 l=27 ; as XCcaln_0
XCcaln_10 fin_n bot_n sky130_fd_pr__cap_mim_m3_1 w=27 l=27 ; as XCcaln_0
XCcaln_11 fin_n bot_n sky130_fd_pr__cap_mim_m3_1 w=27 l=27 ; as XCcaln_0
XCcaln_12 fin_n bot_n sky130_fd_pr__cap_mim_m3_1 w=27 l=27 ; as XCcaln_0
XCcaln_13 fin_n bot_n sky130_fd_pr__cap_mim_m3_1 w=27 l=27 ; as XCcaln_0
XCcaln_14 fin_n bot_n sky130_fd_pr__cap_mim_m3_1 w=27 l=27 ; as XCcaln_0
XCcaln_15 fin_n bot_n sky130_fd_pr__cap_mim_m3_1 w=27 l=27 ; as XCcaln_0
XCcaln_16 fin_n bot_n sky130_fd_pr__cap_mim_m3_1 w=27 l=27 ; as XCcaln_0
XCcaln_17 fin_n bot_n sky130_fd_pr__cap_mim_m3_1 w=27 l=27 ; as XCcaln_0
XCcaln_18 fin_n bot_n sky130_fd_pr__cap_mim_m3_1 w=27 l=27 ; as XCcaln_0
XCcaln_19 fin_n bot_n sky130_fd_pr__cap_mim_m3_1 w=27 l=27 ; as XCcaln_0
XMcalp_0 bot_p cal vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; two cells of 5 um, about 100 Ohm on, small against Rs
XMcalp_1 bot_p cal vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; second half of Mcalp
XMcaln_0 bot_n cal vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; matched to Mcalp
XMcaln_1 bot_n cal vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; second half of Mcaln

* Rs bypass for the start wait
* While bypass is high the TIA outputs charge Ccal through these gates as well as through Rs, so
* that Ccal follows the TIA's power-up with 20 to 100 ns rather than Rs Ccal, 150 to 190 ns, and
* the vote filter holds no power-up charge when the first trial begins. At 1.62 V the inputs sit
* near 1 V, where an nfet gate from the supply hardly conducts, so each switch is a pfet with its
* gate at ground. Its well is tied to its TIA input, which removes the back bias that would raise
* its threshold: 6.4 kOhm at ss_cold and 0.8 kOhm at ss_hot, against 50 kOhm with the well on
* vdd. Its gate rises to the supply when bypass falls, which holds it off at every input level.
XMbinvp byp_n bypass vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; inverter, bypass high pulls byp_n to ground
XMbinvn byp_n bypass vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; inverter pull-down
XMbypp fin_p byp_n inp inp sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; sized at ss_cold, damped at ss_hot where it is lowest
XMbypn fin_n byp_n inn inn sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; matched to Mbypp

* stage 1, laid ABBA between dummies
* Rt1 carries two thirds of the stage-1 current. With only 0.2 to 0.27 V at the sources, a
* resistor makes about a fifth of the noise power of a weakly inverted sink of the same current.
XM1a_0 mid_n fin_p src1p vss sky130_fd_pr__nfet_01v8 w=150 l=0.75 nf=10 ad=21.75 as=26.1 pd=152.9 ps=183.48 ; weak inversion for low vgs, 0.5 mV offset sigma over both cells
XM1b_0 mid_p fin_n src1n vss sky130_fd_pr__nfet_01v8 w=150 l=0.75 nf=10 ad=21.75 as=26.1 pd=152.9 ps=183.48 ; matched to M1a
XM1b_1 mid_p fin_n src1n vss sky130_fd_pr__nfet_01v8 w=150 l=0.75 nf=10 ad=21.75 as=26.1 pd=152.9 ps=183.48 ; second half of M1b
XM1a_1 mid_n fin_p src1p vss sky130_fd_pr__nfet_01v8 w=150 l=0.75 nf=10 ad=21.75 as=26.1 pd=152.9 ps=183.48 ; second half of M1a
XRt1a src1p vss vss sky130_fd_pr__res_high_po w=1.41 l=17.0 ; 4.1 kOhm, 60 uA at 0.25 V
XRt1b src1n vss vss sky130_fd_pr__res_high_po w=1.41 l=17.0 ; matched to Rt1a
XRdeg1 src1p src1n vss sky130_fd_pr__res_high_po w=1.41 l=8.47 ; 2.2 kOhm, gain 3.74 against RL1
XRL1a vdd mid_n vss sky130_fd_pr__res_high_po w=1.41 l=25.04 ; 6.0 kOhm, 0.56 V drop, sets the trim LSB
XRL1b vdd mid_p vss sky130_fd_pr__res_high_po w=1.41 l=25.04 ; matched to RL1a

* stage 2, laid ABBA between dummies
* The loads form 8.2 kOhm to 0.3 vdd, so the output common mode moves with only 0.3 of the
* supply and with 0.7 of the resistor spread, and stays within 1.0 to 1.35 V.
XM2a_0 outn mid_p src2p vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74 ; 2.6 mS over both cells, small against Rdeg2
XM2b_0 outp mid_n src2n vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74 ; matched to M2a
XM2b_1 outp mid_n src2n vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74 ; second half of M2b
XM2a_1 outn mid_p src2p vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74 ; second half of M2a
XRdeg2 src2p src2n vss sky130_fd_pr__res_high_po w=1.41 l=9.53 ; 2.4 kOhm, gain 3.74 against the loads
XMpsrca_0 outp pgate vdd vdd sky130_fd_pr__pfet_01v8 w=144 l=4 nf=9 ad=23.2 as=23.2 pd=162.9 ps=162.9 ; 180 uA over both cells, large area because its mismatch lands straight on the load
XMpsrcb_0 outn pgate vdd vdd sky130_fd_pr__pfet_01v8 w=144 l=4 nf=9 ad=23.2 as=23.2 pd=162.9 ps=162.9 ; matched to Mpsrca
XMpsrcb_1 outn pgate vdd vdd sky130_fd_pr__pfet_01v8 w=144 l=4 nf=9 ad=23.2 as=23.2 pd=162.9 ps=162.9 ; second half of Mpsrcb
XMpsrca_1 outp pgate vdd vdd sky130_fd_pr__pfet_01v8 w=144 l=4 nf=9 ad=23.2 as=23.2 pd=162.9 ps=162.9 ; second half of Mpsrca
XRLlowp outp vss vss sky130_fd_pr__res_high_po w=1.41 l=47.6 ; 11.1 kOhm to vss
XRLlown outn vss vss sky130_fd_pr__res_high_po w=1.41 l=47.6 ; matched to RLlowp
XRLhighp vdd outp vss sky130_fd_pr__res_high_po w=0.69 l=51.44 ; 24 kOhm to vdd
XRLhighn vdd outn vss sky130_fd_pr__res_high_po w=0.69 l=51.44 ; matched to RLhighp
XCoutp vss outp vss vss sky130_fd_pr__nfet_01v8 w=10 l=1.0 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; about 90 fF of gate, which with the drawn wiring and the comparator centres the band
XCoutn vss outn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1.0 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; matched to Coutp

* vote filters
* While cal is high these capacitors narrow stage 1's load and stage 2's output, which
* removes the post-amplifier noise that Ccal cannot reach. The trim steps land on mid, so
* each pole stays under 15 ns. At the first vote an MSB step is within 0.68 to 0.86 mV of
* its final value over the corners (idac6_step).
XCmcalp mid_p mbot_p sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; 0.8 pF, mid pole near 20 MHz while cal is high
XCmcaln mid_n mbot_n sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; matched to Cmcalp
XMmcalp mbot_p cal vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; about 300 Ohm on, zero above 500 MHz
XMmcaln mbot_n cal vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matched to Mmcalp
XCocalp outp obot_p sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; 0.8 pF, stage 2 pole near 15 MHz while cal is high
XCocaln outn obot_n sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; matched to Cocalp
XMocalp obot_p cal vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; about 300 Ohm on, zero above 500 MHz
XMocaln obot_n cal vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matched to Mocalp

.ends postamp
