# ----------------------------------------------------------------------
# constraint.sdc  ilcm_logic at the 50 MHz reference, for the stock flow
# and for the bench's own timing of each corner (flow/sta.tcl)
# ----------------------------------------------------------------------
#
# Times in ns, loads in pF. The analog blocks time their lines from ref,
# which is the clk pin itself ("the logic's clock hangs on ref ahead of the
# replica", benches/pwinsync.tcl), so every analog delay below counts from
# the clock edge at the pin, and the tree's latency is timed on top of it
# once the clock is propagated. The flow reads this file before the tree
# and again after it (flow/post_cts.tcl sets ::clock_tree_built first).

current_design ilcm_logic

# The period; flow/config.mk gives the flow's synthesis the same in ps
# (ABC_CLOCK_PERIOD_IN_PS)
set clk_period 20.0

# 50 MHz reference; its edges are the benches' 80 ps
# ramps (benches/pwin.sp, param edge)
create_clock -name clk -period $clk_period [get_ports clk]
set_input_transition 0.08 [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# 5% derates, early and late, on cells and nets
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -late  -net_delay  1.05

# ----------------------------------------------------------------------
# Figures of the analog benches (ns)
# ----------------------------------------------------------------------

# Replica delay, ref to refr, fitted by the model bench (doc/model.md,
# section 5, on the schematic): 415.3 ps at ff_cold, 530.0 at tt, 697.4
# at ss_hot. The committed fit at tt on the extracted pfdcp reads 576.1 ps
# (model/typical_params.txt, rep_delay), 46.1 ps more, which the latest
# edge takes on too: 743.5 ps
set rep_delay_min 0.4153
set rep_delay_max [expr {0.6974 + (0.5761 - 0.5300)}]
# The pwin and pwinsync benches place fb's offsets against refr after
# removing their drivers' own skew (skew_ps of benches/pwinsync.tcl, the
# calibration run of benches/pwin.sp), so the offsets below count from
# refr and skew_ps, a property of the benches' sources, enters no delay.
# Largest fb offset in the pwin and pwinsync benches (+-700 ps cases), and
# the window's threshold bound that their rows hold (at most 350 ps;
# 346.3 ps at ff_cold by the pwinedge bench, note (y) of the run history
# in doc/loop.md, section 8)
set offset_max 0.700
set window_max 0.350
# UP/DN overlap of the drawn pfdcp, detector bench at ss_hot (550 ps;
# 446 at tt, 388 at ff_cold; run history in doc/loop.md, section 8)
set overlap_max 0.550
# Latch and output inverter of the window flag (pfdcp.sp, xwl*, xwout),
# not measured apart; an allowance
set flag_gate 0.100
# fbt is steady from a quarter of the fb period after the fb edge: the
# divcount bench reads it there for fbt_ok (benches/divcount.sp); its
# stage-1 to fb delay div_delay_ps is 178.4 to 295.4 ps over the corners
# and crossings (doc/failures/divider-crossings.md, section 4), which the
# replica copies, so fb lies within the window of refr in lock
set fbt_settle 5.000
# Injection pulse at the switch gate, inject bench at ss_hot
# (doc/failures/inject-bench-stand-in.md): inj_delay_ps 357.7 to the
# pulse's middle, inj_width_ps 282.6, so the latest pulse ends 499 ps
# after the reference edge
set inj_end_max [expr {0.3577 + 0.2826 / 2}]
# The logic benches place each output line 350 ps after its clock edge:
# d_cosim's 300 ps logic delay for a flip-flop's clock-to-output and half
# of the 100 ps dac_bridge edge (tcl/cosim.tcl, logic_delay, output_edge)
set cosim_out 0.350

# ----------------------------------------------------------------------
# Inputs from the analog blocks
# ----------------------------------------------------------------------

# pwin, from pfdcp's window flag, is sampled on the falling edge by its
# synchroniser (rtl/ilcm_sync.sv, FALLING) and held until the next cycle
# (pfdcp.sp, "Phase window flag"). In lock it clears at the first of
# refr and fb, at the earliest rep_delay_min - offset_max = -0.285 ns, and
# is set at the latest one threshold and one overlap after refr:
# rep_delay_max + window_max + overlap_max + flag_gate = 1.744 ns. Out of
# lock fb runs free and pwin is asynchronous, which is what the two-flop
# synchroniser is for; the bound here is the locked one that the pwin
# bench reads at the falling edge.
set pwin_max [expr {$rep_delay_max + $window_max + $overlap_max + $flag_gate}]
set early_min [expr {$rep_delay_min - $offset_max}]
set_input_delay -clock clk -max $pwin_max  [get_ports pwin]
set_input_delay -clock clk -min $early_min [get_ports pwin]

# fbt, the divider's toggle, is also sampled on the falling edge. It moves
# with the fb edge, at most rep_delay_max + window_max after the reference
# edge in lock, and is steady fbt_settle later (6.094 ns); its earliest
# move is that of pwin
set fbt_max [expr {$rep_delay_max + $window_max + $fbt_settle}]
set_input_delay -clock clk -max $fbt_max   [get_ports fbt]
set_input_delay -clock clk -min $early_min [get_ports fbt]

# Drive of pwin and fbt: pfdcp's output inverter is 0.84/1.68 um (xwout)
# and the toggle's output stage 0.84/1.26 um, each near the library's
# inv_1 (0.65/1.0 um)
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports {pwin fbt}]

