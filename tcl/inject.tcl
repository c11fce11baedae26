# ----------------------------------------------------------------------
# inject.tcl  phase pulled by one injection on the loaded ring
# ----------------------------------------------------------------------

namespace eval inject {
    variable target   800e6
    variable nsel     {1 0}
    variable settle   20e-9
    variable span     6e-9
    variable restart  1e-9
    variable tmax     4e-12
    variable ref_edge 100e-12
    variable reach    200e-12
    variable offsets  {-150e-12 -100e-12 -50e-12 -25e-12 0 25e-12 50e-12 100e-12 150e-12 200e-12}
}

# ======================================================================
# Deck
# ======================================================================

# Loaded ring at the 800 MHz setting with the generator fed by one
# reference edge at t_ref (never, when t_ref is negative); the waves go
# to wave.txt. With a state (node voltages, spicerun::raw_voltages) the
# run starts from it instead of from the ring held at the rails. With
# output "state" the deck writes every node at t_stop to wave.raw instead.
proc inject::deck {band vcp vdd temp models t_ref t_stop {wave inject} {state {}} {output waves}} {
    variable nsel
    variable tmax
    variable ref_edge
    set vcn [expr {$vdd - $vcp}]
    if {[dict size $state]} {
        set start [join [spicerun::node_lines .ic $state 9] \n]
    } else {
        set start [join [list ".ic v(s1p)=$vdd v(s1n)=0" \
            [spicerun::ring_nodeset $models $vdd] [spicerun::divider_nodeset $models $vdd]] \n]
    }
    if {$output ni {waves state}} {
        error "inject: a deck writes waves or state, not $output"
    }
    if {$output eq "state"} {
        set output [list ".options interp" ".control" "set filetype=ascii" \
            "tran [format %.6g [expr {$t_stop / 4.0}]] [format %.6g $t_stop] 0 [format %.6g $tmax]" \
            "write $wave.raw" ".endc" ".end"]
    } else {
        set output [list ".save v(s1p) v(s1n) v(ref) v(xinj.gate)" ".control" \
            "set wr_singlescale" "set wr_vecnames" \
            "tran 2p [format %.6g $t_stop] 0 [format %.6g $tmax]" \
            "let diff = v(s1p) - v(s1n)" "let refin = v(ref)" "let gate = v(xinj.gate)" \
            "wrdata $wave.txt diff refin gate" ".endc" ".end"]
    }
    if {$t_ref < 0} {
        set source "vref ref_src 0 0"
    } else {
        set t1 [format %.6g [expr {$t_ref - $ref_edge / 2}]]
        set t2 [format %.6g [expr {$t_ref + $ref_edge / 2}]]
        set source "vref ref_src 0 pwl(0 0 $t1 0 $t2 $vdd)"
    }
    return [join [list \
        "* single injection, band $band, vcp $vcp" \
        [spicerun::includes $models] \
        [spicerun::inverter] \
        ".temp $temp" \
        ".options method=trap xmu=0.4" \
        "vsupply vdd 0 $vdd" \
        "vbench vbench 0 $vdd" \
        "vcp vcp 0 $vcp" \
        "vcn vcn 0 $vcn" \
        $source \
        "xref1 ref_src ref_mid vbench 0 benchinv" \
        "xref2 ref_mid ref vbench 0 benchinv" \
        [spicerun::level bias_en $vdd] \
        [spicerun::level nsel1 [expr {[lindex $nsel 0] ? $vdd : 0}]] \
        [spicerun::level nsel0 [expr {[lindex $nsel 1] ? $vdd : 0}]] \
        [spicerun::level inj_en $vdd] \
        [spicerun::band_levels $band $vdd] \
        "xbias vdd 0 bias_en vbn vbp vbcp vbcmp vbring [spicerun::cell bias $models]" \
        "xring vdd 0 vbring vcp vcn band4 band3 band2 band1 band0 s1p s1n outp outn [spicerun::cell ring $models]" \
        "xdiv vdd 0 s1p s1n nsel1 nsel0 fb fbt [spicerun::cell divider $models]" \
        "xinj vdd 0 ref inj_en s1p s1n [spicerun::cell injgen $models]" \
        "xout vdd 0 outp outn clk_out [spicerun::cell outbuf $models]" \
        "cload clk_out 0 220f" \
        $start \
        {*}$output] \n]
}

