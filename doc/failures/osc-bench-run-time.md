# osc bench run time

## 1. Cause

The sign-off run of 2026-12-22 was stopped at its 2-hour limit. The osc bench runs at seven corner and crossing combinations, and with eight runs side by side each took 25 to 38 minutes, about a quarter of the simulation time of the whole sign-off. Every one of its 74 to 80 transients ran the loaded ring to 32 ns with a largest step of 18 ps. The run took 1786 time points whatever the band, so the largest step and not the truncation error set the step. The ten counted cycles after 6 ns end at about 28.5 ns on band 0 (483.5 MHz at tt) and at 16.6 ns on band 31 (1012.6 MHz), and 18 ps is 115 steps a cycle on band 0. The operating points began each search from a straight line between the band's window edges and needed 14 passes at tt for the three targets.

## 2. Fix

Each tuning run stops 5.5 periods of a bound after the 6 ns settling, and its largest step is 1/55 of that bound. The bound is the period of the band below on the same side, and a 16 ns pilot run with a 36 ps step gives it for band 0. A band up to 10% slower than its neighbour still has its cycles counted, and one up to 10% faster still gets 50 steps a cycle. Frequency and ring power are taken over 4 cycles after 6 ns instead of 10. The operating points start from band 16's curve, as two straight segments through its window edges and its point at vdd/2, scaled to the chosen band, and took 8 passes at tt.

Single-point runs at tt, outside the sign-off, separated the effects on frequency. With the 10-cycle window kept, stopping early left every figure unchanged. A largest step of 1/55 of the period lowered band 0 at the lower window edge from 483.509 to 483.130 MHz (-0.08%) and band 16 at vdd/2 from 714.738 to 714.322 MHz (-0.06%), and band 31 at the upper edge already ran at that step. Note that the trapezoidal step error is of the same size in the old bench, because band 31 at the upper edge gave 1012.58, 1011.61 and 1010.14 MHz at largest steps of 18, 25 and 32 ps.

The same single-point runs rejected three other settings. With bypass=1, band 0 did not finish its ten cycles by 32 ns and band 31 ran at 726 MHz instead of 1012.6 MHz. With trtol=1 and a largest step of 1/20 of the period, band 0 took 1894 points against 1786. A reltol of 2e-3 saved 3% of the Newton iterations.

## 3. Runs

The table below compares the CI run of 2026-12-22 with `signoff sim signoff/ilcm.toml osc --corner tt --at temp=27` and `--corner ss_hot --at temp=-40`, both on the schematic netlists of 2026-12-22 and run on 2026-12-23. The window figures now end 4 cycles after their start.

| Figure | tt, before | tt, after | ss_hot at -40 C, before | ss_hot at -40 C, after |
|---|---|---|---|---|
| cover_margin_pct | 5.5088 | 5.5381 | 5.9894 | 6.0052 |
| band_step_max_pct | 3.2608 | 3.2477 | 3.2561 | 3.2526 |
| span_steps_min | 4.5646 | 4.5571 | 5.0456 | 4.9870 |
| f_top_mhz | 1012.58 | 1011.97 | 976.003 | 975.763 |
| f_bottom_mhz | 483.509 | 483.111 | 419.479 | 420.369 |
| f_mid_mhz | 714.738 | 714.139 | 613.764 | 613.803 |
| band_600, vcp_600_v | 9, 0.81243 | 9, 0.81351 | 15, 0.85509 | 15, 0.85483 |
| band_700, vcp_700_v | 17, 0.82883 | 17, 0.83044 | 22, 0.84895 | 22, 0.84927 |
| band_800, vcp_800_v | 24, 0.80717 | 24, 0.80858 | 27, 0.86225 | 27, 0.86252 |
| tune_error_600_mhz, _700, _800 | 0.002, 0.301, 0.012 | 0.004, 0.407, -0.027 | -0.008, -0.041, 0.010 | 0.061, 0.010, 0.018 |
| window_600_start_ns, _stop_ns | 6.354, 23.021 | 6.354, 13.021 | 6.613, 23.280 | 6.611, 13.277 |
| window_700_start_ns, _stop_ns | 6.876, 21.156 | 6.873, 12.584 | 7.134, 21.420 | 7.130, 12.844 |
| window_800_start_ns, _stop_ns | 6.027, 18.527 | 6.024, 11.024 | 6.272, 18.772 | 6.268, 11.268 |
| kvco_600_mhz_per_v | 188.498 | 188.151 | 217.437 | 216.414 |
| kvco_700_mhz_per_v | 216.653 | 216.244 | 253.354 | 253.776 |
| kvco_800_mhz_per_v | 249.221 | 249.280 | 285.743 | 284.936 |
| ring_power_800_mw | 1.7606 | 1.7629 | 1.9099 | 1.9109 |
| transients | 79 | 75 | 74 | 74 |

