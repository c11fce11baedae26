# ----------------------------------------------------------------------
# pull_child.tcl  one temperature's injection pull of the model fit, run
# as a process of its own so that the fit's three temperatures go side
# by side
#
#   tclsh tcl/pull_child.tcl DIR VDD TEMP NAME PARAMS RESULT PRIORITY
#
# PARAMS holds the fit's parameters so far as a Tcl dictionary; RESULT
# receives the list {pull line} that model::fit_pull returns; PRIORITY is
# the run slots' priority of the fit that starts it (spicerun::priority).
# The run's netlists come from SIGNOFF_HEADER and SIGNOFF_NETLIST, as in
# the fit.
# ----------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl measure.tcl]
source [file join $root tcl spicerun.tcl]
source [file join $root tcl tuning.tcl]
source [file join $root tcl model.tcl]

if {[llength $argv] != 7} {
    puts stderr "usage: tclsh tcl/pull_child.tcl DIR VDD TEMP NAME PARAMS RESULT PRIORITY"
    exit 2
}
lassign $argv dir vdd temp name params_path result_path priority
if {$priority ni {0 1 2}} {
    puts stderr "pull_child: priority must be 0, 1 or 2, got \"$priority\""
    exit 2
}
set spicerun::priority $priority
set in [open $params_path]
set params [read $in]
close $in
if {[catch {dict size $params}]} {
    puts stderr "pull_child: $params_path holds no dictionary"
    exit 2
}
set out [open $result_path.part w]
puts $out [model::fit_pull $dir $params $vdd $temp $name]
close $out
file rename -force $result_path.part $result_path
