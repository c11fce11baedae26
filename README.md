# daeclk-ilcm

daeclk-ilcm is an injection-locked clock multiplier on SKY130 at 1.8 V. It
takes a 50 MHz reference and delivers 600, 700 or 800 MHz (N = 12, 14 or 16)
as the sampling clock of an 8-bit converter. Every rising reference edge
fires a short pulse that shorts the first stage of a four-stage
pseudo-differential ring, so the ring's phase is reset to the reference once
per period. A charge-pump tracking loop, built around a fully differential,
fully symmetrical three-state phase-frequency detector, holds the ring's
free-running frequency at N times the reference, so each injection has
little to correct. The detector's reference input passes through a replica
of the injection path and of the divider's delay, a schematic block of its
own beside the injection generator, so the counted ring edge and the
injection instant align at every N. A 5-bit MIM bank sets the band,
and a two-comparator window on the control voltage tells the logic when to
change it.

Every analog block is hand-written SPICE on the kit's nfet_01v8, pfet_01v8,
res_high_po and cap_mim_m3_1, with junction areas and estimated wire loads.
The detector and charge pump (pfdcp) is drawn in Magic from the kit's
device generators (`layout/pfdcp.tcl`, `doc/layout.md`), and every bench
and loop run that holds it simulates its capacitance extraction, with
each transistor's parallel fingers folded into one instance
(`tcl/fold.tcl`, `doc/layout.md`, section 7). The
other blocks are simulated as schematics. The ring's unstarved current comes from a threshold-difference
reference whose mirror into the ring falls with temperature, so the ring
drifts by 2 to 6% over -40 to 125 C. The logic (`rtl/`) sequences the
start-up, searches the band, detects lock and steps the band as the die
drifts, behind an 8-bit register bus. A behavioural loop (`model/`),
fitted at each corner from short transistor runs, carries the cold start,
the temperature ramp and the settling of the loop, with the logic running
in it through d_cosim.

## 1. Block diagram

```
 ref ─┬──────────────────────────────────────► injgen ──► NMOS switches across ring stage 1 (s1p, s1n)
      │                                                                 │
      │  ┌─────────┐ refr ┌──────────────────┐ up/dn ┌──────────┐ vcp,vcn ▼  ┌───────────────┐
      └─►│ replica │─────►│ pfdcp: PFD, pump │──────►│ filter + │──────────►│ ring, 4 stages │─ outp,outn ─► outbuf ─► clk_out
         └─────────┘ fb ─►│ (x1 / x8), pwin  │       │ presets  │──┐        │ 5-bit bands    │                     (200 fF)
                      │   └──────────────────┘       └──────────┘  ▼        └──────┬────────┘
                      │        ▲ vbn vbp vbcp               ┌──────────┐          │ s1p, s1n
                      │    ┌────────┐                       │ window   │─ win_hi, win_lo ─┐
                      │    │ bias   │─ vbring ─► ring       └──────────┘                  ▼
                      │    └────────┘                             logic (SV, ref clock, 8-bit bus)
                      │              ┌───────────────────────────┐  fbt, pwin ──►  band[4:0] nsel[1:0] inj_en
                      └──────────────│ divider: TSPC /2, /6,7,8  │◄── s1p, s1n     cp_en cp_hi preset bias_en
                                     └───────────────────────────┘
```

The transistor loop benches drive the logic's outputs as levels through
1 kOhm. The model and logic benches run the RTL itself.

## 2. Results

The table below gives the rows of the specification and the project's
own rows. Transistor figures come from the schematic, except that pfdcp
is its extraction wherever a bench holds it (marked "extracted pfdcp"),
and model figures come from the behavioural loop fitted at the corner. Each figure names its bench,
and the runs are `signoff sim signoff/ilcm.toml BENCH --corner CORNER` on
the netlists of 2026-12-22 unless a note says otherwise. The sign-off of
CI repeats every one of them at every corner, and its report
(`build/signoff/ilcm/report.json`) is the record of a landing.

