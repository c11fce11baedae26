# ----------------------------------------------------------------------
# tuning.tcl  band and control preset from the loaded ring
# ----------------------------------------------------------------------

namespace eval tuning {
    # 1 seeds every run's operating point (spicerun::run_seeded)
    variable seeded 0
}

proc tuning::run {dir name deck} {
    variable seeded
    if {$seeded} {
        return [spicerun::run_seeded $dir $name $deck]
    }
    spicerun::run $dir $name $deck
}

# Free-running frequency, over the window {from to step} when one is given
proc tuning::frequency {dir band vcp vdd temp models nsel {window {}}} {
    set name tune_${band}_[format %.4f $vcp]
    set deck [spicerun::tuning_deck $band $vcp $vdd $temp $models $nsel $window]
    if {$window eq {}} {
        set result [run $dir $name $deck]
        if {![dict exists $result freq]} {
            error "tuning run $name gave no frequency"
        }
        return [dict get $result freq]
    }
    append name _window
    run $dir $name $deck
    window_result $dir $name $vdd $window
}

# Frequency over the window of the tuning run that wrote tuning.txt in
# dir, kept as name.txt
proc tuning::window_result {dir name vdd window} {
    set path [file join $dir $name.txt]
    file rename -force [file join $dir tuning.txt] $path
    set wave [measure::read_columns $path]
    lassign $window from to
    window_frequency [measure::crossings [dict get $wave time] [dict get $wave stage1] \
        [expr {$vdd / 2.0}] rise] $from $to
}

# Mean frequency of the edges inside [from, to]
proc tuning::window_frequency {edges from to} {
    set inside [lmap edge $edges {expr {$edge >= $from && $edge <= $to ? $edge : [continue]}}]
    measure::check_edges "edges in the tuning window" $inside 3
    expr {([llength $inside] - 1) / ([lindex $inside end] - [lindex $inside 0])}
}

# Band whose centre frequency is nearest the target at vcp = vdd/2, then vcp
# by one secant step on that band. The bracket closes as in a bisection over
# the code, but each try goes where 1/f meets the target on a line through
# the nearest bands already run.
proc tuning::preset {dir target vdd temp models nsel} {
    set middle [expr {$vdd / 2.0}]
    set low 0
    set high 31
    set known [dict create]
    set use_line 1
    for {set tries 0} {$high - $low > 1 && $tries < 14} {incr tries} {
        set width [expr {$high - $low}]
        lassign [next_band $low $high $known $target $use_line] band placed
        dict set known $band [frequency $dir $band $middle $vdd $temp $models $nsel]
        if {[dict get $known $band] > $target} {
            set high $band
        } else {
            set low $band
        }

        # After three tries, one placed try that fails to halve the bracket
        # is followed by a midpoint, so a poor line costs at most twice a bisection
        set use_line [expr {$tries < 2 || !$placed || 2 * ($high - $low) <= $width}]
    }
    foreach band [list $low $high] {
        if {![dict exists $known $band]} {
            dict set known $band [frequency $dir $band $middle $vdd $temp $models $nsel]
        }
    }
    set f_low  [dict get $known $low]
    set f_high [dict get $known $high]
    if {abs($f_low - $target) <= abs($f_high - $target)} {
        set band $low
        set f_band $f_low
    } else {
        set band $high
        set f_band $f_high
    }

    set probe [expr {$middle + ($f_band > $target ? -0.15 : 0.15)}]
    set f_probe [frequency $dir $band $probe $vdd $temp $models $nsel]
    set gain [expr {($f_probe - $f_band) / ($probe - $middle)}]
    if {$gain <= 0} {
        error "ring frequency does not rise with vcp at band $band"
    }
    set vcp [expr {$middle + ($target - $f_band) / $gain}]
    return [list $band $vcp $gain $known]
}

