# daeclk-ilcm loop bench

## 1. Design

The loop bench (`benches/loop.tcl`) closes the whole multiplier at 800 MHz
(N = 16) with every analog block on transistors, and takes its figures
from transistor runs with the loop model beside them. Settling with
injection on takes three time constants of about 75 to 110 reference
cycles, and on the extracted pfdcp the whole transistor deck costs 25 to
35 s a reference cycle at 200 steps an output period (about 60% of that
at the 100 steps that the bench uses), so a run to settled lock
would take hours a corner. The specification lets two runs serve in its
place: the settling run of the model fitted at the corner (the model
bench's cold_start, and the model settling below), and a short run on
transistors alone, started in lock. This bench makes the short run. It
starts at the transistor loop's own settled state, which rounds of
short runs with the control held find, and it holds over 20 settled
cycles before the 200 ps step, so the lock count, the phase error, the
spur, the power and the offset drift come from the same run.

The logic's outputs are levels through 1 kOhm, the reference comes through
two bench inverters with 100 ps edges, and clk_out drives 220 fF. Every
deck saves by name only the vectors that the bench reads, because the
whole deck keeps about 2 GB of node data per simulated microsecond
otherwise.

## 2. Runs

The bench makes the runs below at each corner. The model's fit goes on in
a process of its own (the bench started again with LOOP_FIT set, in the
folder `fit`) beside the transistor runs, and the model runs wait for it.
The five runs of a held round go on at once, so the bench takes up to
six cores for that time.

The bench also runs the align bench (`benches/align.tcl`, section 4.1 of
`doc/crossings.md`) from its start, as a process of its own in the
folder `align`, and prints its figures after its own; the alignment rows
read them there. The sign-off starts its benches, at most one a core,
in the order of the rows that use them, the limits' rows first, and the
alignment rows are the project's: in the sign-off run of commit 447627d
the align bench started 22 minutes in, behind the limits' benches and
the detector's mismatch samples, and its reruns to 48 cycles at ss_hot
ended the spec group 16 minutes after the rest. The align bench watches
the loop bench's process and stops its runs if it goes, and a failed
align bench leaves its rows without a figure and the loop's figures
standing.

| Run | Circuit | Start | Injection and cp_hi | Length |
|---|---|---|---|---|
| tuning | loaded ring, divider, outbuf | vcp = vdd/2, bisection over the band | off | 50 ns a point |
| model fit (`fit/`) | block decks (`model::fit ... single`) | | | about 10 to 25 minutes |
| coarse (`held_coarse_a` to `_e`) | whole transistor deck, vcp and vcn held by ideal sources, 100 steps an output period | the preset's differential control -36 to +12 mV in steps of 12 mV | on 4 ns before the first reference edge | 5 cycles, then 3 read |
| held (`held_0_a` to `held_0_e`, up to three rounds; after the first that gives both slopes, a, b and e only) | as the coarse runs | the coarse start, then the moves below | on 4 ns before the first reference edge | 14 cycles, then 4 read |
| settled (`settled`) | whole transistor deck, 100 steps an output period, the controls held at the solution until 10 ns before the first measured edge | the held runs' solution | on 4 ns before the first reference edge | 16 cycles held, 21 measured, the step's cycle, 12 after |
| model settling (`model_settle`) | behavioural loop fitted at the corner | preset band and vcp, 1 ns error | on after 80 cycles | at least 3 time constants with injection on |
| model step (`model_step`) | fitted behavioural loop, pulsed injection | the model's settled state | on from the start | 4 cycles, then as the settled run |

The transistor acquisition run from the presets, which counted lock in
earlier forms of the bench, runs with `make loop-acq` (ILCM_LOOP_ACQ=1)
and adds over 20 minutes a corner on the extraction. It prints its
figures with the prefix `acq_`.

## 3. Settled start

Every transistor run from a state starts in the same way. Start-up runs
of 40 ns with the reference held low give the first fb edge after 12 ns,
and the first reference edge is placed so that its replica output meets
that edge at the chosen offset. Each start-up fb edge sets DN, so a short
reference pulse is placed where its replica output meets each start-up fb
edge and clears the detector. The operating point can also leave DN set
with fb high, which at tt moved the differential control by 50 mV before
the first comparison, so a start-up run whose control falls by more than
5 mV before its first fb edge gets one more pulse at 0.1 ns. What the
pulses and the turn-on of cp_hi still move lands on C2, and the controls
start that much the other way, with the plates at the state. The
start-up run is repeated until the pulses, the turn-on and the controls'
start that it asks for are those it ran with, and what one run learns
starts the next.

Started off its settled state, the closed transistor loop rings for about
15 cycles and then drifts with the slow time constant, and runs that
solved for the settled control with the loop closed (five of about
10 minutes a corner) did not converge on the extraction. The settled
state is therefore found with the loop open at the control. In a held
run, ideal sources hold vcp and vcn, injection pulls the ring within
about five cycles, and the pump's differential and common-mode currents
into the sources are read over four cycles. With the detector running,
the tuning preset can lie outside the injection's hold range (at ss_hot
the held run at the preset spread its offsets over 139 ps, and the
settled state lay about 25 mV below it), so a coarse round of five short
runs at the preset's differential control -36, -24, -12, 0 and +12 mV
comes first. A run whose offsets spread over more than
25 ps, or whose steady offset lies more than 300 ps from refr (toward
the ring's other polarity at half an output period), is not locked. The start is the locked run with the least charge,
or the zero of the charge between two neighbouring locked runs of
opposite sign. Then five held runs go at once from one start-up run, as
listed below.

| Run | Differential control | Common mode | Placement |
|---|---|---|---|
| a | the coarse round's start | vdd/2 | 0 |
| b | a + 3 mV | a's | 0 |
| e | a - 3 mV | a's | 0 |
| c | a | a's + 3 mV | 0 |
| d | a | a's | +25 ps |

Each of these runs holds 14 lead cycles and reads 4. The common-mode
charge rises and falls for about ten cycles after the start (at ss_hot
from +45 fC in the second cycle to +4 fC in the tenth) before it settles
by a fixed ratio, and after the 6 lead cycles first used its limit was
read on that bend (`doc/failures/loop-settled-start.md`).

The pump's common-mode feedback sets the common mode in closed loop, and
the ring moves with it more than with the differential control (at tt,
3 mV of common mode moved fb by 24 ps, 3 mV of differential control by
11 ps, and 30 mV of common mode unlocked the ring), so both are solved
for. Each of the differential and common-mode charge per cycle, the
steady offset and the first edge's offset is taken about run a as a
parabola in the differential control through a, b and e and a line in
the common mode through a and c (`measure::held_surface`), and the
settled state is where both charges are zero, at the root nearest a
(`measure::held_zero`). The common-mode charge of a held run settles by a
fixed ratio a cycle as the pump's common-mode feedback settles (about
0.73 at tt and 0.8 at ss_hot), and in the cycles read it was still
9 fC a cycle from its limit at tt and 13 fC at ss_hot. The charges of
these rounds are therefore the limits of that settling, fitted over the
run's last six cycles (`measure::geometric_limit`), with the
differential charge taken at the ratio that the common-mode charge
gives. The coarse round reads the mean of its cycles, which is enough
to choose a start. Runs a and d give how far the first edge moves with
the placement, and the settled run is placed so that its first edge
meets the steady offset. Run d holds a's controls, so it runs only to
its first reference edge: run whole in the sign-off run of commit
fb918bc, it read a's charges and steady offset to the last printed digit
at each corner, and its first edge cut short (tt, from that run's deck)
read the same +48.86 ps in 42 s of processor time instead of about
400 s. A run whose offsets spread over more than
25 ps in the cycles read, or lie more than 300 ps from refr, is not
locked, nor is a run whose common-mode charge is still settling at the
top ratio of 0.9 a cycle, which has no limit to read (at ss_hot a held
run 3 mV inside the edge of the hold range stopped the bench before
this rule).

The charges are not linear in the controls over the hold range: at
ss_hot a 3 mV move on the far side of the range gave -0.96 fC/mV of
differential charge where its middle gave about -3.5 fC/mV, so the
plane's solution lay 8.8 mV away, beyond the range, and the held run
there did not lock (fb walked from -28 to +672 ps over its cycles). A
round therefore holds the control a move either side of a, so that the
parabola follows the bend, and moves the state by at most two moves of
each control; the next round is centred where it moved to, and the
rounds end when the zero lies within half a move of a, after three
rounds at most. Where only one of b and e locks, the control's term is the line
through a and that run. A round in which a, c or both of b and e do not
lock goes back halfway to the last round that locked, and the bench
stops if the first round does not lock.

Once a round has given both slopes (c locked, and d run), the later rounds
run a, b and e only and keep the common mode's slope of each quantity
and the placement's slope from that round. Their zero is then a chord
step: a's own charges place it, and the kept slopes only set how fast
the rounds reach it. Before this, every round ran all five; in the
sign-off run of commit 447627d the held rounds were 101 transistor
reference cycles each (a start-up run of 4 cycles and five runs of
19.4), and ss_hot ran four of them. A round without c and d is 62.

Rounds that end without a solution leave the measured run at the
centre of the last round whose centre locked, placed by that run's own
first edge and steady offset, not at the last round's zero. At ss_hot
the third round's zero (29.116 mV, where the run 3 mV lower had not
locked) lay inside the edge of the hold range, and the measured run
started there slipped by one output edge (337 edges in 21 reference
cycles; loop bench at ss_hot on the extracted pfdcp, 2026-12-25, single
run), while the round's centre, 31.693 mV, had held with -3.6 fC a
cycle.

