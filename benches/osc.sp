Ring tuning curves with real loads against the window thresholds

*******************************************************************************
* osc.sp  ring tuning curves, band cover and oscillator gain
*******************************************************************************

vsup  vdd   0 {vdd}
vring vddr  0 {vdd}

*------------------------------------------------------------------------------
* Bias
*------------------------------------------------------------------------------
ven   en_src 0 {vdd}
ren   en_src bias_en 1k
xbias vdd 0 bias_en vbn vbp vbcp vbcmp vbring bias

*------------------------------------------------------------------------------
* Control and code
*------------------------------------------------------------------------------
* vcn mirrors vcp about vdd/2, as the pump's common-mode feedback holds it
vcp   vcp_src 0 0.9
vcn   vcn_src 0 0.9
rcp   vcp_src vcp 2k
rcn   vcn_src vcn 2k

vb4   b4_src 0 0
vb3   b3_src 0 0
vb2   b2_src 0 0
vb1   b1_src 0 0
vb0   b0_src 0 0
rb4   b4_src band4 1k
rb3   b3_src band3 1k
rb2   b2_src band2 1k
rb1   b1_src band1 1k
rb0   b0_src band0 1k

*------------------------------------------------------------------------------
* Ring and its loads
*------------------------------------------------------------------------------
xring vddr 0 vbring vcp vcn band4 band3 band2 band1 band0 s1p s1n outp outn ring

* divider at N = 16, fb into a stand-in for the detector input, fbt into a
* stand-in for the synchroniser
vn1   n1_src 0 {vdd}
vn0   n0_src 0 0
rn1   n1_src nsel1 1k
rn0   n0_src nsel0 1k
xdiv  vdd 0 s1p s1n nsel1 nsel0 fb fbt divider
cfb   fb  0 5f
cfbt  fbt 0 3f

* idle injection, ref and inj_en held low
rref  ref    0 1k
rinj  inj_en 0 1k
xinj  vdd 0 ref inj_en s1p s1n injgen

* output buffer into the converter's clock input
xout  vdd 0 outp outn clk_out outbuf
cload clk_out 0 220f

*------------------------------------------------------------------------------
* Window thresholds
*------------------------------------------------------------------------------
* vwin passes each threshold at 5 mV/us, up through the upper one and down
* through the lower one
.param th_lo = {0.65/1.8*vdd}
.param th_hi = {1.15/1.8*vdd}
vwin  win_src 0 pwl(
+   0    {vdd/2}        2u  {th_hi-0.06}   26u  {th_hi+0.06}
+  28u   {th_lo+0.06}   52u  {th_lo-0.06}   54u  {vdd/2})
rwin  win_src win_in 2k
xwin  vdd 0 win_in vbcmp win_hi win_lo window

* Each transient starts with the ring held in one differential state, so it
* oscillates from the first cycle instead of waiting on numerical noise.
.ic v(s1p)=0 v(s1n)={vdd} v(xring.s2p)={vdd} v(xring.s2n)=0
+   v(outp)=0 v(outn)={vdd} v(xring.s4p)={vdd} v(xring.s4n)=0

.options method=trap

.control
* An operating point that fails falls back to a transient of 20 ns instead
* of ngspice's 10 us, in which the free ring ran for over 29 minutes at ss
* and -40 C (doc/failures/loop-operating-point.md)
optran 1 1 1 1n 20n 0
op
let vdd_now = v(vdd)
set supply_text = "$&vdd_now"

* Results and loop counters live in the const plot, because every analysis
* opens a new plot and hides the vectors made in the one before.
setplot const
let supply = $supply_text
let half = supply/2
let edge_hi = -1
let edge_lo = -1
let window_lo_v = -1
let window_hi_v = -1
let f_lo = vector(32)*0
let f_hi = vector(32)*0
let p_lo = vector(32)*0
let p_hi = vector(32)*0
let edges = vector(2)*0
let band = 0
let side = 0
let code = 0
let bit = 0
let control = 0
let freq = 0
let power = 0
let target = 0
let worst = 1
let chosen = -1
let best = 0
let kvco = 0
let step = 0
let ratio = 0
let cover_margin_pct = 0
let band_step_max_pct = 0
let span_steps_min = 100
let f_top_mhz = 0
let f_bottom_mhz = 0
let f_mid_mhz = 0
let kvco_min_mhz_per_v = 1e6
let kvco_max_mhz_per_v = 0
let band_600 = -1
let band_700 = -1
let band_800 = -1
let vcp_600_v = 0
let vcp_700_v = 0
let vcp_800_v = 0
let f_600_mhz = 0
let f_700_mhz = 0
let f_800_mhz = 0
let kvco_600_mhz_per_v = 0
let kvco_700_mhz_per_v = 0
let kvco_800_mhz_per_v = 0
let tune_error_mhz = 0
let window_start_ns = 0
let window_stop_ns = 0
let ring_power_800_mw = 0
let v_last = 0
let f_last = 0
let pass = 0
let period_bound = 0
let run_stop = 0
let max_step = 0
let mid_position = 0
let mid_level = 0
let position = 0
let level = 0
let gain = 0
let slope = 0

