TIA operating point, transimpedance and noise
.include $ROOT/cells/tia.spice

* Supply the TIA alone from Vdd so that its current reads apart
Vdd vdd 0 {vdd}
Ibias vdd ib 10u

* Drive the input from the APD model and pad
Iin 0 in dc 0 ac 1
Capd in 0 1.7p
Cpad in 0 1.8p

Xtia vdd 0 in outp outn ib tia

* Load the outputs with the post-amplifier, calibration switch open
Vddpost vddpost 0 {vdd}
Ipost vddpost ibpost 10u
Rcal cal 0 1k
Xpost vddpost 0 outp outn postp postn midp midn cal 0 ibpost postamp

.control
set num_threads=1

* Report the operating point
op
let idd_ma = -i(Vdd)*1000
let offset_mv = (v(outp)-v(outn))*1000
let incm = (v(in)+v(xtia.dummy))/2
let outcm = (v(outp)+v(outn))/2
let tail_headroom = v(xtia.xcore.src)
let tail2_headroom = v(xtia.xcore.s2)
echo "idd_ma = $&idd_ma"
echo "in_cm_v = $&incm"
echo "out_cm_v = $&outcm"
echo "out_offset_mv = $&offset_mv"
echo "tail1_vds_v = $&tail_headroom"
echo "tail2_vds_v = $&tail2_headroom"
echo "stage1_out_v = $&v(xtia.xcore.x1a)"
echo "cascode_source_v = $&v(xtia.xcore.c1a)"
echo "vref_v = $&v(xtia.xcore.vref)"
echo "vcas_v = $&v(xtia.xcore.vcas)"
echo "pbias_v = $&v(xtia.xcore.pbias)"
echo "ibias_v = $&v(ib)"

* Measure the TIA and the channel up to the post-amplifier
ac dec 40 1k 1g
let zt = mag(v(outp)-v(outn))
meas ac zt_1m find zt at=1e6
meas ac zt_max max zt
let limit = zt_1m/sqrt(2)
meas ac f3db when zt=limit fall=last
let zt_kohm = zt_1m/1000
let peak_db = db(zt_max/zt_1m)
let bw_mhz = f3db/1e6
echo "zt_kohm = $&zt_kohm"
echo "peak_db = $&peak_db"
echo "bw_mhz = $&bw_mhz"
let zc = mag(v(postp)-v(postn))
meas ac zc_1m find zc at=1e6
let limitc = zc_1m/sqrt(2)
meas ac fc3db when zc=limitc fall=last
let zc_kohm = zc_1m/1000
let bwc_mhz = fc3db/1e6
echo "channel_zt_kohm = $&zc_kohm"
echo "channel_bw_mhz = $&bwc_mhz"

* Read the input-referred noise density of the TIA
noise v(outp,outn) Iin lin 2 1meg 30meg
setplot noise1
let in1_pa = inoise_spectrum[0]*1e12
let in30_pa = inoise_spectrum[1]*1e12
echo "in_1mhz_pa = $&in1_pa"
echo "in_30mhz_pa = $&in30_pa"

* Integrate the channel noise at the post-amplifier output, 1 kHz to 200 MHz
noise v(postp,postn) Iin dec 20 1k 200meg
setplot noise4
let chan_noise_na = onoise_total/ac1.zc_1m*1e9
echo "channel_in_rms_na = $&chan_noise_na"
.endc
.end
