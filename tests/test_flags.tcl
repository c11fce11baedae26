# ----------------------------------------------------------------------
# test_flags.tcl  Flags read at falling clock edges
# ----------------------------------------------------------------------

set period 20e-9
set edge   100e-12
set vdd    1.8

# Clock rising at k 20 ns and falling at k 20 ns + 10 ns, 100 ps edges,
# with its corner points at every edge
proc clock_points {cycles} {
    set times {}
    set values {}
    for {set k 0} {$k < $cycles} {incr k} {
        set rise [expr {$k * $::period}]
        set fall [expr {$rise + $::period / 2}]
        lappend times $rise [expr {$rise + $::edge}] $fall [expr {$fall + $::edge}]
        lappend values 0 $::vdd $::vdd 0
    }
    list $times $values
}

# A flag that takes level k 1 ns after rising edge k and holds it to the
# next cycle, on the clock's time points
proc flag_values {times levels} {
    lmap t $times {
        set k [expr {int(floor(($t - 1e-9) / $::period))}]
        expr {$k < 0 ? 0.0 : [lindex $levels $k]}
    }
}

# Starts at each rising edge
proc starts {cycles} {
    set result {}
    for {set k 0} {$k < $cycles} {incr k} {
        lappend result [expr {$k * $::period}]
    }
    return $result
}

lassign [clock_points 5] times clock

# ----------------------------------------------------------------------
# value_at
# ----------------------------------------------------------------------

test flags_value_at_interpolates {
    near middle [measure::value_at {0 1e-9 2e-9} {0 1.0 3.0} 1.5e-9] 2.0 1e-12
    near quarter [measure::value_at {0 1e-9 2e-9} {0 1.0 3.0} 0.25e-9] 0.25 1e-12
    near first [measure::value_at {0 1e-9 2e-9} {0.5 1.0 3.0} 0] 0.5 1e-12
    near last [measure::value_at {0 1e-9 2e-9} {0 1.0 3.0} 2e-9] 3.0 1e-12
}

# ngspice repeats a time point at a breakpoint
test flags_value_at_repeated_point {
    near step [measure::value_at {0 1e-9 1e-9 2e-9} {0 0 1.8 1.8} 1e-9] 1.8 1e-12
}

test flags_value_at_outside {
    raises {*outside the waveform*} {measure::value_at {0 1e-9} {0 1} 2e-9}
    raises {*outside the waveform*} {measure::value_at {1e-9 2e-9} {0 1} 0.5e-9}
}

# ----------------------------------------------------------------------
# flags_at_falls
# ----------------------------------------------------------------------

# Each level is read at its own cycle's falling edge. A reader that took
# the rising edge would see the previous cycle's level, shifted by one.
test flags_known_answer {
    set levels [list 0 $::vdd $::vdd 0 $::vdd]
    set flag [flag_values $::times $levels]
    same flags [measure::flags_at_falls $::times $::clock $flag $::vdd [starts 5]] {0 1 1 0 1}
}

# The clock passes half swing exactly on a time point, which is the start
test flags_start_on_the_edge {
    set times {}
    set clock {}
    set falls {}
    for {set k 0} {$k < 5} {incr k} {
        set fall [expr {$k * $::period + $::period / 2}]
        set middle [expr {$fall + $::edge / 2}]
        lappend times [expr {$k * $::period}] $fall $middle [expr {$fall + $::edge}]
        lappend clock $::vdd $::vdd [expr {$::vdd / 2}] 0
        lappend falls $middle
    }
    set flag [flag_values $times [list 0 $::vdd 0 0 $::vdd]]
    same flags [measure::flags_at_falls $times $clock $flag $::vdd $falls] {0 1 0 0 1}
}

# An inverted clock falls where the clock rises, one level earlier
test flags_inverted_clock {
    set levels [list $::vdd 0 0 $::vdd 0]
    set flag [flag_values $::times $levels]
    set inverted [lmap v $::clock {expr {$::vdd - $v}}]
    set later [lmap t [starts 4] {expr {$t + $::period / 2 + $::edge}}]
    same flags [measure::flags_at_falls $::times $inverted $flag $::vdd $later] {1 0 0 1}
}

# The flag rises within the clock's second fall, 45 ps after the clock
# starts to fall and ahead of its half-swing point at 30.063 ns. Read at
# the start of the fall, as a threshold at vdd would, it is still low.
test flags_read_at_half_swing {
    set times {0 10e-9 10.04e-9 10.045e-9 10.1e-9 20e-9 20.1e-9 30e-9 30.04e-9 30.045e-9 30.1e-9 35e-9}
    set clock {1.8 1.8 1.44 1.35 0 0 1.8 1.8 1.44 1.35 0 0}
    set flag  {0 0 0 0 0 0 0 0 0 1.8 1.8 1.8}
    same flags [measure::flags_at_falls $times $clock $flag 1.8 {0 20e-9}] {0 1}
    same doubled [measure::flags_at_falls $times $clock $flag 3.6 {20e-9}] {0}
}

test flags_logic_thresholds {
    foreach {level expected} {1.3 1 0.5 0 1.8 1 0 0} {
        set flag [lmap t $::times {expr {$level}}]
        same level_$level [measure::flags_at_falls $::times $::clock $flag $::vdd {0}] $expected
    }
}

test flags_undecided_level {
    set flag [lmap t $::times {expr {0.9}}]
    raises {*neither low nor high*} {measure::flags_at_falls $::times $::clock $flag $::vdd {0}}
    set flag [lmap t $::times {expr {1.2}}]
    raises {*neither low nor high*} {measure::flags_at_falls $::times $::clock $flag $::vdd {0}}
}

test flags_no_edge_after_start {
    set flag [flag_values $::times {0 0 0 0 0}]
    raises {*no falling clock edge after*} {
        measure::flags_at_falls $::times $::clock $flag $::vdd [list 0 [expr {4.6 * $::period}]]
    }
}

test flags_garbled_input {
    set flag [flag_values $::times {0 0 0 0 0}]
    raises {*not a number*} {measure::flags_at_falls $::times $::clock [lreplace $flag 3 3 nan] $::vdd {0}}
    raises {*not a number*} {measure::flags_at_falls $::times [lreplace $::clock 2 2 x] $flag $::vdd {0}}
    raises {*not a number*} {measure::flags_at_falls $::times $::clock $flag $::vdd {0 early}}
    raises {*flag values*} {measure::flags_at_falls $::times $::clock [lrange $flag 1 end] $::vdd {0}}
    raises {*clock values*} {measure::flags_at_falls $::times [lrange $::clock 1 end] $flag $::vdd {0}}
    raises {*must be positive*} {measure::flags_at_falls $::times $::clock $flag 0 {0}}
    raises {*must be positive*} {measure::flags_at_falls $::times $::clock $flag -1.8 {0}}
}

test flags_empty_waveform {
    raises {*at least two samples*} {measure::flags_at_falls {} {} {} 1.8 {0}}
}