# A deck that writes name.txt, run in dir, and its waves
proc inject::waves {dir name deck} {
    spicerun::run $dir $name $deck
    measure::read_columns [file join $dir $name.txt]
}

# ======================================================================
# Figures
# ======================================================================

# Rising reference crossing and the gate pulse it fires, as
# {t_ref t_gate_rise t_gate_fall}
proc inject::pulse {wave vdd} {
    set time [dict get $wave time]
    set level [expr {$vdd / 2.0}]
    set refs  [measure::crossings $time [dict get $wave refin] $level rise]
    set rises [measure::crossings $time [dict get $wave gate] $level rise]
    set falls [measure::crossings $time [dict get $wave gate] $level fall]
    if {[llength $refs] != 1 || [llength $rises] != 1 || [llength $falls] != 1} {
        error "inject: expected one reference edge and one gate pulse, found\
            [llength $refs], [llength $rises] rising, [llength $falls] falling"
    }
    lassign $rises rise
    lassign $falls fall
    if {$fall <= $rise || $rise <= [lindex $refs 0]} {
        error "inject: gate pulse out of order against the reference edge"
    }
    list [lindex $refs 0] $rise $fall
}

# Mean shift of the perturbed run's differential crossings after t_from
# against the free run's, matched edge by edge in both directions
proc inject::shift {free perturbed t_from} {
    set shifts {}
    foreach direction {rise fall} {
        set own   [lindex [dict get $free $direction] 0]
        set moved [lindex [dict get $perturbed $direction] 0]
        measure::check_edges "free $direction crossings" $own 2
        measure::check_edges "perturbed $direction crossings" $moved 2
        set period [expr {([lindex $own end] - [lindex $own 0]) / ([llength $own] - 1)}]
        foreach edge $own {
            if {$edge < $t_from} { continue }
            set match [measure::nearest $moved $edge]
            if {abs($match - $edge) > $period / 4.0} {
                error "inject: crossing at $edge s moved by more than a quarter period"
            }
            lappend shifts [expr {$match - $edge}]
        }
    }
    if {[llength $shifts] < 4} {
        error "inject: only [llength $shifts] crossings after $t_from s"
    }
    expr {[tcl::mathop::+ {*}$shifts] / double([llength $shifts])}
}

proc inject::crossings {wave} {
    set time [dict get $wave time]
    dict create \
        rise [list [measure::crossings $time [dict get $wave diff] 0.0 rise]] \
        fall [list [measure::crossings $time [dict get $wave diff] 0.0 fall]]
}

# Stable point of the pull curve and the local slope there. Offsets are
# the injection instant less the ring's crossing, so the pull rises
# through zero where it draws the ring towards the injection (its slope
# against the ring's own lead is negative there). The slope is the line
# through the points within span of the interpolated zero.
proc inject::stable_point {pulls {span 15e-12}} {
    set zero [stable_zero $pulls]
    set xs {}
    set ys {}
    dict for {offset pulled} $pulls {
        if {abs($offset - $zero) <= $span} {
            lappend xs $offset
            lappend ys $pulled
        }
    }
    if {[llength $xs] < 2} {
        error "inject: fewer than two offsets within [expr {$span * 1e12}] ps of the stable point"
    }
    set slope [lindex [measure::line_fit $xs $ys] 1]
    if {$slope <= 0 || $slope >= 2} {
        error "inject: local slope $slope at the stable point, outside (0, 2) where injection converges"
    }
    dict create zero $zero slope $slope
}

