// ----------------------------------------------------------------------
// ilcm_filter.va  second-order loop filter with presets
// ----------------------------------------------------------------------

`include "disciplines.vams"

module ilcm_filter(vcp, vcn, zp, zn, preset);
inout vcp, vcn, zp, zn, preset;
electrical vcp, vcn, zp, zn, preset;

parameter real vdd  = 1.8;
parameter real r    = 13e3;
parameter real c1   = 95e-12;
parameter real c2   = 6e-12;
parameter real cw   = 5e-15;
parameter real gon  = 5e-3;

real g;

analog begin
    I(vcp, zp) <+ V(vcp, zp) / r;
    I(vcn, zn) <+ V(vcn, zn) / r;

    // C1 across the plates, single-ended equivalent c1
    I(zp, zn) <+ ddt(c1 / 2 * V(zp, zn));
    I(vcp) <+ ddt(c2 * V(vcp));
    I(vcn) <+ ddt(c2 * V(vcn));
    I(zp) <+ ddt(cw * V(zp));
    I(zn) <+ ddt(cw * V(zn));

    // presets
    g = gon * 0.5 * (1 + tanh((V(preset) - vdd / 2) / 0.02));
    I(vcp, vcn) <+ g * V(vcp, vcn);
    I(zp, zn) <+ g * V(zp, zn);
end
endmodule
