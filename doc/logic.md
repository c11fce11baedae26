# daeclk-ilcm logic

## 1. Design

The logic (`rtl/ilcm_logic.sv`) is synthesisable SystemVerilog for
sky130_fd_sc_hd, clocked by the 50 MHz reference. It brings the
multiplier up from reset, searches the band, turns injection on once the
tracking loop is in its phase window, declares lock, and steps the band as
the die drifts. Software reaches it through registers on an 8-bit bus.

The reset input is asserted asynchronously and released through a
two-flop reset synchroniser (`rtl/ilcm_reset_sync.sv`). Every flip-flop
has a reset, so no output is unknown after reset. The window flags win_hi
and win_lo pass through two-flop synchronisers on the rising edge. The
analog side holds pwin and fbt through the falling reference edge, so
their synchronisers (`rtl/ilcm_sync.sv`) sample on the falling edge, and
the rising-edge logic reads the second stage half a cycle later. Every
output to the analog blocks comes straight from a flip-flop.

## 2. Ports

The core's ports are listed below. The bus is sampled on the rising clk
edge.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | 50 MHz reference |
| rst_n | in | 1 | Asynchronous reset, active low |
| win_hi | in | 1 | vcp above the upper window threshold (band too slow) |
| win_lo | in | 1 | vcp below the lower window threshold (band too fast) |
| pwin | in | 1 | Detector error outside the phase window, held through the falling edge |
| fbt | in | 1 | Divider toggle, alternates once per reference cycle in lock |
| bus_addr | in | 8 | Register address |
| bus_wdata | in | 8 | Write data |
| bus_write | in | 1 | Write strobe, one cycle |
| bus_read | in | 1 | Read strobe, one cycle; bus_rdata is valid on the next cycle |
| bus_rdata | out | 8 | Read data, held until the next read |
| bias_en | out | 1 | Bias on |
| band | out | 5 | Band code, higher code is faster |
| nsel | out | 2 | Divide ratio: 00 N = 12, 01 N = 14, 10 N = 16 |
| inj_en | out | 1 | Injection on |
| cp_en | out | 1 | Charge pump on |
| cp_hi | out | 1 | Pump at x8, on together with injection |
| preset | out | 1 | Filter preset |
| lock | out | 1 | Lock declared |
| lol_event | out | 1 | High for one cycle for each loss-of-lock event |

## 3. Start-up sequence

A write of the control register with enable and start set runs the
sequence below from any state. Clearing enable returns the logic to idle
with every analog output off. The state is readable in the status
register. The outputs in each state are given in the table below.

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

With the default settings a trial takes 131 cycles (2.62 us), the search
at most six trials (15.7 us), and the path from start to lock through a
single trial 295 cycles plus the synchroniser delays (5.9 us). In the
inject state four consecutive cycles with pwin high return the logic to
tracking with injection off. A window trip in the track or inject state
means that the band no longer fits, so the band search runs again. The lock time-out flag is set when the logic
has spent timeout x 256 cycles in states 1 to 5 since the start or the
last loss of lock (61 us by default). It does not stop the sequence.

The injection override bit forces inj_en and cp_hi to its value bit in
every state. With the band override bit set at start, the search is
skipped, band_set is used, and drift steps are not taken, so any window
trip in lock is a loss of lock.

## 4. Band search

The search is a successive approximation over the five band bits with
injection off and the tracking loop closed, followed by one confirming
trial. It starts at code 16. Each trial presets the filter, releases it,
waits, and reads the synchronised window flags:

- neither flag: the band is lockable, and the search ends at once;
- win_hi (vcp ran high, the band is too slow): the bit under trial is kept;
- win_lo (the band is too fast): the bit under trial is cleared.

The next lower bit is then set for the next trial. After the fifth
decision the resulting code gets the confirming trial, and a window trip
there sets the search-fail flag and stops in the fail state. A search
therefore takes six trials at most. With the top band below the target,
every trial reports win_hi, and the search fails at code 31.

## 5. Lock and loss of lock

Lock follows the synchronised pwin. Injection and cp_hi turn on after
lock_count (32) consecutive cycles inside the window, and lock is
declared after lock_count more. In lock, each of the following is a loss
of lock:

- four consecutive cycles with pwin high;
- fbt sampled equal in two consecutive cycles (a missed alternation);
- win_hi at band 31 or win_lo at band 0.

A loss of lock sets the sticky loss-of-lock bit and clears lock. After
the first two the logic returns to tracking with injection off and
reacquires, and a window trip while it does so starts a new search. After
a window trip at an end band it runs the band search again, which fails
cleanly if the die has left the bank's range. lol_event
is high for one cycle in every cycle with pwin high while lock is
declared, band steps included, and in every cycle of a loss of lock. The
loss-of-lock count register counts these cycles and saturates at 255.

## 6. Drift tracking

A window trip in lock (win_hi below band 31, win_lo above band 0) starts a
fade of one band step toward the tripped side. Injection and cp_hi stay
on, no preset is applied, and lock stays declared. During the fade and
the 64 cycles of resettle that follow it, the four-cycle rule, the fbt
alternation and the end-band trip are masked, while every cycle with
pwin high still gives lol_event.

