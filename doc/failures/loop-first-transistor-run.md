# First closed loop on transistors did not lock

## Cause

The first run of the loop bench with every block on transistors (tt, band 22,
vcp preset 0.916 V) ended with 0 lock cycles and a phase error of 2.98 ns.
Two faults in pfdcp caused it. The pump's common-mode feedback held
(vcp+vcn)/2 at 0.877 V rather than vdd/2, so vcn sat 36 mV below the value
that the tuning run had assumed and the ring started about 1% fast. The
tracking loop then pulled in from -1.45 ns with an overshoot to +0.94 ns and
was still 557 ps off when injection was turned on after 40 reference cycles,
outside the phase window. When cp_hi raised the pump to x8, the common mode
fell by about 8 mV per reference cycle, because the sources could not follow
the sinks, and vcn reached 0.15 V within 200 ns. The ring lost an edge per
reference cycle and the loop ran away.

The behavioural loop and the swaps of filter, window, outbuf and bias had
locked with the same bench, so the closed-loop sequence itself was not at
fault. Two of the intermediate swap runs also failed for reasons of the
mixed netlist: the divider's TSPC output glitched at the ring rate when it
drove the behavioural detector, which presents no gate load, and the
behavioural injection pulse sat about a quarter period from the transistor
ring's crossing, because the model delays had not yet been fitted to the
block benches.

## Fix

The pump's common-mode amplifier, comparators and followers now run from
their own x1 bias, so they keep their gain at x8, and the replica was
rebuilt from copies of the injection and divider paths
(`doc/failures/pfdcp-common-mode-x8.md`, `doc/failures/pfdcp-replica-tracking.md`).
The loop bench now enables the pump from the start and puts the first
reference edge 1 ns after the first fb edge past 12 ns, so the detector's
start-up DN pulse at tt lasts about 19 ns instead of about 40 ns, and it gives the
tracking loop 50 injection-off cycles instead of 40. With the reworked pump
the whole transistor loop locked at tt (`doc/loop_bringup.md`, section 1).
