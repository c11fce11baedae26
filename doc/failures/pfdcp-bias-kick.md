# Alignment moved by the detector's kick on the shared bias

## Failure

On the extracted pfdcp the align bench reads the injection 50 to 80 ps
early at N = 12 and 14 at every corner (alignment_12 -69.01 ps at tt,
-81.32 at ss_hot, -55.47 at ff_cold, clean-clone CI run of commit
be1ada1), while the schematic pfdcp meets the rows with the same replica
and trim. The extraction loads refr and fb alike (3.1 fF each), so the
replica's own delay does not explain it (542.8 ps extracted against
534.0 ps on the schematic at tt).

## Cause

The bias block drives pfdcp's vbn, vbp and vbcp from the same core that
mirrors the ring's vbring off vbp (xm9), and vbp carries only gate
capacitance and a 10 fF wire estimate. Every detector and pump edge
couples into these lines, through the devices' overlap capacitance on
the schematic and through the drawn wiring as well on the extraction.
The kick reaches vbring at each reference edge, in step with the
injection, so it moves the ring's phase against the injection by a fixed
amount a cycle, and the alignment with it.

The DC operating points of the two netlists are identical (vbring
0.7291 V, vbp 0.5364 V, vbn 0.7886 V at tt). The decks below were run by
hand at tt, N = 12, from the align bench's own deck
(`ALIGN_N=12 signoff sim signoff/ilcm.toml align --corner tt --samples 0
[--schematic]` on commit 4f0de0f), with the changes named. The figure is
the folded offset of the last five cycles.

| pfdcp | Bias of pfdcp | align_12 (ps) |
|---|---|---|
| schematic | shared with the ring (as built) | -5.75 |
| extracted | shared with the ring (as built) | -69.01 |
| schematic | a second copy of the bias block | +41.0 |
| extracted | a second copy of the bias block | +41.0 |

With the kick removed both netlists agree within 0.1 ps, so the
schematic's kick moved the alignment by about -47 ps and the
extraction's by about -110 ps, and the replica's fixed trim was set on
the schematic against that kick.

## Fix

The detector and pump need bias lines that the ring's mirror does not
share, and the replica's trim is then set again against the undisturbed
alignment. That fix is in the design from commit 3db4c7f on (the
failure note on the detector's switching on the ring's bias gives its
sizes and runs), and the model's typical parameters were fitted again
on it (make model-typical, commit 39773c4). In it the bias
block's beta-multiplier gate line becomes an internal node that feeds
the core and the ring's mirror, and pfdcp's vbp is a diode line of its
own (a PMOS 4/1 into an NMOS diode 2/1, mirrored by an NMOS 2.06/1 into a
PMOS diode 4/1, with a PMOS 20/3 capacitor for the gate area the line
had), at 20 uA more current and about 106 um2 more area. The replica's
trim gate then goes from 17.9 to 26.55 um. Align bench runs of
2026-12-24 on that design (commit e6388a4, extracted pfdcp, one N a run)
gave the figures below, and the align bench in the sign-off run of a
clean clone of commit 2fa6ace gave the same nine figures to 0.01 ps.

| Corner | alignment_12 (ps) | alignment_14 (ps) | alignment_16 (ps) | Replica delay (ps) |
|---|---|---|---|---|
| tt | +6.22 | +4.43 | -1.11 | 577.50 |
| ss_hot | -10.63 | -7.66 | -17.70 | 751.18 |
| ff_cold | +14.33 | +17.35 | +13.01 | 456.98 |

With the old trim of 17.9 um the same design read +40.96 ps at tt,
N = 12, within 0.05 ps of the deck with a second bias core. The
schematic pfdcp read +6.31, +4.48 and -1.10 ps at tt. The fb timing
spans 35 ps over the three corners against the rows' 40 ps, so about
2.5 ps is all that any trim can leave at the tightest points (ss_hot at
N = 16 and ff_cold at N = 14). Ideal 5 pF on vbn, vbp and vbcp with the
bias still shared read +22.6 ps at tt and still moved by about 1 ps a
cycle, so decoupling alone does not remove the kick. The kick was also
the reference spur's cause at tt: the loop bench on the extraction read
-14.87 dBc with the shared line (commit 6643d69) and -36.29 dBc with
pfdcp's own line (sign-off run of commit 2fa6ace), against the row's
-30 dBc.