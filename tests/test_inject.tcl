# ----------------------------------------------------------------------
# test_inject.tcl  Pulled phase, correction and gate pulse figures
# ----------------------------------------------------------------------

source [file join $root tcl inject.tcl]

set period 1.25e-9

# Differential crossings k = 0 .. 23, with those at or after t_from moved
proc crossings {{moved 0.0} {t_from 1}} {
    set rise {}
    set fall {}
    for {set k 0} {$k < 24} {incr k} {
        foreach {name phase} {rise 0.0 fall 0.5} {
            set t [expr {($k + $phase) * $::period}]
            if {$t >= $t_from} { set t [expr {$t + $moved}] }
            lappend $name $t
        }
    }
    dict create rise [list $rise] fall [list $fall]
}

# Reference and gate waveforms sampled every ps, gate high from rise to fall
proc pulse_wave {t_ref rise fall {second {}}} {
    set time {}
    set refin {}
    set gate {}
    for {set k 0} {$k <= 2000} {incr k} {
        set t [expr {$k * 1e-12}]
        lappend time $t
        lappend refin [expr {$t >= $t_ref ? 1.8 : 0.0}]
        set high [expr {$t >= $rise && $t < $fall}]
        if {$second ne {} && $t >= [lindex $second 0] && $t < [lindex $second 1]} { set high 1 }
        lappend gate [expr {$high ? 1.8 : 0.0}]
    }
    dict create time $time refin $refin gate $gate
}

# ----------------------------------------------------------------------
# Shift of later crossings
# ----------------------------------------------------------------------

test inject_shift_late {
    near shift [inject::shift [crossings] [crossings 20e-12 10e-9] 12e-9] 20e-12 1e-15
}

test inject_shift_early {
    near shift [inject::shift [crossings] [crossings -35e-12 10e-9] 12e-9] -35e-12 1e-15
}

test inject_shift_window {
    # crossings moved before the window are not counted
    near shift [inject::shift [crossings] [crossings 20e-12 15e-9] 10e-9] 0.0 20e-12
    set inside [inject::shift [crossings] [crossings 20e-12 15e-9] 15e-9]
    near shift $inside 20e-12 1e-15
}

test inject_shift_slip {
    raises {*quarter period*} {inject::shift [crossings] [crossings 400e-12 10e-9] 12e-9}
}

test inject_shift_short {
    raises {*crossings after*} {inject::shift [crossings] [crossings 20e-12 10e-9] 29e-9}
}

test inject_shift_garbled {
    set bad [dict create rise [list {1e-9 x 3e-9}] fall [list {1.5e-9 2.5e-9 3.5e-9}]]
    raises {*not a number*} {inject::shift $bad $bad 0}
}

# ----------------------------------------------------------------------
# Stable point and local slope
# ----------------------------------------------------------------------

# A pull curve that is not a sinusoid: slope 0.68 at its zero, -20 ps,
# saturating at 50 ps on the late side and 25 ps on the early side
proc skewed {offset} {
    set x [expr {0.68 * ($offset - -20e-12)}]
    set limit [expr {$x > 0 ? 50e-12 : 25e-12}]
    expr {$limit * tanh($x / $limit)}
}

proc skewed_pulls {offsets} {
    set pulls [dict create]
    foreach offset $offsets { dict set pulls $offset [skewed $offset] }
    return $pulls
}

# Slope at the rising zero of a sin(w o) + b cos(w o) + d fitted through
# the points, with w set by the 625 ps half period
proc sinusoid_slope {pulls} {
    set w [expr {2 * acos(-1) / 625e-12}]
    set m [lrepeat 3 [lrepeat 3 0.0]]
    set v [lrepeat 3 0.0]
    dict for {offset pulled} $pulls {
        set row [list [expr {sin($w * $offset)}] [expr {cos($w * $offset)}] 1.0]
        for {set i 0} {$i < 3} {incr i} {
            lset v $i [expr {[lindex $v $i] + [lindex $row $i] * $pulled}]
            for {set j 0} {$j < 3} {incr j} {
                lset m $i $j [expr {[lindex $m $i $j] + [lindex $row $i] * [lindex $row $j]}]
            }
        }
    }
    for {set col 0} {$col < 3} {incr col} {
        for {set row 0} {$row < 3} {incr row} {
            if {$row == $col} { continue }
            set factor [expr {[lindex $m $row $col] / [lindex $m $col $col]}]
            for {set j 0} {$j < 3} {incr j} {
                lset m $row $j [expr {[lindex $m $row $j] - $factor * [lindex $m $col $j]}]
            }
            lset v $row [expr {[lindex $v $row] - $factor * [lindex $v $col]}]
        }
    }
    lassign [lmap i {0 1 2} {expr {[lindex $v $i] / [lindex $m $i $i]}}] a b d
    set amplitude [expr {hypot($a, $b)}]
    set u [expr {asin(-$d / $amplitude)}]
    expr {$w * $amplitude * cos($u)}
}

