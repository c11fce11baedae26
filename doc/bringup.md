# daeclk-ilcm bring-up code

## 1. Design

The bring-up code (`sw/ilcm_bringup.c` with its header
`sw/ilcm_bringup.h`) takes the multiplier from reset to lock over the
logic's register bus. It checks the logic's identity, selects N, starts
the sequence of the logic (bias, preset, band search, tracking,
injection), waits for lock with a time-out and watches lock for a short
hold. The call returns one result code, and a report holds the last
status, the band and the cycles at which the steps ended.

The code is plain C11 and is built by gcc with `-std=c11 -O2 -Wall
-Wextra -Werror`. It reaches the bus only through four functions given by
the caller, so the same code runs on the host against a register model of
the logic and inside ngspice against the RTL, where a bus master calls it
on every reference edge.

## 2. Bus interface

The caller passes a `struct ilcm_bus` with the members below. Times are
reference cycles (20 ns at 50 MHz).

| Member | Function |
|---|---|
| context | Pointer handed to every function |
| read(context, address, &data) | Reads one register and returns 0, or nonzero when the bus gave no data |
| write(context, address, data) | Writes one register |
| wait(context, cycles) | Lets the given number of reference cycles pass |
| cycles(context) | Reference-cycle counter, free running |

The entry point is `ilcm_bringup(bus, n, timeout_cycles, report)`, and
`ilcm_result_name(code)` gives the name of a code. The registers, fields
and timing constants used by the code are defined in the header and follow
the register map of the logic design document, section 7.

## 3. Sequence

The sequence is listed below with its timing on the bench bus master, where
a read and a write take two cycles each. Cycle 0 is the fifth rising
reference edge with rst_n high, the edge on which the scripted host makes
its first bus operation.

| Step | Cycle | Bus operation | Result on failure |
|---|---|---|---|
| N | | none: N must be 12, 14 or 16 | unsupported_n, before any bus access |
| Identity | 0 | read ident | bus_error unless it reads 0x1C |
| Clear flags | 2 | write status 0xA0 | |
| | 4 | write error 0x03 | |
| Enable and N | 6 | write control, enable and nsel | |
| | 8 | read error | n_refused on bit 0, bus_error on bit 1 or bits 7:2 |
| | 10 | read control | bus_error unless it reads back the byte written |
| Start | 12 | write control, enable, start and nsel | |
| Wait for lock | 14 on | read status, then 8 cycles of wait | search_failed, loss_of_lock, logic_timeout, timeout |
| Hold | lock + 8 to lock + 70 | read status every 10 cycles | loss_of_lock |
| Band | lock + 70 | read band | bus_error on bits 7:5 |

The flags are cleared first because the loss-of-lock and time-out bits of
the status register are sticky and survive a start. With nsel = 0, 1 and
2 for N = 12, 14 and 16, the control bytes are 0x01, 0x05 and 0x09 and the
start bytes 0x03, 0x07 and 0x0B.

A status read that holds a state code above 8 is a bus error, because the
logic has no such state. The other status fields are then taken in this
order: search fail (the band is read and search_failed returned), loss of
lock, the logic's own time-out, lock. The code's own time-out is counted
from the end of the start write and checked after each status read, so
the call returns between timeout_cycles and timeout_cycles + 9 cycles after
the start. The logic's time-out register is left at its reset value (12,
3072 cycles), so a longer argument ends on logic_timeout first.

Once lock is seen, the status is read every 10 cycles until 64 cycles have
passed. A loss-of-lock bit or a lock bit that has fallen in that time
gives loss_of_lock. With the logic's default settings a search fails
about 900 cycles after the start, and a single lockable trial locks about
300 cycles after it.

## 4. Result codes

The codes are given in the table below with the cases that show them.
Unit cases run the code on the register model of section 6, cosim cases
run it in d_cosim against the RTL from sources, and bench cases run it in
the logic bench around the behavioural model.

| Code | Name | Cause | Shown by |
|---|---|---|---|
| 0 | ok | Lock seen and held for 64 cycles | unit good_result and good_sequence, cosim bringup_cosim_lock, bench bringup_n16 |
| 1 | unsupported_n | N other than 12, 14 or 16, no bus access made | unit unsupported_n and unsupported_n_no_bus, cosim bringup_cosim_unsupported_n |
| 2 | bus_error | Wrong ident, a state code above 8, reserved bits set, an unmapped-address error, a control read-back that differs, or a read with no data | unit wrong_ident, garbled_ident, garbled_status_state_9, garbled_status_state_15, garbled_error_*, garbled_control_*, garbled_band and missing_read |
| 3 | n_refused | Error bit 0 set after the N write | unit n_refused and n_refused_no_start |
| 4 | search_failed | Status bit 6 | unit search_failed, cosim bringup_cosim_search_fail, bench search_fail |
| 5 | timeout | No lock within the argument's cycles | unit timeout_500 and timeout_1500 |
| 6 | logic_timeout | Status bit 7 | unit logic_timeout |
| 7 | loss_of_lock | Status bit 5 while waiting or in the hold, or lock falling in the hold | unit loss_waiting, loss_in_hold and lock_drop_in_hold |

## 5. Bench bus master

In d_cosim the code runs behind `benches/logic/ilcm_bus_master.sv`, which
`benches/logic/ilcm_bringup_cosim.sv` places beside the logic core in
place of the scripted host. The wrapper has the vectors of ilcm_cosim
(the logic in ngspice document, section 2), and `cosim::lines` places it
when it is given the module `ilcm_bringup_cosim`. The model deck places it
when its setting `logic_module` names it.