The bench's runs and those of the align bench that it starts take the
run slots' priority queue, which may use every slot, where the general
queue leaves two free and waits while a priority run waits
(`spicerun::slotted`): the rounds, the settled run and the model runs
follow one another, and in the run of commit 447627d each start-up run
(20 s of processor time) waited three to eight minutes for a slot. The
model fit of the bench takes the general queue, because it is needed
only after the settled run.

## 4. Step

The 200 ps reference step is applied 1 ns after the reference edge that
closes the measured cycles, so the next edge is the first delayed one and
the cycle that holds the step is unchanged. The model's averaged detector
acts on its reference phase at once, where the transistors' pump waits
for the delayed edge, so the model's step is placed 0.5 ns before its
first delayed edge. The model runs with its pulsed injection, one pulse
inj_width wide at inj_delay after each reference edge, so that its ring
is pulled at the edge as the transistor ring is.

Both loops are compared on the output edge phase per reference cycle
(`measure::output_phase`), the mean timing of the clk_out edges in each
cycle against a 1.25 ns grid. The model's clk_out edges are the times at
which its ring phase (N fref t plus its phase state, less the step) passes
each half cycle (`measure::phase_edges`), which keeps them clear of the
reference grid. Each loop starts from its own settled state, because the
model settles at another control than the transistors.

