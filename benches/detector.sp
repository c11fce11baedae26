Detector and pump charge against input offset

* ------------------------------------------------------------------
* detector.sp  pump charge per reference period against offset
* ------------------------------------------------------------------

.param period = 20n
.param half   = 10n
.param start  = 2n
.param edge   = 80p
.param skew   = 0

vsup  vdd  0 {vdd}
vpfd  vddd 0 {vdd}

* ------------------------------------------------------------------
* Reference and feedback sources
* ------------------------------------------------------------------

* The offsets are those of the fb edge against refr, so skew is found
* in a first short run and then added to every fb edge. Cycles 0 to 2 settle at zero offset, and cycles 3 to
* 21 carry the offsets of the table. The points beyond 500 ps only
* bracket the zero crossing of a mismatch sample with a large offset.
vref ref_src 0 pulse(0 {vdd} {start} {edge} {edge} {half-edge} {period})
vfb  fb_src  0 pwl(0 0
+ {start+0*period+skew}           0     {start+0*period+skew+edge}           {vdd}
+ {start+0*period+half+skew}      {vdd} {start+0*period+half+skew+edge}      0
+ {start+1*period+skew}           0     {start+1*period+skew+edge}           {vdd}
+ {start+1*period+half+skew}      {vdd} {start+1*period+half+skew+edge}      0
+ {start+2*period+skew}           0     {start+2*period+skew+edge}           {vdd}
+ {start+2*period+half+skew}      {vdd} {start+2*period+half+skew+edge}      0
+ {start+3*period+skew-2500p}     0     {start+3*period+skew-2500p+edge}     {vdd}
+ {start+3*period+half+skew-2500p} {vdd} {start+3*period+half+skew-2500p+edge} 0
+ {start+4*period+skew-1000p}     0     {start+4*period+skew-1000p+edge}     {vdd}
+ {start+4*period+half+skew-1000p} {vdd} {start+4*period+half+skew-1000p+edge} 0
+ {start+5*period+skew-500p}      0     {start+5*period+skew-500p+edge}      {vdd}
+ {start+5*period+half+skew-500p} {vdd} {start+5*period+half+skew-500p+edge} 0
+ {start+6*period+skew-150p}      0     {start+6*period+skew-150p+edge}      {vdd}
+ {start+6*period+half+skew-150p} {vdd} {start+6*period+half+skew-150p+edge} 0
+ {start+7*period+skew-125p}      0     {start+7*period+skew-125p+edge}      {vdd}
+ {start+7*period+half+skew-125p} {vdd} {start+7*period+half+skew-125p+edge} 0
+ {start+8*period+skew-100p}      0     {start+8*period+skew-100p+edge}      {vdd}
+ {start+8*period+half+skew-100p} {vdd} {start+8*period+half+skew-100p+edge} 0
+ {start+9*period+skew-75p}       0     {start+9*period+skew-75p+edge}       {vdd}
+ {start+9*period+half+skew-75p}  {vdd} {start+9*period+half+skew-75p+edge}  0
+ {start+10*period+skew-50p}      0     {start+10*period+skew-50p+edge}      {vdd}
+ {start+10*period+half+skew-50p} {vdd} {start+10*period+half+skew-50p+edge} 0
+ {start+11*period+skew-25p}      0     {start+11*period+skew-25p+edge}      {vdd}
+ {start+11*period+half+skew-25p} {vdd} {start+11*period+half+skew-25p+edge} 0
+ {start+12*period+skew}          0     {start+12*period+skew+edge}          {vdd}
+ {start+12*period+half+skew}     {vdd} {start+12*period+half+skew+edge}     0
+ {start+13*period+skew+25p}      0     {start+13*period+skew+25p+edge}      {vdd}
+ {start+13*period+half+skew+25p} {vdd} {start+13*period+half+skew+25p+edge} 0
+ {start+14*period+skew+50p}      0     {start+14*period+skew+50p+edge}      {vdd}
+ {start+14*period+half+skew+50p} {vdd} {start+14*period+half+skew+50p+edge} 0
+ {start+15*period+skew+75p}      0     {start+15*period+skew+75p+edge}      {vdd}
+ {start+15*period+half+skew+75p} {vdd} {start+15*period+half+skew+75p+edge} 0
+ {start+16*period+skew+100p}     0     {start+16*period+skew+100p+edge}     {vdd}
+ {start+16*period+half+skew+100p} {vdd} {start+16*period+half+skew+100p+edge} 0
+ {start+17*period+skew+125p}     0     {start+17*period+skew+125p+edge}     {vdd}
+ {start+17*period+half+skew+125p} {vdd} {start+17*period+half+skew+125p+edge} 0
+ {start+18*period+skew+150p}     0     {start+18*period+skew+150p+edge}     {vdd}
+ {start+18*period+half+skew+150p} {vdd} {start+18*period+half+skew+150p+edge} 0
+ {start+19*period+skew+500p}     0     {start+19*period+skew+500p+edge}     {vdd}
+ {start+19*period+half+skew+500p} {vdd} {start+19*period+half+skew+500p+edge} 0
+ {start+20*period+skew+1000p}    0     {start+20*period+skew+1000p+edge}    {vdd}
+ {start+20*period+half+skew+1000p} {vdd} {start+20*period+half+skew+1000p+edge} 0
+ {start+21*period+skew+2500p}    0     {start+21*period+skew+2500p+edge}    {vdd}
+ {start+21*period+half+skew+2500p} {vdd} {start+21*period+half+skew+2500p+edge} 0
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

xbias vdd 0 vdd vbn vbp vbcp vbcmp vbring bias
xd vddd 0 refr fb vbn vbp vbcp vdd 0 pump_p pump_n pwin pfdcp

* pump currents into the filter are read here
vmp pump_p vcp 0
vmn pump_n vcn 0
xf 0 vcp vcn 0 filter

* stand-in for the logic's synchroniser input
cpwin pwin 0 5f

.ic v(vcp)={vdd/2} v(vcn)={vdd/2} v(xf.plate_p)={vdd/2} v(xf.plate_n)={vdd/2}
* The edges are resolved by a tight truncation-error tolerance in place
* of a 5 ps largest step, so the quiet 18 ns of each period is crossed
* in steps of up to 100 ps. Every charge of the sweep stays within
* 2.2e-17 C of the 5 ps step at tt, at ff_cold and in mismatch sample 4.
.options method=trap trtol=0.05

.control

* ------------------------------------------------------------------
* Skew calibration
* ------------------------------------------------------------------

* Second edges, clear of the start-up
tran 100p 24n 0 100p
let vh = v(vdd)[0]/2
let trefr = -1
let tfb = -1
meas tran trefr when v(refr)=$&vh rise=2
meas tran tfb when v(fb)=$&vh rise=2
if trefr lt 0 or tfb lt 0
  echo "detector: calibration edges not found"
  quit 1
end
let skewnew = trefr - tfb
alterparam skew = $&skewnew
reset

* ------------------------------------------------------------------
* Offset sweep
* ------------------------------------------------------------------

tran 100p 442n 0 100p
let vh = v(vdd)[0]/2
let failed = 0

* overlap at zero offset, cycle 2
let tuprise = -1
let tupfall = -1
let tdnrise = -1
let tdnfall = -1
meas tran tuprise when v(xd.up)=$&vh rise=1 td=41n
meas tran tupfall when v(xd.up)=$&vh fall=1 td=41n
meas tran tdnrise when v(xd.dn)=$&vh rise=1 td=41n
meas tran tdnfall when v(xd.dn)=$&vh fall=1 td=41n
if tuprise lt 0 or tupfall lt 0 or tdnrise lt 0 or tdnfall lt 0
  let failed = 1
end

* charge per period
echo "offset charge" > detector_table.txt
let k = 0
while k < 19
  let c = k + 3
  let t0 = 2e-9 + c*20e-9
  let tlo = t0 - 5e-9
  let thi = t0 + 15e-9
  let tr = -1
  let tf = -1
  let qp = 1
  let qn = 1
  meas tran tr when v(refr)=$&vh rise=1 td=$&tlo
  meas tran tf when v(fb)=$&vh rise=1 td=$&tlo
  meas tran qp integ i(vmp) from=$&tlo to=$&thi
  meas tran qn integ i(vmn) from=$&tlo to=$&thi
  if tr lt 0 or tf lt 0 or qp eq 1 or qn eq 1
    let failed = 1
  else
    let offset = tf - tr
    let charge = (qp - qn)/2
    echo "$&offset $&charge" >> detector_table.txt
  end
  let k = k + 1
end

* supply of the detector and pump alone
let ipfd = 1
meas tran ipfd avg i(vpfd) from=62n to=442n
if ipfd eq 1
  let failed = 1
end

if failed eq 0
  let overlap_ps = ((tupfall - tuprise) + (tdnfall - tdnrise))*0.5e12
  let updn_skew_ps = (tuprise - tdnrise)*1e12
  let pfdcp_power_uw = -ipfd*v(vdd)[0]*1e6
  print overlap_ps updn_skew_ps pfdcp_power_uw
else
  echo "detector: a measure failed, no figures"
  quit 1
end
quit 0
.endc
.end
