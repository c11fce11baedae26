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
| settled (`settled`) | whole transistor deck, 200 steps a cycle | the model's settled band, vcp, vcn, plates and phase | on 4 ns before the first reference edge | 2 lead cycles, 10 measured, 200 ps step, 25 after |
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
| acq_, settled_seconds_per_cycle, _minutes | each run | CPU time of the run |

The transistors' output phase is the mean timing of the clk_out edges in
each reference cycle against a 1.25 ns grid. The model's output phase is
the step less its detector phase error, both against the unstepped
reference.

## 4. Results

The figures below come from the schematic netlists of 2026-12-22, from
`benches/loop.tcl` run by hand on that date with the corner's kit header
and the same cell netlists as `signoff sim`, because one bench's folder
holds one corner at a time. The machine was shared during these runs, so
the seconds per cycle are about three times the 11 s of an idle machine.

The table lists every figure that these runs gave. The settled run and
the model step have no result on transistors yet (section 5).

| Figure | Run | tt | ss_hot |
|---|---|---|---|
| preset_band, preset_vcp_v | tuning | 23, 0.9110 | 25, 0.8058 |
| tuning_gain_mhz_per_v | tuning | 414.1 | 173.0 |
| lock_cycles | acquisition | 26 | 26 |
| acq_window_cycles | acquisition | 31 | 22 |
| acq_cycles_off, acq_cycles_on | acquisition | 50, 26 | 50, 26 |
| acq_seconds_per_cycle | acquisition | 33.9 | 32.4 |
| acq_minutes | acquisition | 46.3 | 43.7 |
| model_settled_vcp_v, _vcn_v | model settling (a) | 0.9100, 0.8900 | not run |
| model_settled_phase_ps | model settling (a) | 17.86 | not run |
| model_tau_cycles | model settling (a) | 135 (b) | not run |
| model_minutes | model settling (a) | 0.05 | not run |
| phase_error_ps, spur_dbc, power_mw | settled | no result (c) | not run |
| settled_edge_disp_ps, settled_phase_drift_ps | settled | no result (c) | not run |
| step_error_pct | settled and model step | no result (c) | not run |

(a) The loop model with the parameters of `model/typical_params.txt`
(the model bench's fit at tt), read in place of `model::fit` to save the
fit's time, and 300 injection-on cycles.
(b) Recomputed after the run with the corrected per-cycle mean. The run
itself printed 34 cycles and 8.8 time constants, because a sample on a
window edge was counted in the window before. 300 cycles are 2.2 time
constants, and the bench now extends such a run to four.
(c) The settled run at tt from this state lost lock in its first cycles
(section 5).

## 5. Open points

Both acquisition runs counted every injection-on cycle as settled, so
lock_cycles is limited by the 26 cycles run with injection on. At ss_hot
pwin was low for only 22 falling edges before injection turned on, fewer
than the 32 that the sequencer waits for, and at tt for 31.

The first settled run at tt held cp_en low until just before the first
reference edge, to keep the start-up DN off the control. With cp_en low
the pump's common-mode feedback stops, and vcp and vcn fell from 0.91 and
0.89 V to 0.43 and 0.41 V within the first cycle and near 0 V by the
fifth, so the ring lost lock (151 output edges in the 10 measured cycles
against 160). The bench now keeps cp_en high and clears the detector with
short reference pulses instead. That start was run on the behavioural
blocks of `model/` only, where it runs to the end. It has not been run on
transistors, so the settled figures and step_error_pct are open at every
corner, and the model fit within this bench has not been run at a corner.


In the sign-off run on a clean clone (2026-12-22, 50 cycles off) the
acquisition at ss_hot gave lock_cycles = 24 but pwin was high at the last
falling reference edge before injection turned on, so the bench stopped.
The injection-off part was therefore lengthened to 80 cycles, which has
not been run at a corner yet.
