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

BENCH_TABLE

## 6. Open items

OPEN_ITEMS