# Offset where the pull rises through zero, interpolated between the two
# measured points either side of it
proc inject::stable_zero {pulls} {
    set points {}
    dict for {offset pulled} $pulls {
        measure::check_numbers "pulled phase" [list $offset $pulled]
        lappend points [list $offset $pulled]
    }
    set points [lsort -real -index 0 $points]
    if {[llength $points] < 3} {
        error "inject: [llength $points] points, at least 3 needed for the stable point"
    }

    set zeros {}
    foreach left [lrange $points 0 end-1] right [lrange $points 1 end] {
        lassign $left x0 y0
        lassign $right x1 y1
        if {$x1 == $x0} { error "inject: offset [expr {$x0 * 1e12}] ps given twice" }
        if {$y0 <= 0 && $y1 > 0} {
            lappend zeros [expr {$x0 - $y0 * ($x1 - $x0) / ($y1 - $y0)}]
        }
    }
    if {[llength $zeros] != 1} {
        error "inject: the pull rises through zero [llength $zeros] times, one stable point expected"
    }
    lindex $zeros 0
}

# Offsets a given step either side of the zero of the coarse curve
proc inject::refined {pulls {step 10e-12}} {
    set zero [stable_zero $pulls]
    list [expr {$zero - $step}] [expr {$zero + $step}]
}

# ======================================================================
# Measurement
# ======================================================================

# Free run and pulse timing at the 800 MHz setting, or at a given
# {band vcp}. Runs are named from prefix, so several temperatures can
# share a folder.
proc inject::setup {dir vdd temp models {preset {}} {prefix inject}} {
    variable target
    variable nsel
    variable settle
    variable span
    variable restart
    if {$preset eq {}} {
        lassign [tuning::preset $dir $target $vdd $temp $models $nsel] band vcp
    } else {
        lassign $preset band vcp
    }

    # The ring's start-up runs once, to restart before settle, and every
    # later run starts from the state of every node there, with its times
    # counted from it. Each run used to repeat the start-up, two thirds of
    # its length.
    set t_start [expr {$settle - $restart}]
    spicerun::run $dir ${prefix}_start \
        [deck $band $vcp $vdd $temp $models -1 $t_start ${prefix}_start {} state]
    set start [spicerun::raw_voltages [file join $dir ${prefix}_start.raw] last]

    # free-running ring
    set t_stop [expr {$restart + $span + 2e-9}]
    set free [waves $dir ${prefix}_free [deck $band $vcp $vdd $temp $models -1 $t_stop ${prefix}_free $start]]
    set edges [crossings $free]
    set t_cross {}
    foreach edge [lindex [dict get $edges rise] 0] {
        if {$edge > $restart} {
            set t_cross $edge
            break
        }
    }
    if {$t_cross eq {}} {
        error "inject: the free ring has no rising crossing after $settle s (${restart} s into its restarted run)"
    }

    # source edge to injection instant, from a pulse well after t_cross
    set t_probe [expr {$t_cross + 1e-9}]
    set wave [waves $dir ${prefix}_delay [deck $band $vcp $vdd $temp $models $t_probe \
        [expr {$t_probe + 2e-9}] ${prefix}_delay $start]]
    lassign [pulse $wave $vdd] t_ref rise fall

    dict create dir $dir vdd $vdd temp $temp models $models prefix $prefix start $start \
        band $band vcp $vcp edges $edges t_cross $t_cross t_stop $t_stop runs 0 \
        lead [expr {($rise + $fall) / 2.0 - $t_probe}] \
        delay [expr {($rise + $fall) / 2.0 - $t_ref}] \
        width [expr {$fall - $rise}] \
        period [expr {1.0 / $target}]
}

