# daeclk-ilcm runs at the crossings of the ranges

## 1. Crossings

The three sign-off corners pair slow devices with heat and the low
supply, and fast devices with cold and the high supply. The
specification's ranges also allow the pairings below, so each block's
shortest bench was run once at them, outside CI, with the configuration
`benches/crossings.toml` (`make crossings` repeats the whole set).

| Crossing | Process | Passives | Supply | Temperature |
|---|---|---|---|---|
| slow_cold | ss | high | 1.71 V | -40 C |
| fast_hot | ff | low | 1.71 V | 125 C |
| slow_low_passives | ss | low | 1.71 V | 125 C |
| fast_high_passives | ff | high | 1.89 V | -40 C |

## 2. Results

Every run below except the align row (note (c)) is a `signoff sim
benches/crossings.toml BENCH --corner CROSSING` on the schematic of
2026-12-22. The osc crossings slow_cold
and fast_hot are also rows of the sign-off (band_cover_slow_cold and
band_cover_fast_hot), and so are the divider and pwin cases marked as
rows. The table gives each bench's figures against its rows.

| Block | Bench | slow_cold | fast_hot | slow_low_passives | fast_high_passives |
|---|---|---|---|---|---|
| filter | preset (settle, ns) | 7.24 | 6.98 | 7.88 | 12.11 |
| window | thresholds (upper, lower trip rising, V) | 1.099, 0.623 | 1.099, 0.622 | 1.099, 0.622 | 1.215, 0.689 |
| outbuf | buffer (duty %, stretch 45 to 55) | 48.1 | 50.3 | 51.1 | 48.3 |
| divider | divcount (n16, n14, n12, n16_850, fbt_ok), first runs | 13, 12, 10, 13, 1 | 15.999, 14, 12, 15.999, 0 | 16, 14, 12, 16, 1 | 16, 14, 12, 16, 1 |
| divider | divcount after the mend (rows) | 16, 14, 12, 16, 1 | 16, 14, 12, 16, 1 | 16, 14, 12, 16, 1 | 16, 14, 12, 16, 1 |
| pfdcp | pwin (+-350 ps read high) | missed on the earlier replica (threshold 375 to 400 ps), met on the final one in the sign-off run (rows) | met | met | met |
| ring, bias | osc (cover_margin_pct) | +6.00 (row) | +4.62 (row) | -0.33 | not finished |
| ring | ringstart (cycles from both common-mode states and from rest) | not finished | 10, 10, 11 | not finished | not run |
| injgen | inject (correction_pct, pulse width) | 116%, 291 ps (b) | not run | not run | not run |
| replica, divider | align (align_12_ps, _14, _16), settled | -4.86, +18.44, not finished (c) | +35.27, +22.82, +5.06 (c) | not run | not run |

(b) `signoff sim signoff/ilcm.toml inject --corner ss_hot --at temp=-40`
on 2026-12-23, schematic of commit 70b1877.
(c) Align bench on the schematic of commit 273e879 (replica trim gate
17.9 um), one N at a time (`ALIGN_N=N signoff sim signoff/ilcm.toml
align --corner ss_hot --at temp=-40 --schematic --samples 0`, and
`--corner ff_cold --at temp=125 --at vdd=1.71` for fast_hot), because
`benches/crossings.toml` does not hold the align bench. The sign-off
corners carry the passives of their process, as the crossings slow_cold
and fast_hot do. At fast_hot the bench's 16 cycles do not settle (it
read +1.68, +10.68 and +2.73 ps, with spreads of 35.02, 16.42 and
6.80 ps), so the figures are its decks run by hand to settling at the
bands and controls that its tuning found (N = 12 to 44 cycles, N = 14
and 16 to 28). At slow_cold the bench's tuning runs fall
back to a transient operating point (section 3), so N = 12 is its align
deck run by hand at the band and control that an earlier run's tuning
found. At N = 14 the align deck fell back as well, and it was run by
hand with `.options rshunt=1e12` added. The N = 16 run was stopped in a
tuning run's fallback after 23 minutes. The runs are recorded in `doc/failures/pfdcp-replica-lag.md`,
section 7.

The window thresholds follow the supply, so at 1.89 V they sit at 1.215
and 0.689 V, which the osc bench's cover takes into account.

## 3. Cases mended or open

The divider's first runs missed at slow_cold because the bench counted fb
periods while the counter was still leaving its power-up state, and at
fast_hot because the fb toggle's dynamic nodes leaked over its long
phases. The bench and the toggle were mended
(`doc/failures/divider-crossings.md`), and the two crossings are now
rows of the sign-off.

The phase window threshold at slow_cold missed on the earlier replica
and is met with the final one (`doc/failures/pfdcp-pwin-crossings.md`).
The case is kept as two rows of the sign-off.

At slow_low_passives the low MIM capacitance speeds every band, and the
bottom band's lower window edge reaches 597 MHz, so 600 MHz lies in one
window only (cover -0.33%). No row can hold this case, because the
sign-off's corners pair passives with process, so it stands as
crossing-band-cover in `signoff/pending`.

The inject bench at slow_cold first stopped in its band search, because
its short tuning runs found no 13 ring edges at band 15 and vcp 0.855 V,
and the tuning procedure treats a ring that slow as an error. With the
line-placed band search of the tuning preset it found band 27 at
0.878 V, and one injection there corrects 116% of the offset, so the
ring is pulled past the injection instant (b). The pull at zero offset
is 62 ps there, against 13.8 to 20.1 ps at the three sign-off corners in
the sign-off run of 2026-12-23 (commit 458e4f6).

The alignment misses at fast_hot, where N = 12 settles +35.27 ps and N = 14
+22.82 ps from the half-period grid. The injection is weak there, so the
ring closes only a fifth to a third of its distance to the grid each reference
cycle and locks further behind the pulse, which a replica of gate delays
cannot follow. A trim late enough for N = 12 would put ss_hot, N = 16,
near -35 ps, so the trim is centred on the sign-off corners and the case
stands as crossing-align-fast-hot in `signoff/pending`. At slow_cold
the bench's window tuning runs fall back to a transient operating point.
A 20 ps transient of such a deck converged without stepping with
`.options rshunt=1e12`, and by true gmin stepping with the ring's and
divider's nodesets that the align deck carries, but the tuning decks
carry neither yet.

The ringstart runs at slow_cold and slow_low_passives and the osc run at
fast_high_passives were stopped unfinished, after the ringstart run at
slow_cold had passed its 15-minute time-out on a loaded machine. They,
and the inject runs at the other three crossings, were not run again.
