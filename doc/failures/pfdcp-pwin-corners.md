# pfdcp: phase window threshold past 350 ps at ss_hot

## Cause

The set-clear latch behind pwin was driven by n-type stacks only. When early and late overlapped, the set stack pulled one latch node down, but the other node had to rise through the minimum p-type device of the pair. At ss_hot that took 150 to 230 ps of overlap, against 110 to 140 ps at tt, and with a shorter overlap the latch fell back when early ended. The threshold therefore moved from 300 to 325 ps at tt to 400 to 450 ps at ss_hot. The evaluation delay less the reset path stayed within about 30 ps over the corners, so the latch was the part that did not track.

## Fix

Each condition now drives both latch nodes. A p-type stack, gated by early inverted and by late or its complement, pulls up the node that the n-type stack does not pull down, so the pair flips in about the time of one gate. The last delay stage, which now drives the p-type stacks, was shortened from 0.38 to 0.25 um. The threshold lies between 250 and 275 ps at tt, between 275 and 325 ps at ss_hot and between 225 and 275 ps at ff_cold, and pwin meets every row of the phase window testbench at the three corners. The change adds six devices.
