# pfdcp: replica short of the injected ring's lag

## 1. Cause

Once the align bench tuned the ring within 0.02% (`align-tuning-gain.md`), every alignment figure sat on the same side. With the replica's clock gate at 12 um the sign-off run of 2026-12-23 (commit 458e4f6, schematic) read the figures below, all above the specification's 20 ps.

| Corner | align_12_ps | align_14_ps | align_16_ps |
|---|---|---|---|
| tt | +49.0 | +34.3 | +39.9 |
| ss_hot | +41.8 | +33.2 | +43.4 |
| ff_cold | +60.4 | +50.4 | +53.2 |

The replica copies gate delays, which scale with the process corner. The part it misses is the ring's own lag behind the middle of the pulse, a fraction of the output period, which the loop holds constant in time. A fixed gate load therefore cannot centre every corner. Widening the replica's clock gate moves the replica by 4.3 ps per um at tt, 5.0 at ss_hot and 3.7 at ff_cold (replica alone, ref to refr), a spread of 1.17 and 0.86 against tt. The best single width leaves about 21 ps at N = 12 (ff_cold against ss_hot) and at N = 14, which needs a smaller shift than N = 12.

## 2. Fix

- The replica's clock gate is widened from 12 to 24.1 um, about 52 ps more delay at tt.
- The divider carries an extra clock load switched in by nsel0 (0.42 um switch into a 1.5 um gate, the same on the s1n buffer's output), which moves fb about 10 ps later at N = 14 only. Its off switch adds 1.7 ps at the other N.

## 3. Runs

The clock gate at 22 um, before the divider load, gave the figures below (align bench, schematic, 2026-12-23), within 1 ps of the shift predicted from the replica alone. Only N = 12 at ff_cold missed.

| Corner | align_12_ps | align_14_ps | align_16_ps |
|---|---|---|---|
| tt | +5.97 | -8.65 | -2.38 |
| ss_hot | -8.67 | -17.26 | -5.83 |
| ff_cold | +23.43 | +13.53 | +16.65 |

The loop bench on the same netlists (single runs, 2026-12-23) moved as the table below shows. The static phase error now meets its 50 ps at every corner. The settled run still starts from a model state without the replica's error and drifts by 1.3 to 6.0 ps over its measured cycles, so the spur of those few cycles does not follow the smaller edge displacement.

| Corner | phase_error_ps, 12 / 22 um | spur_dbc, 12 / 22 um | settled_edge_disp_ps, 12 / 22 um | step_error_pct, 12 / 22 um |
|---|---|---|---|---|
| tt | 58.9 / 39.3 | -29.26 / -25.49 | 41.5 / 27.7 | 22.4 / 7.7 |
| ss_hot | 33.0 / 18.6 | -27.85 / -24.42 | 45.0 / 30.4 | 17.2 / 14.9 |
| ff_cold | 64.0 / 38.7 | -32.86 / -30.65 | 38.3 / 31.3 | 56.9 / 38.7 |

A second step widened the gate to 24.1 um and put a 0.42 um switch with a 1.5 um gate behind it on the divider's clock at N = 14. Short runs of the divider alone, driven by a ring-like clock, gave 8.9 ps for that load, but in the loaded ring it moved fb by 16 ps, and N = 14 read +25.7 ps at ff_cold (align bench, 2026-12-23). The gate behind the switch was removed, so the switch's own channel and stub are the load, and the clock gate was set to 24.4 um to balance N = 12 between ss_hot and ff_cold.

| Corner | align_12_ps | align_14_ps | align_16_ps |
|---|---|---|---|
| tt, 24.1 um with the 1.5 um gate | +0.03 | +1.52 | -8.20 |
| ss_hot, 24.1 um with the 1.5 um gate | -15.52 | -8.65 | -12.63 |
| ff_cold, 24.1 um with the 1.5 um gate | +18.43 | +25.73 | +11.56 |

The align bench on the final netlists is in section 4.

## 4. Final netlists

The align bench on commit 0b45249 (schematic, 2026-12-23) gave the figures below. Eight points are within 20 ps. N = 16 at ss_hot read +63.42 ps with a spread of 5.82 ps, at band 28 and a tuning error of -0.005%, the same band and tuning as the -12.63 ps of the run before, while the replica moved by about 1.5 ps between them. The raw offsets of fb against the replica output show why. The run before started at +2308 ps and settled towards +2487 ps (-13 ps from the 625 ps grid), while this run started at -2765 ps and was still rising by 1 ps a cycle at -2434 ps (+66 ps from the grid) when the window closed. The two runs locked on different injected crossings, and the two lock states lie about 80 ps apart instead of a whole number of half periods. So the alignment at ss_hot depends on which crossing the divider counts, and no fixed trim holds both states. The alignment rows stayed open until section 6 found that this run had started from a failed operating point.

| Corner | align_12_ps | align_14_ps | align_16_ps |
|---|---|---|---|
| tt | -1.19 | -7.72 | -9.42 |
| ss_hot | -17.03 | -17.42 | +63.42 |
| ff_cold | +17.28 | +15.51 | +10.50 |

## 5. Model

The model bench's detector fit places each fb edge at a nominal replica delay of 500 ps plus the case's offset and measures the real offset. With the replica near 545 ps at tt the cases at +-250 ps land at about +205 and -295 ps, so the phase window's threshold, taken between the largest offset read low and the smallest read high, came out at 250 ps instead of 300 ps, and det_offset at -21.7 ps instead of -17.7 ps. `model/typical_params.txt` was regenerated by the model bench at tt on commit 0b45249 with these values. Moving the nominal to 545 ps made ngspice's step collapse on the fb source at 42 ns, so it was put back. The pwin and pwinsync benches calibrate their own skew against the replica output, so their cases do not depend on that nominal. They were not run on these netlists outside the sign-off.

## 6. The N = 16 miss at ss_hot was a failed operating point

The +63.42 ps of section 4 did not come from the replica. A rerun of the align bench at ss_hot on commit 719c532 (2026-12-23) showed that the N = 16 run's operating point failed: dynamic and true gmin stepping and source stepping all failed, and ngspice fell back to a transient operating point, which had run for 12 minutes of CPU when the run was stopped after 23 minutes. That fallback drops the stage-1 `.ic` and starts the ring and the divider from whatever state the transient reaches, which is why the run locked on the other injected crossing. With N = 14's selection the same deck converged. Taking the divider's cells back out of the deck did not help, and neither did nodesets on the counter's outputs. Nodesets on the divider's two input inverters, at the state that the stage-1 `.ic` implies (clk low, its dummy high), let the operating point converge by source stepping in a short transient of the same deck.

The align deck now carries that nodeset beside the ring's (`spicerun::divider_nodeset`). The pull deck of the model fit did not fall back in the runs of this check, and was left without it. The align bench on commit ef06daa (schematic, 2026-12-23, `signoff sim signoff/ilcm.toml align --corner C`) gave the figures below. Every point is within 20 ps, and the N = 12 and 14 points are unchanged from section 4. The tightest point is N = 14 at ss_hot, 2.58 ps inside the limit.

| Corner | align_12_ps | align_14_ps | align_16_ps |
|---|---|---|---|
| tt | -1.19 | -7.72 | -9.34 |
| ss_hot | -17.03 | -17.42 | -13.88 |
| ff_cold | +17.28 | +15.51 | +10.50 |

The ss_hot align run took 9 minutes with its three N side by side. The fallback had made it the longest run of the sign-off, and it was the likely cause of the CI run that did not finish within its two hours.

## 7. Replica as its own block

The replica left pfdcp and became the block `replica` beside injgen
(commit c8efaa1), and pfdcp's reference input takes its output refr. Run
unchanged there, with its clock gate at 24.4 um, it read +3.39 ps at
N = 12 and -6.33 ps at N = 16 at tt, 3 to 5 ps above the figures of
section 6, because refr no longer carries pfdcp's internal wiring.

### 7.1 Stage check

Each stage was checked against the stage that it copies in injgen and in
the divider, by device kind, width, length and load. The table below
lists what was found and how it was mended.

| Stage | Copied from | Found | Mend |
|---|---|---|---|
| Reference buffer | injgen xbufp, xbufn | same devices and load | none |
| Early inverter | injgen xfastp, xfastn | early lacked the first delay-line stage's gates (0.84/0.42 um at delay_length) and carried 2 fF of wire for 1 fF | first delay-line stage copied as a load, wire 1 fF |
| NAND3 | injgen xandp1 to 3, xandn1 to 3 | one pull-up of three, pn wire 2 fF for 1 fF | wire 1 fF, the two off pull-ups left out (section 7.2) |
| Gate driver | injgen xdrvp, xdrvn | its output carried 2 fF and no switch gate | switch gate copied (switch_width, source and drain at vss) |
| Delay-line stages | injgen xdel1, xdel2 | same devices, d1 load the same | none. The second stage drives the clock inverter copy in place of the third stage, one of the two joins that cannot match |
| Clock inverter | divider xinclk | same devices | none |
| Clock load | the divider's clk | the six clock gates outside the copied back half (2.52 um p-type and 4.24 um n-type) stood as one n-type gate of 6.76 um, widened to 24.4 um as the trim, and the N = 14 switch was missing | p-type and n-type gates of those summed widths, the trim as a gate of its own, the N = 14 switch left out (section 7.2) |
| Retime back half | divider_back of xretime | same devices and loads | none |
| refr load | the divider's fb | 6 fF of wire for the fb buffer's first inverter (2.24/1.12 um) and 3 fF | that inverter copied, wire 3 fF |

### 7.2 Operating point

The first mended replica (commit f7a0975) made the align deck's
operating point fail at ss_hot, N = 16. Dynamic gmin, true gmin and
source stepping failed, and ngspice fell back to a transient operating
point, in which the run was stopped after 7 minutes. Operating points of
that deck alone (20 ps transients) converged by source stepping with the
replica of commit c8efaa1, and by true gmin stepping without the copy of
the off N = 14 switch, whose source floats. Without that copy the deck
of ss at -40 C, N = 12 still fell back. Without the NAND's two off
pull-ups as well (gate and source at vdd) every deck tried converged:
tt, N = 12, 14 and 16, ss_hot, N = 12, 14 and 16, ff_cold, N = 12, and
ss at -40 C, N = 12. Both copies are therefore left out. At the final
trim each of those decks still needs true gmin stepping after dynamic
gmin stepping fails, so the margin is small. The pull-ups'
drain junctions on pn were worth 8.5 ps of replica delay at ss_hot and
2.9 ps at ff_cold, which the trim takes up. With `.options rshunt=1e12`
(as in the loop deck) the failing decks converged with the copies in
place (ss_hot, N = 16, with both, and ss at -40 C, N = 12, with the
pull-ups), so the align deck's own operating point is fragile.

### 7.3 Trim placement

The trim stays a gate on the clock node. Short runs of the replica alone
(reference through two bench inverters, pfdcp on refr, schematic) gave
the delay that each micrometre of gate adds at each node, listed below.
The ring's lag that the trim stands for is about constant in time, so the
node whose delay grows least from ff_cold to ss_hot was kept.

| Node (gate type) | tt (ps/um) | ss_hot (ps/um) | ff_cold (ps/um) |
|---|---|---|---|
| clk (n) | 4.54 | 5.31 | 3.93 |
| clk (p) | 4.64 | 5.48 | 4.05 |
| half (n) | 12.86 | 18.36 | 9.29 |
| half (p) | 9.40 | 13.88 | 6.53 |
| y (n) | 9.05 | 12.98 | 6.52 |
| d1 (p) | 17.39 | 21.10 | 13.58 |

On the clock node a gate adds 5.93 ps/um at ss and -40 C and 3.96 ps/um
at ff, 125 C and 1.71 V. The clock gate's spread over the corners, 1.17
and 0.87 of tt, against a lag that does not scale, limits how far the
alignment can be centred.

### 7.4 Trim attempts

Each attempt below was run with the align bench on the schematic, one N
at a time (`ALIGN_N=N signoff sim signoff/ilcm.toml align --corner C
--schematic --samples 0`). Because refr does not feed back into the ring
or the divider, each run's fb timing also predicts the figure for any
other replica delay at that corner and N, and the next trim was set that
way.

| Attempt | Commit | Trim gate | Runs and figures (ps) |
|---|---|---|---|
| 1, replica as moved | c8efaa1 | 24.4 um, old stages | tt: +3.39 (N = 12), -6.33 (N = 16) |
| 2, mended stages | f7a0975 | 17.6 um | tt: -10.59 (N = 14). ss_hot: -22.17 (N = 12), N = 16 stopped in a failed operating point |
| 3, no N = 14 switch copy | 403753a | 16.4 um | ss_hot: -14.92 (N = 14), -16.93 (N = 16). ff_cold: +17.93 (N = 12) |
| 4, no off NAND pull-ups | 273e879 | 17.9 um | section 7.5 |
| 5, trim for fast devices hot | 365464f | 18.75 um | section 7.6 |
| 6, trim of attempt 4 | 7b33d36 | 17.9 um | the circuit of 273e879, so section 7.5 holds (sections 7.6 and 7.7) |

### 7.5 Runs at 17.9 um

The align bench on commit 273e879 gave the figures below. The replica
delay is the bench's align_N_replica_ps, the same within 0.5 ps at every
N. Every point at the three corners is within 20 ps, with 3.7 ps to
spare at ff_cold, N = 12.

| Corner | align_12_ps | align_14_ps | align_16_ps | Replica delay (ps) |
|---|---|---|---|---|
| tt | +0.89 | -4.91 | -9.08 | 534.0 |
| ss_hot | -13.27 | -13.29 | -15.29 | 700.4 |
| ff_cold | +16.29 | +15.63 | +10.01 | 419.7 |
| ss, -40 C (decks run by hand, below) | -4.86 | +18.44 | not run | 699.1 |
| ff, 125 C, 1.71 V, 16 cycles | +1.68 (spread 35.02) | +10.68 (spread 16.42) | +2.73 (spread 6.80) | 512.3 |

At ss and -40 C the bench's own runs spent their time in fallbacks
(section 7.7), so the align decks, at the bands and controls that their
tuning had found (band 15, vcp 0.8661 V at N = 12, band 22, vcp
0.8597 V at N = 14), were run by hand on these netlists. The N = 12 deck
is the bench's deck line for line, and the N = 14 deck adds
`.options rshunt=1e12`.

At ff, 125 C and 1.71 V the bench's 16 cycles do not settle. The ring
starts 270 to 360 ps off the grid and closes a fifth to a third of the
distance each reference cycle, so the five averaged cycles still rise by
2 to 10 ps a cycle. The N = 14 deck, run by hand to 28 cycles at the same
band and control, settled at +22.82 ps (its last five cycles within
0.33 ps), 2.8 ps over the limit.

### 7.6 Fast devices hot

From the fb timing of the runs at 17.9 um, a trim gate of 18.75 um
(commit 365464f) was predicted to put ff, 125 C and 1.71 V at N = 14 and
ss_hot at N = 16 both 19.5 ps from the grid. The bench at ss_hot, N = 16,
read -19.32 ps. The decks at ff, 125 C and 1.71 V, run by hand to
settling at the bands and controls of section 7.5, gave the figures
below.

| N | Cycles | Settled alignment at 18.75 um (ps) | Last five cycles |
|---|---|---|---|
| 12 | 44 | +32.44 | within 0.01 ps |
| 14 | 28 | +19.84 | rising 0.1 ps a cycle |
| 16 | 28 | +2.05 | within 0.51 ps |

N = 12 there settles 30 ps above N = 16 and 12 ps over the limit. The
ring closes only a fifth to a third of its distance to the grid each reference
cycle, against most of it within five cycles at tt, so the injection is
weak at that crossing and the locked crossing lags the pulse further. A
chain of copied gates cannot follow that, and a trim that brought N = 12
to 20 ps would put ss_hot, N = 16, near -35 ps. The trim was therefore
set back to 17.9 um (commit 7b33d36), centred on the three corners and on
slow devices cold, and the fast-hot points stay open. At 17.9 um the
N = 12 deck settled at +35.27 ps (44 cycles), N = 14 at +22.82 ps
(section 7.5) and N = 16 at +5.06 ps (28 cycles, still falling 0.2 ps a
cycle).

### 7.7 Slow devices cold

At ss and -40 C the bench's own runs stall in transient operating
points. The tuning decks carry no nodesets, and their operating point
failed in a window run at N = 12 (band 15, f7a0975's run, 15 minutes in
the fallback), in the first window run at N = 14 (band 22, 12 minutes)
and in a short run at N = 16 (band 27). A 20 ps transient of the N = 14
window deck fell back as it stands, converged without stepping with
`.options rshunt=1e12`, and converged by true gmin stepping with the
ring's and divider's nodesets of the align deck. On commit 7b33d36 the
N = 14 run finished its tuning, and then its align deck fell back too,
where the N = 12 align deck converges by true gmin stepping. That run
was stopped, and its align deck was run by hand with
`.options rshunt=1e12` added, whose operating point converged without
stepping. It read +18.44 ps (spread 0.73 ps, still falling 0.2 ps a
cycle), against -4.86 ps at N = 12, so slow devices cold hold the
limit with 1.6 ps to spare at N = 14. The N = 16 run on commit 7b33d36
spent 11 minutes in the fallback of a short tuning run at band 27, then
fell back again in a window run at band 27 and 0.8724 V, where it was
stopped after 8 minutes, so N = 16 at slow devices cold was not
measured.

### 7.8 Trim set against the detector's kick

The figures of sections 7.5 to 7.7 included a kick that pfdcp's
switching put on the ring's bias through the shared vbp line, about
-47 ps at tt on the schematic and -110 ps on the extraction. Once pfdcp
had its own gate line, the trim gate was set again at 26.55 um on the
extracted pfdcp (`bias-detector-kick.md`).

## 8. Crossings with pfdcp's own bias line

The align bench was run again at the crossings slow_cold (ss, high
passives, 1.71 V, -40 C) and fast_hot (ff, low passives, 1.71 V,
125 C) on commit bc077f2, with pfdcp's own vbp line and the trim gate
at 26.55 um, schematic pfdcp, from the crossing configuration
(`doc/crossings.md`, section 4, which gives the runs, their figures and
the bench's mends). The bench now seeds its operating points from a
copy of each deck with rshunt, because without that every N at
slow_cold fell back to a transient operating point, and rshunt left in
the measured decks moved the alignment by about -20 ps at slow_cold and
+3 ps at ff_cold. It also runs to 48 cycles where the settled cycles
still drift, which fast_hot needs at N = 12 and 14.

Sections 7.5 to 7.7 no longer describe the crossings. The figures on
commit bc077f2 are listed below against those of section 7.5 (17.9 um,
shared bias line).

| Crossing | align_12_ps | align_14_ps | align_16_ps | Replica delay (ps) |
|---|---|---|---|---|
| slow_cold, 26.55 um, own bias line | -21.56 | -10.68 | not finished | 749.1 |
| slow_cold, section 7.5 | -4.86 | +18.44 | not run | 699.1 |
| fast_hot, 26.55 um, own bias line | +40.68 | +33.22 | +11.58 | 545.7 |
| fast_hot, section 7.5, settled by hand | +35.27 | +22.82 | +5.06 | 512.3 |

The wider trim (8.65 um at 5.93 ps/um at slow_cold) makes the replica
50 ps longer there, and removing the detector's kick on the ring's bias
(section 7.8) moves the ring's edge later by about 33 ps at N = 12. At
fast_hot the replica is 33 ps longer and the kick was worth about 39 ps.

The two crossings now lie 62 ps apart at N = 12 and on opposite sides
of the grid, so no trim gate can hold both. At the clock gate's 3.96 and
5.93 ps/um of section 7.3, a trim that brought fast_hot, N = 12, within
20 ps would put slow_cold, N = 12, near -52 ps. The
replica delay is nearly the same at ss_hot and slow_cold (751 ps
extracted, 749 ps on the schematic), while the alignment moves from
-10.63 ps (ss_hot, N = 12, extracted) to -21.56 ps, so the ring's locked
edge comes earlier at -40 C with the same gates. At the fast corner the
replica grows by 96 ps from ff_cold to fast_hot on the schematic (449
to 546 ps), and at N = 14 the alignment still rises from +17.37 to
+33.22 ps. The part that moves is the ring's lag behind the injection
pulse, which follows the injection's strength (a correction of 116% a
cycle at slow_cold, a fifth to a third at fast_hot). Meeting the
crossings needs a replica delay that follows that strength, for example
a replica stage built from a loaded ring stage with a copy of the
injection switch on the ring's own bias, or a trim that the logic sets
by temperature. Neither has been tried.

## 9. Off copies back with rshunt, not taken

The two copies that section 7.2 left out were put back in the replica
on a branch (commit 4131944): the divider's N = 14 switch on the clock node, held
off, with its 0.5 fF stub, and the NAND's two off pull-ups with gate and
source at vdd. Every stage now copies the kind, width, length and load of
the stage it stands for, apart from the two joins of section 7.1. The
replica has 33 devices and 76 um2 of device area (30 and 75 before).

### 9.1 Operating point

The align deck carries `.options rshunt=1e12`, as the loop deck does,
which puts 1 Tohm from every node to ground (at most 1.9 pA at 1.89 V).
With it the operating point of every align deck listed in section 9.3
converged without the transient fallback. Dynamic gmin stepping
converged at ss_hot, N = 12, and at tt, N = 14. Every other align deck
needed true gmin stepping after dynamic gmin stepping failed, as did
every tuning deck of the same runs, which holds neither the replica nor
rshunt.

Two more decks hold the replica: the model fit's replica deck and its
pump decks (`tcl/model.tcl`), both with pfdcp, the bias block and the
filter. With the copies in place and without rshunt their operating
points converged at the three corners (without stepping at tt and
ss_hot, by dynamic gmin stepping at ff_cold), so they were left as they
are. The loop deck already carries rshunt.

### 9.2 Trim

The copies made the replica slower by 10.5 ps at ss_hot and 4.6 ps at
ff_cold in the align bench (align_N_replica_ps at 26.55 um, against the
sign-off run of commit 2fa6ace). Because refr does not feed back into
the ring or the divider, the fb timing of a run (its alignment plus its
replica delay) holds for any trim, and the trim was aimed from it. The
model fit's replica deck, run at 26.55 and 24.0 um with the copies in
place, gave the delay that each micrometre of trim gate adds, listed
below.

| Corner | Replica deck at 26.55 um (ps) | Trim gate (ps/um) | Align decks at 26.55 and 24.4 um (ps/um) |
|---|---|---|---|
| tt | 582.97 | 3.96 | not run |
| ss_hot | 759.92 | 4.66 | 4.65 (N = 16) |
| ff_cold | 461.67 | 3.37 | 3.37 (N = 14) |

The align decks of ss_hot, N = 16, and ff_cold, N = 14, were run again
with only the trim gate changed, and their fb timing stayed the same
within 0.01 ps. These two points remain the tightest. At 26.55 um they
read -28.08 and +15.96 ps, 44.04 ps apart against the rows' 40 ps. At
ss_hot, N = 16, the fb timing moved by 0.1 ps with the copies and
rshunt. At ff_cold it moved 3.6 ps later at N = 12 and 3.2 ps at
N = 14 (477.93 against 474.73 ps from the reference pin), but 0.1 ps at
N = 16, with the same bands, controls and tuning decks as the sign-off
run. Only rshunt and the copies differ between those decks, and the
copies change nothing but refr, which the trim runs show does not move
fb. rshunt moves the ring of ff_cold, N = 14, by -0.0017% (a tuning
window deck at band 9 and the align deck's control, 700.0172 MHz
without and 700.0059 MHz with it), while its tuning decks run without
rshunt. The sign-off run's own align deck of ff_cold, N = 14 (commit
2fa6ace, no copies, 26.55 um), run again with rshunt added, read
+20.56 ps against +17.35 ps, with its fb timing at 477.93 ps, the same
as with the copies. rshunt therefore makes the whole 3.2 ps shift at
that point. Tuning decks that carry the same rshunt as the align deck
would remove the mismatch between them, and were not run here. Without
the shift the two tightest points would balance at about 19.4 ps.

