# daeclk-ilcm datasheet

@generated@

## 1. Description

daeclk-ilcm is an injection-locked clock multiplier on SKY130 at 1.8 V.
It takes a 50 MHz reference and delivers 600, 700 or 800 MHz (N = 12, 14
or 16) as the sampling clock of an 8-bit converter whose inputs reach
40 MHz. Every rising reference edge fires a short pulse that shorts the
first stage of a four-stage pseudo-differential ring, so the ring's phase
is reset to the reference once per period. A charge-pump tracking loop,
built around a fully differential, fully symmetrical three-state
phase-frequency detector, holds the ring's free-running frequency at N
times the reference, so each injection has little to correct. The
detector's reference input passes through a replica of the injection
path and of the divider's delay, so the counted ring edge and the
injection instant align at every N. A 5-bit MIM bank sets the band, and
a two-comparator window on the control voltage tells the logic when to
change it.

Every analog block is hand-written SPICE on the kit's nfet_01v8,
pfet_01v8, res_high_po and cap_mim_m3_1, with junction areas and
estimated wire loads. The detector and charge pump (pfdcp) is drawn in
Magic from the kit's device generators, and every bench that holds it
simulates its capacitance extraction with each transistor's parallel
fingers folded into one instance. The other blocks are simulated as
schematics. The ring's unstarved current comes from a
threshold-difference reference whose mirror into the ring falls with
temperature, so the ring drifts by 2 to 6% over -40 to 125 C. The logic
is SystemVerilog on sky130_fd_sc_hd, clocked at the
reference. It sequences the start-up, searches the band, detects lock and
steps the band as the die drifts, behind an 8-bit register bus. A
behavioural loop, fitted at each corner from short transistor runs,
carries the cold start, the temperature ramp and the jitter estimate,
with the logic running in it through d_cosim.

## 2. Block diagram

The blocks and their signals are shown below.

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

## 3. Pins

The analog top level `ilcm` (spice/ilcm.sp) has the pins below. The
control inputs are driven by the logic, and the transistor benches drive
them as levels through 1 kOhm.

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V supply and ground |
| ref | in | 50 MHz reference |
| bias_en | in | Bias on |
| band4 to band0 | in | Band code, a higher code is faster |
| nsel1, nsel0 | in | Divide ratio (00 N = 12, 01 N = 14, 10 N = 16) |
| inj_en | in | Injection on |
| cp_en, cp_hi | in | Charge pump on, pump at x8 |
| preset | in | Filter preset |
| clk_out | out | Output clock into the converter's 200 fF clock input |
| fbt | out | Divider toggle, alternates once per reference cycle in lock |
| pwin | out | Detector error outside the phase window |
| win_hi, win_lo | out | vcp above the upper or below the lower window threshold |

The logic core has the ports below. The bus is sampled on the rising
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
| band, nsel | out | 5, 2 | Band code, divide ratio |
| lock, lol_event | out | 1 each | Lock, and one cycle for each loss-of-lock event |

Each analog block is one subcircuit file, with the ports below in SPICE
order.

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

## 4. Register map

@register_map@

## 5. Operating conditions

The IP is specified over the conditions below.

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.71 | 1.8 | 1.89 | V |
| Junction temperature | -40 | 27 | 125 | C |
| Reference frequency | | 50 | | MHz |
| Output frequency (N = 12, 14, 16) | 600 | | 800 | MHz |
| Load on clk_out | | 200 | | fF |

Every row is judged at the three corners below. The benches load clk_out
with 220 fF, the converter's input and its wiring.

| Corner | Process | vdd (V) | Temperature (C) | Passives |
|---|---|---|---|---|
| tt | typical | 1.8 | 27 | typical |
| ss_hot | slow | 1.71 | 125 | high |
| ff_cold | fast | 1.89 | -40 | low |

Some rows hold at the crossings of the ranges as well (typical devices at
-40 and 125 C, slow devices at -40 C, fast devices at 125 C and 1.71 V),
and their figures are given beside the corner they are run from.

## 6. Electrical characteristics

@characteristics@

The source column gives the netlist that made each figure. A transistor
figure is "schematic", or "extracted pfdcp" where the bench holds the
drawn detector and pump, whose extraction it then simulates with every
other block on its schematic. "model" is the behavioural loop fitted at
the corner to the transistor blocks, and "RTL" the logic's SystemVerilog.
Jitter is an estimate from simulated sensitivities and device noise,
never a measured jitter.

