# daeclk-ilcm loop bench

## 1. Design

The loop bench (`benches/loop.tcl`) closes the whole multiplier at 800 MHz
(N = 16) with every analog block on transistors, and takes its figures
from transistor runs with the loop model between them. Settling with
injection on takes three time constants of about 75 reference cycles, and
the whole transistor deck costs about 11 s of CPU a reference cycle, so a
single run to settled lock would take over an hour a corner. The
acquisition run therefore gives the lock count from the presets, the model
settles the loop, and a short transistor run started from the model's
settled state gives the settled figures.

The logic's outputs are levels through 1 kOhm, the reference comes through
two bench inverters with 100 ps edges, and clk_out drives 220 fF. Every
deck saves by name only the vectors that the bench reads, because the
whole deck keeps about 2 GB of node data per simulated microsecond
otherwise.

## 2. Runs

The bench makes the runs below in this order at each corner.

| Run | Circuit | Start | Injection and cp_hi | Length |
|---|---|---|---|---|
| tuning | loaded ring, divider, outbuf | vcp = vdd/2, bisection over the band | off | 50 ns a point |
| acquisition (`acq`) | whole transistor deck, 50 steps a cycle | preset band and vcp, reference 1 ns behind the first fb edge | on after 32 consecutive falling edges with pwin low, at the latest after 80 cycles | up to 80 cycles off, 26 whole cycles on |
| model settling (`model_settle`) | behavioural loop fitted at the corner (`model::fit`) | the same presets and 1 ns error | on after the acquisition's off cycles | at least 3 time constants with injection on |
| settled (`settled`) | whole transistor deck, 200 steps a cycle | the model's settled band, vcp, vcn, plates and phase | on 4 ns before the first reference edge | 14 settling cycles, 10 measured, 200 ps step, 25 after |
| model step (`model_step`) | fitted behavioural loop | the same settled state | on from the start | as the settled run |

The acquisition run turns injection and cp_hi on by itself, as the
sequencer does after reset. Its ngspice script stops the transient half a
nanosecond after each scheduled falling reference edge, reads pwin, and
once pwin has been low 32 times in a row (the reset value of LOCK_COUNT)
it moves both ramps to the next falling edge and runs 26.75 cycles more.
At 80 cycles off it turns them on regardless, as the fixed form did, and
the bench stops if pwin was high at the last falling edge before turn-on.
Lock is counted over injection-on cycles only.

The model run measures its own time constant from the differential
control, once a reference cycle, as the number of cycles until the
distance from the final value falls below 1/e of its first value. It is
repeated longer, up to three times, until it has run three time constants.

The settled run starts the filter's plates at the model's mean control
voltages, because no mean current flows through R in settled lock. Each
start-up edge of the divider sets DN until the next reference edge, and
at the x8 current a held DN would move the control by about 0.1 V before
the first comparison. A short reference pulse 0.5 ns after each start-up
edge therefore clears the detector, and injection and cp_hi turn on 4 ns
before the first real reference edge. The pump stays enabled from the
start, because with cp_en low its common-mode feedback stops and both
control lines fall (section 5). The start-up run that finds the first fb
edge is made twice, the second time with the clearing pulses.

## 3. Figures

Each figure comes from one run, as listed below. The rows of the
specification keep their plain names, and the other figures carry the
run as a prefix.

