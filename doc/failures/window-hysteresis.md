# Window hysteresis outside 10 to 20 mV over temperature

## Cause

The first comparators took their hysteresis from cross-coupled loads in parallel with diode loads, with the input pair in weak inversion. That hysteresis is set by the width ratio of cross to diode device and by the thermal voltage, and on this pair it grew faster than absolute temperature. With a ratio of 1.5 the thresholds bench gave 10.2 mV at ff_cold and 23.8 mV at ss_hot, a spread of 2.3 to 1 that no single ratio can fit into 10 to 20 mV. The first version of the bench also ramped vcp at 5 mV/us, and the slow regeneration of a latch with a ratio near 1 added 2 to 4 mV to every reading.

## Fix

The cross devices were made equal to the diodes, so the first stage keeps its gain but adds no hysteresis. The hysteresis now comes from two short ladder segments, one at the foot shorted by win_hi and one just above ref_lo shorted by win_lo, and it is a resistor ratio of vdd. The bench ramps at 0.5 mV/us, where a four times slower ramp moves the readings by under 0.3 mV. It gave 12.4 to 13.9 mV (upper) and 11.5 to 13.1 mV (lower) at the three corners.