@plot tuning@

## 7. Jitter budget

@jitter@

The terms are added as powers over 10 kHz to 25 MHz at 800 MHz. The ring
term is the free-running ring's noise shaped by the injection's
high-pass, the reference is a 50 MHz source at -150 dBc/Hz multiplied by
N, the loop term is the filter's and the pump's noise through the ring's
gain, and the outbuf term is the buffer's own edge noise.

@plot noise@

## 8. Power

@power@

## 9. Area

@area@

The ring, the divider and pfdcp are over their device budgets. The
ring's plate clamps add 40 devices and the divider's held toggle 5.
pfdcp's reset and window stacks are split in two so that up and dn load
them alike. The drawn pfdcp splits its wide devices into units that LVS
merges back, and its floorplan, matching and wiring are described in
`doc/layout.md`.

@plot layout@

## 10. Start-up sequence

A write of the control register with enable and start set runs the
sequence below. Clearing enable returns the logic to idle with every
analog output off. The outputs and the exit condition of each state are
given in the table below.

| Code | State | bias_en | cp_en | preset | inj_en, cp_hi | Leaves after |
|---|---|---|---|---|---|---|
| 0 | idle | 0 | 0 | 0 | 0 | enable and start |
| 1 | bias | 1 | 0 | 0 | 0 | 100 cycles (2 us) |
| 2 | preset | 1 | 1 | 1 | 0 | 5 cycles (100 ns) |
| 3 | trial | 1 | 1 | 0 | 0 | trial_wait + 1 cycles, then the window is read |
| 4 | track | 1 | 1 | 0 | 0 | lock_count consecutive cycles with pwin low |
| 5 | inject | 1 | 1 | 0 | 1 | lock_count more consecutive cycles with pwin low |
| 6 | locked | 1 | 1 | 0 | 1 | a window trip or a loss of lock |
| 7 | fade | 1 | 1 | 0 | 1 | 256 fade steps, then 64 cycles of resettle |
| 8 | fail | 1 | 0 | 0 | 0 | a new start |

With the default register settings a trial takes 131 cycles (2.62 us),
the band search at most six trials (15.7 us), and the path from start to
lock through a single trial 295 cycles plus the synchroniser delays
(5.9 us). The specification allows 40 us from cold start to lock.

@cold_start@

@plot lock@

## 11. Known limitations

@limitations@

## 12. Verification

Every figure of section 6 comes from a bench of `signoff/benches/`,
run by `signoff` at each corner. The benches are listed below.

| Bench | Kind | Circuit | Figures |
|---|---|---|---|
| osc | deck | ring with divider, outbuf into 220 fF, idle injgen and the window's own trip points | cover_margin_pct, kvco at 600/700/800 MHz, band_step_max_pct, tuning error and window |
| ringstart | deck | ring from both common-mode states and from rest | start_cm_a_cycles, start_cm_b_cycles, start_zero_cycles |
| drift | deck | ring with its loads at band 10000 and vcp at vdd/2, at -40, 27 and 125 C | drift_pct |
| detector | deck and Tcl | pfdcp into the filter, offsets -150 to +150 ps and +-500 ps | gain_error_pct, offset_ps, icp_error_pct |
| pwin | deck | pfdcp at offsets 0, 200, 350, 400 and 700 ps, read at the falling reference edge | pwin_0ps to pwin_m700ps |
| pwinsync | Tcl command | pfdcp at the pwin bench's offsets, its pwin into the logic's own synchroniser in d_cosim | sync_0ps to sync_0ps_again, pwin at each case, skew_ps |
| divcount | deck | divider from a ring-like differential clock | n16, n14, n12, n16_850, fbt_ok, div_delay_ps, div_mw |
| inject | Tcl command | injgen on the loaded ring at 800 MHz, one injection at -150 to +200 ps | correction_pct, pull at each offset, inj_width_ps, inj_delay_ps |
| buffer | deck | outbuf into 220 fF at 800 MHz | duty_pct, rise_ps, fall_ps, outbuf_mw |
| preset | deck | filter preset from a rail with the real pump | preset_settle_ns |
| thresholds | deck | window trip points on a slow ramp | vth_hi_up_v and the other trip points |
| align | Tcl command | ring, injgen, replica, divider and pfdcp at zero mistuning, N = 12, 14, 16 | align_N_ps, align_N_replica_ps, edge displacement and tuning error per N |
| model | Tcl command | fit of the behavioural loop at the corner, then its runs with the logic in d_cosim | lock_time_us, ramp_lol_events, jitter_ps, typical_mismatches |
| loop | Tcl command | whole transistor deck: short runs with the control held that find the settled state, the measured run released from a held start, and the step against the model fitted at the corner | lock_cycles, phase_error_ps, spur_dbc, power_mw, step_error_pct, offset_drift_ps, settled_edge_disp_ps |
| logic | Tcl command | RTL around the typical model, with the C bring-up code in two cases, and the Icarus reset test | failures, cases, search_fail_reported, reset_unknowns |
| flow | Tcl command | the logic through the stock OpenROAD flow on sky130hd, timed at the slow and fast corners alone with a 5% derate (`doc/flow.md`) | route_violations, antenna_violations, setup and hold slack at each corner, synth_cells, synth_area_um2, logic_power_mw |

