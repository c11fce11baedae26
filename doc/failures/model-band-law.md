# Band law of the model at ff_cold

## Cause

The model bench at ff_cold (`signoff sim signoff/ilcm.toml model --corner
ff_cold`, 2026-12-23, model fitted to the schematic) stopped after its
fit, because the law missed the ring by -1.835% at the corner's 800 MHz
setting (band 18, vcp 0.9427 V, -40 C), against the bench's 1% check.
The ring ran at 814.96 MHz there and the law gave 800.0 MHz.

The temperature law passes exactly through the runs at -40 C of bands 0,
15 and 31 (618.57, 760.39 and 1039.59 MHz), and vcp lay 2.3 mV from
vdd/2, where the gain term is worth 0.06%. The miss therefore lay in the
interpolation between bands. The law was a quadratic in the code of
ln f through bands 0, 15 and 31, which gives 800.5 MHz at band 18, while
the ring at band 18 runs about where the quadratic puts band 19.

The osc bench's tuning table at ff_cold shows why. Inside each group of
eight codes a step is about 1% of frequency, but the steps from 7 to 8,
15 to 16 and 23 to 24 are 3.0%, 4.2% and 3.9%, because bits 3 and 4 of
the bank are heavier than the sum of the bits below them. A smooth curve
through 0, 15 and 31 misses codes 16 to 18 by about 2% (2.47% at worst
over the 32 codes). The same table fits a period that is linear in the
five bits, 1/f = 1/f(0) - sum of one step per set bit, within 0.04% at
tt, ss_hot and ff_cold, and within 0.30% at ss at -40 C.

## Fix

The law now takes the period at 27 C from the bank's bits. The fit runs
the ring at codes 1, 2, 4, 8 and 16 besides 0, 15 and 31 (five tuning
runs more), and each bit's share of the period span from band 0 to band
31 becomes a parameter (bank_bit0 to bank_bit4). The drift with
temperature is still interpolated in the code through bands 0, 15 and
31, which the tt tables at -40, 27 and 125 C follow within 0.05%. The
check point stays off the fit, because it is now taken on the band
nearest 800 MHz that is not one of the eight measured codes.