test inject_stable_point_known {
    set offsets [concat $inject::offsets -30e-12 -10e-12]
    set result [inject::stable_point [skewed_pulls $offsets]]
    near zero [dict get $result zero] -20e-12 0.5e-12
    near slope [dict get $result slope] 0.68 0.015
}

test inject_stable_point_not_sinusoid {
    # the sinusoid through the same curve is about a third shallower
    set offsets [concat $inject::offsets -30e-12 -10e-12]
    set pulls [skewed_pulls $offsets]
    set local [dict get [inject::stable_point $pulls] slope]
    set fitted [sinusoid_slope $pulls]
    if {$fitted > 0.75 * $local} {
        error "sinusoid slope $fitted within 25% of the local slope $local"
    }
}

test inject_stable_point_refined {
    lassign [inject::refined [skewed_pulls $inject::offsets]] below above
    near below $below -30e-12 1.5e-12
    near above $above -10e-12 1.5e-12
}

test inject_stable_point_order {
    # the rising zero is the stable one, the falling zero is not
    set pulls [dict create 50e-12 -5e-12 0 5e-12 -30e-12 3e-12 -40e-12 -3e-12 -50e-12 -9e-12 -60e-12 -15e-12]
    set result [inject::stable_point $pulls]
    near zero [dict get $result zero] -35e-12 1e-15
    near slope [dict get $result slope] 0.6 1e-9
}

test inject_stable_point_coarse {
    raises {*fewer than two offsets*} {inject::stable_point [skewed_pulls $inject::offsets] 4e-12}
}

test inject_stable_point_none {
    raises {*0 times*} {inject::stable_point [dict create -50e-12 5e-12 0 20e-12 50e-12 40e-12]}
    raises {*2 times*} {inject::stable_point [dict create -60e-12 -1e-12 -50e-12 1e-12 -40e-12 -1e-12 -30e-12 1e-12]}
}

test inject_stable_point_diverges {
    raises {*outside (0, 2)*} {inject::stable_point [dict create -10e-12 -25e-12 0 0 10e-12 25e-12]}
}

test inject_stable_point_garbled {
    raises {*not a number*} {inject::stable_point [dict create -25e-12 nan 0 0 25e-12 1e-12]}
    raises {*at least 3*} {inject::stable_point [dict create 0 1e-12 10e-12 5e-12]}
    raises {*given twice*} {inject::stable_point [dict create -10e-12 -5e-12 0 1e-12 0.0 1e-12 10e-12 5e-12]}
}

# ----------------------------------------------------------------------
# Gate pulse
# ----------------------------------------------------------------------

test inject_pulse_known {
    lassign [inject::pulse [pulse_wave 300e-12 560e-12 770e-12] 1.8] t_ref rise fall
    near reference $t_ref 299.5e-12 1e-12
    near width [expr {$fall - $rise}] 210e-12 1e-12
}

test inject_pulse_two {
    raises {*one gate pulse*} {inject::pulse [pulse_wave 300e-12 560e-12 770e-12 {1200e-12 1400e-12}] 1.8}
}

test inject_pulse_missing {
    raises {*one gate pulse*} {inject::pulse [pulse_wave 300e-12 2500e-12 2600e-12] 1.8}
}

test inject_pulse_before_reference {
    raises {*out of order*} {inject::pulse [pulse_wave 900e-12 560e-12 770e-12] 1.8}
}

# ----------------------------------------------------------------------
# Output edges folded on the reference period
# ----------------------------------------------------------------------

set tref 20e-9

# n edges a cycle over six cycles, after a delay, with index late moved by
# shift, and a constant frequency error ramping the edges across each cycle
proc outputs {n delay {late -1} {shift 0.0} {ramp 0.0}} {
    set edges {}
    for {set k 0} {$k < 6} {incr k} {
        for {set i 0} {$i < $n} {incr i} {
            set t [expr {$k * $::tref + $delay + $i * $::tref / $n + $i * $ramp}]
            if {$i == $late} { set t [expr {$t + $shift}] }
            lappend edges $t
        }
    }
    return $edges
}

proc references {} {
    lmap k {0 1 2 3 4 5 6} {expr {$k * $::tref}}
}

