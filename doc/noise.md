# Jitter estimate

ngspice has no periodic noise analysis and its devices are silent in
transient, so the integrated jitter of daeclk-ilcm is an estimate from
simulated sensitivities and device noise. It is never measured in a
transient, and the jitter of a noiseless run is never given as random
jitter. The estimate covers 10 kHz to 25 MHz at 800 MHz (N = 16), the
specification's band and its highest output frequency.

## 1. Method

The loaded ring (bias, ring, divider, outbuf into 220 fF and an idle
injgen) is tuned to 800 MHz at the corner by `tuning::preset`. One
transient then applies charge kicks at fixed times, each a 20 ps
triangular current pulse:

- 24 kicks of 2 fC into stage node s2p, at phases one 24th of a cycle
  apart, four cycles apart;
- 6 kicks of 10 fC each into the ring's starved rails vsr and vdr;
- 16 kicks each into the output buffer's nodes b (0.5 fC), c (2 fC) and
  clk_out (10 fC), two cycles apart;
- 24 reference edges through injgen, when the correction per injection
  is not given (section 3).

The step that each ring kick leaves in the differential output edges,
fitted on the settled edges two to four cycles either side, gives the
impulse sensitivity h in rad/C. The other ring nodes take the s2p curve
moved by their own delay in the cycle. An output-buffer kick moves only
the next rising clk_out edge, which gives a sensitivity in s/C.

The waveforms of the cycle before the first kick give 16 bias points.
At each one every ring and buffer node is held by a source at its
voltage, and `.noise` reads the noise current in each holding source
from 1 kHz to 2 GHz. The divider and injgen are left out of these decks
because they reach the held nodes only through gates and an off switch.

## 2. Budget

The budget (`noise/budget.py`) combines each node's sensitivity with its
noise over the cycle in the form of Hajimiri and Lee ("A General Theory
of Phase Noise in Electrical Oscillators", IEEE Journal of Solid-State
Circuits, 1998, section IV). The mean of h times the noise
amplitude carries the noise at the offset itself, flicker included, and
the rest of the mean of h squared times the density takes the noise
near the carrier. The terms below are added as powers and integrated
from 10 kHz to 25 MHz.

| Term | Source | Shaping |
|---|---|---|
| ring | stage nodes and the vsr and vdr rails, free running | injection high-pass |
| reference | 50 MHz at -150 dBc/Hz beyond 10 kHz, times N squared | injection low-pass |
| loop | filter resistors by `.noise` of the filter block, pump by hand estimate | ring gain, injection high-pass |
| outbuf | kicked buffer nodes, one edge a cycle | none |

Each injection removes the share b of the ring's phase error, so the
ring's own phase reaches the output through
(1 - 1/z) / (1 - (1 - b)/z) and the reference through
b / (1 - (1 - b)/z), with z at the reference rate. The pump term assumes
both current sources of a side on for 300 ps a reference period, each
with a gm/I of 10 /V and gamma of 1, at 200 uA or at the fitted x8
current when the parameters give it. The ring's gain on the control is
the `tuning::preset` slope, and vcn moves against vcp.

## 3. Correction per injection

The budget takes b from the model parameters when they hold it, either
as `inj_correction` or interpolated linearly in temperature between
`inj_cold`, `inj_room` and `inj_hot` (fitted at -40, 27 and 125 C). It
falls back to `inject::pull` when that procedure is loaded, and else to
its own kick run. There the reference edges land at offsets that sweep
half a ring period, and b is the slope of the ring's pull against the
offset within 5% of a period of the stable point. On the earlier
netlists this gave 0.80 at tt, against 0.80 fitted by the model bench
at 27 C.

## 4. Results

