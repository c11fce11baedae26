* ----------------------------------------------------------------------
* replica_model.sp  behavioural replica delay
* ----------------------------------------------------------------------
* delay is the replica block's ref to refr delay at tt, 577.50 ps in the
* align bench's N = 12 run on the extracted pfdcp of commit e6388a4
* (align_12_replica_ps).

.subckt replica_model vdd vss ref refr delay=577.5e-12

ain [ref] [refd] rep_adc
adelay refd refl rep_delay
aout [refl] [refr] rep_dac

.model rep_adc   adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
.model rep_delay d_buffer(rise_delay={delay} fall_delay={delay})
.model rep_dac   dac_bridge(out_low=0 out_high=1.8 t_rise=30e-12 t_fall=30e-12)
.ends replica_model
