Pukari model fit: TIA transimpedance
.include $HEADER
.include $NETLIST
.include $ROOT/cells/tia.spice

* supply and bias
Vdd vdd 0 {vdd}
Ibias vdd ib 10u

* APD model and pad
Iin 0 in dc 0 ac 1
Capd in 0 1.7p
Cpad in 0 1.8p

Xtia vdd 0 in tia_p tia_n ib tia
Cw_tia_p tia_p 0 15f
Cw_tia_n tia_n 0 15f

* load with the post-amplifier, cal low
Ipost vdd ibpost 10u
Rcal cal 0 1k
Xpost vdd 0 tia_p tia_n cmp_p cmp_n mid_p mid_n cal 0 ibpost postamp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let cm = (v(tia_p) + v(tia_n))/2
echo "tia_cm = $&cm"
ac dec 20 10k 200meg
let h = v(tia_p) - v(tia_n)
let h_re = real(h)
let h_im = imag(h)
wrdata $DIR/tia.dat h_re h_im
.endc
.end