The table lists the estimate at each corner. Every figure comes from the
schematic, from the noise bench (`benches/noise.tcl`) run by
`signoff sim` on 2026-12-22 with b from its own kick run, on the
netlists with the low-drift ring bias and the clamped band plates. The
bench took 420 to 570 s a corner on one core of a machine loaded with
other runs, and 270 to 440 s when it was lightly loaded.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| jitter_ps | 38.8 | 39.3 | 48.2 |
| ring_ps | 38.8 | 39.3 | 48.2 |
| ring_tail_ps (vsr and vdr alone) | 38.7 | 39.1 | 48.0 |
| reference_ps | 0.52 | 0.43 | 0.60 |
| loop_ps | 0.14 | 0.27 | 0.30 |
| outbuf_ps | 0.04 | 0.05 | 0.04 |
| correction per injection | 0.69 | 0.54 | 0.83 |
| injection bandwidth (MHz) | 4.3 | 3.5 | 5.0 |
| free-running ring at 1 MHz (dBc/Hz) | -70.3 | -72.0 | -67.1 |
| stage nodes alone at 1 MHz (dBc/Hz) | -92.2 | -91.9 | -89.3 |
| band, vcp (V) | 22, 0.904 | 28, 0.885 | 17, 0.941 |

The specification's limit of 10 ps rms is missed at every corner, and
ff_cold is the worst. Noise on the ring's rails sets nearly all of it,
while the stage nodes alone give -89 to -92 dBc/Hz at 1 MHz. A
diagnostic deck at tt, with the same bias points and vbring and the
ring's PMOS copy of it tied to ground through 1 F (so their noise is shorted above 1 kHz), gave 6.9 ps in all
with a ring term of 6.8 ps. The bias reference's noise on vbring,
mirrored ten times into the footer and sixteen times into the header, is
therefore the cause. Scaling the difference between the two decks by a
first-order low-pass on that noise gives 9.3 ps at tt for a corner at
10 kHz and 18.6 ps for one at 100 kHz, so vbring needs filtering below
about 10 kHz, or a quieter reference. The diagnostic deck was run by
hand and is not part of the bench.

The same bench on the earlier netlists (ring bias before the low-drift
change) gave 26.1 ps at tt, 33.7 ps at ss_hot and 27.9 ps at ff_cold,
also set by vbring (4.0 ps at tt with vbring shorted).

The bench draws the phase noise by source in `noise_budget.png` in its
run folder.

## 5. Approximations

The kick transient runs at 100 steps a ring cycle to keep the bench
within a few minutes. A run at 200 steps at tt gave the same
sensitivities within about 5% on the rails and 20% point by point on
s2p.


- A device between two held nodes is counted at each node as if its two
  currents were independent.
- Ring nodes other than s2p use its sensitivity, moved in phase.
  Stage 1 carries the divider and the injection switches, so its own
  sensitivity differs somewhat.
- Buffer node a is not kicked, because it reaches clk_out only through
  the half-strength latch.
- The tracking loop's own suppression of the control noise is left out,
  which overstates the loop term.
- Noise of the injection path (injgen and its switches) is not
  estimated.

## 6. Bench and tests

`noise::jitter dir vdd temp params` in `tcl/noise.tcl` runs the decks in
`dir` and returns the figures below as a dict, with the band, vcp and
the source of b beside them. It fails on any failed run or budget. The
noise bench prints the same figures and is listed in
`signoff/benches/noise.toml`, which the sign-off configuration does not
include. The budget's tests (`noise/test_budget.py`, run by
`tests/run.tcl`) check closed-form cases, a factor of 2 in the
sensitivity, the injection shaping and the stable-point slope, and
garbled or missing inputs.

| Figure | Meaning |
|---|---|
| jitter_ps | integrated jitter, all terms |
| ring_ps, reference_ps, loop_ps, outbuf_ps | integrated jitter of each term |
| ring_tail_ps | ring term from vsr and vdr alone |
| correction | correction per injection b |
| injection_bandwidth_mhz | -3 dB point of the injection high-pass |
| free_ring_dbc_1mhz, free_stages_dbc_1mhz | free-running ring at 1 MHz, in all and from the stage nodes |
| locked_dbc_1mhz | output at 1 MHz, all terms |
| stage_white_pa, stage_flicker_corner_mhz | white level (pA per root hertz) and flicker corner of s2p, mean over the cycle |
