* ------------------------------------------------------------------
* pfdcp.sp  differential phase-frequency detector and charge pump
* ------------------------------------------------------------------

* ==================================================================
* Replica delay
* ==================================================================

* Retune here. The chain replicates the injection path (ref to the
* injection instant) plus the divider delay (ring stage 1 to fb), so
* lchain and wload are the only values to change when those are known.
* As set, ref to refr takes 385 ps at tt, 593 ps at ss_hot and 262 ps
* at ff_cold.
.subckt pfdcp_replica in out vdd vss lchain=0.15 wload=1.8
xi1 in d1 vdd vss pfdcp_inv wn=0.42 wp=0.84 l={lchain}
xi2 d1 d2 vdd vss pfdcp_inv wn=0.42 wp=0.84 l={lchain}
xi3 d2 d3 vdd vss pfdcp_inv wn=0.42 wp=0.84 l={lchain}
xi4 d3 out vdd vss pfdcp_inv wn=1 wp=2 l=0.15

* stage loads, about 6.5 fF each
xc1 d1 vss sky130_fd_pr__cap_mim_m3_1 w={wload} l={wload}
xc2 d2 vss sky130_fd_pr__cap_mim_m3_1 w={wload} l={wload}
xc3 d3 vss sky130_fd_pr__cap_mim_m3_1 w={wload} l={wload}

* wire estimate
cw1 d1 vss 1f
cw2 d2 vss 1f
cw3 d3 vss 1f
.ends pfdcp_replica

* ==================================================================
* Logic cells
* ==================================================================

.subckt pfdcp_inv in out vdd vss wn=0.42 wp=0.84 l=0.15
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends pfdcp_inv

* Single-to-differential splitter. The complement leg has an always-on
* transmission gate in place of the second inverter so that both legs
* see two stages of delay.
.subckt pfdcp_split in outp outn vdd vss
* true leg, output stage sized for four clocked gates
xi1 in a vdd vss pfdcp_inv wn=0.84 wp=1.68 l=0.15
xi2 a outp vdd vss pfdcp_inv wn=1.26 wp=2.52 l=0.15

* complement leg, first stage as strong as the true output stage
xi3 in b vdd vss pfdcp_inv wn=1.26 wp=2.52 l=0.15
* pass gate matched to one inverter delay
xtn b vdd outn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp b vss outn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire estimate
cwa a vss 1f
cwb b vss 1f
.ends pfdcp_split

* Differential master or slave element with tail-biased cross-coupled
* pair, reset devices and dummy replicas. Follows "Fully differential,
* fully symmetrical phase-frequency detector (fd-PFD)", section 3.
.subckt pfdcp_latch d db q qb ck ckb r rb vbn vbp vdd vss
* clocked gates, stronger than the tail-limited pair
xt1n d ck q vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xt1p d ckb q vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
xt2n db ck qb vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xt2p db ckb qb vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3

* cross-coupled pair, minimum size
xp1 q qb tp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn1 q qb tn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp2 qb q tp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn2 qb q tn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* tails, 20 uA each
xp3 tp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn3 tn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reset, wide because in the slave it overpowers the open clocked
* gate until the master reset has passed the buffer
xp4 qb rb vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
xn4 q r vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* dummy replicas of the reset devices, held off
xp5 q vdd vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
xn5 qb vss vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* wire estimate
cwtp tp vss 2f
cwtn tn vss 2f
.ends pfdcp_latch

* Differential buffer between master and slave
.subckt pfdcp_buf inp inn outp outn vbn vbp vdd vss
xpa outn inp tp vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
xna outn inp tn vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xpb outp inn tp vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
xnb outp inn tn vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* short tails, several hundred uA, so that the slave charges its
* pump and reset loads in about 100 ps
xpt tp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.25 ad=11.6 as=11.6 pd=80.58 ps=80.58
xnt tn vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58

* wire estimate
cwtp tp vss 2f
cwtn tn vss 2f
.ends pfdcp_buf