The design benches of `benches/design.toml` have no row and are not part
of the sign-off. They are listed below.

| Bench | Circuit | Figures |
|---|---|---|
| platecreep | loaded ring at band 31, early against late frequency window | creep |
| pumpstep | pfdcp into the filter, cp_hi rising at a fixed offset | common-mode and differential step |
| pwinedge | drawn pfdcp with fb bisected in offset on each side | pwin_early_ps, pwin_late_ps |

The make targets below build the views and run the benches outside the
sign-off.

| Target | Action |
|---|---|
| `make layout` | Draws pfdcp into build/layout/pfdcp.gds, with its picture |
| `make extracted` | Writes the netlist that the benches simulate (Magic's extraction through `signoff extract`, parallel fingers folded) |
| `make BENCH CORNER=ss_hot` | Runs one bench at one corner |
| `make osdi`, `make cosim` | Compile the model's Verilog-A with OpenVAF, and build the logic and the pwin synchroniser alone for d_cosim |
| `make logic-reset`, `make logic-synth`, `make logic-unit` | The logic's Icarus reset test, Yosys mapping and unit cases |
| `make crossings` | The block benches at the crossings of the ranges |
| `make loop-acq` | The loop bench with the transistor acquisition run from the presets |
| `make loop-model`, `make swaps` | The behavioural loop, and one block after another on transistors |
| `make model-typical` | Fits the typical model parameters at tt |
| `make flow` | The logic's flow bench at tt |
| `make bringup-test` | The bring-up code's host test program on the register model |
| `make datasheet RUN=... RUN_NAME=...` | This datasheet, the README's results and the plots from one sign-off run |

`signoff run signoff/pfdcp.toml` signs off the drawn block alone (DRC,
LVS, extraction and the detector gain row), and `make check` runs both
sign-offs. Every ngspice run of the project's Tcl benches takes one of a
few run slots (`spicerun::slotted`), locks under `build/run_slots`, one
for each 1.3 GB of the machine's memory, because a loop deck holds about
1 GB and the benches of three corners side by side ran a 23 GB machine
out of memory. The runs take at most one slot a core, and the runs of
the priority queues two more, since 16 runs at once on 8 cores spent
40 to 55% more processor time on the same decks, and outside the top
queue a run starts only while fewer ngspice processes run than the
machine has cores. The model, inject and pwinsync benches' runs, short
and against time-outs of 60, 20 and 15 minutes, go before all others.
The loop and align benches' runs, which follow one another and set the
sign-off's length, go next, and the rest wait while one of them waits.
Among the rest, a run whose folder holds no slot goes before the runs
of folders that hold one. The model bench and the loop bench's own fit
each run the fit's replica and pump decks, since benches share no
results.

Four faults are planted, each a patch in `tests/faults/` that the
sign-off applies to a copy: the divider's select literal (divcount), the
band search's comparison (the logic bench's search-fail row), the ring's
bias diode length (the model's fitted parameters at tt), and in the
layout one finger of a common-mode input pair strapped to the other
input (LVS of `signoff/pfdcp.toml`).
