# ----------------------------------------------------------------------
# measure.tcl  Edge, phase, spur and pump figures from waveforms
# ----------------------------------------------------------------------

package require Tcl 8.6

namespace eval measure {
    namespace export read_columns crossings phase_offsets lock_cycles \
        phase_error spur_dbc pump_figures

    variable pi 3.14159265358979323846
}

# ----------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------

# Plain decimal numbers only, so nan, inf and hex never pass as data
proc measure::is_number {text} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        return 0
    }
    expr {abs(double($text)) <= 1.7976931348623157e308}
}

proc measure::check_numbers {name values} {
    foreach value $values {
        if {![is_number $value]} {
            error "measure: $name holds \"$value\", which is not a number"
        }
    }
}

proc measure::check_positive {name value} {
    check_numbers $name [list $value]
    if {$value <= 0} {
        error "measure: $name must be positive, got $value"
    }
}

proc measure::check_edges {name edges {minimum 1}} {
    check_numbers $name $edges
    if {[llength $edges] < $minimum} {
        error "measure: $name has [llength $edges] edges, at least $minimum needed"
    }
    set previous {}
    foreach t $edges {
        if {$previous ne {} && $t <= $previous} {
            error "measure: $name edge times do not increase at $t s"
        }
        set previous $t
    }
}

# ----------------------------------------------------------------------
# Edge lists
# ----------------------------------------------------------------------

# Number of edges strictly before t
proc measure::count_before {edges t} {
    set low 0
    set high [llength $edges]
    while {$low < $high} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $edges $middle] < $t} {
            set low [expr {$middle + 1}]
        } else {
            set high $middle
        }
    }
    return $low
}

# An exact tie goes to the earlier edge
proc measure::nearest {edges t} {
    set index [count_before $edges $t]
    if {$index == 0} {
        return [lindex $edges 0]
    }
    set before [lindex $edges [expr {$index - 1}]]
    if {$index == [llength $edges]} {
        return $before
    }
    set after [lindex $edges $index]
    expr {$after - $t < $t - $before ? $after : $before}
}

# Least-squares line through (x, y), returned as {intercept slope}
proc measure::line_fit {xs ys} {
    set count [llength $xs]
    set xMean [expr {[tcl::mathop::+ {*}$xs] / double($count)}]
    set yMean [expr {[tcl::mathop::+ {*}$ys] / double($count)}]
    set sxy 0.0
    set sxx 0.0
    foreach x $xs y $ys {
        set sxy [expr {$sxy + ($x - $xMean) * ($y - $yMean)}]
        set sxx [expr {$sxx + ($x - $xMean) ** 2}]
    }
    set slope [expr {$sxy / $sxx}]
    list [expr {$yMean - $slope * $xMean}] $slope
}

# ----------------------------------------------------------------------
# Waveform tables
# ----------------------------------------------------------------------

proc measure::read_columns {path} {
    if {![file isfile $path]} {
        error "measure: no such file \"$path\""
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set names {}
    set rows 0
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]

        # Header
        if {$names eq {}} {
            foreach name $fields {
                if {[is_number $name]} {
                    error "measure: $path has no header line (line $lineNumber holds numbers)"
                }
            }
            if {[llength [lsort -unique $fields]] != [llength $fields]} {
                error "measure: $path repeats a column name on line $lineNumber"
            }
            set names $fields
            continue
        }

        # Data row
        if {[llength $fields] != [llength $names]} {
            error "measure: $path line $lineNumber has [llength $fields] fields, the header has [llength $names]"
        }
        set index 0
        foreach value $fields {
            if {![is_number $value]} {
                error "measure: $path line $lineNumber holds \"$value\", which is not a number"
            }
            lappend column($index) $value
            incr index
        }
        incr rows
    }

    if {$names eq {}} {
        error "measure: $path has no header line"
    }
    if {$rows == 0} {
        error "measure: $path has no data rows"
    }
    set table [dict create]
    set index 0
    foreach name $names {
        dict set table $name $column($index)
        incr index
    }
    return $table
}

