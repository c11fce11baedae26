* ------------------------------------------------------------------
* pwinedge_cells.sp  stand-in cells for the pwinedge bench's test
* ------------------------------------------------------------------

* switch-like devices under the kit's names, for the bench's drivers
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=0.15 ad=0 as=0 pd=0 ps=0
bn d s i = v(d,s)*(1e-3*0.5*(1+tanh(20*(v(g,s)-0.9))) + 1e-9)
.ends sky130_fd_pr__nfet_01v8

.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=0.15 ad=0 as=0 pd=0 ps=0
bp d s i = v(d,s)*(1e-3*0.5*(1+tanh(20*(v(s,g)-0.9))) + 1e-9)
.ends sky130_fd_pr__pfet_01v8

.subckt bias vdd vss en vbn vbp vbcp vbcmp vbring
r1 vbn    vss 1k
r2 vbp    vss 1k
r3 vbcp   vss 1k
r4 vbcmp  vss 1k
r5 vbring vss 1k
.ends bias

.subckt filter vss vcp vcn preset
rp vcp plate_p 1k
cp plate_p vss 1p
rn vcn plate_n 1k
cn plate_n vss 1p
.ends filter

* The flag follows the trial offset itself, high outside the thresholds
* early_t (fb ahead) and late_t (fb behind) that the test sets.
.subckt pfdcp vdd vss refr fb vbn vbp vbcp cp_en cp_hi vcp vcn pwin
cr refr vss 5f
cf fb   vss 5f
rp vcp  vss 1meg
rn vcn  vss 1meg
bflag pwin vss v = {(offset < -early_t || offset > late_t) ? vdd : 0}
.ends pfdcp
