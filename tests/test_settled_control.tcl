# ----------------------------------------------------------------------
# test_settled_control.tcl  Charge rate, plane, drift and model edges
# ----------------------------------------------------------------------

set tref 20e-9
set c1   95e-12
set c2   6e-12

proc indices {count} {
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        lappend result $k
    }
    return $result
}

# Filter state sampled every 0.5 ns over cycles of 20 ns. The differential
# control and plates each ramp at a rate per cycle, and the control carries
# a ripple that repeats every cycle.
proc filter_state {cycles control_rate plate_rate {ripple 0.0}} {
    set times {}
    set vcp {}
    set vcn {}
    set zp {}
    set zn {}
    foreach i [indices [expr {$cycles * 40 + 1}]] {
        set t [expr {$i * 0.5e-9}]
        set k [expr {$t / $::tref}]
        set wiggle [expr {$ripple * sin(2 * 3.14159265358979 * $k)}]
        set vd [expr {0.02 + $control_rate * $k + $wiggle}]
        set zd [expr {0.02 + $plate_rate * $k}]
        lappend times $t
        lappend vcp [expr {0.9 + $vd / 2}]
        lappend vcn [expr {0.9 - $vd / 2}]
        lappend zp [expr {0.9 + $zd / 2}]
        lappend zn [expr {0.9 - $zd / 2}]
    }
    list $times $vcp $vcn $zp $zn
}

# ----------------------------------------------------------------------
# cycle_charges
# ----------------------------------------------------------------------

# 0.2 mV a cycle on the plates and 1 mV on the control: c1/2 x 0.2 mV
# plus c2/2 x 1 mV in every cycle
test cycle_charges_known {
    lassign [filter_state 8 1e-3 0.2e-3 5e-3] times vcp vcn zp zn
    set expected [expr {$::c1 / 2 * 0.2e-3 + $::c2 / 2 * 1e-3}]
    set charges [measure::cycle_charges $times $vcp $vcn $zp $zn 2e-9 $::tref 6 $::c1 $::c2]
    same count [llength $charges] 5
    foreach charge $charges {
        near rising $charge $expected 1e-19
    }
    set falling [measure::cycle_charges $times $vcn $vcp $zn $zp 2e-9 $::tref 6 $::c1 $::c2]
    near falling [lindex $falling 2] [expr {-$expected}] 1e-19
}

# Charge moving from the controls onto the plates counts as none
test cycle_charges_transfer {
    set share [expr {-$::c1 / $::c2 * 0.1e-3}]
    lassign [filter_state 8 $share 0.1e-3] times vcp vcn zp zn
    foreach charge [measure::cycle_charges $times $vcp $vcn $zp $zn 0 $::tref 8 $::c1 $::c2] {
        near held $charge 0 1e-21
    }
}

test cycle_charges_errors {
    lassign [filter_state 4 1e-3 0.2e-3] times vcp vcn zp zn
    raises {*at least two cycles*} {
        measure::cycle_charges $times $vcp $vcn $zp $zn 0 $::tref 1 $::c1 $::c2
    }
    raises {*c1 must be positive*} {
        measure::cycle_charges $times $vcp $vcn $zp $zn 0 $::tref 3 -1e-12 $::c2
    }
    raises {*do not span*} {
        measure::cycle_charges $times $vcp $vcn $zp $zn 0 $::tref 5 $::c1 $::c2
    }
    raises {*plate_n values*} {
        measure::cycle_charges $times $vcp $vcn $zp [lrange $zn 1 end] 0 $::tref 3 $::c1 $::c2
    }
    raises {*vcn holds "nan"*} {
        measure::cycle_charges $times $vcp [lreplace $vcn 7 7 nan] $zp $zn 0 $::tref 3 $::c1 $::c2
    }
}

# ----------------------------------------------------------------------
# plane
# ----------------------------------------------------------------------