The bus master waits for four cycles of rst_n, as the scripted host does,
and then calls the DPI-C function `ilcm_bringup_tick` on every rising
reference edge with the last bus_rdata. The code runs as a ucontext
coroutine on its own 64 KiB stack (`sw/ilcm_bringup_dpi.c`). Each call
resumes it until its next bus step and returns the levels that the master
registers on bus_addr, bus_wdata, bus_write and bus_read. A read raises
bus_read for one cycle and takes bus_rdata two edges later, one cycle
after the logic registers it. A write raises bus_write for one cycle.
The run is single-threaded and repeats exactly.

The code reads its arguments from `bringup.txt` in ngspice's working
directory, written by `bringup::save` in `benches/logic/bringup.tcl`:

```
n = 16
timeout = 2000
```

It prints the lines below on ngspice's standard output, which is the run
log, and raises host_done when it returns. A missing or garbled
`bringup.txt` gives a line starting with `bringup:` and no result.
`bringup::result` reads the lines from `cosim::read_log` and fails on
such a line, on a missing or repeated line, on an unparsed one, and on a
name that does not belong to its code.

| Line | Value |
|---|---|
| bringup_n, bringup_timeout | The arguments |
| bringup_result | Code and name, for example `4 (search_failed)` |
| bringup_status | Last status read, decimal |
| bringup_band | Band read at the end |
| bringup_start_cycle, bringup_lock_cycle, bringup_end_cycle | Cycles at the end of the start write, at lock and at return |

`make cosim` builds the library `build/cosim/ilcm_bringup_cosim.so`.
Verilator compiles a `.c` source as C++, so gcc builds the code with the
flags of section 1 and `-fpic`, and the objects are passed to vlnggen,
whose executable links them. vlnggen's shared library leaves user objects
out and still loads with the DPI symbol unresolved, so the build links it
again with them and fails when `ldd -r` reports an undefined symbol or
when `ilcm_bringup_tick` or `ilcm_bringup` is not defined. No Icarus image
is built for this wrapper.

## 6. Tests

`tests/test_bringup.tcl` runs in `tests/run.tcl` and fails when gcc is
missing or the build fails. It builds `build/sw/bringup_test` (`make
bringup-test` runs it alone) from the code, a register model of the logic
(`sw/test/fake_logic.c`) and the checks (`sw/test/bringup_test.c`). The
model follows the logic's timeline after the start write (bias 100 cycles,
preset 5, trials) with events placed at given cycles, reports stale sticky
flags and error bits from an earlier run, and records every bus operation
with its cycle. A good bring-up at N = 16 (lock 400 cycles after start,
band 20) must reproduce `tests/cases/bringup_good.seq` exactly. That file
was written by the program's `--record` mode, and its operations were
read against the register map. Each error case must return its own
code, and the timed ones must return within one poll period of the event,
so a doubled time-out or hold fails. Every read of the good run is made
to return no data in turn, and each must give bus_error.

The same file reads a recorded log (`tests/cases/bringup_log_search_fail.log`,
a result line sharing a text line with progress lines), garbled and
repeated forms of it, and checks that the bench's code table matches the
header. Its cosim cases run the library from a 50 MHz source with the
flags from DC sources. With every flag low the code returns ok at band 16,
bias_en rises at cycle 22 and lock at cycle 317 (each 12 cycles after the
scripted host's edges in the logic in ngspice document, section 5, since
the start write is the code's seventh bus operation). With win_hi held
high the code returns search_failed at band 31. N = 13 returns
unsupported_n with bias_en never raised. A missing and a garbled
arguments file each fail. The run of 2026-12-26 on the working tree gave
56 passing tests in 2.7 s, 42 of them checks of the host program.

## 7. Logic bench results

The logic bench runs two cases with the code in place of the scripted
host. In search_fail the model's bands are set to 450, 560 and 700 MHz
(codes 0, 15 and 31), so the top band is below 800 MHz.
`search_fail_reported` is 1 only when the logic's search_fail output
rose, lock never rose, and the code returned search_failed with band 31
read. In bringup_n16 the code must return ok at N = 16, lock must be high
at the end with no loss-of-lock event after it, and the band read must be
the one that the scripted host read in lock_n16.

The results below come from `signoff sim signoff/ilcm.toml logic --corner
tt` of 2026-12-26 on the working tree, the RTL around the behavioural
model with the committed typical parameters. The run took 1.7 minutes.

| Case | Result | Band | Cycles (start, lock, end) | Output edges |
|---|---|---|---|---|
| bringup_n16 | 0 (ok), status 0x16 | 24 | 14, 526, 598 | lock rose at 10.62 us, no event after it |
| search_fail | 4 (search_failed), status 0x48 | 31 | 14, none, 908 | search_fail rose, lock never rose |

The bench's figures from the same run are listed below.

| Figure | Value |
|---|---|
| cases | 11 |
| failures | 0 |
| search_fail_reported | 1 |
| reset_unknowns | 0 |
| lock_time_n12_us, lock_time_n14_us, lock_time_n16_us | 9.46, 6.16, 10.38 |
| bringup_lock_time_us | 10.62 |
| half_period_peak_error_ps | 604 |
| ramp_band_first, ramp_band_last, ramp_lol_events | 29, 27, 0 |

Lock in bringup_n16 comes 0.24 us (12 cycles) after lock_n16, the offset
of the code's start write from the scripted host's.

The planted fault `tests/faults/logic-search-inverted.patch` was applied
to a copy of the same working tree, `make cosim` rebuilt both logic
libraries there, and the same command was run in the copy. The inverted
search walked to band 0, the code returned search_failed with band 0 in
both of its cases, and the bench gave search_fail_reported = 0 with 12
failures, so the search_fail row failed.
