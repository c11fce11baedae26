# Loop: model and transistors apart after the reference step

## 1. Failure

The model_agreement row holds the largest difference between the
model's and the transistors' output phase over the 15 cycles after a
200 ps reference step within 20% of the step. In the sign-off run of a
clean clone of commit 2fa6ace (loop bench, extracted pfdcp with its own
bias line) it read 19.67% at tt, 20.96% at ss_hot and 53.83% at
ff_cold. At tt and ff_cold the largest difference is in the first
cycle after the step, where the model moved the ring by 141 and 176 ps
and the transistors by 102 and 68 ps.

## 2. Cause

One injection moves the transistor ring far less at a 200 ps error than
the model's sinusoidal pull does. Decks of the model fit's pull curve,
run by hand from the fit folders of that sign-off run with the
injection placed at -250 to +300 ps, gave the one-pulse pull below
(offset from the free ring's crossing, stable point near -23 ps).

| Offset | tt | ss_hot | ff_cold |
|---|---|---|---|
| -150 ps | -38.5 ps | -23.8 ps | -54.3 ps |
| -100 ps | -34.5 ps | -26.2 ps | -42.3 ps |
| +100 ps | +73.7 ps | +58.1 ps | +105.8 ps |
| +150 ps | +75.7 ps | +69.6 ps | +68.2 ps |
| +200 ps | +70.6 ps | +67.1 ps | +69.3 ps |

The curve flattens at about 70 ps beyond +100 ps, where the sinusoid
with the same slope at the stable point still pulls 114 ps at tt and
146 ps at ff_cold. At ff_cold the transistors' first cycle after the
step moved by what one pulse pulls there, 68 ps.

At ss_hot the largest difference is in the fifth to tenth cycle. The
transistors' offsets were still swinging from the release of the held
start when the step came (doc/failures/loop-settled-start.md), and the
swing adds to their overshoot.

## 3. Attempts

Each figure below is step_error_pct with the cycle of the largest
difference. The offline runs rerun the model's step deck of that
sign-off run (`model_step.sp`, the model's settled state unchanged)
against the transistors' recorded response, so the transistor side is
the same in each.

| Attempt | tt | ss_hot | ff_cold |
|---|---|---|---|
| pfdcp sharing the ring's bias line, commits 6643d69 (tt) and b77702b (ss_hot), loop bench | 41.40 | 9.02 | stopped |
| pfdcp's own bias line, sign-off run of commit 2fa6ace | 19.67 (0) | 20.96 (5) | 53.83 (0) |
| the same step deck rerun offline, sinusoid | 19.67 (0) | | |
| pull window below, with the pump's charge as one pulse at the refr edge in place of the averaged current, offline | 15.70 (0) | 18.21 (10) | 45.66 (0) |
| pull window fitted on each side (inj_lead, inj_lag), offline | 12.42 (3) | 18.38 (10) | 36.07 (0) |
| pull window, loop bench of commit be7f9ac (second held round as well) | 12.30 (3) | | |

The pulsed pump moved the model's first cycle further, not less, and
was dropped. The pull window is kept (doc/model.md, section 3.1).

## 4. Fix

The model's pull is the sinusoid narrowed by a window whose width is
fitted on each side of the stable point, from a pull curve that now
reaches -150 and +200 ps. At ff_cold the window still leaves the
model's first cycle at 140 ps against 68 ps, because the measured curve
drops from 106 ps of pull at +100 ps to 68 ps at +150 ps, a step that
no single width follows, and the model's pump adds about 45 ps in that
cycle where the transistors add none.
