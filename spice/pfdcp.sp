* ------------------------------------------------------------------
* pfdcp.sp  differential phase-frequency detector and charge pump
* ------------------------------------------------------------------

* ==================================================================
* Replica delay
* ==================================================================

* Copies of the injection generator's buffer, NAND and gate driver, the
* first two stages of its delay line, then the divider's stage-1 inverter
* and the back half of its retime flop. The two delay-line stages stand in
* for the gate driver and half the pulse width, and because they are the
* line's own devices and loads they follow the pulse width over the
* corners. They take the NAND's output, so the driver copy is only a load.
* The flop's output pull-down is gated by its own precharged node, so refr
* falls with the clock instead of waiting for a second edge. delay_length
* must equal the generator's own. Every device is six times its first
* width, because the drawn wiring loads each node with about 10 fF.
.subckt pfdcp_replica in out vdd vss delay_length=0.2

* reference buffer and early inverter
xb1p rn    in    vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.46 as=1.46 pd=10.66 ps=10.66
xb1n rn    in    vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
xb2p early rn    vdd vdd sky130_fd_pr__pfet_01v8 w=10.08 l=0.15 ad=2.92 as=2.92 pd=20.74 ps=20.74
xb2n early rn    vss vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.46 as=1.46 pd=10.66 ps=10.66

* NAND3 with its late and enable inputs held high
xnap pn    early vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.46 as=1.46 pd=10.66 ps=10.66
xna1 pn    early a1  vss sky130_fd_pr__nfet_01v8 w=7.56 l=0.15 ad=2.19 as=2.19 pd=15.7 ps=15.7
xna2 a1    vdd   a2  vss sky130_fd_pr__nfet_01v8 w=7.56 l=0.15 ad=2.19 as=2.19 pd=15.7 ps=15.7
xna3 a2    vdd   vss vss sky130_fd_pr__nfet_01v8 w=7.56 l=0.15 ad=2.19 as=2.19 pd=15.7 ps=15.7

* gate driver, load on pn only
xdrp gate  pn    vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdrn gate  pn    vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* delay-line stages
xh1p d1    pn    vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l={delay_length} ad=1.46 as=1.46 pd=10.66 ps=10.66
xh1n d1    pn    vss vss sky130_fd_pr__nfet_01v8 w=2.52 l={delay_length} ad=0.73 as=0.73 pd=5.62 ps=5.62
xh2p half  d1    vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l={delay_length} ad=1.46 as=1.46 pd=10.66 ps=10.66
xh2n half  d1    vss vss sky130_fd_pr__nfet_01v8 w=2.52 l={delay_length} ad=0.73 as=0.73 pd=5.62 ps=5.62

* stage-1 inverter and the clock gates it drives
* One gate stands in for the divider's other six clock devices (6.76 um),
* to hold the replica's device count, at six times that width. It carries
* no trim yet: the 24.4 um that centred the align bench on the schematic
* was dropped when the replica was widened, and the trim has not been set
* again on the extraction.
xckp clk   half  vdd vdd sky130_fd_pr__pfet_01v8 w=12    l=0.15 ad=3.48 as=3.48 pd=24.58  ps=24.58
xckn clk   half  vss vss sky130_fd_pr__nfet_01v8 w=6    l=0.15 ad=1.74 as=1.74 pd=12.58  ps=12.58
xcl  vss   clk   vss vss sky130_fd_pr__nfet_01v8 w=40.56 l=0.15 ad=11.76 as=11.76 pd=81.7 ps=81.7

* retime flop back half
xrp3 y     clk   vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.46 as=1.46 pd=10.66 ps=10.66
xrn2 y     vdd   m2  vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.46 as=1.46 pd=10.66 ps=10.66
xrn3 m2    clk   vss vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.46 as=1.46 pd=10.66 ps=10.66
xrp4 out   y     vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrn4 out   vdd   m3  vss sky130_fd_pr__nfet_01v8 w=8.4 l=0.15 ad=2.44 as=2.44 pd=17.38 ps=17.38
xrn5 m3    y     vss vss sky130_fd_pr__nfet_01v8 w=8.4 l=0.15 ad=2.44 as=2.44 pd=17.38 ps=17.38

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
* see two stages of delay. The input stages keep their first size, so
* refr and fb keep their first load, and the rest is three times wider.
.subckt pfdcp_split in outp outn vdd vss
* true leg, output stage sized for four clocked gates
xi1 in a vdd vss pfdcp_inv wn=0.84 wp=1.68 l=0.15
xi2 a outp vdd vss pfdcp_inv wn=3.78 wp=7.56 l=0.15

* complement leg
xi3 in b vdd vss pfdcp_inv wn=1.26 wp=2.52 l=0.15
* pass gate matched to one inverter delay
xtn b vdd outn vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtp b vss outn vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

.ends pfdcp_split

* Differential master or slave element with tail-biased cross-coupled
* pair, reset devices and dummy replicas. Follows "Fully differential,
* fully symmetrical phase-frequency detector (fd-PFD)", section 3.
.subckt pfdcp_latch d db q qb ck ckb r rb vbn vbp vdd vss
* clocked gates, stronger than the tail-limited pair
xt1n d ck q vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.46 as=1.46 pd=10.66 ps=10.66
xt1p d ckb q vdd sky130_fd_pr__pfet_01v8 w=10.08 l=0.15 ad=2.92 as=2.92 pd=20.74 ps=20.74
xt2n db ck qb vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.46 as=1.46 pd=10.66 ps=10.66
xt2p db ckb qb vdd sky130_fd_pr__pfet_01v8 w=10.08 l=0.15 ad=2.92 as=2.92 pd=20.74 ps=20.74

