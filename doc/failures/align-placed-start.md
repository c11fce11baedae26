# align: a placed first edge does not shorten the ss_hot reruns

## 1. Cause

At ss_hot the align bench runs N = 14 and 16 again to 48 cycles, with
their tuning checked twice more over the later window, because their
five settled cycles of the 16-cycle run drift by more than 1 ps. In the
sign-off run of commit 447627d on this machine (2026-12-25) those reruns
ended the ilcm sign-off's spec group 16 minutes after the loop bench,
the last of the others. The rerun was thought to come from the start: the first
reference edge lands anywhere on the free ring's output period, and
where the injection is weak the ring closes a fifth to a third of that
distance each reference cycle.

## 2. What was tried

The run up to the first reference edge does not depend on that edge's
time, so the free ring's output edges before it and the locked relation
of the last cycles give a first edge at which the free ring already
stands locked. A try of the bench (align bench at ss_hot, extracted
pfdcp, `signoff sim signoff/ilcm.toml align --corner ss_hot --samples 0`,
2026-12-25, not committed) made the 16-cycle run again from such an
edge before going to 48 cycles. The residual of each reference cycle
(fb against refr, folded on the half-period grid, in ps) read:

| N | start | cycles 1 to 4 | cycles 9 to 16 |
|---|---|---|---|
| 14 | free | -209.1 -118.9 -57.8 -26.0 | -5.5 -5.9 -6.4 -6.9 -7.3 -7.8 -8.2 -8.6 |
| 14 | placed | -5.4 1.6 2.2 1.4 | -4.7 -5.5 -6.2 -6.8 -7.3 -7.8 -8.2 -8.6 |
| 16 | free | -182.5 -96.6 -48.2 -28.4 | -14.5 -15.1 -15.8 -16.5 -17.2 -17.8 -18.4 -18.9 |
| 16 | placed | -16.8 -6.8 -4.7 -5.1 | -13.1 -14.4 -15.4 -16.3 -17.1 -17.8 -18.4 -18.9 |

The placed start took out the start's distance, and the last cycles
came out the same to 0.1 ps in both runs: what drifts at ss_hot is a
creep of about 0.45 ps a cycle that follows the time since the run
began, not the injection's pull-in. It matches the free ring's own
creep after start-up, which moves the tuning found over the later
window (at N = 14 the 16-cycle window's check ran at vcp 0.8545 V, and
the 48-cycle window's two checks at 0.8529 and 0.8524 V). The try was
stopped in its 48-cycle runs.

## 3. Fix

None in the bench: the placed rerun was taken out again, and a run that
drifts goes to 48 cycles as before. The creep is the ring's, and the
quieter ring bias of the jitter work, with its filtered vbring, is where
its time constant will be set and measured.
