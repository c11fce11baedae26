Ring start-up from both common-mode latch states and from rest

*******************************************************************************
* ringstart.sp  ring start-up from latched and unpowered states
*******************************************************************************

.param vcp_low = {0.65/1.8*vdd}

vsup  vdd  0 {vdd}

* The third copy has its own supply ramp, so every one of its nodes starts at 0
vsupz vddz 0 pwl(0 0 1n {vdd})

*------------------------------------------------------------------------------
* Bias and control
*------------------------------------------------------------------------------
* Band 0 at the lower window threshold is the slowest, most heavily loaded case
ven   en_src 0 {vdd}
ren   en_src bias_en 1k
xbias vdd 0 bias_en vbn vbp vbcp vbcmp vbring bias
renz  vddz bias_enz 1k
xbiasz vddz 0 bias_enz vbnz vbpz vbcpz vbcmpz vbringz bias

vcp   vcp_src 0 {vcp_low}
vcn   vcn_src 0 {vdd-vcp_low}
rcp   vcp_src vcp 2k
rcn   vcn_src vcn 2k
rcpz  vcp_src vcpz 2k
rcnz  vcn_src vcnz 2k
rband band 0 1k

*------------------------------------------------------------------------------
* Rings with their stage-1 and output loads
*------------------------------------------------------------------------------
* A: stage 1 both low
xringa vdd 0 vbring vcp vcn band band band band band s1pa s1na outpa outna ring
xdiva  vdd 0 s1pa s1na nsel1 nsel0 fba fbta divider
xinja  vdd 0 ref inj_en s1pa s1na injgen
xouta  vdd 0 outpa outna clka outbuf
cfba   fba  0 5f
cfbta  fbta 0 3f
cclka  clka 0 220f

* B: stage 1 both high
xringb vdd 0 vbring vcp vcn band band band band band s1pb s1nb outpb outnb ring
xdivb  vdd 0 s1pb s1nb nsel1 nsel0 fbb fbtb divider
xinjb  vdd 0 ref inj_en s1pb s1nb injgen
xoutb  vdd 0 outpb outnb clkb outbuf
cfbb   fbb  0 5f
cfbtb  fbtb 0 3f
cclkb  clkb 0 220f

* Z: powered up from rest
xringz vddz 0 vbringz vcpz vcnz band band band band band s1pz s1nz outpz outnz ring
xdivz  vddz 0 s1pz s1nz nsel1 nsel0 fbz fbtz divider
xinjz  vddz 0 ref inj_en s1pz s1nz injgen
xoutz  vddz 0 outpz outnz clkz outbuf
cfbz   fbz  0 5f
cfbtz  fbtz 0 3f
cclkz  clkz 0 220f

* divider at N = 16, injection idle
vn1   n1_src 0 {vdd}
rn1   n1_src nsel1 1k
rn0   nsel0 0 1k
rref  ref 0 1k
rinj  inj_en 0 1k

*------------------------------------------------------------------------------
* Common-mode states
*------------------------------------------------------------------------------
* .ic holds these nodes through the operating point and releases them at t = 0
.ic v(s1pa)=0      v(s1na)=0      v(xringa.s2p)={vdd} v(xringa.s2n)={vdd}
+   v(outpa)=0     v(outna)=0     v(xringa.s4p)={vdd} v(xringa.s4n)={vdd}
+   v(s1pb)={vdd}  v(s1nb)={vdd}  v(xringb.s2p)=0     v(xringb.s2n)=0
+   v(outpb)={vdd} v(outnb)={vdd} v(xringb.s4p)=0     v(xringb.s4n)=0

.options method=trap
.tran 18p 60n 0 18p

.control
run
let half = v(vdd)[0]/2
let late = time ge 40n
let count = length(time)

* rising crossings of s1p at vdd/2 between 40 and 60 ns
let above = v(s1pa) gt half
let rising = above[1,count-1]*(1 - above[0,count-2])*late[1,count-1]
let start_cm_a_cycles = mean(rising)*(count-1)
let above = v(s1pb) gt half
let rising = above[1,count-1]*(1 - above[0,count-2])*late[1,count-1]
let start_cm_b_cycles = mean(rising)*(count-1)
let above = v(s1pz) gt half
let rising = above[1,count-1]*(1 - above[0,count-2])*late[1,count-1]
let start_zero_cycles = mean(rising)*(count-1)

echo start_cm_a_cycles = $&start_cm_a_cycles
echo start_cm_b_cycles = $&start_cm_b_cycles
echo start_zero_cycles = $&start_zero_cycles
.endc

.end
