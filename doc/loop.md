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
meets the steady offset. A run whose offsets spread over more than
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
stops if the first round does not lock. Where d does not lock, the
placement's slope is the last round's.

Once a round has given both slopes (c and d locked), the later rounds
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

The bench's runs take the run slots' priority queue, which may use
every slot, where the other benches' runs leave two free
(`spicerun::slotted`): the rounds, the settled run and the model runs
follow one another, and in the run of commit 447627d each start-up run
(20 s of processor time) waited three to eight minutes for a slot.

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
(2026-12-25, the README's note (t)), with the held rounds after the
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
commit f8ed6f3 and ff_cold on commit 126d5c1 (the README's note (z)). The
three ran side by side with the align bench at ss_hot, within the run
slots, at a load of 10 to 17 on 8 cores. ss_hot's fit took five of its
decks from the shared runs that an earlier try of the same day had kept,
so its minutes are short. The sign-off run of CI on a clean clone of
commit 46da3b0 (2026-12-25, the README's note (s)) read the same figures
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