test inject_edges_uniform {
    set means [inject::edge_displacement [references] [outputs 16 300e-12] 16 $::tref]
    near worst [inject::largest $means] 0.0 1e-15
}

test inject_edges_one_late {
    # one edge 60 ps late: 60 ps less the grid's mean shift of 60/16 ps
    set means [inject::edge_displacement [references] [outputs 16 300e-12 3 60e-12] 16 $::tref]
    near late [lindex $means 3] [expr {60e-12 * 15.0 / 16.0}] 1e-15
    near worst [inject::largest $means] [expr {60e-12 * 15.0 / 16.0}] 1e-15
}

test inject_edges_one_early {
    set means [inject::edge_displacement [references] [outputs 12 300e-12 0 -40e-12] 12 $::tref]
    near worst [inject::largest $means] [expr {-40e-12 * 11.0 / 12.0}] 1e-15
}

test inject_edges_ramp {
    # 4 ps a period over 14 edges spans 52 ps, so the ends sit 26 ps off
    set means [inject::edge_displacement [references] [outputs 14 300e-12 -1 0.0 4e-12] 14 $::tref]
    near first [lindex $means 0] -26e-12 1e-15
    near last [lindex $means end] 26e-12 1e-15
}

test inject_edges_on_reference {
    # an edge sitting on a reference edge keeps its index
    set means [inject::edge_displacement [references] [outputs 16 0.0 5 30e-12] 16 $::tref]
    near late [lindex $means 5] [expr {30e-12 * 15.0 / 16.0}] 1e-15
}

test inject_edges_missing {
    set edges [outputs 16 300e-12]
    set edges [lreplace $edges 20 22]
    raises {*do not span*} {inject::edge_displacement [references] $edges 16 $::tref}
}

test inject_edges_wrong_period {
    raises {*reference period*} {inject::edge_displacement {0 20e-9 45e-9} [outputs 16 300e-12] 16 $::tref}
}

test inject_edges_garbled {
    raises {*not a number*} {inject::edge_displacement [references] {1e-9 bad 3e-9} 16 $::tref}
}

test inject_largest_order {
    same worst [inject::largest {1e-12 -5e-12 3e-12}] -5e-12
    same worst [inject::largest {3e-12 -5e-12 1e-12}] -5e-12
    same worst [inject::largest {-2e-12 6e-12}] 6e-12
}

# ----------------------------------------------------------------------
# Tuning window
# ----------------------------------------------------------------------

source [file join $root tcl tuning.tcl]

test tuning_window_frequency {
    # 800 MHz before 100 ns, 804 MHz after, only the later half counted
    set edges {}
    for {set k 0} {$k < 80} {incr k} { lappend edges [expr {$k / 800e6}] }
    set t [lindex $edges end]
    for {set k 1} {$k < 200} {incr k} { lappend edges [expr {$t + $k / 804e6}] }
    near window [tuning::window_frequency $edges 110e-9 300e-9] 804e6 1.0
    near early [tuning::window_frequency $edges 0 90e-9] 800e6 1.0
}

test tuning_window_empty {
    raises {*edges in the tuning window*} {tuning::window_frequency {1e-9 2e-9 3e-9} 5e-9 6e-9}
}

# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

source [file join $root tcl spicerun.tcl]

# The start-up run holds the ring at the rails and writes every node; a
# run from its state holds every node by .ic and drops the ring's own
# start
test inject_deck_start_state {
    set ::env(SIGNOFF_HEADER) header.spice
    set ::env(SIGNOFF_NETLIST) cells.spice
    set fresh [inject::deck 22 0.9 1.8 27 {} -1 19e-9 pull_start {} state]
    same fresh_ring_start [string match "*.ic v(s1p)=1.8 v(s1n)=0*" $fresh] 1
    same fresh_writes_state [string match "*write pull_start.raw*" $fresh] 1
    same fresh_no_waves [string match "*wrdata*" $fresh] 0
    set state [dict create s1p 1.25 s1n 0.5 xring.s2p 0.75]
    set restarted [inject::deck 22 0.9 1.8 27 {} 2e-9 9e-9 pull_1 $state]
    same restarted_ic [string match "*.ic v(s1p)=1.25 v(s1n)=0.5 v(xring.s2p)=0.75*" $restarted] 1
    same restarted_no_rails [string match "*v(s1p)=1.8*" $restarted] 0
    same restarted_no_nodeset [string match "*.nodeset*" $restarted] 0
    same restarted_waves [string match "*wrdata pull_1.txt diff refin gate*" $restarted] 1
    raises {*waves or state*} {inject::deck 22 0.9 1.8 27 {} -1 19e-9 x {} raw}
}
