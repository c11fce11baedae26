* ----------------------------------------------------------------------
* divider_model.sp  behavioural divide by 12, 14 or 16
* ----------------------------------------------------------------------
* XSPICE dividers on s1p. delay is the stage-1 edge to fb delay of the
* transistor divider (divcount bench at tt), put on the divider's own output.

.subckt divider_model vdd vss s1p s1n nsel1 nsel0 fb fbt delay=220e-12

* inputs
ain [s1p nsel1 nsel0] [clk sel1 sel0] div_adc

* three dividers and the select
a12 clk d12 div_by12
a14 clk d14 div_by14
a16 clk d16 div_by16
ainv1 sel1 sel1b div_inv
ainv0 sel0 sel0b div_inv
ause12 [sel1b sel0b d12] u12 div_and3
ause14 [sel1b sel0 d14] u14 div_and3
ause16 [sel1 d16] u16 div_and2
aor [u12 u14 u16] fbd div_or3
adelay fbd fbdel div_delay

* toggle
aone one div_one
atog one fbdel nodrive nodrive fbtd fbtb div_tff

* outputs
aout [fbdel fbtd] [fb fbt] div_dac

.model div_adc   adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
.model div_dac   dac_bridge(out_low=0 out_high=1.8 t_rise=40e-12 t_fall=40e-12)
.model div_by12  d_fdiv(div_factor=12 high_cycles=6 i_count=0 rise_delay=1e-12 fall_delay=1e-12)
.model div_by14  d_fdiv(div_factor=14 high_cycles=7 i_count=0 rise_delay=1e-12 fall_delay=1e-12)
.model div_by16  d_fdiv(div_factor=16 high_cycles=8 i_count=0 rise_delay=1e-12 fall_delay=1e-12)
.model div_inv   d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model div_and2  d_and(rise_delay=1e-12 fall_delay=1e-12)
.model div_and3  d_and(rise_delay=1e-12 fall_delay=1e-12)
.model div_or3   d_or(rise_delay=1e-12 fall_delay=1e-12)
.model div_delay d_buffer(rise_delay={delay} fall_delay={delay})
.model div_one   d_pullup
.model div_tff   d_tff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
.ends divider_model
