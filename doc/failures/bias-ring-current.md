# Bottom band too fast at ff_cold

## Cause

The ring runs mostly on the current mirrored from vbring, so that current sets its speed spread. Sizing runs made with the kit's ss and ff library sections keep typical resistors and capacitors, and in them the beta-multiplier current rose by a third at ss_hot and fell by a quarter at ff_cold. The ring then ran faster at ss_hot than at tt. To flatten it, half of the vbring branch was taken from a 22 um poly resistor between vdd and the vbring diode, whose current falls with a low supply and rises with a high one. Checked with the corner passives of the sign-off corners (high at ss_hot, low at ff_cold), this blend ran band 0 at 611 MHz with vcp at 0.65 V at ff_cold. That is above the 570 MHz limit, and 600 MHz was no longer inside any band's window at that corner. The low resistance and the high supply both raised the resistor's current.

## Fix

The resistor was removed and the vbring branch again comes from the beta multiplier alone, through a 40/1 um copy of the PMOS reference. With the corner passives its current is 90 uA at tt, 100 uA at ss_hot and 83 uA at ff_cold, because the poly sheet resistance moves with the mobility. Band 0 at 0.65 V then ran at 525 MHz at ff_cold, band 31 at 1.15 V at 1057 MHz at ss_hot, and band 16 spread over 649 to 827 MHz across the window at the three corners. Corner checks of this block now use the kit's low and high passive sets, as the sign-off corners do.
