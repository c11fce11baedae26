# ----------------------------------------------------------------------
# test_phase.tcl  Phase offsets, lock count and static phase error
# ----------------------------------------------------------------------

set period 20e-9

# Reference edges k = 0 .. 40, 20 ns apart
proc reference {} {
    lmap k [indices 41] {expr {$k * $::period}}
}

proc indices {count} {
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        lappend result $k
    }
    return $result
}

# Feedback edges with an offset per cycle, given as a command prefix
proc feedback {offset} {
    lmap k [indices 41] {expr {$k * $::period + [{*}$offset $k]}}
}

proc constant {value k} {
    return $value
}

proc except {index special value k} {
    expr {$k == $index ? $special : $value}
}

# n output edges a cycle, a quarter period after each reference edge,
# with the cycle at index holding count edges instead
proc output {n {index -1} {count 0}} {
    set edges {}
    foreach k [indices 41] {
        set edgesHere [expr {$k == $index ? $count : $n}]
        for {set i 0} {$i < $edgesHere} {incr i} {
            lappend edges [expr {$k * $::period + ($i + 0.25) * $::period / $edgesHere}]
        }
    }
    return $edges
}

# Cycles 0 .. 29 end before the step
set tstep [expr {30 * $period + 5e-9}]

# ----------------------------------------------------------------------
# phase_offsets
# ----------------------------------------------------------------------

test phase_offsets_sign {
    set ref {0 20e-9 40e-9}
    set fb {30e-12 19.96e-9 40.05e-9 50e-9}
    set offsets [measure::phase_offsets $ref $fb]
    near offset_0 [lindex $offsets 0] 30e-12 1e-18
    near offset_1 [lindex $offsets 1] -40e-12 1e-18
    near offset_2 [lindex $offsets 2] 50e-12 1e-18
    set swapped [measure::phase_offsets $fb $ref]
    near swapped_0 [lindex $swapped 0] -30e-12 1e-18
}

test phase_offsets_errors {
    raises {*ref has 0 edges*} {measure::phase_offsets {} {1e-9}}
    raises {*fb edge times do not increase*} {measure::phase_offsets {0 20e-9} {2e-9 1e-9}}
}

# ----------------------------------------------------------------------
# lock_cycles
# ----------------------------------------------------------------------

test lock_all_settled {
    set count [measure::lock_cycles [reference] [feedback {constant 20e-12}] [output 16] 16 $::tstep]
    same settled $count 30
}

test lock_extra_output_edge {
    set count [measure::lock_cycles [reference] [feedback {constant 20e-12}] [output 16 10 17] 16 $::tstep]
    same settled $count 19
}

test lock_missing_output_edge {
    set count [measure::lock_cycles [reference] [feedback {constant 20e-12}] [output 16 10 15] 16 $::tstep]
    same settled $count 19
}

test lock_offset_late_and_early {
    set late [measure::lock_cycles [reference] [feedback {except 20 150e-12 20e-12}] [output 16] 16 $::tstep]
    same late $late 9
    set early [measure::lock_cycles [reference] [feedback {except 20 -150e-12 20e-12}] [output 16] 16 $::tstep]
    same early $early 9
    set wide [measure::lock_cycles [reference] [feedback {except 20 150e-12 20e-12}] [output 16] 16 $::tstep 200e-12]
    same wide_tolerance $wide 30
}

test lock_ignores_cycles_after_step {
    set count [measure::lock_cycles [reference] [feedback {except 35 500e-12 20e-12}] [output 16 32 3] 16 $::tstep]
    same settled $count 30
}

test lock_wrong_ratio {
    set count [measure::lock_cycles [reference] [feedback {constant 20e-12}] [output 16] 12 $::tstep]
    same settled $count 0
}

test lock_errors {
    raises {*no complete reference cycle*} {
        measure::lock_cycles [reference] [feedback {constant 0}] [output 16] 16 10e-9
    }
    raises {*positive integer*} {
        measure::lock_cycles [reference] [feedback {constant 0}] [output 16] 0 $::tstep
    }
    raises {*out has 0 edges*} {
        measure::lock_cycles [reference] [feedback {constant 0}] {} 16 $::tstep
    }
}

# ----------------------------------------------------------------------
# phase_error
# ----------------------------------------------------------------------

# The offset grows by 1 ps a cycle, so a window off by one cycle moves
# the mean by 1 ps
proc ramp {k} {
    expr {$k < 30 ? $k * 1e-12 : 500e-12}
}

test phase_error_window {
    set result [measure::phase_error [reference] [feedback ramp] $::tstep]
    near mean [dict get $result mean] 19.5e-12 1e-16
    near magnitude [dict get $result magnitude] 19.5e-12 1e-16
    set longer [measure::phase_error [reference] [feedback ramp] $::tstep 25]
    near mean_25 [dict get $longer mean] 17e-12 1e-16
}

test phase_error_swapped_inputs {
    set result [measure::phase_error [feedback {constant 30e-12}] [reference] $::tstep]
    near mean [dict get $result mean] -30e-12 1e-16
    near magnitude [dict get $result magnitude] 30e-12 1e-16
}

test phase_error_too_few_cycles {
    raises {*31 reference cycles needed*30 available*} {
        measure::phase_error [reference] [feedback ramp] $::tstep 31
    }
}
