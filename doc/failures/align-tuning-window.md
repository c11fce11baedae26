# align: tuning measured in another time window

## Cause

The alignment testbench tuned the ring from a free run measured between 20 and 35 ns, while the alignment was averaged over cycles after 300 ns. The loaded ring creeps after start-up (at ss_hot +0.43% by 100 ns and +0.55% by 260 ns), and at ss_hot the locked phase moves by about 20 ps for 0.1% of mistuning. The tuning run also used a 20 ps largest step against 6.25 ps in the locked run. At tt and 800 MHz the two steps alone give 799.65 and 800.18 MHz for the same setting, a difference of 0.066%.

## Fix

The band and the first vcp still come from the short runs. The vcp is then refined, and the tuning error printed, from free runs that go to the end of the locked run and count the stage-1 edges over the same window as the settled cycles, at the locked run's largest step. The run is now 10 reference cycles long and the last 5 are averaged. At tt, N = 12, the printed tuning error over the window was 0.002%.

The free run of the alignment deck itself (with the detector and a toggling reference, injection off) ran 0.06% faster over the window than the tuning deck at the same setting (tt, N = 16, with a 2 um switch, 800.48 MHz). This residual is not removed, because running the whole alignment deck for every tuning step would double the testbench's time.
