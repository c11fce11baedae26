# daeclk-ilcm logic: the stock OpenROAD flow

## 1. What the flow runs

The bench `flow` of the sign-off (`signoff/benches/flow.toml`) runs
`tclsh flow/run.tcl`, which takes the logic (`rtl/*.sv`, top
`ilcm_logic`) through the stock OpenROAD-flow-scripts at `$FLOW_HOME` for
the platform sky130hd, from synthesis to the final GDS, and then times
the routed layout at each corner alone. `make flow` runs it at tt
(`signoff sim signoff/ilcm.toml flow --corner tt`).

| Step | What it does |
|---|---|
| Flow | `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=<run folder> NUM_CORES=1`, the stock targets from synthesis to `6_final.odb`, `6_final.spef` and `6_final.gds`, in `$SIGNOFF_DIR` under the sign-off and in `build/flow` by hand; the ORFS folders there are cleared first |
| Synthesis | Yosys with the slang frontend (`SYNTH_HDL_FRONTEND = slang`), the stock ABC speed script at 20 ns, mapped with the typical Liberty |
| Floorplan, placement | 40% core utilisation, aspect ratio 1, placement density 0.60; `flow/pad.tcl` pads sky130_fd_sc_hd__conb_1 by one site either side before each legalisation (the kit's npc.2 rule, `signoff help closing`) |
| Clock tree, repair | the stock tree; its own repair skipped (`SKIP_CTS_REPAIR_TIMING = 1`); `flow/post_cts.tcl` (POST_CTS_TCL) sets `::clock_tree_built 1`, reads the SDC again from `ILCM_SDC_FILE` (the flow unsets SDC_FILE by then), runs `repair_timing_helper` on both corners with 0.1 ns setup and hold margins, and legalises |
| Route | the stock global and detailed route and antenna repair, one thread |
| Timing | `flow/sta.tcl`, one openroad session for each corner: `6_final.odb`, its `6_final.spef`, one corner's Liberty, the SDC with the tree built (propagated clock, 5% derates); worst slack of every max check (setup, recovery, the bounds of the asynchronous inputs, the output budgets) and every min check (hold, removal) |
| Power | the same session on the typical Liberty, with `set_power_activity -input -activity 0.1` |

The figures come from the flow's own reports and logs and from the
timing sessions' reports, which `flow/reports.tcl` reads
(`tests/test_flow.tcl` holds its cases): `synth_stat.txt` (cells and
area), `5_route_drc.rpt` with the last violation count of `5_2_route.log`,
which must agree (route violations), and the last `check_antennas` lines
of `5_2_route.log` (antenna violations). A flow that stops, or a report
that is missing or can't be read, prints no figure and fails the bench.
OR_SEED is not set: on one thread the flow repeats itself, and the run by
hand and the run through the sign-off below gave the same figures to the
last digit.

## 2. Corners and Liberty

The IP is used at 1.71 to 1.89 V and -40 to 125 C. The kit has no
Liberty at 1.71 V or at 125 C, so each corner is the view that bounds the
range (`flow/config.mk`, CORNERS = slow fast).

| Corner | Liberty (`$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib`) | Why |
|---|---|---|
| slow | sky130_fd_sc_hd__ss_n40C_1v60.lib | ss at 1.60 V, 0.11 V under the lowest supply. At 1.60 V the cells are slower cold than hot: on the unplaced netlist of `benches/logic/synth.tcl` the worst register path arrives at 14.99 ns with it against 14.33 ns with ss_100C_1v60, so -40 C is the slow end and 125 C lies on the fast side of 100 C |
| fast | sky130_fd_sc_hd__ff_n40C_1v95.lib | ff at 1.95 V, 0.06 V over the highest supply, cold: the shortest register-to-register hold path of the ff views (0.18 ns of hold slack against 0.20 ns with ff_100C_1v95, same netlist) |
| typical | sky130_fd_sc_hd__tt_025C_1v80.lib | synthesis (the platform's LIB_FILES) and the power estimate |

The flow extracts one parasitic set (OpenRCX with the platform's rules),
and each corner is timed with it.

## 3. Constraints

`flow/constraint.sdc` holds the 50 MHz reference on `clk` (20 ns, 80 ps
edges as in the benches) and the 5% derates (`set_timing_derate -early
0.95`, `-late 1.05`, on cells and nets). The analog blocks time their
lines from ref, which is the clk pin itself, so each delay counts from the
clock edge at the pin and the tree's latency is timed on top of it. The
delays and the figures they come from are listed below.

| Pins | Constraint | Value (ns) | Source |
|---|---|---|---|
| pwin | input delay -max, falling-edge synchroniser | 1.744 | latest set of the window flag in lock: replica delay 697.4 ps at ss_hot (model bench, `doc/model.md` section 5) plus the 46.1 ps by which the committed fit on the extracted pfdcp exceeds it at tt (576.1 ps, `model/typical_params.txt`), the 350 ps threshold that the pwin rows hold (346.3 ps at ff_cold by pwinedge, note (y) of the run history in `doc/loop.md`, section 8), the 550 ps UP/DN overlap of the detector bench at ss_hot (run history in `doc/loop.md`, section 8) and 100 ps for the flag's latch and inverter |
| pwin, fbt | input delay -min | -0.285 | earliest clear: replica delay 415.3 ps at ff_cold less the 700 ps largest fb offset of the pwin and pwinsync benches; the benches' driver skew (skew_ps of `benches/pwinsync.tcl`) is calibrated out before their offsets, so it enters no delay |
| fbt | input delay -max, falling-edge synchroniser | 6.094 | fb edge at most 743.5 + 350 ps after ref in lock (the replica copies the injection and `div_delay_ps` of `benches/divcount.sp`, 178.4 to 295.4 ps), and fbt steady a quarter of the fb period (5 ns) later, where divcount reads it for fbt_ok |
| pwin, fbt | driving cell | inv_1 | pfdcp's output inverter 0.84/1.68 um, the toggle's output stage 0.84/1.26 um |
| win_hi, win_lo | input transition; set_max_delay -ignore_clock_latency; set_false_path -hold | 17; 20 | asynchronous comparators (edges of about 17 ns, `spice/window.sp`) into two-flop synchronisers: a bound of one period and no hold relation |
| rst_n | set_max_delay -ignore_clock_latency; set_false_path -hold | 2 | asserts asynchronously and reaches only the reset synchroniser, whose second flop resolves a late release; a bound of a tenth of a period, no removal relation. The release of every other register is timed (recovery, removal) from rst_sync_n |
| bus inputs | input delay -max / -min | 8.0 / 0.0 | a host on the same reference moving the bus after its rising edge (`benches/logic/ilcm_host.sv`); no bench times it, so the host gets 40% of the period |
| bus_rdata | output delay -max / -min | 8.0 / 0.0 | the same budget for the host's capture |
| analog outputs | output delay -max | 0.0 | settled by the next reference edge, where the injection generator (pulse from 119 ps after ref at ff_cold, inject bench) and the pump act |
| bias_en, band, nsel, cp_en, cp_hi, preset, lock, lol_event | output delay -min | -0.35 | no earlier than the logic benches put each line: d_cosim's 300 ps clock-to-output and half of the 100 ps bridge edge (`tcl/cosim.tcl`) |
| inj_en | output delay -min | -0.499 | after the end of its own edge's injection pulse at ss_hot: inj_delay_ps 357.7 plus half of inj_width_ps 282.6 (`doc/failures/inject-bench-stand-in.md`) |
| outputs | load | 0.010 to 0.445 pF | gate area on each line at 8.33 fF/um2 with the netlists' wire estimates, plus 10 fF of wire to the block; preset drives the filter's 340 um of switch gate (0.445 pF) |

## 4. Results

Run: `signoff sim signoff/ilcm.toml flow --corner tt --out
build/flow-sim`, run of 2026-12-26 on the working tree (commit not known
yet). The run by hand (`tclsh flow/run.tcl`, `build/flow`) gave the same
figures.

| Row | Figure | Limit | Value | Status |
|---|---|---|---|---|
| flow_drc | flow.route_violations | at most 0 | 0 | met |
| flow_antenna | flow.antenna_violations (pins; 0 nets) | at most 0 | 0 | met |
| setup_slow | flow.setup_slack_slow_ns | at least 0 | 1.9807 ns | met |
| hold_slow | flow.hold_slack_slow_ns | at least 0 | 0.1571 ns | met |
| setup_fast | flow.setup_slack_fast_ns | at least 0 | 1.9714 ns | met |
| hold_fast | flow.hold_slack_fast_ns | at least 0 | 0.1253 ns | met |
| (no row) | flow.setup_slack_typical_ns, hold_slack_typical_ns | | 1.9833, 0.1725 ns | |

The setup figure at both corners is the rst_n bound (2 ns against 0.46
ns at slow). The worst clocked setup path is fbt into its falling-edge
synchroniser, 3.86 ns at slow and 4.01 ns at fast, and the worst register
path 4.61 ns at slow (timer). The worst hold check is the removal of
rst_sync_n at the timer registers, 0.16 ns at slow and 0.13 ns at fast;
the worst data hold at fast is a bus input, 0.15 ns. The clock tree has
two buffer levels, 0.81 to 0.92 ns of latency at slow and 0.30 to 0.34 ns
at fast.

| Figure | Value |
|---|---|
| Synthesised cells (synth_cells) | 948 (147 dfrtp_1, 17 dfstp_1, 4 dfrtn_1) |
| Synthesised area (synth_area_um2) | 9325.2 um2 |
| Cells after the flow, fill and taps aside (final_cells) | 1045 (17 clock buffers, 15 clock inverters, 119 repair buffers among them) |
| Their area (final_area_um2) | 10752 um2, 48.9% of the core |
| Die (die_area_um2) | 23927 um2, 154.69 by 154.69 um |
| Core (core_area_um2) | 22778 um2 |
| Power at 50 MHz, typical Liberty (logic_power_mw) | 0.7596 mW: internal 0.5541, switching 0.2055, leakage 0.000005 |

The power assumes 0.1 transitions a reference cycle on every data input,
propagated through the logic by OpenSTA, with the clock toggling twice a
cycle; the clock network and the registers' clock pins take 90% of it, so
the estimate hardly depends on that activity. In lock most of the logic
holds still, so the data part is an upper estimate.

Yosys's plain mapping in `benches/logic/synth.tcl` gives 848 cells and
8315 um2. The flow's own synthesis was tried with the settings below
(synthesis alone, 2026-12-26), and the stock speed script gave the fewest
cells; `SYNTH_ARGS = -noabc` did not help.

| Synthesis | Cells | Area (um2) |
|---|---|---|
| ABC speed script (the default, used) | 948 | 9325 |
| speed, SYNTH_ARGS = -noabc | 1002 | 9702 |
| speed, no adder map | 1025 | 9465 |
| ABC area script | 1185 | 9418 |
| area script, -noabc | 1344 | 10013 |
| area script, no adder map | 1182 | 9000 |

## 5. Run time

| Run | Flow wall | Flow processor | Bench wall | Bench processor |
|---|---|---|---|---|
| `signoff sim ... flow --corner tt` | 5.55 min | 5.57 min | 5.60 min | 5.61 min |
| `tclsh flow/run.tcl` by hand | 6.14 min | 6.15 min | 6.19 min | 6.20 min |

Processor time is that of every process under the bench (the children's
user and system time), on one core. The route takes most of it: in the
sign-off run the flow's steps logged 304 s, of which the global route
took 76 s and the detailed route 198 s. The bench's limit is 30 minutes,
for a loaded machine.

## 6. Notes

- The comparators' 17 ns edges are over the Liberty's 1.5 ns transition
  limit at the input buffers of win_hi and win_lo, which the flow can't
  repair (two slew violations in its repair logs and in each timing
  report). Timing through them is extrapolated and bounded by the one
  period of the set_max_delay. A Schmitt input or a faster output stage on
  the window is the analog side's remedy; no row judges slew.
- The outputs reach their pins 1.9 to 3.2 ns after the reference edge at
  slow and 0.64 to 0.94 ns at fast, against the 350 ps that the logic
  benches assume (`tcl/cosim.tcl`). At fast, cp_hi and cp_en change within
  the pump's charge packet of that edge (refr less the window, to the
  reset after the overlap); the pumpstep bench raises cp_hi mid-cycle, so
  a packet cut by cp_hi is not simulated, and no constraint holds it off.
- The flow's own timing in its two-corner session (`6_report.json`,
  setup 1.98 ns, hold 0.12 ns worst) is not the figure of the rows; the
  rows read each corner alone.