| Row | Limit | tt | ss_hot | ff_cold | Bench (source) |
|---|---|---|---|---|---|
| band_cover (cover_margin_pct) | at least 0% | 5.54 | (a) | (a) | osc (schematic) |
| band_cover_temperature, tt at -40 / 125 C | at least 0% | 6.68 (h) / 4.48 | | | osc (schematic) |
| band_cover_slow_cold, ss at -40 C | at least 0% | | 6.02 (l) | | osc (schematic) |
| band_cover_fast_hot, ff at 125 C, 1.71 V | at least 0% | | | 4.62 | osc (schematic) |
| ring_drift (drift_pct), -40 to 125 C | at most 6% | 3.03 | 2.46 | 5.23 | drift (schematic) |
| ring_start_a, _b, _zero (cycles) | at least 1 | 10, 10, 10 | 8, 8, 9 | 10, 11, 10 | ringstart (schematic) |
| divide_16, _16_850, _14, _12 | exact | met | met | met | divcount (schematic) |
| divide rows and fb_toggle at the crossings | exact, 1 | | met at -40 C | met at 125 C, 1.71 V | divcount (schematic) |
| pd_gain (gain_error_pct) | at most 20% | 2.86 (s) | 4.72 (s) | 2.14 (s) | detector (extracted pfdcp) |
| detector offset (offset_ps), UP/DN overlap (ps) | recorded | +2.31, 446 (s) | +2.58, 550 (s) | +2.50, 388 (s) | detector (extracted pfdcp) |
| mismatch_offset, 10 fixed seeds, before trim (stretch) | within 50 ps, 3 sigma | mean +2.90, sigma 21.27, 3 sigma -60.90 / +66.70, worst sample +40.76 (s); before the fold mean +7.5, sigma 12.0, 3 sigma -28.5 / +43.4, worst sample +30.3 (w) | | | detector (extracted pfdcp) |
| alignment_12, _14, _16 (ps) | within 20 ps | +6.22, +4.43, -1.11 (s, t) | -10.63, -8.19, -19.13 (z, s, t) | +14.33, +17.35, +13.01 (s, t) | align, run by the loop bench (extracted pfdcp) |
| the same rows before pfdcp's own bias line | | -69.01, -64.94, -19.08 (v) | -81.32, -73.89, -31.86 (v) | -55.47, -49.81, -25.04 (v) | align (extracted pfdcp) |
| the same rows with the schematic pfdcp, shared bias and old trim | | +0.89, -4.91, -9.08 (c) | -13.27, -13.29, -15.29 (c) | +16.29, +15.63, +10.01 (c) | align (schematic) |
| pwin rows at 0, +-200, +-350, +-400, +-700 ps, and at +-350 ps at ss, -40 C | 0 inside, 1 outside | met (s) | met (s) | missed at -350 ps (reads 0), the rest met (s) | pwin (extracted pfdcp) |
| window thresholds, fb early / late (ps) | inside 200 to 350 ps | 318.2 / 319.3 (y) | 302.9 / 304.1 (y) | 346.3 / 342.8 (y) | pwinedge (extracted pfdcp; 288.9 / 294.7 at ss, -40 C) |
| pwinsync rows at the same offsets and 0 ps again | 0 inside, 1 outside, 0 after | met (s) | met (s) | met (s) | pwinsync (extracted pfdcp into the RTL synchroniser) |
| preset_settling (ns) | at most 100 ns | 6.07 (s) | 9.41 (s) | 9.86 (s) | preset (extracted pfdcp) |
| lock_typical and lock_corners (cycles), static_phase_error (ps), ref_spur (dBc), power (mW), model_agreement (%), settled_offset_drift (ps) | 20, 50, -30, 12, 20, 2 | 21, 0.28, -45.64, 5.44, 11.77, -0.59 (s, t) | 21, 5.81, -35.97, 5.06, 14.36, +7.06 (t) | 21, 0.28, -35.95, 5.50, 37.46, -0.41 (z, s, t) | loop (extracted pfdcp) and model |
| the same rows at ss_hot with four held rounds of five runs, the measured run at the last round's estimate | | | 21, 2.12, -35.73, 5.06, 14.51, -5.77 (z, s) | | loop (extracted pfdcp) and model |
| the same rows with the held runs read before the pump's common mode settled | | 21, 12.99, -36.29, 5.44, 19.67, 9.61 (w) | 21, 27.71, -33.58, 5.06, 20.96, 11.59 (w) | 21, 7.57, -42.59, 5.50, 53.83, 5.85 (w) | loop (extracted pfdcp) and model |
| the same rows before pfdcp's own bias line | | 21, 10.57, -14.87, 5.41, 41.40, 8.21 (p) | 21, 17.47, -16.42, 5.03, 9.02, 11.74 (p) | no figure: no coarse held run counted as locked (p) | loop (extracted pfdcp) and model |
| the same rows on the schematic pfdcp, an earlier settled start | | 26, 0.77, -33.25, 5.40, 22.01, 4.53 (k) | not run | not run | loop (schematic) and model |
| cold_start (lock_time_us), temp_ramp (ramp_lol_events) | at most 40 us, 0 | 10.38, 0 (s) | 11.40, 0 (s) | 11.78, 0 (s) | model fitted to the extracted pfdcp |
| jitter (jitter_ps) | at most 10 ps | 36.48 (s) | 39.68 (s) | 45.08 (s) | model (estimate from simulated sensitivities and device noise) |
| model_typical (typical_mismatches) | 0 | 0 (s) | | | model fitted to the extracted pfdcp |
| logic_bench, logic_cases, search_fail, logic_reset | 0, 6, 1, 0 | 0, 10, 1, 0 | | | logic (RTL around the typical model) |

