# Operating points that fell back to a transient

## 1. Cause

The CI run of the final netlists (commit 719c532) did not finish within
its two hours. Single runs at one corner each, on 2026-12-23, found three
decks whose operating point failed at slow corners. In each, dynamic gmin
stepping, true gmin stepping and source stepping failed, and ngspice fell
back to its transient operating point, which lets the ring run freely,
drops the `.ic` on stage 1 and returns the circuit in whatever state the
transient reaches.

- The align bench's N = 16 run at ss_hot had spent 12 minutes of CPU in
  the fallback when it was stopped after 23 minutes. The run of section 4
  of the replica lag note, which read +63.42 ps, had started from such a
  state (`doc/failures/pfdcp-replica-lag.md`, section 6).
- The loop bench at ss_hot spent 19 minutes in its 40 ns start-up run
  (`first`) and was still in the fallback of its acquisition run after
  10 minutes, when it was stopped. The runs at tt and ff_cold converged
  by true gmin stepping after dynamic gmin stepping failed, so their
  operating points were already near the edge.
- The osc bench at ss_hot and -40 C (the band_cover_slow_cold row) fell
  back once, in the first transient after its 700 MHz search, and had run
  for 29 minutes (19 minutes of CPU) when it was stopped. Its other 70-odd
  transients converged.
- The loop bench's settled start-up run at ss_hot, from the model's
  settled control voltages, fell back again with `rshunt` alone (below).

The earlier fallback of the model fit's cold pull run is described in
`doc/failures/model-pull-cold-op.md`. The same search of the logs of
every bench at tt, of the model, divcount, inject, pwin, ringstart,
drift, preset, thresholds and buffer benches at ss_hot and ff_cold, and
of the detector, osc and pwinsync benches at ff_cold found no other
fallback. The osc runs at ss_hot were stopped unfinished when the -40 C
one was found in its fallback.

## 2. Fix

- Align deck: nodesets on the divider's input inverters at the state that
  the stage-1 `.ic` implies (clk low, its dummy high), beside the ring's.
  Tried on the failing deck in a 20 ps transient: nodesets on the
  counter's outputs did not help, nor did taking out the N = 14 clock
  switch; the inverters' nodesets converged by source stepping.
- Loop deck: `rshunt=1e12`, 1 Tohm from every node to ground. Tried on
  the failing start-up deck in a 20 ps transient: the ring and divider
  nodesets (with the `xdut.` prefix), `itl1=1000` and stepped gmin and
  source stepping (`gminsteps=30 srcsteps=30`) all still fell back;
  `rshunt` of 1e12 or 1e10 converged by true gmin stepping. At 1.8 V it
  draws at most 1.8 pA a node.
- Loop deck, second step: the ring's and divider's nodesets (with the
  `xdut.` prefix) beside `rshunt`. Tried in 20 ps transients of the
  failing settled start-up deck at ss_hot, and of the start-up and
  acquisition decks at ss_hot and the settled start-up decks at tt and
  ff_cold: all converged by true gmin stepping. `rshunt=1e9` alone also
  converged, and was not taken.
- osc deck, first try: `rshunt=1e12`. The whole deck at ss_hot and -40 C
  ran in 257 s with no fallback and gave cover_margin_pct 5.96249 (with
  the divider's nodesets in its place it fell back once, briefly, and
  gave 5.96247; 6.0052 in the osc bench's run on the netlists of
  2026-12-22, `doc/failures/osc-bench-run-time.md`). But in the CI run of
  commit 0e8b315 the same option made the ff_cold run fall back in its
  window run and again in its band 0 pilot run, which was still in the
  fallback after 39 minutes; rerun alone with `rshunt` and a short
  fallback it fell back 37 times, while without `rshunt` it fell back
  in none.
- osc deck, as kept: no `rshunt`, and `optran 1 1 1 1n 20n 0`, so that a
  failed operating point falls back to a transient of 20 ns instead of
  ngspice's default 10 us. Run alone, the ss_hot deck at -40 C took 245 s
  with no fallback and gave cover_margin_pct 5.9723, and the ff_cold
  deck of that CI run took 396 s with no fallback and gave 6.2045.
- `spicerun::finish` now writes a line to the bench's log whenever a run
  falls back to a transient operating point.

## 3. Runs

Align bench after the fix (commit ef06daa, schematic): every point within
20 ps at the three corners (replica lag note, section 6). Loop bench
after the fix: the figures are in `doc/loop.md`, section 6.

## Operating point and the redrawn window delay

With the window's evaluation delay at 0.5 um the extracted pfdcp lists
its devices in another order. In the clean-clone CI run of commit
e5ca304 the loop deck's start-up run at ss_hot (`held_coarse_0_first`)
failed dynamic gmin, true gmin and source stepping under KLU and fell
back to a transient operating point, which had run 25 minutes when the
run was stopped. Run alone, the same deck still failed under KLU with
gminsteps and srcsteps at 100, with itl1=1000, with abstol=1e-10 and
vntol=1e-5, with gmin=1e-10 and without rshunt, and converged with the
default sparse solver without stepping (its tt start-up took 59.8 s
against 51.1 s with KLU). In the clean-clone CI run of commit 0e8bbd3,
with the sparse solver in the loop deck, the start-up runs converged
but three of the five coarse held runs at ss_hot and one at ff_cold fell
back, each for over 20 minutes, and the run was stopped. The window
change was taken back and KLU restored
(doc/failures/pfdcp-pwin-late-margin.md, section 4). An operating
point that does not hang on the device order, for example one seeded
from a converged start-up run of the same corner, is still to be found.

## Seeded operating points on the folded extraction

Seeding every loop deck from a copy that takes its .ic lines as
nodesets (commit 3bcb227) put the copy's values on every node, the
ring's too. The copy's ring sits at its balanced point near vdd/2,
where the deck's .ic holds the first stage at the rails and the deck's
own nodesets put the other stages in the state that this implies. On
commit 9ad899b (single loop runs of 2026-12-25 at ff_cold, folded
extraction) the fifth coarse held deck (control +4.1 mV, common mode
0.945 V) failed dynamic gmin, true gmin and source stepping and had sat
20 minutes in the transient operating point when it was stopped.
ngspice's transient operating point runs 10 us of the circuit by
default (optran 1 1 1 100n 10u), here the free ring, so such a run never
ends in useful time and drops the .ic state where it does.

Leaving the seed off the ring's and the injection generator's nodes
alone (keeping the deck's own nodesets) converged that deck but not the
fourth coarse deck of the next try, which had converged with the seed on
every node. Leaving it off the ring and every block that the ring drives
(injection generator, divider, output buffer, fb, fbt and clk_out)
converged both, and all 46 held decks of the three corners' runs of that
day in true or dynamic gmin stepping, run offline to their operating
point. A held deck at tt that converged both ways reached the same
operating point within 1 uV.

Fix (commit 126d5c1): `spicerun::with_seed` leaves the ring and the
blocks that it drives free of the seed first, and `spicerun::finish_seeded`
runs a deck whose operating point failed again with the seed on every
node, keeping the first try's log. Every seeded deck turns ngspice's
transient operating point off (optran 1 1 1 0 0 0), so a failed
operating point is an error at once. `tests/test_spicerun.tcl` covers
both ways and the second try.
