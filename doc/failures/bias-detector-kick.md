# Detector's switching on the ring's bias

## 1. Cause

On the extracted pfdcp the align bench read -69.01, -64.94 and -19.08 ps
at tt (N = 12, 14 and 16), against +0.89, -4.91 and -9.08 ps on the
schematic pfdcp, with the replica's trim gate at 17.9 um. refr and fb
carry the same wiring in both, so the replica was not the cause.

pfdcp took its PMOS tail gates from vbp, which was also the beta
multiplier's own gate line and the gate of xm9, the 40/1 um copy that
feeds the ring's vbring diode. vbp carried only gate capacitance and a
10 fF wire estimate. The detector's latches, buffers and reset gate
switch at every reference and fb edge, and their tails kick vbp through
their gate overlap. The kick reached the ring's footer current through
xm9 for a few nanoseconds after each reference edge, and the locked edge
moved with it. The align bench tunes the ring in a deck without pfdcp,
so the kick showed only in the locked run.

The decks below were run by hand at tt, N = 12, band 6 and
vcp 0.9092 V, from the align bench's own deck on commit 4f0de0f. Each
figure is the mean distance from the half-period grid of the last five
cycles. The DC operating point was the same in both netlists
(vbring 0.7291 V, vbp 0.5364 V, vbn 0.7886 V).

| Deck | Schematic pfdcp (ps) | Extracted pfdcp (ps) |
|---|---|---|
| align bench deck, shared bias | -5.75 | -69.01 |
| pfdcp fed from a second, separate bias block | +41.03 | +40.99 |
| shared bias, ideal 5 pF on vbn, vbp and vbcp | not run | +22.62, falling from +25.32 to +20.33 |

The kick therefore moved the alignment by about -47 ps with the
schematic pfdcp and by -110 ps with the extracted one's wiring
coupling. The replica's trim had been set on the schematic against that
kick, so it was set against an artefact of the shared line. Decoupling
alone did not remove it. A 5 pF capacitor lowers each kick but spreads
it over a time constant of tens of nanoseconds, longer than the
reference period, and the five measured cycles still moved by 1 ps a
cycle.

## 2. Fix

The beta multiplier's gate line is now the internal node master, which
only the core, the reference output legs, xm9 and the start-up and
enable devices see. vbp is pfdcp's own line, a 4/1 um PMOS diode fed by
a 10 uA NMOS mirror (xm13 to xm16) whose private reference diode sink
no block outside the bias sees. A 20/3 um PMOS gate (xc1) restores the
60 um2 of gate that the shared line used to hold, so pfdcp's tails see
about the same stiffness as before. xm15 is 2.06 um wide instead of
2 um, because its drain sits 0.25 V below its reference diode's and
lost 3% of the current. The block's ports are unchanged, so no deck
changed. The bias block draws 20 uA more.

The operating point of the align deck at tt, N = 12 (extracted pfdcp)
before and after the change is listed below. Every other output and
the ring's own vbringp agree to 0.01 mV.

| Corner | vbp before (V) | vbp after (V) | vbring (V) | vbn, vbcp, vbcmp (V) |
|---|---|---|---|---|
| tt | 0.53638 | 0.53631 | 0.72905 | 0.78858 |
| ss_hot | 0.53952 | 0.53985 | 0.70354 | 0.79292 |
| ff_cold | 0.58221 | 0.58127 | 0.74280 | 0.77579 |

## 3. Runs
