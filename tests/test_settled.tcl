# ----------------------------------------------------------------------
# test_settled.tcl  Settled-lock and step-response measurements
# ----------------------------------------------------------------------

set fref 50e6
set tref 20e-9
set n    16
set tout [expr {$tref / $n}]

proc indices {count} {
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        lappend result $k
    }
    return $result
}

# n edges a reference cycle from 1 ns, each moved by a command of its
# cycle and its index within the cycle
proc edges {cycles shift} {
    set result {}
    foreach k [indices $cycles] {
        foreach i [indices $::n] {
            lappend result [expr {1e-9 + $k * $::tref + $i * $::tout + [{*}$shift $k $i]}]
        }
    }
    return $result
}

proc still {k i} {
    return 0.0
}

# Index 0 late by 60 ps and index 1 by 18 ps in every cycle
proc spikes {k i} {
    expr {$i == 0 ? 60e-12 : ($i == 1 ? 18e-12 : 0.0)}
}

proc early_spike {k i} {
    expr {$i == 5 ? -40e-12 : ($i == 9 ? 30e-12 : 0.0)}
}

# 200 ps step at cycle 10, first-order with a time constant of 3 cycles
proc stepped {gain k i} {
    expr {$k < 10 ? 0.0 : $gain * 200e-12 * (1.0 - exp(-($k - 10 + 1) / 3.0))}
}

# ----------------------------------------------------------------------
# window_mean
# ----------------------------------------------------------------------

test window_mean_ramp {
    set times {0 1 2 3 4}
    set values {0 1 2 3 4}
    near whole [measure::window_mean $times $values 0 4] 2.0 1e-12
    near part [measure::window_mean $times $values 0.5 1.5] 1.0 1e-12
    near late [measure::window_mean $times $values 3 4] 3.5 1e-12
}

test window_mean_errors {
    raises {*empty window*} {measure::window_mean {0 1} {0 1} 1 1}
    raises {*do not span*} {measure::window_mean {0 1} {0 1} 0 2}
    raises {*not a number*} {measure::window_mean {0 1} {0 nan} 0 1}
    raises {*2 times but 1 values*} {measure::window_mean {0 1} {0} 0 1}
}

# ----------------------------------------------------------------------
# window_cycles
# ----------------------------------------------------------------------

# pwin high until 4.5 s, then low; samples each second
test window_cycles_count {
    set times {0 4.4 4.6 12}
    set values {1.8 1.8 0 0}
    set samples {0.5 1.5 2.5 3.5 4.5 5.5 6.5 7.5 8.5 9.5}
    same low [measure::window_cycles $times $values $samples 0.9 10] 5
    same before_8 [measure::window_cycles $times $values $samples 0.9 8] 3
    same inverted [measure::window_cycles $times [lmap v $values {expr {1.8 - $v}}] $samples 0.9 10] 0
}

test window_cycles_errors {
    raises {*no sample time*} {measure::window_cycles {0 1} {0 0} {0.5} 0.9 0.1}
    raises {*outside the waveform*} {measure::window_cycles {0 1} {0 0} {0.5 2} 0.9 3}
    raises {*samples has 0 edges*} {measure::window_cycles {0 1} {0 0} {} 0.9 3}
}

# ----------------------------------------------------------------------
# settling_cycles
# ----------------------------------------------------------------------

test settling_exponential {
    set values [lmap k [indices 401] {expr {1.0 - exp(-$k / 75.0)}}]
    near tau_75 [measure::settling_cycles $values] 75.0 1e-6
    set falling [lmap k [indices 401] {expr {0.3 + exp(-$k / 40.0)}}]
    near tau_40 [measure::settling_cycles $falling] 40.0 1e-6
}

# A fast mode at the start must not pull the estimate
test settling_two_modes {
    set values [lmap k [indices 301] {expr {0.01 * exp(-$k / 3.0) + 0.002 * exp(-$k / 137.0)}}]
    near tau_137 [measure::settling_cycles $values] 137.0 0.5
}