| Figure | Run | Definition |
|---|---|---|
| lock_cycles | acquisition | consecutive settled reference cycles after injection turned on, each with exactly 16 output periods and a reference-to-feedback offset under 100 ps at the detector |
| acq_window_cycles | acquisition | consecutive falling reference edges with pwin low just before injection turned on |
| phase_error_ps | settled | magnitude of the mean reference-to-feedback offset at the detector over the 10 measured cycles |
| spur_dbc | settled | reference sideband of clk_out from its edge times over the same cycles, at 200 steps a cycle |
| power_mw | settled | mean supply power over the same cycles |
| settled_edge_disp_ps | settled | largest mean displacement of a clk_out edge, folded by its index within the reference period, from the least-squares uniform grid |
| settled_phase_drift_ps | settled | change of the reference-to-feedback offset across the measured cycles, from a line fit |
| settled_lock_cycles | settled | lock count of the settled run before the step |
| step_error_pct | settled and model step | largest difference between the model's and the transistors' output phase over the 25 cycles after the 200 ps step, each taken from its mean over the 10 measured cycles, as a share of the step |
| model_settled_vcp_v, _vcn_v, _phase_ps | model settling | mean control over the last cycle and mean offset over the last 10 cycles |
| model_tau_cycles, model_time_constants | model settling | time constant in reference cycles, and the injection-on time in time constants |
| acq_, settled_seconds_per_cycle, _minutes | each run | wall time of the run; the acquisition run's ends at the last write of its log, because it runs beside the model fit |
| acq_wait_minutes | acquisition | time that the bench waited for the acquisition run after the fit |

The transistors' output phase is the mean timing of the clk_out edges in
each reference cycle against a 1.25 ns grid. The model's output phase is
the step less its detector phase error, both against the unstepped
reference.

## 4. Results

The figures below come from `signoff sim signoff/ilcm.toml loop` on the
schematic netlists of 2026-12-23, one corner a run, on a machine shared
with other simulations (load average between 2 and 14 on 8 cores). The
first column is the bench before the turn-on rule of section 2, with 80
cycles off. The ss_hot run was stopped in the model fit (note a).

| Figure | Run | tt, 80 cycles off | tt | ss_hot |
|---|---|---|---|---|
| preset_band, preset_vcp_v | tuning | 22, 0.9041 | 22, 0.9041 | 28, 0.8847 |
| tuning_gain_mhz_per_v | tuning | 159.4 | 159.4 | 218.3 |
| lock_cycles | acquisition | 26 | 26 | 26 |
| acq_window_cycles | acquisition | 59 | 32 | 32 |
| acq_cycles_off, acq_cycles_on | acquisition | 80, 26 | 53, 26 | 64, 26 |
| model_settled_vcp_v, _vcn_v | model settling | 0.9170, 0.8830 | 0.9170, 0.8830 | (a) |
| model_settled_phase_ps | model settling | 17.67 | 17.75 | (a) |
| model_tau_cycles, model_time_constants | model settling | 125.1, 4.01 | 125.1, 4.01 | (a) |
| phase_error_ps | settled | 103.05 | 102.94 | (a) |
| spur_dbc | settled | -33.49 | -33.48 | (a) |
| power_mw | settled | 5.422 | 5.422 | (a) |
| settled_edge_disp_ps (index) | settled | 55.83 (1) | 55.84 (1) | (a) |
| settled_phase_drift_ps | settled | 39.90 | 39.91 | (a) |
| settled_lock_cycles | settled | 2 | 2 | (a) |
| step_error_pct (cycle) | settled and model step | 59.17 (4) | 59.14 (4) | (a) |

The time of each part, in minutes under that load, is given below.

| Part | tt, 80 cycles off | tt | ss_hot |
|---|---|---|---|
| tuning | 3.03 | 2.19 | 2.24 |
| acquisition (seconds a cycle) | 25.91 (13.78) | 17.20 (11.91) | 18.27 (11.26) |
| model fit | 10.34 | 8.51 | over 36 (a) |
| settled run with its start-up runs (seconds a cycle) | 26.95 (39.60) | 22.07 (31.63) | (a) |
| whole bench | 66.33 | 50.06 | (a) |

(a) The model fit's injection-pull run at -40 C (`pull_inj_cold`) had
run for 33 minutes when the run was stopped.

At ss_hot pwin was low at the falling edges of cycles 19 to 28, high at
29 to 31 and low from 32 on (counted from 0), so injection turned on after
cycle 63. A count of 10 or fewer would have turned it on inside the first
stretch.

