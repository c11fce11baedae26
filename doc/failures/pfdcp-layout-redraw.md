# Detector and pump redraw: connection faults and the longer overlap

## Connection faults of the first full drawing

The first build of the cell-based `layout/pfdcp.tcl` that held every row
was DRC clean in Magic's full rules but did not match its schematic.
`signoff run signoff/pfdcp.toml --only drc,lvs` and a flat Magic
extraction compared in netgen against `spice/pfdcp.sp` found six faults,
each a wrong coordinate or a missing strap in a table.

| Fault | Effect on LVS | Fix |
|---|---|---|
| The DN preset comparator was placed without the mirror, so with five fingers its rail strips took the cmup straps | vdd shorted to vss | Strips of that device exchanged in its table |
| The DN pump outputs' drops were the UP drops mirrored, at the heights of the UP tracks | vcn and dumpn split from their followers and reservoir (5 more nets) | DN drops written from their own tracks |
| Three narrow bias devices (0.84 and 2 um) had their strip vias below their diffusion | three floating strips | Vias at the diffusion edge, strap down from there |
| The nref strap crossed the nhi link | nref shorted to nhi | nref joined at the top of the n row |
| The cmupb landing sat on the vbp track | vbp shorted to cmupb | cmupb lands one track higher |
| The two drain strips of each follower input device were strapped to their loads but not to each other | follower split in two devices | Drain strips joined |

The drawing matched at commit c96b125 (LVS pass, DRC pass).

## UP/DN overlap and the phase window

On the extraction of commit c96b125 the detector meets pd_gain at every
corner, but UP and DN overlap for 445 ps at tt (550 ps at ss_hot, 386 ps
at ff_cold) against 176 ps on the schematic. The phase window sets pwin
when the first pulse outlasts its evaluation delay, so the pwin bench
read 1 at +200 and -200 ps at tt and 1 at every offset, 0 ps included,
at ss_hot (pwin bench decks of the sign-off, run with the reference
measure named `ref_src`, see below).

Short runs of the detector deck at tt with capacitors of the extracted
netlist removed or devices scaled show where the overlap comes from.
Each line is one run of the first detector cycle (46 ns), extraction of
commit c96b125.

| Change to the extracted netlist | Overlap (ps) |
|---|---|
| none | 445 |
| wiring of the reset tail nodes removed | 426 |
| and wiring of rst and rstb removed | 217 |
| and wiring of up, dn, upb and dnb removed | 162 |
| reset tails two times wider | 438 |
| reset NAND and NOR stacks two times wider | 339 |
| stacks three times wider | 307 |
| stacks three times, tails two times wider | 301 |
| stacks three times, rst and rstb wiring times 0.6 | 264 |

The rst and rstb lines reach the reset devices of all four latches, about
80 um of track each (27.4 and 21.3 fF), and the reset gate's small stacks
charge them slowly. No change within the floorplan's room brings the
overlap under the 250 ps that the window's first delay needs.

The window's two long delay inverters (wd1, wd2) were lengthened
instead, in `spice/pfdcp.sp` and in the layout together. Each attempt
below is a single run of the pwin deck at each corner on the extraction
of that attempt's netlist. A row lists the offsets whose reading missed
(0 expected at 0 and +-200 ps, 1 at +-350, +-400 and +-700 ps).

| wd1, wd2 length | tt | ss_hot | ff_cold | ss at -40 C |
|---|---|---|---|---|
| 0.38 um (first sizes, commit c96b125) | +200, -200 | every offset | not run | every offset |
| 0.6 um | +350, -350 | not run | not run | not run |
| 0.55 um | none | none | -350 | none |
| 0.53 um (commit ec0ffd8) | none | none | none | none |

The overlap itself stays at about 445 ps at tt. It is an open item: the
reset lines would need a local driver or a shorter span to bring it back
near the schematic's 176 ps.

## Bench note

`benches/pwin.sp` measures the sampling instant on `v(ref)`, a node that
no longer exists since the reference port became refr, so every pwin row
stops with "no such vector as 'v(ref)'" on the schematic as well. The
figures above come from copies of the sign-off's generated decks with
that name changed to `ref_src` (the ideal source of refr). The bench
itself is not changed here.
