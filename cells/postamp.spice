* Band-limiting post-amplifier

.subckt postamp vdd vss inp inn outp outn mid_p mid_n cal ibias

* bias mirrors
XMbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 ; 10 uA reference, pin near 0.66 V
XMtail1a src1p ibias vss vss sky130_fd_pr__nfet_01v8 w=60 l=4 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 ; 30 uA, the smaller share of the stage-1 current
XMtail1b src1n ibias vss vss sky130_fd_pr__nfet_01v8 w=60 l=4 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 ; matched to Mtail1a
XMtail2a src2p ibias vss vss sky130_fd_pr__nfet_01v8 w=200 l=4 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38 ; 100 uA, low density keeps 150 mV of headroom
XMtail2b src2n ibias vss vss sky130_fd_pr__nfet_01v8 w=200 l=4 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38 ; matched to Mtail2a
XMpref pgate ibias vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 ; 20 uA into the pfet diode
XMpdiode pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 ; reference for Mpsrc, 20 uA

* input filter
XRsp inp fin_p vss sky130_fd_pr__res_high_po w=2 l=38 ; 6.6 kOhm, 1 MHz with Ccal while cal is high
XRsn inn fin_n vss sky130_fd_pr__res_high_po w=2 l=38 ; matched to Rsp
XCcalp fin_p bot_p sky130_fd_pr__cap_mim_m3_1 w=108 l=108 ; 23 pF, 1 MHz with Rs while cal is high
XCcaln fin_n bot_n sky130_fd_pr__cap_mim_m3_1 w=108 l=108 ; matched to Ccalp
XMcalp bot_p cal vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; about 100 Ohm on, small against Rs
XMcaln bot_n cal vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; matched to Mcalp

* stage 1
* Rt1 carries two thirds of the stage-1 current. With only 0.2 to 0.27 V at the sources, a
* resistor makes about a fifth of the noise power of a weakly inverted sink of the same current.
XM1a mid_n fin_p src1p vss sky130_fd_pr__nfet_01v8 w=300 l=0.75 nf=10 ad=43.5 as=52.2 pd=302.9 ps=363.48 ; weak inversion for low vgs, 0.5 mV offset sigma
XM1b mid_p fin_n src1n vss sky130_fd_pr__nfet_01v8 w=300 l=0.75 nf=10 ad=43.5 as=52.2 pd=302.9 ps=363.48 ; matched to M1a
XRt1a src1p vss vss sky130_fd_pr__res_high_po w=2 l=24.6 ; 4.2 kOhm, 60 uA at 0.25 V
XRt1b src1n vss vss sky130_fd_pr__res_high_po w=2 l=24.6 ; matched to Rt1a
XRdeg1 src1p src1n vss sky130_fd_pr__res_high_po w=2 l=12.5 ; 2.2 kOhm, gain 3.74 against RL1
XRL1a vdd mid_n vss sky130_fd_pr__res_high_po w=2 l=36 ; 6.2 kOhm, 0.56 V drop, sets the trim LSB
XRL1b vdd mid_p vss sky130_fd_pr__res_high_po w=2 l=36 ; matched to RL1a
XCmidp vss mid_p vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; about 85 fF of gate, which with the Rs pole and the Ccal bottom plates centres the band
XCmidn vss mid_n vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; matched to Cmidp

* stage 2
* The loads form 8.2 kOhm to 0.3 vdd, so the output common mode moves with only 0.3 of the
* supply and with 0.7 of the resistor spread, and stays within 1.0 to 1.35 V.
XM2a outn mid_p src2p vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 ; 2.6 mS, small against Rdeg2
XM2b outp mid_n src2n vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 ; matched to M2a
XRdeg2 src2p src2n vss sky130_fd_pr__res_high_po w=2 l=14 ; 2.4 kOhm, gain 3.74 against the loads
XMpsrca outp pgate vdd vdd sky130_fd_pr__pfet_01v8 w=288 l=4 nf=36 ad=41.76 as=44.08 pd=298.44 ps=315.02 ; 180 uA, large area because its mismatch lands straight on the load
XMpsrcb outn pgate vdd vdd sky130_fd_pr__pfet_01v8 w=288 l=4 nf=36 ad=41.76 as=44.08 pd=298.44 ps=315.02 ; matched to Mpsrca
XRLlowp outp vss vss sky130_fd_pr__res_high_po w=2 l=68 ; 11.7 kOhm to vss
XRLlown outn vss vss sky130_fd_pr__res_high_po w=2 l=68 ; matched to RLlowp
XRLhighp vdd outp vss sky130_fd_pr__res_high_po w=1 l=75 ; 27 kOhm to vdd
XRLhighn vdd outn vss sky130_fd_pr__res_high_po w=1 l=75 ; matched to RLhighp
XCoutp vss outp vss vss sky130_fd_pr__nfet_01v8 w=10 l=4.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 0.35 pF gate, pole near 26 MHz with the comparator
XCoutn vss outn vss vss sky130_fd_pr__nfet_01v8 w=10 l=4.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; matched to Coutp

* vote filters
* While cal is high these capacitors narrow stage 1's load and stage 2's output, which
* removes the post-amplifier noise that Ccal cannot reach. The trim steps land on mid, so
* each pole stays under 15 ns (10.2 and 13.4 ns at ss_hot). At the first vote an MSB step
* is within 1.3 mV of its final value, against 0.9 mV without these filters (idac6_step).
XCmcalp mid_p mbot_p sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; 0.8 pF, mid pole near 20 MHz while cal is high
XCmcaln mid_n mbot_n sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; matched to Cmcalp
XMmcalp mbot_p cal vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; about 300 Ohm on, zero above 500 MHz
XMmcaln mbot_n cal vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matched to Mmcalp
XCocalp outp obot_p sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; 0.8 pF, stage 2 pole near 15 MHz while cal is high
XCocaln outn obot_n sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; matched to Cocalp
XMocalp obot_p cal vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; about 300 Ohm on, zero above 500 MHz
XMocaln obot_n cal vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matched to Mocalp

* estimated wire loads
Cwmidp mid_p vss 15f ; stage 1 to stage 2 and the trim DAC
Cwmidn mid_n vss 15f
Cwoutp outp vss 15f ; to the comparator and the threshold DAC
Cwoutn outn vss 15f
Cwfinp fin_p vss 20f ; Ccal top plate strap
Cwfinn fin_n vss 20f

* MIM bottom plates to substrate, which the kit's MIM model leaves out
* The estimate is the metal-3 plate over field oxide, from the kit's Magic extraction rules
* (12.4 aF/um2 of area and 41 aF/um of edge), 108 by 108 um for Ccal and 20 by 20 um for
* the vote filters, plus the switch drain. The plates float while cal is low.
Cwbotp bot_p vss 162f
Cwbotn bot_n vss 162f
Cwobotp obot_p vss 9f
Cwobotn obot_n vss 9f
Cwmbotp mbot_p vss 9f
Cwmbotn mbot_n vss 9f

.ends postamp
