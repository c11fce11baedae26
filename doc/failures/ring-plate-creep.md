# Band plate creep

## 1. Cause

When a band bit is 1, the NMOS switch under each of its MIM capacitors is off and the plate has no DC path. It follows its stage node through the MIM and is pulled back only where it swings below vss, through the switch's drain junction and its channel, so its level and the junction capacitance in series with the MIM settle over hundreds of ns. The platecreep bench holds the loaded ring at band 31 (all 40 plates open) with vcp on the upper window threshold and compares the frequency over 30 cycles from 20 ns with the frequency over 100 cycles from 300 ns. At ss_hot the ring ran at 894.29 MHz early and 897.45 MHz late (+0.35%), with the MSB and LSB plates of s1p averaging 0.83 and 0.75 V. The alignment bench tunes the ring in its first 35 ns, so a creep of this size appears there as a phase error of tens of ps.

## 2. Fix

Each plate has a minimum NMOS (xhold, 0.42/0.15 um) from vdd, gated by the plate's own band bit. With the bit at 1 it pulls the plate up until the plate's lowest point sits about one threshold below vdd, and it is off above that. Every junction on the plate then stays reverse biased and nothing pulls the plate down again, so the plate settles within the first cycles. With the bit at 0 its gate is low and its source is held at vss by the switch, so it is off. Its source junction is in the netlist and adds to the plate's load when the band is off.

## 3. Runs

The platecreep bench (`signoff sim signoff/ilcm.toml platecreep --corner ss_hot`, schematic, 2026-12-22) gave the figures below. Both runs use the low-drift bias and the limited control branch.

| Plates | f from 20 ns (MHz) | f from 300 ns (MHz) | creep_pct | MSB plate, early and late (V) | LSB plate, early and late (V) |
|---|---|---|---|---|---|
| floating | 894.29 | 897.45 | +0.353 | 0.827, 0.826 | 0.747, 0.746 |
| clamped from vdd | 911.39 | 912.56 | +0.129 | 2.044, 2.041 | 1.990, 1.988 |

The clamp removes about two thirds of the creep. The rest was not traced. A scratch copy of the bench that also averaged the ring's rails and bias nodes over both windows found vsr, vdr, vlim, vbring and the header's copy within 0.4 mV of their early values, and the clamped plates moved by less than 3 mV. A clamp gated by vbring, with its drain on the band line, left the plate about 1.19 V on average and gave +0.202%, so it was not kept.

## 4. Caveat

With the clamp the open plate swings between about 1.5 and 2.6 V at ss_hot (MSB of s1p, late window), so the off switch sees up to 2.6 V from drain to gate. That is above the 1.8 V rating of nfet_01v8. The floating plate swung around 0.8 V and stayed inside it. A clamp level near vdd/2 would need a bias line for the clamp gates.

## 5. Open plates after start-up at ss_hot

The align bench's 48-cycle tuning check at ss_hot and N = 16 (band 28, vcp 0.8674 V, from the clean-clone CI run of commit fb918bc) was run again as a scratch copy that averages every node over 100 to 200 ns and over 850 to 950 ns (2026-12-27, schematic ring with its divider, injection generator and output buffer, not committed). The free ring's frequency over successive 60 ns blocks of that run still rose by 15 ppm a block at its end, about 900 ppm in all. Every node of the ring, the bias and the injection generator stayed within 12 mV of its early mean, except the open plates of bits 2 to 4.

| Plates | Early mean (V) | Late mean (V) | Move (mV) |
|---|---|---|---|
| s1p, s2n, s4n and outp, bit 4 | 1.500 to 1.503 | 1.575 to 1.577 | +73.8 to +74.4 |
| the same nodes, bit 3 | 1.523 to 1.525 | 1.592 to 1.594 | +68.6 to +69.2 |
| the same nodes, bit 2 | 1.538 to 1.541 | 1.606 to 1.608 | +67.8 to +68.4 |
| s1n, s2p, s4p and outn, bits 2 to 4 | 1.850 to 2.075 | 1.840 to 2.068 | -4.5 to -11.1 |

The creep therefore follows the open plates of one polarity, which at 100 to 200 ns still sat 0.3 to 0.5 V below those of the other. The deck's .ic starts the ring with s1p at vdd and s1n at 0 V, and the plates start from the operating point that this state gives (not read here). The clamp pulls a low plate up only at the bottom of its swing, and nothing but the junctions pulls a high plate down, so the plates of the low side charge up over microseconds. A bench start with the open plates at their settled levels, or a plate bias that sets their level within the first cycles, would take the creep out; neither has been run.
