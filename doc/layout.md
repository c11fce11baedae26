# Detector and pump layout

## 1. Design

pfdcp is drawn in Magic from the kit's device generators
(`magic::gencell_makecell` of `sky130_fd_pr__nfet_01v8`, `pfet_01v8`,
`res_high_po_0p35`, `res_high_po_1p41` and `cap_mim_m3_1`) by
`layout/pfdcp.tcl`. The script holds cells and a floorplan. A cell is a
table of devices and a table of straps in its own coordinates, and the
floorplan places the cells and lists the straps between them as
coordinates (net, layer, start, end). The procedures read these tables,
call the generator for each device and paint each strap, so no place or
track is searched for. `make layout` writes `build/layout/pfdcp.gds`
and its picture, and `doc/pfdcp_layout.png` is drawn from the same GDS
by `$PYTHON_EXE layout/picture.py build/layout/pfdcp.gds
doc/pfdcp_layout.png 900`.

Every row has the same section. A ground rail lies over a substrate tap
strip that is contacted along its whole length, the n devices stand
above it with their gate pads facing up, the p devices stand above the
gap with their gate pads facing down, and a supply rail lies over an
n-well tap strip. A source or drain strip on its own rail is tied to it
in metal 1, and every other strip and gate is reached through a via.
The drains of a gate's n and p devices are joined in metal 2 across the
gap, and an inverter's two gates share one poly. Metal 2 carries the
straps inside a cell, metal 3 the tracks along a row and metal 4 the
drops between rows.

## 2. Floorplan

The rows are listed below from the top. The UP half of every matched
row lies left of the axis and the DN half right of it.

| Row | Height (um) | Contents |
|---|---|---|
| Detector | 9.0 | Each half in signal order from the block edge: splitter, master latch, buffer, slave latch. The reset gate on the axis |
| Front | 9.0 | The window's NAND on the axis, each half's four pump drivers and its half of the reset gate's tails, the window body beside the DN tail |
| Switch | 9.0 | Steering switches under their drivers, x8 source switches, the cp_hi inverter |
| Source array | 2 x 13.75 | Pump sources in two rows of sixteen units between dummy units |
| Sink rows | 2 x 11.4 | Sinks on the axis between dummy units, each half's x8 follower tail, the two MIM reservoirs at the ends |
| Follower row | 19.0 | Each half's dump follower, its x1 tail and x8 switch |
| Common-mode amplifier | 19.0 | Each half's input pair, tails, split loads and preset pulls, the two preset comparators outside them |
| Resistors | 26 | vdd/2 divider and the two degeneration resistors |
| Bias | 19.0 | Pump reference and mirror, follower bias, off-state devices and their inverters |

The first drawing's box was 206 by 372 um, and section 5 gives the new
one.

## 3. Matching

The two halves of the detector, front, switch, follower and amplifier
rows are the same cells placed as mirror images, with the UP nets
renamed to their DN partners. The reset gate's NAND and NOR stacks and
the window NAND's n stack are each split into two stacks of half width,
one with the UP input on top and one with the DN input on top, so up and
dn (and upb and dnb) drive the same devices. Inputs that cross the axis
to the other half's devices run on their own tracks one pitch apart, at
equal length, because mirrored tracks would meet on the axis. The same
holds for the pump outputs, which join a p switch of one half to an n
switch of the other.

The pump sources are 32 units of 10.75/1 um with four fingers, in the
pattern below. The right half of each row is the left half mirrored with
UP and DN exchanged, and the lower row exchanges them again, so every
group's centroid lies on the axis. A dummy unit of the same size closes
each row.

| Row | Units from left to right |
|---|---|
| upper | D A8 B8 A8 B8 A8 B8 A8 A1 B1 B8 A8 B8 A8 B8 A8 B8 D |
| lower | D B8 A8 B8 A8 B8 A8 B8 B1 A1 A8 B8 A8 B8 A8 B8 A8 D |

A1 and B1 are the x1 sources of UP and DN (tsu, tsd), A8 and B8 their x8
extensions (tsu8, tsd8). The sinks are four units of 5/1 um with two
fingers, A B in the upper row and B A in the lower, between dummy units
of the same size. Each common-mode input pair is four units of 8/0.5 um
in the order A B B A (vcp or vcn against vref), each unit with its own
gate strap, and the two pairs are mirror images. The amplifier's loads
are split between the halves.

## 4. Rails, guard ring and pins

Every rail is 0.48 um of metal 1 over its tap strip. The ground rails run
out to ground spines in metal 2 at both block edges, and the supply rails
step up to supply spines in metal 3 outside them, each spine 1 um wide.
A substrate ring, tapped along its whole length, encloses the pump from
the front row's ground rail to the follower row's, and both MIM
reservoirs lie inside it beside the sinks. Each reservoir's bottom plate
is strapped to the ground rail next to it.

The pins are metal-4 squares named as the ports, listed below.

