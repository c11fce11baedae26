# ----------------------------------------------------------------------
# test_model.tcl  Model fit measurements and parameter files
# ----------------------------------------------------------------------

source [file join $::root tcl model.tcl]

# ----------------------------------------------------------------------
# Tuning and temperature laws
# ----------------------------------------------------------------------

test gain_law_known {
    set f0 700e6
    set x 0.25
    lassign [model::gain_law [expr {$f0 * (1 - 0.38 * $x + 0.1 * $x * $x)}] $f0 \
        [expr {$f0 * (1 + 0.38 * $x + 0.1 * $x * $x)}] $x] k1 k2
    near kv1 $k1 0.38 1e-9
    near kv2 $k2 0.1 1e-9
}

test gain_law_falling_sign {
    lassign [model::gain_law 710e6 700e6 690e6 0.25] k1 k2
    near kv1 $k1 [expr {-20.0 / 700 / 0.5}] 1e-9
}

test gain_law_garbled {
    raises "*not a number*" { model::gain_law 690e6 abc 710e6 0.25 }
    raises "*x > 0*" { model::gain_law 690e6 700e6 710e6 0 }
}

test temperature_law_known {
    set k1 2.5e-3
    set k2 -4e-6
    set f 700e6
    lassign [model::temperature_law [expr {$f * (1 - 67 * $k1 + 67 * 67 * $k2)}] $f \
        [expr {$f * (1 + 98 * $k1 + 98 * 98 * $k2)}]] a b
    near kt1 $a $k1 1e-12
    near kt2 $b $k2 1e-14
}

test temperature_law_garbled {
    raises "*not a number*" { model::temperature_law 600e6 {} 800e6 }
}

# ----------------------------------------------------------------------
# Band law
# ----------------------------------------------------------------------

# A bank whose bits take unequal, non-binary steps off the period, so
# that a swapped bit or a doubled share shows
proc bank_steps {} { list 6e-12 12.5e-12 27e-12 55e-12 121e-12 }

proc bank_period {code} {
    set period [expr {1.0 / 550e6}]
    set bit 0
    foreach step [bank_steps] {
        if {($code >> $bit) & 1} { set period [expr {$period - $step}] }
        incr bit
    }
    return $period
}

proc bank_params {} {
    set params [model::read_params [file join $::root model typical_params.txt]]
    set f_bits [lmap bit {0 1 2 3 4} {expr {1.0 / [bank_period [expr {1 << $bit}]]}}]
    set shares [model::bank_bits [expr {1.0 / [bank_period 0]}] $f_bits [expr {1.0 / [bank_period 31]}]]
    foreach band {0 15 31} {
        dict set params f_band$band [expr {1.0 / [bank_period $band]}]
    }
    for {set bit 0} {$bit < 5} {incr bit} {
        dict set params bank_bit$bit [lindex $shares $bit]
    }
    foreach name {kt1_band0 kt2_band0 kt1_band15 kt2_band15 kt1_band31 kt2_band31} {
        dict set params $name 0.0
    }
    return $params
}

test bank_bits_known {
    set params [bank_params]
    set total [tcl::mathop::+ {*}[bank_steps]]
    set bit 0
    foreach step [bank_steps] {
        near bank_bit$bit [dict get $params bank_bit$bit] [expr {$step / $total}] 1e-9
        incr bit
    }
}

test bank_law_every_code {
    set params [bank_params]
    for {set band 0} {$band < 32} {incr band} {
        set expected [expr {1.0 / [bank_period $band]}]
        near "band $band" [expr {[model::law $params $band 0.0 27] / $expected}] 1.0 1e-9
    }
    # a fade between 15 and 16 averages the two periods
    set expected [expr {2.0 / ([bank_period 15] + [bank_period 16])}]
    near "band 15.5" [expr {[model::law $params 15.5 0.0 27] / $expected}] 1.0 1e-9
}

test bank_law_drift {
    set params [bank_params]
    dict set params kt1_band15 2e-3
    dict set params kt2_band15 -5e-6
    set expected [expr {[dict get $params f_band15] * (1 - 67 * 2e-3 - 67 * 67 * 5e-6)}]
    near "band 15 at -40 C" [expr {[model::law $params 15 0.0 -40] / $expected}] 1.0 1e-9
    near "band 31 at -40 C" [expr {[model::law $params 31 0.0 -40] / [dict get $params f_band31]}] 1.0 1e-9
}

test bank_bits_garbled {
    raises "*5 bit frequencies*" { model::bank_bits 550e6 {560e6 570e6 590e6 620e6} 900e6 }
    raises "*faster than band 0*" { model::bank_bits 900e6 {560e6 570e6 590e6 620e6 700e6} 550e6 }
    raises "*not a number*" { model::bank_bits 550e6 {560e6 x 590e6 620e6 700e6} 900e6 }
}

