# pfdcp: common-mode step at x8 and the reference spur

## Cause

The ring's frequency follows the common mode of the control as well as its difference. At band 23, tt, near vcp = 0.911 V it moves by 293 MHz/V on vcp and by -83 MHz/V on vcn, so a common-mode shift detunes it by about 210 MHz/V against 188 MHz/V for the differential control. Any common-mode step when cp_hi rises therefore detunes the ring, and the tracking loop removes that only over many reference cycles.

The pumpstep testbench (pump into the filter, ref and fb at a fixed offset, cp_hi rising after nine reference cycles at x1) showed three faults at x8:

1. The x8 source extension (1204 um of PMOS at L = 1 um) had its drains pulled to vdd while switched off. When cp_hi connected them, their gate-drain capacitance pulled vpcm down by about 38 mV at tt. vpcm carried 12 pF of source gates and was held only by the common-mode amplifier's diodes, so it needed about 100 ns to recover. The sources ran strong in the meantime and lifted the common mode.
2. The follower tails added with cp_hi were switched at their drains and kicked vbf up by about 30 mV. vbf also biases the common-mode amplifier, and it needed about 40 ns to recover.
3. The common mode was corrected only through the pulses, with an amplifier gain near 1.5, so it settled wherever the x8 pulse deficit put it (6 mV low at tt in the loop run). Together with the slow vpcm node the common mode rang with a period of about 20 reference cycles.

The following table gives the pumpstep figures of the earlier pump at zero offset. The step is taken five cycles after cp_hi rises, the drift over the ten cycles after that, and the differential voltage is the one the filter settles to.

| Corner  | cm_step_mv | cm_peak_mv | diff_step_mv | diff_drift_uv_per_cycle | null_offset_ps |
|---------|-----------:|-----------:|-------------:|------------------------:|---------------:|
| tt      |       8.86 |       9.65 |        -0.20 |                     -36 |            8.5 |
| ss_hot  |       5.50 |       6.94 |        -0.26 |                     -51 |           11.8 |
| ff_cold |      11.39 |      11.96 |        -0.16 |                     -26 |            6.1 |

The differential charge at zero offset was small at both x1 and x8. Its null offset (6 to 12 ps) is close to the detector's up/down skew and sets the phase at which the loop settles, so it was left as it is.

## Candidate fix

The change below is kept as `doc/candidates/pfdcp-x8-injectors.patch` (written by `git diff` against the committed netlist) and is not in `spice/pfdcp.sp` yet, for the reasons given at the end of this note. In it the sources mirror from the same PMOS diode as the sinks (vpr, widened to 229 um so that the sources keep their headroom at x8), at 15% above the sinks. Sources and sinks switch to x8 together through the reference current, and the x8 extension, its switches and its inverter are removed. The follower tails carry their x8 current at x1 as well, without a switch, so cp_hi moves no bias other than vpr. The common-mode amplifier no longer sets the sources. It drives a small PMOS injector into each of vcp and vcn against a fixed NMOS sink from vbf, so the common mode is held continuously and vpcm drives only 16 um of injector gate besides the amplifier's own loads. The cross-coupled loads were raised to 0.95 of the diodes. The device count fell from 230 to 226, and the detector and pump draw 1.17 mW at tt in place of 0.56 mW because of the follower tails.

The table below gives the pumpstep figures after the change.

| Corner  | cm_step_mv | cm_peak_mv | diff_step_mv | diff_drift_uv_per_cycle | null_offset_ps |
|---------|-----------:|-----------:|-------------:|------------------------:|---------------:|
| tt      |      -0.48 |       1.11 |        -0.16 |                     -40 |            8.4 |
| ss_hot  |       1.52 |       2.77 |        -0.22 |                     -56 |           11.7 |
| ff_cold |      -0.06 |       0.54 |        -0.12 |                     -30 |            6.1 |

At +100 and -100 ps the common-mode step is at most 2.2 mV (it was 6.8 to 12.6 mV). The static common mode at x1 is 3.3 to 8.8 mV below vdd/2. Injectors of half this width (4 and 3 um) gave steps of -0.26, -0.11 and 1.71 mV, but left the common mode 31 mV low 100 ns after a preset from the pump's limit at tt, against 3 mV with the final width. A drift of -40 uV a cycle held for 30 cycles would detune the ring by about 0.03%.

The detector figures at tt were 6.7% gain error, 8.9 ps offset and 13.4% pump-current error (before: 8.8%, 9.4 ps, 10.9%). The phase window and preset settling rows were run at tt with the narrower injectors and still hold. Preset settling with the final injectors is 11.1 ns at tt (5.9 ns before), in a hand run of the preset testbench.

## Loop result

The table below gives the loop bench on schematic netlists. The tt run used the narrower injectors (4 and 3 um), and ss_hot was run with both widths. The final netlist was not run in the loop at tt or ff_cold.

| Run     | Lock (cycles) | Phase error (ps) | Spur (dBc) | Power (mW) | s per cycle | Spur before (dBc) |
|---------|--------------:|-----------------:|-----------:|-----------:|------------:|------------------:|
| tt, narrow injectors     |            57 |             21.1 |     -28.87 |      5.435 |       11.45 |            -27.33 |
| ss_hot, narrow injectors |            36 |              3.0 |     -23.98 |      5.363 |       10.62 |            -23.0  |
| ss_hot, final            |            27 |              6.6 |     -23.71 |      5.368 |       11.24 |            -23.0  |

The reference spur still misses -30 dBc. In the loop run at tt the common mode now moves by 0.5 mV when cp_hi rises, but the phase error of fb against the replica output jumps from about +6 to +46 ps when injection starts. The loop then raises the differential control by about 9.7 mV within the 30 injection-on cycles (about 0.23% of ring frequency) to pull fb back toward the pump's null offset, and the injection corrects that detuning once per reference cycle. At ss_hot the control moves by only 1.5 mV after injection starts, yet the output periods show a ring about 0.4% slow between injections, pulled forward by about 60 ps once per reference cycle. The remaining spur therefore comes from the alignment of the injection with the detector's reference path at N = 16, not from the pump.

## Status

The candidate was not taken into the netlist. Its final injector widths were run in the loop at ss_hot only, the detector and phase-window testbenches were not rerun on them, and the spur still misses at every corner run. This is the third recorded attempt on the reference spur (after the rows "all, reworked pump" and "all, earlier first reference edge" of the loop bring-up record). The runs point at the alignment of the injection with the detector's reference path as the next cause to remove, so the row stays open without an out-of-reach claim.
