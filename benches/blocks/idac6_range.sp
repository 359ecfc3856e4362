Trim DAC output current against output voltage

* supply the DAC and set code 63 with the half unit
vsup vdd 0 {vdd}
itrim vdd ibtrim dc 10u
vbits bits 0 {vdd}
rb0 bits b0 1k
rb1 bits b1 1k
rb2 bits b2 1k
rb3 bits b3 1k
rb4 bits b4 1k
rb5 bits b5 1k
rbh bits bh 1k

* hold the outputs with sources
vout outp 0 {vdd}
voutn outn 0 {vdd}
xdac vdd 0 b0 b1 b2 b3 b4 b5 bh 0 outp outn ibtrim idac6

.control
set num_threads=1
op
let ifull = -i(vout)*1e6
let ifulln = -i(voutn)*1e6
echo "sink_outp_ua = $&ifull"
echo "sink_outn_ua = $&ifulln"
let unit = ifull/63.5*1e3
echo "unit_na = $&unit"

* sweep the output down to 0.6 V
dc vout 0.6 1.6 0.1
let iout = -i(vout)*1e6
meas dc i08 find iout at=0.8
meas dc i16 find iout at=1.6
let drop = (i16-i08)/i16*100
echo "sink_at_0v8_ua = $&i08"
echo "change_0v8_to_1v6_pct = $&drop"
print iout
.endc
.end
