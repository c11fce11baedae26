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
    set params [model::even_pull [model::read_params [file join $::root model typical_params.txt]] 0.68 287e-12]
    foreach name {inj_cold inj_room inj_hot} {
        near $name [dict get $params $name] 0.68 1e-12
    }
    near inj_delay [dict get $params inj_delay] 287e-12 1e-15
    raises "*not a number*" { model::even_pull $params {} 0 }
}

test pull_delay_known {
    # the ring settles 23 ps after the middle of a pulse 264 ps late
    near "stable point early" [model::pull_delay {delay 264e-12 zero -23e-12}] 287e-12 1e-15
    near "stable point late" [model::pull_delay {delay 264e-12 zero 40e-12}] 224e-12 1e-15
}

test pull_delay_garbled {
    raises "*lacks zero*" { model::pull_delay {delay 264e-12} }
    raises "*not a number*" { model::pull_delay {delay 264e-12 zero x} }
    raises "*precedes the reference*" { model::pull_delay {delay 100e-12 zero 150e-12} }
}

# Pull curve drawn by the model's own one-pulse law, zero at -20 ps
proc law_pulls {lead lag slope} {
    set lambda [model::pull_lambda $slope]
    set pulls [dict create]
    foreach offset {-150e-12 -100e-12 -50e-12 -25e-12 0 25e-12 50e-12 100e-12 150e-12 200e-12} {
        set error [expr {$offset + 20e-12}]
        set span [expr {$error >= 0 ? $lead : $lag}]
        dict set pulls $offset [expr {$error - [model::pull_after $error $lambda $span 800e6]}]
    }
    dict create zero -20e-12 slope $slope pulls $pulls
}

test pull_spans_known {
    set spans [model::pull_spans [law_pulls 140e-12 70e-12 0.74] 800e6]
    near lead [dict get $spans inj_lead] 140e-12 1e-12
    near lag [dict get $spans inj_lag] 70e-12 1e-12
}

test pull_spans_sides_apart {
    # a narrow lagging side leaves the leading side as it is
    set spans [model::pull_spans [law_pulls 140e-12 45e-12 0.9] 800e6]
    near lead [dict get $spans inj_lead] 140e-12 1e-12
    near lag [dict get $spans inj_lag] 45e-12 1e-12
}

test pull_after_sinusoid {
    # a wide window leaves the sinusoid, whose tangent shrinks by e^-lambda
    set lambda [model::pull_lambda 0.7]
    set a [expr {8 * atan(1) * 2 * 800e6}]
    set after [model::pull_after 150e-12 $lambda 1e-6 800e6]
    set expected [expr {2 * atan(tan($a * 150e-12 / 2) * exp(-$lambda)) / $a}]
    near after $after $expected 0.05e-12
    near "small error" [model::pull_after 1e-12 $lambda 1e-6 800e6] 0.3e-12 0.002e-12
}

test pull_spans_garbled {
    raises "*lacks pulls*" { model::pull_spans {zero 0 slope 0.7} 800e6 }
    raises "*not a number*" { model::pull_spans {zero 0 slope 0.7 pulls {25e-12 x 50e-12 1e-12}} 800e6 }
    raises "*1 pull points on the lag side*" {
        model::pull_spans {zero 0 slope 0.7 pulls {-50e-12 -30e-12 25e-12 20e-12 50e-12 35e-12}} 800e6
    }
}

test fit_mode_garbled {
    raises "*full or single*" { model::fit /tmp 1.8 27 double }
}

# ----------------------------------------------------------------------
# Replica delay
# ----------------------------------------------------------------------

# Reference edges every 20 ns from 2 ns, refr edges delay later, the
# first of them start late
proc replica_edges {delay {start 0.0}} {
    set refs {}
    set refrs {}
    for {set k 0} {$k < 6} {incr k} {
        set ref [expr {2e-9 + $k * 20e-9}]
        lappend refs $ref
        lappend refrs [expr {$ref + $delay + ($k == 0 ? $start : 0.0) + ($k % 2 ? 0.5e-12 : -0.5e-12)}]
    }
    list $refs $refrs
}

test replica_delay_known {
    near delay [model::replica_delay {*}[replica_edges 498e-12]] 498e-12 0.2e-12
    near delay [model::replica_delay {*}[replica_edges 320e-12]] 320e-12 0.2e-12
}

test replica_delay_skips_start {
    # the first edge comes 40 ps late and is left out
    near delay [model::replica_delay {*}[replica_edges 498e-12 40e-12]] 498e-12 0.2e-12
}

test replica_delay_missing {
    lassign [replica_edges 498e-12] refs refrs
    raises "*no refr edge follows*" { model::replica_delay $refs [lreplace $refrs 3 3] }
    raises "*no refr edge follows*" { model::replica_delay $refs [lrange $refrs 0 end-1] }
    raises "*at least 1 needed*" { model::replica_delay $refs {} }
    raises "*at least 3 needed*" { model::replica_delay [lrange $refs 0 1] $refrs }
}

