# daeclk-ilcm logic in ngspice

## 1. Design

The logic runs inside ngspice as an XSPICE d_cosim instance. Verilator
compiles the wrapper ilcm_cosim (the logic core and the bench host) into
a shared library, `build/cosim/ilcm_cosim.so`, through ngspice's own
vlnggen script. `make cosim` builds it from `rtl/*.sv` and
`benches/logic/*.sv` and rebuilds it when one of them changes. It fails
when a tool is missing, when Verilator reports an error or a warning, or
when no library comes out. `make test` and `make check` build it first.

The Tcl proc `cosim::lines prefix ?vdd?` in `tcl/cosim.tcl` returns the
SPICE lines of the instance with its bridges, and `cosim::library`
returns the library's path or fails when it has not been built. A deck
holds one instance, because the library keeps its port state in statics.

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

The library is compiled by Verilator's own makefile at its default `-Os`,
with `-fpic` from vlnggen and no machine-specific flags. The build needs
ngspice 45 with its vlnggen script and sources, Verilator 5, g++ and GNU
make.

## 5. Tests and cost

`tests/test_cosim.tcl` runs the real logic from a 50 MHz pulse source with
100 ps edges and the flags from DC sources. With every flag low, bias_en
rises 10 cycles after reset is released (the reset synchroniser, four
host cycles and the control write), the first preset follows 100 cycles
later for 5 cycles, the band found is 16, and injection, cp_hi and lock
follow. With win_lo held high, six trials of 131 cycles step the band
from 16 down to 0 and the search fails. The test also fails the run when
the library is missing or not loaded.
