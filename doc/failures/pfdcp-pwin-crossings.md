# pfdcp: phase window threshold at the slow-cold crossing

## Cause

The phase window flag trips when UP or DN outlasts the reset overlap by
the evaluation delay, a chain of four inverters (two at 0.38 um, one at
0.25 um, one at 0.15 um) ahead of a set-clear latch. At slow devices,
high passives, 1.71 V and -40 C the chain and the latch are slow enough
that the threshold reaches 375 to 400 ps, so the flag stays low at the
+-350 ps offsets of the rows pwin_outside_350 and pwin_outside_m350. The
other crossings pass every pwin row with the committed sizes.

The runs below used the pwin bench's stimulus with finer offsets (25 ps
and then 10 ps steps), one deck for each polarity, on the committed
pfdcp and on three trial sizes of the delay chain. A threshold written
as 350-375 lies between the last offset read low and the first read high.

| Chain (xwd2, xwd3 lengths, um) | slow_cold + | slow_cold - | ff_cold + | ff_cold - | fast_hot | tt |
|---|---|---|---|---|---|---|
| 0.38, 0.25 (committed) | 375-400 | | 250-275 | | rows met | rows met |
| 0.38, 0.15 | 350-375 | | | 225-250 | | |
| 0.30, 0.15 | 310-320 | 300-310 | 200-210 | 200-210 | | |
| 0.34, 0.15 | rows met | rows met | rows met | rows met | 200 ps read high | rows met |

Shortening the chain moves every threshold down together. At 0.34 um the
slow-cold crossing and the three corners met every row, but at fast
devices, low passives, 1.71 V and 125 C the +-200 ps offsets then read
high. The threshold's spread over the whole range is wider than the
150 ps between the inside rows (200 ps) and the outside rows (350 ps),
so no length of this chain meets both ends.

## Fix

The committed chain sizes are kept, and the slow-cold case is kept as
rows of the pwin bench at ss_hot and -40 C. The runs above were made on
the earlier replica. With the replica of the same stages as the paths it
copies, the sign-off run on a clean clone of 2026-12-22 read pwin high at
+-350 ps and low at +-200 ps at ss, 1.71 V and -40 C, and met every pwin
row at tt, ss_hot and ff_cold, so the rows are met there. The margin is
not known, because the threshold was not swept on the new replica. A threshold delay whose spread over
process, supply and temperature is well under 1.5 times (a delay set by
a bias current and a capacitor, or one referred to the pump's own reset
overlap) is the fix that remains.

All runs were made on 2026-12-22 on the schematic, with
`signoff sim` on the crossing configuration `benches/crossings.toml`
(corners slow_cold and fast_hot) and on `signoff/ilcm.toml` (tt and
ff_cold).
