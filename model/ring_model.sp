* ----------------------------------------------------------------------
* ring_model.sp  behavioural four-stage ring with band and control
* ----------------------------------------------------------------------
* Eight tanh transconductors into RC nodes. The speed factor scales drive
* and load together, so the swing stays fixed while the delay follows it.
* fbase, bandstep and kv are fitted to the osc bench's tuning table at tt
* (band 0 at 563 MHz and band 31 at 985 MHz with vcp = vcn, gain 0.38/V of
* f). kcal maps the speed factor onto frequency for these node values.

.subckt ring_model vdd vss vbring vcp vcn band4 band3 band2 band1 band0 s1p s1n outp outn
+ fbase=563e6 bandstep=1.0182 kv=0.38 kcal=1.1037

.param rload=2k cload=60f islope=0.1 drive={0.7*0.9/2k} latch={0.3*0.9/2k}

* band code and speed
bcode code vss v = 16*u(v(band4,vss)-0.9) + 8*u(v(band3,vss)-0.9) + 4*u(v(band2,vss)-0.9)
+ + 2*u(v(band1,vss)-0.9) + u(v(band0,vss)-0.9)
bspeed speed vss v = kcal * fbase * pwr(bandstep, v(code,vss)) * (1 + kv*(v(vcp,vss)-v(vcn,vss))/2) / 1e9
bmid mid vss v = v(vdd,vss)/2

* stages
bp1 vss s1p i = v(speed,vss)*(drive*tanh((v(mid,vss)-v(n4,vss))/islope) + latch*tanh((v(mid,vss)-v(s1n,vss))/islope) - (v(s1p,vss)-v(mid,vss))/rload)
bn1 vss s1n i = v(speed,vss)*(drive*tanh((v(mid,vss)-v(p4,vss))/islope) + latch*tanh((v(mid,vss)-v(s1p,vss))/islope) - (v(s1n,vss)-v(mid,vss))/rload)
bp2 vss p2 i = v(speed,vss)*(drive*tanh((v(mid,vss)-v(s1p,vss))/islope) + latch*tanh((v(mid,vss)-v(n2,vss))/islope) - (v(p2,vss)-v(mid,vss))/rload)
bn2 vss n2 i = v(speed,vss)*(drive*tanh((v(mid,vss)-v(s1n,vss))/islope) + latch*tanh((v(mid,vss)-v(p2,vss))/islope) - (v(n2,vss)-v(mid,vss))/rload)
bp3 vss p3 i = v(speed,vss)*(drive*tanh((v(mid,vss)-v(p2,vss))/islope) + latch*tanh((v(mid,vss)-v(n3,vss))/islope) - (v(p3,vss)-v(mid,vss))/rload)
bn3 vss n3 i = v(speed,vss)*(drive*tanh((v(mid,vss)-v(n2,vss))/islope) + latch*tanh((v(mid,vss)-v(p3,vss))/islope) - (v(n3,vss)-v(mid,vss))/rload)
bp4 vss p4 i = v(speed,vss)*(drive*tanh((v(mid,vss)-v(p3,vss))/islope) + latch*tanh((v(mid,vss)-v(n4,vss))/islope) - (v(p4,vss)-v(mid,vss))/rload)
bn4 vss n4 i = v(speed,vss)*(drive*tanh((v(mid,vss)-v(n3,vss))/islope) + latch*tanh((v(mid,vss)-v(p4,vss))/islope) - (v(n4,vss)-v(mid,vss))/rload)
cp1 s1p vss {cload}
cn1 s1n vss {cload}
cp2 p2 vss {cload}
cn2 n2 vss {cload}
cp3 p3 vss {cload}
cn3 n3 vss {cload}
cp4 p4 vss {cload}
cn4 n4 vss {cload}

* output taps
bop outp vss v = v(p3,vss)
bon outn vss v = v(n3,vss)
.ends ring_model