With the start-up runs at the step of the run they place
(`doc/failures/loop-startup-step.md`) and 14 settling cycles before the measured ones, the bench gave
the figures below in single runs of 2026-12-23 (`signoff sim
signoff/ilcm.toml loop --corner C`, schematic and model, commit c19fcf7,
three corners side by side on a loaded machine).

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| lock_cycles | 26 | 26 | 24 |
| acq_cycles_off | 53 | 64 | 80 |
| phase_error_ps | 58.92 | 32.98 | 63.98 |
| spur_dbc | -29.26 | -27.85 | -32.86 |
| power_mw | 5.413 | 5.028 | 5.450 |
| settled_edge_disp_ps | 41.47 | 45.02 | 38.31 |
| step_error_pct | 22.38 | 17.24 | 56.94 |
| bench minutes | 56.5 | 57.0 | 63.5 |

## 5. Open points

The settled run does not start settled. From the model's state the
transistor loop rings for about 12 reference cycles, and the offset at
the detector over the 10 measured cycles at tt runs from +36 to -211 ps
while the output phase swings by about 130 ps either side. After the step
it settles, and the offset of the last 10 cycles of the run lies between
-0.9 and -3.3 ps. phase_error_ps, settled_phase_drift_ps and
step_error_pct therefore measure the start transient. The step response
differs from the model's by 78 to 84 ps from the 8th cycle after the step
on, which is the error of the pre-step mean that the response is taken
against. The settling cycles before the measured ones were therefore raised from 2 to 14, and the
model is now fitted at the corner's own temperature only
(`model::fit ... single`); the first runs of the bench in this form are
those of the sign-off.

A step run at 50 steps a cycle from the same start as the 200-step
settled run differed from it by up to 51 ps in a measured cycle's output
phase during this transient, and gave step_error_pct = 46.04 against
59.17, so the step response stays in the 200-step run. The settled
figures at 100 steps a cycle have not been compared.

The model fit took about 9 minutes of each corner under load, and at
ss_hot its -40 C injection-pull run took far longer than its twins, because
its operating point failed and ngspice fell back to a long transient
(`doc/failures/model-pull-cold-op.md`). The single-temperature fit runs
no -40 C pull.

## 6. Final netlists

The loop bench on the final netlists (replica clock gate 24.4 um, the
divider's N = 14 clock load), with the loop deck's rshunt and the ring's
and divider's nodesets (`doc/failures/loop-operating-point.md`), gave the
figures below in single runs of 2026-12-23 (`signoff sim
signoff/ilcm.toml loop --corner C`, schematic and model, commit 1f19cbc,
three corners side by side with up to eleven other ngspice runs on the
eight cores). The acquisition run now goes on beside the model fit.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| lock_cycles | 26 | 26 | 24 |
| acq_cycles_off | 53 | 51 | 80 |
| phase_error_ps | 36.80 | 16.94 | 36.24 |
| spur_dbc | -24.85 | -23.92 | -29.76 |
| power_mw | 5.413 | 5.029 | 5.452 |
| settled_edge_disp_ps | 28.13 | 30.96 | 29.05 |
| settled_phase_drift_ps | -5.97 | -5.76 | -1.55 |
| settled_lock_cycles | 22 | 21 | 24 |
| step_error_pct | 7.51 | 15.81 | 29.77 |
| model_fit_minutes, acq_minutes | 3.78, 6.89 | 3.61, 6.48 | 4.12, 10.43 |
| bench minutes | 20.4 | 20.8 | 25.1 |

A run at tt on commit b6e1e80, with rshunt but without the nodesets, gave
the same settled figures to the last digit printed. A run at tt on commit
ef06daa, before rshunt, converged by true gmin stepping into another
start state: injection turned on after 40 cycles instead of 53, and the
settled run gave 39.68 ps, -24.86 dBc and a drift of -23.51 ps.
