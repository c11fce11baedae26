# Loss of lock in the temperature ramp (model)

## Cause

The model bench at tt (`signoff sim signoff/ilcm.toml model --corner tt`,
2026-12-22, model fitted to the schematic) started the ramp in lock at
-40 C on band 31 with vcp at 1.128 V, the only band whose lock point lies
inside the window there. As the temperature rose at 0.825 C/us, the ring
sped up by about 0.3% per C (kt1 of 3.0e-3 to 3.3e-3 /C at bands 0 to 31,
the drift bench's 46.6% over the range), so the tracking loop pulled vcp
down through the whole window in about 40 C. win_lo tripped near 0 C, and
the logic began a band fade, which takes 2048 reference cycles (41 us).
Over those 41 us the temperature rose another 34 C, about 10% of ring
frequency or three band steps. vcp reached the floor of the window, where
the fitted gain falls to a third of its mid-window value, the mistuning
passed the injection's pull range, and the ring slipped at 4.4 C (93.8 us
into the run). The loop then stayed out of lock, so the run counted 13759
loss-of-lock cycles, a PFD error of 20.0 ns (the detector's saturation)
and an injection phase error of 1.35 ns.

## Fix

Not applied. The ramp needs the ring's drift within the architecture's
6% budget, so that one band fade covers the drift of several fades'
duration. The low-drift bias kept in `doc/candidates/bias-drift.patch`
gives 3.3% at tt, about a fourteenth of the present rate, and the model
would then see about 0.7% of drift for each fade. A shorter fade would
also help, at the cost of the band-step PFD error.
