# injgen: injection moves the settled output edges

## Cause

A settled loop run at tt gave a static phase error of 2.2 ps but a reference spur of -29.9 dBc. Folded by their index within the reference period, one output edge per period sat 60 ps late and the next 18 ps late. The pulse (about 211 ps wide at tt) holds stage 1's differential voltage near zero, so the edges that leave the ring during and just after it are displaced even when the injection corrects no phase.

## Measurement

The alignment testbench now prints the largest displacement of the clk_out edges, folded by index over the settled cycles against a uniform grid (align_N_edge_disp_ps). The runs below are from the schematic at tt on 2026-12-22. The N = 16 runs used the testbench's tuning over the settled window, 10 reference cycles and the last 4 folded.

| Pulse and switch | N | Largest displacement | Profile |
|---|---|---|---|
| 0.2 um delay line, 3 um switch | 12 | 25.5 ps | |
| 0.15 um delay line, 3 um switch | 16 | 35.8 ps | +26 and +36 ps at edges 0 and 1, then a ramp from -27 to +25 ps |
| 0.2 um delay line, 2 um switch | 16 | 34.4 ps | +25 and +34 ps at edges 0 and 1, then a ramp from -28 to +26 ps |

With the sizes kept, N = 16, 16 reference cycles and the last 5 folded, the largest displacement was 31.8 ps at tt, 37.7 ps at ss_hot and 29.3 ps at ff_cold.

A shorter pulse and a smaller switch changed the profile by less than 2 ps. Most of it is a ramp of about 5 ps per output edge, so between injections the locked ring runs about 0.4% slower than the grid, although the same setting runs free within 0.06% of the target in the alignment deck. The cause of that slowing has not been traced. A likely one is the injection's disturbance of the ring's shared starved rails (vsr, vdr) or of the bias that the detector shares with the ring, which recovers over many output periods.

## Status

Not fixed. The pulse width (delay_length 0.2 um) and the switch (3 um) are kept, because neither change moved the displacement and both would lower the correction per injection, which is 59.8% at ss_hot.
