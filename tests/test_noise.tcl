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

# ----------------------------------------------------------------------
# Correction per injection from the model parameters
# ----------------------------------------------------------------------

source [file join $root tcl noise.tcl]
set fitted {inj_cold 1.4 inj_room 0.8 inj_hot 0.4}

test noise_correction_at_fit_points {
    upvar #0 fitted fitted
    near cold [lindex [noise::correction /nonexistent 1.8 -40 $fitted] 0] 1.4 1e-9
    near room [lindex [noise::correction /nonexistent 1.8 27 $fitted] 0] 0.8 1e-9
    near hot  [lindex [noise::correction /nonexistent 1.8 125 $fitted] 0] 0.4 1e-9
}

test noise_correction_between_fit_points {
    upvar #0 fitted fitted
    near warm [lindex [noise::correction /nonexistent 1.8 76 $fitted] 0] 0.6 1e-9
    near cool [lindex [noise::correction /nonexistent 1.8 -6.5 $fitted] 0] 1.1 1e-9
}

test noise_correction_given_outright {
    same source [noise::correction /nonexistent 1.8 27 {inj_correction 0.7 inj_room 0.8}] {0.7 parameters}
}

test noise_correction_falls_back_to_kick_run {
    same source [noise::correction /nonexistent 1.8 27 {inj_room 0.8}] {{} kick_run}
}

test noise_correction_outside_the_fit {
    upvar #0 fitted fitted
    raises {*outside the fitted*} {noise::correction /nonexistent 1.8 150 $fitted}
}
