* ----------------------------------------------------------------------
* window_model.sp  ideal comparators on the control voltage
* ----------------------------------------------------------------------

.subckt window_model vdd vss vcp vbcmp win_hi win_lo
bhi win_hi vss v = v(vdd,vss)/2*(1+tanh((v(vcp,vss)-v(vdd,vss)*1.15/1.8)/5m))
blo win_lo vss v = v(vdd,vss)/2*(1+tanh((v(vdd,vss)*0.65/1.8-v(vcp,vss))/5m))
.ends window_model
