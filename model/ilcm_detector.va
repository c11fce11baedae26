// ----------------------------------------------------------------------
// ilcm_detector.va  averaged detector, pump, pwin and fbt
// ----------------------------------------------------------------------

`include "disciplines.vams"
`include "constants.vams"

module ilcm_detector(psi, nsel1, nsel0, cp_en, cp_hi, hsin, hcos, vcp, vcn, pwin, fbt, perr);
inout psi, nsel1, nsel0, cp_en, cp_hi, hsin, hcos, vcp, vcn, pwin, fbt, perr;
electrical psi, nsel1, nsel0, cp_en, cp_hi, hsin, hcos, vcp, vcn, pwin, fbt, perr;

parameter real vdd          = 1.8;
parameter real fref         = 50e6;
parameter real icp_x1       = 25e-6;
parameter real icp_x8       = 200e-6;
parameter real det_offset   = 0.0;
parameter real pwin_early   = 300e-12;
parameter real pwin_late    = 300e-12;
parameter real rep_delay    = 500e-12;
parameter real gcm          = 200e-6;

real n, te, x, icp, s, fbphase, room_p, room_n;

analog function real logic;
    input v, vdd;
    real v, vdd;
    logic = 0.5 * (1 + tanh((v - vdd / 2) / 0.02));
endfunction

analog begin
    n = 12 + 2 * logic(V(nsel0), vdd) + 4 * logic(V(nsel1), vdd);

    // fb against the replica-delayed reference, positive with fb early
    te = V(psi) / (n * fref);
    V(perr) <+ te * 1e9;

    // mean pump current over a reference period, zero at the offset
    x = min(max((te - det_offset) * fref, -1), 1);
    icp = logic(V(cp_en), vdd) * (icp_x1 + (icp_x8 - icp_x1) * logic(V(cp_hi), vdd));
    // The pump's output devices leave the controls 0.1 V from the rails
    room_p = x > 0 ? 0.5 * (1 + tanh((V(vcp) - 0.1) / 0.02)) : 0.5 * (1 + tanh((vdd - 0.1 - V(vcp)) / 0.02));
    room_n = x > 0 ? 0.5 * (1 + tanh((vdd - 0.1 - V(vcn)) / 0.02)) : 0.5 * (1 + tanh((V(vcn) - 0.1) / 0.02));
    I(vcp) <+ icp * x * room_p;
    I(vcn) <+ -icp * x * room_n;
    I(vcp) <+ -gcm * logic(V(cp_en), vdd) * (vdd / 2 - (V(vcp) + V(vcn)) / 2);
    I(vcn) <+ -gcm * logic(V(cp_en), vdd) * (vdd / 2 - (V(vcp) + V(vcn)) / 2);

    // phase window flag, each side with its own threshold
    V(pwin) <+ vdd * 0.5 * (1 + tanh((te - pwin_early) / 5e-12))
             + vdd * 0.5 * (1 + tanh((-te - pwin_late) / 5e-12));

    // fbt toggles on each fb edge, so it runs at half the reference. fb
    // meets refr, which trails the reference by the replica's delay.
    fbphase = `M_PI * (V(psi) / n - rep_delay * fref);
    s = V(hsin) * cos(fbphase) + V(hcos) * sin(fbphase);
    V(fbt) <+ vdd * 0.5 * (1 + tanh(s / 0.05));
end
endmodule
