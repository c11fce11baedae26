# pfdcp: common mode collapsed at x8

## Cause

The common-mode amplifier tails, its coarse comparators and the dump followers were all mirrored from vnb, which carries eight times the reference with cp_hi. At x8 their tail nodes fell below 0.1 V, the tails left saturation and the amplifier lost its gain. The followers lost theirs as well, so the dump nodes fell to about 0.24 V and every pulse shared charge with the filter. The common mode then fell by about 8 mV a reference cycle until ngspice stopped.

Two further faults held the common mode below vdd/2 at x1. The tails sat at the edge of saturation, so when the common mode fell the tail current fell with it and cancelled most of the differential gain. The pulses also deliver about 20% less charge from the sources than from the sinks at small offsets, because the PMOS steering pairs conduct for a shorter part of each edge. With the amplifier's low gain this left the common mode 10 to 25 mV low.

## Fix

The amplifier, comparators and followers now run from their own fixed bias (vbf, a wide NMOS diode fed 10 uA from vbp and switched by cp_en), so their tails stay saturated at x1 and x8. The sources are sized from the amplifier's diode, and a 7x source extension is switched in with cp_hi. Cross-coupled PMOS loads at two thirds of the diode width raise the amplifier gain by about three. The followers get their own x8 tails, switched by cp_hi, because at x8 the source and sink difference left on the dump nodes exceeds their x1 current.