* Differential AND/NAND cell. The tails set the reset delay and so the
* overlap of UP and DN.
.subckt pfdcp_and a ab b bb y yb vbn vbp vdd vss wtn=2 wtp=4
* NAND of a, b
xpa yb a tp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpb yb b tp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xna yb a x1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnb x1 b tn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* NOR of ab, bb
xpc x2 ab tp vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
xpd y bb x2 vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
xnc y ab tn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnd y bb tn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* tails
xpt tp vbp vdd vdd sky130_fd_pr__pfet_01v8 w={wtp} l=1 ad={0.29*wtp} as={0.29*wtp} pd={2*(wtp+0.29)} ps={2*(wtp+0.29)}
xnt tn vbn vss vss sky130_fd_pr__nfet_01v8 w={wtn} l=1 ad={0.29*wtn} as={0.29*wtn} pd={2*(wtn+0.29)} ps={2*(wtn+0.29)}

* wire estimate
cwx1 x1 vss 1f
cwx2 x2 vss 1f
cwtp tp vss 2f
cwtn tn vss 2f
.ends pfdcp_and

* Positive-edge flip-flop with D held high
.subckt pfdcp_dff cp cn q qb r rb vbn vbp vdd vss
xmaster vdd vss m mb cn cp r rb vbn vbp vdd vss pfdcp_latch
xbuffer m mb s sb vbn vbp vdd vss pfdcp_buf
xslave s sb q qb cp cn r rb vbn vbp vdd vss pfdcp_latch

* wire estimate
cwm m vss 2f
cwmb mb vss 2f
cws s vss 2f
cwsb sb vss 2f
.ends pfdcp_dff

* ==================================================================
* pfdcp
* ==================================================================

.subckt pfdcp vdd vss ref fb vbn vbp vbcp cp_en cp_hi vcp vcn pwin

* ------------------------------------------------------------------
* Input paths
* ------------------------------------------------------------------

xreplica ref refr vdd vss pfdcp_replica
xsplitref refr refp refn vdd vss pfdcp_split
xsplitfb fb fbp fbn vdd vss pfdcp_split

* ------------------------------------------------------------------
* Three-state detector
* ------------------------------------------------------------------

xdffref refp refn up upb rst rstb vbn vbp vdd vss pfdcp_dff
xdfffb fbp fbn dn dnb rst rstb vbn vbp vdd vss pfdcp_dff

