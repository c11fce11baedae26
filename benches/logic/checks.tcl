# ----------------------------------------------------------------------
# checks.tcl  column checks of the logic bench
# ----------------------------------------------------------------------

namespace eval checks {}

# Index of the first sample at or above half of a logic level, after from
proc checks::rise {values level {from 0}} {
    set half [expr {$level / 2.0}]
    set count [llength $values]
    if {$from > 0 && [lindex $values [expr {$from - 1}]] >= $half} {
        # already high: wait for a low sample first
        while {$from < $count && [lindex $values $from] >= $half} { incr from }
    }
    for {set i $from} {$i < $count} {incr i} {
        if {[lindex $values $i] >= $half} { return $i }
    }
    return -1
}

# Number of rising edges of a logic column between two times
proc checks::pulses {times values level {from -1e99} {to 1e99}} {
    if {[llength $times] != [llength $values] || [llength $times] == 0} {
        error "checks: columns of unequal or zero length"
    }
    set half [expr {$level / 2.0}]
    set count 0
    set last 1
    foreach time $times value $values {
        set high [expr {$value >= $half}]
        if {$time >= $from && $time <= $to && $high && !$last} { incr count }
        set last $high
    }
    return $count
}

# Largest absolute value over [from, to]
proc checks::peak {times values from to} {
    set peak ""
    foreach time $times value $values {
        if {$time < $from || $time > $to} continue
        set magnitude [expr {abs($value)}]
        if {$peak eq "" || $magnitude > $peak} { set peak $magnitude }
    }
    if {$peak eq ""} { error "checks: no samples between $from and $to" }
    return $peak
}

# Band codes taken after from, as {first last largest_jump changes}
proc checks::band_steps {times bands from} {
    set first ""
    set last ""
    set jump 0
    set changes 0
    foreach time $times band $bands {
        if {$time < $from} continue
        set band [expr {round($band)}]
        if {$first eq ""} {
            set first $band
        } elseif {$band != $last} {
            incr changes
            set jump [expr {max($jump, abs($band - $last))}]
        }
        set last $band
    }
    if {$first eq ""} { error "checks: no band samples after $from" }
    list $first $last $jump $changes
}

# Whether a logic column stays high over [from, to]
proc checks::held {times values level from to} {
    set half [expr {$level / 2.0}]
    set seen 0
    foreach time $times value $values {
        if {$time < $from || $time > $to} continue
        set seen 1
        if {$value < $half} { return 0 }
    }
    if {!$seen} { error "checks: no samples between $from and $to" }
    return 1
}
