# ----------------------------------------------------------------------
# reset.tcl  Icarus reset test of ilcm_logic
# ----------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set build [expr {[llength $argv] > 0 ? [lindex $argv 0] : [file join $root build logic-reset]}]
file mkdir $build
set image [file join $build reset.vvp]

set sources [concat [lsort [glob [file join $root rtl *.sv]]] [list [file join $here reset_tb.sv]]]
if {[catch {exec iverilog -g2012 -s reset_tb -o $image {*}$sources 2>@1} message]} {
    puts stderr "reset: iverilog failed: $message"
    exit 1
}
if {[catch {exec vvp -n $image 2>@1} output]} {
    puts stderr "reset: vvp failed: $output"
    exit 1
}

set unknowns ""
foreach line [split $output \n] {
    regexp {^reset_unknowns = (\d+)$} $line -> unknowns
}
if {$unknowns eq ""} {
    puts stderr "reset: no reset_unknowns line in the Icarus output"
    exit 1
}
puts "reset_unknowns = $unknowns"
exit [expr {$unknowns > 0}]
