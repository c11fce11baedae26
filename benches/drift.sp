Ring drift over temperature at fixed band, control and supply

*******************************************************************************
* drift.sp  ring frequency from -40 C to 125 C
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
* middle band (10000) at the window centre
vcp   vcp_src 0 {vdd/2}
vcn   vcn_src 0 {vdd/2}
rcp   vcp_src vcp 2k
rcn   vcn_src vcn 2k

vb4   b4_src 0 {vdd}
rb4   b4_src band4 1k
rb3   band3 0 1k
rb2   band2 0 1k
rb1   band1 0 1k
rb0   band0 0 1k

*------------------------------------------------------------------------------
* Ring and its loads
*------------------------------------------------------------------------------
xring vdd 0 vbring vcp vcn band4 band3 band2 band1 band0 s1p s1n outp outn ring

* divider at N = 16, with stand-ins for the detector and synchroniser inputs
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

.ic v(s1p)=0 v(s1n)={vdd} v(xring.s2p)={vdd} v(xring.s2n)=0
+   v(outp)=0 v(outn)={vdd} v(xring.s4p)={vdd} v(xring.s4n)=0

.options method=trap

.control
op
let vdd_now = v(vdd)
set supply_text = "$&vdd_now"

setplot const
let supply = $supply_text
let half = supply/2
let temps = vector(3)
let temps[0] = -40
let temps[1] = 27
let temps[2] = 125
let freqs = vector(3)*0
let starts = vector(3)*0
let stops = vector(3)*0
let index = 0

* Ten periods after 6 ns of settling at each temperature, long enough for
* the slow process at -40 C
while index < 3
  let temp_now = temps[index]
  set temp_text = "$&temp_now"
  option temp = $temp_text
  tran 18p 50n 0 18p
  let t1 = -1
  let t2 = -1
  meas tran t1 when v(s1p)=const.half rise=1 td=6n
  meas tran t2 when v(s1p)=const.half rise=11 td=6n
  if (t1 < 0) or (t2 <= t1)
    echo "error: no oscillation at $temp_text C"
    quit 1
  end
  let const.freqs[const.index] = 10/(t2 - t1)
  let const.starts[const.index] = t1*1e9
  let const.stops[const.index] = t2*1e9
  setplot const
  let index = index + 1
end

let f_cold_mhz = freqs[0]/1e6
let f_room_mhz = freqs[1]/1e6
let f_hot_mhz = freqs[2]/1e6
let f_max = vecmax(freqs)
let f_min = vecmin(freqs)
let drift_pct = 100*(f_max - f_min)/freqs[1]
let window_cold_start_ns = starts[0]
let window_cold_stop_ns = stops[0]
let window_room_start_ns = starts[1]
let window_room_stop_ns = stops[1]
let window_hot_start_ns = starts[2]
let window_hot_stop_ns = stops[2]
echo f_cold_mhz = $&f_cold_mhz
echo window_cold_start_ns = $&window_cold_start_ns
echo window_cold_stop_ns = $&window_cold_stop_ns
echo f_room_mhz = $&f_room_mhz
echo window_room_start_ns = $&window_room_start_ns
echo window_room_stop_ns = $&window_room_stop_ns
echo f_hot_mhz = $&f_hot_mhz
echo window_hot_start_ns = $&window_hot_start_ns
echo window_hot_stop_ns = $&window_hot_stop_ns
echo drift_pct = $&drift_pct
.endc
.end
