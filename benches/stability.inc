* TIA loop stability: the core, its feedback network and load, and the loop-gain
* runs, shared by benches/stability.sp and benches/blocks/tia_loops.sp
* Loop gains come from Middlebrook's double injection at the core outputs, with differential
* injection for the TIA loop and common-mode injection for the common-mode loop.

Vss vss 0 0
Vdd vdd vss {vdd}
Ibias vdd ib 10u

* Drive the input from the APD model and pad, with a 50 nA step
Iin vss in dc 0 pwl(0 0 100n 0 101n 50n)
Capd in vss 1.7p
Cpad in vss 1.8p

Xcore vdd vss in dummy cp cn ib tia_core

* Break both loops at the core outputs, core side cp cn and network side outp outn
Vcmp mp cp dc 0 ac 0
Vdmp outp mp dc 0 ac 0
Vcmn mn cn dc 0 ac 0
Vdmn mn outn dc 0 ac 0
Idp vss outp dc 0 ac 0
Idn outn vss dc 0 ac 0
Icp vss outp dc 0 ac 0
Icn vss outn dc 0 ac 0

* Copy the feedback devices of tia line for line, because the probe sits inside the loop.
* Any change to tia must be made here too.
XRfp in outn vss sky130_fd_pr__res_high_po w=1 l=306 ; 100 kOhm
XCfp in outn sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 ; 24 fF, damps the loop to Q near 0.7
XRfn dummy outp vss sky130_fd_pr__res_high_po w=1 l=306 ; matched to Rfp
XCfn dummy outp sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 ; matched to Cfp
XCdummy dummy vss sky130_fd_pr__cap_mim_m3_1 w=41.7 l=41.7 ; 3.5 pF, matches the APD and pad
Cwin in vss 15f ; input pad route to Rfp, Cfp and the core
Cwdummy dummy vss 15f ; Cdummy to Rfn, Cfn and the core
Cwoutp outp vss 10f ; core output to Rfn and the post-amplifier
Cwoutn outn vss 10f

* Load the outputs with the post-amplifier, calibration switch open
Ipost vdd ibpost 10u
Rcal cal vss 1k
Xpost vdd vss outp outn postp postn midp midn cal 0 ibpost postamp

.control
set num_threads=1

* Check the operating point, since a failed one would give a false loop gain
op
echo "operating point: in $&v(in) V, dummy $&v(dummy) V, outp $&v(outp) V, outn $&v(outn) V"
let op_ok = (v(in) gt 0.7)*(v(in) lt 1.1)*(abs(v(outp)-v(outn)) lt 0.05)
if op_ok = 0
  echo "operating point out of range, no figures"
  quit
end

* Inject differential voltage
alter @Vdmp[acmag]=1
alter @Vdmn[acmag]=1
ac dec 40 1k 10g
let vd = (v(cp)-v(cn))/2
let vl = (v(outp)-v(outn))/2
let tv_dm = -vd/vl
alter @Vdmp[acmag]=0
alter @Vdmn[acmag]=0

* Inject differential current
alter @Idp[acmag]=1
alter @Idn[acmag]=1
ac dec 40 1k 10g
let io = (-i(Vdmp)-i(Vdmn))/2
let ti_dm = -io/(io+1)
let tv = ac1.tv_dm
let t_dm = (tv*ti_dm-1)/(tv+ti_dm+2)
alter @Idp[acmag]=0
alter @Idn[acmag]=0

* Inject common-mode voltage
alter @Vcmp[acmag]=1
alter @Vcmn[acmag]=1
ac dec 40 1k 10g
let vd = (v(cp)+v(cn))/2
let vl = (v(outp)+v(outn))/2
let tv_cm = -vd/vl
alter @Vcmp[acmag]=0
alter @Vcmn[acmag]=0

* Inject common-mode current
alter @Icp[acmag]=1
alter @Icn[acmag]=1
ac dec 40 1k 10g
let io = (-i(Vdmp)+i(Vdmn))/2
let ti_cm = -io/(io+1)
let tv = ac3.tv_cm
let t_cm = (tv*ti_cm-1)/(tv+ti_cm+2)
alter @Icp[acmag]=0
alter @Icn[acmag]=0

* Find each loop's first unity crossing and its phase margin
setplot ac4

* Measure the differential loop
let tl = ac2.t_dm
let freq = ac2.frequency
let tm = mag(tl)
let tp = cph(tl)*180/pi
let npts = length(tm)
let tm0 = tm[0]
let tp0 = tp[0]
echo "tia loop gain at 1 kHz: $&tm0, phase $&tp0 deg"
let k = 0
let cross = -1
while k lt npts - 1
  if cross lt 0
    if tm[k] ge 1
      if tm[k+1] lt 1
        let cross = k
      end
    end
  end
  let k = k + 1
end
if tm0 lt 1
  echo "tia loop gain is below unity at 1 kHz, no phase margin"
else
  if abs(tp0) gt 90
    echo "tia loop is not negative feedback at 1 kHz, no phase margin"
  else
    if cross lt 0
      echo "tia loop gain never crosses unity below 10 GHz, no phase margin"
    else
      let a = ln(tm[cross])/(ln(tm[cross]) - ln(tm[cross+1]))
      let fu_mhz = real(freq[cross]*exp(a*ln(freq[cross+1]/freq[cross])))/1e6
      let pm_deg = real(180 + tp[cross] + a*(tp[cross+1] - tp[cross]))
      echo "tia_ugf_mhz = $&fu_mhz"
      echo "tia_pm_deg = $&pm_deg"
    end
  end
end

* Measure the common-mode loop
let tl = ac4.t_cm
let freq = ac4.frequency
let tm = mag(tl)
let tp = cph(tl)*180/pi
let npts = length(tm)
let tm0 = tm[0]
let tp0 = tp[0]
echo "cmfb loop gain at 1 kHz: $&tm0, phase $&tp0 deg"
let k = 0
let cross = -1
while k lt npts - 1
  if cross lt 0
    if tm[k] ge 1
      if tm[k+1] lt 1
        let cross = k
      end
    end
  end
  let k = k + 1
end
if tm0 lt 1
  echo "cmfb loop gain is below unity at 1 kHz, no phase margin"
else
  if abs(tp0) gt 90
    echo "cmfb loop is not negative feedback at 1 kHz, no phase margin"
  else
    if cross lt 0
      echo "cmfb loop gain never crosses unity below 10 GHz, no phase margin"
    else
      let a = ln(tm[cross])/(ln(tm[cross]) - ln(tm[cross+1]))
      let fu_mhz = real(freq[cross]*exp(a*ln(freq[cross+1]/freq[cross])))/1e6
      let pm_deg = real(180 + tp[cross] + a*(tp[cross+1] - tp[cross]))
      echo "cmfb_ugf_mhz = $&fu_mhz"
      echo "cmfb_pm_deg = $&pm_deg"
    end
  end
end
.endc
