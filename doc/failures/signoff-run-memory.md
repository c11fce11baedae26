# Sign-off runs out of time and memory

## 1. Cause

The project's CI run of commit d1bb63b failed (exit 2 after 5531 s). Its
printed tail holds only the open items and make's error, so the failing
item was not read. In the clean-clone CI run of commit 3cf161a, which
passed, the model bench at tt took 58 of its 60 minutes: its pump deck
(37 cycles at a 5 ps step, 742 ns) ran from 17:09 to 18:00 under the
sign-off's load, while the rest of the fit was done by 17:43. Any slower
run of that deck times the bench out, and model_typical, cold_start and
temp_ramp then have no figure at tt. That is the likely cause of the
failure, not a proven one.

Splitting the pump deck into four decks and running the injection pulls
side by side (commit 39773c4) then ran the machine out of memory in the
next sign-off run (clean clone of commit 39773c4, 2026-12-24): with three corners of the
model bench, three loop benches and their fits side by side, up to 35
ngspice runs went at once. A loop deck holds about 1 GB and a ring deck
about 0.3 GB, and the kernel killed three loop runs (held_coarse_0_a at
ss_hot, held_coarse_0_first at ff_cold) on the 23 GB machine.

A first bound, where a run that found every slot taken waited on one
chosen slot, left the model bench at ss_hot 20 minutes behind a loop
deck while other slots freed (clean-clone run of commit 2fa6ace, 22:09
to 22:29).

## 2. Fix

- Every ngspice run of the Tcl benches takes one of a few run slots
  (`spicerun::slotted`): one for each 1.3 GB of the machine's memory, at
  most one a core for the other benches' runs and two more for the loop
  bench's own (section 3). Waiting runs take turns on a queue lock, and
  the one at its head tries every slot. Tests: spicerun_slots_bound_runs
  (three commands on two slots never run three at once),
  spicerun_slot_count.
- The pump cycles run as four decks side by side, the seven injections
  of a pull curve side by side, and the fit's three temperatures in
  processes of their own (`tcl/pull_child.tcl`).
- The replica and pump decks were at first shared runs: the model bench
  and the loop bench's fit run the same decks at a corner, and the
  second copied the first's results from a store under build/. That
  store was taken out again (2026-12-26), because benches share no
  results and write no cache. Each bench now runs its own replica and
  pump decks, in its own folder.

With the slots the sign-off run of commit 2fa6ace held the machine at 9 to
16 GB in use. Unloaded, the model bench's fit at tt took 744 s with the
split pump (make model-typical on commit 39773c4), against 3314 s in the
loaded CI run of commit 3cf161a.

## 3. Too many slots, and a fit that ran one run at a time

The clean-clone CI runs of commits 5144f08 and 41df8da (2026-12-26)
failed with exit 2 after 121.5 and 127.1 minutes: the model bench timed
out at its 60 minutes at all three corners, so temp_ramp, cold_start,
model_typical and jitter had no figure. The slots were then one for each
1.3 GB and at most 16, so 16 runs went at once on the 8 cores. One
tuning deck of the loop bench's fit at tt, run 1, 8, 10 and 16 at a time
on this machine, took 10.9 s of processor time alone, 12.0 and 13.4 s
each at 8 (two tries), 13.4 s at 10 and 18.6 s at 16: the same runs cost
40 to 55% more processor time with 16 at once, and the run of 41df8da
took 740 processor minutes. The model bench's fit ran its 17 ring runs
one after another, each waiting for a slot and then getting about a
third of a core: at tt the last of them ended 52 minutes after the
bench began.

Fix:

- The other benches' runs take at most one slot a core (nproc, read
  without OMP_NUM_THREADS, which write_deck sets to 1 and nproc would
  print instead), and the loop bench's own runs two more.
