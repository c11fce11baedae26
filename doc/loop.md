# daeclk-ilcm loop bench

## 1. Design

The loop bench (`benches/loop.tcl`) closes the whole multiplier at 800 MHz
(N = 16) with every analog block on transistors, and takes its figures
from transistor runs with the loop model beside them. Settling with
injection on takes three time constants of about 75 to 110 reference
cycles, and the whole transistor deck costs about 10 s a reference cycle
at 200 steps a cycle, so a single run to settled lock would take over an
hour a corner. The acquisition run therefore gives the lock count from
the presets, and the settled figures come from a short transistor run
that starts at the transistor loop's own settled state. That state is
found by a few short transistor runs, with the fitted model's settled
state as the first guess.

The logic's outputs are levels through 1 kOhm, the reference comes through
two bench inverters with 100 ps edges, and clk_out drives 220 fF. Every
deck saves by name only the vectors that the bench reads, because the
whole deck keeps about 2 GB of node data per simulated microsecond
otherwise.

## 2. Runs

The bench makes the runs below at each corner. The acquisition run is
started with `spicerun::start` after the tuning and goes on in its own
process beside the fit, the model runs and the settled runs, so the bench
takes two cores for that time. `spicerun::finish` collects it at the end,
and a failure on the way stops it with `spicerun::stop`.

| Run | Circuit | Start | Injection and cp_hi | Length |
|---|---|---|---|---|
| tuning | loaded ring, divider, outbuf | vcp = vdd/2, bisection over the band | off | 50 ns a point |
| acquisition (`acq`) | whole transistor deck, 50 steps a cycle | preset band and vcp, reference 1 ns behind the first fb edge | on after 32 consecutive falling edges with pwin low, at the latest after 80 cycles | up to 80 cycles off, 26 whole cycles on |
| model settling (`model_settle`) | behavioural loop fitted at the corner (`model::fit ... single`) | the same presets and 1 ns error | on after 80 cycles | at least 3 time constants with injection on |
| settled control (`solve_0` to `solve_4`) | whole transistor deck, 200 steps a cycle | the model's settled state, then each run's correction | on 4 ns before the first reference edge | 14 cycles, then 5 read |
| settled (`settled`) | whole transistor deck, 200 steps a cycle | the solved control and placement | on 4 ns before the first reference edge | 14 cycles, 10 measured, the step's cycle, 25 after |
| model step (`model_step`) | fitted behavioural loop, pulsed injection | the model's settled state | on from the start | 4 cycles, then as the settled run |

The acquisition run turns injection and cp_hi on by itself, as the
sequencer does after reset. Its ngspice script stops the transient half a
nanosecond after each scheduled falling reference edge, reads pwin, and
once pwin has been low 32 times in a row (the reset value of LOCK_COUNT)
it moves both ramps to the next falling edge and runs 26.75 cycles more.
At 80 cycles off it turns them on regardless, and the bench stops if pwin
was high at the last falling edge before turn-on. Lock is counted over
injection-on cycles only.

The model run measures its own time constant from the differential
control, once a reference cycle, and is repeated longer, up to three
times, until it has run three time constants. Its injection turns on at
the acquisition's latest turn-on, because the acquisition run has not
finished when the model runs.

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
starts the next, so later runs need one start-up run.

Started off its settled state, the transistor loop rings for about 15
cycles and then drifts with the slow time constant. A control off its
settled value makes the pump kick C2 from the first edges on. The first
injection also pulls the ring, because in settled lock the ring runs
early or late between injections and is pulled back at each one, so fb
must be placed where it would be before that pull. Placed at the
detector's null at tt, fb moved by +11 ps at the first edge.

The settled control runs therefore skip 14 cycles and read the next five.
The quantities read are listed below.

| Quantity | Definition |
|---|---|
| charge error | mean net pump charge at the four edges read, over the fitted x8 current, in ps |
| null | mean, over the same edges, of the reference-to-feedback offset less the charge error at that edge |
| plates read | mean differential plate voltage over the five cycles read |
| common mode read | mean of (vcp + vcn)/2 over the five cycles read |
| miss | offset at the first reference edge less the null |

