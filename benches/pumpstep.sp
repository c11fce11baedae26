Pump common mode and differential steps when cp_hi rises

* ------------------------------------------------------------------
* pumpstep.sp  pump steps and drift through the x1 to x8 switch
* ------------------------------------------------------------------

.param period = 20n
.param half   = 10n
.param start  = 2n
.param edge   = 80p
.param skew   = 0
.param offset = 0
.param thigh  = {start + 9*period + half}

vsup vdd 0 {vdd}

* ------------------------------------------------------------------
* Reference, feedback and controls
* ------------------------------------------------------------------

* The offset is that of the fb edge against refr.
* skew is found in a first short run and added to every fb edge.
vref ref_src 0 pulse(0 {vdd} {start} {edge} {edge} {half-edge} {period})
vfb  fb_src  0 pulse(0 {vdd} {start+skew+offset} {edge} {edge} {half-edge} {period})

* drivers, two small logic inverters each
xrn1 ref_b ref_src 0   0   sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xrp1 ref_b ref_src vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrn2 refr  ref_b   0   0   sky130_fd_pr__nfet_01v8 w=1.3  l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
xrp2 refr  ref_b   vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfn1 fb_b  fb_src  0   0   sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xfp1 fb_b  fb_src  vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfn2 fb    fb_b    0   0   sky130_fd_pr__nfet_01v8 w=1.3  l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
xfp2 fb    fb_b    vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Logic levels through 1 kOhm. cp_hi rises in mid-cycle, as in the
* closed loop, after nine reference cycles at x1.
vcpen cp_en_src 0 {vdd}
rcpen cp_en_src cp_en 1k
vcphi cp_hi_src 0 pwl(0 0 {thigh} 0 {thigh+100p} {vdd})
rcphi cp_hi_src cp_hi 1k

* ------------------------------------------------------------------
* Bias, detector, pump and filter
* ------------------------------------------------------------------

xbias vdd 0 vdd vbn vbp vbcp vbcmp vbring bias
xd vdd 0 refr fb vbn vbp vbcp cp_en cp_hi vcp vcn pwin pfdcp
xf 0 vcp vcn 0 filter

* stand-ins for the ring's control gates and the window input
cgcp  vcp  0 15f
cgcn  vcn  0 10f
* stand-in for the logic's synchroniser input
cpwin pwin 0 5f

.ic v(vcp)={vdd/2} v(vcn)={vdd/2} v(xf.plate_p)={vdd/2} v(xf.plate_n)={vdd/2}
.options method=trap

.control

* ------------------------------------------------------------------
* Skew calibration
* ------------------------------------------------------------------

* Second edges, because the replica flop starts from a cold precharge
* node and its first edge is a little early.
tran 5p 44n 0 5p
let vh = v(vdd)[0]/2
let trefr = -1
let tfb = -1
meas tran trefr when v(refr)=$&vh rise=2
meas tran tfb when v(fb)=$&vh rise=2
if trefr lt 0 or tfb lt 0
  echo "pumpstep: calibration edges not found"
  quit 1
end
let skewnew = trefr - tfb
alterparam skew = $&skewnew
reset

* ------------------------------------------------------------------
* Offsets 0, +100 ps and -100 ps
* ------------------------------------------------------------------

* cp_hi rises at 192 ns. Windows run from mid-cycle to mid-cycle, so
* each holds one pulse. The x1 values come from the last x1 cycle, the
* steps from the fifth cycle at x8, and the drift from the ten cycles
* after it.

* The differential voltage is the one that the filter settles to, C2
* and C1 weighted (6 pF, and 95 pF for each half of the plate
* capacitor). vcp - vcn alone still relaxes through R (about 70 ns)
* from the first cycles' kick and would read as drift.
foreach case 0 1 2
  if $case eq 0
    alterparam offset = 0
  end
  if $case eq 1
    alterparam offset = 100p
  end
  if $case eq 2
    alterparam offset = -100p
  end
  reset
  tran 5p 500n 0 5p
  let cm = (v(vcp) + v(vcn))/2 - v(vdd)/2
  let dv = (6*(v(vcp) - v(vcn)) + 95*(v(xf.plate_p) - v(xf.plate_n)))/101

  let cm1 = 1e9
  let dv1 = 1e9
  let cm8 = 1e9
  let dv8 = 1e9
  let cmpk = 1e9
  let cmpl = 1e9
  let dv8l = 1e9
  meas tran cm1 avg cm from=172n to=192n
  meas tran dv1 avg dv from=172n to=192n
  meas tran cm8 avg cm from=272n to=292n
  meas tran dv8 avg dv from=272n to=292n
  meas tran cmpk max cm from=192n to=292n
  meas tran cmpl min cm from=192n to=292n
  meas tran dv8l avg dv from=472n to=492n
  if cm1 eq 1e9 or dv1 eq 1e9 or cm8 eq 1e9 or dv8 eq 1e9 or cmpk eq 1e9 or cmpl eq 1e9 or dv8l eq 1e9
    echo "pumpstep: a measure failed, no figures"
    quit 1
  end

  let cmx1 = cm1*1e3
  let cmx8 = cm8*1e3
  let cmstep = (cm8 - cm1)*1e3
  let cmpeak = (cmpk - cm1)*1e3
  if (cm1 - cmpl) gt (cmpk - cm1)
    let cmpeak = (cmpl - cm1)*1e3
  end
  let dvstep = (dv8 - dv1)*1e3
  let drift = (dv8l - dv8)*1e5
  set cmx1_$case = "$&cmx1"
  set cmx8_$case = "$&cmx8"
  set cmstep_$case = "$&cmstep"
  set cmpeak_$case = "$&cmpeak"
  set dvstep_$case = "$&dvstep"
  set drift_$case = "$&drift"
end

* ------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------

let cm_x1_mv = $cmx1_0
let cm_x8_mv = $cmx8_0
let cm_step_mv = $cmstep_0
let cm_peak_mv = $cmpeak_0
let diff_step_mv = $dvstep_0
let diff_drift_uv_per_cycle = $drift_0
let diff_drift_p100_uv_per_cycle = $drift_1
let diff_drift_m100_uv_per_cycle = $drift_2
let cm_step_p100_mv = $cmstep_1
let cm_step_m100_mv = $cmstep_2

* offset at which the x8 drift is zero, from the slope between +-100 ps
let slope = (diff_drift_p100_uv_per_cycle - diff_drift_m100_uv_per_cycle)/200
if slope le 0
  echo "pumpstep: no gain between -100 and +100 ps, no figures"
  quit 1
end
let null_offset_ps = -diff_drift_uv_per_cycle/slope
print cm_x1_mv cm_x8_mv cm_step_mv cm_peak_mv diff_step_mv
print diff_drift_uv_per_cycle diff_drift_p100_uv_per_cycle diff_drift_m100_uv_per_cycle
print cm_step_p100_mv cm_step_m100_mv null_offset_ps
quit 0
.endc
.end