| Pin | Place |
|---|---|
| refr, fb | On the splitter's input track, at each end of the detector row |
| vbn | On the master latch's tail track |
| vbp | On its riser beside the DN buffer |
| vcp, vcn | On each output's drop beside its steering switch |
| pwin | On the window's output inverter |
| cp_hi | On its riser beside the x8 switches |
| vbcp, cp_en | In the bias row, beside the pump reference and its inverter |
| vdd, vss | On the spines at the top left corner |

## 5. Wiring

The wiring figures come from the capacitance extraction of the sign-off
run `signoff run signoff/pfdcp.toml` on commit ec0ffd8, read by
`tclsh layout/wiring.tcl` from `build/signoff/pfdcp/netlists/pfdcp.spice`
(the netlist that the sign-off leaves there) and the size line of
`build/layout/pfdcp.log`. A net's figure is the sum of every extracted
capacitor on it, coupling included. The twenty largest nets, supplies
left out, are the following.

| Net | Wiring (fF) |
|---|---|
| vpcm | 320.5 |
| vbf | 192.9 |
| tsd8 | 116.2 |
| tsu8 | 113.6 |
| vbp | 80.5 |
| cmhi | 75.7 |
| dumpn | 65.3 |
| dumpp | 64.1 |
| vbn | 57.4 |
| fpt8 | 43.8 |
| fnt8 | 43.7 |
| cp_hi | 36.6 |
| tsd | 32.6 |
| tsu | 31.8 |
| cmdown | 30.9 |
| vcn | 29.8 |
| vcp | 29.2 |
| rst | 27.4 |
| cmupb | 25.4 |
| vnb | 24.2 |

Most of them are bias and pump nets that span the arrays. The UP and DN
nets are listed side by side below.

| UP net | fF | DN net | fF | Difference (fF) |
|---|---|---|---|---|
| up | 17.6 | dn | 17.2 | +0.5 |
| upb | 19.2 | dnb | 19.9 | -0.7 |
| refp | 16.5 | fbp | 16.6 | -0.0 |
| refn | 17.7 | fbn | 17.7 | +0.0 |
| xdffref_m | 9.3 | xdfffb_m | 9.3 | +0.0 |
| xdffref_mb | 12.1 | xdfffb_mb | 12.1 | -0.1 |
| xdffref_s | 3.4 | xdfffb_s | 3.4 | +0.0 |
| xdffref_sb | 11.2 | xdfffb_sb | 11.2 | -0.0 |
| upn | 3.1 | dnn | 3.1 | +0.0 |
| upbn | 3.5 | dnbn | 3.6 | -0.0 |
| upp | 3.3 | dnp | 3.3 | -0.0 |
| upbp | 3.0 | dnbp | 3.2 | -0.1 |
| tsu | 31.8 | tsd | 32.6 | -0.8 |
| tku | 11.0 | tkd | 11.0 | +0.1 |
| vcp | 29.2 | vcn | 29.8 | -0.5 |
| dumpp | 64.1 | dumpn | 65.3 | -1.2 |

The total wiring capacitance is 2471 fF (1014 capacitors). The bounding
box is 111.4 by 164.5 um, 18325 um2.

The first drawing carried 4360 fF of wiring in a box of 206 by 372 um,
with 70.3 fF on up, 69.8 fF on dn and about 60 fF on each master node.
An inverter's node now carries 1.2 to 3.6 fF (the splitters' a and b,
the slave input s, the pump driver outputs and the window's delay
nodes). The nodes across a split-gate cell carry 9 to 12 fF (m, mb and
sb), and the clock lines refp and refn, which reach the pass gates of
both latches, 16.5 to 17.7 fF. up, dn, upb and dnb carry 17 to 20 fF,
because each reaches the reset gate on the axis, the window NAND and two
pump drivers in the next row. The reset lines are the longest logic
nets (rst 27.4 fF, rstb 21.3 fF), since they reach all four latches,
and they hold UP and DN together longer than the schematic did
(section 6).

## 6. Sign-off

`signoff run signoff/pfdcp.toml` checks the drawn block alone: the
kit's KLayout deck and Magic's full rules, an LVS match by Magic and
netgen, a capacitance-only extraction, and the specification's pd_gain
row on the detector bench with the extracted block (bias generator and
filter schematic as fixtures). The run on commit ec0ffd8 gave the
results below.

