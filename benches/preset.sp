Filter preset settling from the rails

* ----------------------------------------------------------------------
* preset.sp  filter preset settling from the rails
* ----------------------------------------------------------------------

.param tref     = 20n
.param trelease = 3u
.param tpreset  = 3.05u
.param wpreset  = 100n
.param tstop    = 3.5u

vsup vdd 0 {vdd}

* ----------------------------------------------------------------------
* Logic-like drivers
* ----------------------------------------------------------------------
.subckt preset_inv vdd vss in out wn=0.65 wp=1
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15
+ ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15
+ ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends preset_inv

* Two ref edges with fb held low leave UP on whatever state the operating
* point gave the detector, so the pump runs at its limit. The fb edge at
* trelease resets the detector and releases the pump.
vref  ref_src 0 pwl(0 0 {tref} 0 {tref+100p} {vdd} {2*tref} {vdd}
+ {2*tref+100p} 0 {3*tref} 0 {3*tref+100p} {vdd})
xri1  vdd 0 ref_src ref_b  preset_inv
xri2  vdd 0 ref_b   refr   preset_inv wn=1.3 wp=2
vfb   fb_src  0 pulse(0 {vdd} {trelease} 100p 100p 1 2)
xfi1  vdd 0 fb_src  fb_b   preset_inv
xfi2  vdd 0 fb_b    fb     preset_inv wn=1.3 wp=2

* preset, 100 ps edges through two inverters, the second sized as a 4x
* logic buffer for the 0.6 pF of switch gates
vpre  pre_src 0 pulse(0 {vdd} {tpreset} 100p 100p {wpreset} 1)
xpi1  vdd 0 pre_src pre_b  preset_inv
xpi2  vdd 0 pre_b   preset preset_inv wn=2.6 wp=4

* cp_hi is high until trelease, as in drift tracking before a band step,
* so the pump reaches its limit at 200 uA
vhi   hi_src 0 pulse({vdd} 0 {trelease} 100p 100p 1 2)
xhi1  vdd 0 hi_src  hi_b   preset_inv
xhi2  vdd 0 hi_b    cp_hi  preset_inv

* enable through a logic-sized resistance
ven   en_src 0 {vdd}
xren  en_src enable 0 sky130_fd_pr__res_high_po w=1 l=3

* ----------------------------------------------------------------------
* Bias, pump and device under test
* ----------------------------------------------------------------------
xbias   vdd 0 enable vbn vbp vbcp vbcmp vbring bias
xpfd    vdd 0 refr fb vbn vbp vbcp enable cp_hi vcp vcn pwin pfdcp
xfilter 0 vcp vcn preset filter

* ----------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------
xwindow vdd 0 vcp vbcmp win_hi win_lo window

* The ring's control devices stand in for the ring, with their drains on
* the rails, because a running ring would need 800 MHz time steps.
xlp 0   vcp 0   0   sky130_fd_pr__nfet_01v8 w=3 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
xln vdd vcn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15
+ ad=2.32 as=2.32 pd=16.58 ps=16.58

* ----------------------------------------------------------------------
* Run and measure
* ----------------------------------------------------------------------
.options method=trap
.tran 50p {tstop} 0 0.5n

.control
run

let half        = v(vdd)[0]/2
let control     = v(vcp) - v(vcn)
let plates      = v(xfilter.plate_p) - v(xfilter.plate_n)
let diff_a      = abs(control)
let diff_b      = abs(plates)
let worst       = (diff_a + diff_b + abs(diff_a - diff_b))/2

* A failed meas leaves the old value, so each result starts as a sentinel
let t_on        = -1
let t_off       = -1
let t_settle    = -1
let t_fb        = -1
meas tran t_fb  when v(fb)=half rise=1
meas tran t_on  when v(preset)=half rise=1
meas tran t_off when v(preset)=half fall=1
if (t_fb lt 0) or (t_on lt t_fb) or (t_off lt t_on)
  echo "error: fb or preset edges not found"
  quit 1
end
meas tran t_settle when worst=0.01 cross=last from=t_on to=t_off
if t_settle lt 0
  echo "error: control did not settle within 10 mV during the preset"
  quit 1
end

let t_release   = t_off + 100n
let ctl_start   = -100
let ctl_end     = -100
let plate_end   = -100
let ctl_release = -100
let cm_release  = -100
meas tran ctl_start   find control at=t_fb
meas tran ctl_end     find control at=t_off
meas tran plate_end   find plates  at=t_off
meas tran ctl_release find control at=t_release
meas tran cm_release  find v(vcp)  at=t_release
if (ctl_start lt -99) or (ctl_end lt -99) or (plate_end lt -99) or (ctl_release lt -99) or (cm_release lt -99)
  echo "error: residual not measured"
  quit 1
end

let width_ns    = (t_off - t_on)*1e9
let control_mv  = ctl_end*1e3
let plate_mv    = plate_end*1e3
let residual_mv = (abs(control_mv) + abs(plate_mv) + abs(abs(control_mv) - abs(plate_mv)))/2
let settle_ns   = (t_settle - t_on)*1e9
let release_mv  = ctl_release*1e3
echo "preset_start_v = $&ctl_start"
echo "preset_width_ns = $&width_ns"
echo "preset_control_mv = $&control_mv"
echo "preset_plate_mv = $&plate_mv"
echo "preset_residual_mv = $&residual_mv"
echo "preset_settle_ns = $&settle_ns"
echo "preset_release_mv = $&release_mv"
echo "preset_release_vcp_v = $&cm_release"
.endc

.end
