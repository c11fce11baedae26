# pfdcp: UP and DN did not reach full swing at coincident edges

## Cause

The slave element was written through minimum transmission gates from a buffer whose tails limited it to about 100 uA, and the pump drivers, the reset gate and the window gate all hung on its outputs. UP and DN took about 300 ps from 10% to 90%, so at small offsets the reset arrived while they were still near 1.45 V. The pulse reaching the pump then grew with the offset as well as lasting longer, and the detector bench at tt gave a local gain 13% above nominal near zero offset.

## Fix

The clocked gates and the buffer inverters were doubled, the buffer tails shortened to 0.25 um, the NAND inputs of the AND/NAND cell halved and the reset devices made four times the latch pair. The AND tails were then set for an overlap of 200 to 270 ps over the corners. UP and DN now rise in about 110 ps and reach the rail before the reset.
