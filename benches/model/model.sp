Pukari model: fitted channel from the input to the comparator
.control
pre_osdi $OSDI
.endc
.include $DIR/model_card.spice

Vdd vdd 0 {vdd}
Iin 0 in dc 0 ac 1
Vcode5 code5 0 {vdd}
Vn noise 0 0
Nchannel vdd 0 in 0 0 0 0 0 0 code5 0 0 0 0 0 0 0 0 stop cmp noise channel

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 10k 200meg
let h_re = real(v(cmp))
let h_im = imag(v(cmp))
wrdata $DIR/model.dat h_re h_im
.endc
.end
