* ----------------------------------------------------------------------
* injgen_model.sp  behavioural edge-and-delay injection pulse
* ----------------------------------------------------------------------
* The switch is a gated conductance across stage 1. delay and width are
* fitted to the inject bench at tt (pulse centre 270 ps after ref, 210 ps
* wide).

.subckt injgen_model vdd vss ref inj_en s1p s1n delay=165e-12 width=210e-12 ron=300

ain [ref inj_en] [refd en] inj_adc
alate refd refl inj_width
ainv refl reflb inj_inv
apulse [refd reflb en] pulse inj_and
aout [pulse] [gate] inj_dac
bsw s1p s1n i = v(gate,vss)/1.8*(v(s1p,vss)-v(s1n,vss))/ron

.model inj_adc   adc_bridge(in_low=0.9 in_high=0.9 rise_delay={delay} fall_delay={delay})
.model inj_width d_buffer(rise_delay={width} fall_delay={width})
.model inj_inv   d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model inj_and   d_and(rise_delay=1e-12 fall_delay=1e-12)
.model inj_dac   dac_bridge(out_low=0 out_high=1.8 t_rise=30e-12 t_fall=30e-12)
.ends injgen_model
