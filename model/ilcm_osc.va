// ----------------------------------------------------------------------
// ilcm_osc.va  phase-domain ring with band, control and injection
// ----------------------------------------------------------------------

`include "disciplines.vams"
`include "constants.vams"

module ilcm_osc(vcp, vcn, b4, b3, b2, b1, b0, nsel1, nsel0, temp, inj, refstep, hsin, hcos, psi, bandf, freq);
inout vcp, vcn, b4, b3, b2, b1, b0, nsel1, nsel0, temp, inj, refstep, hsin, hcos, psi, bandf, freq;
electrical vcp, vcn, b4, b3, b2, b1, b0, nsel1, nsel0, temp, inj, refstep, hsin, hcos, psi, bandf, freq;

// tuning law at 27 C, with each bank bit's share of the period span
parameter real vdd       = 1.8;
parameter real fref      = 50e6;
parameter real f_band0   = 560e6;
parameter real f_band15  = 690e6;
parameter real f_band31  = 950e6;
parameter real bank_bit0 = 0.032;
parameter real bank_bit1 = 0.065;
parameter real bank_bit2 = 0.13;
parameter real bank_bit3 = 0.26;
parameter real bank_bit4 = 0.513;
parameter real kv1       = 0.35;
parameter real kv2       = 0.0;

// temperature law at each fitted band, relative to 27 C
parameter real kt1_band0  = 0.0;
parameter real kt2_band0  = 0.0;
parameter real kt1_band15 = 0.0;
parameter real kt2_band15 = 0.0;
parameter real kt1_band31 = 0.0;
parameter real kt2_band31 = 0.0;

// correction per injection at -40, 27 and 125 C
parameter real inj_cold  = 0.6;
parameter real inj_room  = 0.6;
parameter real inj_hot   = 0.6;
parameter real inj_delay = 270e-12;
parameter real inj_width = 210e-12;
// width of the pull curve with the ring leading and lagging the injection
parameter real inj_lead  = 1e-6;
parameter real inj_lag   = 1e-6;
parameter real align     = 0.0;
parameter real pulsed = 0;

// low-pass on the band lines with injection on
parameter real band_tau  = 1e-6;
parameter real band_fast = 2e-9;

real code, band, on, vd, dt, lnf, f, n, c, lambda, gate, power, phase, shift, rate, pull, level, span;
real drift0, drift15, drift31;

analog function real logic;
    input v, vdd;
    real v, vdd;
    logic = 0.5 * (1 + tanh((v - vdd / 2) / 0.02));
endfunction

// share of the bank's period span switched by an integer code
analog function real bank_share;
    input k, w0, w1, w2, w3, w4;
    real k, w0, w1, w2, w3, w4;
    bank_share = (w0 * (k - 2 * floor(k / 2))
                + w1 * (floor(k / 2) - 2 * floor(k / 4))
                + w2 * (floor(k / 4) - 2 * floor(k / 8))
                + w3 * (floor(k / 8) - 2 * floor(k / 16))
                + w4 * (floor(k / 16) - 2 * floor(k / 32))) / (w0 + w1 + w2 + w3 + w4);
endfunction

analog function real bank_period;
    input b, f0, f31, w0, w1, w2, w3, w4;
    real b, f0, f31, w0, w1, w2, w3, w4, low, share;
    begin
        low = min(max(floor(b), 0), 30);
        share = bank_share(low, w0, w1, w2, w3, w4)
              + (bank_share(low + 1, w0, w1, w2, w3, w4) - bank_share(low, w0, w1, w2, w3, w4)) * (b - low);
        bank_period = 1 / f0 + (1 / f31 - 1 / f0) * share;
    end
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

    // The bank adds to the period bit by bit, and the drift and the
    // residual at band 15 are quadratic in the code on top of it
    dt = V(temp) - 27;
    drift0  = ln(1 + kt1_band0 * dt + kt2_band0 * dt * dt);
    drift15 = ln(1 + kt1_band15 * dt + kt2_band15 * dt * dt)
            + ln(f_band15 * bank_period(15, f_band0, f_band31, bank_bit0, bank_bit1, bank_bit2, bank_bit3, bank_bit4));
    drift31 = ln(1 + kt1_band31 * dt + kt2_band31 * dt * dt);
    lnf = -ln(bank_period(band, f_band0, f_band31, bank_bit0, bank_bit1, bank_bit2, bank_bit3, bank_bit4))
        + drift0 * (band - 15) * (band - 31) / (15.0 * 31.0)
        - drift15 * band * (band - 31) / (15.0 * 16.0)
        + drift31 * band * (band - 15) / (31.0 * 16.0);

    // the law is fitted over 0.25 V either side of vdd/2
    vd = min(max((V(vcp) - V(vcn)) / 2, -0.4), 0.4);
    f = exp(lnf) * (1 + kv1 * vd + kv2 * vd * vd);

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
    // The measured pull flattens beyond about 100 ps on either side, far
    // sooner than a sinusoid, so the sinusoid is narrowed by a window of
    // the fitted width on each side. Wide spans leave the sinusoid.
    shift = V(psi) - align * n * fref;
    if (sin(2 * `M_TWO_PI * shift) >= 0)
        span = inj_lead * n * fref;
    else
        span = inj_lag * n * fref;
    pull = on * lambda * gate * sin(2 * `M_TWO_PI * shift) / (2 * `M_TWO_PI)
         * exp(-(1 - cos(2 * `M_TWO_PI * shift)) / pow(2 * `M_TWO_PI * span, 2));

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
