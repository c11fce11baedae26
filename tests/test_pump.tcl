# ----------------------------------------------------------------------
# test_pump.tcl  Detector gain, offset and pump current figures
# ----------------------------------------------------------------------

# Offsets -500 to +500 ps in 25 ps steps
proc offsets {} {
    set result {}
    for {set j -20} {$j <= 20} {incr j} {
        lappend result [expr {$j * 25e-12}]
    }
    return $result
}

# Linear charge table, with extra charge added at chosen offsets (ps)
proc charges {slope {shift 0.0} {extra {}}} {
    lmap x [offsets] {
        set q [expr {$slope * ($x - $shift)}]
        foreach {at amount} $extra {
            if {abs($x - $at * 1e-12) < 1e-13} {
                set q [expr {$q + $amount}]
            }
        }
        set q
    }
}

# Extra charge that moves the central-difference slope at offset x by
# the given fraction: it goes on the point at x + 25 ps for x > 0 and on
# x - 25 ps, with the opposite sign, for x < 0
proc bump {x fraction} {
    set amount [expr {$fraction * 25e-6 * 50e-12}]
    if {$x > 0} {
        list [expr {$x + 25}] $amount
    } else {
        list [expr {$x - 25}] [expr {-$amount}]
    }
}

# ----------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------

test pump_linear_25ua {
    set figures [measure::pump_figures [offsets] [charges 25e-6] 25e-6]
    near gain_error_pct [dict get $figures gain_error_pct] 0 1e-6
    near icp_error_pct [dict get $figures icp_error_pct] 0 1e-6
    near offset_ps [dict get $figures offset_ps] 0 1e-6
    near slope_a [dict get $figures slope_a] 25e-6 1e-15
}

# Zero net charge needs ref to lead by 10 ps, which is a positive offset
test pump_offset_sign {
    set late [measure::pump_figures [offsets] [charges 25e-6 10e-12] 25e-6]
    near fb_lags [dict get $late offset_ps] 10 1e-6
    set early [measure::pump_figures [offsets] [charges 25e-6 -10e-12] 25e-6]
    near fb_leads [dict get $early offset_ps] -10 1e-6
}

test pump_current_error {
    near high [dict get [measure::pump_figures [offsets] [charges 26e-6] 25e-6] icp_error_pct] 4 1e-6
    near half [dict get [measure::pump_figures [offsets] [charges 12.5e-6] 25e-6] icp_error_pct] 50 1e-6
    near double [dict get [measure::pump_figures [offsets] [charges 50e-6] 25e-6] icp_error_pct] 100 1e-6
}

# ----------------------------------------------------------------------
# Worst slope, at either end and of either sign
# ----------------------------------------------------------------------

test pump_gain_worst_at_first_offset {
    set extra [concat [bump -100 0.08] [bump 100 0.05]]
    set figures [measure::pump_figures [offsets] [charges 25e-6 0 $extra] 25e-6]
    near gain_error_pct [dict get $figures gain_error_pct] 8 1e-6
}

test pump_gain_worst_at_last_offset {
    set extra [concat [bump -100 0.05] [bump 100 0.08]]
    set figures [measure::pump_figures [offsets] [charges 25e-6 0 $extra] 25e-6]
    near gain_error_pct [dict get $figures gain_error_pct] 8 1e-6
}

test pump_gain_worst_negative {
    set extra [concat [bump -100 0.05] [bump 100 -0.08]]
    set first [measure::pump_figures [offsets] [charges 25e-6 0 $extra] 25e-6]
    near last_low [dict get $first gain_error_pct] 8 1e-6
    set extra [concat [bump -100 -0.08] [bump 100 0.05]]
    set last [measure::pump_figures [offsets] [charges 25e-6 0 $extra] 25e-6]
    near first_low [dict get $last gain_error_pct] 8 1e-6
}

test pump_gain_span {
    set extra [bump 150 0.08]
    set narrow [measure::pump_figures [offsets] [charges 25e-6 0 $extra] 25e-6]
    near span_100 [dict get $narrow gain_error_pct] 0 1e-6
    set wide [measure::pump_figures [offsets] [charges 25e-6 0 $extra] 25e-6 25e-12 150e-12]
    near span_150 [dict get $wide gain_error_pct] 8 1e-6
}

# ----------------------------------------------------------------------
# Refused inputs
# ----------------------------------------------------------------------

test pump_swapped_up_dn {
    raises {*not positive*UP and DN swapped*} {
        measure::pump_figures [offsets] [charges -25e-6] 25e-6
    }
}

test pump_no_current {
    raises {*not positive*} {measure::pump_figures [offsets] [charges 0] 25e-6}
}

test pump_missing_offset {
    set offsets [lreplace [offsets] 25 25]
    set charges [lreplace [charges 25e-6] 25 25]
    raises {*no charge given at offset 125.0 ps*} {measure::pump_figures $offsets $charges 25e-6}
    set offsets [lrange [offsets] 0 end-1]
    set charges [lrange [charges 25e-6] 0 end-1]
    raises {*no charge given at offset 500.0 ps*} {measure::pump_figures $offsets $charges 25e-6}
}

test pump_duplicate_offset {
    set offsets [linsert [offsets] 5 0.5e-12]
    set charges [linsert [charges 25e-6] 5 0.0]
    raises {*duplicate offsets*} {measure::pump_figures $offsets $charges 25e-6}
}

test pump_length_mismatch {
    raises {*41 offsets but 40 charges*} {
        measure::pump_figures [offsets] [lrange [charges 25e-6] 1 end] 25e-6
    }
}

test pump_bad_values {
    raises {*not a number*} {measure::pump_figures [offsets] [lreplace [charges 25e-6] 3 3 abc] 25e-6}
    raises {*icp must be positive*} {measure::pump_figures [offsets] [charges 25e-6] 0}
}
