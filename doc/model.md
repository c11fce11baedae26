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
| ilcm_osc, phase | dpsi/dt = f - N fref + N fref ds/dt - inj lambda G(t) sin(4 pi psi')/(4 pi) |
| ilcm_osc, injection | lambda = -ln(1 - c), c quadratic in T through inj_cold, inj_room and inj_hot, psi' = psi - align N fref |
| ilcm_detector, error | te = psi / (N fref), positive with fb early |
| ilcm_detector, pump | i = Icp clip((te - det_offset) fref, -1, 1) out of vcp and into vcn, Icp = icp_x1 or icp_x8 by cp_hi, zero with cp_en low, fading out within 0.1 V of either rail |
| ilcm_detector, flags | pwin high for abs(te) > pwin_thresh, fbt toggling at each fb edge |
| ilcm_filter | R from each control to its plate, C1/2 across the plates, C2 from each control to ground, presets of 5 mS across both pairs |
| ilcm_window | win_hi and win_lo with the fitted trip points in each direction, 20 ns response |

The reference step s enters through a source in seconds. G(t) is fref in
the averaged form, which long runs use, and a pulse of unit area
inj_width wide at inj_delay after each reference edge in the pulsed form.
A small error therefore shrinks by 1 - c per reference period in both.
The pulsed form needs eight steps a pulse and suits runs of a few
microseconds. A fitted c above one means that the injection overshoots,
leaving a part 1 - c of the error with its sign reversed, and the model
uses 2 - c in its place, because the averaged pull keeps only the
magnitude. psi is held at plus or minus N while the ring slips further,
as a PFD forgets the cycles it has slipped, so the pump saturates and
detects frequency.

## 3. Fit

`model::fit` in `tcl/model.tcl` runs the transistor decks below at the
corner and writes `model_params.txt` into the run folder. The whole fit
took 12.5 minutes at tt on one core of the shared machine (model bench,
2026-12-23).

| Parameters | Run |
|---|---|
| f_band0, f_band15, f_band31, bank_bit0 to bank_bit4 | loaded ring (tuning run) at bands 0, 1, 2, 4, 8, 15, 16 and 31 with vcp at vdd/2, 27 C |
| kv1, kv2 | band 15 with vcp at vdd/2 and 0.25 V either side (scaled with vdd), 27 C |
| kt1_bandK, kt2_bandK | bands 0, 15 and 31 with vcp at vdd/2 at -40, 27 and 125 C |
| tuning_error_pct | law against the ring at the fitted 800 MHz setting of the corner temperature, on the nearest band that is not one of the eight above |
| inj_cold, inj_room, inj_hot, inj_delay | loaded ring with injgen, twelve injections four ring periods apart at -40, 27 and 125 C |
| icp_x1, icp_x8, det_offset, pwin_thresh | pfdcp into the filter for eleven reference cycles, cp_hi raised at the fifth |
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
three pull runs are left out. Called from a Tcl script with the kit
header and netlist of the model bench's runs of 2026-12-23, the single
fit took 478 s at ff_cold and 411 s at ss_hot, against 722 and 711 s for
the full fit, with tuning errors of -0.06% (band 17) and -0.32% (band
28).

The injection fit takes the shift of the ring's zero crossings across
each injection against the line through the crossings before it, and
fits the shift against the reference's offset from the half-period grid
as a sin(4 pi f o) + b cos(4 pi f o) + d. The correction c is the slope
at the zero that the injection pulls the ring to, and that zero gives
inj_delay. The injections are spaced by four periods of the fitted law,
each moved by up to 250 ps, so that the offsets spread around that
point. This deck is the model's own, and not the inject bench's pull
measurement, because the latter tunes the ring with a band search and a
run per offset, which at three temperatures would take the fit past ten
minutes. The injection pulse width is the inject bench's figure at tt
(210 ps) and is used by the pulsed form only. align is left at zero,
because the alignment bench measures it.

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
the noise budget, with the fitted correction at the corner temperature.

The figures of the runs of 2026-12-23 (`signoff sim signoff/ilcm.toml
model --corner CORNER`, model fitted to the schematic, one core of the
shared machine) are given below. The whole bench took 19.3 minutes at
tt, 20.6 at ff_cold and 19.4 at ss_hot.

| Figure | tt | ff_cold | ss_hot | Limit |
|---|---|---|---|---|
| lock_time_us | 10.32 us, band 24 | 11.98 us, band 20 | 11.40 us, band 28 | at most 40 us |
| ramp_lol_events | 0 | 0 | 0 | 0 |
| ramp_inj_error_peak_ps | 65.9 ps | 36.2 ps | 297.7 ps | under 100 ps |
| ramp_pfd_error_peak_ns | 0.026 ns | 0.024 ns | 0.084 ns | under 3 ns |
| ramp_band_steps | 0 | 2 | 0 | |
| jitter_ps | 47.9 ps | 52.9 ps | 47.6 ps | at most 10 ps |
| acquire_error_ps | -17.2 ps | -7.0 ps | -69.6 ps | |
| tuning_error_pct | -0.04% (band 22) | -0.08% (band 17) | -0.21% (band 28) | within 1% |
| fit_seconds | 747 s | 722 s | 711 s | |
| acquire, cold start, ramp, jitter | 1.9, 13.1, 77.0, 290 s | 2.0, 14.8, 101.9, 389 s | 2.0, 12.1, 96.9, 336 s | |

At ss_hot the ramp now starts in lock at -40 C on band 30 (vcp 0.648 V),
and the peak injection phase error of the ramp is 297.7 ps, three times
the design review's 100 ps target, with no loss-of-lock event.

The loss of lock that the ramp once showed at tt, before the low-drift
ring bias, is described with its cause in the failure note on the ramp.

## 6. Fitted values at tt

The values below were fitted by the model bench at tt on 2026-12-23
(schematic netlists), and are committed in `model/typical_params.txt`. The
bench fails at tt when a fresh fit differs from that file by more than
2% of the value, plus an absolute floor of 0.02 /V^2 for kv2, 2e-7 /C^2
for each kt2, 2 ps for det_offset, 1 ps for align and 0.1 point for
tuning_error_pct.

| Parameter | Value at tt | Unit |
|---|---|---|
| f_band0 | 548.9 | MHz |
| f_band15 | 692.3 | MHz |
| f_band31 | 978.2 | MHz |
| bank_bit0 to bank_bit4 | 0.0265, 0.0593, 0.1260, 0.2602, 0.5289 | |
| kv1 | 0.305 | 1/V |
| kv2 | -0.650 | 1/V^2 |
| kt1_band0, kt1_band15, kt1_band31 | 9.6e-5, 2.6e-5, -1.13e-4 | 1/C |
| kt2_band0, kt2_band15, kt2_band31 | -3.33e-6, -3.29e-6, -3.17e-6 | 1/C^2 |
| inj_cold | 0.960 | |
| inj_room | 0.527 | |
| inj_hot | 0.248 | |
| inj_delay | 287 | ps |
| icp_x1 | 27.9 | uA |
| icp_x8 | 265 | uA |
| det_offset | -17.7 | ps |
| pwin_thresh | 300 | ps |
| r | 13.05 | kOhm |
| c1 | 95.3 | pF |
| c2 | 6.05 | pF |
| hi_up, hi_down | 1.157, 1.144 | V |
| lo_up, lo_down | 0.656, 0.643 | V |
| div_delay | 202 | ps |
| tuning_error_pct | -0.04 (band 22) | % |

The bit shares add to 1.0009, so the period is linear in the bits within
a tenth of a percent of the bank's span at tt. The gain terms are fitted
at 27 C on band 15 alone, so the model's gain at other bands and
temperatures is an assumption. Note that kv2 is negative, so the fitted
gain falls towards the top of the window and reaches zero near
vcp = 1.13 V.
