# Model fit: assumed replica delay and a sinusoid for the pull

## 1. Cause

The model fit's pump deck placed each fb edge at an assumed replica delay
of 500 ps plus the cycle's offset. On the drawn pfdcp the replica then
inside it delayed refr by about 320 ps, so the cycles meant to sit at
zero offset sat at +181.6 ps. The window threshold was the midpoint of
the largest offset read low and the smallest read high with both sides
folded together, which gave exactly 125.0 ps from +181.6 and -68.5 ps.
The detector offset came from a single zero cycle whose charge window
held the cp_hi edge. On the extraction the fit read a detector offset of
246.5 ps against -32.5 ps from the detector bench, the model locked
outside its own window, and it found no lock within 60 us at any corner
(model bench, single runs started 2026-12-23 on commit 07ded50). The
design review, finding 4.5, gives the same numbers.

The replica is now its own block, and its delay on the schematic is
still not 500 ps. The fit below measured 530.0 ps at tt, 697.4 ps at
ss_hot and 415.3 ps at ff_cold, so an assumed delay would have moved the
zero cycles by -30, -197 and +85 ps (fb against refr) on the netlists
of commit c8efaa1.

The correction per injection was the slope of a sinusoid fitted through
twelve injections of one deck. The pull curve is not a sinusoid. At tt
the inject bench's curve reaches +73.7 ps at +100 ps of offset and
-34.5 ps at -100 ps. The fit gave 0.528 at 27 C on the schematic
(`model/typical_params.txt` of commit c8efaa1), where the local slope of
the curve at its stable point is 0.748, so the model's injection was
about 30% weak and the jitter budget read the weak value (design
review, finding 4.6).

## 2. Fix

- The fit measures the replica's delay at the corner (rep_delay), from
  the reference pin to refr with pfdcp as the load, and places fb at the
  measured delay plus each offset. The offsets are read back from refr
  and fb in the same run.
- The detector offset is the mean over three zero cycles at x8, each
  clear of the cp_hi edge, with two guard cycles around that edge.
- The phase window has a threshold on each side (pwin_early with fb
  early, pwin_late with fb late), from twelve offsets between 100 and
  600 ps on each side, and the detector model uses both.
- The correction per injection is the local slope of the inject bench's
  pull curve at its stable point, with two injections 10 ps either side
  of the zero, at -40, 27 and 125 C. The jitter budget takes that slope
  at the corner temperature without the averaged form's fold above one.
- The detector model's fbt follows fb at rep_delay after the reference
  edge.

The pump deck, then of 33 cycles, stopped at 512 ns at tt with its time
step too small (1.25e-23 s) at a reference edge, with trap, damped trap
(xmu = 0.4) and gear alike, while the flag latch and every monitored
node sat at a rail. With a 5 ps step in place of 10 ps it runs through,
in about 2 minutes.

## 3. Runs

The fit of the model bench (`signoff sim signoff/ilcm.toml model --corner
C --schematic --samples 0`, schematic netlists of commit c8efaa1 with the
fit of commit 5280051, 2026-12-24) gave the values below. The stable
point is the injection instant less the ring's crossing where the pull
is zero.

| Parameter | tt | ss_hot | ff_cold |
|---|---|---|---|
| rep_delay | 530.0 ps | 697.4 ps | 415.3 ps |
| det_offset at x8 (x1) | -16.0 (-17.8) ps | -22.5 (-29.5) ps | -11.9 (-13.4) ps |
| pwin_early, pwin_late | 203.7, 221.3 ps | 227.7, 272.3 ps | 205.3, 219.7 ps |
| correction at the corner temperature | 0.748 (27 C) | 0.529 (125 C) | 0.897 (-40 C) |
| stable point at the corner temperature | -22.7 ps | -24.8 ps | -21.2 ps |

The old fit on the schematic before the replica left pfdcp gave
det_offset -21.7 ps and pwin_thresh 250 ps at tt. The model's figures
on these fits are in `doc/model.md`, section 5. The fit was not run on
the extraction, because the drawn pfdcp is being redrawn.

The runs above used 33 pump cycles. Offsets of 100 and 600 ps either
side were appended after them, so that a window narrower than 150 ps or
wider than 450 ps is still bracketed. The model bench with the 37
cycles gave the same values and figures at tt (commit cd9c698) and at
ff_cold (commit 320e55f).
