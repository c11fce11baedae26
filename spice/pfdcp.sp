* ------------------------------------------------------------------
* pfdcp.sp  differential phase-frequency detector and charge pump
* ------------------------------------------------------------------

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

.ends pfdcp_buf

* Differential AND/NAND cell. The tails, and on the drawn block the
* stacks' drive of the long reset lines, set the reset delay and so the
* overlap of UP and DN.
.subckt pfdcp_and a ab b bb y yb vbn vbp vdd vss wtn=2 wtp=4
* NAND of a, b. Each series stack is split in two at half width, one
* with a on top and one with b on top, so that both inputs load the
* gate alike.
xpa yb a tp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpb yb b tp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xna1 yb a x1a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb1 x1a b tn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xna2 yb b x1b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb2 x1b a tn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* NOR of ab, bb, its p stack split the same way
xpc1 x2a ab tp vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xpd1 y bb x2a vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xpc2 x2b bb tp vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xpd2 y ab x2b vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xnc y ab tn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnd y bb tn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* tails
xpt tp vbp vdd vdd sky130_fd_pr__pfet_01v8 w={wtp} l=1 ad={0.29*wtp} as={0.29*wtp} pd={2*(wtp+0.29)} ps={2*(wtp+0.29)}
xnt tn vbn vss vss sky130_fd_pr__nfet_01v8 w={wtn} l=1 ad={0.29*wtn} as={0.29*wtn} pd={2*(wtn+0.29)} ps={2*(wtn+0.29)}

.ends pfdcp_and

* Positive-edge flip-flop with D held high
.subckt pfdcp_dff cp cn q qb r rb vbn vbp vdd vss
xmaster vdd vss m mb cn cp r rb vbn vbp vdd vss pfdcp_latch
xbuffer m mb s sb vbn vbp vdd vss pfdcp_buf
xslave s sb q qb cp cn r rb vbn vbp vdd vss pfdcp_latch

.ends pfdcp_dff

* ==================================================================
* pfdcp
* ==================================================================

.subckt pfdcp vdd vss refr fb vbn vbp vbcp cp_en cp_hi vcp vcn pwin

* ------------------------------------------------------------------
* Input paths
* ------------------------------------------------------------------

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

* Fixed bias for the common-mode amplifier and the dump followers. It
* stays at the x1 level with cp_hi, because at x8 tails mirrored from vnb
* left no headroom and the common-mode loop lost its gain. It stops with
* cp_en low, so a filter preset needs cp_en high.
xpbf  vbfs vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpbfs vbf cp_enb vbfs vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wide diode, so that the tails below it stay saturated near 0.2 V
xnbfd vbf vbf vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpdbf vbf cp_enb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* off state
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

* Sources, 20% above the sinks at balance. The pulses deliver 10 to 30%
* less charge from the sources than from the sinks, so the common-mode
* amplifier then works near the middle of its range.
xsu tsu vpcm vdd vdd sky130_fd_pr__pfet_01v8 w=86 l=1 ad=24.9 as=24.9 pd=172.58 ps=172.58
xsd tsd vpcm vdd vdd sky130_fd_pr__pfet_01v8 w=86 l=1 ad=24.9 as=24.9 pd=172.58 ps=172.58

* x8 extension, seven x1 sources, switched in with cp_hi
xinvhi cp_hi cp_hib vdd vss pfdcp_inv wn=0.42 wp=0.84 l=0.15
xsu8 tsu8 vpcm vdd vdd sky130_fd_pr__pfet_01v8 w=602 l=1 ad=175 as=175 pd=1204.58 ps=1204.58
xsd8 tsd8 vpcm vdd vdd sky130_fd_pr__pfet_01v8 w=602 l=1 ad=175 as=175 pd=1204.58 ps=1204.58
xsu8s tsu cp_hib tsu8 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsd8s tsd cp_hib tsd8 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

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

* dump followers, 25 uA tails at x1
xfpa fpd  vcp   fpt vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
xfpb dumpp dumpp fpt vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
xfpc fpd  fpd   vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
xfpd dumpp fpd  vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
xfpt fpt  vbf   vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xfna fnd  vcn   fnt vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
xfnb dumpn dumpn fnt vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
xfnc fnd  fnd   vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
xfnd dumpn fnd  vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
xfnt fnt  vbf   vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* x8 tails. The followers must take up the source and sink difference
* that the common-mode loop leaves on the dump nodes between pulses.
xfpt8 fpt8 vbf vss vss sky130_fd_pr__nfet_01v8 w=280 l=1 ad=81.2 as=81.2 pd=560.58 ps=560.58
xfps8 fpt cp_hi fpt8 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xfnt8 fnt8 vbf vss vss sky130_fd_pr__nfet_01v8 w=280 l=1 ad=81.2 as=81.2 pd=560.58 ps=560.58
xfns8 fnt cp_hi fnt8 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Reservoirs hold the dump nodes while a pulse takes one of their two
* currents away, faster than the followers can respond.
xcdp dumpp vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcdn dumpn vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* ------------------------------------------------------------------
* Common-mode feedback
* ------------------------------------------------------------------

