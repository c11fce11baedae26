Phase window thresholds on each side by bisection

* ------------------------------------------------------------------
* pwinedge.sp  phase window thresholds, fb early and fb late
* ------------------------------------------------------------------

.param period = 20n
.param half   = 10n
.param start  = 2n
.param edge   = 80p
.param skew   = 0
.param offset = 0

vsup vdd 0 {vdd}

* ------------------------------------------------------------------
* Reference and feedback sources
* ------------------------------------------------------------------

* Offsets are taken against refr, as in the pwin bench. Cycles 0 and 1
* settle at zero offset, and cycle 2 carries the trial offset.
vref ref_src 0 pulse(0 {vdd} {start} {edge} {edge} {half-edge} {period})
vfb  fb_src  0 pwl(0 0
+ {start+0*period+skew}             0     {start+0*period+skew+edge}             {vdd}
+ {start+0*period+half+skew}        {vdd} {start+0*period+half+skew+edge}        0
+ {start+1*period+skew}             0     {start+1*period+skew+edge}             {vdd}
+ {start+1*period+half+skew}        {vdd} {start+1*period+half+skew+edge}        0
+ {start+2*period+skew+offset}      0     {start+2*period+skew+offset+edge}      {vdd}
+ {start+2*period+half+skew+offset} {vdd} {start+2*period+half+skew+offset+edge} 0
+ )

* drivers, two small logic inverters each
xrn1 ref_b ref_src 0   0   sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xrp1 ref_b ref_src vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrn2 refr  ref_b   0   0   sky130_fd_pr__nfet_01v8 w=1.3  l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
xrp2 refr  ref_b   vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfn1 fb_b  fb_src  0   0   sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xfp1 fb_b  fb_src  vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfn2 fb    fb_b    0   0   sky130_fd_pr__nfet_01v8 w=1.3  l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
xfp2 fb    fb_b    vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------
* Bias, detector, pump and filter
* ------------------------------------------------------------------

* pump at x8, as in the pwin bench
xbias vdd 0 vdd vbn vbp vbcp vbcmp vbring bias
xd vdd 0 refr fb vbn vbp vbcp vdd vdd vcp vcn pwin pfdcp
xf 0 vcp vcn 0 filter

* stand-in for the logic's synchroniser input
cpwin pwin 0 5f

.ic v(vcp)={vdd/2} v(vcn)={vdd/2} v(xf.plate_p)={vdd/2} v(xf.plate_n)={vdd/2}
.options method=trap trtol=0.05

.control

* ------------------------------------------------------------------
* Skew calibration
* ------------------------------------------------------------------

tran 100p 5n 0 100p
let vh = v(vdd)[0]/2
let trefr = -1
let tfb = -1
meas tran trefr when v(refr)=$&vh rise=1
meas tran tfb when v(fb)=$&vh rise=1
if trefr lt 0 or tfb lt 0
  echo "pwinedge: calibration edges not found"
  quit 1
end
let skewnew = trefr - tfb
alterparam skew = $&skewnew

* ------------------------------------------------------------------
* Bisection
* ------------------------------------------------------------------

* Each side starts from 150 ps, read low, and 450 ps, read high, and
* halves the span eight times (to 1.2 ps). Each trial is a fresh run,
* so the bounds are kept in shell variables across the runs' plots. A
* side whose bound never moves failed to bracket its threshold.
foreach sign -1 1
  set low = 150e-12
  set high = 450e-12
  repeat 8
    let size = ($low + $high)/2
    let value = $sign * size
    set trial = "$&size"
    alterparam offset = $&value
    reset
    tran 100p 53n 0 100p
    let vh = v(vdd)[0]/2
    let tfall = -1
    let trefr = -1
    let tfb = -1
    let level = -100
    meas tran trefr when v(refr)=$&vh rise=3
    meas tran tfb when v(fb)=$&vh rise=3
    meas tran tfall when v(refr)=$&vh fall=1 td=42n
    meas tran level find v(pwin) at=$&tfall
    if tfall lt 0 or trefr lt 0 or tfb lt 0 or level lt -50
      echo "pwinedge: a measure failed, no figures"
      quit 1
    end
    let seen = (tfb - trefr)*1e12
    let flag = level gt vh
    echo "pwinedge: fb against refr $&seen ps, pwin $&flag"
    if flag
      set high = $trial
    else
      set low = $trial
    end
  end
  if $low eq 150e-12 or $high eq 450e-12
    echo "pwinedge: a threshold is not between 150 and 450 ps"
    quit 1
  end
  let threshold = ($low + $high)/2 * 1e12
  if $sign lt 0
    echo "pwin_early_ps = $&threshold"
  else
    echo "pwin_late_ps = $&threshold"
  end
end
quit 0
.endc
.end
