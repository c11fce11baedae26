* buffer testbench
*******************************************************************************
* buffer.sp  output buffer duty, edges, power and delay
*******************************************************************************

.param fin=800e6 tedge=80p

*------------------------------------------------------------------------------
* Supplies
*------------------------------------------------------------------------------
vsup vdd  0 {vdd}
vbuf vddb 0 {vdd}
vss  vss  0 0

*------------------------------------------------------------------------------
* Ring tap stand-in
*------------------------------------------------------------------------------
* Complementary pulses through 3 kOhm into 20 fF give equal edges of about
* 110 ps (20 to 80%) at tt, so the measured duty is the buffer's own.
vclkp inp 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5/fin-tedge} {1/fin})
vclkn inn 0 pulse({vdd} 0 0 {tedge} {tedge} {0.5/fin-tedge} {1/fin})
rdrvp inp outp 3k
rdrvn inn outn 3k
couta outp 0 20f
coutb outn 0 20f

*------------------------------------------------------------------------------
* Buffer under test, converter clock input with wiring
*------------------------------------------------------------------------------
xdut vddb vss outp outn clk_out outbuf
cload clk_out 0 220f

.options method=trap
.control
tran 5p 20n
let vtop = v(vdd)[0]
let half = vtop/2
let lo   = 0.2*vtop
let hi   = 0.8*vtop

* clk_out edges, cycle 10
* Every value is preset to -1 because a failed meas would keep an older one.
let tr1 = -1
let tr2 = -1
let tf1 = -1
let t20 = -1
let t80 = -1
let f80 = -1
let f20 = -1
meas tran tr1 when v(clk_out)=$&half rise=10
meas tran tf1 when v(clk_out)=$&half fall=10
meas tran tr2 when v(clk_out)=$&half rise=11
meas tran t20 when v(clk_out)=$&lo rise=10
meas tran t80 when v(clk_out)=$&hi rise=10
meas tran f80 when v(clk_out)=$&hi fall=10
meas tran f20 when v(clk_out)=$&lo fall=10
if tr1 gt 0 & tr2 gt tr1 & tf1 gt 0 & t80 gt t20 & f20 gt f80
  let period = tr2 - tr1
  let high = tf1 - tr1
  if high lt 0
    let high = high + period
  end
  let duty = 100*high/period
  let rise_ps = (t80 - t20)*1e12
  let fall_ps = (f20 - f80)*1e12
  echo "duty_pct = $&duty"
  echo "rise_ps = $&rise_ps"
  echo "fall_ps = $&fall_ps"

  * tap crossings, for the source duty and the delay
  let tapdiff = v(outp) - v(outn)
  let ti1 = -1
  let ti2 = -1
  let tif = -1
  meas tran ti1 when tapdiff=0 rise=10
  meas tran tif when tapdiff=0 fall=10
  meas tran ti2 when tapdiff=0 rise=11
  if ti1 gt 0 & ti2 gt ti1 & tif gt 0
    let highin = tif - ti1
    if highin lt 0
      let highin = highin + ti2 - ti1
    end
    let duty_in = 100*highin/(ti2 - ti1)
    echo "duty_in_pct = $&duty_in"

    * delay from the last rising tap crossing before clk_out rise 10
    let lag = tr1 - ti1
    let delay_ps = (lag - period*floor(lag/period))*1e12
    echo "outbuf_delay_ps = $&delay_ps"
  end

  * supply power over one whole cycle
  let ibuf = 1
  meas tran ibuf avg i(vbuf) from=$&tr1 to=$&tr2
  if ibuf lt 0
    let power = -ibuf*vtop*1e3
    echo "outbuf_mw = $&power"
  end
else
  echo "clk_out edges missing"
end
.endc

.end