test tune_skips_anchors {
    set params [bank_params]
    foreach target {600e6 700e6 800e6 880e6} {
        lassign [model::tune $params $target 27 {0 1 2 4 8 15 16 31}] band vcp
        if {$band in {0 1 2 4 8 15 16 31}} { error "tuned to anchor band $band for $target Hz" }
    }
    same "band for band 31's own frequency" [lindex [model::tune $params [dict get $params f_band31] 27] 0] 31
}

# ----------------------------------------------------------------------
# Single-temperature fit
# ----------------------------------------------------------------------

test single_law_holds_anchors {
    set params [model::flat_drift [model::read_params [file join $::root model typical_params.txt]]]
    foreach temp {-40 27 125} {
        foreach band {0 15 31} {
            near "band $band at $temp C" [expr {[model::law $params $band 0.0 $temp] / [dict get $params f_band$band]}] 1.0 1e-9
        }
        near "band 18 at $temp C" [expr {[model::law $params 18 0.0 $temp] / [model::law $params 18 0.0 27]}] 1.0 1e-12
    }
}

test single_pull_values {
    set params [model::even_pull [model::read_params [file join $::root model typical_params.txt]] 0.55 -232.5e-12]
    foreach name {inj_cold inj_room inj_hot} {
        near $name [dict get $params $name] 0.55 1e-12
    }
    near inj_delay [dict get $params inj_delay] 232.5e-12 1e-15
    near "inj_delay, null late" [model::pull_delay 100e-12 50e6] 525e-12 1e-15
    raises "*not a number*" { model::even_pull $params {} 0 }
}

test fit_mode_garbled {
    raises "*full or single*" { model::fit /tmp 1.8 27 double }
}

# ----------------------------------------------------------------------
# Injection pull
# ----------------------------------------------------------------------

# Crossings of a ring with half period half, and a shift at each
# reference edge of amplitude sin(pi (o - null) / half) with o the
# edge's offset from the last crossing, folded to the half-period grid
proc pulled_ring {half fraction null refs} {
    set pi [expr {acos(-1)}]
    set w [expr {2 * $pi / $half}]
    set crossings {}
    set next 0.1e-9
    set index 0
    set stop [expr {[lindex $refs end] + 5e-9}]
    while {$next < $stop} {
        if {$index < [llength $refs] && $next > [lindex $refs $index]} {
            set ref [lindex $refs $index]
            set last [lindex $crossings end]
            set lag [expr {$ref - $last}]
            set offset [expr {$lag - round($lag / $half) * $half}]
            set shift [expr {$fraction / $w * sin($w * ($offset - $null))}]
            set next [expr {$next + $shift}]
            incr index
        }
        lappend crossings $next
        set next [expr {$next + $half}]
    }
    return $crossings
}

proc references {} {
    set refs {}
    for {set k 0} {$k < 10} {incr k} { lappend refs [expr {25e-9 + $k * 5.29e-9}] }
    return $refs
}

test pull_fraction_known {
    set refs [references]
    set result [model::pull_fraction [pulled_ring 625e-12 0.6 -300e-12 $refs] $refs]
    near fraction [dict get $result fraction] 0.6 0.02
    near null [dict get $result null] -300e-12 5e-12
}

test pull_fraction_weak {
    set refs [references]
    set result [model::pull_fraction [pulled_ring 625e-12 0.25 100e-12 $refs] $refs]
    near fraction [dict get $result fraction] 0.25 0.01
    near null [dict get $result null] 100e-12 5e-12
}

test pull_fraction_too_few {
    set refs [lrange [references] 0 2]
    raises "*at least 4*" { model::pull_fraction [pulled_ring 625e-12 0.6 0 $refs] $refs }
}

test pull_fraction_no_crossings {
    raises "*too few ring crossings*" { model::pull_fraction {1e-9 2e-9 3e-9} [references] }
}

# ----------------------------------------------------------------------
# Pump, window and filter
# ----------------------------------------------------------------------

test pump_current_known {
    near icp [model::pump_current 400e-12 10e-15 -400e-12 -10e-15] 25e-6 1e-12
    near icp [model::pump_current -400e-12 -80e-15 400e-12 80e-15] 200e-6 1e-12
}

test pump_current_swapped_sign {
    raises "*does not rise*" { model::pump_current 400e-12 -10e-15 -400e-12 10e-15 }
    raises "*equal*" { model::pump_current 400e-12 1e-15 400e-12 2e-15 }
}

