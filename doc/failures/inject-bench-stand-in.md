# injgen: injection measured on a stand-in stage

## Cause

The injection testbench drove two kit inverters from the switch nodes and held them at the rails. The switch therefore saw about 1.3 V of gate overdrive, while in the ring stage 1 sits near mid-supply and the switch sees about 0.25 V at ss_hot and about 0.1 V at ss, 1.71 V and -40 C. The testbench gave the pulse width and delay, but said nothing about how much phase one injection corrects on the real ring, which sets the injection bandwidth and the loop's jitter budget.

## Fix

The testbench (`benches/inject.tcl`) now runs the generator on the real ring with its real loads (bias, ring, divider and the output buffer into 220 fF) at the 800 MHz setting of the corner, found with the band and vcp search of `tcl/tuning.tcl`. A free run without any reference edge gives the ring's own rising crossing of stage 1 after 20 ns. One reference edge is then placed so that the middle of the gate pulse lands at a given offset from that crossing, and the phase pulled is the mean shift of the ring's crossings from 2 ns after the injection to 28 ns, against the free run. The procedure is `inject::pull` in `tcl/inject.tcl`, which the model's fit also calls.

The results at tt (27 C, 1.8 V), ss_hot (125 C, 1.71 V) and ff_cold (-40 C, 1.89 V) are in the table below, from runs of the testbench on the schematic on 2026-12-22 (tt from the same procedure run by hand with the corner's model header). The correction per injection is the slope of the pulled phase over the offsets within 25 ps of zero.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| inj_width_ps | 214.2 | 282.6 | 164.7 |
| inj_delay_ps | 264.4 | 357.7 | 201.2 |
| correction_pct | 96.5 | 59.8 | 146.9 |
| pulled phase at -100, -50, -25 ps | -45.1, -17.4, 3.9 | -29.8, -11.2, 2.3 | -76.5, -20.2, 17.6 |
| pulled phase at 0, 25, 50, 100 ps | 27.9, 52.2, 74.5, 109.0 | 17.1, 32.2, 46.3, 65.5 | 55.8, 91.1, 122.6, 176.4 |

Note that an injection centred on the crossing still delays the ring, by 28 ps at tt, 17 ps at ss_hot and 56 ps at ff_cold. The pulse holds stage 1 near zero for its whole width, so the ring settles with its crossing after the middle of the pulse, by about 29 ps at tt and ss_hot and 37 ps at ff_cold, and the replica path must include that lag. At ff_cold one injection corrects more than the whole offset (146.9%), so the locked phase overshoots from cycle to cycle. It still converges below 200%, but the margin is small, and the pulse at ff_cold is the first thing to weaken if the loop rings there.
