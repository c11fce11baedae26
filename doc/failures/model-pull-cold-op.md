# Injection pull run at ss and -40 C (model fit)

## Cause

In the sign-off's model run at ss_hot, the fit's injection pull at -40 C
(`pull_inj_cold`, band 27, vcp 0.8742 V, 1.71 V) took 35 minutes under
load, while the same deck at 27 and 125 C took under a minute each. The
transient itself was not slower, since all three wrote 9178 time points.
The time went into the operating point. The deck holds stage 1 of the
ring at s1p = vdd and s1n = 0 with an .ic, and from zero on the other
ring nodes dynamic gmin stepping, true gmin stepping and source stepping
all failed at ss and -40 C. ngspice then fell back to its transient
operating point, a 10 us transient at the default settings, in which
the ring oscillates freely for about 8000 periods. The state that it
returned did not hold the .ic (s1p 1.604 V, s1n 0.270 V, a ring caught
in mid-swing), so the cold run also started from a different state
from its twins at 27 and 125 C.

The deck alone at ss, 1.71 V and -40 C was stopped after 1159 s on one
core, still in the transient operating point.

## Fix

The pull deck now gives the other ring stages (s2, out and s4, both
sides) a .nodeset at the rail that the .ic on stage 1 implies. True gmin
stepping then converges, the operating point holds the .ic (s1p 1.71 V,
s1n 0 V), and the deck alone runs in 59 s with 9178 time points and no
rejected step. The pull at 27 C gives the same result with and without
the .nodeset (correction 0.655328, null 234.11 ps). At -40 C the
correction moves from 1.0362 to 1.0650 and the null from 216.6 to
219.0 ps, because the old run did not start from its .ic.

In the model bench at ss_hot of 2026-12-23 the three pull runs took 61,
60 and 52 s, and the whole fit 711 s. The osc bench at ss and -40 C and
the align bench at ss_hot show the same fallback in their logs of the
sign-off run.

The align bench's deck had the same start: in the sign-off run of
2026-12-22 its N = 16 run at ss_hot failed gmin and source stepping and
fell back to the long transient, and that corner had not finished after
45 minutes. The align deck (`spicerun::align_deck`, also used for its
tuning window runs) now carries the same nodeset. At tt the figures after
the change were +49.04, +34.34 and +39.88 ps, within 0.02 ps of those
before it.