# Next band to try strictly inside (low, high), returned with 1 when a line
# placed it and 0 for the midpoint. The line runs through the bracket's two
# ends once both have been run, otherwise through the nearest band on each
# side of the target among those run, or the two nearest on one side.
proc tuning::next_band {low high known target {use_line 1}} {
    set middle [expr {($low + $high) / 2}]
    if {!$use_line} { return [list $middle 0] }
    if {[dict exists $known $low] && [dict exists $known $high]} {
        set points [dict create $low [dict get $known $low] $high [dict get $known $high]]
    } else {
        set points $known
    }
    dict for {band f} $points {
        measure::check_positive "frequency of band $band" $f
    }

    # nearest below and above, else the two nearest
    set ranked [lsort -real -index 1 [lmap {band f} $points {
        list $band [expr {abs(1.0 / $f - 1.0 / $target)}] [expr {$f > $target}]
    }]]
    set pair {}
    foreach side {0 1} {
        set index [lsearch -exact -index 2 $ranked $side]
        if {$index >= 0} { lappend pair [lindex $ranked $index 0] }
    }
    if {[llength $pair] < 2} {
        set pair [lmap item [lrange $ranked 0 1] {lindex $item 0}]
    }
    if {[llength $pair] < 2} { return [list $middle 0] }

    lassign $pair b1 b2
    set y1 [expr {1.0 / [dict get $points $b1]}]
    set y2 [expr {1.0 / [dict get $points $b2]}]
    if {$y1 == $y2} { return [list $middle 0] }
    set guess [expr {round($b1 + (1.0 / $target - $y1) * ($b2 - $b1) / ($y2 - $y1))}]
    list [expr {min(max($guess, $low + 1), $high - 1)}] 1
}

# Secant steps on vcp from the preset towards the target, returning the
# vcp and frequency nearest to it. The preset's single step can land 0.5%
# off where the gain curve bends, and an injection-locked ring turns that
# mistuning into a static phase shift of tens of picoseconds.
#
# A window {from to step} measures every step over the time span of the
# figure that uses the tuning, because the loaded ring creeps for a few
# hundred nanoseconds after start-up.
proc tuning::refine {dir target band vcp gain vdd temp models nsel {tolerance 2e-4} {steps 3} {window {}}} {
    set f [frequency $dir $band $vcp $vdd $temp $models $nsel $window]
    set best [list $vcp $f]
    for {set step 0} {$step < $steps && abs($f / $target - 1.0) > $tolerance} {incr step} {
        set next [expr {$vcp + ($target - $f) / $gain}]
        set f_next [frequency $dir $band $next $vdd $temp $models $nsel $window]
        if {abs($f_next - $target) < abs([lindex $best 1] - $target)} {
            set best [list $next $f_next]
        }
        if {abs($next - $vcp) > 1e-4 && ($f_next - $f) / ($next - $vcp) > 0} {
            set gain [expr {($f_next - $f) / ($next - $vcp)}]
        }
        set vcp $next
        set f $f_next
    }
    return $best
}

# Frequencies over the window {from to step} of copies of the loaded ring
# at each vcp in the list, all from one run
proc tuning::sweep {dir band vcps vdd temp models nsel window} {
    lassign $window from to step
    set name sweep_${band}_[format %.4f [lindex $vcps 0]]
    run $dir $name [spicerun::tuning_sweep_deck $band $vcps $vdd $temp $models $nsel \
        [expr {$to + 1e-9}] $step]
    set path [file join $dir $name.txt]
    file rename -force [file join $dir sweep.txt] $path
    set wave [measure::read_columns $path]
    set result {}
    for {set k 0} {$k < [llength $vcps]} {incr k} {
        if {![dict exists $wave stage1_$k]} {
            error "tuning sweep $name wrote no stage1_$k"
        }
        set edges [measure::crossings [dict get $wave time] [dict get $wave stage1_$k] \
            [expr {$vdd / 2.0}] rise]
        lappend result [window_frequency $edges $from $to]
    }
    return $result
}
