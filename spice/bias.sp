*******************************************************************************
* bias.sp  threshold-difference reference with start-up and enable
*******************************************************************************

.subckt bias vdd vss bias_en vbn vbp vbcp vbcmp vbring

*------------------------------------------------------------------------------
* Core
*------------------------------------------------------------------------------
* A beta multiplier with a minimum-length diode (xm1) against a long, wide
* source-degenerated device (xm2). The threshold difference between the two
* lengths cancels most of the mobility term, so the current moves by 4% at
* tt from -40 to 125 C (5% at ss, 16% at ff). At the slow corner the short
* device's threshold rises more than the long one's and offsets the high
* poly sheet resistance, and the reverse holds at the fast corner.
xm1   ref     ref     vss  vss  sky130_fd_pr__nfet_01v8 w=2  l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
xm2   master  ref     deg  vss  sky130_fd_pr__nfet_01v8 w=12 l=1    ad=3.48 as=3.48 pd=24.58 ps=24.58
xm3   ref     master  vdd  vdd  sky130_fd_pr__pfet_01v8 w=4  l=1    ad=1.16 as=1.16 pd=8.58  ps=8.58
xm4   master  master  vdd  vdd  sky130_fd_pr__pfet_01v8 w=4  l=1    ad=1.16 as=1.16 pd=8.58  ps=8.58
* 5.5 um of high-resistance poly sets 10.4 uA at tt
xr1   deg     vss     vss  sky130_fd_pr__res_high_po w=0.35 l=5.5

*------------------------------------------------------------------------------
* Reference outputs
*------------------------------------------------------------------------------
* 10 uA each into 2/1 diodes, vbn and vbcp for pfdcp, vbcmp for the window
xm11  vbn     master  vdd  vdd  sky130_fd_pr__pfet_01v8 w=4  l=1    ad=1.16 as=1.16 pd=8.58  ps=8.58
xm12  vbn     vbn     vss  vss  sky130_fd_pr__nfet_01v8 w=2  l=1    ad=0.58 as=0.58 pd=4.58  ps=4.58
xm5   vbcp    master  vdd  vdd  sky130_fd_pr__pfet_01v8 w=4  l=1    ad=1.16 as=1.16 pd=8.58  ps=8.58
xm6   vbcp    vbcp    vss  vss  sky130_fd_pr__nfet_01v8 w=2  l=1    ad=0.58 as=0.58 pd=4.58  ps=4.58
xm7   vbcmp   master  vdd  vdd  sky130_fd_pr__pfet_01v8 w=4  l=1    ad=1.16 as=1.16 pd=8.58  ps=8.58
xm8   vbcmp   vbcmp   vss  vss  sky130_fd_pr__nfet_01v8 w=2  l=1    ad=0.58 as=0.58 pd=4.58  ps=4.58

*------------------------------------------------------------------------------
* Detector gate line
*------------------------------------------------------------------------------
* vbp is pfdcp's own PMOS gate line. The detector's tail gates kick it at
* every edge, and on master those kicks reached the ring through xm9 and
* moved the injected edge by 47 ps at tt on the schematic and by 110 ps on
* the extraction.
* 10 uA leg into a private diode, sized as the reference outputs
xm13  sink    master  vdd  vdd  sky130_fd_pr__pfet_01v8 w=4  l=1    ad=1.16 as=1.16 pd=8.58  ps=8.58
xm14  sink    sink    vss  vss  sky130_fd_pr__nfet_01v8 w=2  l=1    ad=0.58 as=0.58 pd=4.58  ps=4.58
* 2.06 um makes up the 3% that the drain loses, 0.25 V below the diode's
xm15  vbp     sink    vss  vss  sky130_fd_pr__nfet_01v8 w=2.06 l=1  ad=0.60 as=0.60 pd=4.70  ps=4.70
* the size of xm4, so vbp sits within 1 mV of master at every corner
xm16  vbp     vbp     vdd  vdd  sky130_fd_pr__pfet_01v8 w=4  l=1    ad=1.16 as=1.16 pd=8.58  ps=8.58
* 60 um2 of gate, as much as the core and xm9 held on the shared line
xc1   vdd     vbp     vdd  vdd  sky130_fd_pr__pfet_01v8 w=20 l=3    ad=5.8  as=5.8  pd=40.58 ps=40.58

*------------------------------------------------------------------------------
* Ring bias
*------------------------------------------------------------------------------
* About 90 uA into a 20/0.27 diode, which the ring's 0.5 um footer mirrors.
* The mirror ratio between the two lengths falls with temperature, so the
* footer current drops about 18% from -40 to 125 C and cancels the ring's
* own rise at fixed current. The ratio is also higher at the slow corner
* than at the fast one. At 0.15 um the fast corner drifted 16%, and at
* 0.3 um the cold end fell away, so 0.27 um is the balance.
xm9   vbring  master  vdd  vdd  sky130_fd_pr__pfet_01v8 w=40 l=1    ad=11.6 as=11.6 pd=80.58 ps=80.58
xm10  vbring  vbring  vss  vss  sky130_fd_pr__nfet_01v8 w=20 l=0.27 ad=5.8  as=5.8  pd=40.58 ps=40.58

*------------------------------------------------------------------------------
* Start-up
*------------------------------------------------------------------------------
* kick pulls master low until vbn rises, xs3 overrides the long weak xs2
xs1   master  kick    vss  vss  sky130_fd_pr__nfet_01v8 w=1  l=0.5 ad=0.29 as=0.29 pd=2.58  ps=2.58
xs2   kick    enb     vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42  ps=1.42
xs3   kick    vbn     vss  vss  sky130_fd_pr__nfet_01v8 w=1  l=0.5 ad=0.29 as=0.29 pd=2.58  ps=2.58
xs4   kick    enb     vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

*------------------------------------------------------------------------------
* Enable
*------------------------------------------------------------------------------
* minimum size, logic levels only
xe1   enb     bias_en vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xe2   enb     bias_en vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xe3   vbn     enb     vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xe4   vbcp    enb     vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xe5   vbcmp   enb     vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xe6   vbring  enb     vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xe7   master  bias_en vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xe8   vbp     bias_en vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xe9   sink    enb     vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

*------------------------------------------------------------------------------
* Wire estimates
*------------------------------------------------------------------------------
cw1   vbn     vss  10f  $ wire estimate
cw2   master  vss  10f  $ wire estimate
cw11  vbp     vss  10f  $ wire estimate
cw12  sink    vss  2f  $ wire estimate
cw3   vbcp    vss  10f  $ wire estimate
cw4   vbcmp   vss  10f  $ wire estimate
cw5   vbring  vss  10f  $ wire estimate
cw6   deg     vss  2f  $ wire estimate
cw7   kick    vss  2f  $ wire estimate
cw8   enb     vss  3f  $ wire estimate
cw9   bias_en vss  3f  $ wire estimate
cw10  ref     vss  3f  $ wire estimate
.ends bias