# Shift of the ring's later crossings for each offset, added to pulls.
# Offsets are the injection instant (middle of the gate pulse) minus the
# free ring's rising crossing at stage 1, so a full correction returns the
# offset itself.
proc inject::add_pulls {state_name pulls offsets} {
    variable reach
    upvar 1 $state_name state
    dict with state {}
    # the runs are independent, so they go side by side
    set runs_started {}
    foreach offset $offsets {
        measure::check_numbers offset [list $offset]
        if {abs($offset) > $reach} {
            error "inject: offset [expr {$offset * 1e12}] ps beyond [expr {$reach * 1e12}] ps"
        }
        dict incr state runs
        set name ${prefix}_[dict get $state runs]
        set t_edge [expr {$t_cross + $offset - $lead}]
        lappend runs_started $offset $name \
            [spicerun::start $dir $name [deck $band $vcp $vdd $temp $models $t_edge $t_stop $name $start]]
    }
    set failure {}
    foreach {offset name run} $runs_started {
        # every run is waited for, so none is left running on a failure
        if {[catch {spicerun::finish $run} message]} {
            if {$failure eq {}} { set failure $message }
            continue
        }
        if {$failure ne {}} continue
        set wave [measure::read_columns [file join $dir $name.txt]]
        lassign [pulse $wave $vdd] t_ref rise fall
        set instant [expr {($rise + $fall) / 2.0}]
        if {abs($instant - $t_cross - $offset) > 3e-12} {
            set failure "inject: injection landed [expr {($instant - $t_cross) * 1e12}] ps from the crossing,\
                [expr {$offset * 1e12}] ps asked"
            continue
        }
        # crossings from 2 ns after the latest injection allowed
        dict set pulls $offset [shift $edges [crossings $wave] [expr {$t_cross + $reach + 2e-9}]]
    }
    if {$failure ne {}} { error $failure }
    return $pulls
}

proc inject::pull {dir vdd temp models offsets {preset {}} {prefix inject}} {
    set state [setup $dir $vdd $temp $models $preset $prefix]
    add_pulls state [dict create] $offsets
}

# The coarse curve, two more offsets either side of its zero, and the
# stable point with its local slope from all of them
proc inject::stable_pull {dir vdd temp models offsets {preset {}} {prefix inject}} {
    set state [setup $dir $vdd $temp $models $preset $prefix]
    set pulls [add_pulls state [dict create] $offsets]
    set extra [refined $pulls]
    set pulls [add_pulls state $pulls $extra]
    dict merge [dict filter $state key band vcp width delay period] \
        [stable_point $pulls] [dict create pulls $pulls refined $extra]
}

# ======================================================================
# Settled output edges
# ======================================================================

# The n output edges a cycle from the first reference edge on, folded by
# their index within the reference period and compared with a uniform grid
# of tref / n. Returns the mean displacement of each index with the grid's
# own phase taken out. A missing or extra edge breaks the span of the
# edges taken and fails.
proc inject::edge_displacement {refs outs n tref} {
    measure::check_edges "reference edges" $refs 2
    measure::check_edges "output edges" $outs [expr {$n + 1}]
    set pitch [expr {$tref / $n}]
    foreach before [lrange $refs 0 end-1] after [lrange $refs 1 end] {
        if {abs($after - $before - $tref) > 0.01 * $tref} {
            error "inject: reference period [expr {$after - $before}] s, $tref s expected"
        }
    }
    set cycles [expr {[llength $refs] - 1}]
    set first [measure::count_before $outs [lindex $refs 0]]
    set taken [lrange $outs $first [expr {$first + $n * $cycles - 1}]]
    set expected [expr {($n * $cycles - 1) * $pitch}]
    if {[llength $taken] < $n * $cycles
            || abs([lindex $taken end] - [lindex $taken 0] - $expected) > $pitch / 2.0} {
        error "inject: [llength $taken] output edges do not span $cycles reference cycles at $n a cycle"
    }

    set start [lindex $taken 0]
    for {set i 0} {$i < $n} {incr i} {
        set sum($i) 0.0
    }
    set position 0
    foreach edge $taken {
        set key [expr {$position % $n}]
        set sum($key) [expr {$sum($key) + $edge - $start - $position * $pitch}]
        incr position
    }
    set means [lmap i [lsort -integer [array names sum]] {expr {$sum($i) / $cycles}}]
    set centre [expr {[tcl::mathop::+ {*}$means] / double($n)}]
    lmap mean $means {expr {$mean - $centre}}
}

# Largest displacement by magnitude, with its sign
proc inject::largest {values} {
    measure::check_numbers displacement $values
    set worst 0.0
    foreach value $values {
        if {abs($value) > abs($worst)} { set worst $value }
    }
    return $worst
}
