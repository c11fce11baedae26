// ----------------------------------------------------------------------
// ilcm_osc.va  phase-domain ring with band, control and injection
// ----------------------------------------------------------------------

`include "disciplines.vams"
`include "constants.vams"

module ilcm_osc(vcp, vcn, b4, b3, b2, b1, b0, nsel1, nsel0, temp, inj, refstep, hsin, hcos, psi, bandf, freq);
inout vcp, vcn, b4, b3, b2, b1, b0, nsel1, nsel0, temp, inj, refstep, hsin, hcos, psi, bandf, freq;
electrical vcp, vcn, b4, b3, b2, b1, b0, nsel1, nsel0, temp, inj, refstep, hsin, hcos, psi, bandf, freq;

// tuning law at 27 C
parameter real vdd      = 1.8;
parameter real fref     = 50e6;
parameter real f_band0  = 560e6;
parameter real f_band15 = 690e6;
parameter real f_band31 = 950e6;
parameter real kv1      = 0.35;
parameter real kv2      = 0.0;

// temperature law, relative to 27 C
parameter real kt1      = 0.0;
parameter real kt2      = 0.0;

// correction per injection at -40, 27 and 125 C
parameter real inj_cold  = 0.6;
parameter real inj_room  = 0.6;
parameter real inj_hot   = 0.6;
parameter real inj_delay = 270e-12;
parameter real inj_width = 210e-12;
parameter real align     = 0.0;
parameter real pulsed = 0;

// low-pass on the band lines with injection on
parameter real band_tau  = 1e-6;
parameter real band_fast = 2e-9;

real code, band, on, vd, dt, lnf, f, n, c, lambda, gate, power, phase, shift, rate, pull, level;

analog function real logic;
    input v, vdd;
    real v, vdd;
    logic = 0.5 * (1 + tanh((v - vdd / 2) / 0.02));
endfunction

analog begin
    // band code and division ratio
    code = 16 * logic(V(b4), vdd) + 8 * logic(V(b3), vdd) + 4 * logic(V(b2), vdd)
         + 2 * logic(V(b1), vdd) + logic(V(b0), vdd);
    n = 12 + 2 * logic(V(nsel0), vdd) + 4 * logic(V(nsel1), vdd);
    on = logic(V(inj), vdd);

    // The logic fades a band step in by dithering the code, so the bank
    // sees the code through a low-pass while injection is on
    band = V(bandf);
    I(bandf) <+ 1e-9 * ddt(V(bandf));
    I(bandf) <+ -1e-9 * (code - band) * (on / band_tau + (1 - on) / band_fast);

    // ln f through the three fitted bands, quadratic in the code
    lnf = ln(f_band0) * (band - 15) * (band - 31) / (15.0 * 31.0)
        - ln(f_band15) * band * (band - 31) / (15.0 * 16.0)
        + ln(f_band31) * band * (band - 15) / (31.0 * 16.0);
    vd = (V(vcp) - V(vcn)) / 2;
    dt = V(temp) - 27;
    f = exp(lnf) * (1 + kv1 * vd + kv2 * vd * vd) * (1 + kt1 * dt + kt2 * dt * dt);

    // correction per injection, quadratic in temperature
    c = inj_cold * (dt) * (dt - 98) / (67.0 * 165.0)
      - inj_room * (dt + 67) * (dt - 98) / (67.0 * 98.0)
      + inj_hot * (dt + 67) * dt / (165.0 * 98.0);
    // A correction above one flips the error's sign and leaves |1 - c| of
    // it, and the averaged pull can only keep the magnitude
    c = min(c, 2 - c);
    c = min(max(c, 0.01), 0.99);
    lambda = -ln(1 - c);

    // Averaged pull, or one narrow pulse per reference period whose
    // area is one, so that a small error shrinks by 1 - c per injection
    if (pulsed > 0.5) begin
        phase = `M_TWO_PI * inj_delay * fref;
        level = 0.5 * (1 + (2 * V(hcos) * V(hcos) - 1) * cos(phase)
                         + 2 * V(hsin) * V(hcos) * sin(phase));
        power = 4 * ln(2) / pow(`M_PI * inj_width * fref, 2);
        gate = fref * sqrt(power * `M_PI) * pow(max(level, 0), power);
    end else
        gate = fref;
    shift = V(psi) - align * n * fref;
    pull = on * lambda * gate * sin(2 * `M_TWO_PI * shift) / (2 * `M_TWO_PI);

    // The detector saturates beyond one reference cycle, so the phase is
    // held there while the ring slips further, as a PFD forgets the cycles
    rate = f - n * fref - pull;
    if ((V(psi) > n && rate > 0) || (V(psi) < -n && rate < 0))
        rate = 0;

    // state in output cycles, scaled to keep the residual near one
    I(psi) <+ 1e-9 * ddt(V(psi) - n * fref * 1e-9 * V(refstep));
    I(psi) <+ -1e-9 * rate;
    V(freq) <+ f * 1e-9;
end
endmodule
