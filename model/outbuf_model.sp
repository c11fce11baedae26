* ----------------------------------------------------------------------
* outbuf_model.sp  ideal differential-to-CMOS output stage
* ----------------------------------------------------------------------

.subckt outbuf_model vdd vss outp outn clk_out
bout drive vss v = v(vdd,vss)/2*(1+tanh((v(outp,vss)-v(outn,vss))/50m))
rout drive clk_out 100
.ends outbuf_model
