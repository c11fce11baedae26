// ----------------------------------------------------------------------
// ilcm_window.va  window comparators with hysteresis on vcp
// ----------------------------------------------------------------------

`include "disciplines.vams"

module ilcm_window(vcp, win_hi, win_lo);
inout vcp, win_hi, win_lo;
electrical vcp, win_hi, win_lo;

parameter real vdd     = 1.8;
parameter real hi_up   = 1.15;
parameter real hi_down = 1.14;
parameter real lo_up   = 0.66;
parameter real lo_down = 0.65;
parameter real tau     = 20e-9;
parameter real sharp   = 2e-3;

real rout, yhi, ylo, th_hi, th_lo;

analog begin
    rout = 10e3;

    // Each output feeds its own threshold back, which makes the pair bistable
    yhi = min(max(V(win_hi) / vdd, 0), 1);
    ylo = min(max(V(win_lo) / vdd, 0), 1);
    th_hi = hi_up - (hi_up - hi_down) * yhi;
    th_lo = lo_down + (lo_up - lo_down) * ylo;

    I(win_hi) <+ (V(win_hi) - vdd * 0.5 * (1 + tanh((V(vcp) - th_hi) / sharp))) / rout;
    I(win_hi) <+ ddt(tau / rout * V(win_hi));
    I(win_lo) <+ (V(win_lo) - vdd * 0.5 * (1 + tanh((th_lo - V(vcp)) / sharp))) / rout;
    I(win_lo) <+ ddt(tau / rout * V(win_lo));
end
endmodule
