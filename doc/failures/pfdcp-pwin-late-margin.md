# pfdcp: phase window margin at 350 ps

## 1. Cause

In the sign-off run on a clean clone of commit 2fa6ace (2026-12-24) the
pwin bench on the extracted pfdcp read pwin_m350ps = 0 at ff_cold, where
the row wants 1. In that case fb leads refr by 350 ps. Every other pwin
case passed at the three corners, and the pwinsync bench's -350 ps case
read 1 at ff_cold in the same run.

The model fits of that run placed the window's thresholds at 299.4 ps
(fb early) and 350.5 ps (fb late) at tt, and at 326.5 and 348.5 ps at
ff_cold. Those fits read the flag in the pump decks behind the replica,
so they are not the pwin bench's thresholds. The design bench pwinedge
(`benches/pwinedge.sp`, run by `signoff sim benches/design.toml
pwinedge`) finds each threshold with the pwin bench's circuit and
stimulus. It halves the span from 150 to 450 ps eight times on each side,
each trial a fresh run of two settling cycles and the trial cycle, so a
threshold is known within 1.2 ps. On the unchanged design it gives the
thresholds below (section 3).

| Corner | fb early (ps) | fb late (ps) |
|---|---|---|
| tt | 318.2 | 319.3 |
| ss_hot | 302.9 | 304.1 |
| ff_cold | 346.3 | 342.8 |
| ss, 1.71 V, -40 C | 288.9 | 294.7 |

Both sides thus sat 3.7 and 7.2 ps below 350 ps at ff_cold, and the two
sides differ by no more than 6 ps at any corner. In the pwin bench the
-350 ps case follows the +350 ps case, and there it read 0 at ff_cold
(rerun on the unchanged design, section 3), while the fresh runs of
pwinedge put the threshold 3.7 ps below 350 ps. The few picoseconds
between the two benches most likely come from the cycles that run before
the case in the pwin bench, which was not run apart.

The flag is set when the first of UP and DN outlasts the evaluation
delay (xwd1 to xwd4), and UP and DN together last the reset overlap. The
threshold is therefore roughly the evaluation delay less the overlap. At
the slow corners both are long, and the overlap (550 ps at ss_hot on the
extraction against 388 ps at ff_cold) takes more of the delay, so the
threshold is lowest at ss and -40 C and highest at ff_cold.

## 2. Fix

xwd1 and xwd2, the window's two long delay inverters, are 0.5 um long
in place of 0.53 um, in `spice/pfdcp.sp` and in the layout script's
window cell (`layout/pfdcp.tcl`), with their strip and gate-via straps
moved to the shorter gates. The length was chosen from pwinedge runs at
three lengths on the extraction (section 3).

| Length (um) | tt | ss_hot | ff_cold | ss, 1.71 V, -40 C |
|---|---|---|---|---|
| 0.53 (before) | 318.2, 319.3 | 302.9, 304.1 | 346.3, 342.8 | 288.9, 294.7 |
| 0.50 (committed) | 280.7, 283.0 | 250.2, 251.4 | 319.3, 317.0 | 233.8, 242.0 |
| 0.45 (trial) | 212.7, 215.0 | not run | 272.5, 271.3 | below 150 (fb early) |

Each entry gives the fb-early and fb-late thresholds in ps. Shortening
the chain lowers the threshold most where the overlap is longest (by 55
ps at ss and -40 C against 27 ps at ff_cold for 0.03 um), so the spread
over the corners grows as the chain gets shorter. At 0.5 um the thresholds
lie between 233.8 and 319.3 ps, which leaves 33.8 ps to the 200 ps rows
(ss at -40 C, fb early) and 30.7 ps to the 350 ps rows (ff_cold, fb
early). A longer chain would move the ff_cold side closer to 350 ps, and
a shorter one the slow-cold side closer to 200 ps. At ff, 1.71 V and
125 C, which no row covers, both thresholds are 320.5 ps.

The cell stays DRC clean and LVS matched, and its area (18331 um2) and
wiring (2471 fF) are unchanged. `signoff run signoff/pfdcp.toml` ends
SIGNOFF PASS on commit da8f758. Every pwin and pwinsync row is then met
on the extraction at tt, ss_hot and ff_cold, and at ss and -40 C. The
pwin bench on the schematic pfdcp also reads every case as the rows want
at the four crossings of `benches/crossings.toml`. The
behavioural model's window thresholds come from its own fit, which is
not rerun here.

