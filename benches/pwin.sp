Phase window flag against input offset

* ------------------------------------------------------------------
* pwin.sp  phase window flag sampled on the falling reference edge
* ------------------------------------------------------------------

.param period = 20n
.param half   = 10n
.param start  = 2n
.param edge   = 80p
.param skew   = 0

vsup vdd 0 {vdd}

* ------------------------------------------------------------------
* Reference and feedback sources
* ------------------------------------------------------------------

* Offsets are taken against refr, as in the detector bench. Cycles 0 and 1
* settle at zero offset, and cycles 2 to 11 carry one case each. Cycles 12
* and 13 lie past this bench's stop time and serve the pwinsync bench, which
* takes this circuit and reads its synchronised flag two falling edges late.
vref ref_src 0 pulse(0 {vdd} {start} {edge} {edge} {half-edge} {period})
vfb  fb_src  0 pwl(0 0
+ {start+0*period+skew}           0     {start+0*period+skew+edge}           {vdd}
+ {start+0*period+half+skew}      {vdd} {start+0*period+half+skew+edge}      0
+ {start+1*period+skew}           0     {start+1*period+skew+edge}           {vdd}
+ {start+1*period+half+skew}      {vdd} {start+1*period+half+skew+edge}      0
+ {start+2*period+skew}           0     {start+2*period+skew+edge}           {vdd}
+ {start+2*period+half+skew}      {vdd} {start+2*period+half+skew+edge}      0
+ {start+3*period+skew+200p}      0     {start+3*period+skew+200p+edge}      {vdd}
+ {start+3*period+half+skew+200p} {vdd} {start+3*period+half+skew+200p+edge} 0
+ {start+4*period+skew-200p}      0     {start+4*period+skew-200p+edge}      {vdd}
+ {start+4*period+half+skew-200p} {vdd} {start+4*period+half+skew-200p+edge} 0
+ {start+5*period+skew+350p}      0     {start+5*period+skew+350p+edge}      {vdd}
+ {start+5*period+half+skew+350p} {vdd} {start+5*period+half+skew+350p+edge} 0
+ {start+6*period+skew-350p}      0     {start+6*period+skew-350p+edge}      {vdd}
+ {start+6*period+half+skew-350p} {vdd} {start+6*period+half+skew-350p+edge} 0
+ {start+7*period+skew+400p}      0     {start+7*period+skew+400p+edge}      {vdd}
+ {start+7*period+half+skew+400p} {vdd} {start+7*period+half+skew+400p+edge} 0
+ {start+8*period+skew-400p}      0     {start+8*period+skew-400p+edge}      {vdd}
+ {start+8*period+half+skew-400p} {vdd} {start+8*period+half+skew-400p+edge} 0
+ {start+9*period+skew+700p}      0     {start+9*period+skew+700p+edge}      {vdd}
+ {start+9*period+half+skew+700p} {vdd} {start+9*period+half+skew+700p+edge} 0
+ {start+10*period+skew-700p}     0     {start+10*period+skew-700p+edge}     {vdd}
+ {start+10*period+half+skew-700p} {vdd} {start+10*period+half+skew-700p+edge} 0
+ {start+11*period+skew}          0     {start+11*period+skew+edge}          {vdd}
+ {start+11*period+half+skew}     {vdd} {start+11*period+half+skew+edge}     0
+ {start+12*period+skew}          0     {start+12*period+skew+edge}          {vdd}
+ {start+12*period+half+skew}     {vdd} {start+12*period+half+skew+edge}     0
+ {start+13*period+skew}          0     {start+13*period+skew+edge}          {vdd}
+ {start+13*period+half+skew}     {vdd} {start+13*period+half+skew+edge}     0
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

* pump at x8, as when injection is on
xbias vdd 0 vdd vbn vbp vbcp vbcmp vbring bias
xd vdd 0 refr fb vbn vbp vbcp vdd vdd vcp vcn pwin pfdcp
xf 0 vcp vcn 0 filter

* stand-in for the logic's synchroniser input
cpwin pwin 0 5f

.ic v(vcp)={vdd/2} v(vcn)={vdd/2} v(xf.plate_p)={vdd/2} v(xf.plate_n)={vdd/2}
* A tight truncation-error tolerance resolves the edges in place of a
* 5 ps largest step, as in the detector bench. The overlap of early and
* late moves by less than 0.5 ps against the 5 ps step at tt and at ss,
* 1.71 V and -40 C.
.options method=trap trtol=0.05

.control

* ------------------------------------------------------------------
* Skew calibration
* ------------------------------------------------------------------

* the first replica edge is all that is read
tran 100p 5n 0 100p
let vh = v(vdd)[0]/2
let trefr = -1
let tfb = -1
meas tran trefr when v(refr)=$&vh rise=1
meas tran tfb when v(fb)=$&vh rise=1
if trefr lt 0 or tfb lt 0
  echo "pwin: calibration edges not found"
  quit 1
end
let skewnew = trefr - tfb
alterparam skew = $&skewnew
reset

* ------------------------------------------------------------------
* Cases
* ------------------------------------------------------------------

* pwin is read where the reference falls, 10 ns after its rising edge
tran 100p 242n 0 100p
let vh = v(vdd)[0]/2
let flags = vector(10)
let index = 0
repeat 10
  let cycle_start = 2n + (index + 2)*20n
  let tfall = -1
  let level = -100
  meas tran tfall when v(refr)=$&vh fall=1 td=$&cycle_start
  meas tran level find v(pwin) at=$&tfall
  if tfall lt 0 or level lt -50
    echo "pwin: a measure failed, no figures"
    quit 1
  end
  let flags[index] = level gt vh
  let index = index + 1
end

* Cases in cycle order from cycle 2. The pwinsync bench reads its case
* names from this line.
let index = 0
foreach label 0ps 200ps m200ps 350ps m350ps 400ps m400ps 700ps m700ps 0ps_again
  let flag = flags[index]
  echo "pwin_$label = $&flag"
  let index = index + 1
end
quit 0
.endc
.end