The band lines are digital, so the fade is made by dithering between the
old and the new code. In every reference cycle a first-order sigma-delta
modulator (an 8-bit accumulator) puts the new code on the band lines when
it overflows. Its duty ramps from 0 to 255/256 in 256 steps of fade_step
cycles, so the mean band moves linearly from the old code to the new one
over 256 x fade_step cycles (2048 cycles, 41 us, by default). The new code
is then held.

The ring follows its band code within a cycle, and a full band step (up
to 4% of f) held for one reference period walks the ring's phase by
about 800 ps, far past what one injection corrects. The fade therefore
needs a low-pass on the band lines ahead of the bank's switches, with a
time constant of about 1 us (50 reference cycles). The drawn ring has no
such low-pass yet, so a fade in lock fails on the circuit. That time
constant is long against the dither (one cycle of 20 ns at mid-ramp, and
the longest gap of 256 cycles only at the ends of the ramp, where the
duty is 1/256), so the bank sees the mean code. The filter must be
bypassed while inj_en is low, because the search changes the band at the
start of each 2.6 us trial and needs it settled within the 100 ns
preset. The tracking loop, with injection and the x8 pump on, follows
the moving mean at its crossover of 40 to 100 kHz. Whether lock holds
through a fade is judged by the behavioural model, which must filter the
band input in the same way. A shorter fade is set by fade_step, which
trades the fade time against the detector error of each step.

## 7. Registers

The register map is given below. Reads of an unmapped address return
zero, and any access to one sets the address error flag.

| Address | Name | Access | Reset | Bits |
|---|---|---|---|---|
| 0x00 | ident | R | 0x1C | Identification constant |
| 0x01 | control | RW | 0x08 | 0 enable, 1 start (write only, reads 0), 3:2 nsel, 4 injection override, 5 injection value, 6 band override |
| 0x02 | status | R, W1C | 0x00 | 3:0 state, 4 lock, 5 loss of lock (sticky, write 1 to clear), 6 search fail (cleared by start), 7 time-out (sticky, write 1 to clear) |
| 0x03 | band | R | 0x10 | 4:0 band code on the outputs |
| 0x04 | band_set | RW | 0x10 | 4:0 band used under band override |
| 0x05 | trial_wait | RW | 125 | Trial wait after the preset, cycles |
| 0x06 | lock_count | RW | 32 | In-window cycles before injection and again before lock |
| 0x07 | fade_step | RW | 8 | Cycles per duty step of a band fade |
| 0x08 | timeout | RW | 12 | Lock time-out, units of 256 cycles, 0 disables |
| 0x09 | lol_count | R, W clears | 0 | Loss-of-lock event count, saturating |
| 0x0A | error | R, W1C | 0x00 | 0 unsupported N refused, 1 unmapped address |

A control write with nsel = 11 writes the other fields, leaves N
unchanged and sets error bit 0.

## 8. Bench host

The co-simulation wrapper `benches/logic/ilcm_cosim.sv` holds the core and
a scripted bus host, `benches/logic/ilcm_host.sv`, behind one input and one
output vector. The input vector carries clk (bit 0), rst_n (1), win_hi
(2), win_lo (3), pwin (4) and fbt (5). The output vector carries bias_en
(bit 0), band (5:1), nsel (7:6), inj_en (8), cp_en (9), cp_hi (10),
preset (11), lock (12), lol_event (13), search fail (14) and host_done
(15). The core's reset is rst_n and the host's own reset operation
together.

The host reads its script with $readmemh from `host.mem` in the working
directory of the simulator. It waits for rst_n to be high for four
cycles, then runs one word after another. Each word has 64 bits, written
as 16 hex digits with optional underscores, one word to a line, and
`//` comments are allowed. The fields are given in the table below.

| Bits | Field |
|---|---|
| 63:56 | operation |
| 55:48 | address |
| 47:40 | data or label |
| 39:32 | mask |
| 31:0 | count (cycles) |

The operations are listed below. A check or poll compares (read data AND
mask) with (data AND mask), and a mask of zero always matches.

| Code | Operation | Action |
|---|---|---|
| 00 | end | Prints the totals, raises host_done and stops |
| 01 | write | Writes data to the address (two cycles) |
| 02 | check | Reads the address once and counts a failure on a mismatch (three cycles) |
| 03 | poll | Reads the address every three cycles until it matches, and counts a failure if count cycles pass first |
| 04 | wait | Waits count cycles |
| 05 | print | Reads the address and prints `readL = value`, where L is the label |
| 06 | reset | Holds the core in reset for count cycles |
| 07 | cycles | Prints `cyclesL = value`, the clock cycles since start |

Every other code is invalid. Unused words of the 256-word script hold
0xFF, so a missing or short script ends in a failure. At the end the host
prints `host_checks`, `host_failures` and `host_cycles`, and each failed
check or poll prints a line starting with `host:`. Values are decimal.
`benches/logic/host.tcl` writes scripts from register and field names, for
example `[host::poll status 0x10 0x10 3000]` to wait up to 3000 cycles for
lock.