## 5. Figures

Each figure comes from one run, as listed below. The rows of the
specification keep their plain names, and the other figures carry the
run as a prefix.

| Figure | Run | Definition |
|---|---|---|
| lock_cycles | settled | consecutive reference cycles before the step, counted back from it, each with exactly 16 output periods and a reference-to-feedback offset under 100 ps at the detector |
| phase_error_ps | settled | magnitude of the mean reference-to-feedback offset at the detector over the 18 measured cycles |
| spur_dbc | settled | reference sideband of clk_out from its edge times over the same cycles |
| power_mw | settled | mean supply power over the same cycles |
| offset_drift_ps | settled | mean offset of the last three measured cycles less that of the first three (`measure::offset_drift`) |
| settled_charge_error_ps | settled | mean net pump charge over the measured cycles, over the x8 current |
| settled_edge_disp_ps | settled | largest mean displacement of a clk_out edge, folded by its index within the reference period, from the least-squares uniform grid |
| settled_offsets_ps | settled | the measured cycles' offsets |
| settled_vd_mv, _common_v, _null_ps, _placed_ps | held | solved differential control and common mode, the steady offset there and the placement of the first edge |
| settled_solve_rounds | held | held rounds made (five runs, or three once the slopes are kept) |
| model_fit_minutes, model_fit_wait_minutes | model fit | the fit's time from its start, and the time the bench waited for it after the settled run |
| step_error_pct | settled and model step | largest difference between the model's and the transistors' output phase over the 15 cycles after the step, each taken from its mean over the 19 cycles before it, as a share of the step |
| model_settled_vcp_v, _vcn_v, _phase_ps | model settling | mean control over the last cycle and mean offset over the last 10 cycles |
| model_tau_cycles, model_time_constants | model settling | time constant in reference cycles, and the injection-on time in time constants |
| loop_minutes, bench_minutes | | the loop's own part, and the bench with the align bench's end |
| align_N_ps and the align bench's other figures | align (`align/`) | as the align bench prints them (`doc/crossings.md`, section 4.1); the rows alignment_12, _14 and _16 read align_12_ps, align_14_ps and align_16_ps |

The project row `settled_offset_drift` holds offset_drift_ps within
2 ps. The spur is taken over the 18 measured reference periods.

The log gives the time of each transistor run, with its reference cycles
and seconds a cycle, on lines that begin with `time:`, the held runs on
lines that begin with `held:`, and both loops' output phase after the step on lines that begin with `response:`. These lines are not
figures.

## 6. Results

In the sign-off run of CI on a clean clone of commit 88e5c6f
(2026-12-25, note (t) of section 8), with the held rounds after the
first running three decks, three rounds at most, and the measured run
of an unsolved end at the last locked centre, tt and ff_cold read the
figures below again (tt solved in two rounds, the second without c and
d, at -0.675 mV, placed at -41.69 ps). At ss_hot the rounds ended
unsolved after three, and the measured run started at the third round's
centre (31.693 mV, placed at -23.37 ps): 21 cycles of lock, 5.81 ps of
phase error, -35.97 dBc, 5.064 mW, +7.06 ps of drift and 14.36% of step
error. The loop's own part took 44.5, 47.7 and 40.2 minutes, each set
by the model fit beside it (43.6, 46.0 and 37.2 minutes); the held
rounds took 29.7, 38.0 and 20.3 minutes and the settled run 13.9, 8.1
and 16.9, on a machine kept busy on all 8 cores by the other benches.
With the align bench the bench took 44.5, 61.8 and 43.7 minutes.

