# ----------------------------------------------------------------------
# test_spur.tcl  Reference sideband from output edge times
# ----------------------------------------------------------------------

set pi   3.14159265358979323846
set fref 50e6

# Rising edges from 1 ns on, each moved by the timing error of its
# ideal time, for 22 reference periods
proc train {fout timing} {
    set edges {}
    set count [expr {round(22 * $fout / $::fref)}]
    for {set i 0} {$i < $count} {incr i} {
        set ideal [expr {$i / $fout}]
        lappend edges [expr {1e-9 + $ideal + [apply $timing $ideal]}]
    }
    return $edges
}

proc sine {peak frequency phase} {
    list t [list expr "$peak * sin(2 * $::pi * $frequency * \$t + $phase)"]
}

# Window of 20 reference periods, starting 100 ps before the first edge
proc spur {edges {periods 20}} {
    set from 0.9e-9
    measure::spur_dbc $edges $::fref $from [expr {$from + $periods / $::fref}]
}

# ----------------------------------------------------------------------
# Sinusoidal timing error
# ----------------------------------------------------------------------

test spur_sine_10ps_800mhz {
    near sine_phase [spur [train 800e6 [sine 10e-12 $::fref 0]]] -31.995 0.05
    near cosine_phase [spur [train 800e6 [sine 10e-12 $::fref [expr {$::pi / 2}]]]] -31.995 0.05
}

test spur_sine_20ps_800mhz {
    near spur [spur [train 800e6 [sine 20e-12 $::fref 0.3]]] -25.975 0.05
}

test spur_sine_10ps_600mhz {
    near spur [spur [train 600e6 [sine 10e-12 $::fref 1.0]]] -34.494 0.05
}

test spur_ignores_second_harmonic {
    set level [spur [train 800e6 [sine 10e-12 [expr {2 * $::fref}] 0.7]]]
    if {$level > -70} {
        error "spur is $level dBc for a timing error at 2 fref, expected below -70"
    }
}

test spur_partial_period_dropped {
    set edges [train 800e6 [sine 10e-12 $::fref 0.4]]
    near spur [spur $edges 20.6] [spur $edges 20] 1e-9
}

# ----------------------------------------------------------------------
# Sawtooth timing error
# ----------------------------------------------------------------------

# Sixteen edges a period on a ramp of 40 ps peak to peak. The sampled
# ramp has a fundamental of t_a / (15 sin(pi/16)), 0.7 dB above the
# continuous sawtooth estimate of 20 log10(t_a fout) = -29.9 dBc.
test spur_sawtooth_40ps {
    set timing {t {expr {-20e-12 + 40e-12 * (round($t * 800e6) % 16) / 15.0}}}
    set level [spur [train 800e6 $timing]]
    set exact [expr {20 * log10($::pi * 800e6 * 40e-12 / (15 * sin($::pi / 16)))}]
    near spur $level $exact 0.1
    near spur_estimate $level -29.9 1.0
}

# ----------------------------------------------------------------------
# Input errors
# ----------------------------------------------------------------------

test spur_short_window {
    set edges [train 800e6 [sine 10e-12 $::fref 0]]
    raises {*fewer than two reference periods*} {spur $edges 1.9}
}

test spur_too_few_edges {
    set edges [train 100e6 [sine 10e-12 $::fref 0]]
    raises {*6 output edges, at least 8*} {spur $edges 3}
}

test spur_bad_input {
    raises {*fref must be positive*} {measure::spur_dbc {1e-9 2e-9} 0 0 1e-6}
    raises {*out edge times do not increase*} {measure::spur_dbc {1e-9 3e-9 2e-9} 50e6 0 1e-6}
    raises {*not a number*} {measure::spur_dbc {1e-9 x 2e-9} 50e6 0 1e-6}
}
