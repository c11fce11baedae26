* Written for tests/test_fold.tcl: three fingers of one nfet (one written
* drain and source the other way round), a pfet of another width on the
* same nets, a resistor and a wire capacitance
.subckt cell vdd vss a y
X0 y a vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.58 ps=5.16 w=1 l=0.15
X1 vss a y vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=5.16 as=0.145 ps=1.29 w=1 l=0.15
X2 y a vss vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=1.2k ps=1.5u
+ w=1 l=0.15
X3 y a vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=2 l=0.15
X4 a vss sky130_fd_pr__res_high_po_1p41 l=42.27
C0 y vss 1.5e-15
.ends
