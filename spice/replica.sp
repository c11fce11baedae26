* ------------------------------------------------------------------
* replica.sp  copy of the injection path and the divider's delay
* ------------------------------------------------------------------

* Copies of the injection generator's buffer, NAND and gate driver, the
* first two stages of its delay line, then the divider's stage-1 inverter
* and the back half of its retime flop. The two delay-line stages stand in
* for the gate driver and half the pulse width, and because they are the
* line's own devices and loads they follow the pulse width over the
* corners. They take the NAND's output, so the driver copy is only a load.
* The flop's output pull-down is gated by its own precharged node, so refr
* falls with the clock instead of waiting for a second edge. delay_length
* must equal the generator's own.
.subckt replica vdd vss ref refr delay_length=0.2

* reference buffer and early inverter
xb1p rn ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xb1n rn ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb2p early rn vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xb2n early rn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* NAND3 with its late and enable inputs held high
xnap pn early vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xna1 pn early a1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10
xna2 a1 vdd a2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10
xna3 a2 vdd vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10

* gate driver, load on pn only
xdrp gate pn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrn gate pn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* delay-line stages
xh1p d1 pn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l={delay_length} ad=0.24 as=0.24 pd=2.26 ps=2.26
xh1n d1 pn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l={delay_length} ad=0.12 as=0.12 pd=1.42 ps=1.42
xh2p half d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l={delay_length} ad=0.24 as=0.24 pd=2.26 ps=2.26
xh2n half d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l={delay_length} ad=0.12 as=0.12 pd=1.42 ps=1.42

* stage-1 inverter and the clock gates it drives
* One gate stands in for the divider's other six clock devices (6.76 um),
* to hold the replica's device count. It is widened to 24.4 um as a fixed
* trim of about 76 ps at tt, because the injected ring crosses later than
* the pulse that pulls it and no gate copy holds that lag. The width
* centres the align bench's figures over corners and N.
xckp clk half vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xckn clk half vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcl vss clk vss vss sky130_fd_pr__nfet_01v8 w=24.4 l=0.15 ad=7.08 as=7.08 pd=49.38 ps=49.38

* retime flop back half
xrp3 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrn2 y vdd m2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrn3 m2 clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrp4 refr y vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrn4 refr vdd m3 vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.41 as=0.41 pd=3.38 ps=3.38
xrn5 m3 y vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.41 as=0.41 pd=3.38 ps=3.38

* wire estimate, with the toggle flop clock on refr
cwrn rn vss 1f
cwearly early vss 2f
cwpn pn vss 2f
cwa1 a1 vss 0.5f
cwa2 a2 vss 0.5f
cwgate gate vss 2f
cwd1 d1 vss 1f
cwhalf half vss 1f
cwclk clk vss 3f
cwy y vss 1f
cwm2 m2 vss 0.5f
cwm3 m3 vss 0.5f
cwout refr vss 6f
.ends replica