| Check | Result |
|---|---|
| DRC (KLayout deck and Magic's full rules) | no violation |
| LVS (Magic and netgen) | match |
| Layout fault `tests/faults/cmamp-finger-swapped.patch` | LVS fails with it applied |
| Extracted wiring | 2471 fF |
| pd_gain | met at every corner (table below) |

The detector bench gives the figures below on the extraction at each
corner (same run). The limit on the gain error is 20%.

| Corner | Gain error (%) | Offset (ps) | UP/DN overlap (ps) | UP/DN skew (ps) | Pump current error (%) | Power (uW) |
|---|---|---|---|---|---|---|
| tt | 2.92 | +2.25 | 445 | 1.30 | 5.92 | 592 |
| ss_hot | 4.32 | +2.26 | 550 | 1.50 | 11.52 | 597 |
| ff_cold | 1.89 | +2.44 | 386 | 1.14 | 9.60 | 561 |

The overlap is two and a half times the schematic's 176 ps at tt,
because rst and rstb reach all four latches (section 5). The phase
window's two long delay inverters are therefore drawn at L = 0.53 um in
place of 0.38 um, which puts its threshold back between 200 and 350 ps
(`doc/failures/pfdcp-layout-redraw.md`). The pwin readings on the
extraction of commit ec0ffd8 are listed below, from single runs of the
pwin deck at each corner. The deck as committed stops on a missing node
(`v(ref)`), so these runs used copies of the sign-off's generated decks
with that node named `ref_src`.

| Offset (ps) | 0 | +-200 | +-350 | +-400 | +-700 | 0 again |
|---|---|---|---|---|---|---|
| tt | 0 | 0, 0 | 1, 1 | 1, 1 | 1, 1 | 0 |
| ss_hot | 0 | 0, 0 | 1, 1 | 1, 1 | 1, 1 | 0 |
| ff_cold | 0 | 0, 0 | 1, 1 | 1, 1 | 1, 1 | 0 |
| ss at -40 C | 0 | 0, 0 | 1, 1 | 1, 1 | 1, 1 | 0 |

The detector's static offset under mismatch was run once, with ten
fixed-seed samples at tt on the extraction of commit ec0ffd8
(`signoff sim signoff/ilcm.toml detector --corner tt --samples 10`).
The stretch row asks for the mean plus or minus three sigma to lie
within 50 ps.

| Figure | Value (ps) |
|---|---|
| Nominal offset | +2.25 |
| Mean of the ten samples | +3.43 |
| Sigma | 15.70 |
| Mean minus and plus three sigma | -43.66, +50.52 |
| Worst sample (sample 2) | -31.57 |

The band's upper edge lies 0.52 ps outside the stretch limit. The first
drawing gave a mean of -32.2 ps, a sigma of 18.5 ps and a worst sample
of -59.3 ps in the same run.

## 7. Simulated netlist

Magic writes every finger of a transistor as an instance of its own, so
the extraction of pfdcp holds 615 transistors where the schematic has
221 distinct devices, and ngspice evaluates each. The benches simulate
the same extraction with the fingers folded: `make extracted` (which
`make check` runs after `make layout`) runs
`signoff extract signoff/pfdcp.toml pfdcp` (Magic's capacitance-only
extraction, the netlist that `signoff run` simulates) and
`tcl/fold.tcl` writes `build/layout/pfdcp_folded.spice`, in which the
fingers of one transistor with the same nets, width and length are one
instance with `m` (ngspice's multiplier of a subcircuit instance) and
`mult` (the kit's finger count, which scales a sample's mismatch as the
average of that many fingers). Each junction area and perimeter is the
mean over the fingers, so the totals are kept, and every capacitance
and net is Magic's. `signoff/ilcm.toml` and `benches/design.toml` name
it as the cell's `extracted` netlist, and the sign-off matches it to the
schematic by netgen before it simulates it. The drawn block's own
sign-off (`signoff/pfdcp.toml`) keeps Magic's netlist as it is.

The check below ran the first 45 ns of the held loop deck
`held_coarse_0_a` at tt, as the clean-clone sign-off run of commit
bd28097 wrote it, once with Magic's netlist and once with the folded
one, side by side on the same machine.

| Netlist | Transistors in pfdcp | CPU time (s) | Peak memory (MB) |
|---|---|---|---|
| Magic's | 615 | 88.0 | 1020 |
| folded | 221 | 27.1 | 605 |

Over the 3669 points the largest differences were 0.12 mV on fb and
pwin, 0.3 uV on the controls, 0.16 uA on the pump currents, and 0.003 ps
on the edges of fb and clk_out. The loop bench's first start-up run at
ss_hot on the folded netlist gave the figures of the clean-clone run of
commit bd28097 on Magic's (replica delay 816.2 ps, -16.98 mV left), and
its coarse round the start of the sign-off run of commit 2fa6ace
(35.333 mV), at 9 to 12 s a reference cycle, where the clean-clone run
took 56 to 67 s under its load.

The multiplier was checked with mismatch on: 40 fixed seeds of eight
fingers of an nfet (W 1 um, L 0.15 um, VGS 0.7 V, VDS 1.8 V) gave a
drain current spread (sigma over mean) of 11.5% as eight instances,
13.3% as one instance with m and mult, and 36.2% with m alone, so the
folded instance carries the mismatch of the average of its fingers.
The draws of a sample differ from those of Magic's netlist, so the
ten fixed-seed samples of the detector bench are ten other samples of
the same spread: on the folded netlist at tt (`signoff sim
signoff/ilcm.toml detector --corner tt`, 2026-12-25) the nominal offset
read +2.31 ps and the gain error 2.86%, the samples' offsets lay between
-29.11 and +40.76 ps, and their sigma was 21.3 ps, so the mean plus or
minus three sigma reached -60.90 and +66.70 ps against the stretch
row's 50 ps. The same row read a sigma of 15.70 ps on commit ec0ffd8's
netlist and 12.0 ps on the run of (w) in the run history (doc/loop.md, section 8); ten samples give a
sigma to within about 25%.
