# pfdcp: replica short of the injected ring's lag

## 1. Cause

Once the align bench tuned the ring within 0.02% (`align-tuning-gain.md`), every alignment figure sat on the same side. With the replica's clock gate at 12 um the sign-off run of 2026-12-23 (commit 458e4f6, schematic) read the figures below, all above the specification's 20 ps.

| Corner | align_12_ps | align_14_ps | align_16_ps |
|---|---|---|---|
| tt | +49.0 | +34.3 | +39.9 |
| ss_hot | +41.8 | +33.2 | +43.4 |
| ff_cold | +60.4 | +50.4 | +53.2 |

The replica copies gate delays, which scale with the process corner. The part it misses is the ring's own lag behind the middle of the pulse, a fraction of the output period, which the loop holds constant in time. A fixed gate load therefore cannot centre every corner. Widening the replica's clock gate moves the replica by 4.3 ps per um at tt, 5.0 at ss_hot and 3.7 at ff_cold (replica alone, ref to refr), a spread of 1.17 and 0.86 against tt. The best single width leaves about 21 ps at N = 12 (ff_cold against ss_hot) and at N = 14, which needs a smaller shift than N = 12.

## 2. Fix

- The replica's clock gate is widened from 12 to 24.1 um, about 52 ps more delay at tt.
- The divider carries an extra clock load switched in by nsel0 (0.42 um switch into a 1.5 um gate, the same on the s1n buffer's output), which moves fb about 10 ps later at N = 14 only. Its off switch adds 1.7 ps at the other N.

## 3. Runs

The clock gate at 22 um, before the divider load, gave the figures below (align bench, schematic, 2026-12-23), within 1 ps of the shift predicted from the replica alone. Only N = 12 at ff_cold missed.

| Corner | align_12_ps | align_14_ps | align_16_ps |
|---|---|---|---|
| tt | +5.97 | -8.65 | -2.38 |
| ss_hot | -8.67 | -17.26 | -5.83 |
| ff_cold | +23.43 | +13.53 | +16.65 |

The loop bench on the same netlists (single runs, 2026-12-23) moved as the table below shows. The static phase error now meets its 50 ps at every corner. The settled run still starts from a model state without the replica's error and drifts by 1.3 to 6.0 ps over its measured cycles, so the spur of those few cycles does not follow the smaller edge displacement.

| Corner | phase_error_ps, 12 / 22 um | spur_dbc, 12 / 22 um | settled_edge_disp_ps, 12 / 22 um | step_error_pct, 12 / 22 um |
|---|---|---|---|---|
| tt | 58.9 / 39.3 | -29.26 / -25.49 | 41.5 / 27.7 | 22.4 / 7.7 |
| ss_hot | 33.0 / 18.6 | -27.85 / -24.42 | 45.0 / 30.4 | 17.2 / 14.9 |
| ff_cold | 64.0 / 38.7 | -32.86 / -30.65 | 38.3 / 31.3 | 56.9 / 38.7 |

A second step widened the gate to 24.1 um and put a 0.42 um switch with a 1.5 um gate behind it on the divider's clock at N = 14. Short runs of the divider alone, driven by a ring-like clock, gave 8.9 ps for that load, but in the loaded ring it moved fb by 16 ps, and N = 14 read +25.7 ps at ff_cold (align bench, 2026-12-23). The gate behind the switch was removed, so the switch's own channel and stub are the load, and the clock gate was set to 24.4 um to balance N = 12 between ss_hot and ff_cold.

| Corner | align_12_ps | align_14_ps | align_16_ps |
|---|---|---|---|
| tt, 24.1 um with the 1.5 um gate | +0.03 | +1.52 | -8.20 |
| ss_hot, 24.1 um with the 1.5 um gate | -15.52 | -8.65 | -12.63 |
| ff_cold, 24.1 um with the 1.5 um gate | +18.43 | +25.73 | +11.56 |

The align bench on the final netlists is in section 4.

## 4. Final netlists

The align bench on commit 0b45249 (schematic, 2026-12-23) gave the figures below. Eight points are within 20 ps. N = 16 at ss_hot read +63.42 ps with a spread of 5.82 ps, at band 28 and a tuning error of -0.005%, the same band and tuning as the -12.63 ps of the run before, while the replica moved by about 1.5 ps between them. The raw offsets of fb against the replica output show why. The run before started at +2308 ps and settled towards +2487 ps (-13 ps from the 625 ps grid), while this run started at -2765 ps and was still rising by 1 ps a cycle at -2434 ps (+66 ps from the grid) when the window closed. The two runs locked on different injected crossings, and the two lock states lie about 80 ps apart instead of a whole number of half periods. So the alignment at ss_hot depends on which crossing the divider counts, and no fixed trim holds both states. The alignment rows stayed open until section 6 found that this run had started from a failed operating point.

| Corner | align_12_ps | align_14_ps | align_16_ps |
|---|---|---|---|
| tt | -1.19 | -7.72 | -9.42 |
| ss_hot | -17.03 | -17.42 | +63.42 |
| ff_cold | +17.28 | +15.51 | +10.50 |

## 5. Model

The model bench's detector fit places each fb edge at a nominal replica delay of 500 ps plus the case's offset and measures the real offset. With the replica near 545 ps at tt the cases at +-250 ps land at about +205 and -295 ps, so the phase window's threshold, taken between the largest offset read low and the smallest read high, came out at 250 ps instead of 300 ps, and det_offset at -21.7 ps instead of -17.7 ps. `model/typical_params.txt` was regenerated by the model bench at tt on commit 0b45249 with these values. Moving the nominal to 545 ps made ngspice's step collapse on the fb source at 42 ns, so it was put back. The pwin and pwinsync benches calibrate their own skew against the replica output, so their cases do not depend on that nominal. They were not run on these netlists outside the sign-off.

## 6. The N = 16 miss at ss_hot was a failed operating point

The +63.42 ps of section 4 did not come from the replica. A rerun of the align bench at ss_hot on commit 719c532 (2026-12-23) showed that the N = 16 run's operating point failed: dynamic and true gmin stepping and source stepping all failed, and ngspice fell back to a transient operating point, which had run for 12 minutes of CPU when the run was stopped after 23 minutes. That fallback drops the stage-1 `.ic` and starts the ring and the divider from whatever state the transient reaches, which is why the run locked on the other injected crossing. With N = 14's selection the same deck converged. Taking the divider's cells back out of the deck did not help, and neither did nodesets on the counter's outputs. Nodesets on the divider's two input inverters, at the state that the stage-1 `.ic` implies (clk low, its dummy high), let the operating point converge by source stepping in a short transient of the same deck.

The align deck now carries that nodeset beside the ring's (`spicerun::divider_nodeset`). The pull deck of the model fit did not fall back in the runs of this check, and was left without it. The align bench on commit ef06daa (schematic, 2026-12-23, `signoff sim signoff/ilcm.toml align --corner C`) gave the figures below. Every point is within 20 ps, and the N = 12 and 14 points are unchanged from section 4. The tightest point is N = 14 at ss_hot, 2.58 ps inside the limit.

| Corner | align_12_ps | align_14_ps | align_16_ps |
|---|---|---|---|
| tt | -1.19 | -7.72 | -9.34 |
| ss_hot | -17.03 | -17.42 | -13.88 |
| ff_cold | +17.28 | +15.51 | +10.50 |

The ss_hot align run took 9 minutes with its three N side by side. The fallback had made it the longest run of the sign-off, and it was the likely cause of the CI run that did not finish within its two hours.
