# pfdcp: replica delay did not track the injection path

## Cause

The replica was a chain of four inverters loaded with MIM capacitors. Its delay was set at tt, but a capacitor-loaded inverter spreads more over the corners than the gate-loaded path it stands for (the injection generator up to the pulse centre, then the divider's stage-1 inverter and retime flop). It gave 385 ps at tt, 593 ps at ss_hot and 262 ps at ff_cold, against 490, 636 and 387 ps for the path.

## Fix

The replica is now built from copies of the devices in that path: the injection generator's reference buffer, early inverter, NAND3 and gate driver with a copy of the switch gate, one delay-line stage for half the pulse width, and the divider's stage-1 inverter with its clock load and the back half of the retime flop. The flop copy has its output pull-down gated by its own precharged node, so refr falls with the clock. The length of the half-width stage (lhalf, 0.5 um) is the only trim and was set on the alignment at N = 16 at tt. Ref to refr now takes 485 ps at tt, 673 ps at ss_hot and 366 ps at ff_cold.

The alignment is now -0.1, -10.8 and +0.5 ps at N = 12, 14 and 16 at tt, and +1.9 ps at N = 16 at ff_cold. At ss_hot it is still -32 ps at N = 16 and -60 ps at N = 12, so the replica is too long there. The likely reason is that the path includes the ring's own response to the injection, which the tuning holds at the same frequency at every corner, and a gate chain cannot follow that part. This has not been fixed.
