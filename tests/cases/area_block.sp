* area test block, written for tests/test_area.tcl
.subckt area_inv in out vdd vss wn=1
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={2*wn} l=0.15
.ends area_inv
.subckt area_block a y vdd vss
.param wide=2
x1 a b vdd vss area_inv wn={wide}
x2 b y vdd vss area_inv
xc y vss sky130_fd_pr__cap_mim_m3_1 w=9.7 l=9.7
xr a y vss sky130_fd_pr__res_high_po w=0.35
+ l=10
.ends area_block
