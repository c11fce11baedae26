# pfdcp: phase window's late side at 350 ps

## 1. Cause

In the sign-off run on a clean clone of commit 2fa6ace (2026-12-24) the
pwin bench on the extracted pfdcp read pwin_m350ps = 0 at ff_cold: with
fb 350 ps late the flag stayed low, where the row wants it high. Every
other pwin case passed at the three corners, and the pwinsync bench's
-350 ps case read 1 at ff_cold in the same run.

The model fits of that run place the window's thresholds at 299.4 ps
early and 350.5 ps late at tt, and at 326.5 ps early and 348.5 ps late
at ff_cold. The late side thus sits on the row's own 350 ps at every
corner with no margin, and the early side some 25 to 50 ps inside it.
Before pfdcp's vbp became a diode line of its own the late threshold
at tt was 350.3 ps (the committed typical parameters of commit d1bb63b),
so the new bias line moved it by 0.2 ps at tt; the earlier threshold at
ff_cold was not read, and the earlier pwin bench runs met the row there.

The evaluation delay (xwd1 and xwd2, l = 0.53 um) was lengthened when
the drawn reset lines held UP and DN together for about 450 ps at tt.
The window logic is the same for both sides, so the 25 to 50 ps between
the sides most likely comes from the drawn UP and DN paths; that was
not run apart.

## 2. Fix (not made)

The rows want the flag low within 200 ps and high from 350 ps. Centring
the thresholds in that span moves both by about 40 ps down, to about
260 ps early and 310 ps late at tt, which the evaluation delay gives
with its two long stages shorter (about 0.45 um in place of 0.53 um,
to be set by the pwin and detector benches at the three corners and at
ss and -40 C). pfdcp is drawn, so the layout script's device table
changes with the schematic and DRC and LVS run again. That change has
not been made or simulated; the row stays on the open list.
