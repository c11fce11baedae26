# Ring held in a common-mode state at ss_hot

## Cause

Each stage's two main inverters form, around the twisted loop, one chain of eight inverters, which has two static states with both nodes of each stage equal (stage 1 both low, stage 2 both high, and so on). Only the cross-coupled latch inverters oppose those states. The first sizing used latches at 2/4 um and 0.3 um length against 8/16 um main inverters at 0.15 um, an eighth of their W/L, to keep the ring fast. Started from either state with .ic, the ring stayed latched at tt and at ss_hot, with the stage nodes parked near 0.27 V and 1.32 V. A latch at a quarter of the main W/L (2/4 um at 0.15 um) still stayed latched at ss_hot, although it started at tt.

## Fix

The latches were set to half the main inverters' W/L (4/8 um at 0.15 um). At ss_hot with the corner passives, latches at three eighths still stayed latched from both states and seven sixteenths started, so half leaves about 14% of margin in strength. The ringstart bench checks both states and a power-up from rest at band 0 with vcp at the lower window threshold. The stronger latch slowed the ring by about 20%, and the supply-starving devices were widened to recover it.