test replica_delay_garbled {
    lassign [replica_edges 498e-12] refs refrs
    raises "*not a number*" { model::replica_delay $refs [lreplace $refrs 2 2 x] }
    raises "*not steady*" { model::replica_delay $refs [lreplace $refrs 4 4 [expr {[lindex $refrs 4] + 30e-12}]] }
}

# ----------------------------------------------------------------------
# Detector offset clear of the cp_hi edge
# ----------------------------------------------------------------------

test clear_cycles_known {
    set refrs [lmap k {0 1 2 3 4 5 6 7} {expr {2.5e-9 + $k * 20e-9}}]
    same clear [model::clear_cycles $refrs [expr {[lindex $refrs 3] + 12e-9}]] {0 1 2 4 5 6 7}
    same clear [model::clear_cycles $refrs [expr {[lindex $refrs 4] - 4e-9}]] {0 1 2 3 5 6 7}
    same clear [model::clear_cycles $refrs 1e-6] {0 1 2 3 4 5 6 7}
    raises "*not a number*" { model::clear_cycles $refrs abc }
    raises "*not a number*" { model::clear_cycles {1e-9 x} 1e-6 }
}

test detector_offset_known {
    # fb 20 ps late at zero charge, so fb's lead is -20 ps
    set icp 200e-6
    set offsets {1.2e-12 -0.8e-12 0.5e-12}
    set charges [lmap offset $offsets {expr {$icp * ($offset - 20e-12)}}]
    near offset [model::detector_offset $offsets $charges $icp] -20e-12 1e-16
}

test detector_offset_clear_of_cp_hi {
    # Zero-offset cycles at x8, the second holding the cp_hi edge with
    # 30 fC of switching charge. Only the clear cycles give the null.
    set icp 200e-6
    set refrs [lmap k {0 1 2 3} {expr {2.5e-9 + $k * 20e-9}}]
    set hi_at [expr {[lindex $refrs 1] + 12e-9}]
    set offsets {0.4e-12 -0.3e-12 0.2e-12 0.1e-12}
    set charges [lmap offset $offsets {expr {$icp * ($offset + 15e-12)}}]
    lset charges 1 [expr {[lindex $charges 1] + 30e-15}]
    set clear [model::clear_cycles $refrs $hi_at]
    set kept [model::detector_offset [lmap k $clear {lindex $offsets $k}] [lmap k $clear {lindex $charges $k}] $icp]
    near offset $kept 15e-12 1e-16
    set all [model::detector_offset $offsets $charges $icp]
    if {abs($all - 15e-12) < 20e-12} {
        error "the held edge moved the null by only [expr {($all - 15e-12) * 1e12}] ps"
    }
}

test detector_offset_garbled {
    raises "*at least 2 cycles*" { model::detector_offset {0} {1e-15} 25e-6 }
    raises "*offsets against*" { model::detector_offset {0 1e-12} {1e-15} 25e-6 }
    raises "*not a number*" { model::detector_offset {0 nan} {1e-15 2e-15} 25e-6 }
    raises "*must be positive*" { model::detector_offset {0 1e-12} {1e-15 2e-15} 0 }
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

# pwin levels for a window 260 ps wide with fb early and 310 ps with fb
# late, at the pump deck's offsets
proc window_levels {offsets} {
    lmap offset $offsets {expr {$offset < 0 ? -$offset > 260e-12 : $offset > 310e-12}}
}

proc window_offsets {} {
    set offsets {400e-12 -400e-12 0.3e-12 -0.2e-12}
    foreach size {150 200 225 250 275 300 325 350 375 450} {
        lappend offsets [expr {$size * 1e-12}] [expr {-$size * 1e-12}]
    }
    return $offsets
}

test window_thresholds_each_side {
    set offsets [window_offsets]
    lassign [model::window_thresholds $offsets [window_levels $offsets]] early late
    near early $early 262.5e-12 1e-16
    near late $late 312.5e-12 1e-16
}

test window_thresholds_order {
    set offsets [lreverse [window_offsets]]
    lassign [model::window_thresholds $offsets [window_levels $offsets]] early late
    near early $early 262.5e-12 1e-16
    near late $late 312.5e-12 1e-16
}

test window_thresholds_garbled {
    raises "*never high with fb early*" { model::window_thresholds {-100e-12 -200e-12 300e-12 100e-12} {0 0 1 0} }
    raises "*never low with fb late*" { model::window_thresholds {-100e-12 -300e-12 300e-12 400e-12} {0 1 1 1} }
    raises "*fb late high at*" { model::window_thresholds {-100e-12 -300e-12 100e-12 300e-12} {0 1 1 0} }
    raises "*0 or 1*" { model::window_thresholds {100e-12} {0.9} }
    raises "*not a number*" { model::window_thresholds {100e-12 x} {0 1} }
    raises "*pwin levels*" { model::window_thresholds {100e-12 200e-12} {0} }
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
