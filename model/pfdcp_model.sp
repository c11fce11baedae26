* ----------------------------------------------------------------------
* pfdcp_model.sp  behavioural detector, pump and phase window
* ----------------------------------------------------------------------
* Three-state PFD from XSPICE flip-flops. The pump is two controlled
* currents with a common-mode conductance to vdd/2. pwin samples UP or DN
* 450 ps after the first of them rises and holds until the next sample.

.subckt pfdcp_model vdd vss refr fb vbn vbp vbcp cp_en cp_hi vcp vcn pwin
+ overlap=150e-12 icp=25e-6 gcm=200e-6

* inputs
ain [refr fb] [refd fbd] pfd_adc

* detector
aone one pfd_one
aup one refd nodrive rst up upb pfd_dff
adn one fbd nodrive rst dn dnb pfd_dff
aand [up dn] rst pfd_reset

* phase window
aor [up dn] either pfd_or
alate either late pfd_window
aflag either late nodrive nodrive flag flagb pfd_dff

aout [up dn flag] [upa dna pwin] pfd_dac

* pump and common mode
bup vss vcp i = icp*(1+7*u(v(cp_hi,vss)-0.9))*u(v(cp_en,vss)-0.9)*(v(upa,vss)-v(dna,vss))/1.8
bdn vcn vss i = icp*(1+7*u(v(cp_hi,vss)-0.9))*u(v(cp_en,vss)-0.9)*(v(upa,vss)-v(dna,vss))/1.8
bcmp vss vcp i = gcm*(v(vdd,vss)/2 - (v(vcp,vss)+v(vcn,vss))/2)
bcmn vss vcn i = gcm*(v(vdd,vss)/2 - (v(vcp,vss)+v(vcn,vss))/2)

.model pfd_adc     adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
.model pfd_dac     dac_bridge(out_low=0 out_high=1.8 t_rise=30e-12 t_fall=30e-12)
.model pfd_one     d_pullup
.model pfd_dff     d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
.model pfd_reset   d_and(rise_delay={overlap} fall_delay=1e-12)
.model pfd_or      d_or(rise_delay=1e-12 fall_delay=1e-12)
.model pfd_window  d_buffer(rise_delay={overlap+300e-12} fall_delay={overlap+300e-12})
.ends pfdcp_model