# A sample exactly at the level counts as above it, so a waveform that
# touches the level yields one crossing, never two
proc measure::crossings {times values level edge} {
    if {$edge ni {rise fall}} {
        error "measure: edge must be rise or fall, got \"$edge\""
    }
    if {[llength $times] != [llength $values]} {
        error "measure: [llength $times] times but [llength $values] values"
    }
    if {[llength $times] < 2} {
        error "measure: a waveform needs at least two samples"
    }
    check_numbers time $times
    check_numbers value $values
    check_numbers level [list $level]

    set rising [expr {$edge eq "rise"}]
    set result {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        # ngspice repeats a time point at a breakpoint, so equal times are a step
        if {$t1 < $t0} {
            error "measure: times do not increase at $t1 s"
        }
        if {$rising ? ($v0 < $level && $v1 >= $level) : ($v0 >= $level && $v1 < $level)} {
            lappend result [expr {$t1 == $t0 ? $t0 : $t0 + ($level - $v0) / ($v1 - $v0) * ($t1 - $t0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $result
}

# ----------------------------------------------------------------------
# Phase and lock
# ----------------------------------------------------------------------

proc measure::phase_offsets {ref fb} {
    check_edges ref $ref
    check_edges fb $fb
    set offsets {}
    foreach t $ref {
        lappend offsets [expr {[nearest $fb $t] - $t}]
    }
    return $offsets
}

proc measure::lock_cycles {ref fb out n tstep {tolerance 100e-12}} {
    check_edges ref $ref 2
    check_edges fb $fb
    check_edges out $out
    if {![string is integer -strict $n] || $n < 1} {
        error "measure: n must be a positive integer, got \"$n\""
    }
    check_numbers tstep [list $tstep]
    check_positive tolerance $tolerance

    set last [expr {[count_before $ref $tstep] - 2}]
    if {$last < 0} {
        error "measure: no complete reference cycle before $tstep s"
    }

    set settled 0
    for {set k $last} {$k >= 0} {incr k -1} {
        set start [lindex $ref $k]
        set stop [lindex $ref [expr {$k + 1}]]
        set periods [expr {[count_before $out $stop] - [count_before $out $start]}]
        set offset [expr {[nearest $fb $start] - $start}]
        if {$periods != $n || abs($offset) >= $tolerance} {
            break
        }
        incr settled
    }
    return $settled
}

proc measure::phase_error {ref fb tstep {cycles 20}} {
    check_edges ref $ref 2
    check_edges fb $fb
    check_numbers tstep [list $tstep]
    if {![string is integer -strict $cycles] || $cycles < 1} {
        error "measure: cycles must be a positive integer, got \"$cycles\""
    }

    set available [expr {[count_before $ref $tstep] - 1}]
    if {$available < $cycles} {
        error "measure: $cycles reference cycles needed before $tstep s, $available available"
    }

    set first [expr {$available - $cycles}]
    set offsets [phase_offsets [lrange $ref $first [expr {$available - 1}]] $fb]
    set mean [expr {[tcl::mathop::+ {*}$offsets] / double($cycles)}]
    dict create mean $mean magnitude [expr {abs($mean)}]
}

# ----------------------------------------------------------------------
# Reference spur
# ----------------------------------------------------------------------

# The grid fit takes up a little of the sideband, because a sinusoid over
# whole periods still correlates with a ramp. The loss is below 0.02 dB
# from 20 reference periods up and grows as 1/periods^2 below that.
proc measure::spur_dbc {out fref from to} {
    variable pi
    check_edges out $out
    check_positive fref $fref
    check_numbers window [list $from $to]

    set periods [expr {int(floor(($to - $from) * $fref + 1e-6))}]
    if {$periods < 2} {
        error "measure: the spur window holds fewer than two reference periods"
    }
    set stop [expr {$from + $periods / $fref}]
    set edges [lrange $out [count_before $out $from] [expr {[count_before $out $stop] - 1}]]
    set count [llength $edges]
    if {$count < 8} {
        error "measure: the spur window holds $count output edges, at least 8 needed"
    }

    # Ideal edge grid
    set indices {}
    set elapsed {}
    for {set i 0} {$i < $count} {incr i} {
        lappend indices $i
        lappend elapsed [expr {[lindex $edges $i] - $from}]
    }
    lassign [line_fit $indices $elapsed] start period
    if {$period <= 0} {
        error "measure: the output edge grid has no positive period"
    }
    set fout [expr {1.0 / $period}]

    # Timing error component at fref
    set real 0.0
    set imaginary 0.0
    foreach i $indices t $elapsed {
        set timing [expr {$t - $start - $i * $period}]
        set angle [expr {2.0 * $pi * $fref * $t}]
        set real [expr {$real + $timing * cos($angle)}]
        set imaginary [expr {$imaginary + $timing * sin($angle)}]
    }
    set amplitude [expr {2.0 * hypot($real, $imaginary) / $count}]
    if {$amplitude <= 0} {
        error "measure: no timing error at fref, the spur is below numerical resolution"
    }
    expr {20.0 * log10($pi * $fout * $amplitude)}
}

# ----------------------------------------------------------------------
# Detector and pump
# ----------------------------------------------------------------------

proc measure::charge_at {offsets charges x} {
    set best -1
    set distance 1e-12
    set index 0
    foreach offset $offsets {
        if {abs($offset - $x) < $distance} {
            set best $index
            set distance [expr {abs($offset - $x)}]
        }
        incr index
    }
    if {$best < 0} {
        error [format "measure: no charge given at offset %.1f ps" [expr {$x * 1e12}]]
    }
    lindex $charges $best
}

proc measure::pump_figures {offsets charges icp {step 25e-12} {span 100e-12} {wide 500e-12}} {
    if {[llength $offsets] != [llength $charges]} {
        error "measure: [llength $offsets] offsets but [llength $charges] charges"
    }
    check_numbers offset $offsets
    check_numbers charge $charges
    check_positive icp $icp
    check_positive step $step
    check_positive wide $wide
    check_numbers span [list $span]
    set steps [expr {round(2.0 * $span / $step)}]
    if {$span < 0 || abs($steps * $step - 2.0 * $span) > 1e-3 * $step} {
        error "measure: span $span is not a whole number of steps of $step"
    }

    # Sorted table, one charge per offset
    set table [lsort -real -index 0 [lmap x $offsets q $charges {list $x $q}]]
    set previous {}
    foreach row $table {
        set x [lindex $row 0]
        if {$previous ne {} && $x - $previous < 1e-12} {
            error [format "measure: duplicate offsets near %.1f ps" [expr {$x * 1e12}]]
        }
        set previous $x
    }

    # Nominal slope
    set nominal [expr {([charge_at $offsets $charges $wide]
                        - [charge_at $offsets $charges [expr {-$wide}]]) / (2.0 * $wide)}]
    if {$nominal <= 0} {
        error "measure: nominal pump slope is $nominal A, not positive (UP and DN swapped, or no pump current)"
    }

    # Worst local slope
    set worst 0.0
    for {set j 0} {$j <= $steps} {incr j} {
        set x [expr {-$span + $j * $step}]
        set slope [expr {([charge_at $offsets $charges [expr {$x + $step}]]
                          - [charge_at $offsets $charges [expr {$x - $step}]]) / (2.0 * $step)}]
        set deviation [expr {abs($slope / $nominal - 1.0) * 100.0}]
        if {$deviation > $worst} {
            set worst $deviation
        }
    }

    # Zero net charge. A dead zone can change sign more than once, and
    # then the change nearest zero offset is taken.
    set zero {}
    lassign [lindex $table 0] x0 q0
    foreach row [lrange $table 1 end] {
        lassign $row x1 q1
        if {($q0 >= 0) != ($q1 >= 0)} {
            set crossing [expr {$x0 - $q0 * ($x1 - $x0) / ($q1 - $q0)}]
            if {$zero eq {} || abs($crossing) < abs($zero)} {
                set zero $crossing
            }
        }
        set x0 $x1
        set q0 $q1
    }
    if {$zero eq {}} {
        error "measure: net pump charge never changes sign over the offsets given"
    }

    dict create \
        gain_error_pct $worst \
        offset_ps      [expr {$zero * 1e12}] \
        icp_error_pct  [expr {abs($nominal / $icp - 1.0) * 100.0}] \
        slope_a        $nominal
}
