# Loop start-up run at another step than the run it places

## Failure

In the sign-off run of 2026-12-23 on commit 458e4f6 the loop bench at
ff_cold stopped after its acquisition run: pwin was high at every falling
reference edge for 80 cycles, injection turned on at the cap, and
lock_cycles was 18. In the same bench of 2026-12-22 pwin had been low
from the fourth cycle.

## Cause

The acquisition run places its first reference edge 1 ns after the first
fb edge after 12 ns of a short start-up run. The start-up run took a
largest step of 20 ps and the acquisition run 25 ps (50 steps an output
period). The ring and divider start from an .ic, and the divider's first
count depends on the solver's steps, so the two runs started apart: the
start-up run gave fb edges at 2.754 and 22.935 ns, the acquisition run at
5.235 and 25.377 ns. The reference therefore led fb by 1.4 ns instead of
lagging it by 1 ns. At ff_cold (437.5 MHz/V) the tracking loop slipped a
cycle in the first six cycles (phase error 10.4 ns at cycle 6) and had not
pulled back inside the window after 80.

The settled run's start-up runs took the same fixed 20 ps against the
settled run's 6.25 ps.

## Fix

Every start-up run now takes the largest step of the run it places
(`spicerun::start_edges` with tmax from the caller). The runs of the loop
bench after the change are listed in `doc/loop.md`, section 4.
