# daeclk-ilcm logic in ngspice

## 1. Design

The logic runs inside ngspice as an XSPICE d_cosim instance. Verilator
compiles the wrapper ilcm_cosim (the logic core and the bench host) into
a shared library, `build/cosim/ilcm_cosim.so`, through ngspice's own
vlnggen script. `make cosim` builds it from `rtl/*.sv` and
`benches/logic/*.sv` and rebuilds it when one of them changes. It fails
when a tool is missing, when Verilator reports an error or a warning, or
when no library comes out. `make test` and `make check` build it first.

The Tcl proc `cosim::lines prefix ?vdd? ?simulator?` in `tcl/cosim.tcl`
returns the SPICE lines of the instance with its bridges, and
`cosim::library ?simulator? ?module?` returns the library's path or fails
when it has not been built. `cosim::lines` calls `cosim::instance`, which
writes the same lines for any wrapper from its module name and the nodes
of its input and output vectors. The supply defaults to 1.8 V and should be given at
the other corners. A deck holds one instance, because the library keeps
its port state in statics.

`make cosim` also builds `build/cosim/pwin_sync_cosim.so`, the pwin
synchroniser alone, for the check of section 6. Both libraries come from
one recipe, and the second is built after the first because the first
one's recipe clears `build/cosim`.

`make cosim` also builds `build/cosim/ilcm_bringup_cosim.so`, the core
with the C bring-up code as its bus master (`doc/bringup.md`). gcc
compiles the code, because Verilator would compile a .c source as C++,
and the library is linked again with its objects and rejected while a
symbol is undefined. It is placed in a deck by `cosim::lines` with its
module name, and has no Icarus image.

`make cosim` also compiles the same sources with Icarus into
`build/cosim/ilcm_cosim.vvp`, which ngspice runs through its ivlng
library when the simulator is given as icarus. It runs the logic with
four states and gives the same edges, at a higher cost a time step.

## 2. Bridges

The analog side sees the nodes below, named with the prefix given to
`cosim::lines`. Inputs are read by an adc_bridge at vdd/2. Each output
comes from a dac_bridge swinging from 0 V to vdd and passes through its
own 1 kOhm resistor, the output impedance used for the logic levels of
the loop bench.

| Node | Direction | Vector bit |
|---|---|---|
| clk | in | in[0] |
| rst_n | in | in[1] |
| win_hi, win_lo | in | in[2], in[3] |
| pwin, fbt | in | in[4], in[5] |
| bias_en | out | out[0] |
| band4 .. band0 | out | out[5] .. out[1] |
| nsel1, nsel0 | out | out[7], out[6] |
| inj_en, cp_en, cp_hi | out | out[8], out[9], out[10] |
| preset | out | out[11] |
| lock, lol_event | out | out[12], out[13] |
| search_fail, host_done | out | out[14], out[15] |

in[7:6] are tied low. The bridges' timing is given in the next table.
Every XSPICE default of 1 ns is overridden.

| Stage | Setting | Value |
|---|---|---|
| adc_bridge | threshold | vdd/2 |
| adc_bridge | rise and fall delay | 1 ps |
| d_cosim | output delay after the input event | 300 ps |
| dac_bridge | rise and fall time | 100 ps |
| output resistor | series | 1 kOhm |

An output therefore crosses vdd/2 350 ps after the reference edge that
clocked it, into a light load. The adc_bridge sees an input edge at the
first time point past the threshold, so an edge can arrive up to one
time step late. A deck should keep its time step on the reference edges
well under the timing that it measures.

All outputs read 0 until the first reference edge evaluates the logic.

## 3. Host script and log

The host reads `host.mem` with $readmemh from ngspice's working
directory, so a deck must be run from its run folder. The host's
$display lines (`name = value`, decimal) go to ngspice's standard output,
which is the run log when ngspice runs as `ngspice -b deck > log`.

ngspice ends its progress lines (`Reference value : ...`) with a carriage
return only, about every 250 ms of run time, so a host line can share a
text line with one. `cosim::read_log` splits the log on both characters
and fails when the log shows that the library was not loaded or that the
port counts disagree. Without that check a missing library leaves every
output at 0 and the run ends normally.

## 4. Build notes

The shim that ngspice installs deletes its VerilatedContext when setup
returns. $finish then blocks ngspice for ever on the freed context's
mutex, and $time reads freed memory. The build copies the shim into
`build/cosim/src`, where vlnggen looks first, and changes it to keep the
context. With the copy, $finish prints its line and the logic keeps
running, so the host signals its end on host_done and ngspice runs to
the end of the transient.

vlnggen takes the library's name from its first `.v` argument. With
`.sv` sources it writes a file named `.so`, which the build renames. It
also exits with status 0 when Verilator fails, so the build judges by
the library's presence after a clean start.

ngspice's ivlng waited for ever in one run out of several when vvp could
not open the image it was given, so `cosim::library` checks that the
image is there before a deck names it, and no test runs ngspice without
it.

The library is compiled by Verilator's own makefile at its default `-Os`,
with `-fpic` from vlnggen and no machine-specific flags. The build needs
ngspice 45 with its vlnggen script and sources, Verilator 5, g++ and GNU
make.

## 5. Tests and cost

`tests/test_cosim.tcl` runs the real logic from a 50 MHz pulse source with
100 ps edges and the flags from DC sources, with a 1 ns largest step. The
host writes the control register (enable, start, N = 16), waits 350
cycles and reads status and band. The edges found on 2026-12-22 are
given below in reference cycles, counted from the first reference edge
at 10.05 ns with reset released at 55 ns. Every output edge was found
350 ps after its reference edge, within 25 ps, and the test allows 60 ps.