## 9. Verification

The figures of this section come from RTL simulation in Icarus and from
Yosys on the typical sky130_fd_sc_hd Liberty (tt, 25 C, 1.80 V).

| Command | What runs | Result |
|---|---|---|
| `make logic-reset` | Reset held over four edges with every input low, released, then a status read. Output bits unknown in reset or after the read are counted. | reset_unknowns = 0 |
| `make logic-synth` | Mapping to sky130_fd_sc_hd with dfflibmap and abc, failing on a latch or an unmapped cell | 848 cells, 8315 um2 |
| `make logic-unit` | ilcm_cosim around a stand-in that raises win_hi below a lockable band range and win_lo above it | 6 of 6 cases pass |

The unit cases are: a search that ends early at band 20 and locks; a
search with no lockable band that fails at 31 after six trials; a refused
N = 11 write; an unmapped read and write; ten out-of-window cycles in
lock, which give four events, a loss of lock and a relock; and a lockable
range that moves up one band in lock, which gives a fade to band 21 with
no event.

## 10. Logic bench

The logic bench (`benches/logic.tcl`, bench `logic`) runs ilcm_cosim in
d_cosim around the behavioural loop with the committed typical parameters,
one model run a case, each with its own host script. Two cases,
bringup_n16 and search_fail, run the C bring-up code in place of the
scripted host (`doc/bringup.md`), through the wrapper
ilcm_bringup_cosim. It also runs the reset test above. A case counts when its host script ends, and every
failed host check or column check adds one to `logic.failures`. Lock may
only rise while the detector error is inside the phase window, and this
is checked in every case where lock rises. The cases and their results are
listed below, from `signoff sim signoff/ilcm.toml logic --corner tt` on
2026-12-22 (model, typical parameters of the low-drift ring), which took
3.2 minutes. After the band law of the model changed to bank shares
(`doc/model.md`), the bench was run again on 2026-12-23 with the
regenerated parameters: 10 cases, 0 failures, search fail reported, lock
at 9.4, 6.16 and 10.32 us for N = 12, 14 and 16. With the bring-up code
in the search_fail case and the new bringup_n16 case, the same command
on the working tree of 2026-12-26 gave 11 cases, 0 failures, search fail
reported and lock at 9.46, 6.16 and 10.38 us, in 1.7 minutes. The other
figures in the table are those of the first run.

| Case | Stimulus | Checks | Result |
|---|---|---|---|
| lock_n12, lock_n14, lock_n16 | Start at each N | Lock within 2000 cycles, no event after lock, control read back | pass, lock at 9.08, 6.26 and 10.22 us |
| search_fail | Bands at 450, 560 and 700 MHz (codes 0, 15, 31), run by the bring-up code | search_fail output high, no lock, the code returns search_failed and reads band 31 | pass, search_fail_reported = 1 (run of 2026-12-26 below) |
| bringup_n16 | Start at N = 16 by the bring-up code | The code returns ok with the host's band, lock high at the end, no event after lock | pass, lock at 10.62 us, band 24 (run of 2026-12-26 below) |
| rail_trial | trial_wait = 255, so trials drive vcp to a rail | Lock at the band found at N = 16 | pass |
| half_period | Reference step of half an output period at 25 us in lock | Out-of-window cycles flagged, lock held or regained | pass, peak error 607 ps |
| loss_recovery | Ring step of -10% at 30 us in lock (a 27 to 67 C jump with the temperature law overridden) | Loss of lock, events counted, a search trial seen by the host, relock | pass, relock at band 28 at 41.0 us, lol_count 4 |
| ramp_step | Lock at 125 C in band 29 (forced, then released), 125 to 27 C from 40 to 120 us | Band steps down one code at a time, lock held | pass, band 29 to 27, no event |
| bus_errors | N = 11 write, unmapped read | N kept, error bits set and cleared, zero read | pass |
| reset_search | Host reset 250 cycles after start | Idle, registers at reset values, then a new start locks | pass |

In the model the injection and the x8 pump pull a half-period step back
into the window within three cycles, so the half_period case checks the
flagging of those cycles and never sees a ring held half a period off.

The low-drift ring moves by 5% at most from -40 to 125 C, and the band
that the search finds keeps vcp between 0.80 and 0.90 V over that range by
the fitted law, well inside the window (0.643 to 1.157 V). Two cases
therefore place the loop where their condition can occur. In loss_recovery
the ring's temperature coefficients are overridden with a linear -0.25%/C
and no second-order term, so the 40 C jump steps the ring by -10%. The
override has no effect at 27 C, where the case locks. In ramp_step the
band override holds band 29 at 125 C, where vcp settles at 0.668 V, and it
is cleared once lock is declared, so the drift steps are enabled for the
ramp. The ring speeds up by about 4% as it cools, the fade to band 28
starts near 100 C, and a second fade to band 27 follows, because the ramp
outruns the 41 us fade.
