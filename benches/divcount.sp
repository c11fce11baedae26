* divcount testbench
*******************************************************************************
* divcount.sp  divider ratio, delay, fbt and power
*******************************************************************************

* signoff expands $PDK_ROOT and passes on only the cells instanced here, so
* plain ngspice can't read this line.
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param fin=800e6 sel1=1 sel0=0 tedge=80p

*------------------------------------------------------------------------------
* Supplies
*------------------------------------------------------------------------------
vsup vdd     0 {vdd}
vdiv vdd_div 0 {vdd}
vss  vss     0 0

*------------------------------------------------------------------------------
* Stage-1 stand-in
*------------------------------------------------------------------------------
* Complementary pulses through kit inverters and 2.5 kOhm into 20 fF give edges
* of about 130 ps rising and 100 ps falling at tt, within the ring's range.
vclkp inp 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5/fin-tedge} {1/fin})
vclkn inn 0 pulse({vdd} 0 0 {tedge} {tedge} {0.5/fin-tedge} {1/fin})
xdrvp inp vss vss vdd vdd s1pd sky130_fd_sc_hd__inv_4
xdrvn inn vss vss vdd vdd s1nd sky130_fd_sc_hd__inv_4
rdrvp s1pd s1p 2.5k
rdrvn s1nd s1n 2.5k
cs1p  s1p  0   20f
cs1n  s1n  0   20f

*------------------------------------------------------------------------------
* Divider under test
*------------------------------------------------------------------------------
vsel1 nsel1 0 {sel1*vdd}
vsel0 nsel0 0 {sel0*vdd}
xdut vdd_div vss s1p s1n nsel1 nsel0 fb fbt divider

* detector input and logic synchroniser stand-ins
cfbload  fb  0 10f
cfbtload fbt 0 5f

.options method=trap
.control
compose fins   values 800e6 700e6 600e6 850e6
compose sels1  values 1     0     0     1
compose sels0  values 0     1     0     0
compose ratios values 16    14    12    16
let idx = 0
repeat 4

  * case setup
  let f  = fins[idx]
  let s1 = sels1[idx]
  let s0 = sels0[idx]
  let nr = ratios[idx]
  alterparam fin  = $&f
  alterparam sel1 = $&s1
  alterparam sel0 = $&s0
  reset
  let tstep = 1/(f*200)
  let tstop = 8*nr/f
  tran $&tstep $&tstop

  * fb edges and stage-1 crossings after start-up
  * The counter has no reset and the toggle starts from the power-up state, so
  * the first three fb periods are skipped. Every value is preset to -1 because
  * a failed meas keeps the value of the case before.
  let settle = 3*nr/f
  let half = v(vdd)[0]/2
  let tf1 = -1
  let tf2 = -1
  let tf3 = -1
  let tf4 = -1
  let ts1 = -1
  let ts2 = -1
  let span = 2*nr + 1
  meas tran tf1 when v(fb)=$&half rise=1 td=$&settle
  meas tran tf2 when v(fb)=$&half rise=2 td=$&settle
  meas tran tf3 when v(fb)=$&half rise=3 td=$&settle
  meas tran tf4 when v(fb)=$&half rise=4 td=$&settle
  let s1diff = v(s1n) - v(s1p)
  meas tran ts1 when s1diff=0 rise=1 td=$&settle
  meas tran ts2 when s1diff=0 rise=$&span td=$&settle
  if tf1 gt 0 & tf4 gt 0 & ts1 gt 0 & ts2 gt 0

    * input period over the same two fb periods
    let tin = (ts2 - ts1)/(2*nr)
    let ratio = (tf3 - tf1)/(2*tin)
    let ratio_a = (tf2 - tf1)/tin
    let ratio_b = (tf3 - tf2)/tin

    * delay from the s1n-rising crossing that launched fb rise 2
    let lag = tf2 - ts1
    let delay_ps = (lag - tin*floor(lag/tin))*1e12

    * fbt level at a quarter and three quarters of three fb periods
    let ta1 = tf1 + (tf2 - tf1)/4
    let tb1 = tf1 + 3*(tf2 - tf1)/4
    let ta2 = tf2 + (tf3 - tf2)/4
    let tb2 = tf2 + 3*(tf3 - tf2)/4
    let ta3 = tf3 + (tf4 - tf3)/4
    let tb3 = tf3 + 3*(tf4 - tf3)/4
    let fbt_a1 = -1
    let fbt_b1 = -1
    let fbt_a2 = -1
    let fbt_b2 = -1
    let fbt_a3 = -1
    let fbt_b3 = -1
    meas tran fbt_a1 find v(fbt) at=$&ta1
    meas tran fbt_b1 find v(fbt) at=$&tb1
    meas tran fbt_a2 find v(fbt) at=$&ta2
    meas tran fbt_b2 find v(fbt) at=$&tb2
    meas tran fbt_a3 find v(fbt) at=$&ta3
    meas tran fbt_b3 find v(fbt) at=$&tb3

    * full logic levels, steady within a period, alternating between periods
    let low = 0.2*v(vdd)[0]
    let high = 0.8*v(vdd)[0]
    let found = (fbt_a1 gt -1) & (fbt_b1 gt -1) & (fbt_a2 gt -1) & (fbt_b2 gt -1) & (fbt_a3 gt -1) & (fbt_b3 gt -1)
    let hi1 = (fbt_a1 gt high) & (fbt_b1 gt high)
    let lo1 = (fbt_a1 lt low) & (fbt_b1 lt low)
    let hi2 = (fbt_a2 gt high) & (fbt_b2 gt high)
    let lo2 = (fbt_a2 lt low) & (fbt_b2 lt low)
    let hi3 = (fbt_a3 gt high) & (fbt_b3 gt high)
    let lo3 = (fbt_a3 lt low) & (fbt_b3 lt low)
    let toggles = found & ((hi1 & lo2 & hi3) | (lo1 & hi2 & lo3))

    if idx = 0
      echo "n16 = $&ratio"
      echo "div_delay_ps = $&delay_ps"
      echo "fbt_ok = $&toggles"
      let idiv = 1
      meas tran idiv avg i(vdiv) from=$&tf1 to=$&tf3
      if idiv lt 0
        let pdiv = -idiv*v(vdd)[0]*1e3
        echo "div_mw = $&pdiv"
      end
    end
    if idx = 1
      echo "n14 = $&ratio"
      echo "div_delay_n14_ps = $&delay_ps"
    end
    if idx = 2
      echo "n12 = $&ratio"
      echo "div_delay_n12_ps = $&delay_ps"
    end
    if idx = 3
      echo "n16_850 = $&ratio"
    end
    echo "case $&idx: fb periods of $&ratio_a and $&ratio_b input cycles"
  else
    echo "case $&idx: fb edges missing"
  end
  let idx = idx + 1
end
.endc

.end
