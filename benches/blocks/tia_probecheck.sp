Loop probe check against a known loop gain
* The double-injection formula of the stability testbench is applied to a loop whose gain is also
* found by opening it with a replica load. Both must agree, with T positive at low frequency.

Vdd vdd 0 {vdd}

* Build the loop under the probe
E1 e 0 0 vin 200
Ro e d 2k
Vprobe l d dc 0 ac 0
Iinj 0 l dc 0 ac 0
Rl l 0 5k
Cl l 0 0.5p
Rf l vin 100k
Cin vin 0 4p

* Build the same loop opened, its driver loaded by a replica of the load
E2 e2 0 0 vin2 200
Ro2 e2 d2 2k
Rl2 d2 0 5k
Cl2 d2 0 0.5p
Rfr d2 vinr 100k
Cinr vinr 0 4p
Vt l2 0 dc 0 ac 1
Rl3 l2 0 5k
Cl3 l2 0 0.5p
Rf2 l2 vin2 100k
Cin2 vin2 0 4p

.control
set num_threads=1

* Inject voltage
alter @Vprobe[acmag]=1
ac dec 10 1k 1g
let tv = -v(d)/v(l)
let tref = -v(d2)/v(l2)
alter @Vprobe[acmag]=0

* Inject current
alter @Iinj[acmag]=1
ac dec 10 1k 1g
let io = -i(Vprobe)
let ti = -io/(io+1)
let t = (ac1.tv*ti-1)/(ac1.tv+ti+2)

* Compare with the opened loop
let err = mag(t - ac1.tref)/mag(ac1.tref)
let err_max_pct = vecmax(err)*100
let t_dc = real(t[0])
echo "probe_error_pct = $&err_max_pct"
echo "probe_t_lowfreq = $&t_dc"
.endc
.end
