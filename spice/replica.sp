* ------------------------------------------------------------------
* replica.sp  copy of the injection path and the divider's delay
* ------------------------------------------------------------------

* Each stage copies the device kind, width, length and load of the stage
* it stands for, because a stage of another length or load scales
* differently over the corners. Two joins cannot match. The NAND's output
* also drives the first delay-line copy, and the second delay-line copy
* drives the clock inverter copy in place of the third stage.
* delay_length and switch_width must equal the injection generator's own.
.subckt replica vdd vss ref refr delay_length=0.2 switch_width=3

* ==================================================================
* Injection path
* ==================================================================

* reference buffer and early inverter
xb1p  rn    ref   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xb1n  rn    ref   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb2p  early rn    vdd  vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xb2n  early rn    vss  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* first delay-line stage, load on early only
xe1p  eload early vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l={delay_length} ad=0.24 as=0.24 pd=2.26 ps=2.26
xe1n  eload early vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l={delay_length} ad=0.12 as=0.12 pd=1.42 ps=1.42

* NAND3, late and enable inputs high
* The two pull-ups that are off are left out. With their copies, gate
* and source at vdd, the align deck's operating point failed at ss and
* -40 C (N = 12) and needed true gmin stepping elsewhere.
xnap  pn    early vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xna1  pn    early a1   vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10
xna2  a1    vdd   a2   vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10
xna3  a2    vdd   vss  vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10

* gate driver into the switch gate, load on pn only
xdrp  gate  pn    vdd  vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrn  gate  pn    vss  vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw   vss   gate  vss  vss sky130_fd_pr__nfet_01v8 w={switch_width} l=0.15 ad={0.29*switch_width} as={0.29*switch_width} pd={2*(switch_width+0.29)} ps={2*(switch_width+0.29)}

* delay-line stages for the driver and half the pulse
xh1p  d1    pn    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l={delay_length} ad=0.24 as=0.24 pd=2.26 ps=2.26
xh1n  d1    pn    vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l={delay_length} ad=0.12 as=0.12 pd=1.42 ps=1.42
xh2p  half  d1    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l={delay_length} ad=0.24 as=0.24 pd=2.26 ps=2.26
xh2n  half  d1    vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l={delay_length} ad=0.12 as=0.12 pd=1.42 ps=1.42

* ==================================================================
* Divider path
* ==================================================================

* stage-1 clock inverter
xckp  clk   half  vdd  vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xckn  clk   half  vss  vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* other clock gates
* The divide-by-2 flop's and the retime flop's clock gates outside this
* back half are summed by type (0.84 um p in each flop, 0.84 um p in the
* divide-by-2 back half, 0.84 and 2 um n there, 1.4 um n in the retime
* output stage). The N = 14 switch is left out, because the floating
* source of its off copy made the align deck's operating point fail at
* ss_hot, N = 16. Its drain junction is about 0.3 fF of the clock's load.
xclp  vdd   clk   vdd  vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
xcln  vss   clk   vss  vss sky130_fd_pr__nfet_01v8 w=4.24 l=0.15 ad=1.23 as=1.23 pd=9.06 ps=9.06

* fixed trim
* The injected ring crosses later than the middle of the pulse that pulls
* it, by a time that no copied stage holds. This gate adds that delay on
* the clock, and its width centres the align bench over corners and N.
xtrim vss   clk   vss  vss sky130_fd_pr__nfet_01v8 w=18.75 l=0.15 ad=5.44 as=5.44 pd=38.08 ps=38.08

* retime flop back half
* The output pull-down is gated by the precharged node in place of the
* clock, so refr falls with the clock instead of waiting for a second edge.
xrp3  y     clk   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrn2  y     vdd   m2   vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrn3  m2    clk   vss  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrp4  refr  y     vdd  vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrn4  refr  vdd   m3   vss sky130_fd_pr__nfet_01v8 w=1.4  l=0.15 ad=0.41 as=0.41 pd=3.38 ps=3.38
xrn5  m3    y     vss  vss sky130_fd_pr__nfet_01v8 w=1.4  l=0.15 ad=0.41 as=0.41 pd=3.38 ps=3.38

* fb buffer's first inverter, load on refr only
xfbp  fload refr  vdd  vdd sky130_fd_pr__pfet_01v8 w=2.24 l=0.15 ad=0.65 as=0.65 pd=5.06 ps=5.06
xfbn  fload refr  vss  vss sky130_fd_pr__nfet_01v8 w=1.12 l=0.15 ad=0.32 as=0.32 pd=2.82 ps=2.82

* ==================================================================
* Wire estimates
* ==================================================================

cwrn    rn    vss 1f
cwearly early vss 1f
cweload eload vss 1f
cwpn    pn    vss 1f
cwa1    a1    vss 0.5f
cwa2    a2    vss 0.5f
cwgate  gate  vss 2f
cwd1    d1    vss 1f
cwhalf  half  vss 1f
cwclk   clk   vss 3f
cwy     y     vss 1f
cwm2    m2    vss 0.5f
cwm3    m3    vss 0.5f
cwrefr  refr  vss 3f
cwfload fload vss 0.5f
.ends replica
