# Loop settled run measured its own start transient

## Failure

The design review's finding 4.19 found that the loop bench's short
transistor run, started at the model's settled state, gave 36.80 ps and
-24.85 dBc at tt, while the same loop carried on to 225 injection-on
cycles settled to 3.35 ps and -29.06 dBc. The settled figures were those
of the run's own start.

## Cause

Three things start the transistor loop away from its settled state, and
each was measured at tt on the schematic (`signoff sim signoff/ilcm.toml
loop --corner tt --schematic --samples 0`).

1. The model's settled control is not the transistors'. At commit 8a978f4
   the model settled at a differential control of 1.0 mV, while the
   acquisition run, 26 cycles after injection turned on, had reached
   16 mV with its offset at 37 ps and its control still rising by
   0.2 mV a cycle.
2. The start-up left charge on C2. The operating point left DN set with
   fb high, and DN held at x1 until the first fb edge at 5.4 ns moved the
   differential control by -50 mV before the first comparison (commit
   e651993). The clearing pulses 0.5 ns after each start-up edge, and the
   turn-on of cp_hi, each moved it by a few millivolts more.
3. The first injection pulls the ring. Placed at the detector's null, fb
   moved by +11 ps at the first edge, nearly the same at a control of
   0.2, 0.6 and 2.5 mV (commit 8a978f4), because in settled lock the ring
   runs early or late between injections and each injection pulls it back.

4. The pump's common-mode feedback holds the controls' common mode near
   0.893 V, and the runs started at the model's 0.900 V. The common mode
   then rose to 0.910 V and fell to 0.894 V over 20 cycles (commit
   c6afd0e), and the ring's phase swung with it.

Any of these makes the loop ring with a period of about 12 cycles before
it drifts with its slow time constant. At commit e651993 the offsets of
the run that the bench then took as settled swung from +25 to -45 ps, and
offset_drift_ps was 15.39 ps.

A first form of the settled-control search read the pump's charge two to
five cycles into each short run (commits 3b67fbf and 8a978f4). There the
ringing, not the control, set the charge, so its sign followed the ring's
phase, and the error changed by less than 1 ps for 0.4 mV of control. A
second form read it after 14 cycles against the control that the run
started at (commit 4ae2924), and converged to 25.3 mV with a charge error
of -0.02 ps, but the run from there swung to -207 ps within five cycles
and its plates fell to 20.4 mV before the cycles read.

## Fix

The start-up pulses meet each start-up fb edge at the detector, a DN
left set by the operating point gets its own pulse at 0.1 ns, the
start-up run turns cp_hi on where the loop run does, and the controls
start against what the start-up still moves. The settled control is
found by short transistor runs that skip 14 cycles of ringing and read
the pump's charge and the detector's null over the next five. The control
and the placement of the first edge are solved for zero charge and zero
miss of the first edge (doc/loop.md, section 3).

## Runs

All runs were `signoff sim signoff/ilcm.toml loop --corner tt --schematic
--samples 0` on the schematic netlists, one at a time.

| Commit | End | Settled control | offset_drift_ps | Other figures |
|---|---|---|---|---|
| e651993 | whole bench | model's state, 1 run | 15.39 | 2.94 ps, -33.31 dBc, 5.401 mW, step 28.10%, lock 26, 12.94 min |
| 3b67fbf | stopped in the settled control | | | first edge at +25 ps, offsets to -45 ps |
| f6452e2 | stopped in the settled control | | | ringing with the start-up move removed |
| 8a978f4 | stopped in the settled control | | | error under 1 ps change for 0.4 mV |
| 96b80b4 | stopped in the settled control | | | first-edge miss read |
| 4ae2924 | stopped in the settled run | 25.27 mV, error -0.02 ps | | the run from there swung to -207 ps |
| c6afd0e | stopped in the settled control | | | common mode from 0.902 to 0.910 and 0.894 V |
| 18b6a72 | stopped in the settled control | | | plates lost 3.5 mV each run |
| f531dfb | whole bench | 23.88 mV, error 0.38 ps, miss 0.37 ps | 4.53 | 0.77 ps, -33.25 dBc, 5.402 mW, step 22.01%, lock 26, 27.92 min |