- The fit starts every ring run that needs no other run's result at
  once: the gain's two vcp runs, the six temperature runs and the
  filter, window and divider decks. Band 0 runs first, and its
  frequency bounds the run length of the other seven band codes, which
  then run side by side. A longer run prints the same frequency: one
  tuning deck run to 50, 60 and 90 ns printed the same t1, t2 and
  frequency to the last printed digit.
- Unloaded, the model bench at tt (`make model CORNER=tt`, 2026-12-26)
  took 7.9 minutes and 32 processor minutes, its fit 262 s. Its
  model_params.txt is the same file as that of the run before, whose
  band codes still ran one after another (9.4 minutes, fit 360 s), and
  both gave the figures of the CI run of commit de2cc48: jitter
  36.48 ps, temp_ramp 0, cold_start 10.38 us, model_typical 0.

## 4. One queue for all

The clean-clone CI run of commit c306fce (2026-12-26, stopped after 42
minutes) had the slots of section 3, and its model bench at tt was
still in its pump pieces 25 minutes after it began: each of its runs
waited 5 to 10 minutes for a slot, with about 30 runs on the one queue,
most of them the held rounds, pump pieces and pulls that other benches
started at once. Its band 0 run waited 5 minutes and the seven other
band codes 8 minutes, for about 10 s of processor time each.

Fix: each slot's file names the run folder that holds it. A run whose
folder holds no slot waits on a queue of its own, and while a run waits
there no run of a folder that already holds a slot takes one; a run at
its head whose folder has taken a slot meanwhile goes to the general
queue. Test: spicerun_slots_first_group (a run of a folder with no slot
starts before a waiting third run of the folder that holds both).

The clean-clone CI run of commit cffabdb (2026-12-27, stopped after 22
minutes) had that rule, but the loop bench's own runs, on their
priority queue, held 9 of the 10 slots with their held rounds at ss_hot
and ff_cold, and the model bench's seven band codes at tt had waited 5
minutes for a slot when the run was stopped. Fix: the model bench's
runs, and those of its pull children, wait on queue_top, and while one
waits there no other run takes a slot. Its work is small (about 31
processor minutes at tt, section 3) against its 60-minute time-out.
Test: spicerun_slots_top_queue.

## 5. A long chain on the general queue

The clean-clone CI run of commit fb918bc (2026-12-27) ran every check to
its end, but in 154.8 minutes, over CI's 120, and 904 processor minutes
(user and system time of .ci/run). Its spec group took 137 minutes.
Sampled from /proc by run folder, the processor time went to the loop
bench's own runs (276 minutes), the align bench (267, of which 133 at
ss_hot), the model bench (96.5), the loop bench's fit (60), the osc
bench (58) and the faults (49), and under 13 to each of the rest. The
loop bench at ss_hot ended last, 130.5 minutes in. Its own runs had
ended at 95 minutes, and it then waited 35 minutes for the align
bench's reruns to 48 cycles at N = 14 and 16 while most cores stood
idle. The align runs at ss_hot and N = 16 hold about 65 processor
minutes, one after another, yet on the general queue they took 130
minutes, and their first tuning runs waited 16 minutes for a slot. The
inject bench timed out at all three corners, and the pwinsync bench's
cases run, half a minute of processor time, waited up to 9 minutes
against a 15-minute time-out. The load stood at 10 to 15 on 8 cores,
and one align deck of that run, cut to 30 ns, took 74 s of processor
time alone, 85 s on average with 8 copies at once and 89 s with 12.

Fix:

- The align bench's runs take the priority queue with the loop bench's
  own runs, and the runs of queue_first and the general queue take no
  slot while a priority run waits. The loop bench's fit stays on the
  general queue, because it is needed only after the settled run.
- The align bench starts its locked run at the corrected vcp beside the
  tuning check of that vcp, instead of after it, and makes it again at
  the first vcp where the check finds that one closer. In the run of
  fb918bc the corrected vcp was the closer in all twelve checks, so the
  chain at ss_hot and N = 16 loses two window runs of its length.
