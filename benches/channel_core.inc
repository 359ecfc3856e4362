* Channel testbench without the logic

* Before including, a deck sets i_echo, t_echo, i_dark, i_ramp, t_ramp_start
* and drives the code nodes l_trim0 to l_trim5, l_half, l_quarter, l_thr0 to
* l_thr5, l_cal and l_bypass. The DC values of the supply and reference serve
* the operating-point and noise runs, and the PWL ramps serve the transient.
.param t_supply=1u

* supply ramp and reference current
Vdd vdd 0 DC {vdd} PWL(0 0 {t_supply} {vdd})
Iref vdd iref DC 10u PWL(0 0 {t_supply} 10u)

* APD model, pad and ESD load
Iecho 0 in DC 0 AC 1 PULSE(0 {i_echo} {t_echo} 1n 1n 9n 1)
Idark 0 in DC {i_dark} PWL(0 0 {t_supply} {i_dark})
Iextra 0 in DC 0 PWL(0 0 {t_ramp_start} 0 {t_ramp_start+2u} {i_ramp}
+ {t_ramp_start+6u} {-i_ramp})
Capd in 0 1.7p
Cpad in 0 1.8p

* channel
.include $ROOT/cells/tia.spice
.include $ROOT/cells/pukari.spice
Xdut vdd 0 in iref cal bypass trim0 trim1 trim2 trim3 trim4 trim5 half quarter
+ thr0 thr1 thr2 thr3 thr4 thr5 stop pukari
Cstop stop 0 20f

* logic drive, 1 kOhm each; the Vf sources force a code for operating-point runs
Vf_trim0 f_trim0 l_trim0 0
Vf_trim1 f_trim1 l_trim1 0
Vf_trim2 f_trim2 l_trim2 0
Vf_trim3 f_trim3 l_trim3 0
Vf_trim4 f_trim4 l_trim4 0
Vf_trim5 f_trim5 l_trim5 0
Vf_half f_half l_half 0
Vf_quarter f_quarter l_quarter 0
Vf_thr0 f_thr0 l_thr0 0
Vf_thr1 f_thr1 l_thr1 0
Vf_thr2 f_thr2 l_thr2 0
Vf_thr3 f_thr3 l_thr3 0
Vf_thr4 f_thr4 l_thr4 0
Vf_thr5 f_thr5 l_thr5 0
Vf_cal f_cal l_cal 0
Vf_bypass f_bypass l_bypass 0
Rd_trim0 f_trim0 trim0 1k
Rd_trim1 f_trim1 trim1 1k
Rd_trim2 f_trim2 trim2 1k
Rd_trim3 f_trim3 trim3 1k
Rd_trim4 f_trim4 trim4 1k
Rd_trim5 f_trim5 trim5 1k
Rd_half f_half half 1k
Rd_quarter f_quarter quarter 1k
Rd_thr0 f_thr0 thr0 1k
Rd_thr1 f_thr1 thr1 1k
Rd_thr2 f_thr2 thr2 1k
Rd_thr3 f_thr3 thr3 1k
Rd_thr4 f_thr4 thr4 1k
Rd_thr5 f_thr5 thr5 1k
Rd_cal f_cal cal 1k
Rd_bypass f_bypass bypass 1k
