* Pukari receiver channel

.subckt pukari vdd vss in iref cal bypass trim0 trim1 trim2 trim3 trim4 trim5 half quarter
+ thr0 thr1 thr2 thr3 thr4 thr5 stop

* bias tree
Xbias vdd vss iref ib_tia ib_post ib_trim ib_thr ib_cmp bias

* front end
Xtia vdd vss in tia_p tia_n ib_tia tia
Xpost vdd vss tia_p tia_n cmp_p cmp_n mid_p mid_n cal bypass ib_post postamp

* offset trim, raising the code raises cmp_p - cmp_n
Xtrim vdd vss trim0 trim1 trim2 trim3 trim4 trim5 half quarter mid_n mid_p ib_trim idac6

* threshold, sunk from the cmp_p load only
Xthr vdd vss thr0 thr1 thr2 thr3 thr4 thr5 vss vss cmp_p vdd ib_thr idac6

* timing comparator
Xcmp vdd vss cmp_p cmp_n stop ib_cmp comparator

* estimated wiring between blocks
Cw_tia_p tia_p vss 15f
Cw_tia_n tia_n vss 15f
Cw_mid_p mid_p vss 10f
Cw_mid_n mid_n vss 10f
Cw_cmp_p cmp_p vss 10f
Cw_cmp_n cmp_n vss 10f
Cw_stop stop vss 5f
Cw_ib_tia ib_tia vss 20f
Cw_ib_post ib_post vss 20f
Cw_ib_trim ib_trim vss 20f
Cw_ib_thr ib_thr vss 20f
Cw_ib_cmp ib_cmp vss 20f

.ends pukari