## On the extracted pfdcp

The same search did not converge on the extracted pfdcp. In the
clean-clone CI run of commit be1ada1 its five runs at tt ended with a
charge error of 13.4 ps, and at ss_hot the offsets of its first run swung
from +96 to -24 ps within the cycles read and the bench stopped. On the
extraction each run cost 22 to 38 s a reference cycle, so the five runs
took about 50 minutes a corner, and the bench 110 minutes.

The held runs explained it. With vcp and vcn held by ideal sources at
tt (`signoff sim signoff/ilcm.toml loop --corner tt --samples 0`, with a
first form of commit 6643d69's bench that closed the loop at the start
of the settled run), 3 mV of common mode moved fb's steady offset by
24 ps against 11 ps for 3 mV of differential control, and the pump's
common-mode charge per cycle grew by about 0.55 fC for each picosecond of
offset, while the common-mode feedback restored only about 2.2 fC a cycle
for each millivolt. Phase and common mode therefore form a second loop
through the controls' 11.5 pF of common-mode capacitance, with a
loop gain near 2 at low frequency, and any start transient rings through
it. Closed at the held runs' solution (6.09 mV, 0.9013 V), the settled
run's offsets swung to -223 ps within eight cycles while the common mode
rose from 0.9015 to 0.9217 V, and the run's last measured cycles were
still settling (offset drift 118.45 ps).

## Fix on the extraction

The settled state is found with the loop open at the control, from a
coarse round of five held runs and a round of four (doc/loop.md,
section 3), and the settled run starts held at that state. Its lead
cycles run with the controls held, so the injection, the pump's own
nodes and its common-mode feedback settle as in a held run, and switches
open the hold 10 ns before the first measured reference edge. Lock,
phase error, spur, power and drift are read from the release on.

| Run | Corner | Figures |
|---|---|---|
| closed start at the held solution, first form of 6643d69 | tt | offsets -207 to +83 ps over the measured cycles, drift 118.45 ps, spur -14.27 dBc, lock 16 |
| released from a held start, 6643d69 | tt | offsets -0.3 to +16.5 ps, drift 8.21 ps, phase error 10.57 ps, spur -14.87 dBc, lock 21 |
| released from a held start, b77702b | ss_hot | offsets -3.1 to +35.8 ps, drift 11.74 ps, phase error 17.47 ps, spur -16.42 dBc, lock 21 |
| the same bench, b1234d5 | ff_cold | stopped: no coarse held run counted as locked |

The drift row is still missed (doc/loop.md, section 7).

## Common-mode charge read before it settled

The per-cycle charges of the held runs of the loop bench at tt (commit
be7f9ac with a second held round, `signoff sim signoff/ilcm.toml loop
--corner tt --samples 0`) showed why the released run still swung. The
common-mode charge of every held run fell from about +55 fC in the first
cycle by a ratio of 0.73 a cycle, so the four cycles read after six
lead cycles gave their mean near zero (+0.02 fC at the second round's
solution), while the limit of that settling was -8.7 fC. Against the
2.2 fC a cycle that each millivolt of common mode restores, the solved
common mode was 4 mV high. After the release the common mode fell from
0.9022 to 0.8974 V within ten cycles and the offset rose from 0 to
+23.9 ps before it fell back towards +10.6 ps. The ss_hot runs of the
sign-off run of commit 2fa6ace settle by about 0.8 a cycle, with the
limit 13 fC below the reading.

A second held round alone changed little (tt, same run):

| Run | Corner | offset_drift_ps | phase_error_ps | Solution |
|---|---|---|---|---|
| one held round, sign-off run of commit 2fa6ace | tt | 9.61 | 12.99 | -7.578 mV, 0.9022 V, placed -35.30 ps |
| second held round at every solution beyond one move | tt | 9.11 | 13.80 | -7.933 mV, 0.9022 V, placed -9.08 ps |

