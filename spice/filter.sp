* ----------------------------------------------------------------------
* filter.sp  differential second-order loop filter with preset
* ----------------------------------------------------------------------

* Single-ended equivalent R = 13 kOhm, C1 = 95 pF, C2 = 6 pF. C1 is placed
* between the plates as 47.5 pF, so its midpoint is a virtual ground for
* the differential control and it carries no common-mode current. The
* pump's common-mode feedback therefore sees only C2 on each side (12 pF
* in all) and the wire estimates, a single pole with no zero.
*
* Open loop at 25 uA with injection off:
*   L(s) = Icp Kvco (1 + s R C1) / (N s^2 (C1 + C2) (1 + s R Cs))
*   Cs = C1 C2 / (C1 + C2), zero 129 kHz, pole 2.17 MHz at tt
*
*   Kvco       N    crossover   phase margin
*   165 MHz/V  16   0.50 MHz    62.6 deg
*   165 MHz/V  12   0.65 MHz    62.1 deg
*   300 MHz/V  16   0.86 MHz    59.9 deg
*   300 MHz/V  12   1.09 MHz    56.5 deg
*
* At ss_hot R rises about 21% and C about 11%, which takes the last case
* to 1.19 MHz and 48.8 deg. The ff_cold passives raise every margin.

.subckt filter vss vcp vcn preset

* ----------------------------------------------------------------------
* Series resistors
* ----------------------------------------------------------------------
* 40 squares of 1 um poly, 13.05 kOhm at tt
xrp vcp plate_p vss sky130_fd_pr__res_high_po w=1 l=39
xrn vcn plate_n vss sky130_fd_pr__res_high_po w=1 l=39

* ----------------------------------------------------------------------
* Capacitors
* ----------------------------------------------------------------------
* C1 across the plates, 47.5 pF
xc1  plate_p plate_n sky130_fd_pr__cap_mim_m3_1 w=154  l=154

* C2 on each side, 6.0 pF
xc2p vcp     vss     sky130_fd_pr__cap_mim_m3_1 w=54.6 l=54.6
xc2n vcn     vss     sky130_fd_pr__cap_mim_m3_1 w=54.6 l=54.6

* ----------------------------------------------------------------------
* Preset switches
* ----------------------------------------------------------------------
* The plates are shorted as well as vcp to vcn, because C1 sits behind R
* (R C1 = 1.24 us) and would otherwise keep most of its charge.
* Both switches finish near vdd/2, where an NMOS at ss and -40 C is
* barely on, so the plate switch is 300 um wide to settle within 100 ns
* there. Off, its gate sits well below both plates, so it leaks only
* through its junctions.
xsc vcp     preset vcn     vss sky130_fd_pr__nfet_01v8 w=40  l=0.15 nf=8
+ ad=11.6 as=11.6 pd=80.58  ps=80.58
xsp plate_p preset plate_n vss sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=60
+ ad=87   as=87   pd=600.58 ps=600.58

* ----------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------
cwvcp   vcp     vss 20f  $ wire estimate
cwvcn   vcn     vss 20f  $ wire estimate
cwpp    plate_p vss 5f   $ wire estimate
cwpn    plate_n vss 5f   $ wire estimate
cwpre   preset  vss 10f  $ wire estimate

.ends filter
