* ----------------------------------------------------------------------
* filter_model.sp  ideal second-order filter with presets
* ----------------------------------------------------------------------

.subckt filter_model vss vcp vcn preset r=13k c1=95p c2=6p

r1p vcp zp {r}
c1p zp vss {c1}
c2p vcp vss {c2}
r1n vcn zn {r}
c1n zn vss {c1}
c2n vcn vss {c2}

* presets
sctl vcp vcn preset vss flt_switch
splate zp zn preset vss flt_switch
.model flt_switch sw(vt=0.9 vh=0.1 ron=200 roff=1e12)
.ends filter_model
