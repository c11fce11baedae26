# daeclk-ilcm loop bring-up

## 1. Sequence

The loop was first closed with every block behavioural (`model/`), then the
blocks were moved to transistors one at a time, each step a run of the loop
bench at tt (`benches/loop.tcl` with `ILCM_MODEL_BLOCKS` naming the blocks
still behavioural; `make swaps` repeats the sequence). The behavioural
blocks share the transistor blocks' ports. The ring model is a ring of tanh
transconductors, so the injection switch and the divider act on real node
voltages, and the detector, divider and injection models are XSPICE gates
with delays fitted to the block benches at tt.

Every run below was made on 2026-12-22 with the schematic netlists of that
day. Lock is the loop bench's lock_cycles (at least 20 is a lock). The runs
up to and including "bias" used the first model delays (detector replica
310 ps, injection 100 ps, divider 150 ps), and every run before "all,
reworked pump" used the first pfdcp.

The table below lists each step of the sequence.

| Step | Blocks on transistors | Lock | Phase error (ps) | Spur (dBc) | s per cycle |
|---|---|---|---|---|---|
| behavioural | none | 28 | 10.7 | -43.8 | 0.53 |
| filter | filter | 27 | 7.1 | -42.1 | 0.77 |
| window | filter, window | 27 | 7.1 | -41.9 | 1.60 |
| outbuf | filter, window, outbuf | 42 | 10.9 | -55.5 | 1.29 |
| bias | filter, window, outbuf, bias | 42 | 10.9 | -55.4 | 1.60 |
| ring | as above and ring | 0 | 269 | -16.6 | 3.35 |
| injgen | as above and injgen | no result | | | |
| divider | every block but pfdcp | 0 | 194 | -37.6 | 5.34 |
| all, first pump | every block | 0 | 2982 | -10.6 | 10.63 |
| all, reworked pump | every block | 38 | 34.1 | -26.7 | 11.61 |
| all, earlier first reference edge, 50 cycles off | every block | 44 | 30.4 | -27.3 | 11.21 |
| all, pump common mode held (candidate, narrow injectors) | every block | 57 | 21.1 | -28.9 | 11.45 |
| same, ss_hot | every block | 36 | 3.0 | -24.0 | 10.62 |
| same, final injectors, ss_hot | every block | 27 | 6.6 | -23.7 | 11.24 |
| all, candidate bias for drift, committed pump | every block | 23 | 57.3 | -30.6 | 11.94 |
| same, ff_cold | every block | 22 | 55.9 | -35.4 | 12.23 |

## 2. Failed steps

The "ring" step locked with injection off, but with injection on the
phase alternated between two states each reference cycle. The behavioural
injection pulse then sat about a quarter of an output period from the
transistor ring's crossing, because the model delays had not been fitted.
The "injgen" step stopped with a time step too small at the first
injection, in the mixed netlist of a behavioural ring and a transistor
switch. In the "divider" step the divider's TSPC output drove the
behavioural detector, which has no gate load, and fb glitched at the ring
rate (720 fb edges for 96 reference edges). The whole-transistor run then
failed on the pump, as `doc/failures/loop-first-transistor-run.md`
describes. The model delays have since been fitted to the block benches,
and the swap order of `make swaps` puts pfdcp before the divider.

## 3. Whole loop on transistors

The closed loop on transistors is the loop bench of the sign-off. Its
lock transient at tt is `doc/lock_tt.png`, drawn by `doc/plots/lock.tcl`
from the run folder of `signoff sim signoff/ilcm.toml loop --corner tt`
(the last row of the table). The same bench run by hand with the ss_hot
and ff_cold model headers locked with 42 and 37 cycles, static phase
errors of 16.1 and 17.0 ps and spurs of -23.0 and -28.0 dBc.

The spur misses -30 dBc at every corner. The output edges over the 20
measured cycles at tt show a sawtooth of about 55 ps peak to peak: the ring
runs about 0.3% slow between injections, and each injection pulls it
forward by about 40 ps over three output periods. When cp_hi switches the
pump to x8, its common mode settles 6 mV lower and vcn steps down by about
13 mV, which detunes the ring. The tracking loop corrects that through the
static offset it sees (30 ps at tt) with a time constant of about 75
reference cycles, so 30 injection-on cycles leave most of the detuning. A
run of three injection-on time constants would take over an hour a corner
on the transistor deck.

The rows marked candidate were run on changes that were not in `spice/`
at the time. The pump candidate, still kept in `doc/candidates/`, held the common mode within
1.5 mV through the x8 switch (`doc/failures/pfdcp-x8-spur.md`), yet the
spur still missed, which moves the suspicion to the injection's alignment
with the replica path. The bias candidate cut the ring's drift over
temperature to the budget (`doc/failures/bias-temperature-drift.md`) and
met the spur at tt and ff_cold, but its higher oscillator gain left a
static phase error of 56 to 57 ps against the 50 ps limit. The bias
candidate has since been brought into the netlists with a limited control
branch that holds the gain, and the loop's figures now come from the
two-run form of `doc/loop.md`.
