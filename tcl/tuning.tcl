# ----------------------------------------------------------------------
# tuning.tcl  band and control preset from the loaded ring
# ----------------------------------------------------------------------

namespace eval tuning {}

# Free-running frequency, over the window {from to step} when one is given
proc tuning::frequency {dir band vcp vdd temp models nsel {window {}}} {
    set name tune_${band}_[format %.4f $vcp]
    set deck [spicerun::tuning_deck $band $vcp $vdd $temp $models $nsel $window]
    if {$window eq {}} {
        set result [spicerun::run $dir $name $deck]
        if {![dict exists $result freq]} {
            error "tuning run $name gave no frequency"
        }
        return [dict get $result freq]
    }
    append name _window
    spicerun::run $dir $name $deck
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

# Band whose centre frequency is nearest the target, by bisection over the
# code at vcp = vdd/2, then vcp by one secant step on that band
proc tuning::preset {dir target vdd temp models nsel} {
    set middle [expr {$vdd / 2.0}]
    set low 0
    set high 31
    set measured [dict create]
    for {set tries 0} {$high - $low > 1 && $tries < 6} {incr tries} {
        set band [expr {($low + $high) / 2}]
        dict set measured $band [frequency $dir $band $middle $vdd $temp $models $nsel]
        if {[dict get $measured $band] > $target} {
            set high $band
        } else {
            set low $band
        }
    }

    # the bisection has already run both ends unless one is band 0 or 31
    foreach band [list $low $high] {
        if {![dict exists $measured $band]} {
            dict set measured $band [frequency $dir $band $middle $vdd $temp $models $nsel]
        }
    }
    set f_low  [dict get $measured $low]
    set f_high [dict get $measured $high]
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
    return [list $band $vcp $gain]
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