# win_hi and win_lo come from the window's comparators, asynchronous to
# the reference, into two-flop synchronisers on the rising edge. Their
# push-pull outputs give edges of about 17 ns (spice/window.sp). An
# asynchronous input keeps a bound and no hold check: the path from the
# pin to the first flop stays within one period, so a trip reaches the
# synchroniser in the cycle it happens, whatever the edge.
set_input_transition 17.0 [get_ports {win_hi win_lo}]
# A delay of 0 on the reference gives each pin its clock for check_setup;
# the bound below replaces its requirement
set_input_delay -clock clk 0.0 [get_ports {win_hi win_lo}]
# Asynchronous comparator outputs: bound of one period, no hold relation
set_max_delay $clk_period -ignore_clock_latency -from [get_ports {win_hi win_lo}]
# Asynchronous comparator outputs: no hold relation to the reference
set_false_path -hold -from [get_ports {win_hi win_lo}]

# ----------------------------------------------------------------------
# Reset
# ----------------------------------------------------------------------

# rst_n asserts asynchronously and reaches only the reset synchroniser
# (rtl/ilcm_reset_sync.sv), whose second flop takes the first one's
# output, so its release needs no timing to the reference: a late release
# at the first flop is resolved by the second. The release of every other
# register comes from rst_sync_n and is timed (recovery and removal).
set_input_delay -clock clk 0.0 [get_ports rst_n]
# Asynchronous reset pin: bound of a tenth of a period to the synchroniser
set_max_delay [expr {$clk_period / 10}] -ignore_clock_latency -from [get_ports rst_n]
# Asynchronous reset pin: no removal relation to the reference
set_false_path -hold -from [get_ports rst_n]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports rst_n]

# ----------------------------------------------------------------------
# Register bus, from and to the host
# ----------------------------------------------------------------------

# The host runs on the same reference and moves the bus after its rising
# edge (benches/logic/ilcm_host.sv); no bench times it, so the host and
# its wiring get 40% of the period either way, and the bus may move right
# at the edge
set bus_inputs [get_ports {bus_addr[*] bus_wdata[*] bus_write bus_read}]
set_input_delay -clock clk -max [expr {0.4 * $clk_period}] $bus_inputs
set_input_delay -clock clk -min 0.0 $bus_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $bus_inputs
set_output_delay -clock clk -max [expr {0.4 * $clk_period}] [get_ports {bus_rdata[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {bus_rdata[*]}]
set_load 0.005 [get_ports {bus_rdata[*]}]

# ----------------------------------------------------------------------
# Outputs to the analog blocks
# ----------------------------------------------------------------------

# The analog blocks take each line as a level. It must be settled by the
# next reference edge, where the injection generator (pulse from
# inj_delay - inj_width / 2 = 119 ps after ref at ff_cold, inject bench)
# and the pump (from refr) act on it, so -max is 0. No line may move
# earlier than the logic benches put it (cosim_out); inj_en must also
# wait for the end of the injection pulse of its own edge, so that no
# pulse is cut short (inj_end_max).
set analog_outputs [get_ports {bias_en band[*] nsel[*] cp_en cp_hi preset lock lol_event}]
set_output_delay -clock clk -max 0.0 $analog_outputs
set_output_delay -clock clk -min [expr {-$cosim_out}] $analog_outputs
set_output_delay -clock clk -max 0.0 [get_ports inj_en]
set_output_delay -clock clk -min [expr {-$inj_end_max}] [get_ports inj_en]

# Loads: gate area of the devices on each line at 8.33 fF/um2 (4.15 nm
# oxide) with the netlists' own wire estimates, plus 10 fF for the wire
# from the logic to its block
set_load [expr {0.4248 + 0.010 + 0.010}] [get_ports preset]   ;# filter xsc, xsp: 340 um x 0.15 um
set_load [expr {0.0516 + 0.010}]         [get_ports cp_hi]    ;# pfdcp xnhi, xfps8, xfns8, xinvhi
set_load [expr {0.0126 + 0.010}]         [get_ports cp_en]    ;# pfdcp xnen, xpucm, xinven
set_load [expr {0.0058 + 0.010}]         [get_ports {band[*]}] ;# ring band inverter and plate holds
set_load [expr {0.0063 + 0.010}]         [get_ports {nsel[*]}] ;# divider select and its 2 fF wire
set_load [expr {0.0046 + 0.010}]         [get_ports inj_en]   ;# injgen NAND3 input and 2 fF wire
set_load [expr {0.0037 + 0.010}]         [get_ports bias_en]  ;# bias enable inverters
set_load 0.010                            [get_ports {lock lol_event}]