The figures below come from single loop bench runs of 2026-12-25
(`signoff sim signoff/ilcm.toml loop --corner C --samples 0`) on the
folded extraction of pfdcp, with pfdcp's vbp on a diode line of its own
and every other block on its schematic: tt on commit 9ad899b, ss_hot on
commit f8ed6f3 and ff_cold on commit 126d5c1 (note (z) of section 8). The
three ran side by side with the align bench at ss_hot, within the run
slots, at a load of 10 to 17 on 8 cores. ss_hot's fit took five of its
decks from the shared runs that an earlier try of the same day had kept,
so its minutes are short. The sign-off run of CI on a clean clone of
commit 46da3b0 (2026-12-25, note (s) of section 8) read the same figures
at ss_hot and ff_cold; at tt its start-up, seeded the way of commit
126d5c1, placed the settled run at -42.39 ps and read 0.28 ps, -45.64
dBc and 11.77% with the same drift. There the bench took 46.0, 52.3 and
41.0 minutes beside the other benches.

| Figure | Run | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| preset_band, preset_vcp_v | tuning | 22, 0.9040 | 28, 0.8847 | 17, 0.9411 |
| coarse start (mV), runs locked | coarse | -3.201, 2 of 5 | 35.333, 2 of 5 | -20.418, 5 of 5 |
| settled_vd_mv, settled_common_v | held | -0.673, 0.8982 | 30.406, 0.8535 | -19.422, 0.9442 |
| settled_solve_rounds (solved) | held | 2 (yes) | 4 (no) | 1 (yes) |
| settled_placed_ps, settled_null_ps | held | -98.27, +0.61 | -9.69, +5.45 | -39.46, +0.85 |
| lock_cycles | settled | 21 | 21 | 21 |
| phase_error_ps (signed) | settled | 0.29 (-0.29) | 2.12 (-2.12) | 0.28 (+0.28) |
| spur_dbc | settled | -45.65 | -35.73 | -35.95 |
| power_mw | settled | 5.442 | 5.064 | 5.500 |
| offset_drift_ps | settled | -0.59 | -5.77 | -0.41 |
| settled_charge_error_ps | settled | -0.47 | -2.66 | -0.26 |
| settled_edge_disp_ps (index) | settled | 3.08 (0) | 9.95 (0) | 9.22 (1) |
| step_error_pct (cycle) | settled and model step | 11.78 (0) | 14.51 (4) | 37.46 (0) |
| model_settled_vd_mv, model_settled_phase_ps | model settling | -3.008, +20.86 | 50.762, +27.98 | -22.684, +16.14 |
| bench_minutes, model_fit_minutes | | 36.06, 35.33 | 24.56, 23.73 | 13.09, 12.07 |

At tt and ff_cold the held rounds found the settled state, and the
measured offsets stayed within 1.3 ps of each other over the 21 cycles.
At ss_hot the charge's zero lay at the edge of the injection's hold
range: in the third and fourth rounds the run 3 mV below the centre, and
in the fourth the centre itself at 29.13 mV, slipped to the ring's other
polarity (offsets of +441 to +685 ps), while 31.68 mV held with -3.6 fC
a cycle. The rounds went back halfway, ended at 30.41 mV without a
solution, and the measured run swung from +9.21 to -8.28 ps after its
release and settled near -2.9 ps, which sets the drift figure. The
alignment at ss_hot is -10.6 to -19.1 ps, so the loop holds the ring
pulled toward that edge to bring fb onto refr; the calibrated injection
timing of the work that follows takes that offset out. At ff_cold the
step error is set by the first cycle after the step, where the model's
ring moves 135 ps and the transistors' 60 ps.

In the sign-off run on a clean clone of commit 2fa6ace (2026-12-24),
whose held runs read the common-mode charge before the pump's
common-mode feedback settled, the same bench read 12.99, 27.71 and
7.57 ps of phase error, -36.29, -33.58 and -42.59 dBc, 9.61, 11.59 and
5.85 ps of drift and 19.67%, 20.96% and 53.83% of step error at tt,
ss_hot and ff_cold, and took 61 to 79 minutes a corner on the extraction
before the fingers were folded. Before pfdcp had its own bias line
(tt on commit 6643d69, ss_hot on commit b77702b, single runs) it read
10.57 and 17.47 ps of phase error, -14.87 and -16.42 dBc and an output
edge displacement of 86.64 ps at tt, and stopped at ff_cold in its
coarse round.

## 7. Open points

The drift row at ss_hot needs held rounds that find a zero lying at the
edge of the hold range, or an injection timing that moves that zero
away from it. step_error_pct at ff_cold is set by the first cycle after
the step, where the model's pulsed injection moves its ring more than
twice as far as the transistors' (`doc/failures/loop-step-agreement.md`).

## 8. Run history

The README carried the results below until the datasheet was generated
from a sign-off run. They are kept here as they stood after the sign-off
run of CI on a clean clone of commit 88e5c6f (note (t)), with their notes
and runs. Other documents and `signoff/pending` cite these notes as the
README's notes. The plots named here have since been redrawn by the
datasheet's generator from the run that the datasheet names.

### 8.1 Results

