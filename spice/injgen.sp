*******************************************************************************
* injgen.sp  reference edge pulse and stage-1 shorting switch
*******************************************************************************

.subckt injgen vdd vss ref inj_en s1p s1n

*------------------------------------------------------------------------------
* Tuning
*------------------------------------------------------------------------------
* Pulse width follows the delay inverters' length, about 75 ps per 0.1 um
* near 0.2 um at tt. Both values are set against the ring's injection strength.
* The replica block copies two delay-line stages and the switch gate, so
* its delay_length and switch_width must change with these, and the ring's
* dummy switches with switch_width.
.param delay_length = 0.2
.param switch_width = 3

*------------------------------------------------------------------------------
* Reference buffer
*------------------------------------------------------------------------------
* minimum load on ref
xbufp  refn  ref  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbufn  refn  ref  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* 2x, drives the delay line and the AND
xfastp early refn vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xfastn early refn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

*------------------------------------------------------------------------------
* Delay line
*------------------------------------------------------------------------------
* three inverting stages, the channel length sets the pulse width
xdel1p d1   early vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l={delay_length} ad=0.24 as=0.24 pd=2.26 ps=2.26
xdel1n d1   early vss vss sky130_fd_pr__nfet_01v8 w=0.42 l={delay_length} ad=0.12 as=0.12 pd=1.42 ps=1.42
xdel2p d2   d1    vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l={delay_length} ad=0.24 as=0.24 pd=2.26 ps=2.26
xdel2n d2   d1    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l={delay_length} ad=0.12 as=0.12 pd=1.42 ps=1.42
xdel3p late d2    vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l={delay_length} ad=0.24 as=0.24 pd=2.26 ps=2.26
xdel3n late d2    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l={delay_length} ad=0.12 as=0.12 pd=1.42 ps=1.42

*------------------------------------------------------------------------------
* Enabled AND
*------------------------------------------------------------------------------
* NAND3, the series NMOS widened to 1.26 um
xandp1 pulsen early  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xandp2 pulsen late   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xandp3 pulsen inj_en vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xandn1 pulsen early  and1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10
xandn2 and1   late   and2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10
xandn3 and2   inj_en vss  vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10

* gate driver, 2/1 um for the switch gate and its wiring
xdrvp gate pulsen vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrvn gate pulsen vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

*------------------------------------------------------------------------------
* Stage-1 switch
*------------------------------------------------------------------------------
* width from the tuning block
xshort s1p gate s1n vss sky130_fd_pr__nfet_01v8 w={switch_width} l=0.15 ad={0.29*switch_width} as={0.29*switch_width} pd={2*(switch_width+0.29)} ps={2*(switch_width+0.29)}

cref    ref    vss 2f   $ wire estimate
crefn   refn   vss 1f   $ wire estimate
cearly  early  vss 1f   $ wire estimate
cd1     d1     vss 1f   $ wire estimate
cd2     d2     vss 1f   $ wire estimate
clate   late   vss 1f   $ wire estimate
cen     inj_en vss 2f   $ wire estimate
cpulsen pulsen vss 1f   $ wire estimate
cand1   and1   vss 0.5f $ wire estimate
cand2   and2   vss 0.5f $ wire estimate
cgate   gate   vss 2f   $ wire estimate
cs1p    s1p    vss 2f   $ wire estimate, switch to the ring stage
cs1n    s1n    vss 2f   $ wire estimate, switch to the ring stage
.ends injgen