The held rounds now take both charges at the limit of the common-mode
settling, and the settled run holds its controls for 16 lead cycles
before the release, so that under 3% of that settling is left
(doc/loop.md, section 3). The second round goes back to solutions more
than two moves out, because it cost about 15 minutes a corner under
the sign-off's load for the change above.


## Limit read on the bend, and a plane beyond the hold range

The first loop bench run with the limit of the common-mode settling
(ss_hot, `signoff sim signoff/ilcm.toml loop --corner ss_hot --samples 0`
on the folded extraction, 2026-12-25) stopped in its second fine
round. Its per-cycle common-mode charges at the coarse start (run
held_0_a) were +25.6, +45.1, +40.2, +34.7, +28.7, +22.9, +17.6, +13.0,
+9.2, +6.2 and +3.9 fC: the charge rises and falls for about ten
cycles after the start, and only then settles by a fixed ratio. The
six lead cycles and four read cycles put the last six cycles on that
bend, where the fitted ratio (0.855) and limit (-13.1 fC) were those of
the bend, while the geometric tail pointed to about -4 fC. The plane
moved the common mode 10.7 mV down, and the held run there was not
locked: its offsets spread over 138.7 ps, past the bench's unlocked
test of 60 ps, and the run was ended there by hand. The partial
clean-clone run of commit ea3a099 had solved the same 0.8443 V.

With 14 lead cycles (the same corner and netlist), every run of the
first fine round read a ratio of 0.750 and spread its offsets over 1.3
to 1.6 ps, and the limits lay 1.6 fC from the readings. The plane then
solved 26.561 mV against the coarse start's 35.333 mV, but the charge
is not linear over the hold range: b, 3 mV above a on the range's far
side, gave -0.96 fC/mV, while the second round's b at 29.561 mV read
+8.998 fC against the first round's -11.350 fC at 35.333 mV, about
-3.5 fC/mV. The second round's a, at the plane's solution, was not
locked: fb walked from -28 to +672 ps over its cycles, which the spread
test of 60 ps did not catch, and the plane through it gave 30.031 mV.

A round that moved the state by at most two moves (6 mV) met the same
bend: from 35.333 mV it went to 29.333 mV, where a locked (+19.0 fC,
steady offset +77.5 ps) but d, placed 25 ps later, did not, and the
plane through the next round's runs at 32.333 and 35.333 mV (-6.5 and
-9.9 fC) put the zero at 27.900 mV, again beyond the range. Over
29.333, 32.333 and 35.333 mV the charge was +19.0, -4.4 and -9.9 fC:
-7.8 fC/mV below the middle and -1.1 fC/mV above it, with its zero near
31.8 mV.

Each fine round now holds the control a move either side of its centre
and takes each charge as the parabola through the three, moves the
state by at most two moves, ends when the zero lies within half a move,
takes a run as locked only when its offsets spread over 25 ps or less
and lie within 300 ps of refr, goes back halfway to the last locked
round when its centre or common-mode run does not lock, and makes up to
four rounds (doc/loop.md, section 3).

With the parabola and rounds that ended within one move, the loop bench
at ss_hot (same command and netlist, 2026-12-25) went from 35.333 mV to
29.333 mV (the parabola's zero at 27.492 mV, beyond two moves), then to
31.681 mV by the line through the second round's a and b (its e, at
26.333 mV, did not lock). The settled run from there locked for 21
cycles with a static phase error of 5.78 ps, a spur of -35.96 dBc, a
power of 5.064 mW and a step error of 14.36%, but its offsets started at
-12.34 ps against the +1.54 ps that the line gave, rose to -3.12 ps and
fell back to -5.08 ps, a drift of 6.99 ps. At tt (same date) one round
solved -0.982 mV and 0.8982 V, and the settled run drifted by -1.08 ps
with a phase error of 0.30 ps, a spur of -44.86 dBc and a step error of
11.57%. The rounds now end only when the zero lies within half a move of
the centre, so that the last surface is taken about the state itself.
