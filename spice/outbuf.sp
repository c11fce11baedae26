*******************************************************************************
* outbuf.sp  ring tap to CMOS converter clock driver
*******************************************************************************

.subckt outbuf vdd vss outp outn clk_out

*------------------------------------------------------------------------------
* Input pair
*------------------------------------------------------------------------------
* one inverter per tap, 1.68/0.84 um, so both ring taps see the same load
xinpp a outp vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xinpn a outp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinnp b outn vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xinnn b outn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* cross-coupled pair at half strength, pulls the crossing to mid-rail
xlatap b a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xlatan b a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlatbp a b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xlatbn a b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

*------------------------------------------------------------------------------
* Taper
*------------------------------------------------------------------------------
* middle stage, about a quarter of the last stage's gate width
xmidp  c b vdd vdd sky130_fd_pr__pfet_01v8 w=6   l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmidn  c b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58  ps=5.58

* last stage into 220 fF, PMOS at 3x to equalise rise and fall at tt
xlastp clk_out c vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xlastn clk_out c vss vss sky130_fd_pr__nfet_01v8 w=8  l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* copy of the middle stage on a, so the input pair is loaded alike
xdump  cdummy a vdd vdd sky130_fd_pr__pfet_01v8 w=6   l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdumn  cdummy a vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58  ps=5.58

couta   outp    vss 2f $ wire estimate
coutb   outn    vss 2f $ wire estimate
ca      a       vss 1f $ wire estimate
cb      b       vss 1f $ wire estimate
cc      c       vss 2f $ wire estimate
ccdummy cdummy  vss 2f $ wire estimate
cclk    clk_out vss 5f $ wire estimate, driver side
.ends outbuf