*------------------------------------------------------------------------------
* Window trip points
*------------------------------------------------------------------------------
* The ring's supply is off during the ramp, so the run takes long steps.
alter vring dc = 0
tran 20n 54u 0 20n
let trip = -1
meas tran trip find v(win_in) when v(win_hi)=half rise=1
let window_hi_v = trip
let trip = -1
meas tran trip find v(win_in) when v(win_lo)=half rise=1
let window_lo_v = trip
if (window_hi_v < 0) or (window_lo_v < 0)
  echo "error: a window output did not trip"
  quit 1
end
alter vring dc = supply
let edge_lo = window_lo_v
let edge_hi = window_hi_v
echo window_lo_v = $&window_lo_v
echo window_hi_v = $&window_hi_v

*------------------------------------------------------------------------------
* Tuning curves
*------------------------------------------------------------------------------
* Frequency is taken over 4 cycles of s1p after 6 ns of settling. Each run
* stops 5.5 periods of a bound after the settling, with its largest step at
* 1/55 of that bound. The bound is the period of the band below on the same
* side, because the bands rise in frequency. A band up to 10% slower than its
* neighbour still has its 4 cycles counted, and one up to 10% faster still
* gets 50 steps a cycle. Band 0 takes its bound from a short pilot run.
let edges[0] = edge_lo
let edges[1] = edge_hi
echo "band vcp_v freq_mhz ring_power_mw" > osc_tuning.txt

let band = 0
while band < 32
  let code = band
  let bit = code - 2*floor(code/2)
  alter vb0 dc = bit*supply
  let code = floor(code/2)
  let bit = code - 2*floor(code/2)
  alter vb1 dc = bit*supply
  let code = floor(code/2)
  let bit = code - 2*floor(code/2)
  alter vb2 dc = bit*supply
  let code = floor(code/2)
  let bit = code - 2*floor(code/2)
  alter vb3 dc = bit*supply
  let code = floor(code/2)
  let bit = code - 2*floor(code/2)
  alter vb4 dc = bit*supply

  let side = 0
  while side < 2
    let control = edges[side]
    alter vcp dc = control
    alter vcn dc = supply - control

    * period bound
    let period_bound = 0
    if band > 0
      if side = 0
        if f_lo[band-1] > 0
          let period_bound = 1/(f_lo[band-1]*1e6)
        end
      else
        if f_hi[band-1] > 0
          let period_bound = 1/(f_hi[band-1]*1e6)
        end
      end
    end
    if period_bound = 0
      tran 18p 16n 0 36p
      let t1 = -1
      let t2 = -1
      meas tran t1 when v(s1p)=half rise=1 td=6n
      meas tran t2 when v(s1p)=half rise=2 td=6n
      if (t1 < 0) or (t2 <= t1)
        echo "error: no oscillation in the pilot run at band $&band"
        quit 1
      end
      let period_bound = 1.02*(t2 - t1)
    end

    * measured run
    let run_stop = 6e-9 + 5.5*period_bound
    let max_step = period_bound/55
    tran 18p $&run_stop 0 $&max_step
    let t1 = -1
    let t2 = -1
    let iring = 1
    meas tran t1 when v(s1p)=half rise=1 td=6n
    meas tran t2 when v(s1p)=half rise=5 td=6n
    let freq  = 0
    let power = 0
    if (t1 > 0) and (t2 > t1)
      meas tran iring avg i(vring) from=t1 to=t2
      let freq  = 4/(t2 - t1)/1e6
      let power = -iring*supply*1e3
    end
    if side = 0
      let f_lo[band] = freq
      let p_lo[band] = power
    else
      let f_hi[band] = freq
      let p_hi[band] = power
    end
    echo "$&band $&control $&freq $&power" >> osc_tuning.txt
    let side = side + 1
  end
  let band = band + 1
end

