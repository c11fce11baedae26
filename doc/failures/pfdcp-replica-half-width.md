# pfdcp: replica half-width stage slowed more than the pulse

## Cause

The replica stood for half the injection pulse with one inverter of 0.5 um devices, and that stage drove the copy of the divider's stage-1 inverter. From tt to ss_hot the long stage grew by 61 ps and the clock inverter behind its slow edge by 23 ps, against 34 and 6 ps for half the real pulse and for the divider's inverter, which is driven by the ring. Run to settling at ss_hot, the loop gave -24.3 dBc with the settled output edges ramping 58 ps across each period. The replica took 494.5, 685.6 and 376.6 ps from ref to refr at tt, ss_hot and ff_cold, against 490, 636 and 387 ps for the path it copies (a spread of 60 ps over the corners).

## Fix

The long stage is replaced by two stages of the delay line's own devices (0.84/0.42 um at delay_length) and load, each driving the next. They take the NAND's output, so the gate driver copy is now only the NAND's load, and the parity of the chain is kept. The replica's device count is unchanged (the switch gate copy was removed and the two clock-gate copies became one gate of their summed width).

With the divider's own clock load (6.76 um) the replica takes 462.4, 618.8 and 356.6 ps at tt, ss_hot and ff_cold, so it follows the path within 12 ps over the corners but is about 30 ps short at every corner. At tt, N = 12, the alignment testbench read +31.7 ps (spread 6.1 ps, tuning error 0.002%). The missing part is the ring's own lag: with the switch held across stage 1 for the whole pulse, the locked crossing sits about 29 ps after the middle of the pulse at both tt and ss_hot (inject testbench). The clock gate is therefore widened to 12 um as a fixed trim, which gives 486.7, 647.3 and 377.6 ps.

With the trim, the alignment testbench's procedure run at N = 16 with the corner's model header gave the figures below (schematic, 2026-12-22, 16 reference cycles, the last 5 averaged).

| Corner | align_16_ps | Spread | Tuning error |
|---|---|---|---|
| tt | +14.0 | 2.0 ps | 0.011% |
| ss_hot | +12.7 | 4.0 ps | -0.004% |
| ff_cold | -0.6 | 2.2 ps | -0.045% |

N = 12 and 14 and the crossings of the ranges were not run with the trim.
