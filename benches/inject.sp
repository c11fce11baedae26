* inject testbench
*******************************************************************************
* inject.sp  injection pulse width, delay and stage-1 short
*******************************************************************************

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param enable=1 tedge=80p

*------------------------------------------------------------------------------
* Supplies
*------------------------------------------------------------------------------
vsup vdd 0 {vdd}
vss  vss 0 0

*------------------------------------------------------------------------------
* Reference through kit inverters
*------------------------------------------------------------------------------
vref refsrc 0 pulse(0 {vdd} 5n {tedge} {tedge} {10n-tedge} 20n)
xref1 refsrc vss vss vdd vdd refb sky130_fd_sc_hd__inv_1
xref2 refb   vss vss vdd vdd ref  sky130_fd_sc_hd__inv_2
ven inj_en 0 {enable*vdd}

*------------------------------------------------------------------------------
* Generator under test
*------------------------------------------------------------------------------
xdut vdd vss ref inj_en s1p s1n injgen

*------------------------------------------------------------------------------
* Ring stage-1 stand-in
*------------------------------------------------------------------------------
* Two weak kit inverters hold the stage nodes apart until spice/ring.sp exists.
xholdp s1n vss vss vdd vdd s1p sky130_fd_sc_hd__inv_1
xholdn s1p vss vss vdd vdd s1n sky130_fd_sc_hd__inv_1
cs1p s1p 0 20f
cs1n s1n 0 20f
.ic v(s1p)={vdd} v(s1n)=0

.options method=trap
.control

* injection on
tran 2p 30n
let half = v(vdd)[0]/2
let tr  = -1
let tgr = -1
let tgf = -1
meas tran tr  when v(ref)=$&half rise=2
meas tran tgr when v(xdut.gate)=$&half rise=2
meas tran tgf when v(xdut.gate)=$&half fall=2
if tr gt 0 & tgr gt tr & tgf gt tgr
  let width_ps = (tgf - tgr)*1e12
  let delay_ps = ((tgr + tgf)/2 - tr)*1e12
  let vdiff = -99
  let vpeak = -99
  let vdiffwave = v(s1p) - v(s1n)
  meas tran vdiff find vdiffwave at=$&tgf
  meas tran vpeak max v(xdut.gate) from=$&tr
  echo "inj_width_ps = $&width_ps"
  echo "inj_delay_ps = $&delay_ps"
  if vdiff gt -99
    echo "inj_vdiff_end_v = $&vdiff"
  end
  if vpeak gt -99
    echo "inj_on_peak_v = $&vpeak"
  end
else
  echo "injection pulse not found"
end

* injection off
alterparam enable = 0
reset
tran 2p 30n
let voff = -1
meas tran voff max v(xdut.gate)
if voff gt -1
  echo "inj_off_peak_v = $&voff"
end
.endc

.end
