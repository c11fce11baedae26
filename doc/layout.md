# Detector and pump layout

## 1. Design

pfdcp is the only drawn block. `layout/pfdcp.tcl` builds it in Magic on
every run, from nothing, out of the kit's own device generators
(`magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8`, `pfet_01v8`,
`res_high_po_0p35`, `res_high_po_1p41` and `cap_mim_m3_1`). The script is
two tables and the procedures that read them: a table of devices by row
with their generator parameters, and a table of straps by net (the order
of each channel's tracks, the risers and the rails). `make layout` writes
`build/layout/pfdcp.gds` and its picture `build/layout/pfdcp.png`. The
GDS, the extraction and the LVS reports stay out of git.

Devices of one type stand in rows, with every gate contact below the
diffusion and every source and drain contact at its top. Between two
rows lies a channel. Its lower part takes metal-2 stubs from the sources
and drains of the row below, its upper part stubs from the gates of the
row above, so no stub crosses another. Each part packs its metal-3
tracks from the bottom, in the order of the channel table, and a net and
its mirror in the other half take the same track. A net that reaches
more than one part is joined by a vertical metal-4 riser at its middle
terminal. The two rails run on metal-2 spines left of the rows and reach
every channel's rail track and every tap row.

## 2. Floorplan

The rows are listed below from the bottom up. The UP half of every
matched row lies left of the axis and the DN half right of it.

| Row | Devices | Matching |
|---|---|---|
| resistors | vdd/2 divider (two 100 um res_high_po_0p35), degeneration (two res_high_po_1p41) | the two degeneration resistors mirrored |
| bias_n, bias_p | pump reference and its x8 switch, diode and mirror, follower bias, off-state devices, coarse common-mode comparators and pulls | inside a guard ring |
| cmamp_n | common-mode input pairs and their tails | each pair and its tails ABBA in its half, the halves mirrored, dummies at the ends |
| cmamp_p | diode and cross-coupled loads | one common centroid across the axis, dummies at the ends |
| follow_n, follow_p | dump followers, their x8 tails and switches | halves mirrored, dummies at the ends, inside the pump's guard ring |
| pump_n | sinks and NMOS steering pairs | sinks ABBA across the axis, steering pairs mirrored, dummies at the ends |
| source | x1 and x8 sources | each pair ABBA across the axis, dummies at the ends |
| steer_p | PMOS steering pairs and the x8 source switches | halves mirrored, dummies at the ends |
| driver_n, driver_p | pump drivers, phase window on the axis | drivers mirrored, dummies at the ends |
| core_n, core_p | splitters, master, buffer and slave of each flip-flop, reset gate on the axis | halves mirrored, the reset gate's a and b inputs mirrored about the axis, dummies at the ends |
| replica_n, replica_p | reference replica delay | |

Every row has a substrate or well tap row below it, and rows taller than
12 um a second one above, in local interconnect joined in metal 1 to its
rail's spine. Substrate guard rings surround the bias rows and the pump
(followers to steering). The two MIM reservoirs sit left of the spines,
beside the pump, each on its own dump node's track, and no wire of
another net crosses them. Pins are metal-4 squares, the top layer used,
at the top or the bottom edge, whichever is nearer to the net, and are
named as the subcircuit's ports.

The logic is drawn three times the width of its first schematic and the
replica six times, because the drawn wiring loads each node with about
10 fF, against the 1 to 6 fF that the schematic had estimated
(`doc/failures/pfdcp-layout-wiring.md`). The schematic carries the same
sizes. Its estimated wire loads were removed once the block was drawn.

## 3. Sign-off

`signoff run signoff/pfdcp.toml` checks the layout alone (kind analog):
zero errors in the kit's KLayout deck and in Magic's full rules, an LVS
match by Magic and netgen, a capacitance-only extraction, and the
specification's `pd_gain` row on the detector bench with the extracted
block (bias generator and filter schematic as fixtures). Its planted
fault (`tests/faults/cmamp-finger-swapped.patch`) straps one finger of a
common-mode input pair to the other input, and LVS fails on it.
`signoff/ilcm.toml` names the same GDS as pfdcp's layout, so every bench
and loop run of the whole IP that holds pfdcp simulates the extraction.

## 4. Figures

The drawn block's figures are listed below. They come from `signoff run
signoff/pfdcp.toml --only drc,lvs,pex` on the netlists of commit 07ded50
(2026-12-24), and the sign-off of CI repeats them.

| Figure | Value |
|---|---|
| DRC (KLayout deck and Magic's full rules) | no violation |
| LVS (Magic and netgen) | 236 devices and 12 ports match |
| Extracted wiring capacitance | 4360 fF |
| Area (bounding box) | 76478 um2, 205.9 by 371.5 um |

The detector and loop figures on the extraction are in section 2 of the
README. The extraction has moved the replica delay, the detector's offset
and overlap and the phase window's threshold, and the loop does not yet
lock on it (`doc/failures/pfdcp-layout-wiring.md`).