test settling_errors {
    raises {*no change*} {measure::settling_cycles {1 1 1 1 1 1 1 1 1}}
    raises {*at least nine*} {measure::settling_cycles {0 1 2}}
    raises {*not a number*} {measure::settling_cycles {0 x 1 2 3 4 5 6 7}}
    raises {*not a single decay*} {measure::settling_cycles {0 1 2 3 4 5 6 7 8}}
    raises {*not a single decay*} {measure::settling_cycles {5 0 3 1 2 0 4 1 3}}
}

# ----------------------------------------------------------------------
# geometric_limit
# ----------------------------------------------------------------------

test geometric_limit_known {
    # a held run's common-mode charge, in fC, settling by 0.73 a cycle
    set values [lmap k [indices 6] {expr {-8.8 + 25.0 * 0.73 ** $k}}]
    lassign [measure::geometric_limit $values] limit ratio
    near limit $limit -8.8 1e-6
    near ratio $ratio 0.73 1e-9
}

test geometric_limit_given_ratio {
    set values [lmap k [indices 6] {expr {-4.4 + 0.1 * 0.73 ** $k}}]
    lassign [measure::geometric_limit $values 0.73] limit ratio
    near limit $limit -4.4 1e-9
    near ratio $ratio 0.73 0
}

test geometric_limit_flat {
    # scatter with no decay reads as its mean
    lassign [measure::geometric_limit {-0.25 -0.26 -0.24 -0.25 -0.25}] limit ratio
    near limit $limit -0.25 1e-9
    near ratio $ratio 0.0 0
}

test geometric_limit_errors {
    raises {*still settling*} {measure::geometric_limit [lmap k [indices 6] {expr {1.0 + 0.97 ** $k}}]}
    catch {measure::geometric_limit [lmap k [indices 6] {expr {1.0 + 0.97 ** $k}}]} - options
    if {[dict get $options -errorcode] ne {MEASURE SETTLING}} {
        error "a record still settling does not carry the error code MEASURE SETTLING"
    }
    raises {*at least four*} {measure::geometric_limit {1 2 3}}
    raises {*not a number*} {measure::geometric_limit {1 x 2 3}}
    raises {*lies in*} {measure::geometric_limit {4 3 2 1} 1.2}
}

# ----------------------------------------------------------------------
# edge_displacement
# ----------------------------------------------------------------------

test edge_displacement_spikes {
    set result [measure::edge_displacement [edges 12 spikes] $::fref $::n 0.5e-9 10]
    # The grid takes up the mean of 78 ps over 16 edges, and its slope
    # about 0.1 ps more because the window starts on a spike
    near worst [dict get $result worst] [expr {60e-12 - 78e-12 / 16}] 0.2e-12
    near magnitude [dict get $result magnitude] [expr {60e-12 - 78e-12 / 16}] 0.2e-12
    same index [dict get $result index] 0
    near second [lindex [dict get $result folded] 1] [expr {18e-12 - 78e-12 / 16}] 0.2e-12
    near quiet [lindex [dict get $result folded] 7] [expr {-78e-12 / 16}] 0.2e-12
}

test edge_displacement_sign_and_order {
    set result [measure::edge_displacement [edges 12 early_spike] $::fref $::n 0.5e-9 10]
    near worst [dict get $result worst] [expr {-40e-12 + 10e-12 / 16}] 0.2e-12
    near magnitude [dict get $result magnitude] [expr {40e-12 - 10e-12 / 16}] 0.2e-12
    same index [dict get $result index] 5
    set still [measure::edge_displacement [edges 12 still] $::fref $::n 0.5e-9 10]
    near still [dict get $still magnitude] 0 1e-15
}

test edge_displacement_errors {
    set train [edges 12 still]
    set missing [lreplace $train 40 40]
    raises {*159 output edges in 10 reference cycles, 160 expected*} {
        measure::edge_displacement $missing $::fref $::n 0.5e-9 10
    }
    raises {*out edge times do not increase*} {
        measure::edge_displacement [lreverse $train] $::fref $::n 0.5e-9 10
    }
    raises {*holds 0 output edges*} {measure::edge_displacement $train $::fref $::n 1e-6 10}
    raises {*n must be a positive integer*} {measure::edge_displacement $train $::fref 0 0.5e-9 10}
}

# ----------------------------------------------------------------------
# output_phase and step_error_pct
# ----------------------------------------------------------------------