| Case | Output | Cycle | Note |
|---|---|---|---|
| flags low | bias_en rises | 10 | reset synchroniser, four host cycles, the write |
| flags low | preset and cp_en rise | 110 | 100 cycles of bias |
| flags low | preset falls | 115 | 5-cycle preset |
| flags low | inj_en and cp_hi rise | 273 | lockable first trial, 32 cycles in the window |
| flags low | lock rises | 305 | 32 more cycles |
| flags low | host_done rises | 366 | status read 22 (locked, lock bit), band 16 |
| win_lo high | preset rises | 110 + 131 k | six trials, k = 0 to 5 |
| win_lo high | band steps | 241, 372, 503, 634, 765 | 16, 8, 4, 2, 1, 0 |
| win_lo high | search_fail rises | 895 | confirming trial at band 0 trips |

Both simulators give the same edges for the first case, and the test runs
it with each. Icarus drives the reset values of band and nsel from time
0, and Verilator from the first reference edge. The test also fails when
the library is missing or when the deck names a library or image that
ngspice cannot load, and it checks that a host line is split off a
progress line that precedes it on the same text line.

The cost of the logic was measured with a trivial analog side (the same
sources) over 20 us of simulated time, as CPU seconds of ngspice for each
microsecond, on 2026-12-22 with the machine loaded (load average 11 on 8
cores). The table below gives the figures for three largest time steps.

| Largest step | Sources only | Logic (Verilator) | Logic (Icarus) |
|---|---|---|---|
| 10 ps | 0.60 | 1.63 | |
| 50 ps | 0.13 | 0.37 | 0.68 |
| 200 ps | 0.055 | 0.13 | |

Most of the Verilator figure is the 16 output bridges with their
resistors, which are evaluated at every time step. Without them the
logic and the input bridges cost 0.23 s/us at 50 ps.

In the behavioural loop (`model::run` with the committed typical
parameters, 0.5 ns largest step, 20 us from band 16 at N = 16, run by
hand on the same day) the logic raised the cost from 0.19 s/us with the
control levels from sources to 0.37 s/us, and the model locked at
8.78 us. At that rate a 40 us cold start takes about 15 s and a 400 us
ramp about 150 s.

## 6. pwin through the synchroniser

The `pwinsync` bench (`benches/pwinsync.tcl`) runs pfdcp on transistors,
from the sign-off's netlist at the corner, into the logic's own pwin
synchroniser in one ngspice run. The wrapper `pwin_sync_cosim`
(`benches/logic/pwin_sync_cosim.sv`) contains one `ilcm_sync` with
FALLING = 1, the same instance as sync_pwin in ilcm_logic. Its input
vector carries the reference (bit 0), rst_n (bit 1) and pwin (bit 2),
and its output vector the synchronised flag. The bridges are those of
section 2.

The deck is the pwin bench's own circuit, read from `benches/pwin.sp`
(reference and feedback drivers, the bias, pfdcp with the pump at x8 and
the filter). The synchroniser is clocked from refr through its bridge
with no added load, because on the chip its clock hangs on ref ahead of
the replica, and its data input sits on pwin with the pwin bench's 5 fF. Reset is released 3 ns
after the first rising edge. Two cycles at zero offset are followed by
one cycle for each case, in the order 0, +200, -200, +350, -350, +400,
-400, +700, -700 and 0 ps, and by two more cycles at zero offset. The
input skew is calibrated in a separate 5 ns run without the logic,
because the library keeps its state across a reset of the transient
within one ngspice session. The transient runs 275 ns with a 100 ps
largest step and trtol = 0.05, as in the pwin bench.

pwin is read at the case's own falling reference edge (`pwin_0ps` and so
on), and the synchroniser's output at the second falling edge after it
(`sync_0ps` and so on), where it holds the level taken in at the case's
edge. A level above 70% of vdd reads 1 and one below 30% reads 0. A level
in between, a missing edge or a missing column fails the bench. The
rows `pwinsync_*` of `signoff/ilcm.toml` hold the synchronised flag low
at 0 and +-200 ps and high from +-350 ps up, at every corner and at ss,
high passives, 1.71 V and -40 C for +-350 ps.

The runs of 2026-12-23 on the schematic (`signoff sim signoff/ilcm.toml
pwinsync --corner CORNER`, commit 15b541c) gave the figures below. Each
command also ran the bench at -40 C for the slow-cold rows, beside the
corner itself. The slow-cold crossing was run once more alone (`--corner
ss_hot --at temp=-40`) with the same figures, in 56 s.

| Run | sync at 0 and +-200 ps | sync at +-350, +-400 and +-700 ps | sync at 0 ps again | Skew | Wall time |
|---|---|---|---|---|---|
| tt | 0 | 1 | 0 | 488.8 ps | 46 s |
| tt at -40 C | 0 | 1 | 0 | 477.3 ps | 46 s |
| ss_hot | 0 | 1 | 0 | 651.7 ps | 58 s |
| ss, high passives, 1.71 V, -40 C | 0 | 1 | 0 | 639.6 ps | 58 s |
| ff_cold | 0 | 1 | 0 | 377.7 ps | 61 s |

In every run the synchronised flag matched pwin at the case's own edge.
The test `cosim_pwin_sync_two_falling_edges` in `tests/test_cosim.tcl`
drives the library from sources and finds the output's edges 350 ps
after the second falling edge, within 60 ps.
