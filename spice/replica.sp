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
xb1p  rn    ref   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ injgen xbufp
xb1n  rn    ref   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ injgen xbufn
xb2p  early rn    vdd  vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ injgen xfastp
xb2n  early rn    vss  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ injgen xfastn

* first delay-line stage, load on early only
xe1p  eload early vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l={delay_length} ad=0.24 as=0.24 pd=2.26 ps=2.26 $ injgen xdel1p
xe1n  eload early vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l={delay_length} ad=0.12 as=0.12 pd=1.42 ps=1.42 $ injgen xdel1n

* NAND3, late and enable inputs high
* The two pull-ups that are off are left out, because with their copies
* (gate and source at vdd) the align deck's operating point failed at ss
* and -40 C, N = 12. Their drain junctions would add about 8 ps at ss_hot
* and 3 ps at ff_cold, which the trim takes up.
xnap  pn    early vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ injgen xandp1
xna1  pn    early a1   vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10 $ injgen xandn1
xna2  a1    vdd   a2   vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10 $ injgen xandn2
xna3  a2    vdd   vss  vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10 $ injgen xandn3

* gate driver into the switch gate, load on pn only
xdrp  gate  pn    vdd  vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ injgen xdrvp
xdrn  gate  pn    vss  vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ injgen xdrvn
xsw   vss   gate  vss  vss sky130_fd_pr__nfet_01v8 w={switch_width} l=0.15 ad={0.29*switch_width} as={0.29*switch_width} pd={2*(switch_width+0.29)} ps={2*(switch_width+0.29)} $ injgen xshort

* delay-line stages for the driver and half the pulse
xh1p  d1    pn    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l={delay_length} ad=0.24 as=0.24 pd=2.26 ps=2.26 $ injgen xdel1p
xh1n  d1    pn    vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l={delay_length} ad=0.12 as=0.12 pd=1.42 ps=1.42 $ injgen xdel1n
xh2p  half  d1    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l={delay_length} ad=0.24 as=0.24 pd=2.26 ps=2.26 $ injgen xdel2p
xh2n  half  d1    vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l={delay_length} ad=0.12 as=0.12 pd=1.42 ps=1.42 $ injgen xdel2n

* ==================================================================
* Divider path
* ==================================================================

* stage-1 clock inverter
xckp  clk   half  vdd  vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ divider xinclk
xckn  clk   half  vss  vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ divider xinclk

* other clock gates
* The divide-by-2 flop's and the retime flop's clock gates outside this
* back half are summed by type (0.84 um p in each flop, 0.84 um p in the
* divide-by-2 back half, 0.84 and 2 um n there, 1.4 um n in the retime
* output stage). The N = 14 switch is left out, because the floating
* source of its off copy made the align deck's operating point fail at
* ss_hot, N = 16. Its drain junction is about 0.3 fF of the clock's load.
xclp  vdd   clk   vdd  vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ xp2 of xhalf and xretime, xp3 of xhalf
xcln  vss   clk   vss  vss sky130_fd_pr__nfet_01v8 w=4.24 l=0.15 ad=1.23 as=1.23 pd=9.06 ps=9.06 $ xn3 and xn4 of xhalf, xn4 of xretime

* fixed trim
* The injected ring crosses later than the middle of the pulse that pulls
* it, by a time that no copied stage holds. This gate adds that delay on
* the clock, and its width centres the align bench over corners and N.
xtrim vss   clk   vss  vss sky130_fd_pr__nfet_01v8 w=26.55 l=0.15 ad=7.70 as=7.70 pd=53.68 ps=53.68

* retime flop back half
* The output pull-down is gated by the precharged node in place of the
* clock, so refr falls with the clock instead of waiting for a second edge.
xrp3  y     clk   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ xretime xp3
xrn2  y     vdd   m2   vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ xretime xn2
xrn3  m2    clk   vss  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ xretime xn3
xrp4  refr  y     vdd  vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ xretime xp4
xrn4  refr  vdd   m3   vss sky130_fd_pr__nfet_01v8 w=1.4  l=0.15 ad=0.41 as=0.41 pd=3.38 ps=3.38 $ xretime xn4
xrn5  m3    y     vss  vss sky130_fd_pr__nfet_01v8 w=1.4  l=0.15 ad=0.41 as=0.41 pd=3.38 ps=3.38 $ xretime xn5

* fb buffer's first inverter, load on refr only
xfbp  fload refr  vdd  vdd sky130_fd_pr__pfet_01v8 w=2.24 l=0.15 ad=0.65 as=0.65 pd=5.06 ps=5.06 $ divider xfbbuf1
xfbn  fload refr  vss  vss sky130_fd_pr__nfet_01v8 w=1.12 l=0.15 ad=0.32 as=0.32 pd=2.82 ps=2.82 $ divider xfbbuf1

* ==================================================================
* Wire estimates
* ==================================================================

cwrn    rn     vss 1f    $ injgen crefn
cwearly early  vss 1f    $ injgen cearly
cweload eload  vss 1f    $ injgen cd1
cwpn    pn     vss 1f    $ injgen cpulsen
cwa1    a1     vss 0.5f  $ injgen cand1
cwa2    a2     vss 0.5f  $ injgen cand2
cwgate  gate   vss 2f    $ injgen cgate
cwd1    d1     vss 1f    $ injgen cd1
cwhalf  half   vss 1f    $ injgen cd2
cwclk   clk    vss 3f    $ divider cclk
cwy     y      vss 1f    $ divider_back cy
cwm2    m2     vss 0.5f  $ divider_back cmid2
cwm3    m3     vss 0.5f  $ divider_back cmid3
cwrefr  refr   vss 3f    $ divider cfb
cwfload fload  vss 0.5f  $ divider cfbb
.ends replica