The table below gives the rows of the specification and the project's
own rows. Transistor figures come from the schematic, except that pfdcp
is its extraction wherever a bench holds it (marked "extracted pfdcp"),
and model figures come from the behavioural loop fitted at the corner. Each figure names its bench,
and the runs are `signoff sim signoff/ilcm.toml BENCH --corner CORNER` on
the netlists of 2026-12-22 unless a note says otherwise. The sign-off of
CI repeats every one of them at every corner, and its report
(`build/signoff/ilcm/report.json`) is the record of a landing.

| Row | Limit | tt | ss_hot | ff_cold | Bench (source) |
|---|---|---|---|---|---|
| band_cover (cover_margin_pct) | at least 0% | 5.54 | (a) | (a) | osc (schematic) |
| band_cover_temperature, tt at -40 / 125 C | at least 0% | 6.68 (h) / 4.48 | | | osc (schematic) |
| band_cover_slow_cold, ss at -40 C | at least 0% | | 6.02 (l) | | osc (schematic) |
| band_cover_fast_hot, ff at 125 C, 1.71 V | at least 0% | | | 4.62 | osc (schematic) |
| ring_drift (drift_pct), -40 to 125 C | at most 6% | 3.03 | 2.46 | 5.23 | drift (schematic) |
| ring_start_a, _b, _zero (cycles) | at least 1 | 10, 10, 10 | 8, 8, 9 | 10, 11, 10 | ringstart (schematic) |
| divide_16, _16_850, _14, _12 | exact | met | met | met | divcount (schematic) |
| divide rows and fb_toggle at the crossings | exact, 1 | | met at -40 C | met at 125 C, 1.71 V | divcount (schematic) |
| pd_gain (gain_error_pct) | at most 20% | 2.86 (s) | 4.72 (s) | 2.14 (s) | detector (extracted pfdcp) |
| detector offset (offset_ps), UP/DN overlap (ps) | recorded | +2.31, 446 (s) | +2.58, 550 (s) | +2.50, 388 (s) | detector (extracted pfdcp) |
| mismatch_offset, 10 fixed seeds, before trim (stretch) | within 50 ps, 3 sigma | mean +2.90, sigma 21.27, 3 sigma -60.90 / +66.70, worst sample +40.76 (s); before the fold mean +7.5, sigma 12.0, 3 sigma -28.5 / +43.4, worst sample +30.3 (w) | | | detector (extracted pfdcp) |
| alignment_12, _14, _16 (ps) | within 20 ps | +6.22, +4.43, -1.11 (s, t) | -10.63, -8.19, -19.13 (z, s, t) | +14.33, +17.35, +13.01 (s, t) | align, run by the loop bench (extracted pfdcp) |
| the same rows before pfdcp's own bias line | | -69.01, -64.94, -19.08 (v) | -81.32, -73.89, -31.86 (v) | -55.47, -49.81, -25.04 (v) | align (extracted pfdcp) |
| the same rows with the schematic pfdcp, shared bias and old trim | | +0.89, -4.91, -9.08 (c) | -13.27, -13.29, -15.29 (c) | +16.29, +15.63, +10.01 (c) | align (schematic) |
| pwin rows at 0, +-200, +-350, +-400, +-700 ps, and at +-350 ps at ss, -40 C | 0 inside, 1 outside | met (s) | met (s) | missed at -350 ps (reads 0), the rest met (s) | pwin (extracted pfdcp) |
| window thresholds, fb early / late (ps) | inside 200 to 350 ps | 318.2 / 319.3 (y) | 302.9 / 304.1 (y) | 346.3 / 342.8 (y) | pwinedge (extracted pfdcp; 288.9 / 294.7 at ss, -40 C) |
| pwinsync rows at the same offsets and 0 ps again | 0 inside, 1 outside, 0 after | met (s) | met (s) | met (s) | pwinsync (extracted pfdcp into the RTL synchroniser) |
| preset_settling (ns) | at most 100 ns | 6.07 (s) | 9.41 (s) | 9.86 (s) | preset (extracted pfdcp) |
| lock_typical and lock_corners (cycles), static_phase_error (ps), ref_spur (dBc), power (mW), model_agreement (%), settled_offset_drift (ps) | 20, 50, -30, 12, 20, 2 | 21, 0.28, -45.64, 5.44, 11.77, -0.59 (s, t) | 21, 5.81, -35.97, 5.06, 14.36, +7.06 (t) | 21, 0.28, -35.95, 5.50, 37.46, -0.41 (z, s, t) | loop (extracted pfdcp) and model |
| the same rows at ss_hot with four held rounds of five runs, the measured run at the last round's estimate | | | 21, 2.12, -35.73, 5.06, 14.51, -5.77 (z, s) | | loop (extracted pfdcp) and model |
| the same rows with the held runs read before the pump's common mode settled | | 21, 12.99, -36.29, 5.44, 19.67, 9.61 (w) | 21, 27.71, -33.58, 5.06, 20.96, 11.59 (w) | 21, 7.57, -42.59, 5.50, 53.83, 5.85 (w) | loop (extracted pfdcp) and model |
| the same rows before pfdcp's own bias line | | 21, 10.57, -14.87, 5.41, 41.40, 8.21 (p) | 21, 17.47, -16.42, 5.03, 9.02, 11.74 (p) | no figure: no coarse held run counted as locked (p) | loop (extracted pfdcp) and model |
| the same rows on the schematic pfdcp, an earlier settled start | | 26, 0.77, -33.25, 5.40, 22.01, 4.53 (k) | not run | not run | loop (schematic) and model |
| cold_start (lock_time_us), temp_ramp (ramp_lol_events) | at most 40 us, 0 | 10.38, 0 (s) | 11.40, 0 (s) | 11.78, 0 (s) | model fitted to the extracted pfdcp |
| jitter (jitter_ps) | at most 10 ps | 36.48 (s) | 39.68 (s) | 45.08 (s) | model (estimate from simulated sensitivities and device noise) |
| model_typical (typical_mismatches) | 0 | 0 (s) | | | model fitted to the extracted pfdcp |
| logic_bench, logic_cases, search_fail, logic_reset | 0, 6, 1, 0 | 0, 10, 1, 0 | | | logic (RTL around the typical model) |

