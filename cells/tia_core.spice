* TIA core amplifier

.subckt tia_core vdd vss inp inn outp outn ibias

* bias reference and pfet mirror
* The reference diode feeds only the pfet mirror. The tail gets its own short diode from a pfet
* copy, so the reference can be long and quiet without upsetting the 1:40 tail ratio.
XMbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; 10 uA reference diode, long for low 1/f noise on vref
XMsink pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; 1:1 copy of Mbias into the pfet diode
XMpdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; wide so that Mrefsrc stays saturated at 1.62 V, short to keep pbias fast at power-up

* filter the pfet gate line for the common-mode feed
* Rpbf works against the gate of Mcmfeed for at most 150 ns. Adding capacitance here slows
* power-up, because only Msink's 10 uA pulls the line down.
XRpbf pbias pbf vss sky130_fd_pr__res_high_po w=0.69 l=141.1 ; 67 kOhm

* tail reference
XMtfeed tref pbias vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=2 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 ; 40 uA, four Mpdiode units
XMtref tref tref vss vss sky130_fd_pr__nfet_01v8 w=14.4 l=0.5 nf=4 ad=2.088 as=3.132 pd=15.56 ps=23.34 ; Mtail1 length, trimmed for 1.6 mA against the tail's low Vds

* input stage
XMtail1 src tref vss vss sky130_fd_pr__nfet_01v8 w=640 l=0.5 nf=64 ad=92.8 as=95.7 pd=658.6 ps=679.1 ; 1.6 mA, saturated at 0.16 V
XM1a c1a inp src vss sky130_fd_pr__nfet_01v8 w=300 l=0.25 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.3 ; 14 mS at 0.75 mA for the noise budget
XM1b c1b inn src vss sky130_fd_pr__nfet_01v8 w=300 l=0.25 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.3 ; matched to M1a
XMc1a x1a vcas c1a vss sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.3 ; keeps Cgd of M1a out of the input capacitance
XMc1b x1b vcas c1b vss sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.3 ; matched to Mc1a
XR1a vdd x1a vss sky130_fd_pr__res_high_po w=5.73 l=10.5 ; 670 Ohm, 0.5 V drop
XR1b vdd x1b vss sky130_fd_pr__res_high_po w=5.73 l=10.5 ; matched to R1a

* output stage
XMtail2 s2 cmgate vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32 ; 24x Mcmdiode, 0.57 mA at 1.8 V
XM2a outp x1a s2 vss sky130_fd_pr__nfet_01v8 w=80 l=0.3 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 ; 4.9 mS at 0.29 mA, long enough for gain at 0.2 V Vds
XM2b outn x1b s2 vss sky130_fd_pr__nfet_01v8 w=80 l=0.3 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 ; matched to M2a
XR2a vdd outp vss sky130_fd_pr__res_high_po w=2.85 l=25.59 ; 3.07 kOhm, drop follows vdd
XR2b vdd outn vss sky130_fd_pr__res_high_po w=2.85 l=25.59 ; matched to R2a

* second pole across the outputs
XCc outp outn sky130_fd_pr__cap_mim_m3_1 w=20.4 l=20.4 ; 0.83 pF, places the second loop pole for Q near 0.7

* input common-mode sense
* Mcmsense shares the input pair's source, so its share of the tail current compares the input
* common mode with vref without any resistor on the inputs. Its noise reaches the pair as common mode.
XMcmsense cmgate vref src vss sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 ; M1a fingers, takes about 58 uA of the tail
XMcmfeed cmgate pbf vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=2 nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22 ; 80 uA, leaves about 21 uA for Mcmdiode
XMcmdiode cmgate cmgate vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirrors into Mtail2

