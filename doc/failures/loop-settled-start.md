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