- The inject and pwinsync benches' runs take queue_top.
- Outside queue_top, a run takes a slot only while fewer ngspice
  processes run on the machine than it has cores. The sign-off's deck
  benches hold no slot but count. Tests: spicerun_slots_priority_first
  and spicerun_slots_busy_cores, each of which fails on a copy of the
  slot script without its rule.
- The placement run d of the first fine round runs to its first edge
  only (doc/loop.md, section 3). In the run of fb918bc its whole run
  took about 370 s of processor time at each corner.
- The injection's pull runs start from the free ring's state at 19 ns
  and last 9 ns instead of 28 (doc/model.md, section 3.1). In the run of
  fb918bc these runs took about 104 processor minutes, in the model
  bench's fits, the loop bench's fits, the fault's model bench and the
  inject bench.
- `make check` runs the drawn block's sign-off beside the IP's.

Each bench alone, on this machine (2026-12-27):

| Bench and corner | Minutes | Processor minutes | Figures |
|---|---|---|---|
| loop at ff_cold, with its align bench and fit | 28.7 | 128.6 | those of the run of fb918bc to the last digit: offset drift -0.41 ps, static phase error 0.28 ps, spur -35.95 dBc, step error 37.46%, alignment 14.33, 17.35 and 13.01 ps |
| align at tt | 12.8 | 40.5 | those of the run of fb918bc: 6.22, 4.43 and -1.11 ps, tuning -0.006, 0.018 and -0.004% |
| inject at tt | 1.8 | 3.6 | within 0.01 ps of the clean-clone CI run of commit 5144f08 |
| model at tt | 7.6 | 25.2 | jitter 36.47 ps (36.48 before), temp_ramp 0, cold_start 10.38 us, model_typical 0; the pull parameters within 0.08% of model/typical_params.txt |

The clean-clone CI run of commit 1adff32 (2026-12-27), with all of the
above, passed in 98.8 minutes and 713.7 processor minutes, against 154.8
and 904 for fb918bc. Its spec group took 89.3 minutes (137 before) and
its faults 7.6 (11.4). The load stood near 8 on 8 cores. Every figure
of the run of fb918bc came out the same, except those that the pull
parameters move: jitter 36.47, 39.67 and 45.09 ps (36.48, 39.68 and
45.08) and model agreement 11.80 and 37.45% at tt and ff_cold (11.77 and
37.46). The inject bench gave its injection width at all three corners
(213.90, 282.21 and 163.70 ps). Its processor minutes by bench, sampled
from /proc by run folder:

| Bench | tt | ss_hot | ff_cold | All |
|---|---|---|---|---|
| align | 48.4 | 122.0 | 50.9 | 221.2 |
| loop, own runs | 71.1 | 81.4 | 61.8 | 214.2 |
| model | 22.8 | 22.6 | 23.7 | 69.1 |
| loop, fit | 12.4 | 12.6 | 12.7 | 37.7 |

The osc bench took 56.3, the faults 29.4, the drawn pfdcp's sign-off
11.8, inject 10.1 and detector 9.9. The loop bench at ss_hot ended last,
83 minutes into the spec group. At tt and ff_cold it waited 6.9 and 2.0
minutes for its fit, which the priority runs had held back.

Not kept: a largest step of 1/50 of an output period in the loop decks,
against 1/100 now. The settled decks of the run of fb918bc, run again
at that step, read their offsets 9.5 ps later at tt, with a drift of
-20 ps over the measured cycles, and at ss_hot the held state no longer
locked (first offset +1317 ps), because the ring's frequency moves with
the step and the state at ss_hot sits at the edge of the hold range.

The reruns to 48 cycles at ss_hot remain. Their cause is the open band
plates of one polarity, which creep by about 70 mV over the first
microsecond (doc/failures/ring-plate-creep.md, section 5).