* common-mode reference and cascode bias, a replica of the input device over 0.19 V
XMrefsrc_0 vcas pbias vdd vdd sky130_fd_pr__pfet_01v8 w=15.4 l=2 nf=2 ad=2.233 as=4.466 pd=15.98 ps=31.96 ; half of about 20 uA, trimmed to hold the input common mode under 1 V at ss_cold
XMrefsrc_1 vcas pbias vdd vdd sky130_fd_pr__pfet_01v8 w=15.4 l=2 nf=2 ad=2.233 as=4.466 pd=15.98 ps=31.96 ; second half of Mrefsrc
XRcas vcas vref vss sky130_fd_pr__res_high_po w=1.41 l=65.32 ; 15 kOhm, 0.3 V over vref for the cascode gate
XMreplica vref vref vrep vss sky130_fd_pr__nfet_01v8 w=8.9 l=0.25 nf=1 ad=2.581 as=2.581 pd=18.38 ps=18.38 ; current density of M1a
XRrep vrep vss vss sky130_fd_pr__res_high_po w=1.41 l=41.34 ; 9.5 kOhm, 0.19 V of tail headroom
* The input common mode follows vref, and the mismatch between the APD and the dummy turns its
* noise into signal. vref must still be up before Mcmfeed wakes the loop at power-up, or the loop
* pulls the outputs to ground and drags the inputs after them. Its whole current therefore comes
* from the unfiltered pbias, and Cvref is a single MIM unit. The bias line's noise then reaches vref
* through Cvref alone, which raises the vote noise slightly.
XCvref vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 1.8 pF, filters the bias noise on vref
XCvcas vcas vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; cascode gate decoupling

* input clamps
* Each clamp conducts once its input passes the supply, so a 1 mA echo peaks near vdd + 0.1 V.
* Mclrep is one finger of the clamp at 10 uA from the supply, so clq sits where a clamp would pass
* 300 uA with its source at vdd. At the idle input, 0.7 to 1.1 V below the supply and with the
* well's back bias, a clamp is off. Mcln on the dummy matches the input's capacitance and
* leakage, so both reach the outputs as common mode.
XMclp vss clq inp vdd sky130_fd_pr__pfet_01v8 w=300 l=0.3 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.3 ; 1 mA at about vdd + 0.1 V, 70 fF at idle
XMcln vss clq inn vdd sky130_fd_pr__pfet_01v8 w=300 l=0.3 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.3 ; matched to Mclp
XMclrep clq clq vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.3 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; one clamp finger
XMclsink clq ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; 10 uA, a copy of Mbias
XCclq clq vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 1.8 pF, holds clq to the supply while the clamps switch on

* output floors
* An echo from 100 uA drives the input pair's source high and shuts Mcmsense off, so the
* common-mode loop sets Mtail2 to its whole feed, several times its idle current. The low output
* then took all it could through its load and the high output had to pass the rest, so both fell
* towards ground, stage 2 lost its differential gain, and the outputs recovered unequally into a
* second stop pulse. Each floor follower supplies that excess once its output falls 0.2 V below
* idle, so the low output stops there and the high one stays up. Mflrep copies a floor finger on
* top of Mflbase, which sits at the input pair's current density like Mreplica but without
* Rrep's 0.19 V, so vfl puts the floors 0.19 V under vref at every corner. At idle each follower
* passes 0.3 uA at most (ff, 1.62 V, 85 C). The replica's current comes from the clamp bias, which
* lies beside it, and a kick on clq during a clamp moves the floors by a few millivolts only.
XMflp vdd vfl outp vss sky130_fd_pr__nfet_01v8 w=80 l=0.3 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 ; sources up to 1 mA at 0.2 V under idle
XMfln vdd vfl outn vss sky130_fd_pr__nfet_01v8 w=80 l=0.3 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 ; matched to Mflp
XMflsrc vfl clq vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; half of Mclrep, 5 uA into the replica
XMflrep vfl vfl vfs vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; one floor finger
XMflbase vfs vfs vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.25 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 ; Mreplica's density at 5 uA

.ends tia_core