* cross-coupled pair, three times minimum
xp1 q qb tp vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
xn1 q qb tn vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xp2 qb q tp vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
xn2 qb q tn vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1

* tails, 60 uA each
xp3 tp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xn3 tn vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* reset, wide because in the slave it overpowers the open clocked
* gate until the master reset has passed the buffer
xp4 qb rb vdd vdd sky130_fd_pr__pfet_01v8 w=10.08 l=0.15 ad=2.92 as=2.92 pd=20.74 ps=20.74
xn4 q r vss vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.46 as=1.46 pd=10.66 ps=10.66

* dummy replicas of the reset devices, held off
xp5 q vdd vdd vdd sky130_fd_pr__pfet_01v8 w=10.08 l=0.15 ad=2.92 as=2.92 pd=20.74 ps=20.74
xn5 qb vss vss vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.46 as=1.46 pd=10.66 ps=10.66

.ends pfdcp_latch

* Differential buffer between master and slave
.subckt pfdcp_buf inp inn outp outn vbn vbp vdd vss
xpa outn inp tp vdd sky130_fd_pr__pfet_01v8 w=10.08 l=0.15 ad=2.92 as=2.92 pd=20.74 ps=20.74
xna outn inp tn vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.46 as=1.46 pd=10.66 ps=10.66
xpb outp inn tp vdd sky130_fd_pr__pfet_01v8 w=10.08 l=0.15 ad=2.92 as=2.92 pd=20.74 ps=20.74
xnb outp inn tn vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.46 as=1.46 pd=10.66 ps=10.66

* short tails, so that the slave charges its pump and reset loads in
* about 100 ps on the schematic
xpt tp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.25 ad=34.8 as=34.8 pd=240.58 ps=240.58
xnt tn vbn vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.25 ad=17.4 as=17.4 pd=120.58 ps=120.58

.ends pfdcp_buf

* Differential AND/NAND cell. The tails set the reset delay and so the
* overlap of UP and DN.
.subckt pfdcp_and a ab b bb y yb vbn vbp vdd vss wtn=2 wtp=4
* NAND of a, b
xpa yb a tp vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
xpb yb b tp vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
xna yb a x1 vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
xnb x1 b tn vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62

* NOR of ab, bb
xpc x2 ab tp vdd sky130_fd_pr__pfet_01v8 w=10.08 l=0.15 ad=2.92 as=2.92 pd=20.74 ps=20.74
xpd y bb x2 vdd sky130_fd_pr__pfet_01v8 w=10.08 l=0.15 ad=2.92 as=2.92 pd=20.74 ps=20.74
xnc y ab tn vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
xnd y bb tn vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62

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
* low blind and dead zone", section II). On the drawn block the overlap
* is 330 to 400 ps, against 215 ps on the schematic at tt.
xreset up upb dn dnb rst rstb vbn vbp vdd vss pfdcp_and wtn=120 wtp=240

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
xdrupn upb upn vdd vss pfdcp_inv wn=1.26 wp=7.56 l=0.15
xdrupbn up upbn vdd vss pfdcp_inv wn=1.26 wp=7.56 l=0.15
xdrdnn dnb dnn vdd vss pfdcp_inv wn=1.26 wp=7.56 l=0.15
xdrdnbn dn dnbn vdd vss pfdcp_inv wn=1.26 wp=7.56 l=0.15

* drivers of the PMOS pairs, fast fall, so that a pair crosses low
xdrupp upb upp vdd vss pfdcp_inv wn=3.78 wp=2.52 l=0.15
xdrupbp up upbp vdd vss pfdcp_inv wn=3.78 wp=2.52 l=0.15
xdrdnp dnb dnp vdd vss pfdcp_inv wn=3.78 wp=2.52 l=0.15
xdrdnbp dn dnbp vdd vss pfdcp_inv wn=3.78 wp=2.52 l=0.15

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
* evaluation. On the drawn block it trips below 200 ps on one side at tt
* and ss_hot, with the detector's offset of -30 to -40 ps, and between
* 200 and 350 ps at ff_cold.

* first of UP or DN (early)
xpwa early upb vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
xpwb early dnb vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
xnwa early upb xw1 vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
xnwb xw1 dnb vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62

* evaluation delay, at minimum length since the widened logic and its
* wiring moved the threshold past 350 ps
xwd1 early wd1 vdd vss pfdcp_inv wn=1.26 wp=2.52 l=0.15
xwd2 wd1 wd2 vdd vss pfdcp_inv wn=1.26 wp=2.52 l=0.15
xwd3 wd2 lateb vdd vss pfdcp_inv wn=1.26 wp=2.52 l=0.15
xwd4 lateb late vdd vss pfdcp_inv wn=1.26 wp=2.52 l=0.15

* early inverted, for the p-type stacks
xwd5 early earlyb vdd vss pfdcp_inv wn=1.26 wp=2.52 l=0.15

* set-clear latch, the smallest pair so that either stack wins
xwlp1 wa wb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xwln1 wa wb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xwlp2 wb wa vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xwln2 wb wa vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1

* Each condition drives both latch nodes, an n-type stack pulling one
* down and a p-type stack pulling the other up. With the n-type stacks
* alone the pair needed up to 230 ps of overlap to flip at ss_hot, and
* the threshold moved past 400 ps.

* clear while early is high and late is not yet
xwc1 wa early xwc vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xwc2 xwc lateb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xwc3 wb earlyb xwcp vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xwc4 xwcp late vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* set while early and late overlap
xws1 wb early xws vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xws2 xws late vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xws3 wa earlyb xwsp vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xws4 xwsp lateb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xwout wb pwin vdd vss pfdcp_inv wn=2.52 wp=5.04 l=0.15

.ends pfdcp
