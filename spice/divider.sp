*******************************************************************************
* divider.sp  TSPC divide-by-2 and 6/7/8 Johnson counter
*******************************************************************************

*------------------------------------------------------------------------------
* TSPC back half
*------------------------------------------------------------------------------
.subckt divider_back vdd vss x clk q wp=1.26 wn=0.84

* precharged node, 0.84 um is enough to settle in a 590 ps half cycle
xp3 y    clk vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn2 y    x   mid2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn3 mid2 clk vss  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* output stage, width set per instance by its fanout
xp4 q    y   vdd  vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xn4 q    clk mid3 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xn5 mid3 y   vss  vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}

cy    y    vss 1f   $ wire estimate
cmid2 mid2 vss 0.5f $ wire estimate
cmid3 mid3 vss 0.5f $ wire estimate
.ends divider_back

*------------------------------------------------------------------------------
* TSPC flop, rising clock, output inverted
*------------------------------------------------------------------------------
.subckt divider_flop vdd vss d clk q wp=1.26 wn=0.84

* input stage, small to keep the driving flop's load low
xp1 up  d   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp2 x   clk up  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn1 x   d   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xback vdd vss x clk q divider_back wp={wp} wn={wn}

cup up vss 0.5f $ wire estimate
cx  x  vss 1f   $ wire estimate
.ends divider_flop

*------------------------------------------------------------------------------
* TSPC toggle at the fb rate
*------------------------------------------------------------------------------
.subckt divider_toggle vdd vss clk q

* The clock phases last up to 11 ns here, against 1.25 ns in the counter.
* The clocked pull-ups of x and y are 0.5 um long, so the short n-type devices
* out-leak them and both nodes stay low while they float, and a weak keeper
* holds the unevaluated y high. At ff, 125 C and 1.71 V the minimum-length
* toggle let x leak up to 0.57 V within 8 ns, and fbt flipped back mid-period.

* input stage, d taken from q
xp1 up   q   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp2 x    clk up   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  ad=0.24 as=0.24 pd=2.26 ps=2.26
xn1 x    q   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* precharged node and its keeper
xp3 y    clk vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42
xn2 y    x   mid2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn3 mid2 clk vss  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xky y    q   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.5  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 1/10 of the n2-n3 pull-down

* output stage, default flop size for a 50 MHz load
xp4 q    y   vdd  vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1  ps=3.1
xn4 q    clk mid3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn5 mid3 y   vss  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

cup   up   vss 0.5f $ wire estimate
cx    x    vss 1f   $ wire estimate
cy    y    vss 1f   $ wire estimate
cmid2 mid2 vss 0.5f $ wire estimate
cmid3 mid3 vss 0.5f $ wire estimate
.ends divider_toggle

*------------------------------------------------------------------------------
* Static inverter
*------------------------------------------------------------------------------
.subckt divider_inv vdd vss a y wp=0.84 wn=0.42

* minimum size unless the instance widens it
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends divider_inv

*------------------------------------------------------------------------------
* Divider
*------------------------------------------------------------------------------
.subckt divider vdd vss s1p s1n nsel1 nsel0 fb fbt

* stage-1 buffers, 2/1 um for the eight clock gates of two flops
* The s1n buffer drives a capacitor equal to the clock load, so both ring nodes
* see the same load and the injected stage stays balanced.
xinclk   vdd vss s1p clk   divider_inv wp=2 wn=1
xindummy vdd vss s1n dummy divider_inv wp=2 wn=1
cclk   clk   vss 3f  $ wire estimate
cdummy dummy vss 14f $ wire estimate and clock gate load

* N = 14 clock load
* The injected ring lags the pulse by a time that depends on the output
* period, and the align bench read N = 14 lowest at every corner, 3 to
* 15 ps below N = 12 and 16. A minimum switch, on at N = 14 only (nsel0),
* adds its own channel and the stub behind it to the clock, which moves
* fb about 8 ps later in the loaded ring. A 1.5 um gate behind the switch
* moved it 16 ps and put N = 14 at +25.7 ps at ff_cold. The s1n buffer
* carries the same stub, so the injected stage stays balanced.
xk14s clk   nsel0 k14  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd14s dummy nsel0 d14  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
ck14 k14 vss 0.5f $ wire estimate, stub
cd14 d14 vss 0.5f $ wire estimate, stub

