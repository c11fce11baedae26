# ----------------------------------------------------------------------
# synth.tcl  Yosys synthesis check of ilcm_logic on sky130_fd_sc_hd
# ----------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set build [file join $root build logic-synth]
file mkdir $build

if {![info exists ::env(PDK_ROOT)]} {
    puts stderr "synth: PDK_ROOT is not set"
    exit 1
}
set liberty [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
if {![file readable $liberty]} {
    puts stderr "synth: no liberty at $liberty"
    exit 1
}

set sources [lsort [glob [file join $root rtl *.sv]]]
set script [file join $build synth.ys]
set netlist [file join $build ilcm_logic.v]

# Latches are caught before mapping, and any generic cell left after it.
# The low-power isolation cells are kept out, as the stock flow does.
set channel [open $script w]
puts $channel [join [list \
    "read_liberty -lib $liberty" \
    "read_slang --top ilcm_logic $sources" \
    "hierarchy -check -top ilcm_logic" \
    "synth -top ilcm_logic -flatten" \
    "select -assert-none t:\$dlatch t:\$adlatch t:\$dlatchsr t:\$_DLATCH*" \
    "dfflibmap -liberty $liberty -dont_use *lpflow*" \
    "abc -liberty $liberty -dont_use *lpflow*" \
    "hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO" \
    "opt_clean -purge" \
    "select -assert-none t:\$*" \
    "check -assert" \
    "tee -o [file join $build stat.txt] stat -liberty $liberty" \
    "write_verilog -noattr $netlist"] \n]
close $channel

if {[catch {exec yosys -q -l [file join $build yosys.log] -s $script 2>@1} message]} {
    puts stderr "synth: yosys failed: $message"
    exit 1
}

set channel [open [file join $build stat.txt]]
set stat [read $channel]
close $channel

set cells ""
set area ""
regexp -line {^\s*(\d+)\s+[\d.E+-]*\s*cells$} $stat -> cells
regexp -line {Chip area for (?:top )?module '\\?ilcm_logic':\s+([\d.]+)} $stat -> area
if {$cells eq "" || $area eq ""} {
    puts stderr "synth: no cell count or area in the Yosys statistics"
    exit 1
}
set latches [regexp -all {sky130_fd_sc_hd__dl[a-z]*_} $stat]
if {$latches > 0} {
    puts stderr "synth: $latches latch cell types in the netlist"
    exit 1
}

puts "synth_cells = $cells"
puts "synth_area_um2 = $area"