test output_phase_follows_step {
    set phases [measure::output_phase [edges 36 {stepped 1.0}] $::fref $::n 0.5e-9 35]
    same cycles [llength $phases] 35
    near before [lindex $phases 5] 0.5e-9 1e-15
    near first_after [lindex $phases 10] [expr {0.5e-9 + 200e-12 * (1 - exp(-1 / 3.0))}] 1e-15
    near late [lindex $phases 34] [expr {0.5e-9 + 200e-12 * (1 - exp(-25 / 3.0))}] 1e-15
}

# A missed edge is counted by the spacing, so the phase stays right
test output_phase_missing_edge {
    set train [lreplace [edges 36 still] 100 100]
    set phases [measure::output_phase $train $::fref $::n 0.5e-9 35]
    near cycle_6 [lindex $phases 6] 0.5e-9 1e-15
}

test step_error_known {
    set model [measure::output_phase [edges 36 {stepped 1.0}] $::fref $::n 0.5e-9 35]
    set same  [measure::output_phase [edges 36 {stepped 1.0}] $::fref $::n 0.7e-9 35]
    near equal [dict get [measure::step_error_pct $model $same 10 200e-12] pct] 0 1e-9

    set half [measure::output_phase [edges 36 {stepped 0.5}] $::fref $::n 0.5e-9 35]
    set result [measure::step_error_pct $model $half 10 200e-12]
    near half [dict get $result pct] [expr {50.0 * (1 - exp(-25 / 3.0))}] 1e-6
    same cycle [dict get $result cycle] 24
    near half_swapped [dict get [measure::step_error_pct $half $model 10 200e-12] pct] \
        [expr {50.0 * (1 - exp(-25 / 3.0))}] 1e-6

    set inverted [measure::output_phase [edges 36 {stepped -1.0}] $::fref $::n 0.5e-9 35]
    near inverted [dict get [measure::step_error_pct $model $inverted 10 200e-12] pct] \
        [expr {200.0 * (1 - exp(-25 / 3.0))}] 1e-6
}

test step_error_errors {
    raises {*step responses of 3 and 2 cycles*} {measure::step_error_pct {0 0 1} {0 1} 1 200e-12}
    raises {*no cycle after the step*} {measure::step_error_pct {0 0} {0 0} 2 200e-12}
    raises {*step is zero*} {measure::step_error_pct {0 0 1} {0 0 1} 1 0}
    raises {*not a number*} {measure::step_error_pct {0 0 1} {0 - 1} 1 200e-12}
}

# ----------------------------------------------------------------------
# cycle_means
# ----------------------------------------------------------------------

test cycle_means_ramp {
    set times {0 0.3 1.7 2.5 4}
    set values [lmap t $times {expr {2.0 * $t}}]
    set means [measure::cycle_means $times $values 0.5 1.0 3]
    near first [lindex $means 0] 2.0 1e-12
    near second [lindex $means 1] 4.0 1e-12
    near third [lindex $means 2] 6.0 1e-12
    set falling [measure::cycle_means $times [lmap v $values {expr {-$v}}] 0.5 1.0 3]
    near falling [lindex $falling 2] -6.0 1e-12
    near matches_window_mean [lindex $means 1] [measure::window_mean $times $values 1.5 2.5] 1e-12
}

# Samples on the window edges, 1 ns apart, as ngspice's linearize gives
test cycle_means_edges {
    set times {}
    set values {}
    for {set i 0} {$i <= 7000} {incr i} {
        lappend times [format %.8e [expr {$i * 1e-9}]]
        lappend values [expr {$i % 20 < 10 ? 1.0 : 0.0}]
    }
    set k 0
    foreach mean [measure::cycle_means $times $values 0 20e-9 350] {
        near mean_$k $mean 0.5 1e-9
        incr k
    }
}

test cycle_means_errors {
    raises {*do not span*} {measure::cycle_means {0 1 2} {0 1 2} 0.5 1.0 2}
    raises {*not a number*} {measure::cycle_means {0 1 2} {0 x 2} 0 1.0 2}
    raises {*period must be positive*} {measure::cycle_means {0 1 2} {0 1 2} 0 0 2}
    raises {*count must be a positive integer*} {measure::cycle_means {0 1 2} {0 1 2} 0 1.0 0}
}
