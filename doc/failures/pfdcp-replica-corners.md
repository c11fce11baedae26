# pfdcp: alignment misread at the corners

## Cause

The alignment testbench took vcp from the tuning preset, one secant step over 0.15 V of vcp. Where the ring's frequency curve bends, that step lands up to 0.5% off the target. At ff_cold and N = 14 (band 16) the ring ran at 696.7 MHz instead of 700 MHz. In the alignment deck the ring's free-running frequency also creeps after start-up (683 MHz at 20 ns, 697 MHz after 150 ns at the same setting), so for most of the 14 cycles the ring was outside the injection's hold range. It slipped half an output period near 240 ns, and the mean of the last six offsets, folded onto the half-period grid as one number, gave -202.3 ps. At ss_hot, N = 12 and 14, the offsets were still settling by 6 to 20 ps a cycle inside the averaging window.

## Fix

The testbench now refines vcp with up to three secant steps on the loaded ring, until the tuning run is within 0.02% of the target, and runs 22 cycles instead of 14. Each cycle's offset is folded onto the half-period grid before the mean is taken. The spread of the six cycles and the remaining tuning error are printed beside each figure, so that a run that has not settled or has slipped can be seen. At ff_cold the alignment now reads -1.1, +4.1 and +10.9 ps at N = 12, 14 and 16, each with a spread below 2 ps.

At ss_hot the alignment still misses (-60.5, -89.7 and -108.3 ps at N = 12, 14 and 16, the last with a spread of 11.9 ps). This is not fixed. At ss_hot the locked phase moves by about 20 ps for 0.1% of mistuning, and the ring in the alignment deck runs up to 0.3% away from the frequency that the short tuning run reports, so the reading there is dominated by the tuning. The replica also scales more than the path it copies. At N = 12 its half-width stage (0.5 um devices) grows by 61 ps from tt to ss_hot against 34 ps for half the real pulse, and its clock inverter grows by 23 ps against 6 ps for the divider's inverter, which is driven by the ring's slow edge.
