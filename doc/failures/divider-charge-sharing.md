# Divider counted 14 in the divide-by-16 setting

## Cause

The first counter flop has a complex gate in its input stage, with a pull-up stack of up to four devices. The clock device of that stack was first placed at the supply end. While the counter clock was high, the stack's inner nodes stayed charged to vdd, and when a counter output changed after the clock edge they were connected to the floating input node x1 and shared their charge onto it. The rise on x1 reached the evaluating second stage, so the flop captured a 1 where the logic asked for a 0. The counter then skipped a state, which gave a ratio of 14 in the 16 setting and 12 in the 14 setting at tt.

## Fix

The clock device was moved to the x1 end of the stack, as in the plain flops. With the clock high it now isolates x1 from the stack, so x1 can only fall during evaluation. The divcount bench then gave ratios of exactly 16, 14, 12 and 16 (850 MHz) at tt, ss_hot and ff_cold.
