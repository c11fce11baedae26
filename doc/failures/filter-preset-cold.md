# Filter preset too slow at the slow, cold crossing

## Cause

The preset discharges C1 (47.5 pF between the plates) through an NMOS switch whose gate is at vdd. Both plates finish near vdd/2, so the switch ends with a gate-source voltage of about 0.86 V and a source-body bias of the same size. At the ss process with -40 C and 1.71 V its threshold is then close to that gate drive, and the last part of the discharge runs in weak inversion. With a 100 um plate switch, a 20 um vcp-to-vcn switch and resistors in place of the pump, the preset bench gave 18 ns at tt and 32 ns at ss_hot, but at ss with -40 C the control needed 97 ns to settle within 10 mV, and 9.2 mV of plate difference remained at the end of the 100 ns preset.

## Fix

The plate switch was widened to 300 um and the vcp-to-vcn switch to 40 um. With the pump and bias cells in the bench, the same crossing then settled in 73 ns, with 3.5 mV left at the end of the preset, and the three corners settled in 15.1 ns (tt), 21.5 ns (ss_hot) and 9.9 ns (ff_cold). Widening the switch further gains little, because its current in weak inversion only scales with width, and the gate load on preset is already about 0.6 pF. Preset must therefore come from a buffer of 4x drive or more.
