# Ring drift over temperature

## Cause

The drift bench (band 16, vcp = vcn = vdd/2, real loads and bias) measured the ring at 519.7, 700.4 and 845.8 MHz at -40, 27 and 125 C with tt devices, a drift of 46.6% against the 6% budget (architecture, section 3). The ss and ff processes drifted 50.6% and 38.3%. Two effects add. The beta-multiplier current goes as 1/(mu R^2) and rose with mobility loss from 73.9 to 113.9 uA in the vbring diode at tt (+54%), and the 10 uA outputs rose from 8.7 to 12.7 uA with it. The ring also speeds up at fixed current, because its virtual rails close in and the control footer conducts more when hot: with an ideal 90 uA into the old 20/0.5 diode it ran at 627, 702 and 749 MHz. The old bias met the corner spread only because the sign-off corners pair the slow process with 125 C and the fast one with -40 C. A third effect showed up once the current was flattened. The 12x header ran out of current at ff and -40 C, so the ring there lost another 11%.

## Candidate fix

The change below is kept as `doc/candidates/bias-drift.patch` (a unified diff against the committed bias and ring netlists) and is not in `spice/` yet. In it the core keeps the beta-multiplier loop but uses a 2/0.15 um diode against a 12/1 um degenerated device over 5.5 um of poly. The threshold difference between the two lengths cancels most of the mobility term and also offsets the poly corner. The vbring branch copies 90 uA into a 20/0.27 um diode, whose mirror ratio to the ring's 0.5 um footer falls with temperature and is higher at the slow corner than at the fast one. The ring header was widened from 12x to 16x of its PMOS copy so that the footer sets the current. Diode lengths from 0.15 to 0.3 um were tried. At 0.15 um the ff process drifted 16%, and at 0.3 um the ring lost speed at -40 C, so 0.27 um was kept. The bias has 24 devices.

The drift bench (`signoff sim signoff/ilcm.toml drift --corner C`) gave the figures below, in MHz and percent.

| Corner | Bias | -40 C | 27 C | 125 C | drift_pct |
|---|---|---|---|---|---|
| tt | before | 519.7 | 700.4 | 845.8 | 46.6 |
| tt | after | 653.5 | 675.8 | 667.9 | 3.30 |
| ss_hot | before | 396.8 | 537.6 | 669.0 | 50.6 |
| ss_hot | after | 569.7 | 578.5 | 569.3 | 1.61 |
| ff_cold | before | 709.0 | 947.3 | 1072.2 | 38.3 |
| ff_cold | after | 776.4 | 821.8 | 791.4 | 5.53 |

The osc bench still meets band cover at every corner, as the next table shows. Its gain figures now exceed the 165 to 300 MHz/V range of the architecture (section 3) at every corner. The 12x header had been starving the ring near the top of the window, which hid the control footer's gain. With the old bias at tt, band 16 measured 322 MHz/V with the 12x header and 410 MHz/V with the 16x header between vcp = 0.8 and 1.0 V, so the rise comes from the header and not from the bias current. The control devices were not changed.

| Corner | cover_margin_pct before, after | f_mid_mhz before, after | Oscillator gain at 600, 700, 800 MHz before (MHz/V) | after (MHz/V) |
|---|---|---|---|---|
| tt | 7.73, 11.11 | 700.4, 675.8 | 231, 266, 301 | 310, 356, 405 |
| ss_hot | 4.19, 6.83 | 669.0, 569.3 | 157, 183, 206 | 237, 273, 307 |
| ff_cold | 10.54, 12.56 | 709.0, 776.4 | 290, 338, 386 | 447, 485, 563 |

The ringstart bench gave at least 8 cycles for each of its three figures at tt, ss_hot and ff_cold. The 10 uA outputs were measured as a 2/1 NMOS copy of vbn and a 4/1 PMOS copy of vbp with drains at vdd/2. Over -40 to 125 C they stay within 10.2 to 10.7 uA at tt (1.8 V), 10.9 to 11.5 uA with the ss process and high passives at 1.71 V, and 8.9 to 10.6 uA with the ff process and low passives at 1.89 V. Before the change they spanned 8.6 to 12.7, 7.8 to 11.2 and 9.9 to 15.0 uA. The passive crossings are still far off, at 14.6 to 15.4 uA for ss with low passives and 6.7 to 7.8 uA for ff with high passives (old bias 12.0 to 18.2 and 6.5 to 9.4 uA).

At tt and 27 C the drift bench read 642.4, 675.8 and 711.7 MHz at 1.71, 1.8 and 1.89 V (-4.9% and +5.3%), against -4.8% and +4.8% with the old bias. Most of this comes from vcp = vdd/2 following the supply. With vcp and vcn held at 0.9 V the ring moved by -2.4% and +2.2%, and the 10 uA outputs moved by -1.5% and +1.4%. After bias_en rises, every output settles to 95% within 17 ns at the three sign-off corners and at ss, -40 C and ff, 125 C. With bias_en low every output carries less than 0.5 nA. ## Status

The loop bench was run with the candidate bias and ring and the committed pfdcp, in a copy of the tree (`signoff sim signoff/ilcm.toml loop --corner C`). The table below gives its figures.

| Corner | lock_cycles | phase_error_ps | spur_dbc | tuning_gain_mhz_per_v | power_mw |
|---|---|---|---|---|---|
| tt | 23 | 57.3 | -30.6 | 369.8 | 5.28 |
| ff_cold | 22 | 55.9 | -35.4 | 610.5 | 5.42 |

The spur meets -30 dBc at both corners, but the static phase error misses its 50 ps limit at both (30.4 and 17.0 ps with the committed netlists), and lock holds by only two or three cycles over the 20 required. The higher oscillator gain is the likely cause. The candidate therefore waits for the control footer to be narrowed (3 um to 2 um gave 285 MHz/V at tt and 443 MHz/V at ff_cold in a scratch run, with drift of 2.9, 2.3 and 5.5%) and for loop runs at every corner. ss_hot was not run in the loop.