* divide by 2, output widened for the counter's 16 clock gates
xhalf vdd vss half clk half divider_flop wp=3 wn=2
chalf half vss 5f $ wire estimate, spans the counter

*------------------------------------------------------------------------------
* Counter first stage
*------------------------------------------------------------------------------
* The input stage of this flop is the complex gate
* x1 = not(o3*(o2 + sel) + no4*(no2 + nsel1 + nsel0)), with sel = not nsel1.
* Each of the 16 counter states falls into the single cycle of 6, 7 or 8,
* so the counter needs no reset.

* literal inverters, minimum size
xsel   vdd vss nsel1 sel divider_inv
xnot2  vdd vss o2    no2 divider_inv
xnot4  vdd vss o4    no4 divider_inv

* pull-down, two in series at most, 0.84 um
xfn1 x1  o3    na  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xfn2 na  o2    vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xfn3 na  sel   vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xfn4 x1  no4   nb  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xfn5 nb  no2   vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xfn6 nb  nsel1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xfn7 nb  nsel0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* pull-up, up to six in series, widened to 1.68 um
* The clock device sits next to x1. At the supply end it let the stack's inner
* nodes share charge onto x1 while the clock was high, and the counter skipped.
xfp1 pa  no4   vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xfp2 pe  no2   vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xfp3 pf  nsel1 pe  vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xfp4 pa  nsel0 pf  vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xfp5 pc  o3    pa  vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xfp6 pd2 o2    pa  vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xfp7 pc  sel   pd2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xfp0 x1  half  pc  vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xback1 vdd vss x1 half o1 divider_back

*------------------------------------------------------------------------------
* Counter shift stages, retime and toggle
*------------------------------------------------------------------------------
* default flop sizes, each output drives two or three gates
xcount2 vdd vss o1 half o2 divider_flop
xcount3 vdd vss o2 half o3 divider_flop
xcount4 vdd vss o3 half o4 divider_flop

* retime on the stage-1 clock, output widened for the detector and toggle
xretime vdd vss o4 clk fb divider_flop wp=2 wn=1.4

* fb toggle behind its own buffer
* The toggle's clock load changes with its state, which moved alternate fb
* edges by up to 4 ps. The buffer gives fb a constant load. Its first stage
* has the 3.36 um of clock gate width that fb drove in the former toggle, and
* the replica block carries a copy of it on refr.
xfbbuf1 vdd vss fb     fbbuf  divider_inv wp=2.24 wn=1.12
xfbbuf2 vdd vss fbbuf  fbclk  divider_inv
xtoggle vdd vss fbclk  fbt    divider_toggle

csel  sel   vss 1f   $ wire estimate
cno2  no2   vss 1f   $ wire estimate
cno4  no4   vss 1f   $ wire estimate
cx1   x1    vss 1f   $ wire estimate
cna   na    vss 0.5f $ wire estimate
cnb   nb    vss 0.5f $ wire estimate
cpc   pc    vss 0.5f $ wire estimate
cpa   pa    vss 0.5f $ wire estimate
cpd2  pd2   vss 0.5f $ wire estimate
cpe   pe    vss 0.5f $ wire estimate
cpf   pf    vss 0.5f $ wire estimate
co1   o1    vss 1f   $ wire estimate
co2   o2    vss 1f   $ wire estimate
co3   o3    vss 1f   $ wire estimate
co4   o4    vss 1f   $ wire estimate
cfb   fb    vss 3f   $ wire estimate, to the detector
cfbt  fbt   vss 3f   $ wire estimate, to the logic
cfbb  fbbuf vss 0.5f $ wire estimate
cfbc  fbclk vss 0.5f $ wire estimate
cs1p  s1p   vss 1f   $ wire estimate
cs1n  s1n   vss 1f   $ wire estimate
csel1 nsel1 vss 2f   $ wire estimate
csel0 nsel0 vss 2f   $ wire estimate
.ends divider
