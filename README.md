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
of the injection path and of the divider's delay, so the counted ring edge
and the injection instant align at every N. A 5-bit MIM bank sets the band,
and a two-comparator window on the control voltage tells the logic when to
change it.

Every analog block is hand-written SPICE on the kit's nfet_01v8, pfet_01v8,
res_high_po and cap_mim_m3_1, with junction areas and estimated wire loads.
Nothing is drawn yet, so every figure below comes from the schematic.

## 1. Block diagram

```
 ref ─┬────────────────────────────────► injgen ──► NMOS switches across ring stage 1 (s1p, s1n)
      │                                                             │
      │  ┌──────────────────────────┐  up/dn   ┌──────────┐ vcp,vcn  ▼   ┌──────────────┐
      └─►│ pfdcp: ref replica delay │────────► │ filter + │────────────►│ ring, 4 stages│─ outp,outn ─► outbuf ─► clk_out
   fb ──►│ PFD, pump (x1 / x8), pwin│          │ presets  │──┐          │ 5-bit bands   │                     (200 fF)
      │  └──────────────────────────┘          └──────────┘  ▼          └──────┬───────┘
      │        ▲ vbn vbp vbcp                          ┌──────────┐           │ s1p, s1n
      │    ┌────────┐                                  │ window   │─ win_hi, win_lo ─┐
      │    │ bias   │─ vbring ─► ring                  └──────────┘                  ▼
      │    └────────┘                                                  logic (SV, ref clock, 8-bit bus)
      │                  ┌───────────────────────────────┐   fbt, pwin ──►  band[4:0] nsel[1:0] inj_en
      └──────────────────│ divider: TSPC /2, /6,7,8      │◄── s1p, s1n     cp_en cp_hi preset bias_en
                         └───────────────────────────────┘
```

## 2. Results

RESULTS_TABLE

## 3. Commands

The main job sets up the tools and runs the closed loop on transistors at
the typical corner:

    bash .ci/setup && make loop CORNER=tt

The tests run the measurement tests, the whole sign-off and print the open
items:

    make check

`make BENCH CORNER=ss_hot` runs one bench at one corner (benches are listed
in section 5), `make loop-model` runs the loop with every block behavioural,
`make swaps` repeats the loop with the blocks moved to transistors one at a
time, and `make plots` redraws the figures in `doc/` from the last runs.

## 4. Tools

The project needs ngspice, Tcl 8.6, GNU make, gnuplot (for the plots) and
`signoff`, the sign-off command installed on the design machines, which
simulates every bench at the corners of the specification and judges each
row. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failure is on the open-items list
`signoff/pending`, which the tests print. The locked limits
`signoff/ilcm.limits.toml` are a copy of the specification's table and are
never edited here.

## 5. Blocks and benches

Each block is one subcircuit file. The table below gives its ports in
SPICE order.

| Block | File | Ports |
|---|---|---|
| bias | spice/bias.sp | vdd vss bias_en vbn vbp vbcp vbcmp vbring |
| injgen | spice/injgen.sp | vdd vss ref inj_en s1p s1n |
| ring | spice/ring.sp | vdd vss vbring vcp vcn band4 band3 band2 band1 band0 s1p s1n outp outn |
| divider | spice/divider.sp | vdd vss s1p s1n nsel1 nsel0 fb fbt |
| pfdcp | spice/pfdcp.sp | vdd vss ref fb vbn vbp vbcp cp_en cp_hi vcp vcn pwin |
| filter | spice/filter.sp | vss vcp vcn preset |
| window | spice/window.sp | vdd vss vcp vbcmp win_hi win_lo |
| outbuf | spice/outbuf.sp | vdd vss outp outn clk_out |
| ilcm | spice/ilcm.sp | vdd vss ref bias_en band4..band0 nsel1 nsel0 inj_en cp_en cp_hi preset clk_out fbt pwin win_hi win_lo |

The behavioural blocks in `model/` have the same ports, under the block's
name with `_model` added. The benches are listed in `signoff/benches/`.

The benches below are listed in `signoff/benches/` and run by `signoff`
at tt (27 C, 1.8 V), ss_hot (125 C, 1.71 V, high passives) and ff_cold
(-40 C, 1.89 V, low passives).

| Bench | Kind | Circuit | Figures |
|---|---|---|---|
| osc | deck | ring with divider, outbuf into 220 fF, idle injgen and the window's own trip points | cover_margin_pct, f_mid_mhz, kvco at 600/700/800 MHz, band_step_max_pct, ring power |
| ringstart | deck | ring from both common-mode states and from rest | start_cm_a_cycles, start_cm_b_cycles, start_zero_cycles |
| detector | deck and Tcl | pfdcp into the filter, offsets -150 to +150 ps and +-500 ps | gain_error_pct, offset_ps, icp_error_pct |
| pwin | deck | pfdcp at offsets 0, 200, 350, 400 and 700 ps, read at the falling reference edge | pwin_0ps, pwin_200ps, pwin_400ps, pwin_700ps and their negatives |
| divcount | deck | divider from a ring-like differential clock | n16, n14, n12, n16_850, div_delay_ps, fbt_ok |
| inject | deck | injgen into a stage-1 load | inj_width_ps, inj_delay_ps |
| buffer | deck | outbuf into 220 fF at 800 MHz | duty_pct, rise_ps, fall_ps, outbuf_mw |
| preset | deck | filter preset from a rail with the real pump | preset_settle_ns, preset_residual_mv |
| thresholds | deck | window trip points on a slow ramp | vth_hi_up_v, vth_hi_down_v, vth_lo_up_v, vth_lo_down_v |
| align | Tcl command | ring, injgen, divider and pfdcp at zero mistuning, N = 12, 14, 16 | align_12_ps, align_14_ps, align_16_ps |
| loop | Tcl command | the whole transistor deck, closed | lock_cycles, phase_error_ps, spur_dbc, power_mw, seconds_per_cycle |

The loop bench first finds the band and control voltage for 800 MHz from
the loaded ring at the corner, then runs the closed loop from those presets
with the reference 1 ns behind the first fb edge. Injection is off for 40
reference cycles while the tracking loop pulls in, then injection and the
x8 pump are turned on for 30 cycles, and a 200 ps reference step is followed
by 25 more cycles. Lock is counted, and phase error, spur and power are
measured, over the cycles before the step. The logic's outputs are levels
through 1 kOhm, the reference comes through two inverters with 100 ps edges,
and clk_out drives 220 fF.

## 6. Open items

OPEN_ITEMS