* vdd/2 reference, about 10 uA
xrtop vdd vref vss sky130_fd_pr__res_high_po_0p35 l=100
xrbot vref vss vss sky130_fd_pr__res_high_po_0p35 l=100

* One degenerated pair per side, so that the sum stays linear up to
* about 0.25 V of differential control a side.
xcma cmhi vcp  cmta1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcmb vpcm vref cmta2 vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcmc cmhi vcn  cmtb1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcmd vpcm vref cmtb2 vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 10 kOhm degeneration, at the generator's 1.41 um width
xcmra cmta1 cmta2 vss sky130_fd_pr__res_high_po_1p41 l=42.27
xcmrb cmtb1 cmtb2 vss sky130_fd_pr__res_high_po_1p41 l=42.27
* tails 25 uA each, diodes at L = 1 um like the sources
xcmta1 cmta1 vbf vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xcmta2 cmta2 vbf vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xcmtb1 cmtb1 vbf vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xcmtb2 cmtb2 vbf vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xcmdi vpcm vpcm vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xcmdh cmhi cmhi vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
* Cross-coupled loads at four fifths of the diodes raise the gain five
* times, because the pulses alone leave the sinks 20 to 30% ahead of the
* sources.
xcmxi vpcm cmhi vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1 ad=18.6 as=18.6 pd=128.58 ps=128.58
xcmxh cmhi vpcm vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1 ad=18.6 as=18.6 pd=128.58 ps=128.58

* Fine loop. vpcm sets both sources, so the common mode is held by the
* pulses themselves and no current reaches vcp or vcn in between.

* Coarse loop for presets. Each comparator trips when one diode carries
* 1.8 times its balanced current, and its pull devices are off inside
* that band.
xcmmh cmdown cmhi vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xcmrh cmdown vbf  vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xcmml cmup   vpcm vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xcmrl cmup   vbf  vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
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
* evaluation. On the drawn block it trips between 200 and 350 ps of
* offset at tt, ss_hot and ff_cold and at ss and -40 C. The delay is set
* for the drawn overlap (390 to 550 ps), so on this schematic alone,
* whose overlap is shorter, the window is wider.

* first of UP or DN (early), minimum NAND, its n stack split as in the
* reset gate
xpwa early upb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpwb early dnb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnwa1 early upb xw1a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnwb1 xw1a dnb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnwa2 early dnb xw1b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnwb2 xw1b upb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* evaluation delay, long devices. They are longer than first drawn
* because the drawn reset lines hold UP and DN together for about
* 450 ps at tt, where the schematic gave 176 ps.
xwd1 early wd1 vdd vss pfdcp_inv wn=0.42 wp=0.84 l=0.53
xwd2 wd1 wd2 vdd vss pfdcp_inv wn=0.42 wp=0.84 l=0.53
* shorter, to hold the threshold under 350 ps at ss_hot
xwd3 wd2 lateb vdd vss pfdcp_inv wn=0.42 wp=0.84 l=0.25
xwd4 lateb late vdd vss pfdcp_inv wn=0.42 wp=0.84 l=0.15

* early inverted, for the p-type stacks
xwd5 early earlyb vdd vss pfdcp_inv wn=0.42 wp=0.84 l=0.15

* set-clear latch, minimum pair so that either stack wins
xwlp1 wa wb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xwln1 wa wb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xwlp2 wb wa vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xwln2 wb wa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Each condition drives both latch nodes, an n-type stack pulling one
* down and a p-type stack pulling the other up. With the n-type stacks
* alone the pair needed up to 230 ps of overlap to flip at ss_hot, and
* the threshold moved past 400 ps.

* clear while early is high and late is not yet
xwc1 wa early xwc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwc2 xwc lateb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwc3 wb earlyb xwcp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwc4 xwcp late vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* set while early and late overlap
xws1 wb early xws vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xws2 xws late vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xws3 wa earlyb xwsp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xws4 xwsp lateb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwout wb pwin vdd vss pfdcp_inv wn=0.84 wp=1.68 l=0.15

.ends pfdcp
