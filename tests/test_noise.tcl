# ----------------------------------------------------------------------
# test_noise.tcl  jitter budget tests, run through Python
# ----------------------------------------------------------------------

set script [file join $root noise test_budget.py]
set failed [catch {exec python3 $script -v 2>@1} output]
foreach line [split $output \n] {
    if {[regexp {^(test_\w+) \(.*\) \.\.\. (\w+)} $line all name status]} {
        report [expr {$status eq "ok" ? "ok" : "FAIL"}] noise.$name $status
    }
}
if {$failed} {
    report FAIL noise.test_budget [lindex [split [string trim $output] \n] end]
}
