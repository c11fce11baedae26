# Divider at the crossings of the corner ranges

## 1. Observation

The divcount testbench drives the divider from complementary stage-1 stand-ins and reports the stage-1 edges per fb period, the delay from stage 1 to fb and whether fbt alternates. It was run once at each crossing of `benches/crossings.toml` (`signoff sim benches/crossings.toml divcount --corner NAME`, schematic, 2026-12-22). The results of that run are listed below.

| Crossing | Process, passives, supply, temperature | n16 | n14 | n12 | n16_850 | fbt_ok | div_delay_ps |
|---|---|---|---|---|---|---|---|
| slow_cold | ss, high, 1.71 V, -40 C | 13 | 12 | 10 | 13 | 1 | 295 |
| fast_hot | ff, low, 1.71 V, 125 C | 15.999 | 14 | 12 | 15.999 | 0 | 202 |
| slow_low_passives | ss, low, 1.71 V, 125 C | 16 | 14 | 12 | 16 | 1 | 271 |
| fast_high_passives | ff, high, 1.89 V, -40 C | 16 | 14 | 12 | 16 | 1 | 180 |

## 2. Cause

### 2.1 Count at slow_cold

The divider counted correctly. The testbench took fb rises 2 to 5 from time zero in a run of six fb periods, and the counter, which has no reset, was still leaving its power-up state. A transient of the same deck at slow_cold (N = 16, 800 MHz), run by hand with the node voltages written out, gave first fb periods of 5.30, 5.00 and 12.50 ns before the counter settled at 20.00 ns. Rises 3 to 5 therefore spanned 32.5 ns, or 26 input cycles, which the testbench reported as 13. With the testbench changed as in section 3.1 and the divider unchanged, slow_cold gave 16, 14, 12 and 16.

### 2.2 fbt at fast_hot

The fbt toggle was a plain TSPC flop clocked by fb. In the counter a clock phase lasts 1.25 ns, but at the fb rate it lasts up to 11 ns. When fbt fell at an fb edge, the input node x was left floating low with the clock high. At ff, 125 C and 1.71 V the leakage of the p-type stack raised x to 0.57 V within 8 ns. The stage-2 device then discharged the precharged node y, and fbt rose back to between 1.2 and 1.6 V about 8 ns after the edge. fbt was therefore high at every sample that the testbench took, so fbt_ok was 0. This is a failure of the divider and not of the measurement. The changed testbench, on the unchanged divider at fast_hot, read fbt at 0.01 V a quarter period after each fb edge and at 1.63 V three quarters after, and gave fbt_ok = 0.

### 2.3 The ratio of 15.999

The toggle's clock devices load fb by an amount that depends on its state, so alternate fb edges moved. In the original run at fast_hot, the window from rise 3 to rise 5 still held the toggle's start-up, and the two periods measured 19.998 and 20.000 ns. Their sum fell 1.6 ps short of 32 input cycles. After start-up the same dependence remains as an alternation of the fb period. On the unchanged divider it was 15.9983 and 16.0017 input cycles at slow_cold (2.1 ps either way) and 15.9985 and 16.0014 at tt. The detector sees this as a 25 MHz pattern on the fb edge.

## 3. Fix

### 3.1 Testbench

divcount now runs eight fb periods and skips the first three. It takes fb rises 1 to 4 after that point, and it measures the input period over the same window as 2N stage-1 crossings. fbt is read at a quarter and at three quarters of each of three fb periods. fbt_ok is 1 only when both readings of a period are beyond 20% or 80% of the supply on the same side, and the level alternates between periods.

### 3.2 Divider

The toggle is now its own cell, divider_toggle. The changes against divider_flop are listed in the table below.

| Device | Before | After | Reason |
|---|---|---|---|
| xp2, clocked pull-up of x | 0.84/0.15 um | 0.84/0.5 um | less leakage into x while it floats low |
| xp3, precharge of y | 0.84/0.15 um | 0.42/0.5 um | less leakage into y while it floats low |
| xky, keeper of y, gate on fbt | none | 0.42/1.5 um | holds the unevaluated y high for the whole phase |

A keeper of 0.5 um length held y at 1.34 V against evaluation at fast_hot and the toggle stopped, so the keeper is 1.5 um long. fb now reaches the toggle through two inverters (xfbbuf1, xfbbuf2). The first inverter gives fb a load that does not depend on the toggle's state, and it is sized at 2.24/1.12 um to present the 3.36 um of gate width of the four clock devices that fb drove before. The detector's reference replica models that load as 6 fF on its output, so the replica needs no change. The stage-1 inverters and the retime flop are unchanged. The divider grows from 85 to 90 devices.

## 4. Results after the fix

The table below lists divcount on the changed testbench and divider, from the schematic, run on 2026-12-22. The crossings were run with `signoff sim benches/crossings.toml divcount --corner NAME` and the corners with `signoff sim signoff/ilcm.toml divcount --corner NAME`. Every run gave both fb periods within 0.0001 input cycles of N. The divider contains no kit resistor or capacitor, so the passives do not change its figures, and slow_low_passives and fast_high_passives repeat ss_hot and ff_cold exactly. The run of ss_hot at -40 C repeats slow_cold. The run of ff_cold at 125 C keeps the high supply, so it checks the toggle's leakage at 1.89 V.

| Run | n16 | n14 | n12 | n16_850 | fbt_ok | div_delay_ps | div_mw |
|---|---|---|---|---|---|---|---|
| tt | 16 | 14 | 12 | 16 | 1 | 223.0 | 0.198 |
| ss_hot | 16 | 14 | 12 | 16 | 1 | 273.5 | 0.184 |
| ff_cold | 16 | 14 | 12 | 16 | 1 | 182.5 | 0.215 |
| slow_cold | 16 | 14 | 12 | 16 | 1 | 295.4 | 0.173 |
| fast_hot | 16 | 14 | 12 | 16 | 1 | 204.3 | 0.189 |
| slow_low_passives | 16 | 14 | 12 | 16 | 1 | 273.5 | 0.184 |
| fast_high_passives | 16 | 14 | 12 | 16 | 1 | 182.5 | 0.215 |
| ss_hot, --at temp=-40 | 16 | 14 | 12 | 16 | 1 | 295.4 | 0.173 |
| ff_cold, --at temp=125 (1.89 V) | 16 | 14 | 12 | 16 | 1 | 178.4 | 0.237 |

The delay from stage 1 to fb rose by about 2.5 ps against the unchanged divider on the same testbench (220.6 ps at tt, 292.9 ps at slow_cold and 202.0 ps at fast_hot). That is within the 3.6 to 4.2 ps by which alternate fb edges differed before the change.
