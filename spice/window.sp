* ----------------------------------------------------------------------
* window.sp  control-voltage window comparators with hysteresis
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Comparator, out high when inp is above inn
* ----------------------------------------------------------------------
* Both comparators use an NMOS pair, because a PMOS pair at 2.5 uA needs
* up to 1.2 V of gate drive at -40 C and leaves no headroom above the
* lower threshold. The pair runs in weak inversion to keep its tail near
* saturation at 0.62 V. Every later current is a unit copy of a load
* current, so the trip point does not depend on the tail current.
* out is the push-pull stage itself, with 2.5 to 5 uA of drive, which
* gives edges of about 17 ns into a small gate.
.subckt window_comparator vdd vss inp inn vbcmp out

* input pair, weak inversion at 2.5 uA per side
xin_p    drain_p inp     tail vss sky130_fd_pr__nfet_01v8 w=40  l=1 nf=4
+ ad=11.6 as=11.6 pd=80.58 ps=80.58
xin_n    drain_n inn     tail vss sky130_fd_pr__nfet_01v8 w=40  l=1 nf=4
+ ad=11.6 as=11.6 pd=80.58 ps=80.58

* tail, half the 2/1 reference for 5 uA
xtail    tail    vbcmp   vss  vss sky130_fd_pr__nfet_01v8 w=1   l=1
+ ad=0.29 as=0.29 pd=2.58  ps=2.58

* diode loads
xload_p  drain_p drain_p vdd  vdd sky130_fd_pr__pfet_01v8 w=2   l=0.5
+ ad=0.58 as=0.58 pd=4.58  ps=4.58
xload_n  drain_n drain_n vdd  vdd sky130_fd_pr__pfet_01v8 w=2   l=0.5
+ ad=0.58 as=0.58 pd=4.58  ps=4.58

* cross-coupled loads, equal to the diodes for gain without hysteresis
xcross_p drain_p drain_n vdd  vdd sky130_fd_pr__pfet_01v8 w=2   l=0.5
+ ad=0.58 as=0.58 pd=4.58  ps=4.58
xcross_n drain_n drain_p vdd  vdd sky130_fd_pr__pfet_01v8 w=2   l=0.5
+ ad=0.58 as=0.58 pd=4.58  ps=4.58

* second stage, unit copies of the two load currents
xsource  out     drain_p vdd  vdd sky130_fd_pr__pfet_01v8 w=2   l=0.5
+ ad=0.58 as=0.58 pd=4.58  ps=4.58
xcopy    mirror  drain_n vdd  vdd sky130_fd_pr__pfet_01v8 w=2   l=0.5
+ ad=0.58 as=0.58 pd=4.58  ps=4.58
xdiode   mirror  mirror  vss  vss sky130_fd_pr__nfet_01v8 w=2   l=1
+ ad=0.58 as=0.58 pd=4.58  ps=4.58
xsink    out     mirror  vss  vss sky130_fd_pr__nfet_01v8 w=2   l=1
+ ad=0.58 as=0.58 pd=4.58  ps=4.58

cwtail   tail    vss 2f  $ wire estimate
cwdp     drain_p vss 2f  $ wire estimate
cwdn     drain_n vss 2f  $ wire estimate
cwout    out     vss 3f  $ wire estimate
cwmirror mirror  vss 2f  $ wire estimate
.ends window_comparator

* ----------------------------------------------------------------------
* Window
* ----------------------------------------------------------------------
.subckt window vdd vss vcp vbcmp win_hi win_lo

* Ladder, about 6 uA. The hysteresis comes from two short segments that
* the outputs short out, one at the foot for win_hi and one just above
* ref_lo for win_lo, because a resistor ratio does not move with
* temperature. Lengths include one poly head per resistor.
xrtop  vdd     ref_hi  vss sky130_fd_pr__res_high_po w=0.5 l=166.22
xrmid  ref_hi  mid_lo  vss sky130_fd_pr__res_high_po w=0.5 l=122.86
xrhlo  mid_lo  ref_lo  vss sky130_fd_pr__res_high_po w=0.5 l=8.57
xrbot  ref_lo  foot    vss sky130_fd_pr__res_high_po w=0.5 l=156.6
xrhhi  foot    vss     vss sky130_fd_pr__res_high_po w=0.5 l=8.57

* hysteresis switches, far below their 6.4 kOhm segments when on
xswlo  mid_lo  win_lo  ref_lo  vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2
+ ad=2.9  as=2.9  pd=20.58 ps=20.58
xswhi  foot    win_hi  vss     vss sky130_fd_pr__nfet_01v8 w=5  l=0.15
+ ad=1.45 as=1.45 pd=10.58 ps=10.58

* comparators
xhi vdd vss vcp    ref_hi vbcmp win_hi window_comparator
xlo vdd vss ref_lo vcp    vbcmp win_lo window_comparator

cwvcp    vcp     vss 5f   $ wire estimate
cwvbcmp  vbcmp   vss 10f  $ wire estimate
cwrefhi  ref_hi  vss 5f   $ wire estimate
cwreflo  ref_lo  vss 5f   $ wire estimate
cwmidlo  mid_lo  vss 2f   $ wire estimate
cwfoot   foot    vss 2f   $ wire estimate
cwhi     win_hi  vss 10f  $ wire estimate
cwlo     win_lo  vss 10f  $ wire estimate
.ends window