(a) Not run on the final netlists outside CI; the sign-off gives them.
(y) The design bench pwinedge (`make pwinedge`) on the extracted pfdcp
of commit 7523b12 (2026-12-25), one corner at a time. A 0.5 um
evaluation delay put the thresholds between 234 and 320 ps and met every
pwin case, but was taken back because the loop deck's operating points
failed with its extraction (`doc/failures/pfdcp-pwin-late-margin.md`).
The loop bench at tt on commit be7f9ac (the model with its pull window,
a second held round) read 13.80 ps of phase error, 9.11 ps of drift and
12.30% of model agreement (doc/failures/loop-step-agreement.md).
(t) Sign-off run of CI on a clean clone of commit 88e5c6f (`CI=true bash
.ci/run`, 2026-12-25), on the folded extraction of pfdcp: 75 minutes on 8 cores (the ilcm spec
group 64.9, its faults 7.6, the drawn pfdcp's sign-off 2.0), tests 242
passed, SIGNOFF OPEN for ilcm with every failure on the open list and
SIGNOFF PASS for pfdcp.
The held rounds after the first that gives both slopes run three decks,
three rounds at most, and rounds that end unsolved start the measured
run at the last locked centre; the loop bench runs the align bench from
its start (`doc/loop.md`, sections 2 and 3). At tt and ff_cold the loop
rows, and at every corner the alignment rows, read as in (s). At ss_hot the rounds ended
unsolved and the measured run started at 31.693 mV (in (s), after a
fourth round, at 30.41 mV), which read 5.81 ps of phase error and
+7.06 ps of drift. The loop's own part took 44.5, 47.7 and 40.2 minutes
at tt, ss_hot and ff_cold, each set by its model fit beside it (43.6,
46.0 and 37.2 minutes), and the bench with the align bench 44.5, 61.8
and 43.7; the align bench at ss_hot, with its reruns to 48 cycles at
N = 14 and 16, ended the spec group, its 16-cycle runs having started
about 20 minutes in, queued behind the model fits' runs.
(s) Sign-off run of CI on a clean clone of commit 46da3b0 (`CI=true bash
.ci/run`, 2026-12-25), on the folded extraction of pfdcp: 81 minutes on
8 cores, SIGNOFF OPEN for ilcm with every failure on the open list and
SIGNOFF PASS for pfdcp. Its loop figures equal those of (z) at ss_hot
and ff_cold; at tt its start-up, seeded the way of commit 126d5c1, left
its controls 0.6 mV from their start where that of (z) left 27.9 mV,
the held runs' first edges moved by about 52 ps and the settled run was
placed at -42.39 ps in place of -98.27 ps, and it read 0.28 ps of phase
error, -45.64 dBc, 11.77% and the same drift. The loop bench took 46.0,
52.3 and 41.0 minutes at tt, ss_hot and ff_cold, beside the other
benches. The mismatch run on the folded extraction draws one sample for
each folded instance, with the kit's mult scaling its spread to the
fingers' total area, where the unfolded one drew one for each finger;
its sigma is 1.8 times that of (w), which the fold does not explain yet
(open item mismatch-fold). Its worst sample (+40.76 ps) alone would put
the static phase error at about 41 ps before trim, inside the 50 ps
limit.
(z) Single runs of 2026-12-25 (`signoff sim signoff/ilcm.toml BENCH
--corner C --samples 0`) on the folded extraction of pfdcp, side by side
on 8 cores at a load of 10 to 17: the align bench at ss_hot and the loop
bench at tt on commit 9ad899b, the loop bench at ss_hot on commit
f8ed6f3 and at ff_cold on commit 126d5c1. The later commits seed the
operating points in another way, which reached the same operating point
within 1 uV on a held deck at tt, and count a held run still settling
as unlocked, which the tt run did not meet. The loop bench took 36.1
minutes at tt, and its held rounds solved the settled state at tt and
ff_cold; at ss_hot the zero of the charge lay at the edge of the hold
range, the four rounds ended without it, and the measured run swung
from +9.21 to -8.28 ps after its release before it settled near
-2.9 ps (`doc/loop.md`, section 6).
(w) Sign-off run on a clean clone of commit 2fa6ace (`CI=true bash
.ci/run`, 2026-12-24), with pfdcp's vbp on a diode line of its own and
the replica's trim at 26.55 um, read from its run folders and its
report. That run ended SIGNOFF FAIL, for causes mended in the commits
after it: the model bench at ss_hot was stopped there by hand while it
waited on one run slot, the ring-diode fault's patch no longer applied
to the bias block, and pwin_outside_m350 was not yet on the open list.
(x) Model bench at ss_hot in the sign-off run on a clean clone of commit
39773c4 (2026-12-24), the same design as (w); that run was stopped
after the kernel killed three loop decks for want of memory
(`doc/failures/signoff-run-memory.md`), but its model bench at ss_hot
had finished.
(v) Sign-off run of CI on a clean clone of commit be1ada1 (2026-12-24),
read from its run folders; the run was still in the loop bench when
this was written, so its verdict lines were not read. The detector
figures equal those of `signoff run signoff/pfdcp.toml` on commit
ec0ffd8's layout. The worst mismatch sample's offset alone would put
the static phase error at about 32 ps before trim, inside the 50 ps
limit (59 ps on the first drawing).
(o) Single runs of 2026-12-24 on commit b0bcf7c (`signoff sim
signoff/ilcm.toml BENCH --corner C --samples 0`), on the redrawn pfdcp.
(p) Loop bench runs of 2026-12-24 (`signoff sim signoff/ilcm.toml loop
--corner C --samples 0`, extracted pfdcp): tt on commit 6643d69, ss_hot
on commit b77702b and ff_cold on commit b1234d5. Their later changes
to the bench take the same path at the earlier corners, where the same
coarse runs lock and no held run spreads over 25 ps. The settled state is
found with the control held and the measured run is released from a
held start (`doc/loop.md`). Each ran beside other benches on a machine
loaded to 11 to 18 on 8 cores: tt took 61 minutes and ss_hot 54, each
with its model fit beside it taking 61 and 52, and ff_cold stopped
after its coarse rounds. Power is a row at tt only. In the
clean-clone CI run of (v) the earlier form of the bench, which solved
the control with the loop closed, gave 12 cycles, 9.81 ps, -15.44 dBc,
5.41 mW, 53.88% and -69.65 ps at tt and did not finish ss_hot.
(c) Align bench runs of 2026-12-24 on commit 273e879 with the schematic
pfdcp, one N a run (`doc/failures/pfdcp-replica-lag.md`, section 7).
On the extraction the same replica reads 50 to 80 ps early at N = 12
and 14. The cause is the detector's switching kicking the bias line
that the ring's vbring is mirrored from: with pfdcp on a bias core of
its own, N = 12 reads +41 ps at tt on the schematic and the extraction
alike, so the trim was set against the schematic's kick
(`doc/failures/pfdcp-bias-kick.md`).
(k) Loop bench run of 2026-12-24 on commit f531dfb (`signoff sim
signoff/ilcm.toml loop --corner tt --schematic --samples 0`), with the
short run started from the transistor loop's own settled control
(`doc/loop.md`).
(l) Sign-off run on a clean clone of commit 64db748 (2026-12-23). One of
the deck's transients there fell back to the deck's short transient
operating point (`optran`), and the sign-off notes it; the same deck run
alone on commit 1f19cbc's netlists fell back in none and gave 5.97
(`doc/failures/loop-operating-point.md`).
(g) Logic bench run of 2026-12-23 with the typical parameters of the
bank law in `model/typical_params.txt`.
(h) The first, five-cycle version of the shortened osc deck; the
committed four-cycle deck was not run at tt, -40 C outside CI.

The lock transient at tt is drawn in `doc/lock_tt.png` and the band tuning
at tt in `doc/tuning_tt.png`, both generated by the scripts in
`doc/plots/` from the runs named in their titles. The loop's two runs are
described in `doc/loop.md`, the model in `doc/model.md`, the jitter
estimate and its plot of phase noise by source in `doc/noise.md`, and the
runs at the crossings of the specification's ranges in `doc/crossings.md`.

![Lock transient at tt](doc/lock_tt.png)

![Band tuning at tt](doc/tuning_tt.png)

### 2.1 Area

The area estimate of the whole IP is listed below. pfdcp's figure is the
drawn cell's bounding box, which the sign-off reports as
`pfdcp.area_um2` (18331 um2, 111.4 by 164.5 um, `signoff run
signoff/pfdcp.toml` in CI on a clean clone of commit be1ada1). The other
analog figures are sums of device areas (MIM plates and transistor gates
with their diffusion), so routing and spacing are not included. The
logic's figure is Yosys's cell area on sky130_fd_sc_hd at tt (`make
logic-synth`).

| Block | Area (um2) |
|---|---|
| bias | 303 |
| injgen | 23 |
| replica | 75 |
| ring | 2379 |
| divider | 106 |
| pfdcp, drawn | 18331 (device sum 7836) |
| filter | 30306 |
| window | 625 |
| outbuf | 65 |
| analog blocks | 52213 |
| logic (848 cells, Yosys on the tt Liberty) | 8315 |
| whole IP | 60528 (0.061 mm2, against the plan's 0.08 mm2) |

The device sums are printed by `tclsh tcl/area.tcl` from the netlists.
The drawn pfdcp is 2.3 times its device sum, against eight times for its
first, row-and-channel drawing (206 by 372 um). Its floorplan, matching
and wiring are described in `doc/layout.md`. The picture below is drawn
by `layout/picture.py` from the GDS that `make layout` builds.

![pfdcp layout](doc/pfdcp_layout.png)

### 2.2 Device counts

Device counts against the plan's budgets are listed below.

| Block | Devices | Plan budget |
|---|---|---|
| bias | 31 |  |
| injgen | 19 |  |
| replica | 30 |  |
| ring | 175 | 130 |
| divider | 92 | 70 |
| pfdcp | 219 | 160 |
| filter | 7 |  |
| window | 29 |  |
| outbuf | 14 |  |

The ring, the divider and pfdcp are over their budgets. The ring's plate
clamps add 40 devices and the divider's held toggle 5. pfdcp has not
been reduced since its common-mode and phase-window rework, and its
reset and window stacks are split in two so that up and dn load them
alike. The counts are of the schematic; the drawn pfdcp splits its wide
devices into units that LVS merges back.

## 3. Commands

The tests build the logic's co-simulation library and the Verilog-A
models, run the measurement tests, run the whole sign-off and print the
open items:

    bash .ci/setup && make check

`make layout` draws pfdcp into `build/layout/pfdcp.gds` with its picture,
`make extracted` writes the netlist that the benches simulate (Magic's
extraction through `signoff extract`, with parallel fingers folded),
and `signoff run signoff/pfdcp.toml` signs off the drawn block alone (DRC,
LVS, extraction and the detector gain row). `make check` runs both
sign-offs. `make BENCH CORNER=ss_hot` runs one bench at one corner (benches are listed
in section 6). `make osdi` compiles the model's Verilog-A with OpenVAF,
`make cosim` builds the logic and the pwin synchroniser alone for ngspice's d_cosim, `make logic-reset`,
`make logic-synth` and `make logic-unit` run the logic's Icarus reset test,
its Yosys mapping and its unit cases, `make crossings` runs the block
benches at the crossings of the ranges, `make loop-model` and `make swaps`
repeat the bring-up of the first loop, and `make plots` redraws the
figures in `doc/`.

Every ngspice run of the project's Tcl benches takes one of a few run
slots (`spicerun::slotted`), locks under `build/run_slots`, one for each
1.3 GB of the machine's memory and at most 16, because a loop deck holds
about 1 GB and the benches of three corners side by side ran a 23 GB
machine out of memory. The model fit's replica and pump decks are
shared runs (`spicerun::start_shared`, kept under `build/shared_runs`),
so the model bench and the loop bench's own fit run each of them once a
corner.

## 4. Tools

The project needs ngspice 45 with its vlnggen script, Verilator 5, Icarus
Verilog, OpenVAF, Yosys, Magic 8.3 with the kit's sky130A set-up, KLayout's
Python module (for the layout picture), Tcl 8.6, GNU make, g++, gnuplot, Python 3 with
numpy, scipy and matplotlib, and `signoff`, the sign-off command installed
on the design machines, which simulates every bench at the corners of the
specification and judges each row. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is
on the open-items list `signoff/pending`, which the tests print. The
locked limits `signoff/ilcm.limits.toml` are a copy of the specification's
table and are never edited here. `.ci/setup` installs the Debian and
Python packages and checks for the tools of the machine image.

## 5. Logic

The logic's ports are listed below. The bus is sampled on the rising
reference edge, and every output to the analog blocks comes from a
flip-flop.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | 50 MHz reference |
| rst_n | in | 1 | Asynchronous reset, active low, released synchronously |
| win_hi, win_lo | in | 1 each | vcp above the upper or below the lower window threshold |
| pwin | in | 1 | Detector error outside the phase window, sampled on the falling edge |
| fbt | in | 1 | Divider toggle, sampled on the falling edge |
| bus_addr, bus_wdata | in | 8 each | Register address and write data |
| bus_write, bus_read | in | 1 each | One-cycle strobes |
| bus_rdata | out | 8 | Read data, valid the cycle after bus_read |
| bias_en, cp_en, cp_hi, inj_en, preset | out | 1 each | Analog controls |
| band, nsel | out | 5, 2 | Band code, divide ratio (00 N = 12, 01 N = 14, 10 N = 16) |
| lock, lol_event | out | 1 each | Lock, and one cycle for each loss-of-lock event |

The register map is listed below.

| Address | Name | Access | Reset | Bits |
|---|---|---|---|---|
| 0x00 | ident | R | 0x1C | Identification constant |
| 0x01 | control | RW | 0x08 | 0 enable, 1 start, 3:2 nsel, 4 injection override, 5 injection value, 6 band override |
| 0x02 | status | R, W1C | 0x00 | 3:0 state, 4 lock, 5 loss of lock (sticky), 6 search fail, 7 time-out (sticky) |
| 0x03 | band | R | 0x10 | Band code on the outputs |
| 0x04 | band_set | RW | 0x10 | Band used under band override |
| 0x05 | trial_wait | RW | 125 | Trial wait after the preset, cycles |
| 0x06 | lock_count | RW | 32 | In-window cycles before injection and again before lock |
| 0x07 | fade_step | RW | 8 | Cycles for each duty step of a band fade |
| 0x08 | timeout | RW | 12 | Lock time-out in units of 256 cycles, 0 disables |
| 0x09 | lol_count | R, W clears | 0 | Loss-of-lock events, saturating |
| 0x0A | error | R, W1C | 0x00 | 0 unsupported N refused, 1 unmapped address |

A write of nsel = 11 leaves N unchanged and sets error bit 0. An unmapped
address reads as zero and sets error bit 1. The sequence, the search, the
lock rules and the band fade are described in `doc/logic.md`.

## 6. Blocks and benches

Each block is one subcircuit file. The table below gives its ports in
SPICE order.

| Block | File | Ports |
|---|---|---|
| bias | spice/bias.sp | vdd vss bias_en vbn vbp vbcp vbcmp vbring |
| injgen | spice/injgen.sp | vdd vss ref inj_en s1p s1n |
| ring | spice/ring.sp | vdd vss vbring vcp vcn band4 band3 band2 band1 band0 s1p s1n outp outn |
| divider | spice/divider.sp | vdd vss s1p s1n nsel1 nsel0 fb fbt |
| replica | spice/replica.sp | vdd vss ref refr |
| pfdcp | spice/pfdcp.sp | vdd vss refr fb vbn vbp vbcp cp_en cp_hi vcp vcn pwin |
| filter | spice/filter.sp | vss vcp vcn preset |
| window | spice/window.sp | vdd vss vcp vbcmp win_hi win_lo |
| outbuf | spice/outbuf.sp | vdd vss outp outn clk_out |
| ilcm | spice/ilcm.sp | vdd vss ref bias_en band4..band0 nsel1 nsel0 inj_en cp_en cp_hi preset clk_out fbt pwin win_hi win_lo |

The benches below are listed in `signoff/benches/` and run by `signoff`
at tt (27 C, 1.8 V), ss_hot (125 C, 1.71 V, high passives) and ff_cold
(-40 C, 1.89 V, low passives), the logic bench at tt only.

| Bench | Kind | Circuit | Figures |
|---|---|---|---|
| osc | deck | ring with divider, outbuf into 220 fF, idle injgen and the window's own trip points | cover_margin_pct, kvco at 600/700/800 MHz, band_step_max_pct, tuning error and window |
| ringstart | deck | ring from both common-mode states and from rest | start_cm_a_cycles, start_cm_b_cycles, start_zero_cycles |
| drift | deck | ring with its loads at band 10000 and vcp at vdd/2, at -40, 27 and 125 C | drift_pct |
| platecreep | deck, `benches/design.toml` | loaded ring at band 31, early against late frequency window | creep (no row, not in the sign-off) |
| detector | deck and Tcl | pfdcp into the filter, offsets -150 to +150 ps and +-500 ps | gain_error_pct, offset_ps, icp_error_pct |
| pwin | deck | pfdcp at offsets 0, 200, 350, 400 and 700 ps, read at the falling reference edge | pwin_0ps to pwin_m700ps |
| pwinsync | Tcl command | pfdcp at the pwin bench's offsets, its pwin into the logic's own synchroniser in d_cosim | sync_0ps to sync_0ps_again, pwin at each case, skew_ps |
| pumpstep | deck, `benches/design.toml` | pfdcp into the filter, cp_hi rising at a fixed offset | common-mode and differential step (no row, not in the sign-off) |
| pwinedge | deck, `benches/design.toml` | drawn pfdcp with fb bisected in offset on each side | pwin_early_ps, pwin_late_ps (no row, not in the sign-off) |
| divcount | deck | divider from a ring-like differential clock | n16, n14, n12, n16_850, fbt_ok, div_delay_ps |
| inject | Tcl command | injgen on the loaded ring at 800 MHz, one injection at -150 to +200 ps | correction_pct, pull at each offset, inj_width_ps, inj_delay_ps |
| buffer | deck | outbuf into 220 fF at 800 MHz | duty_pct, rise_ps, fall_ps, outbuf_mw |
| preset | deck | filter preset from a rail with the real pump | preset_settle_ns |
| thresholds | deck | window trip points on a slow ramp | vth_hi_up_v and the other trip points |
| align | Tcl command | ring, injgen, replica, divider and pfdcp at zero mistuning, N = 12, 14, 16 | align_N_ps, align_N_replica_ps, edge displacement and tuning error per N |
| model | Tcl command | fit of the behavioural loop at the corner, then its runs with the logic in d_cosim | lock_time_us, ramp_lol_events, jitter_ps, typical_mismatches |
| loop | Tcl command | whole transistor deck: short runs with the control held that find the settled state, the measured run released from a held start, and the step against the model fitted at the corner (the acquisition run from the presets with `make loop-acq`) | lock_cycles, phase_error_ps, spur_dbc, power_mw, step_error_pct, offset_drift_ps, settled_edge_disp_ps |
| logic | Tcl command | RTL around the typical model, and the Icarus reset test | failures, cases, search_fail_reported, reset_unknowns |

## 7. Open items

Every figure not yet met, and every part of the specification not built
yet, is a row of `signoff/pending`, which `make check` prints after the
sign-off. The parts still to build are the bring-up code, the logic's
flow and the datasheet. pfdcp is redrawn compact (2471 fF of wiring in
18331 um2), DRC clean and LVS matched, and its detector gain, phase
window and preset rows are met on the extraction at every corner except
the window's early side at ff_cold (pwin_outside_m350 reads 0 there, with
the threshold at 346.3 ps). A 0.5 um evaluation delay met it but was
taken back, because the loop deck's operating points failed at ss_hot
and ff_cold on its extraction (`doc/failures/pfdcp-pwin-late-margin.md`).
The replica is its own
schematic block. pfdcp's vbp is a diode line of its own, because the
detector's edges kicked the shared line that the ring's vbring is
mirrored from; with it and the trim set again the alignment was met at
all nine points on the extraction in (w), and the reference spur fell from
-14.87 to -36.29 dBc at tt (`doc/failures/pfdcp-bias-kick.md`). The
model fitted to the extraction locks within 12 us at every corner and
holds through the temperature ramp. The loop bench finds the transistor
loop's settled state with the control held and releases the measured
run from a held start. In the sign-off run (t) of CI it met lock,
static phase error (0.28, 5.81 and 0.28 ps), spur (-45.64, -35.97 and
-35.95 dBc) and power at every corner where they are rows, the settled
offset drift at tt and ff_cold (-0.59 and -0.41 ps) and the model
agreement at tt and ss_hot (11.77% and 14.36%). It missed the drift at
ss_hot (+7.06 ps against 2 ps), where the held rounds' zero lies at the
edge of the injection's hold range and the rounds end without it, and
the model agreement at ff_cold (37.46%), where the model's ring
moves 135 ps in the first cycle after the step and the transistors 60
ps (`doc/failures/loop-step-agreement.md`). The align bench lets a
point that still drifts run to 48 cycles, and at ss_hot N = 16 read
-19.13 ps after 48 cycles in (z). The
alignment at the crossings of the ranges misses on both sides of the
grid (-21.56 ps at ss, 1.71 V and -40 C, +40.68 ps at ff, 1.71 V and
125 C, N = 12), which the calibrated injection timing of the work that
follows is to take up (`doc/crossings.md`). The
jitter estimate, the band cover at slow devices with low passives and the ring's band lines without a low-pass
remain from before. The design review and the cases that cover it are in
`doc/design_review.rst`, the first loop's bring-up in
`doc/loop_bringup.md`, and each design failure met in `doc/failures/`.
Four faults are planted, each a patch in `tests/faults/` that the
sign-off applies to a copy: the divider's select literal (divcount), the
band search's comparison (logic bench's search-fail row), the ring's
bias diode length (the model's fitted parameters at tt), and in the
layout one finger of a common-mode input pair strapped to the other
input (LVS of `signoff/pfdcp.toml`).
