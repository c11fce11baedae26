# align: tuning step on the preset's gain

## 1. Cause

The alignment testbench refined vcp with one secant step on the preset's gain and kept the better of the two free runs. The preset's gain is a chord from vdd/2 to vdd/2 + 150 mV, measured on 50 ns runs at a 20 ps largest step, while the refinement is measured over the settled window at the locked run's step. At tt and N = 12 (band 6) the chord gave 120.4 MHz/V (597.50 and 615.56 MHz), but the window frequency moved from 602.457 MHz at vcp = 0.9208 V to 597.906 MHz at 0.9004 V, a local slope of 223 MHz/V. The step therefore overshot from +0.409% to -0.349%, and the locked run at -0.349% slipped inside the window: alignment_12 read -47.99 ps with a spread of 716.82 ps (align bench, tt, schematic, 2026-12-23).

## 2. Fix

Two copies of the tuning run's loaded ring, 20 mV either side of the preset, run together in one deck to 100 ns at the locked run's largest step. Their frequencies from 50 to 100 ns give the local slope and level, and vcp starts from that line. The existing refinement then checks it over the settled window with the standalone tuning run, as before, and takes one more secant step on the local slope when the error is above 0.01%. At tt the ring ran 0.006% faster over the settled window than from 50 to 100 ns (602.422 and 602.457 MHz at band 6, 0.9208 V), inside that tolerance.
