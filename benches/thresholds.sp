Window comparator trip points on a slow control ramp

* ----------------------------------------------------------------------
* thresholds.sp  window trip points, hysteresis and supply current
* ----------------------------------------------------------------------

.param th_lo   = {0.65/1.8*vdd}
.param th_hi   = {1.15/1.8*vdd}
.param span    = 0.025
.param outside = 0.15
.param rate    = 500
.param tslow   = {2*span/rate}
.param tfast   = 3u
.param ta = {2u+tfast}
.param tb = {ta+tslow}
.param tc = {tb+tfast}
.param td = {tc+tslow}
.param te = {td+2u}
.param tf = {te+2u}
.param tg = {tf+2u}
.param th = {tg+tslow}
.param ti = {th+tfast}
.param tj = {ti+tslow}
.param tk = {tj+2u}
.param tend = {tk+2u}

vsup  vdd  0 {vdd}
vsupw vddw 0 {vdd}

* ----------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------
ven  en_src  0 {vdd}
xren en_src bias_en 0 sky130_fd_pr__res_high_po w=1 l=3
xbias vdd 0 bias_en vbn vbp vbcp vbcmp vbring bias

* ----------------------------------------------------------------------
* Control ramp
* ----------------------------------------------------------------------
* vcp sweeps at 0.5 mV/us through each threshold and moves fast in
* between. The comparators respond in 50 to 120 ns, which at this rate
* moves a trip by under 0.1 mV.
* vcn mirrors it about vdd/2, as the pump's common-mode feedback holds it.
vramp ramp_p 0 pwl(
+ 0    {th_lo-outside}  2u   {th_lo-outside}  {ta} {th_lo-span}
+ {tb} {th_lo+span}     {tc} {th_hi-span}     {td} {th_hi+span}
+ {te} {th_hi+outside}  {tf} {th_hi+outside}  {tg} {th_hi+span}
+ {th} {th_hi-span}     {ti} {th_lo+span}     {tj} {th_lo-span}
+ {tk} {th_lo-outside}  {tend} {th_lo-outside})
eramp ramp_n 0 vdd ramp_p 1

* source impedance, 13 kOhm of kit poly on each side, into the filter
xrsp ramp_p vcp 0 sky130_fd_pr__res_high_po w=1 l=39
xrsn ramp_n vcn 0 sky130_fd_pr__res_high_po w=1 l=39

xfilter 0 vcp vcn 0 filter

* ----------------------------------------------------------------------
* Device under test and its loads
* ----------------------------------------------------------------------
xwindow vddw 0 vcp vbcmp win_hi win_lo window

* synchroniser inputs stand-in, one small inverter each
.subckt thresholds_inv vdd vss in out
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
+ ad=0.19 as=0.19 pd=1.88 ps=1.88
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends thresholds_inv
xshi vdd 0 win_hi sync_hi thresholds_inv
xslo vdd 0 win_lo sync_lo thresholds_inv

* ----------------------------------------------------------------------
* Run and measure
* ----------------------------------------------------------------------
.options method=trap
.tran 10n {tend} 0 10n

.control
run

let half = v(vdd)[0]/2

* each output must switch exactly twice, with no chatter at either trip
let count   = length(v(win_hi))
let hi_step = (v(win_hi)[1,count-1] gt half) - (v(win_hi)[0,count-2] gt half)
let lo_step = (v(win_lo)[1,count-1] gt half) - (v(win_lo)[0,count-2] gt half)
let hi_edges = mean(abs(hi_step))*(count-1)
let lo_edges = mean(abs(lo_step))*(count-1)
if (abs(hi_edges - 2) gt 0.5) or (abs(lo_edges - 2) gt 0.5)
  echo "error: a window output chattered or missed a trip"
  quit 1
end

* A failed meas leaves the old value, so each result starts as a sentinel
let hi_up   = -1
let hi_down = -1
let lo_up   = -1
let lo_down = -1
let idd     = 1
meas tran hi_up   find v(vcp) when v(win_hi)=half rise=1
meas tran hi_down find v(vcp) when v(win_hi)=half fall=1
meas tran lo_up   find v(vcp) when v(win_lo)=half fall=1
meas tran lo_down find v(vcp) when v(win_lo)=half rise=1
meas tran idd     avg i(vsupw) from=2u
if (hi_up lt 0) or (hi_down lt 0) or (lo_up lt 0) or (lo_down lt 0) or (idd gt 0)
  echo "error: a window output did not switch"
  quit 1
end

let hyst_hi  = (hi_up - hi_down)*1e3
let hyst_lo  = (lo_up - lo_down)*1e3
let idd_ua   = -idd*1e6
echo "vth_hi_up_v = $&hi_up"
echo "vth_hi_down_v = $&hi_down"
echo "vth_lo_up_v = $&lo_up"
echo "vth_lo_down_v = $&lo_down"
echo "hyst_hi_mv = $&hyst_hi"
echo "hyst_lo_mv = $&hyst_lo"
echo "window_idd_ua = $&idd_ua"
.endc

.end