# z = 2 - 3 x + 0.5 y, from points in any order and off the origin
test plane_known {
    set points {{0 0 2} {1 0 -1} {0 2 3}}
    lassign [measure::plane $points] a b c
    near a $a 2.0 1e-12
    near b $b -3.0 1e-12
    near c $c 0.5 1e-12
    lassign [measure::plane {{0.008 0.9 -0.4} {0.011 0.9 -9.4} {0.008 0.903 -0.25}}] a b c
    near slope_x $b -3000.0 1e-6
    near slope_y $c 50.0 1e-6
    near value [expr {$a + $b * 0.01 + $c * 0.901}] -6.35 1e-9
}

test plane_errors {
    raises {*one line*} {measure::plane {{0 0 1} {1 1 2} {2 2 3}}}
    raises {*three points*} {measure::plane {{0 0 1} {1 0 2}}}
    raises {*x, y and z*} {measure::plane {{0 0 1} {1 0} {0 1 2}}}
    raises {*not a number*} {measure::plane {{0 0 1} {1 0 x} {0 1 2}}}
}

# ----------------------------------------------------------------------
# offset_drift
# ----------------------------------------------------------------------

test offset_drift_known {
    set ramp [lmap k [indices 10] {expr {$k * 1e-12 + 3e-12}}]
    near rising [measure::offset_drift $ramp 3] 7e-12 1e-18
    near falling [measure::offset_drift [lreverse $ramp] 3] -7e-12 1e-18
    near ends_of_two [measure::offset_drift $ramp 2] 8e-12 1e-18
    near flat [measure::offset_drift {5e-12 5e-12 5e-12 5e-12 5e-12 5e-12} 3] 0 1e-18
}

test offset_drift_errors {
    raises {*needs 6 offsets, got 5*} {measure::offset_drift {1 2 3 4 5} 3}
    raises {*not a number*} {measure::offset_drift {1 2 nan 4 5 6} 3}
    raises {*ends must be a positive integer*} {measure::offset_drift {1 2 3 4} 0}
}

# ----------------------------------------------------------------------
# phase_edges
# ----------------------------------------------------------------------

test phase_edges_ramp {
    set times [lmap i [indices 101] {expr {$i * 0.1}}]
    set phase [lmap t $times {expr {2.0 * $t + 0.1}}]
    set edges [measure::phase_edges $times $phase 0.5]
    same count [llength $edges] 20
    near first [lindex $edges 0] 0.2 1e-12
    near second [lindex $edges 1] 0.7 1e-12
    near last [lindex $edges end] 9.7 1e-12
    set whole [measure::phase_edges $times $phase 0.0]
    near whole [lindex $whole 0] 0.45 1e-12
}

# A phase that falls back by 0.3 gives each edge once
test phase_edges_fall_back {
    set times {0 1 2 3 4}
    set phase {0 1.0 0.7 1.9 2.8}
    set edges [measure::phase_edges $times $phase 0.5]
    same count [llength $edges] 3
    near first [lindex $edges 0] 0.5 1e-12
    near second [lindex $edges 1] [expr {2 + 0.8 / 1.2}] 1e-12
    near third [lindex $edges 2] [expr {3 + 0.6 / 0.9}] 1e-12
}

test phase_edges_errors {
    raises {*2 times but 3 phase values*} {measure::phase_edges {0 1} {0 1 2}}
    raises {*at least two samples*} {measure::phase_edges {0} {0}}
    raises {*not a number*} {measure::phase_edges {0 1 2} {0 inf 2}}
    raises {*fraction must lie*} {measure::phase_edges {0 1 2} {0 1 2} 1.0}
    raises {*gives 0 edges*} {measure::phase_edges {0 1 2} {0 0.1 0.2}}
    raises {*times do not increase*} {measure::phase_edges {0 2 1 3} {0 1 2 3}}
}