The transient counts after the change include the two pilot runs.

The two crossings with the smallest cover were also run with the new bench, tt at 125 C (its deck written by `signoff sim ... --corner tt --at temp=125` and run with the same start-up file) and ff_cold at 125 C and 1.71 V (`--corner ff_cold --at temp=125 --at vdd=1.71`). The table below compares them with the CI run.

| Figure | tt at 125 C, before | tt at 125 C, after | ff_cold at 125 C, 1.71 V, before | ff_cold at 125 C, 1.71 V, after |
|---|---|---|---|---|
| cover_margin_pct | 4.4946 | 4.4822 | 4.6187 | 4.6214 |
| band_step_max_pct | 3.1252 | 3.1121 | 3.8871 | 3.8757 |
| span_steps_min | 4.1156 | 4.1283 | 3.3995 | 3.4117 |
| f_top_mhz | 961.899 | 960.930 | 979.054 | 978.285 |
| f_bottom_mhz | 479.501 | 478.697 | 526.304 | 525.481 |
| f_mid_mhz | 693.086 | 692.100 | 739.981 | 739.053 |
| band_600, vcp_600_v | 10, 0.80902 | 11, 0.78374 | 5, 0.77235 | 5, 0.77477 |
| band_700, vcp_700_v | 19, 0.80074 | 19, 0.80328 | 16, 0.73199 | 16, 0.73427 |
| band_800, vcp_800_v | 26, 0.77561 | 26, 0.77713 | 23, 0.80105 | 23, 0.80312 |
| kvco_600_mhz_per_v | 159.964 | 161.859 | 173.119 | 172.795 |
| ring_power_800_mw | 1.6073 | 1.6089 | 1.4972 | 1.4989 |

At tt and 125 C, bands 10 and 11 hold 600 MHz almost equally well. Their margins were 37.91 and 36.99 MHz before and are 36.91 and 37.86 MHz after, so the lowered frequencies moved the choice to band 11, and vcp_600_v and kvco_600_mhz_per_v follow that band. Over the four runs every frequency moved by at most 0.21% (f_bottom_mhz at ss_hot and -40 C), and cover_margin_pct by at most 0.03 points against a smallest cover of 4.48%.

The run times are given in the table below. The CI run had eight runs side by side. The old bench was also run again at tt on 2026-12-23, through the same deck and start-up file that `signoff sim` writes, under the same machine load of about 7 on the 8 cores as the new runs, and it reproduced every CI figure exactly.

| Run | Wall time (min) | Process time (s) |
|---|---|---|
| tt, before, CI run | 28.7 | not recorded |
| tt, before, run again | 24.9 | 1483 |
| tt, after | 9.0 | 537 |
| ss_hot at -40 C, before, CI run | 24.7 | not recorded |
| ss_hot at -40 C, after | 8.1 | 477 |
| tt at 125 C, before, CI run | 25.9 | not recorded |
| tt at 125 C, after | 8.6 | 511 |
| ff_cold at 125 C, 1.71 V, before, CI run | 25.8 | not recorded |
| ff_cold at 125 C, 1.71 V, after | 8.6 | 511 |

At tt the new bench takes 36% of the old one's process time.