A narrower trim gate closes the gap between the two points by only
1.28 ps/um, since the gate's delay grows from ff_cold to ss_hot as the
copied stages' does (3.37 against 4.65 ps/um). The gate was set at
25.04 um (commit 6f4ed42), where the two points read -21.05 and
+21.06 ps, 1.05 ps outside the rows on both sides. No width of this gate
meets both rows. Meeting them needs a trim whose delay grows less from
ff_cold to ss_hot than a gate load on the clock does, or fb timing that
spans less over the corners.

### 9.3 Runs

The runs are listed below, all on the extracted pfdcp with the schematic
replica. A bench run is `ALIGN_N=N signoff sim signoff/ilcm.toml align
--corner C --samples 0 --out DIR`. A deck run is that run's own align
deck, with the tuning it found, run again by hand with only the trim
gate changed. The deck at 25.04 um equals the one the bench writes on
commit 6f4ed42, since the tuning decks do not hold the replica.

| Run | Commit | Trim (um) | Corner | N | Alignment (ps) | Spread (ps) | Replica delay (ps) | Minutes |
|---|---|---|---|---|---|---|---|---|
| bench | 4131944 | 26.55 | ss_hot | 16 | -28.08 | 2.39 | 762.17 | 16 |
| bench | 4131944 | 26.55 | ff_cold | 14 | +15.96 | 0.05 | 461.97 | 15 |
| deck of the sign-off run, rshunt added | 2fa6ace | 26.55, no copies | ff_cold | 14 | +20.56 | 0.05 | 457.37 | 12 |
| deck | 4131944 | 24.4 | ss_hot | 16 | -18.07 | 2.39 | 752.17 | 13 |
| deck | 4131944 | 24.4 | ff_cold | 14 | +23.21 | 0.05 | 454.73 | 11 |
| deck | 6f4ed42 | 25.04 | ss_hot | 16 | -21.05 | 2.39 | 755.14 | 14 |
| deck | 6f4ed42 | 25.04 | ff_cold | 14 | +21.06 | 0.05 | 456.87 | 13 |
| bench | 6f4ed42 | 25.04 | tt | 12 | +5.54 | 0.17 | 578.45 | 12 |
| bench | 6f4ed42 | 25.04 | tt | 14 | +3.93 | 0.33 | 578.56 | 14 |
| bench | 6f4ed42 | 25.04 | tt | 16 | -1.41 | 0.43 | 578.69 | 18 |
| bench | 6f4ed42 | 25.04 | ss_hot | 12 | -14.05 | 0.96 | 754.62 | 12 |
| bench | 6f4ed42 | 25.04 | ss_hot | 14 | -11.01 | 1.72 | 754.99 | 16 |
| bench | 6f4ed42 | 25.04 | ff_cold | 12 | +18.40 | 0.00 | 456.51 | 14 |
| bench | 6f4ed42 | 25.04 | ff_cold | 16 | +13.63 | 0.06 | 457.13 | 18 |

The bench runs of tt and ss_hot at N = 12 on commit 4131944 were
stopped after 3 minutes, once the trim could be aimed from the two runs
above. Every run shared the machine with other benches at a load of 11
to 14 on 8 cores, which sets the minutes. At ss_hot, N = 16, the last
five cycles still fall by 0.6 ps a cycle, as in the sign-off run of
commit 2fa6ace.

### 9.4 Outcome

The branch was not taken, because at its best trim two alignment rows
miss where the design without the copies meets them, and because the
shift that rshunt brings at -40 C (section 8) makes the align deck with
rshunt the wrong measure. The align bench's seeded operating point of
section 8 runs the measured deck without rshunt. With it the ff_cold,
N = 14 point would lose its 3.2 ps, and a trim of about 24.65 um would
place the two tightest points near -19.2 and +19.2 ps, inside the rows
by under 1 ps. That run has not been made, and the copies stay out.

