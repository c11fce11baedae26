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
`cosim::library ?simulator?` returns the library's path or fails when it
has not been built. The supply defaults to 1.8 V and should be given at
the other corners. A deck holds one instance, because the library keeps
its port state in statics.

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
