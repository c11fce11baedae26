# align: tuning step on the preset's gain

## 1. Cause

The alignment testbench refined vcp with one secant step on the preset's gain and kept the better of the two free runs. The preset's gain is a chord from vdd/2 to vdd/2 + 150 mV, measured on 50 ns runs at a 20 ps largest step. The refinement is measured over the settled window at the locked run's step, where the slope near the preset was 1.4 to 2.1 times the chord, so the step overshot at every N. The table below gives the two free runs of the align bench at tt (schematic, 2026-12-23) and the figures that followed.

| N | band | chord gain (MHz/V) | vcp, first and second run (V) | window frequency error, first and second run | local slope (MHz/V) | align_N_ps | spread (ps) |
|---|---|---|---|---|---|---|---|
| 12 | 6 | 120.4 | 0.9208, 0.9004 | +0.409%, -0.349% | 223 | -47.99 | 716.82 |
| 14 | 15 | 138.9 | 0.9556, 0.9190 | +0.726%, -0.303% | 197 | -14.07 | 603.47 |
| 16 | 22 | 159.4 | 0.9041, 0.8925 | +0.231%, -0.243% | 327 | +12.25 | 0.83 |

At N = 12 and 14 the locked run slipped inside the window, so those alignment figures do not describe the replica.

## 2. Fix

Two copies of the tuning run's loaded ring, 20 mV either side of the preset, run together in one deck to 100 ns at the locked run's largest step. Their frequencies from 50 to 100 ns give the local slope and level, and vcp starts from that line. The refinement then checks it over the settled window with the standalone tuning run, as before, and takes one more secant step on the local slope when the error is above 0.01%. The ring still creeps after 100 ns, by 0.006%, 0.016% and 0.027% from the 50 to 100 ns window to the settled window at N = 12, 14 and 16 (tt, the same at both vcp), and the line over 40 mV bends, so a second check can be needed.

## 3. Runs

The align bench at tt with the local line (schematic, 2026-12-23) gave the figures below. At N = 12 the line (597.967 and 606.085 MHz at 0.9008 and 0.9408 V) put vcp at 0.9108 V, which the window check read as +0.055%, and one secant step on the line's slope moved it to 0.9092 V and -0.006%. At N = 14 the two checks read -0.049% at 0.9268 V and +0.019% at 0.9289 V, so the second was kept, still above the 0.01% aimed at. At N = 16 they read +0.087% at 0.9004 V and -0.004% at 0.8982 V.

| N | band | vcp (V) | align_N_tuning_pct | align_N_ps | spread (ps) | edge displacement (ps) |
|---|---|---|---|---|---|---|
| 12 | 6 | 0.9092 | -0.006 | +49.03 | 0.05 | 30.06 |
| 14 | 15 | 0.9289 | +0.019 | +34.35 | 0.30 | 28.59 |
| 16 | 22 | 0.8982 | -0.004 | +39.88 | 0.39 | 30.86 |

With the ring tuned, the locked run holds its phase over the window. alignment_12 (+49.03 ps), alignment_14 (+34.35 ps) and alignment_16 (+39.88 ps) then all miss the specification's 20 ps on the replica's side. The -14.07 ps that met the row at N = 14 came from the slip, and the +12.25 ps at N = 16 from the ring running 0.231% fast.
