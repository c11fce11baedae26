*******************************************************************************
* ring.sp  starved four-stage pseudo-differential ring with band bank
*******************************************************************************

* Stage 3 nodes are the output taps (outp, outn). The injection switches and
* the divider attach to stage 1 (s1p, s1n).
.subckt ring vdd vss vbring vcp vcn band4 band3 band2 band1 band0 s1p s1n outp outn

*------------------------------------------------------------------------------
* Stages
*------------------------------------------------------------------------------
* Main inverters use minimum length. At 0.3 um the unstarved top band reached
* only about 800 MHz at tt with the bank attached.
* The latches are half the main inverters' W/L. At ss_hot both common-mode
* states (each stage's two nodes equal) stay latched with latches at three
* eighths and break at seven sixteenths, so half is the minimum with margin.

* stage 1
xmain1pn   s1p     s4n     vsr  vss  sky130_fd_pr__nfet_01v8 w=8    l=0.15 ad=2.32  as=2.32  pd=16.58 ps=16.58
xmain1pp   s1p     s4n     vdr  vdd  sky130_fd_pr__pfet_01v8 w=16   l=0.15 ad=4.64  as=4.64  pd=32.58 ps=32.58
xmain1nn   s1n     s4p     vsr  vss  sky130_fd_pr__nfet_01v8 w=8    l=0.15 ad=2.32  as=2.32  pd=16.58 ps=16.58
xmain1np   s1n     s4p     vdr  vdd  sky130_fd_pr__pfet_01v8 w=16   l=0.15 ad=4.64  as=4.64  pd=32.58 ps=32.58
xlatch1pn  s1p     s1n     vsr  vss  sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
xlatch1pp  s1p     s1n     vdr  vdd  sky130_fd_pr__pfet_01v8 w=8    l=0.15 ad=2.32  as=2.32  pd=16.58 ps=16.58
xlatch1nn  s1n     s1p     vsr  vss  sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
xlatch1np  s1n     s1p     vdr  vdd  sky130_fd_pr__pfet_01v8 w=8    l=0.15 ad=2.32  as=2.32  pd=16.58 ps=16.58

* stage 2
xmain2pn   s2p     s1p     vsr  vss  sky130_fd_pr__nfet_01v8 w=8    l=0.15 ad=2.32  as=2.32  pd=16.58 ps=16.58
xmain2pp   s2p     s1p     vdr  vdd  sky130_fd_pr__pfet_01v8 w=16   l=0.15 ad=4.64  as=4.64  pd=32.58 ps=32.58
xmain2nn   s2n     s1n     vsr  vss  sky130_fd_pr__nfet_01v8 w=8    l=0.15 ad=2.32  as=2.32  pd=16.58 ps=16.58
xmain2np   s2n     s1n     vdr  vdd  sky130_fd_pr__pfet_01v8 w=16   l=0.15 ad=4.64  as=4.64  pd=32.58 ps=32.58
xlatch2pn  s2p     s2n     vsr  vss  sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
xlatch2pp  s2p     s2n     vdr  vdd  sky130_fd_pr__pfet_01v8 w=8    l=0.15 ad=2.32  as=2.32  pd=16.58 ps=16.58
xlatch2nn  s2n     s2p     vsr  vss  sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
xlatch2np  s2n     s2p     vdr  vdd  sky130_fd_pr__pfet_01v8 w=8    l=0.15 ad=2.32  as=2.32  pd=16.58 ps=16.58

* stage 3
xmain3pn   outp    s2p     vsr  vss  sky130_fd_pr__nfet_01v8 w=8    l=0.15 ad=2.32  as=2.32  pd=16.58 ps=16.58
xmain3pp   outp    s2p     vdr  vdd  sky130_fd_pr__pfet_01v8 w=16   l=0.15 ad=4.64  as=4.64  pd=32.58 ps=32.58
xmain3nn   outn    s2n     vsr  vss  sky130_fd_pr__nfet_01v8 w=8    l=0.15 ad=2.32  as=2.32  pd=16.58 ps=16.58
xmain3np   outn    s2n     vdr  vdd  sky130_fd_pr__pfet_01v8 w=16   l=0.15 ad=4.64  as=4.64  pd=32.58 ps=32.58
xlatch3pn  outp    outn    vsr  vss  sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
xlatch3pp  outp    outn    vdr  vdd  sky130_fd_pr__pfet_01v8 w=8    l=0.15 ad=2.32  as=2.32  pd=16.58 ps=16.58
xlatch3nn  outn    outp    vsr  vss  sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
xlatch3np  outn    outp    vdr  vdd  sky130_fd_pr__pfet_01v8 w=8    l=0.15 ad=2.32  as=2.32  pd=16.58 ps=16.58

* stage 4
xmain4pn   s4p     outp    vsr  vss  sky130_fd_pr__nfet_01v8 w=8    l=0.15 ad=2.32  as=2.32  pd=16.58 ps=16.58
xmain4pp   s4p     outp    vdr  vdd  sky130_fd_pr__pfet_01v8 w=16   l=0.15 ad=4.64  as=4.64  pd=32.58 ps=32.58
xmain4nn   s4n     outn    vsr  vss  sky130_fd_pr__nfet_01v8 w=8    l=0.15 ad=2.32  as=2.32  pd=16.58 ps=16.58
xmain4np   s4n     outn    vdr  vdd  sky130_fd_pr__pfet_01v8 w=16   l=0.15 ad=4.64  as=4.64  pd=32.58 ps=32.58
xlatch4pn  s4p     s4n     vsr  vss  sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
xlatch4pp  s4p     s4n     vdr  vdd  sky130_fd_pr__pfet_01v8 w=8    l=0.15 ad=2.32  as=2.32  pd=16.58 ps=16.58
xlatch4nn  s4n     s4p     vsr  vss  sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
xlatch4np  s4n     s4p     vdr  vdd  sky130_fd_pr__pfet_01v8 w=8    l=0.15 ad=2.32  as=2.32  pd=16.58 ps=16.58

*------------------------------------------------------------------------------
* Supply starving
*------------------------------------------------------------------------------
* The ring's rails vsr and vdr are shared by all stages. vbring carries most of
* the current and the control devices add the tuning range.

* footer, 10x the ring's copy xcopy_n. The bias diode is 0.27 um long, so
* the ratio to it moves with temperature and process on purpose.
xfoot_bias vsr     vbring  vss  vss  sky130_fd_pr__nfet_01v8 w=200  l=0.5  ad=58    as=58    pd=400.6 ps=400.6

* Control branch. xfoot_lim caps the control current at 0.3x the footer
* copy, so the gain over the window is set by that ratio and not by the
* control device's threshold and mobility. xfoot_ctl is wide enough to reach
* the cap at the upper threshold at ss and 125 C. A plain 3/0.15 device gave
* 310 to 563 MHz/V over the corners.
xfoot_ctl  vsr     vcp     vlim vss  sky130_fd_pr__nfet_01v8 w=16   l=0.3  ad=4.64  as=4.64  pd=32.58 ps=32.58
xfoot_lim  vlim    vbring  vss  vss  sky130_fd_pr__nfet_01v8 w=60   l=0.5  ad=17.4  as=17.4  pd=120.6 ps=120.6

* header, 16x the PMOS copy, so that the footer sets the current. At 12x
* the header ran out of current at ff and -40 C, which slowed the ring by 11%
* and cut the control gain near the top of the window.
xhead_bias vdr     vbringp vdd  vdd  sky130_fd_pr__pfet_01v8 w=640  l=0.5  ad=186   as=186   pd=1280.6 ps=1280.6

* PMOS copy of vbring for the header
xcopy_n    vbringp vbring  vss  vss  sky130_fd_pr__nfet_01v8 w=20   l=0.5  ad=5.8   as=5.8   pd=40.58 ps=40.58
xcopy_p    vbringp vbringp vdd  vdd  sky130_fd_pr__pfet_01v8 w=40   l=0.5  ad=11.6  as=11.6  pd=80.58 ps=80.58

*------------------------------------------------------------------------------
* Band bank
*------------------------------------------------------------------------------
* A 1 bit opens its switches and removes the capacitance. The LSB is one
* 1 x 1 um MIM unit (about 2.6 fF) per node, and each bit doubles the plate
* area including the kit's edge growth of 0.15 um. Switches are 0.6 um per
* unit, about 180 ohm against 2.6 fF.
* An open plate would float and re-bias through the switch junction over
* hundreds of ns, moving the ring by 0.35% at ss_hot. The xhold devices clamp
* its low point one threshold below vdd while the bit is 1, so every junction
* on the plate stays reverse biased and the plate settles in the first cycles.
* The open plate then peaks near 2.6 V at ss_hot, above the switch's 1.8 V
* drain-to-gate rating.

* code inverters, minimum size
xbandn4    bandb4  band4   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xbandp4    bandb4  band4   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
xbandn3    bandb3  band3   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xbandp3    bandb3  band3   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
xbandn2    bandb2  band2   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xbandp2    bandb2  band2   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
xbandn1    bandb1  band1   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xbandp1    bandb1  band1   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
xbandn0    bandb0  band0   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xbandp0    bandb0  band0   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26

* s1p
xcap_s1p4  s1p     plate_s1p4 sky130_fd_pr__cap_mim_m3_1 w=2 l=9.692
xsw_s1p4   plate_s1p4 bandb4  vss  vss  sky130_fd_pr__nfet_01v8 w=9.6  l=0.15 ad=2.78  as=2.78  pd=19.78 ps=19.78
xhold_s1p4 vdd     band4   plate_s1p4 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xcap_s1p3  s1p     plate_s1p3 sky130_fd_pr__cap_mim_m3_1 w=2 l=4.771
xsw_s1p3   plate_s1p3 bandb3  vss  vss  sky130_fd_pr__nfet_01v8 w=4.8  l=0.15 ad=1.39  as=1.39  pd=10.18 ps=10.18
xhold_s1p3 vdd     band3   plate_s1p3 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xcap_s1p2  s1p     plate_s1p2 sky130_fd_pr__cap_mim_m3_1 w=1 l=4.45
xsw_s1p2   plate_s1p2 bandb2  vss  vss  sky130_fd_pr__nfet_01v8 w=2.4  l=0.15 ad=0.696 as=0.696 pd=5.38  ps=5.38
xhold_s1p2 vdd     band2   plate_s1p2 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xcap_s1p1  s1p     plate_s1p1 sky130_fd_pr__cap_mim_m3_1 w=1 l=2.15
xsw_s1p1   plate_s1p1 bandb1  vss  vss  sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348 as=0.348 pd=2.98  ps=2.98
xhold_s1p1 vdd     band1   plate_s1p1 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xcap_s1p0  s1p     plate_s1p0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xsw_s1p0   plate_s1p0 bandb0  vss  vss  sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78  ps=1.78
xhold_s1p0 vdd     band0   plate_s1p0 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42

* s1n
xcap_s1n4  s1n     plate_s1n4 sky130_fd_pr__cap_mim_m3_1 w=2 l=9.692
xsw_s1n4   plate_s1n4 bandb4  vss  vss  sky130_fd_pr__nfet_01v8 w=9.6  l=0.15 ad=2.78  as=2.78  pd=19.78 ps=19.78
xhold_s1n4 vdd     band4   plate_s1n4 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xcap_s1n3  s1n     plate_s1n3 sky130_fd_pr__cap_mim_m3_1 w=2 l=4.771
xsw_s1n3   plate_s1n3 bandb3  vss  vss  sky130_fd_pr__nfet_01v8 w=4.8  l=0.15 ad=1.39  as=1.39  pd=10.18 ps=10.18
xhold_s1n3 vdd     band3   plate_s1n3 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xcap_s1n2  s1n     plate_s1n2 sky130_fd_pr__cap_mim_m3_1 w=1 l=4.45
xsw_s1n2   plate_s1n2 bandb2  vss  vss  sky130_fd_pr__nfet_01v8 w=2.4  l=0.15 ad=0.696 as=0.696 pd=5.38  ps=5.38
xhold_s1n2 vdd     band2   plate_s1n2 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xcap_s1n1  s1n     plate_s1n1 sky130_fd_pr__cap_mim_m3_1 w=1 l=2.15
xsw_s1n1   plate_s1n1 bandb1  vss  vss  sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348 as=0.348 pd=2.98  ps=2.98
xhold_s1n1 vdd     band1   plate_s1n1 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xcap_s1n0  s1n     plate_s1n0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xsw_s1n0   plate_s1n0 bandb0  vss  vss  sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78  ps=1.78
xhold_s1n0 vdd     band0   plate_s1n0 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42

* s2p
xcap_s2p4  s2p     plate_s2p4 sky130_fd_pr__cap_mim_m3_1 w=2 l=9.692
xsw_s2p4   plate_s2p4 bandb4  vss  vss  sky130_fd_pr__nfet_01v8 w=9.6  l=0.15 ad=2.78  as=2.78  pd=19.78 ps=19.78
xhold_s2p4 vdd     band4   plate_s2p4 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xcap_s2p3  s2p     plate_s2p3 sky130_fd_pr__cap_mim_m3_1 w=2 l=4.771
xsw_s2p3   plate_s2p3 bandb3  vss  vss  sky130_fd_pr__nfet_01v8 w=4.8  l=0.15 ad=1.39  as=1.39  pd=10.18 ps=10.18
xhold_s2p3 vdd     band3   plate_s2p3 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xcap_s2p2  s2p     plate_s2p2 sky130_fd_pr__cap_mim_m3_1 w=1 l=4.45
xsw_s2p2   plate_s2p2 bandb2  vss  vss  sky130_fd_pr__nfet_01v8 w=2.4  l=0.15 ad=0.696 as=0.696 pd=5.38  ps=5.38
xhold_s2p2 vdd     band2   plate_s2p2 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xcap_s2p1  s2p     plate_s2p1 sky130_fd_pr__cap_mim_m3_1 w=1 l=2.15
xsw_s2p1   plate_s2p1 bandb1  vss  vss  sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348 as=0.348 pd=2.98  ps=2.98
xhold_s2p1 vdd     band1   plate_s2p1 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xcap_s2p0  s2p     plate_s2p0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xsw_s2p0   plate_s2p0 bandb0  vss  vss  sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78  ps=1.78
xhold_s2p0 vdd     band0   plate_s2p0 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42

* s2n
xcap_s2n4  s2n     plate_s2n4 sky130_fd_pr__cap_mim_m3_1 w=2 l=9.692
xsw_s2n4   plate_s2n4 bandb4  vss  vss  sky130_fd_pr__nfet_01v8 w=9.6  l=0.15 ad=2.78  as=2.78  pd=19.78 ps=19.78
xhold_s2n4 vdd     band4   plate_s2n4 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xcap_s2n3  s2n     plate_s2n3 sky130_fd_pr__cap_mim_m3_1 w=2 l=4.771
xsw_s2n3   plate_s2n3 bandb3  vss  vss  sky130_fd_pr__nfet_01v8 w=4.8  l=0.15 ad=1.39  as=1.39  pd=10.18 ps=10.18
xhold_s2n3 vdd     band3   plate_s2n3 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xcap_s2n2  s2n     plate_s2n2 sky130_fd_pr__cap_mim_m3_1 w=1 l=4.45
xsw_s2n2   plate_s2n2 bandb2  vss  vss  sky130_fd_pr__nfet_01v8 w=2.4  l=0.15 ad=0.696 as=0.696 pd=5.38  ps=5.38
xhold_s2n2 vdd     band2   plate_s2n2 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xcap_s2n1  s2n     plate_s2n1 sky130_fd_pr__cap_mim_m3_1 w=1 l=2.15
xsw_s2n1   plate_s2n1 bandb1  vss  vss  sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348 as=0.348 pd=2.98  ps=2.98
xhold_s2n1 vdd     band1   plate_s2n1 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xcap_s2n0  s2n     plate_s2n0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xsw_s2n0   plate_s2n0 bandb0  vss  vss  sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78  ps=1.78
xhold_s2n0 vdd     band0   plate_s2n0 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42

* outp
xcap_outp4 outp    plate_outp4 sky130_fd_pr__cap_mim_m3_1 w=2 l=9.692
xsw_outp4  plate_outp4 bandb4  vss  vss  sky130_fd_pr__nfet_01v8 w=9.6  l=0.15 ad=2.78  as=2.78  pd=19.78 ps=19.78
xhold_outp4 vdd     band4   plate_outp4 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xcap_outp3 outp    plate_outp3 sky130_fd_pr__cap_mim_m3_1 w=2 l=4.771
xsw_outp3  plate_outp3 bandb3  vss  vss  sky130_fd_pr__nfet_01v8 w=4.8  l=0.15 ad=1.39  as=1.39  pd=10.18 ps=10.18
xhold_outp3 vdd     band3   plate_outp3 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xcap_outp2 outp    plate_outp2 sky130_fd_pr__cap_mim_m3_1 w=1 l=4.45
xsw_outp2  plate_outp2 bandb2  vss  vss  sky130_fd_pr__nfet_01v8 w=2.4  l=0.15 ad=0.696 as=0.696 pd=5.38  ps=5.38
xhold_outp2 vdd     band2   plate_outp2 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xcap_outp1 outp    plate_outp1 sky130_fd_pr__cap_mim_m3_1 w=1 l=2.15
xsw_outp1  plate_outp1 bandb1  vss  vss  sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348 as=0.348 pd=2.98  ps=2.98
xhold_outp1 vdd     band1   plate_outp1 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xcap_outp0 outp    plate_outp0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xsw_outp0  plate_outp0 bandb0  vss  vss  sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78  ps=1.78
xhold_outp0 vdd     band0   plate_outp0 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42

* outn
xcap_outn4 outn    plate_outn4 sky130_fd_pr__cap_mim_m3_1 w=2 l=9.692
xsw_outn4  plate_outn4 bandb4  vss  vss  sky130_fd_pr__nfet_01v8 w=9.6  l=0.15 ad=2.78  as=2.78  pd=19.78 ps=19.78
xhold_outn4 vdd     band4   plate_outn4 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xcap_outn3 outn    plate_outn3 sky130_fd_pr__cap_mim_m3_1 w=2 l=4.771
xsw_outn3  plate_outn3 bandb3  vss  vss  sky130_fd_pr__nfet_01v8 w=4.8  l=0.15 ad=1.39  as=1.39  pd=10.18 ps=10.18
xhold_outn3 vdd     band3   plate_outn3 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xcap_outn2 outn    plate_outn2 sky130_fd_pr__cap_mim_m3_1 w=1 l=4.45
xsw_outn2  plate_outn2 bandb2  vss  vss  sky130_fd_pr__nfet_01v8 w=2.4  l=0.15 ad=0.696 as=0.696 pd=5.38  ps=5.38
xhold_outn2 vdd     band2   plate_outn2 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xcap_outn1 outn    plate_outn1 sky130_fd_pr__cap_mim_m3_1 w=1 l=2.15
xsw_outn1  plate_outn1 bandb1  vss  vss  sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348 as=0.348 pd=2.98  ps=2.98
xhold_outn1 vdd     band1   plate_outn1 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xcap_outn0 outn    plate_outn0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xsw_outn0  plate_outn0 bandb0  vss  vss  sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78  ps=1.78
xhold_outn0 vdd     band0   plate_outn0 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42

* s4p
xcap_s4p4  s4p     plate_s4p4 sky130_fd_pr__cap_mim_m3_1 w=2 l=9.692
xsw_s4p4   plate_s4p4 bandb4  vss  vss  sky130_fd_pr__nfet_01v8 w=9.6  l=0.15 ad=2.78  as=2.78  pd=19.78 ps=19.78
xhold_s4p4 vdd     band4   plate_s4p4 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xcap_s4p3  s4p     plate_s4p3 sky130_fd_pr__cap_mim_m3_1 w=2 l=4.771
xsw_s4p3   plate_s4p3 bandb3  vss  vss  sky130_fd_pr__nfet_01v8 w=4.8  l=0.15 ad=1.39  as=1.39  pd=10.18 ps=10.18
xhold_s4p3 vdd     band3   plate_s4p3 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xcap_s4p2  s4p     plate_s4p2 sky130_fd_pr__cap_mim_m3_1 w=1 l=4.45
xsw_s4p2   plate_s4p2 bandb2  vss  vss  sky130_fd_pr__nfet_01v8 w=2.4  l=0.15 ad=0.696 as=0.696 pd=5.38  ps=5.38
xhold_s4p2 vdd     band2   plate_s4p2 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xcap_s4p1  s4p     plate_s4p1 sky130_fd_pr__cap_mim_m3_1 w=1 l=2.15
xsw_s4p1   plate_s4p1 bandb1  vss  vss  sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348 as=0.348 pd=2.98  ps=2.98
xhold_s4p1 vdd     band1   plate_s4p1 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xcap_s4p0  s4p     plate_s4p0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xsw_s4p0   plate_s4p0 bandb0  vss  vss  sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78  ps=1.78
xhold_s4p0 vdd     band0   plate_s4p0 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42

* s4n
xcap_s4n4  s4n     plate_s4n4 sky130_fd_pr__cap_mim_m3_1 w=2 l=9.692
xsw_s4n4   plate_s4n4 bandb4  vss  vss  sky130_fd_pr__nfet_01v8 w=9.6  l=0.15 ad=2.78  as=2.78  pd=19.78 ps=19.78
xhold_s4n4 vdd     band4   plate_s4n4 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xcap_s4n3  s4n     plate_s4n3 sky130_fd_pr__cap_mim_m3_1 w=2 l=4.771
xsw_s4n3   plate_s4n3 bandb3  vss  vss  sky130_fd_pr__nfet_01v8 w=4.8  l=0.15 ad=1.39  as=1.39  pd=10.18 ps=10.18
xhold_s4n3 vdd     band3   plate_s4n3 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xcap_s4n2  s4n     plate_s4n2 sky130_fd_pr__cap_mim_m3_1 w=1 l=4.45
xsw_s4n2   plate_s4n2 bandb2  vss  vss  sky130_fd_pr__nfet_01v8 w=2.4  l=0.15 ad=0.696 as=0.696 pd=5.38  ps=5.38
xhold_s4n2 vdd     band2   plate_s4n2 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xcap_s4n1  s4n     plate_s4n1 sky130_fd_pr__cap_mim_m3_1 w=1 l=2.15
xsw_s4n1   plate_s4n1 bandb1  vss  vss  sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348 as=0.348 pd=2.98  ps=2.98
xhold_s4n1 vdd     band1   plate_s4n1 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xcap_s4n0  s4n     plate_s4n0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xsw_s4n0   plate_s4n0 bandb0  vss  vss  sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78  ps=1.78
xhold_s4n0 vdd     band0   plate_s4n0 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42

*------------------------------------------------------------------------------
* Dummy loads
*------------------------------------------------------------------------------
* Copies of the injection switch (3/0.15 um, gate low) on stages 2 to 4, and
* of the divider's input inverter gates (3 x 0.15 um) on stages 2 and 4.
* The output buffer's inverters load stage 3 alike.
xdinj_s2p  s2p     vss     s2n  vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58
xdinj_outp outp    vss     outn vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58
xdinj_s4p  s4p     vss     s4n  vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58
xddiv_s2p  vss     s2p     vss  vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58
xddiv_s2n  vss     s2n     vss  vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58
xddiv_s4p  vss     s4p     vss  vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58
xddiv_s4n  vss     s4n     vss  vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58

*------------------------------------------------------------------------------
* Wire estimates
*------------------------------------------------------------------------------
cw1      s1p        vss 4f $ wire estimate
cw2      s1n        vss 4f $ wire estimate
cw3      s2p        vss 4f $ wire estimate
cw4      s2n        vss 4f $ wire estimate
cw5      outp       vss 4f $ wire estimate
cw6      outn       vss 4f $ wire estimate
cw7      s4p        vss 4f $ wire estimate
cw8      s4n        vss 4f $ wire estimate
cw9      vsr        vss 20f $ wire estimate
cw10     vdr        vss 20f $ wire estimate
cw11     vbring     vss 5f $ wire estimate
cw12     vbringp    vss 5f $ wire estimate
cw13     vcp        vss 5f $ wire estimate
cw14     vcn        vss 5f $ wire estimate
cw65     vlim       vss 5f $ wire estimate
cw15     band4      vss 3f $ wire estimate
cw16     bandb4     vss 8f $ wire estimate
cw17     band3      vss 3f $ wire estimate
cw18     bandb3     vss 8f $ wire estimate
cw19     band2      vss 3f $ wire estimate
cw20     bandb2     vss 8f $ wire estimate
cw21     band1      vss 3f $ wire estimate
cw22     bandb1     vss 8f $ wire estimate
cw23     band0      vss 3f $ wire estimate
cw24     bandb0     vss 8f $ wire estimate
cw25     plate_s1p4 vss 0.5f $ wire estimate
cw26     plate_s1p3 vss 0.5f $ wire estimate
cw27     plate_s1p2 vss 0.5f $ wire estimate
cw28     plate_s1p1 vss 0.5f $ wire estimate
cw29     plate_s1p0 vss 0.5f $ wire estimate
cw30     plate_s1n4 vss 0.5f $ wire estimate
cw31     plate_s1n3 vss 0.5f $ wire estimate
cw32     plate_s1n2 vss 0.5f $ wire estimate
cw33     plate_s1n1 vss 0.5f $ wire estimate
cw34     plate_s1n0 vss 0.5f $ wire estimate
cw35     plate_s2p4 vss 0.5f $ wire estimate
cw36     plate_s2p3 vss 0.5f $ wire estimate
cw37     plate_s2p2 vss 0.5f $ wire estimate
cw38     plate_s2p1 vss 0.5f $ wire estimate
cw39     plate_s2p0 vss 0.5f $ wire estimate
cw40     plate_s2n4 vss 0.5f $ wire estimate
cw41     plate_s2n3 vss 0.5f $ wire estimate
cw42     plate_s2n2 vss 0.5f $ wire estimate
cw43     plate_s2n1 vss 0.5f $ wire estimate
cw44     plate_s2n0 vss 0.5f $ wire estimate
cw45     plate_outp4 vss 0.5f $ wire estimate
cw46     plate_outp3 vss 0.5f $ wire estimate
cw47     plate_outp2 vss 0.5f $ wire estimate
cw48     plate_outp1 vss 0.5f $ wire estimate
cw49     plate_outp0 vss 0.5f $ wire estimate
cw50     plate_outn4 vss 0.5f $ wire estimate
cw51     plate_outn3 vss 0.5f $ wire estimate
cw52     plate_outn2 vss 0.5f $ wire estimate
cw53     plate_outn1 vss 0.5f $ wire estimate
cw54     plate_outn0 vss 0.5f $ wire estimate
cw55     plate_s4p4 vss 0.5f $ wire estimate
cw56     plate_s4p3 vss 0.5f $ wire estimate
cw57     plate_s4p2 vss 0.5f $ wire estimate
cw58     plate_s4p1 vss 0.5f $ wire estimate
cw59     plate_s4p0 vss 0.5f $ wire estimate
cw60     plate_s4n4 vss 0.5f $ wire estimate
cw61     plate_s4n3 vss 0.5f $ wire estimate
cw62     plate_s4n2 vss 0.5f $ wire estimate
cw63     plate_s4n1 vss 0.5f $ wire estimate
cw64     plate_s4n0 vss 0.5f $ wire estimate
.ends ring
