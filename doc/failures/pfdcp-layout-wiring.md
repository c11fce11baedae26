# Detector and pump: drawn wiring loads

## Symptom

The first extractions of the drawn detector and pump ran far slower than
the schematic. Detector bench at tt (`signoff sim signoff/pfdcp.toml
detector --corner tt`, extracted pfdcp, schematic bias and filter):

| Layout | Replica delay (ps) | UP/DN overlap (ps) | Gain error (%) | Offset (ps) |
|---|---|---|---|---|
| schematic, estimated wire loads (sign-off run of commit 64db748) | 425 | 215 | 8.74 | 9.7 |
| spines for every net at the block's left edge | about 5300 (a) | | | |
| metal-4 risers beside each net's terminals | 1354 | 830 | 9.15 | 96.6 |
| risers 1.2 um apart, tracks 0.9 um apart, pins at the nearer edge, reset gate tails three times wider | 1172 | 708 | 8.99 | 74.9 |
| logic three times wider | 734 | 380 | 12.60 | -44.7 |
| replica six times wider, its clock gate at the load-matching 6.76 um times six | 514.5 | 380 | 13.77 | -58.9 |

(a) From the edge times of the replica's nodes in one 24 ns run; the
bench itself stopped at its calibration, which found no second edge.

With the risers, the loop bench at tt stopped in its model fit: the
phase window never read high up to 400 ps, because its evaluation delay
had grown to 940 ps against the 700 ps of the UP/DN overlap.

## Cause

The schematic's wire estimates were 1 to 6 fF a node. The extraction of
the row-and-channel layout gives 10 to 15 fF on the replica's nodes and
55 to 70 fF on UP, DN and their complements, most of it in the metal-2
stubs, metal-3 tracks and metal-4 risers and in their coupling to the
neighbouring nets. Every node of the logic carries at least 2.5 fF of
via stack and stub, however short the net. With far spines every net
also ran the block's width, which gave the 5 ns replica.

## Fix

The spines were replaced by risers placed at the middle terminal of each
net, the channels were split into a part for the row below and a part
for the row above, so that tracks pack without stubs crossing, and the
pins moved to the nearer edge. The logic (replica, splitters, flip-flops,
reset gate, pump drivers and phase window) is drawn three times wider
than its first schematic, tails included, and the replica six times, so
the drawn wiring is a smaller part of each node. The phase window's two
long inverters went from L = 0.38 um to 0.15 um and the third from
0.25 um to 0.15 um, because the wider logic and its wiring had moved the
threshold past 350 ps. The schematic carries the same sizes, because
LVS holds the two together.

## Records at the three corners

Detector bench of the pfdcp configuration, single runs of 2026-12-23,
extracted pfdcp. The limit on the gain error is 20%.

| Netlists | Gain error tt / ss_hot / ff_cold (%) | Offset tt / ss_hot / ff_cold (ps) | Overlap tt / ss_hot / ff_cold (ps) |
|---|---|---|---|
| tracks and risers paired by mirror | 12.11 / 26.44 / 16.65 | -46.5 / -55.2 / -35.4 | 364 / 429 / 340 |
| splitter input stages back at their first size (commit 07ded50) | 14.41 / 25.97 / 16.79 | -32.5 / -38.4 / -27.4 | 348 / 403 / 331 |

The remaining offset comes from the UP and DN paths, which the mirrored
layout does not yet make alike. On the second netlists the align bench
gives +15.83, +10.01 and +83.77 ps at tt, the phase window trips below
200 ps on one side at tt and ss_hot, and the loop bench stops at every
corner before its settled run, because the model fitted to the
extraction (detector offset 246.5 ps at tt) does not settle and, at
ss_hot, pwin is still high when injection turns on.

## Fix

The block was drawn again as abutted local cells with its straps in a
table, and the replica left it for a schematic block of its own beside
the injection generator, so pfdcp's two inputs now pass through
identical drawn paths. The logic went back to its first widths. The new
drawing carries 2471 fF of wiring in 111.4 by 164.5 um, and its
detector gain error is 2.92, 4.32 and 1.89% at tt, ss_hot and ff_cold
with offsets of +2.3 to +2.4 ps (`doc/failures/pfdcp-layout-redraw.md`,
`doc/layout.md`).
