# daeclk-ilcm behavioural model

## 1. Design

The behavioural loop runs in ngspice in the phase domain. The ring is a
Verilog-A phase integrator, the detector, pump and filter are Verilog-A
elements, and the window comparators carry their own hysteresis. The logic
can run in the loop through d_cosim. Every parameter is fitted at the
corner from short transistor runs, through the same kit header and cell
netlist as the sign-off benches, so the model of a corner is never taken
from another corner.

The model tracks the ring's phase against N times the reference, not its
total phase. A node holding the total phase reaches 3e5 cycles over a
400 us ramp, where ngspice's relative tolerance is larger than the errors
of interest. The error state stays within one reference cycle instead.

The Verilog-A sources are in `model/`, and `make osdi` compiles them with
OpenVAF into `build/osdi/`. The decks load them with `pre_osdi`. OpenVAF
handles continuous-time constructs only, so the model uses no cross,
timer, transition, idtmod or absdelay. Reference timing comes from
behavioural sources on the reference phase, which also drive the logic's
clock.

## 2. Equations

The modules and their equations are listed below. The band code b comes
from the band lines at vdd/2, vd = (vcp - vcn)/2, dT = T - 27 C, and
psi is the ring's phase lead over N times the reference, in output cycles.

| Module | Equation |
|---|---|
| ilcm_osc, frequency | f = exp(L(b, T)) (1 + kv1 vd + kv2 vd^2), with vd held within 0.4 V of zero |
| ilcm_osc, bands | L = -ln P(b) + Q(b, T), P(b) = 1/f_band0 + (1/f_band31 - 1/f_band0) S(b), S(b) the sum of bank_bitI over the set bits of b divided by the sum of all five, taken on the straight line between codes for a fractional b |
| ilcm_osc, drift | Q quadratic in b through ln(1 + kt1_bandK dT + kt2_bandK dT^2) at K = 0 and 31 and that term plus ln(f_band15 P(15)) at K = 15 |
| ilcm_osc, band lines | b follows the code through a 1 us low-pass while inj_en is high and within 2 ns while it is low |
| ilcm_osc, phase | dpsi/dt = f - N fref + N fref ds/dt - inj lambda G(t) W(psi') sin(4 pi psi')/(4 pi) |
| ilcm_osc, injection | lambda = -ln(1 - c), c quadratic in T through inj_cold, inj_room and inj_hot, psi' = psi - align N fref, W = exp(-(1 - cos(4 pi psi')) / (4 pi w N fref)^2) with w = inj_lead where sin(4 pi psi') is positive (ring leading) and inj_lag elsewhere |
| ilcm_detector, error | te = psi / (N fref), positive with fb early |
| ilcm_detector, pump | i = Icp clip((te - det_offset) fref, -1, 1) out of vcp and into vcn, Icp = icp_x1 or icp_x8 by cp_hi, zero with cp_en low, fading out within 0.1 V of either rail |
| ilcm_detector, flags | pwin high for te > pwin_early or te < -pwin_late, fbt toggling at each fb edge, rep_delay after the reference edge less te |
| ilcm_filter | R from each control to its plate, C1/2 across the plates, C2 from each control to ground, presets of 5 mS across both pairs |
| ilcm_window | win_hi and win_lo with the fitted trip points in each direction, 20 ns response |

The reference step s enters through a source in seconds. G(t) is fref in
the averaged form, which long runs use, and a pulse of unit area
inj_width wide at inj_delay after each reference edge in the pulsed form.
A small error therefore shrinks by 1 - c per reference period in both.
The window W leaves the slope at the stable point alone and narrows the
sinusoid to the measured pull curve, which flattens beyond about 100 ps
on either side (section 3.1).
The pulsed form needs eight steps a pulse and suits runs of a few
microseconds. A fitted c above one means that the injection overshoots,
leaving a part 1 - c of the error with its sign reversed, and the model
uses 2 - c in its place, because the averaged pull keeps only the
magnitude. psi is held at plus or minus N while the ring slips further,
as a PFD forgets the cycles it has slipped, so the pump saturates and
detects frequency.

## 3. Fit

`model::fit` in `tcl/model.tcl` runs the transistor decks below at the
corner and writes `model_params.txt` into the run folder. The fit
measures every delay that the model needs on the netlists it is given,
so a drawn block that moves the replica, the detector's null or the
phase window moves the model with it.

| Parameters | Run |
|---|---|
| f_band0, f_band15, f_band31, bank_bit0 to bank_bit4 | loaded ring (tuning run) at bands 0, 1, 2, 4, 8, 15, 16 and 31 with vcp at vdd/2, 27 C |
| kv1, kv2 | band 15 with vcp at vdd/2 and 0.25 V either side (scaled with vdd), 27 C |
| kt1_bandK, kt2_bandK | bands 0, 15 and 31 with vcp at vdd/2 at -40, 27 and 125 C |
| tuning_error_pct | law against the ring at the fitted 800 MHz setting of the corner temperature, on the nearest band that is not one of the eight above |
| inj_cold, inj_room, inj_hot, inj_delay, inj_width, inj_lead, inj_lag | the inject bench's pull curve (`inject::stable_pull`) at -40, 27 and 125 C on the band and vcp that the law gives for 800 MHz, the widths from the curve at 27 C |
| rep_delay | replica from bench inverters into pfdcp's refr input, five reference edges after the first |
| icp_x1, icp_x8, det_offset, pwin_early, pwin_late | pfdcp into the filter behind the replica for 40 reference cycles in four decks, fb placed at rep_delay plus each cycle's offset |
| r, c1, c2 | filter admittance at 100 Hz, 1 MHz and 10 GHz, driven differentially |
| hi_up, hi_down, lo_up, lo_down | the thresholds bench's slow ramp |
| div_delay | divider from bench inverters at 800 MHz, N = 16 |

The bank switches capacitance, so each of its bits takes a fixed step
off the ring's period. bank_bitI is bit I's share of the period span from
band 0 to band 31, found from the runs at codes 1, 2, 4, 8 and 16. The
osc bench's 32 codes follow this period law within 0.04% at tt, ss_hot
and ff_cold, where a quadratic in the code through bands 0, 15 and 31
missed by up to 2.5%, because the two upper bits are heavier than the
sum of the bits below them. The failure note on the band law gives the
numbers. The drift with temperature is still measured at bands 0, 15
and 31 and is smooth in the code.

`model::fit dir vdd temp single` fits the model for a run held at the
corner temperature, such as the loop bench's settling. The eight bands,
the gain and the injection pull are then measured at the corner
temperature, every kt term is zero, and inj_cold, inj_room and inj_hot
all hold the one measured correction, so the model gives the measured
frequencies at that temperature. The temperature runs and two of the
three pull curves are left out.

### 3.1 Injection

The correction per injection is the local slope of the measured pull
curve at its stable point. The inject bench's procedure places one
injection at -150, -100, -50, -25, 0, 25, 50, 100, 150 and 200 ps from the free ring's
rising crossing of stage 1 (offset = injection instant less crossing)
and reads the shift of the ring's later crossings. The stable point is
the offset where the pull rises through zero, because there the
injection draws the ring towards it (the pull falls through zero against
the ring's own lead). Two more injections are placed 10 ps either side
of that zero, and the slope is the line through the points within 15 ps
of it. The pull curve is not a sinusoid. At tt it reaches +74 ps at
+100 ps and -34 ps at -100 ps, so a sinusoid fitted through it gives a
shallower slope than the curve has where the loop sits. The procedure
fails when the curve rises through zero other than once, when fewer
than two points lie within 15 ps of the zero, or when the slope lies
outside 0 to 2, where injection no longer converges. The free ring
starts once, from stage 1 held at the rails, and runs to 19 ns, 1 ns
before the crossings are looked for; its every node there starts the
free run, the delay run and each injection run, which then last 9 ns
instead of 28. The inject bench at tt run this way (2026-12-27, schematic
ring, 3.6 processor minutes with its tuning) gave every figure of the
runs from the rails (clean-clone CI run of commit 5144f08) within
0.01 ps: pull at 0 ps 17.83 against 17.82 ps, stable offset -22.76
against -22.75 ps, correction 74.8% and width 213.90 ps in both. The ten
injections of the first set run side by side, then the two beside the
zero, and the fit's three temperatures run side by side in processes of
their own (`tcl/pull_child.tcl`); each run is the same deck as when they
ran one after another. The ring runs of the fit go side by side too:
band 0 first, whose frequency bounds the run length of the other band
codes, and beside them the runs that need no other result (the gain's
two vcp runs, the temperature runs, the filter, window and divider). A
run longer than its code needs printed the same frequency, and the fit
at tt the same parameters (doc/failures/signoff-run-memory.md,
section 3).

The widths inj_lead and inj_lag come from the same curve. With the
error e taken from the stable point, the model's one-pulse correction is
e less the end of de/dtau = -lambda W(e) sin(4 pi f e)/(4 pi f) over tau
from 0 to 1 (f = 16 fref), and each width is the least-squares fit of
that correction to the measured points on its side (`model::pull_spans`).
Points beyond the unstable zero, where the pull has turned, are left
out. The points out to 200 ps matter for the 200 ps step of the loop
bench. The curves of the sign-off run of commit 2fa6ace, with the
outer points added by hand-run decks of the same fit folders, gave
the widths below. With the sinusoid the model moved the ring in the
step's first cycle by 176 ps at ff_cold, where the transistors moved by
68 ps, about what one injection pulls at that error.

| Corner | inj_lead | inj_lag | e near +175 ps | One pull there: measured, fitted, sinusoid |
|---|---|---|---|
| tt | 142.8 ps | 67.6 ps | 173.6 ps | 75.7, 86.6, 113.6 ps |
| ss_hot | 1435 ps | 73.6 ps | 175.4 ps | 69.6, 70.6, 70.8 ps |
| ff_cold | 98.9 ps | 63.0 ps | 171.9 ps | 68.2, 95.4, 145.5 ps |

A width above a few hundred picoseconds leaves the sinusoid, and the
fit finds such widths only to within the flat bottom of its misfit
(ss_hot's leading side).

inj_delay is the time from the reference edge to the ring's crossing at
the stable point, the injection's delay less the stable offset, and
inj_width is the gate pulse at 27 C. Both are used by the pulsed form
only. align is left at zero, because the alignment bench measures it.

### 3.2 Replica, pump and phase window

The replica's delay is measured first, from the reference pin to refr
with pfdcp as the load and fb held low. The pump deck then instances the
replica in front of pfdcp and places each fb edge at the reference edge
plus rep_delay plus the cycle's offset, so the offsets are those that
the detector sees. Every offset is still read from the refr and fb
edges of the run itself. The runs go on in processes of their own
while the fit runs the ring and the injection's pull. The pump cycles
are split into four decks at a 5 ps step that run side by side, each
opening with a start-up cycle: as one deck of 37 cycles the pump run
took 51 minutes at tt under the sign-off's load, longer than the rest
of the fit, and pushed the model bench to 58 of its 60 minutes. The
three window decks hold cp_hi high from 0.5 ns. The loop bench's own
fit runs the same replica and pump decks at the corner in its own
folder, because benches share no results. The decks are listed below.

| Deck | Cycles | Pump | fb offsets against refr (ps) | Used for |
|---|---|---|---|---|
| pump_0 | 0 | x1 | 0 | none, bias start-up |
| pump_0 | 1 to 5 | x1 | +400, -400, 0, 0, 0 | icp_x1, null at x1 (log only), window |
| pump_0 | 6, 7 | x1, then x8 | 0, 0 | none, cp_hi rises 12 ns into cycle 6 |
| pump_0 | 8 to 12 | x8 | +400, -400, 0, 0, 0 | icp_x8, det_offset, window |
| pump_1 | 0, then 1 to 8 | x8 | 0, then +-150, +-200, +-225, +-250 | none (start-up), then window |
| pump_2 | 0, then 1 to 8 | x8 | 0, then +-275, +-300, +-325, +-350 | none (start-up), then window |
| pump_3 | 0, then 1 to 8 | x8 | 0, then +-375, +-450, +-100, +-600 | none (start-up), then window |

The charge of a cycle is the pump's differential current integrated
from 5 ns before its refr edge to 15 ns after it, and a cycle whose
window holds the cp_hi edge is never used. The pump current is the
slope of charge between +400 and -400 ps, and det_offset is fb's lead
over refr at zero charge, the mean over the three zero cycles at x8 of
each cycle's offset less its charge over icp_x8. The x8 null is the one
the loop holds in lock. pwin is read at each falling reference edge.
The threshold on each side is the midpoint between the largest offset
read low and the smallest read high on that side (fb early for
pwin_early, fb late for pwin_late), and the fit fails when a side is
never high, never low, or high below an offset read low. pwin_thresh,
the wider of the two, is kept for the record; the logic bench's lock
check reads pwin_early for a positive detector error (fb early) and
pwin_late for a negative one.

The deck runs at a 5 ps step. At 10 ps the run at tt stopped at a
reference edge with its time step too small.

## 4. Runs

`model::run dir name params setting` builds the loop deck, runs it with
trap integration and returns the columns. Without the logic the setting
gives the band, N and the control levels, and with it the logic in
d_cosim drives them from `host.mem` in the run folder. The columns are
listed below.

| Column | Unit | Content |
|---|---|---|
| time | s | simulation time |
| perr | s | fb lead over the replica-delayed reference at the detector |
| psi | cycles | ring phase lead over N times the reference |
| vcp, vcn | V | control voltages |
| band | code | band lines read at vdd/2 |
| inj_en, pwin, win_hi, win_lo | V | flags |
| freq | Hz | ring frequency |
| temp | C | temperature |
| lock, lol_event, search_fail, host_done | V | logic outputs, with the logic in the loop |

## 5. Model bench

The model bench (`benches/model.tcl`, bench `model`) fits the model at
the corner, checks the law against the ring at the corner's 800 MHz
setting (the bench fails beyond 1%), and then runs the loop four times.
The acquisition run starts from the fitted band with vcp at vdd/2 and a
1 ns phase error, with injection on after 6 us and no logic. The cold
start runs the logic from power-up at the corner temperature, with the
controls at 0 V and a host script that enables the logic at N = 16 and
waits for lock. The ramp starts the same way at -40 C, and at 40 us
takes the temperature to 125 C in 200 us and back in 200 us. Its
loss-of-lock figure counts the cycles of the ramp with lol_event high,
read in the middle of each cycle. The peak injection phase error is the
error just before an injection, found from the averaged error through
c and lambda, and the band steps are counted on codes held for 100
cycles, because a fade dithers the code. The jitter figure comes from
the noise budget, which takes the correction at the corner temperature
as fitted (jitter_correction). The averaged pull folds a correction above
one, and the budget's injection shaping does not need that fold.

The figures below come from single runs of 2026-12-24 (`signoff sim
signoff/ilcm.toml model --corner CORNER --schematic --samples 0`, on the
schematic netlists of commit c8efaa1 with the fit of commit 5280051, one
core each). The tt run is the one that `make model-typical
SCHEMATIC=--schematic` made. Those fits ran 33 pump cycles, without the
offsets of 100 and 600 ps. With them (commit cd9c698 at tt, commit
320e55f at ff_cold) every figure below came out the same. The whole bench took 13.5 minutes at tt,
14.5 at ff_cold and 13.7 at ss_hot.

| Figure | tt | ff_cold | ss_hot | Limit |
|---|---|---|---|---|
| lock_time_us | 10.74 us, band 24 | 12.08 us, band 20 | 11.64 us, band 28 | at most 40 us |
| ramp_lol_events | 0 | 0 | 0 | 0 |
| ramp_inj_error_peak_ps | 85.75 ps | 59.38 ps | 108.59 ps | under 100 ps |
| ramp_pfd_error_peak_ns | 0.024 ns | 0.028 ns | 0.033 ns | under 3 ns |
| ramp_band_steps | 0 | 2 | 0 | |
| jitter_ps | 36.60 ps | 45.29 ps | 39.77 ps | at most 10 ps |
| jitter_correction | 0.748 | 0.897 | 0.529 | |
| acquire_error_ps | -14.84 ps | -9.63 ps | -21.82 ps | |
| tuning_error_pct | -0.04% (band 22) | -0.08% (band 17) | -0.21% (band 28) | within 1% |
| fit_seconds | 695 s | 717 s | 696 s | |

The fitted delays and corrections of the same runs are listed below.
The stable point is the injection instant less the ring's crossing where
one injection pulls the ring by zero.

| Parameter | tt | ff_cold | ss_hot |
|---|---|---|---|
| rep_delay | 530.0 ps | 415.3 ps | 697.4 ps |
| det_offset at x8 (at x1, log only) | -16.0 ps (-17.8) | -11.9 ps (-13.4) | -22.5 ps (-29.5) |
| pwin_early, pwin_late | 203.7, 221.3 ps | 205.3, 219.7 ps | 227.7, 272.3 ps |
| inj_cold, inj_room, inj_hot | 1.033, 0.748, 0.495 | 59.38 psS | 1.087, 0.752, 0.529 |
| stable point at -40, 27, 125 C | -32.5, -22.7, -10.9 ps | -21.2, -14.9, -6.4 ps | -53.7, -43.0, -24.8 ps |
| inj_delay, inj_width at 27 C | 286.9, 213.9 ps | 221.8, 165.2 ps | 396.9, 286.2 ps |

The earlier fit, with the sinusoid and the assumed replica delay, gave
inj_room 0.528 and a jitter estimate of 47.9 ps at tt and 297.7 ps of
peak injection error in the ramp at ss_hot. The stronger correction
alone brings the jitter estimate to 36.6 ps at tt. The ramp's peak
injection error at ss_hot remains above the design review's 100 ps
target, without a loss-of-lock event.

The loss of lock that the ramp once showed at tt, before the low-drift
ring bias, is described with its cause in the failure note on the ramp.
The fit's earlier faults are described in the failure note on the
detector fit.

ss of lock that the ramp once showed at tt, before the low-drift
ring bias, is described with its cause in the failure note on the ramp.

## 6. Fitted values at tt

The values below were fitted by the model bench at tt on the schematic
(`make model-typical SCHEMATIC=--schematic`, commit 5280051) and are
committed in `model/typical_params.txt`, which the logic bench reads.
The bench fails its model_typical row at tt when a fresh fit differs
from that file by more than 2% of the value, plus an absolute floor of
0.02 /V^2 for kv2, 2e-7 /C^2 for each kt2, 2 ps for det_offset, 1 ps for
align and 0.1 point for tuning_error_pct. The file must be regenerated
with `make model-typical` on the netlists that CI simulates whenever a
block that the fit measures changes, and without SCHEMATIC once pfdcp
has a drawn layout. Later runs of the model bench at tt with the
committed file (`signoff sim signoff/ilcm.toml model --corner tt
--schematic --samples 0`, commits 5280051 and cd9c698) read
typical_mismatches = 0.

| Parameter | Value at tt | Unit |
|---|---|---|
| f_band0 | 548.9 | MHz |
| f_band15 | 692.3 | MHz |
| f_band31 | 978.2 | MHz |
| bank_bit0 to bank_bit4 | 0.0265, 0.0593, 0.1260, 0.2602, 0.5289 | |
| kv1 | 0.305 | 1/V |
| kv2 | -0.650 | 1/V^2 |
| kt1_band0, kt1_band15, kt1_band31 | 9.6e-5, 2.6e-5, -1.13e-4 | 1/C |
| kt2_band0, kt2_band15, kt2_band31 | -3.33e-6, -3.29e-6, -3.18e-6 | 1/C^2 |
| inj_cold, inj_room, inj_hot | 1.033, 0.748, 0.495 | |
| inj_delay | 286.9 | ps |
| inj_width | 213.9 | ps |
| rep_delay | 530.0 | ps |
| icp_x1 | 27.9 | uA |
| icp_x8 | 267 | uA |
| det_offset | -16.0 | ps |
| pwin_early, pwin_late | 203.7, 221.3 | ps |
| r | 13.05 | kOhm |
| c1 | 95.3 | pF |
| c2 | 6.05 | pF |
| hi_up, hi_down | 1.157, 1.144 | V |
| lo_up, lo_down | 0.656, 0.643 | V |
| div_delay | 202.8 | ps |
| tuning_error_pct | -0.04 (band 22) | % |

The bit shares add to 1.0009, so the period is linear in the bits within
a tenth of a percent of the bank's span at tt. The gain terms are fitted
at 27 C on band 15 alone, so the model's gain at other bands and
temperatures is an assumption. Note that kv2 is negative, so the fitted
gain falls towards the top of the window and reaches zero near
vcp = 1.13 V.
