# Detector's switching on the ring's bias

## 1. Cause

On the extracted pfdcp the align bench read -69.01, -64.94 and -19.08 ps
at tt (N = 12, 14 and 16) in the sign-off run of commit be1ada1, against
+0.89, -4.91 and -9.08 ps on the schematic pfdcp (commit 273e879), with
the replica's trim gate at 17.9 um. refr and fb carry the same wiring in
both, so the replica was not the cause.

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

The first check ran the align bench at tt on commit 7651e5a, with the
new bias and the trim gate still at 17.9 um (`signoff sim
signoff/ilcm.toml align --corner tt --samples 0`, extracted pfdcp). It
read +40.96, +39.16 and +33.65 ps at N = 12, 14 and 16, with spreads of
0.17 to 0.42 ps. N = 12 lies within 0.05 ps of the deck with a separate
bias block, so the kick is gone. At N = 12 the tuning found the same
band and control as before the change (band 6, 0.9092 V).

A MOS capacitor on vbring was not added. The kick is gone without it,
and the filtering that the jitter estimate asks of vbring (a corner
below about 10 kHz, `doc/noise.md`) is far beyond any capacitor of
reasonable area on the diode's low impedance.

## 3. Trim

Without the kick the replica was 35 to 41 ps early at tt, and the trim
gate was widened. Because refr does not feed back into the ring or the
divider once the kick is gone, each run's fb timing also gives the
alignment at any other replica delay at that corner and N. Each row
below is one align bench run on the extracted pfdcp (`signoff sim
signoff/ilcm.toml align --corner C --samples 0`, one N a run with
ALIGN_N where the table says so). The replica delay is the bench's
align_N_replica_ps at N = 12.

| Commit | Trim gate (um) | Corner | align_12_ps | align_14_ps | align_16_ps | Replica delay (ps) |
|---|---|---|---|---|---|---|
| 7651e5a | 17.9 | tt | +40.96 | +39.16 | +33.65 | 542.76 |
| 2ce30cc | 26.9 | ss_hot | -12.25 | -9.29 | -19.32 | 752.79 |
| 2ce30cc | 26.9 | ff_cold, one N a run | +13.15 | +16.16 | +11.82 | 458.17 |
| e6388a4 | 26.55 | tt, one N a run | +6.22 | +4.43 | -1.11 | 577.50 |
| e6388a4 | 26.55 | ss_hot, one N a run | -10.63 | -7.66 | -17.70 | 751.18 |
| e6388a4 | 26.55 | ff_cold, one N a run | +14.33 | +17.35 | +13.01 | 456.98 |

The runs at 26.55 um were made on commits e6388a4 to 53496f1, whose
netlists are the same. Every point is within 20 ps. The trim gate at
26.55 um sets ss_hot at N = 16 and ff_cold at N = 14 about the same
distance inside the limit. The gate adds 4.0 ps/um of
replica delay at tt, 4.6 at ss_hot and 3.4 at ff_cold on the extracted
pfdcp, and the fb timing over the three corners spans 35 ps against
the limit's 40 ps, so no width leaves more than about 2.5 ps to spare.
The replica model's delay was set to the 577.50 ps of tt.

The schematic pfdcp gave the figures below at the same trim (`ALIGN_N=N
signoff sim signoff/ilcm.toml align --corner tt --schematic --samples 0`,
commit 53496f1). They lie within 0.1 ps of the extraction's, although
the replica is 9 ps faster there, because pfdcp's input wiring loads
refr and fb alike. ss_hot and ff_cold were not run on the schematic.

| Corner | align_12_ps | align_14_ps | align_16_ps | Replica delay (ps) |
|---|---|---|---|---|
| tt | +6.31 | +4.48 | -1.10 | 568.69 |

## 4. Other benches

The detector bench at tt on the extracted pfdcp (`signoff sim
signoff/ilcm.toml detector --corner tt --samples 0`, commit 2ce30cc)
read a gain error of 2.80%, an offset of +2.23 ps, an UP and DN overlap
of 445.6 ps and a pump current error of 2.55%, against 2.92%, +2.25 ps
and 445 ps in the sign-off run of commit be1ada1. The osc bench at tt
and 27 C (`signoff sim signoff/ilcm.toml osc --corner tt --at temp=27
-j 1 --samples 0`, schematic, commit 2ce30cc) read a cover margin of
5.54%, as before.

The model bench was not run. Its fit measures the replica delay, which
model/typical_params.txt holds as 541.3 ps and which now reads about
577 ps at tt. That is beyond the bench's 2% tolerance, so the file must
be regenerated (`make model-typical`) before the model_typical row can
be met.