*------------------------------------------------------------------------------
* Band cover
*------------------------------------------------------------------------------
* A band's signed margin at f is its nearer window edge's distance from f, and
* negative outside its window. A pair's margin is the smaller of its two bands'.
let worst = 1
let target = 600
while target <= 800
  let to_lo = target - f_lo
  let to_hi = f_hi - target
  let margin = (to_lo + to_hi - abs(to_lo - to_hi))/2
  let lower = margin[0,30]
  let upper = margin[1,31]
  let pair = (lower + upper - abs(lower - upper))/2
  let best = vecmax(pair)/target
  if best < worst
    let worst = best
  end
  let target = target + 1
end
let cover_margin_pct = worst*100
echo cover_margin_pct = $&cover_margin_pct

*------------------------------------------------------------------------------
* Steps, span and range
*------------------------------------------------------------------------------
let step_lo = (f_lo[1,31] - f_lo[0,30])/f_lo[0,30]
let step_hi = (f_hi[1,31] - f_hi[0,30])/f_hi[0,30]
let band_step_max_pct = vecmax(step_lo)*100
if vecmax(step_hi)*100 > band_step_max_pct
  let band_step_max_pct = vecmax(step_hi)*100
end
echo band_step_max_pct = $&band_step_max_pct

* span over the larger neighbouring step, for bands whose window meets 600-800 MHz
let span_steps_min = 100
let band = 0
while band < 31
  if (f_hi[band] > 600) and (f_lo[band] < 800)
    let step = f_lo[band+1] - f_lo[band]
    if f_hi[band+1] - f_hi[band] > step
      let step = f_hi[band+1] - f_hi[band]
    end
    let ratio = (f_hi[band] - f_lo[band])/step
    if ratio < span_steps_min
      let span_steps_min = ratio
    end
  end
  let band = band + 1
end
echo span_steps_min = $&span_steps_min

let f_top_mhz = f_hi[31]
let f_bottom_mhz = f_lo[0]
echo f_top_mhz = $&f_top_mhz
echo f_bottom_mhz = $&f_bottom_mhz

*------------------------------------------------------------------------------
* Fixed point, band 16 at vdd/2
*------------------------------------------------------------------------------
alter vb4 dc = supply
alter vb3 dc = 0
alter vb2 dc = 0
alter vb1 dc = 0
alter vb0 dc = 0
alter vcp dc = half
alter vcn dc = half
if f_lo[16] <= 0
  echo "error: no oscillation at band 16, window low edge"
  quit 1
end
let run_stop = 6e-9 + 5.5/(f_lo[16]*1e6)
let max_step = 1/(55*f_hi[16]*1e6)
tran 18p $&run_stop 0 $&max_step
let t1 = -1
let t2 = -1
meas tran t1 when v(s1p)=half rise=1 td=6n
meas tran t2 when v(s1p)=half rise=5 td=6n
if (t1 < 0) or (t2 <= t1)
  echo "error: no oscillation at band 16, vcp = vdd/2"
  quit 1
end
let f_mid_mhz = 4/(t2 - t1)/1e6
echo f_mid_mhz = $&f_mid_mhz

*------------------------------------------------------------------------------
* Operating points at 600, 700 and 800 MHz
*------------------------------------------------------------------------------
* The band is the one that holds the target farthest inside its window, and vcp
* is found on that band by up to five passes. Frequency and ring power at each
* point come from the same four cycles, and the residual tuning error and that
* window are printed with them.

* The first pass takes every band to follow band 16's curve between its window
* edges, as two straight segments through the edges and the point at vdd/2,
* scaled to the band's own edge frequencies. The curve flattens towards the
* upper edge, so at tt this lands 6 to 10 mV from the solution, where one
* straight line between the edges lands 74 to 92 mV off. The second pass
* steps by the segment's slope, and later passes by the secant through the
* last two points.
let mid_position = (half - edge_lo)/(edge_hi - edge_lo)
let mid_level = (f_mid_mhz - f_lo[16])/(f_hi[16] - f_lo[16])
if (mid_level <= 0) or (mid_level >= 1)
  echo "error: band 16 at vdd/2 lies outside its window frequencies"
  quit 1
end