The net charge at an edge is the change, from one cycle to the next, of
the charge that the filter holds, taken as c2/2 times the mean
differential control plus c1/2 times the mean differential plate voltage
over each cycle (`measure::cycle_charges`, with c1 and c2 from the
model's fit at the corner). Charge that moves between the controls and
the plates through R leaves the sum unchanged. The ringing moves the
plates by several millivolts (at tt from 25.3 to 20.4 mV in one run), so
the charge error is taken against the plates read, not against the
run's start. The first run starts at the model's settled control and
phase. The control that should be read next is the plates read plus the
drift over one model time constant (the charge per cycle times
2/(c1 + c2) times the time constant), and the placement moves by the
miss over 1 - c, with c the model's correction per injection. Later
moves of both are secant steps (`measure::secant`) on the last two runs.
The next run starts above that control by what the plates lost in the
run before, and the control moves by at most 40 mV a run. Plates and controls start at the same differential
control, and at the common mode that the run before read, because the
pump's common-mode feedback holds the controls below the model's common
mode (0.893 V against 0.900 V at tt) and a start at the model's swung it
by 16 mV over 20 cycles, and the ring's phase with it. The runs stop when the charge error is under 1 ps and the miss
under 2 ps, or after five runs, and the settled run starts from the last
control and placement.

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
| lock_cycles | acquisition | consecutive settled reference cycles after injection turned on, each with exactly 16 output periods and a reference-to-feedback offset under 100 ps at the detector |
| acq_window_cycles | acquisition | consecutive falling reference edges with pwin low just before injection turned on |
| phase_error_ps | settled | magnitude of the mean reference-to-feedback offset at the detector over the 10 measured cycles |
| spur_dbc | settled | reference sideband of clk_out from its edge times over the same cycles |
| power_mw | settled | mean supply power over the same cycles |
| offset_drift_ps | settled | mean offset of the last three measured cycles less that of the first three (`measure::offset_drift`) |
| settled_charge_error_ps | settled | mean net pump charge over the measured cycles, over the x8 current |
| settled_edge_disp_ps | settled | largest mean displacement of a clk_out edge, folded by its index within the reference period, from the least-squares uniform grid |
| settled_lock_cycles | settled | lock count of the settled run before the step |
| settled_vd_mv, _null_ps, _placed_ps | settled control | solved differential control, the detector's null and the placement of the first edge |
| settled_solve_runs, _error_ps | settled control | runs made and the last run's charge error |
| step_error_pct | settled and model step | largest difference between the model's and the transistors' output phase over the 25 cycles after the step, each taken from its mean over the 11 cycles before it, as a share of the step |
| model_settled_vcp_v, _vcn_v, _phase_ps | model settling | mean control over the last cycle and mean offset over the last 10 cycles |
| model_tau_cycles, model_time_constants | model settling | time constant in reference cycles, and the injection-on time in time constants |

The project row `settled_offset_drift` holds offset_drift_ps within
2 ps. The spur is taken over 10 reference periods, where the grid fit
takes up about 0.08 dB of the sideband.

The log gives the time of each transistor run, with its reference cycles
and seconds a cycle, on lines that begin with `time:`, the settled control
runs on lines that begin with `solve:`, and both loops' output phase after
the step on lines that begin with `response:`. These lines are not
figures.

## 6. Results

The figures below come from one run, `signoff sim signoff/ilcm.toml loop
--corner tt --schematic --samples 0` on commit f531dfb, with every block
on its schematic and pfdcp too, on a machine with a load average near 5
on 8 cores. ss_hot and ff_cold have not been run in this form.

| Figure | Run | tt |
|---|---|---|
| preset_band, preset_vcp_v | tuning | 22, 0.9040 |
| lock_cycles | acquisition | 26 |
| acq_window_cycles, acq_cycles_off | acquisition | 32, 53 |
| model_settled_vcp_v, _vcn_v, _phase_ps | model settling | 0.9005, 0.8995, 20.02 |
| model_tau_cycles | model settling | 106.1 |
| settled_vd_mv, settled_common_v | settled control | 23.880, 0.8956 |
| settled_null_ps, settled_placed_ps | settled control | -1.97, -17.09 |
| settled_solve_runs, _error_ps | settled control | 4, 0.38 |
| phase_error_ps (signed) | settled | 0.77 (-0.77) |
| spur_dbc | settled | -33.25 |
| power_mw | settled | 5.402 |
| offset_drift_ps | settled | 4.53 |
| settled_charge_error_ps | settled | 1.65 |
| settled_edge_disp_ps (index) | settled | 37.80 (1) |
| settled_lock_cycles | settled | 16 |
| step_error_pct (cycle) | settled and model step | 22.01 (0) |

The time of each part, in minutes, is given below.

| Part | Minutes | Seconds a reference cycle |
|---|---|---|
| tuning | 0.42 | |
| acquisition, beside the fit and the settled control | 4.84 | 3.42 |
| model fit | 2.35 | |
| settled control, four runs with their start-up runs | 17.12 | 8.7 to 10.7 |
| settled run with its start-up run | 7.74 | 8.45 |
| whole bench | 27.92 | |

The offsets of the measured cycles ran from -5.4 to +1.0 ps, the tail of
the ringing after cp_hi turned on, and lay within 1 ps of each other from
the fifth measured cycle on. After the step the transistors' output
phase rose by 47 ps in the first cycle against the model's 91 ps, and by
141 and 218 ps in the next two against 166 and 204 ps.

## 7. Open points

The drift row is missed at tt (4.53 ps against 2 ps). The controls'
common mode still swings by about 14 mV after cp_hi turns on, and the
ring's phase with it, because the pump's common-mode loop starts at x1
and its own state cannot be preset. Starting the start-up runs with cp_hi
already on, or skipping about 18 cycles instead of 14, would remove the
tail. Neither has been run.

The model settles at a differential control of 1.0 mV and a detector
phase of +20 ps, while the transistors settle at 23.9 mV with their null
at -2.0 ps. The model has no alignment term (align = 0), so its ring
needs no mistuning, and its detector offset is fitted at x1 while the
settled loop runs at x8. A model fit of the injection's alignment at the
corner and of the x8 null would bring its state close enough to save one
or two of the four settled-control runs, which take 17 of the bench's 28
minutes.

step_error_pct (22.01%) is set by the first cycle after the step, where
the pulsed model moves by nearly twice the transistors' 47 ps. The
earlier bench's 7.51% at tt came from a run whose transistor start
transient was larger than the step's difference.