# Edges from a phase held late by d(k) in cycle k give d(k) back as the
# output phase, with the sign of a late edge
test phase_edges_output_phase {
    set n 16
    set fref 50e6
    set times {}
    set phase {}
    foreach i [indices 6001] {
        set t [expr {$i * 20e-12}]
        set k [expr {int(floor($t * $fref))}]
        set delay [expr {$k < 3 ? 0.0 : 150e-12}]
        lappend times $t
        lappend phase [expr {$n * $fref * ($t - $delay)}]
    }
    set edges [measure::phase_edges $times $phase 0.5]
    set phases [measure::output_phase $edges $fref $n 0 5]
    near before [expr {[lindex $phases 2] - [lindex $phases 0]}] 0 1e-15
    near after [expr {[lindex $phases 4] - [lindex $phases 0]}] 150e-12 1e-15
}

# Held surfaces: charges quadratic in the control and linear in the
# common mode, as at ss_hot, where the charge fell by about 7.8 fC/mV
# below the middle of the hold range and 1.1 fC/mV above it
proc held_qd {x y} { expr {5.0 - 2000.0 * ($x - 0.03) + 1.0e5 * ($x - 0.03) ** 2 - 1800.0 * ($y - 0.855)} }
proc held_qc {x y} { expr {1.0 - 100.0 * ($x - 0.03) - 2000.0 * ($y - 0.855)} }
proc held_points {proc} {
    set points {}
    foreach {x y} {0.032 0.855 0.035 0.855 0.029 0.855 0.032 0.858} {
        lappend points [list $x $y [$proc $x $y]]
    }
    return $points
}

test held_surface_parabola_exact {
    lassign [held_points held_qd] a b e c
    set surface [measure::held_surface $a [list $b $e] $c]
    foreach {x y} {0.027 0.850 0.031 0.857 0.04 0.86} {
        near "qd at $x, $y" [measure::held_value $surface $x $y] [held_qd $x $y] 1e-9
    }
}

test held_zero_nearest_root {
    lassign [held_points held_qd] a b e c
    set qd [measure::held_surface $a [list $b $e] $c]
    lassign [held_points held_qc] a b e c
    set qc [measure::held_surface $a [list $b $e] $c]
    lassign [measure::held_zero $qd $qc] x y
    near "qd there" [held_qd $x $y] 0.0 1e-9
    near "qc there" [held_qc $x $y] 0.0 1e-9
    # the parabola's other root lies 14.6 mV away; the nearer one is taken
    near "control" $x 0.03246 1e-4
}

test held_zero_one_side_is_the_plane {
    lassign [held_points held_qd] a b e c
    set qd [measure::held_surface $a [list $b] $c]
    lassign [held_points held_qc] a b e c
    set qc [measure::held_surface $a [list $b] $c]
    lassign [measure::held_zero $qd $qc] x y
    # the same answer as the planes through a, b and c
    set pd [measure::plane [list {*}[lrange [held_points held_qd] 0 1] [lindex [held_points held_qd] 3]]]
    set pc [measure::plane [list {*}[lrange [held_points held_qc] 0 1] [lindex [held_points held_qc] 3]]]
    lassign $pd d0 d1 d2
    lassign $pc c0 c1 c2
    near "plane qd" [expr {$d0 + $d1 * $x + $d2 * $y}] 0.0 1e-9
    near "plane qc" [expr {$c0 + $c1 * $x + $c2 * $y}] 0.0 1e-9
}

test held_surface_bad_runs {
    raises {*one or two runs*} { measure::held_surface {0 0 1} {} {0 1 2} }
    raises {*another common mode*} { measure::held_surface {0 0 1} {{1 0.1 2}} {0 1 2} }
    raises {*at a's control*} { measure::held_surface {0 0 1} {{0 0 2}} {0 1 2} }
    raises {*run c must hold*} { measure::held_surface {0 0 1} {{1 0 2}} {1 1 2} }
    raises {*one control*} { measure::held_surface {0 0 1} {{1 0 2} {1 0 3}} {0 1 2} }
    raises {*not a number*} { measure::held_surface {0 0 x} {{1 0 2}} {0 1 2} }
    raises {*does not depend on the common mode*} {
        measure::held_zero {0 0 1 1 0 0} {0 0 1 1 0 0}
    }
    raises {*other centres*} { measure::held_zero {0 0 1 1 0 1} {1 0 1 1 0 1} }
}
