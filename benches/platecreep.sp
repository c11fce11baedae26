Ring frequency creep after the band plates are switched off

*******************************************************************************
* platecreep.sp  early and late ring frequency at band 31
*******************************************************************************

vsup  vdd   0 {vdd}

*------------------------------------------------------------------------------
* Bias
*------------------------------------------------------------------------------
ven   en_src 0 {vdd}
ren   en_src bias_en 1k
xbias vdd 0 bias_en vbn vbp vbcp vbcmp vbring bias

*------------------------------------------------------------------------------
* Control and code
*------------------------------------------------------------------------------
* Band 31 opens every switch, so all 40 plates are off. vcp sits on the
* upper window threshold, where the ring is fastest.
.param th_hi = {1.15/1.8*vdd}
vcp   vcp_src 0 {th_hi}
vcn   vcn_src 0 {vdd-th_hi}
rcp   vcp_src vcp 2k
rcn   vcn_src vcn 2k

vband band_src 0 {vdd}
rband band_src band 1k

*------------------------------------------------------------------------------
* Ring and its loads
*------------------------------------------------------------------------------
xring vdd 0 vbring vcp vcn band band band band band s1p s1n outp outn ring

* divider at N = 16
vn1   n1_src 0 {vdd}
rn1   n1_src nsel1 1k
rn0   nsel0 0 1k
xdiv  vdd 0 s1p s1n nsel1 nsel0 fb fbt divider
cfb   fb  0 5f
cfbt  fbt 0 3f

* idle injection
rref  ref    0 1k
rinj  inj_en 0 1k
xinj  vdd 0 ref inj_en s1p s1n injgen

xout  vdd 0 outp outn clk_out outbuf
cload clk_out 0 220f

* The plates start from the operating point with the switches open, as
* after a band change at rest.
.ic v(s1p)=0 v(s1n)={vdd} v(xring.s2p)={vdd} v(xring.s2n)=0
+   v(outp)=0 v(outn)={vdd} v(xring.s4p)={vdd} v(xring.s4n)=0

.options method=trap
.save v(vdd) v(s1p) v(xring.plate_s1p4) v(xring.plate_s1p0)

.control
op
let vdd_now = v(vdd)
set supply_text = "$&vdd_now"
tran 18p 440n 0 18p

setplot const
let supply = $supply_text
let half = supply/2
setplot tran1

*------------------------------------------------------------------------------
* Early and late windows
*------------------------------------------------------------------------------
* 30 cycles from 20 ns end before 60 ns above 750 MHz, and 100 cycles from
* 300 ns end before 440 ns above 715 MHz.
let te1 = -1
let te2 = -1
let tl1 = -1
let tl2 = -1
meas tran te1 when v(s1p)=const.half rise=1 td=20n
meas tran te2 when v(s1p)=const.half rise=31 td=20n
meas tran tl1 when v(s1p)=const.half rise=1 td=300n
meas tran tl2 when v(s1p)=const.half rise=101 td=300n
if (te1 < 0) or (te2 <= te1) or (tl1 < 0) or (tl2 <= tl1)
  echo "error: the ring stopped or ran too slow for a window"
  quit 1
end
if (te2 > 60n) or (tl2 > 440n)
  echo "error: a window ran past its end"
  quit 1
end

let f_early_mhz = 30/(te2 - te1)/1e6
let f_late_mhz = 100/(tl2 - tl1)/1e6
let creep_pct = 100*(f_late_mhz - f_early_mhz)/f_early_mhz
let early_start_ns = te1*1e9
let early_stop_ns = te2*1e9
let late_start_ns = tl1*1e9
let late_stop_ns = tl2*1e9

*------------------------------------------------------------------------------
* Plate levels
*------------------------------------------------------------------------------
* -100 V marks a level that a failed meas left unset
let plate4_early_v = -100
let plate4_late_v = -100
let plate0_early_v = -100
let plate0_late_v = -100
meas tran plate4_early_v avg v(xring.plate_s1p4) from=te1 to=te2
meas tran plate4_late_v avg v(xring.plate_s1p4) from=tl1 to=tl2
meas tran plate0_early_v avg v(xring.plate_s1p0) from=te1 to=te2
meas tran plate0_late_v avg v(xring.plate_s1p0) from=tl1 to=tl2
if (plate4_early_v = -100) or (plate4_late_v = -100) or (plate0_early_v = -100) or (plate0_late_v = -100)
  echo "error: a plate level was not measured"
  quit 1
end

echo f_early_mhz = $&f_early_mhz
echo early_start_ns = $&early_start_ns
echo early_stop_ns = $&early_stop_ns
echo f_late_mhz = $&f_late_mhz
echo late_start_ns = $&late_start_ns
echo late_stop_ns = $&late_stop_ns
echo creep_pct = $&creep_pct
echo plate4_early_v = $&plate4_early_v
echo plate4_late_v = $&plate4_late_v
echo plate0_early_v = $&plate0_early_v
echo plate0_late_v = $&plate0_late_v
.endc
.end
