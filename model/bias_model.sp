* ----------------------------------------------------------------------
* bias_model.sp  ideal 10 uA references into kit diodes
* ----------------------------------------------------------------------

.subckt bias_model vdd vss bias_en vbn vbp vbcp vbcmp vbring
in  vdd vbn   10u
icp vdd vbcp  10u
icm vdd vbcmp 10u
ip  vbp vss   10u
ir  vdd vbring 10u
xn  vbn   vbn   vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
xcp vbcp  vbcp  vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
xcm vbcmp vbcmp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
xr  vbring vbring vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
xp  vbp   vbp   vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
.ends bias_model