test window_threshold_known {
    near threshold [model::window_threshold {264e-12 -236e-12 364e-12 -336e-12 400e-12} {0 0 1 1 1}] 300e-12 1e-15
    near threshold [model::window_threshold {-336e-12 364e-12 -236e-12 264e-12} {1 1 0 0}] 300e-12 1e-15
}

test window_threshold_garbled {
    raises "*never high*" { model::window_threshold {100e-12 200e-12} {0 0} }
    raises "*high at*" { model::window_threshold {100e-12 300e-12} {1 0} }
    raises "*0 or 1*" { model::window_threshold {100e-12} {0.9} }
}

proc admittance {r c1 c2 frequency} {
    set w [expr {2 * acos(-1) * $frequency}]
    # 1 / (R + 1/(j w C1)) = j w C1 / (1 + j w R C1)
    set a [expr {$w * $r * $c1}]
    set re [expr {$w * $c1 * $a / (1 + $a * $a)}]
    set im [expr {$w * $c1 / (1 + $a * $a) + $w * $c2}]
    list $frequency $re $im
}

test filter_values_known {
    lassign [model::filter_values [admittance 13e3 95e-12 6e-12 100] \
        [admittance 13e3 95e-12 6e-12 1e6] [admittance 13e3 95e-12 6e-12 1e10]] r c1 c2
    near r $r 13e3 50
    near c1 $c1 95e-12 0.5e-12
    near c2 $c2 6e-12 0.05e-12
}

test filter_values_garbled {
    raises "*not capacitive*" { model::filter_values {100 1e-9 -1e-8} {1e6 1e-5 1e-5} {1e10 1e-4 0.3} }
    raises "*not a number*" { model::filter_values {100 x 1e-8} {1e6 1e-5 1e-5} {1e10 1e-4 0.3} }
}

test integral_and_sample {
    near integral [model::integral {0 1 2 3} {0 2 2 0} 0.5 2.5] 3.5 1e-12
    near sample [measure::value_at {0 1 2} {0 10 20} 1.5] 15 1e-12
    raises "*outside*" { measure::value_at {0 1 2} {0 10 20} 3 }
}

# ----------------------------------------------------------------------
# Parameter files
# ----------------------------------------------------------------------

test params_round_trip {
    set params [model::read_params [file join $::root model typical_params.txt]]
    set path [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] model-params-[pid].txt]
    model::write_params $path $params {"copy for the round trip"}
    set again [model::read_params $path]
    file delete $path
    foreach name [model::names] {
        near $name [dict get $again $name] [dict get $params $name] [expr {1e-5 * abs([dict get $params $name])}]
    }
}

test params_garbled {
    raises "*not 'name = value'*" { model::read_params [file join $::cases model_params_garbled.params] }
    raises "*lacks parameter*" { model::read_params [file join $::cases model_params_short.params] }
    raises "*given twice*" { model::read_params [file join $::cases model_params_twice.params] }
    raises "*not a number*" { model::read_params [file join $::cases model_params_nan.params] }
    raises "*no parameter file*" { model::read_params [file join $::cases model_params_none.params] }
}

# ----------------------------------------------------------------------
# Loop deck
# ----------------------------------------------------------------------

proc setting {args} {
    dict merge [dict create n 16 band 23 vcp 0.9 phase_s 1e-9 t_stop_s 1e-6 temp 27] $args
}

test deck_model_lines {
    set params [model::read_params [file join $::root model typical_params.txt]]
    set deck [model::deck /tmp loop $params [setting]]
    if {![regexp {\.model ilcm_osc_fit ilcm_osc \(pulsed=0 vdd=1\.8 } $deck]} {
        error "oscillator model line not as expected"
    }
    if {![regexp {\.ic v\(bandf\)=23 v\(psi\)=0\.8 } $deck]} {
        error "initial phase of 1 ns at N = 16 is not 0.8 cycles"
    }
}

test deck_temperature_ramp {
    set params [model::read_params [file join $::root model typical_params.txt]]
    set deck [model::deck /tmp loop $params [setting temp {0 -40 2e-4 125}]]
    if {[string first "vtemp temp 0 pwl(0 -40 0.0002 125)" $deck] < 0} {
        error "ramp source missing"
    }
    raises "*time and temperature pairs*" { model::deck /tmp loop $params [setting temp {0 -40 1e-4}] }
}

test deck_garbled_setting {
    set params [model::read_params [file join $::root model typical_params.txt]]
    raises "*N must be*" { model::deck /tmp loop $params [setting n 13] }
    raises "*unknown setting*" { model::deck /tmp loop $params [setting stop 1e-6] }
    raises "*lacks vcp*" { model::deck /tmp loop $params [dict remove [setting] vcp] }
}
