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

Every run below is a `signoff sim benches/crossings.toml BENCH --corner
CROSSING` on the schematic, of 2026-12-22 unless a note names another
run. The osc crossings slow_cold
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
| replica, divider | align (align_12_ps, _14, _16, limit 20 ps) | -21.56, -10.68, not finished (c) | +40.68, +33.22, +11.58 (c) | not run | not run |

(b) `signoff sim signoff/ilcm.toml inject --corner ss_hot --at temp=-40`
on 2026-12-23, schematic of commit 70b1877.
(c) Align bench of 2026-12-25 on the schematic of commit bc077f2, with
pfdcp's own bias line and the replica's trim gate at 26.55 um (section
4).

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

The alignment misses at fast_hot at N = 12 and 14, by up to 20.7 ps,
and at slow_cold at N = 12 by 1.6 ps on the other side of the grid.
N = 16 at slow_cold did not finish, because a tuning run's operating
point still fell back to a transient (section 4). The cases stand as
crossing-align-fast-hot and crossing-align-slow-cold in
`signoff/pending`.

The ringstart runs at slow_cold and slow_low_passives and the osc run at
fast_high_passives were stopped unfinished, after the ringstart run at
slow_cold had passed its 15-minute time-out on a loaded machine. They,
and the inject runs at the other three crossings, were not run again.

## 4. Alignment

The align bench belongs to the crossing configuration since commit
f1fb132, and `make crossings` runs it with the other benches. Its three
N run as separate processes. The runs of section 4.2 were made one N a
run (`ALIGN_N=N signoff sim benches/crossings.toml align --corner
CROSSING --out ...`), so that they could fill three ngspice processes
between both crossings. Each N is the same process as in the bench's
own run of all three. pfdcp is the schematic.

### 4.1 Bench mends

The bench as it stood (commit f1fb132) did not finish at slow_cold.
Every N fell back to a transient operating point in a tuning deck:
N = 12 in its window run at band 15 and 0.8666 V, N = 14 in its second
window run at band 22 and 0.8596 V, and N = 16 in its tuning sweep at
band 27. Every other tuning deck of that run needed source or true
gmin stepping. The run was stopped after 6 minutes. The align deck at
slow_cold, N = 16 (band 27, 0.878 V), run alone for 20 ps, fell back
as well. The attempts are listed below.

| Attempt | Commit | Change | Result |
|---|---|---|---|
| 1 | 7052000 | ring and divider nodesets and `.options rshunt=1e12` in the tuning decks, rshunt in the align deck | every operating point converged, but rshunt moved the figures (below) |
| 2 | bc077f2 | operating points seeded: a copy of each deck with rshunt runs one 1 ps step, and the deck itself runs without rshunt, with a nodeset on every node at the copy's values | N = 12 and 14 converged by source or true gmin stepping in every deck. N = 16 fell back in its second window run (band 27, 0.8724 V), after the first (0.8733 V) had converged by source stepping, and was stopped after 9 minutes in the fallback |

rshunt puts 1 TOhm from every node to ground. At -40 C its picoamperes
are likely more than the devices' own leakage on nodes that only weak
devices hold, such as the open band plates and their clamps, though the
node was not traced. With it in the measured decks slow_cold read -40.02 ps at
N = 12 and -30.84 ps at N = 14, against -21.56 and -10.68 ps with
seeded operating points. At ff_cold, N = 14 (`ALIGN_N=14 signoff sim
signoff/ilcm.toml align --corner ff_cold --schematic --samples 0`) it
read +20.41 ps, against +17.37 ps with the bench of commit 7523b12 (run
from a copy of that commit) and with the seeded bench of commit bc077f2
alike. The align deck of attempt 1 without its
rshunt read +17.23 ps, so the align deck's rshunt made the difference.
At tt attempt 1 read +6.31 and +4.43 ps at N = 12 and 14 (`signoff sim
signoff/ilcm.toml align --corner tt --schematic --samples 0`, one N a
run), against +6.31 and +4.48 ps with the bench of commit 53496f1, so
rshunt matters in the cold and not at 27 C. The figures of attempt 1
at the crossings are void and are not used.

At fast_hot the bench's 16 cycles do not settle. The ring starts 270
to 330 ps off the grid and closes only a fifth to a third of the
distance each reference cycle. A run whose five settled cycles drift by
more than 1 ps (mean of the last two less the mean of the first two) is
therefore run again to 48 cycles, with the tuning checked over the later
window, and a run still drifting after 48 cycles fails. The bench
prints the drift (align_N_drift_ps) and the number of cycles run
(align_N_cycles).

### 4.2 Runs

The figures of both crossings on commit bc077f2 are listed below. The
run time is that of the N's own run, from its start to its figure.

| Crossing | N | Alignment (ps) | Drift (ps) | Cycles | Band | Replica delay (ps) | Run time (min) |
|---|---|---|---|---|---|---|---|
| slow_cold | 12 | -21.56 | -0.08 | 16 | 15 | 749.13 | 7.6 |
| slow_cold | 14 | -10.68 | -0.10 | 16 | 22 | 749.46 | 8.4 |
| slow_cold | 16 | not finished | | | 27 | | stopped after 14.1 |
| fast_hot | 12 | +40.68 | -0.00 | 48 | 1 | 545.69 | 21.4 |
| fast_hot | 14 | +33.22 | +0.26 | 48 | 13 | 545.81 | 24.2 |
| fast_hot | 16 | +11.58 | +0.78 | 16 | 21 | 545.91 | 9.8 |

At slow_cold the injection is strong, so the ring comes within 2 ps of
its final offset in three cycles and then creeps away from the grid by
less than 0.05 ps a cycle. At fast_hot the first 16 cycles read
+23.63 ps at N = 12 and +27.65 ps at N = 14, still drifting 13.75 and
4.68 ps over their settled cycles. After 48 cycles N = 12 is flat to
0.02 ps over its last 15 cycles, and N = 14 still creeps by 0.08 ps a
cycle. The whole bench of attempt 1 at fast_hot, run as the crossings
target runs it (`signoff sim benches/crossings.toml align --corner
fast_hot`, commit 7052000, 23.4 minutes with the three N side by side),
read +40.69, +33.25 and +11.58 ps, so rshunt made no difference at
125 C.

### 4.3 Cause

At the slow corner the replica is 749 ps on the schematic at -40 C and
751 ps on the extraction at ss_hot, where the alignment reads -10.63 to
-17.70 ps, so the replica barely moves with temperature there while the
ring's locked edge comes earlier in the cold. At the fast corner the
replica grows by 96 ps from ff_cold (449 ps on the schematic) to
fast_hot, and the alignment at N = 14 still rises from +17.37 to
+33.22 ps. The two crossings lie 62 ps apart at N = 12, against the
limit's 40 ps window, so no trim gate holds both
(`doc/failures/pfdcp-replica-lag.md`, section 8).
