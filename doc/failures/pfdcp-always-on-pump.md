# pfdcp: always-on pump gave large offsets

## Cause

The second pump kept its PMOS sources on vcp and vcn at all times and only steered the NMOS sinks between the two sides. Every source and sink therefore fed the filter for the whole 20 ns period, not only during UP and DN. A 1% mismatch between the two sources or the two sinks was a continuous differential current, and so was the difference in their output resistance once vcp and vcn moved apart. The mismatch run at tt gave offsets from -479 to +391 ps, and two of ten samples had no zero crossing within the sweep. A 2.5 ns offset cycle moved the control by about 10 mV, which alone raised the gain error of the following cycles from 4.7% to 18%.

## Fix

The pump now switches each source and sink onto its output only during its own pulse. Between pulses the current goes into a dump node that a follower holds at the output voltage, with a 0.8 pF reservoir for the pulse itself. The common-mode loop sets the source current, so the common mode is held by the pulses, and a coarse loop with a dead band pulls the common mode back only after a preset. The tt mismatch run now gives offsets from -16 to +12 ps over ten samples, a 3-sigma band of -28 to +23 ps. With vcp and vcn held 0.5 V apart by sources the offset is -39 ps at x1, and its cause has not been traced yet.