The detector bench moves little with the change, as listed below
(before, then after). The pump current error at tt rises from 2.55 to
4.66%, well inside its 20% row, and it did not move at the other corners.

| Corner | Gain error (%) | Offset (ps) | UP/DN overlap (ps) | Pump current error (%) |
|---|---|---|---|---|
| tt | 2.80, 2.99 | +2.23, +2.29 | 445.6, 445.6 | 2.55, 4.66 |
| ss_hot | 4.64, 4.71 | +2.58, +2.57 | 549.8, 549.8 | 12.32, 12.31 |
| ff_cold | 2.25, 2.25 | +2.51, +2.52 | 387.7, 387.7 | 11.15, 11.16 |

## 3. Runs

Every run below was made on 2026-12-25 with `--samples 0` and simulates
the extracted pfdcp with the schematic bias generator and filter. The
design column names the commit of pfdcp. Every pwinedge run used the
bench of commit 9fcf239. The first pwinedge run on the unchanged design
at ff_cold printed an ngspice error from a trace line, which was removed
before the bench was committed. Its repeat with the committed bench gave
the same thresholds (346.29 and 342.77 ps).

| Command | Corner | Design | Figures |
|---|---|---|---|
| `signoff sim benches/design.toml pwinedge` | tt, ss_hot, ff_cold, ss_hot at -40 C | 7523b12 | table of section 1 |
| the same | tt, ff_cold, ss_hot at -40 C | 0.45 um trial, not committed | row 0.45 of section 2 |
| the same | tt, ss_hot, ff_cold, ss_hot at -40 C | da8f758 | row 0.50 of section 2 |
| the same, `--at temp=125 --at vdd=1.71` | ff_cold (ff, 1.71 V, 125 C) | da8f758 | 320.5 and 320.5 ps |
| `signoff sim signoff/ilcm.toml pwin` | ff_cold | 7523b12 | pwin_m350ps = 0, every other case met |
| `signoff sim signoff/ilcm.toml pwinsync` | ff_cold | 7523b12 | every case met, sync_m350ps = 1 |
| `signoff sim signoff/ilcm.toml detector` | tt, ss_hot, ff_cold | 7523b12 | detector table, before |
| `signoff run signoff/pfdcp.toml` | tt, ss_hot, ff_cold | da8f758 | SIGNOFF PASS, pd_gain 2.99, 4.71 and 2.25% |
| `signoff sim signoff/ilcm.toml pwin` | tt, ss_hot (with ss at -40 C), ff_cold | da8f758 | every case met |
| `signoff sim signoff/ilcm.toml pwinsync` | tt, ss_hot (with ss at -40 C), ff_cold | da8f758 | every case met |
| `signoff sim signoff/ilcm.toml detector` | tt, ss_hot, ff_cold | da8f758 | detector table, after |
| `signoff sim benches/crossings.toml pwin`, schematic pfdcp | slow_cold, fast_hot, slow_low_passives, fast_high_passives | da8f758 | every case met |

## 4. Taken back

The 0.5 um evaluation delay was taken back out of the schematic and the
layout script (both as on commit 7523b12, with l = 0.53 um), together
with the typical parameters fitted on it. With the extraction of that
drawing the loop bench's operating points failed at ss_hot and ff_cold.
In the clean-clone CI run of commit e5ca304 the first start-up run at
ss_hot failed dynamic gmin, true gmin and source stepping under KLU and
fell back to a transient operating point. In the clean-clone CI run of
commit 0e8bbd3, which ran the loop deck with the default sparse solver,
the start-up run converged, but three of the five coarse held runs at
ss_hot and one at ff_cold fell back in the same way, and each ran over
20 minutes in that fallback. Both runs were stopped by hand. The
extracted netlist of the new drawing lists its devices in another order,
which is the only difference from the drawing that converged. The
window's late margin therefore stays open until the loop deck's
operating point no longer depends on the order (doc/failures/loop-operating-point.md).