let kvco_min_mhz_per_v = 1e6
let kvco_max_mhz_per_v = 0
let target = 600
while target <= 800
  let margin = (target - f_lo + f_hi - target - abs(target - f_lo - f_hi + target))/2
  let chosen = -1
  let best = 0
  let band = 0
  while band < 32
    if margin[band] > best
      let best = margin[band]
      let chosen = band
    end
    let band = band + 1
  end
  if chosen < 0
    echo "note: no band holds $&target MHz"
  else
    let kvco = (f_hi[chosen] - f_lo[chosen])/(edge_hi - edge_lo)
    let level = (target - f_lo[chosen])/(f_hi[chosen] - f_lo[chosen])
    if level <= mid_level
      let gain = mid_level/mid_position
      let position = level/gain
    else
      let gain = (1 - mid_level)/(1 - mid_position)
      let position = mid_position + (level - mid_level)/gain
    end
    let control = edge_lo + position*(edge_hi - edge_lo)
    let slope = kvco*gain
    let run_stop = 6e-9 + 5.5/(f_lo[chosen]*1e6)
    let max_step = 1/(55*f_hi[chosen]*1e6)

    let code = chosen
    let bit = code - 2*floor(code/2)
    alter vb0 dc = bit*supply
    let code = floor(code/2)
    let bit = code - 2*floor(code/2)
    alter vb1 dc = bit*supply
    let code = floor(code/2)
    let bit = code - 2*floor(code/2)
    alter vb2 dc = bit*supply
    let code = floor(code/2)
    let bit = code - 2*floor(code/2)
    alter vb3 dc = bit*supply
    let code = floor(code/2)
    let bit = code - 2*floor(code/2)
    alter vb4 dc = bit*supply

    * vcp passes
    let pass = 0
    while pass < 5
      if pass > 0
        let control = v_last + (target - f_last)/slope
      end
      if control < edge_lo
        let control = edge_lo
      end
      if control > edge_hi
        let control = edge_hi
      end
      alter vcp dc = control
      alter vcn dc = supply - control
      tran 18p $&run_stop 0 $&max_step
      let t1 = -1
      let t2 = -1
      meas tran t1 when v(s1p)=half rise=1 td=6n
      meas tran t2 when v(s1p)=half rise=5 td=6n
      if (t1 < 0) or (t2 <= t1)
        echo "error: no oscillation at the $&target MHz point"
        quit 1
      end
      let freq = 4/(t2 - t1)/1e6
      if (pass > 0) and (abs(control - v_last) > 1e-6)
        if (freq - f_last)/(control - v_last) > 0
          let slope = (freq - f_last)/(control - v_last)
        end
      end
      let v_last = control
      let f_last = freq
      if abs(freq - target) < 0.5
        let pass = 4
      end
      let pass = pass + 1
    end
    let iring = 1
    meas tran iring avg i(vring) from=t1 to=t2
    let freq  = 4/(t2 - t1)/1e6
    let power = -iring*supply*1e3
    let tune_error_mhz = freq - target
    let window_start_ns = t1*1e9
    let window_stop_ns = t2*1e9
    if target = 600
      let band_600 = chosen
      let vcp_600_v = control
      let f_600_mhz = freq
      let kvco_600_mhz_per_v = kvco
      echo band_600 = $&band_600
      echo vcp_600_v = $&vcp_600_v
      echo f_600_mhz = $&f_600_mhz
      echo tune_error_600_mhz = $&tune_error_mhz
      echo window_600_start_ns = $&window_start_ns
      echo window_600_stop_ns = $&window_stop_ns
      echo kvco_600_mhz_per_v = $&kvco_600_mhz_per_v
    end
    if target = 700
      let band_700 = chosen
      let vcp_700_v = control
      let f_700_mhz = freq
      let kvco_700_mhz_per_v = kvco
      echo band_700 = $&band_700
      echo vcp_700_v = $&vcp_700_v
      echo f_700_mhz = $&f_700_mhz
      echo tune_error_700_mhz = $&tune_error_mhz
      echo window_700_start_ns = $&window_start_ns
      echo window_700_stop_ns = $&window_stop_ns
      echo kvco_700_mhz_per_v = $&kvco_700_mhz_per_v
    end
    if target = 800
      let band_800 = chosen
      let vcp_800_v = control
      let f_800_mhz = freq
      let kvco_800_mhz_per_v = kvco
      let ring_power_800_mw = power
      echo band_800 = $&band_800
      echo vcp_800_v = $&vcp_800_v
      echo f_800_mhz = $&f_800_mhz
      echo tune_error_800_mhz = $&tune_error_mhz
      echo window_800_start_ns = $&window_start_ns
      echo window_800_stop_ns = $&window_stop_ns
      echo kvco_800_mhz_per_v = $&kvco_800_mhz_per_v
      echo ring_power_800_mw = $&ring_power_800_mw
    end
    if kvco < kvco_min_mhz_per_v
      let kvco_min_mhz_per_v = kvco
    end
    if kvco > kvco_max_mhz_per_v
      let kvco_max_mhz_per_v = kvco
    end
  end
  let target = target + 100
end
echo kvco_min_mhz_per_v = $&kvco_min_mhz_per_v
echo kvco_max_mhz_per_v = $&kvco_max_mhz_per_v
.endc

.end
