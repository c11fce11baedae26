# pfdcp: phase window flag did not hold

## Cause

The set-clear latch behind pwin was built from 0.5 um long devices to keep it weak. Just above the threshold the set stack conducts only while the first pulse and its delayed copy overlap, about 170 ps, which was too short for the long pair to flip. The latch returned to its old state when the stack released, so a 400 ps offset read 0 at the falling reference edge even though pwin had risen for a moment.

## Fix

The latch pair was made minimum length. The series stacks of 1 um devices still overpower it, and the flag now holds from 325 ps of offset at tt.