* The AND tails give an overlap near the pump switching time, as
* "Linearity limitations of phase frequency detectors", sections 3.1
* and 4.2, asks for a linear characteristic without dead zone. The
* reset path is kept no longer than that, because its delay also sets
* the blind zone near a full period ("A phase frequency detector with
* low blind and dead zone", section II).
xreset up upb dn dnb rst rstb vbn vbp vdd vss pfdcp_and wtn=40 wtp=80

* ------------------------------------------------------------------
* Pump bias, x1 or x8
* ------------------------------------------------------------------

* 10 uA from vbcp, plus 70 uA with cp_hi
xnr1 nref vbcp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnr7 nhi vbcp vss vss sky130_fd_pr__nfet_01v8 w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
* wide switches keep the mirror drains alike
xnhi nref cp_hi nhi vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnen vpr cp_en nref vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* PMOS diode and mirror into the NMOS reference
xpd vpr vpr vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpm vnb vpr vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnd vnb vnb vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Off state. The common-mode loops run from vnb as well, so they stop
* with cp_en low, and a filter preset needs cp_en high.
xpucm vpcm cp_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinven cp_en cp_enb vdd vss pfdcp_inv wn=0.42 wp=0.84 l=0.15
xpdnb vnb cp_enb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ------------------------------------------------------------------
* Differential pump
* ------------------------------------------------------------------

* UP sends a source to vcp and a sink to vcn, DN the reverse. Outside
* its pulse each current is steered into a dump node that follows its
* output, so no current reaches the filter between pulses and the
* switch nodes do not move when the pulse starts.

* drivers of the NMOS pairs, fast rise, so that a pair crosses high
xdrupn upb upn vdd vss pfdcp_inv wn=0.42 wp=2.52 l=0.15
xdrupbn up upbn vdd vss pfdcp_inv wn=0.42 wp=2.52 l=0.15
xdrdnn dnb dnn vdd vss pfdcp_inv wn=0.42 wp=2.52 l=0.15
xdrdnbn dn dnbn vdd vss pfdcp_inv wn=0.42 wp=2.52 l=0.15

* drivers of the PMOS pairs, fast fall, so that a pair crosses low
xdrupp upb upp vdd vss pfdcp_inv wn=1.26 wp=0.84 l=0.15
xdrupbp up upbp vdd vss pfdcp_inv wn=1.26 wp=0.84 l=0.15
xdrdnp dnb dnp vdd vss pfdcp_inv wn=1.26 wp=0.84 l=0.15
xdrdnbp dn dnbp vdd vss pfdcp_inv wn=1.26 wp=0.84 l=0.15

* sources, 25 uA at x1, gate from the common-mode loop
xsu tsu vpcm vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsd tsd vpcm vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* sinks, 2.5 times the reference
xku tku vnb vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xkd tkd vnb vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* steering pairs, output side then dump side, wide enough to stay in
* triode at x8
xswsuo vcp   upbp tsu vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswsud dumpp upp  tsu vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswsdo vcn   dnbp tsd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswsdd dumpn dnp  tsd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswkuo vcn   upn  tku vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswkud dumpn upbn tku vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswkdo vcp   dnn  tkd vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswkdd dumpp dnbn tkd vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* dump followers, one sink current of tail each
xfpa fpd  vcp   fpt vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfpb dumpp dumpp fpt vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfpc fpd  fpd   vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfpd dumpp fpd  vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfpt fpt  vnb   vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfna fnd  vcn   fnt vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfnb dumpn dumpn fnt vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfnc fnd  fnd   vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfnd dumpn fnd  vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfnt fnt  vnb   vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Reservoirs hold the dump nodes while a pulse takes one of their two
* currents away, faster than the followers can respond.
xcdp dumpp vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcdn dumpn vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* ------------------------------------------------------------------
* Common-mode feedback
* ------------------------------------------------------------------

* vdd/2 reference, about 10 uA
xrtop vdd vref vss sky130_fd_pr__res_high_po w=0.35 l=100
xrbot vref vss vss sky130_fd_pr__res_high_po w=0.35 l=100

* One pair per side keeps the sum balanced when both pairs saturate
* at large differential control.
xcma cmhi vcp  cmta vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmb vpcm vref cmta vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmc cmhi vcn  cmtb vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmd vpcm vref cmtb vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tails of half a sink, diodes of half a source
xcmta cmta vnb vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcmtb cmtb vnb vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcmdi vpcm vpcm vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcmdh cmhi cmhi vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Fine loop. vpcm sets both sources, so the common mode is held by the
* pulses themselves and no current reaches vcp or vcn in between.

* Coarse loop for presets. Each comparator trips when one diode carries
* 1.35 times its balanced current, and its pull devices are off inside
* that band. During a preset from either rail the common mode comes
* within 30 mV of vdd/2 in 50 ns at tt.
xcmmh cmdown cmhi vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcmrh cmdown vnb  vss vss sky130_fd_pr__nfet_01v8 w=13.5 l=1 ad=3.92 as=3.92 pd=27.58 ps=27.58
xcmml cmup   vpcm vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcmrl cmup   vnb  vss vss sky130_fd_pr__nfet_01v8 w=13.5 l=1 ad=3.92 as=3.92 pd=27.58 ps=27.58
xcminv cmup cmupb vdd vss pfdcp_inv wn=0.42 wp=0.84 l=0.15
* pull devices, a few hundred uA each when on
xcmpd1 vcp cmdown vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
xcmpd2 vcn cmdown vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
xcmpu1 vcp cmupb  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmpu2 vcn cmupb  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------
* Phase window flag
* ------------------------------------------------------------------

* pwin is cleared when the first of UP or DN rises and is set about
* 300 ps past the overlap if that pulse is still high. It then holds
* until the next cycle, so the falling reference edge samples the last
* evaluation. It trips between 300 and 325 ps of offset at tt, between
* 200 and 350 ps at ff_cold and between 350 and 400 ps at ss_hot.

* first of UP or DN (early), minimum NAND
xpwa early upb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpwb early dnb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnwa early upb xw1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnwb xw1 dnb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* evaluation delay, long devices
xwd1 early wd1 vdd vss pfdcp_inv wn=0.42 wp=0.84 l=0.38
xwd2 wd1 wd2 vdd vss pfdcp_inv wn=0.42 wp=0.84 l=0.38
xwd3 wd2 lateb vdd vss pfdcp_inv wn=0.42 wp=0.84 l=0.38
xwd4 lateb late vdd vss pfdcp_inv wn=0.42 wp=0.84 l=0.15

* set-clear latch, minimum pair so that either stack wins
xwlp1 wa wb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xwln1 wa wb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xwlp2 wb wa vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xwln2 wb wa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* clear while early is high and late is not yet
xwc1 wa early xwc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwc2 xwc lateb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* set while early and late overlap
xws1 wb early xws vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xws2 xws late vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwout wb pwin vdd vss pfdcp_inv wn=0.84 wp=1.68 l=0.15

* ------------------------------------------------------------------
* Wire estimate
* ------------------------------------------------------------------

cwref   ref   vss 3f
cwfb    fb    vss 3f
cwrefr  refr  vss 2f
cwrefp  refp  vss 4f
cwrefn  refn  vss 4f
cwfbp   fbp   vss 4f
cwfbn   fbn   vss 4f
cwup    up    vss 4f
cwupb   upb   vss 4f
cwdn    dn    vss 4f
cwdnb   dnb   vss 4f
cwrst   rst   vss 4f
cwrstb  rstb  vss 4f
cwvbn   vbn   vss 5f
cwvbp   vbp   vss 5f
cwvbcp  vbcp  vss 2f
cwcpen  cp_en vss 2f
cwcphi  cp_hi vss 2f
cwenb   cp_enb vss 1f
cwnref  nref  vss 1f
cwnhi   nhi   vss 1f
cwvpr   vpr   vss 2f
cwvnb   vnb   vss 3f
cwvpcm  vpcm  vss 3f
cwupn   upn   vss 2f
cwupbn  upbn  vss 2f
cwdnn   dnn   vss 2f
cwdnbn  dnbn  vss 2f
cwupp   upp   vss 2f
cwupbp  upbp  vss 2f
cwdnp   dnp   vss 2f
cwdnbp  dnbp  vss 2f
cwtsu   tsu   vss 2f
cwtsd   tsd   vss 2f
cwtku   tku   vss 2f
cwtkd   tkd   vss 2f
cwdumpp dumpp vss 3f
cwdumpn dumpn vss 3f
cwfpd   fpd   vss 1f
cwfpt   fpt   vss 1f
cwfnd   fnd   vss 1f
cwfnt   fnt   vss 1f
cwcmhi  cmhi  vss 2f
cwcmdn  cmdown vss 2f
cwcmup  cmup  vss 2f
cwcmupb cmupb vss 1f
cwvcp   vcp   vss 5f
cwvcn   vcn   vss 5f
cwvref  vref  vss 2f
cwcmta  cmta  vss 1f
cwcmtb  cmtb  vss 1f
cwearly early vss 2f
cwxw1   xw1   vss 1f
cwwd1   wd1   vss 1f
cwwd2   wd2   vss 1f
cwlateb lateb vss 1f
cwlate  late  vss 1f
cwwa    wa    vss 1f
cwwb    wb    vss 1f
cwxwc   xwc   vss 1f
cwxws   xws   vss 1f
cwpwin  pwin  vss 3f
.ends pfdcp