(a) Not run on the final netlists outside CI; the sign-off gives them.
(y) The design bench pwinedge (`make pwinedge`) on the extracted pfdcp
of commit 7523b12 (2026-12-25), one corner at a time. A 0.5 um
evaluation delay put the thresholds between 234 and 320 ps and met every
pwin case, but was taken back because the loop deck's operating points
failed with its extraction (`doc/failures/pfdcp-pwin-late-margin.md`).
The loop bench at tt on commit be7f9ac (the model with its pull window,
a second held round) read 13.80 ps of phase error, 9.11 ps of drift and
12.30% of model agreement (doc/failures/loop-step-agreement.md).
(t) Sign-off run of CI on a clean clone of commit 88e5c6f (`CI=true bash
.ci/run`, 2026-12-25), on the folded extraction of pfdcp: 75 minutes on 8 cores (the ilcm spec
group 64.9, its faults 7.6, the drawn pfdcp's sign-off 2.0), tests 242
passed, SIGNOFF OPEN for ilcm with every failure on the open list and
SIGNOFF PASS for pfdcp.
The held rounds after the first that gives both slopes run three decks,
three rounds at most, and rounds that end unsolved start the measured
run at the last locked centre; the loop bench runs the align bench from
its start (`doc/loop.md`, sections 2 and 3). At tt and ff_cold the loop
rows, and at every corner the alignment rows, read as in (s). At ss_hot the rounds ended
unsolved and the measured run started at 31.693 mV (in (s), after a
fourth round, at 30.41 mV), which read 5.81 ps of phase error and
+7.06 ps of drift. The loop's own part took 44.5, 47.7 and 40.2 minutes
at tt, ss_hot and ff_cold, each set by its model fit beside it (43.6,
46.0 and 37.2 minutes), and the bench with the align bench 44.5, 61.8
and 43.7; the align bench at ss_hot, with its reruns to 48 cycles at
N = 14 and 16, ended the spec group, its 16-cycle runs having started
about 20 minutes in, queued behind the model fits' runs.
(s) Sign-off run of CI on a clean clone of commit 46da3b0 (`CI=true bash
.ci/run`, 2026-12-25), on the folded extraction of pfdcp: 81 minutes on
8 cores, SIGNOFF OPEN for ilcm with every failure on the open list and
SIGNOFF PASS for pfdcp. Its loop figures equal those of (z) at ss_hot
and ff_cold; at tt its start-up, seeded the way of commit 126d5c1, left
its controls 0.6 mV from their start where that of (z) left 27.9 mV,
the held runs' first edges moved by about 52 ps and the settled run was
placed at -42.39 ps in place of -98.27 ps, and it read 0.28 ps of phase
error, -45.64 dBc, 11.77% and the same drift. The loop bench took 46.0,
52.3 and 41.0 minutes at tt, ss_hot and ff_cold, beside the other
benches. The mismatch run on the folded extraction draws one sample for
each folded instance, with the kit's mult scaling its spread to the
fingers' total area, where the unfolded one drew one for each finger;
its sigma is 1.8 times that of (w), which the fold does not explain yet
(open item mismatch-fold). Its worst sample (+40.76 ps) alone would put
the static phase error at about 41 ps before trim, inside the 50 ps
limit.
(z) Single runs of 2026-12-25 (`signoff sim signoff/ilcm.toml BENCH
--corner C --samples 0`) on the folded extraction of pfdcp, side by side
on 8 cores at a load of 10 to 17: the align bench at ss_hot and the loop
bench at tt on commit 9ad899b, the loop bench at ss_hot on commit
f8ed6f3 and at ff_cold on commit 126d5c1. The later commits seed the
operating points in another way, which reached the same operating point
within 1 uV on a held deck at tt, and count a held run still settling
as unlocked, which the tt run did not meet. The loop bench took 36.1
minutes at tt, and its held rounds solved the settled state at tt and
ff_cold; at ss_hot the zero of the charge lay at the edge of the hold
range, the four rounds ended without it, and the measured run swung
from +9.21 to -8.28 ps after its release before it settled near
-2.9 ps (`doc/loop.md`, section 6).
(w) Sign-off run on a clean clone of commit 2fa6ace (`CI=true bash
.ci/run`, 2026-12-24), with pfdcp's vbp on a diode line of its own and
the replica's trim at 26.55 um, read from its run folders and its
report. That run ended SIGNOFF FAIL, for causes mended in the commits
after it: the model bench at ss_hot was stopped there by hand while it
waited on one run slot, the ring-diode fault's patch no longer applied
to the bias block, and pwin_outside_m350 was not yet on the open list.
(x) Model bench at ss_hot in the sign-off run on a clean clone of commit
39773c4 (2026-12-24), the same design as (w); that run was stopped
after the kernel killed three loop decks for want of memory
(`doc/failures/signoff-run-memory.md`), but its model bench at ss_hot
had finished.
(v) Sign-off run of CI on a clean clone of commit be1ada1 (2026-12-24),
read from its run folders; the run was still in the loop bench when
this was written, so its verdict lines were not read. The detector
figures equal those of `signoff run signoff/pfdcp.toml` on commit
ec0ffd8's layout. The worst mismatch sample's offset alone would put
the static phase error at about 32 ps before trim, inside the 50 ps
limit (59 ps on the first drawing).
(o) Single runs of 2026-12-24 on commit b0bcf7c (`signoff sim
signoff/ilcm.toml BENCH --corner C --samples 0`), on the redrawn pfdcp.
(p) Loop bench runs of 2026-12-24 (`signoff sim signoff/ilcm.toml loop
--corner C --samples 0`, extracted pfdcp): tt on commit 6643d69, ss_hot
on commit b77702b and ff_cold on commit b1234d5. Their later changes
to the bench take the same path at the earlier corners, where the same
coarse runs lock and no held run spreads over 25 ps. The settled state is
found with the control held and the measured run is released from a
held start (`doc/loop.md`). Each ran beside other benches on a machine
loaded to 11 to 18 on 8 cores: tt took 61 minutes and ss_hot 54, each
with its model fit beside it taking 61 and 52, and ff_cold stopped
after its coarse rounds. Power is a row at tt only. In the
clean-clone CI run of (v) the earlier form of the bench, which solved
the control with the loop closed, gave 12 cycles, 9.81 ps, -15.44 dBc,
5.41 mW, 53.88% and -69.65 ps at tt and did not finish ss_hot.
(c) Align bench runs of 2026-12-24 on commit 273e879 with the schematic
pfdcp, one N a run (`doc/failures/pfdcp-replica-lag.md`, section 7).
On the extraction the same replica reads 50 to 80 ps early at N = 12
and 14. The cause is the detector's switching kicking the bias line
that the ring's vbring is mirrored from: with pfdcp on a bias core of
its own, N = 12 reads +41 ps at tt on the schematic and the extraction
alike, so the trim was set against the schematic's kick
(`doc/failures/pfdcp-bias-kick.md`).
(k) Loop bench run of 2026-12-24 on commit f531dfb (`signoff sim
signoff/ilcm.toml loop --corner tt --schematic --samples 0`), with the
short run started from the transistor loop's own settled control
(`doc/loop.md`).
(l) Sign-off run on a clean clone of commit 64db748 (2026-12-23). One of
the deck's transients there fell back to the deck's short transient
operating point (`optran`), and the sign-off notes it; the same deck run
alone on commit 1f19cbc's netlists fell back in none and gave 5.97
(`doc/failures/loop-operating-point.md`).
(g) Logic bench run of 2026-12-23 with the typical parameters of the
bank law in `model/typical_params.txt`.
(h) The first, five-cycle version of the shortened osc deck; the
committed four-cycle deck was not run at tt, -40 C outside CI.

The lock transient at tt is drawn in `doc/lock_tt.png` and the band tuning
at tt in `doc/tuning_tt.png`, both generated by the scripts in
`doc/plots/` from the runs named in their titles. The loop's two runs are
described in `doc/loop.md`, the model in `doc/model.md`, the jitter
estimate and its plot of phase noise by source in `doc/noise.md`, and the
runs at the crossings of the specification's ranges in `doc/crossings.md`.

### 8.2 Area and device counts

The area estimate of the whole IP is listed below. pfdcp's figure is the
drawn cell's bounding box, which the sign-off reports as
`pfdcp.area_um2` (18331 um2, 111.4 by 164.5 um, `signoff run
signoff/pfdcp.toml` in CI on a clean clone of commit be1ada1). The other
analog figures are sums of device areas (MIM plates and transistor gates
with their diffusion), so routing and spacing are not included. The
logic's figure is Yosys's cell area on sky130_fd_sc_hd at tt (`make
logic-synth`).

| Block | Area (um2) |
|---|---|
| bias | 303 |
| injgen | 23 |
| replica | 75 |
| ring | 2379 |
| divider | 106 |
| pfdcp, drawn | 18331 (device sum 7836) |
| filter | 30306 |
| window | 625 |
| outbuf | 65 |
| analog blocks | 52213 |
| logic (848 cells, Yosys on the tt Liberty) | 8315 |
| whole IP | 60528 (0.061 mm2, against the plan's 0.08 mm2) |

The device sums are printed by `tclsh tcl/area.tcl` from the netlists.
The drawn pfdcp is 2.3 times its device sum, against eight times for its
first, row-and-channel drawing (206 by 372 um). Its floorplan, matching
and wiring are described in `doc/layout.md`. The picture below is drawn
by `layout/picture.py` from the GDS that `make layout` builds.

The pfdcp layout picture was `doc/pfdcp_layout.png`, drawn by
`layout/picture.py` from the GDS that `make layout` builds.

Device counts against the plan's budgets are listed below.

| Block | Devices | Plan budget |
|---|---|---|
| bias | 31 |  |
| injgen | 19 |  |
| replica | 30 |  |
| ring | 175 | 130 |
| divider | 92 | 70 |
| pfdcp | 219 | 160 |
| filter | 7 |  |
| window | 29 |  |
| outbuf | 14 |  |

The ring, the divider and pfdcp are over their budgets. The ring's plate
clamps add 40 devices and the divider's held toggle 5. pfdcp has not
been reduced since its common-mode and phase-window rework, and its
reset and window stacks are split in two so that up and dn load them
alike. The counts are of the schematic; the drawn pfdcp splits its wide
devices into units that LVS merges back.

### 8.3 Open items

The open items stood as below after the sign-off run of note (t).

Every figure not yet met, and every part of the specification not built
yet, is a row of `signoff/pending`, which `make check` prints after the
sign-off. The parts still to build are the bring-up code, the logic's
flow and the datasheet. pfdcp is redrawn compact (2471 fF of wiring in
18331 um2), DRC clean and LVS matched, and its detector gain, phase
window and preset rows are met on the extraction at every corner except
the window's early side at ff_cold (pwin_outside_m350 reads 0 there, with
the threshold at 346.3 ps). A 0.5 um evaluation delay met it but was
taken back, because the loop deck's operating points failed at ss_hot
and ff_cold on its extraction (`doc/failures/pfdcp-pwin-late-margin.md`).
The replica is its own
schematic block. pfdcp's vbp is a diode line of its own, because the
detector's edges kicked the shared line that the ring's vbring is
mirrored from; with it and the trim set again the alignment was met at
all nine points on the extraction in (w), and the reference spur fell from
-14.87 to -36.29 dBc at tt (`doc/failures/pfdcp-bias-kick.md`). The
model fitted to the extraction locks within 12 us at every corner and
holds through the temperature ramp. The loop bench finds the transistor
loop's settled state with the control held and releases the measured
run from a held start. In the sign-off run (t) of CI it met lock,
static phase error (0.28, 5.81 and 0.28 ps), spur (-45.64, -35.97 and
-35.95 dBc) and power at every corner where they are rows, the settled
offset drift at tt and ff_cold (-0.59 and -0.41 ps) and the model
agreement at tt and ss_hot (11.77% and 14.36%). It missed the drift at
ss_hot (+7.06 ps against 2 ps), where the held rounds' zero lies at the
edge of the injection's hold range and the rounds end without it, and
the model agreement at ff_cold (37.46%), where the model's ring
moves 135 ps in the first cycle after the step and the transistors 60
ps (`doc/failures/loop-step-agreement.md`). The align bench lets a
point that still drifts run to 48 cycles, and at ss_hot N = 16 read
-19.13 ps after 48 cycles in (z). The
alignment at the crossings of the ranges misses on both sides of the
grid (-21.56 ps at ss, 1.71 V and -40 C, +40.68 ps at ff, 1.71 V and
125 C, N = 12), which the calibrated injection timing of the work that
follows is to take up (`doc/crossings.md`). The
jitter estimate, the band cover at slow devices with low passives and the ring's band lines without a low-pass
remain from before. The design review and the cases that cover it are in
`doc/design_review.rst`, the first loop's bring-up in
`doc/loop_bringup.md`, and each design failure met in `doc/failures/`.
Four faults are planted, each a patch in `tests/faults/` that the
sign-off applies to a copy: the divider's select literal (divcount), the
band search's comparison (logic bench's search-fail row), the ring's
bias diode length (the model's fitted parameters at tt), and in the
layout one finger of a common-mode input pair strapped to the other
input (LVS of `signoff/pfdcp.toml`).
