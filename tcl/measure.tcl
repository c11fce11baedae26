# ----------------------------------------------------------------------
# measure.tcl  Edge, phase, spur and pump figures from waveforms
# ----------------------------------------------------------------------

package require Tcl 8.6

namespace eval measure {
    namespace export read_columns crossings phase_offsets lock_cycles \
        phase_error spur_dbc pump_figures window_mean window_cycles \
        cycle_means settling_cycles edge_displacement \
        output_phase step_error_pct flags_at_falls cycle_charges \
        secant offset_drift phase_edges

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

# ----------------------------------------------------------------------
# Settled lock and step response
# ----------------------------------------------------------------------

proc measure::check_count {name value} {
    if {![string is integer -strict $value] || $value < 1} {
        error "measure: $name must be a positive integer, got \"$value\""
    }
}

# Time-weighted mean over [from, to], trapezoidal
proc measure::window_mean {times values from to} {
    if {[llength $times] != [llength $values]} {
        error "measure: [llength $times] times but [llength $values] values"
    }
    check_numbers time $times
    check_numbers value $values
    check_numbers window [list $from $to]
    if {$to <= $from} {
        error "measure: empty window from $from to $to s"
    }
    if {[llength $times] < 2 || [lindex $times 0] > $from || [lindex $times end] < $to} {
        error "measure: the samples do not span the window from $from to $to s"
    }

    set area 0.0
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        if {$t1 > $from && $t0 < $to && $t1 > $t0} {
            set a [expr {max($t0, $from)}]
            set b [expr {min($t1, $to)}]
            set slope [expr {($v1 - $v0) / ($t1 - $t0)}]
            set va [expr {$v0 + $slope * ($a - $t0)}]
            set vb [expr {$v0 + $slope * ($b - $t0)}]
            set area [expr {$area + ($b - $a) * ($va + $vb) / 2.0}]
        }
        set t0 $t1
        set v0 $v1
    }
    expr {$area / ($to - $from)}
}

# Time-weighted means over count consecutive windows of one period from
# 'from', in a single pass over the samples
proc measure::cycle_means {times values from period count} {
    if {[llength $times] != [llength $values]} {
        error "measure: [llength $times] times but [llength $values] values"
    }
    check_numbers window [list $from]
    check_positive period $period
    check_count count $count
    set to [expr {$from + $count * $period}]
    if {[llength $times] < 2 || [lindex $times 0] > $from || [lindex $times end] < $to} {
        error "measure: the samples do not span the windows from $from to $to s"
    }
    for {set k 0} {$k < $count} {incr k} {
        set area($k) 0.0
    }

    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        if {![is_number $t1] || ![is_number $v1]} {
            error "measure: sample \"$t1 $v1\" is not a number"
        }
        if {$t1 > $from && $t0 < $to && $t1 > $t0} {
            set slope [expr {($v1 - $v0) / ($t1 - $t0)}]
            set a [expr {max($t0, $from)}]
            set last [expr {min($t1, $to)}]

            # a sample interval can straddle window edges
            # floor can land one window short when a sits on an edge
            while {$a < $last} {
                set k [expr {int(floor(($a - $from) / $period))}]
                if {$from + ($k + 1) * $period <= $a} {
                    incr k
                }
                set k [expr {min($count - 1, $k)}]
                set b [expr {min($last, $from + ($k + 1) * $period)}]
                if {$b <= $a} {
                    set b $last
                }
                set va [expr {$v0 + $slope * ($a - $t0)}]
                set vb [expr {$v0 + $slope * ($b - $t0)}]
                set area($k) [expr {$area($k) + ($b - $a) * ($va + $vb) / 2.0}]
                set a $b
            }
        }
        set t0 $t1
        set v0 $v1
    }
    set means {}
    for {set k 0} {$k < $count} {incr k} {
        lappend means [expr {$area($k) / $period}]
    }
    return $means
}

# Consecutive samples below the level, counted back from the last sample
# time before t_end. pwin is latched through the falling reference edge,
# so the sample times are those edges.
proc measure::window_cycles {times values samples level t_end} {
    if {[llength $times] != [llength $values]} {
        error "measure: [llength $times] times but [llength $values] values"
    }
    check_numbers time $times
    check_numbers value $values
    check_edges samples $samples
    check_numbers level [list $level $t_end]

    set last [expr {[count_before $samples $t_end] - 1}]
    if {$last < 0} {
        error "measure: no sample time before $t_end s"
    }
    set count 0
    for {set k $last} {$k >= 0} {incr k -1} {
        set t [lindex $samples $k]
        set index [count_before $times $t]
        if {$index == 0 || $index == [llength $times]} {
            error "measure: sample time $t s lies outside the waveform"
        }
        set ta [lindex $times [expr {$index - 1}]]
        set tb [lindex $times $index]
        set va [lindex $values [expr {$index - 1}]]
        set vb [lindex $values $index]
        set v [expr {$tb > $ta ? $va + ($vb - $va) * ($t - $ta) / ($tb - $ta) : $vb}]
        if {$v >= $level} {
            break
        }
        incr count
    }
    return $count
}

# Time constant, in samples, of the slowest decay in a settling record,
# from three samples spaced a quarter of the record apart at its end. A
# fast mode early in the record (the x8 pump's first correction) does not
# bias it, and no final value is needed.
proc measure::settling_cycles {values} {
    check_numbers value $values
    set count [llength $values]
    if {$count < 9} {
        error "measure: settling needs at least nine samples"
    }
    set spacing [expr {($count - 1) / 4}]
    set c [lindex $values end]
    set b [lindex $values [expr {$count - 1 - $spacing}]]
    set a [lindex $values [expr {$count - 1 - 2 * $spacing}]]
    if {$b == $a} {
        error "measure: no change to settle from"
    }
    set ratio [expr {($c - $b) / ($b - $a)}]
    if {$ratio <= 0 || $ratio >= 1} {
        error [format "measure: the record is not a single decay (ratio %.3g)" $ratio]
    }
    expr {-$spacing / log($ratio)}
}

# Limit of a record that settles geometrically, a + b r^k, by least
# squares over a grid of ratios from 0 to top, or at a given ratio.
# Returns {limit ratio}.
# When the decay leaves more than a quarter of the record's spread about
# its mean unexplained, the mean is the limit and the ratio zero. A best
# ratio at the grid's end means the record has not settled enough for
# its limit to be read, and fails.
proc measure::geometric_limit {values {ratio {}} {top 0.9} {step 0.005}} {
    check_numbers value $values
    set count [llength $values]
    if {$count < 4} {
        error "measure: a geometric limit needs at least four samples, got $count"
    }
    if {$ratio ne {}} {
        check_numbers ratio [list $ratio]
        if {$ratio < 0 || $ratio >= 1} {
            error "measure: a geometric ratio lies in \[0, 1), got $ratio"
        }
        set ratios [list $ratio]
    } else {
        set ratios {}
        for {set i 0} {$i * $step <= $top + 1e-12} {incr i} {
            lappend ratios [expr {$i * $step}]
        }
    }
    set best {}
    foreach r $ratios {
        set powers {}
        for {set k 0} {$k < $count} {incr k} { lappend powers [expr {$r ** $k}] }
        lassign [line_fit $powers $values] a b
        set residual 0.0
        set k 0
        foreach y $values {
            set residual [expr {$residual + ($y - $a - $b * $r ** $k) ** 2}]
            incr k
        }
        if {$best eq {} || $residual < [lindex $best 0]} {
            set best [list $residual $a $r]
        }
    }
    lassign $best residual limit found
    if {$ratio ne {}} {
        return [list $limit $ratio]
    }
    set ratio $found

    # no decay that a + b r^k explains well: the mean stands
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set flat 0.0
    foreach y $values { set flat [expr {$flat + ($y - $mean) ** 2}] }
    if {$residual > 0.25 * $flat} {
        return [list $mean 0.0]
    }
    if {$ratio >= $top - $step / 2} {
        return -code error -errorcode {MEASURE SETTLING} \
            [format "measure: the record is still settling at ratio %.3f a sample, its limit cannot be read" $ratio]
    }
    list $limit $ratio
}

# Output edges within [from, from + cycles/fref), with their grid slots
# counted from the edge spacing so that a missed or extra edge keeps the
# count right
proc measure::edge_slots {out fref n from cycles} {
    check_edges out $out
    check_positive fref $fref
    check_count n $n
    check_count cycles $cycles
    check_numbers from [list $from]

    set period [expr {1.0 / ($n * $fref)}]
    set stop [expr {$from + $cycles / $fref}]
    set edges [lrange $out [count_before $out $from] [expr {[count_before $out $stop] - 1}]]
    if {[llength $edges] < 2} {
        error "measure: the window from $from s holds [llength $edges] output edges"
    }
    set slot [expr {round(([lindex $edges 0] - $from) / $period)}]
    set slots [list $slot]
    set previous [lindex $edges 0]
    foreach t [lrange $edges 1 end] {
        incr slot [expr {round(($t - $previous) / $period)}]
        lappend slots $slot
        set previous $t
    }
    list $edges $slots $period
}

# Output edges folded by their index within the reference period, against
# the least-squares uniform grid. The window must hold exactly n edges a
# cycle, so an unsettled window fails.
proc measure::edge_displacement {out fref n from cycles} {
    lassign [edge_slots $out $fref $n $from $cycles] edges slots
    if {[llength $edges] != $n * $cycles} {
        error "measure: [llength $edges] output edges in $cycles reference cycles, [expr {$n * $cycles}] expected"
    }
    lassign [line_fit $slots $edges] start period
    for {set i 0} {$i < $n} {incr i} {
        set sum($i) 0.0
    }
    foreach t $edges slot $slots {
        set index [expr {$slot % $n}]
        set sum($index) [expr {$sum($index) + $t - $start - $slot * $period}]
    }
    set folded {}
    set worst 0.0
    set worst_index 0
    for {set i 0} {$i < $n} {incr i} {
        set mean [expr {$sum($i) / $cycles}]
        lappend folded $mean
        if {abs($mean) > abs($worst)} {
            set worst $mean
            set worst_index $i
        }
    }
    dict create folded $folded worst $worst magnitude [expr {abs($worst)}] index $worst_index
}

# Mean output phase in each reference cycle from 'from', as the timing of
# its edges against the grid n fref anchored at 'from'
proc measure::output_phase {out fref n from cycles} {
    lassign [edge_slots $out $fref $n $from $cycles] edges slots period
    set tref [expr {1.0 / $fref}]
    for {set k 0} {$k < $cycles} {incr k} {
        set sum($k) 0.0
        set count($k) 0
    }
    foreach t $edges slot $slots {
        set k [expr {min($cycles - 1, int(floor(($t - $from) / $tref)))}]
        set sum($k) [expr {$sum($k) + $t - $from - $slot * $period}]
        incr count($k)
    }
    set phases {}
    for {set k 0} {$k < $cycles} {incr k} {
        if {$count($k) == 0} {
            error "measure: reference cycle $k from $from s holds no output edge"
        }
        lappend phases [expr {$sum($k) / $count($k)}]
    }
    return $phases
}

# Largest difference between two step responses, each taken from its own
# mean over the 'before' cycles ahead of the step, as a share of the step
proc measure::step_error_pct {first second before step} {
    check_numbers first $first
    check_numbers second $second
    check_count before $before
    check_numbers step [list $step]
    if {[llength $first] != [llength $second]} {
        error "measure: step responses of [llength $first] and [llength $second] cycles"
    }
    if {[llength $first] <= $before} {
        error "measure: no cycle after the step"
    }
    if {$step == 0} {
        error "measure: the step is zero"
    }
    set base_first  [expr {[tcl::mathop::+ {*}[lrange $first 0 [expr {$before - 1}]]] / double($before)}]
    set base_second [expr {[tcl::mathop::+ {*}[lrange $second 0 [expr {$before - 1}]]] / double($before)}]
    set worst 0.0
    set worst_cycle 0
    set k 0
    foreach a [lrange $first $before end] b [lrange $second $before end] {
        set difference [expr {abs(($a - $base_first) - ($b - $base_second))}]
        if {$difference > $worst} {
            set worst $difference
            set worst_cycle $k
        }
        incr k
    }
    dict create pct [expr {100.0 * $worst / abs($step)}] cycle $worst_cycle
}

# ----------------------------------------------------------------------
# Settled control and drift
# ----------------------------------------------------------------------

# Net pump charge in each reference cycle, from the filter's state. The
# charge held by the filter is c2/2 times the differential control plus
# c1/2 times the differential plate voltage (c1 single-ended, so C1 across
# the plates is c1/2), taken as a mean over each of count cycles from
# 'from'. The result holds the count - 1 changes between consecutive
# cycles, in C, positive while vcp rises against vcn. Charge moving from
# the controls to the plates through R leaves the sum unchanged, so the
# figure needs no settled R current.
proc measure::cycle_charges {times vcp vcn plate_p plate_n from period count c1 c2} {
    foreach {name values} [list vcp $vcp vcn $vcn plate_p $plate_p plate_n $plate_n] {
        if {[llength $values] != [llength $times]} {
            error "measure: [llength $times] times but [llength $values] $name values"
        }
        check_numbers $name $values
    }
    check_positive c1 $c1
    check_positive c2 $c2
    check_count count $count
    if {$count < 2} {
        error "measure: a charge needs at least two cycles, got $count"
    }
    set control [lmap p $vcp m $vcn {expr {$p - $m}}]
    set plates  [lmap p $plate_p m $plate_n {expr {$p - $m}}]
    set control_means [cycle_means $times $control $from $period $count]
    set plate_means   [cycle_means $times $plates $from $period $count]

    set held [lmap vd $control_means vz $plate_means {expr {$c2 / 2.0 * $vd + $c1 / 2.0 * $vz}}]
    lmap before [lrange $held 0 end-1] after [lrange $held 1 end] {expr {$after - $before}}
}

# Plane z = a + b x + c y through three points {x y z}, as {a b c}
proc measure::plane {points} {
    if {[llength $points] != 3} {
        error "measure: a plane needs three points, got [llength $points]"
    }
    foreach point $points {
        if {[llength $point] != 3} {
            error "measure: a point of a plane needs x, y and z, got \"$point\""
        }
        check_numbers point $point
    }
    lassign $points p0 p1 p2
    lassign $p0 x0 y0 z0
    lassign $p1 x1 y1 z1
    lassign $p2 x2 y2 z2
    set det [expr {double(($x1 - $x0) * ($y2 - $y0) - ($x2 - $x0) * ($y1 - $y0))}]
    if {$det == 0} {
        error "measure: the three points of a plane lie on one line"
    }
    set b [expr {(($z1 - $z0) * ($y2 - $y0) - ($z2 - $z0) * ($y1 - $y0)) / $det}]
    set c [expr {(($x1 - $x0) * ($z2 - $z0) - ($x2 - $x0) * ($z1 - $z0)) / $det}]
    list [expr {$z0 - $b * $x0 - $c * $y0}] $b $c
}

# A held round's quantity about its centre run a: z = z0 + s1 x + s2 x^2
# + k y, with x the differential control and y the common mode less a's.
# sides are one or two runs at a's common mode with the control moved
# either way, and c is a's control at another common mode; each run is
# {x y z} in absolute values. With two sides the control's term is the
# parabola through the three runs, with one the line. Returns
# {x0 y0 z0 s1 s2 k}.
proc measure::held_surface {a sides c} {
    foreach point [list $a {*}$sides $c] {
        if {[llength $point] != 3} {
            error "measure: a held run needs x, y and z, got \"$point\""
        }
        check_numbers point $point
    }
    if {[llength $sides] ni {1 2}} {
        error "measure: a held surface needs one or two runs beside a, got [llength $sides]"
    }
    lassign $a x0 y0 z0
    set dx {}
    set dz {}
    foreach side $sides {
        lassign $side x y z
        if {$y != $y0} { error "measure: a run beside a is at another common mode" }
        if {$x == $x0} { error "measure: a run beside a is at a's control" }
        lappend dx [expr {double($x - $x0)}]
        lappend dz [expr {double($z - $z0)}]
    }
    if {[llength $sides] == 1} {
        set s1 [expr {[lindex $dz 0] / [lindex $dx 0]}]
        set s2 0.0
    } else {
        lassign $dx h1 h2
        lassign $dz g1 g2
        if {$h1 == $h2} { error "measure: the two runs beside a are at one control" }
        # z = s1 h + s2 h^2 through both
        set s2 [expr {($g1 / $h1 - $g2 / $h2) / ($h1 - $h2)}]
        set s1 [expr {$g1 / $h1 - $s2 * $h1}]
    }
    lassign $c xc yc zc
    if {$xc != $x0 || $yc == $y0} { error "measure: run c must hold a's control at another common mode" }
    set k [expr {($zc - $z0) / double($yc - $y0)}]
    list $x0 $y0 $z0 $s1 $s2 $k
}

# The surface's value at control x and common mode y
proc measure::held_value {surface x y} {
    lassign $surface x0 y0 z0 s1 s2 k
    set u [expr {$x - $x0}]
    expr {$z0 + $s1 * $u + $s2 * $u * $u + $k * ($y - $y0)}
}

# Control and common mode where two held surfaces (the differential and
# the common-mode charge, with one centre) are both zero: the common mode
# from the second, then the root of the first nearest the centre, or the
# line's root where the parabola has none. Returns {x y}.
proc measure::held_zero {qd qc} {
    lassign $qd x0 y0 d0 d1 d2 dk
    lassign $qc cx0 cy0 c0 c1 c2 ck
    if {$cx0 != $x0 || $cy0 != $y0} { error "measure: the two held surfaces have other centres" }
    if {$ck == 0} { error "measure: the common-mode charge does not depend on the common mode" }
    set qa [expr {$d2 - $dk * $c2 / $ck}]
    set qb [expr {$d1 - $dk * $c1 / $ck}]
    set qz [expr {$d0 - $dk * $c0 / $ck}]
    if {$qb == 0 && $qa == 0} { error "measure: the differential charge does not depend on the control" }
    set u {}
    set disc [expr {$qb * $qb - 4.0 * $qa * $qz}]
    if {$qa != 0 && $disc >= 0} {
        set r [expr {sqrt($disc)}]
        set u1 [expr {(-$qb + $r) / (2.0 * $qa)}]
        set u2 [expr {(-$qb - $r) / (2.0 * $qa)}]
        set u [expr {abs($u1) <= abs($u2) ? $u1 : $u2}]
    }
    if {$u eq {}} {
        if {$qb == 0} { error "measure: the differential charge has no zero near the held runs" }
        set u [expr {-$qz / $qb}]
    }
    set v [expr {-($c0 + $c1 * $u + $c2 * $u * $u) / $ck}]
    list [expr {$x0 + $u}] [expr {$y0 + $v}]
}

# Mean of the last 'ends' offsets less the mean of the first 'ends'
proc measure::offset_drift {offsets {ends 3}} {
    check_numbers offset $offsets
    check_count ends $ends
    if {[llength $offsets] < 2 * $ends} {
        error "measure: a drift over two ends of $ends needs [expr {2 * $ends}] offsets, got [llength $offsets]"
    }
    set first [lrange $offsets 0 [expr {$ends - 1}]]
    set last  [lrange $offsets end-[expr {$ends - 1}] end]
    expr {([tcl::mathop::+ {*}$last] - [tcl::mathop::+ {*}$first]) / double($ends)}
}

# Times at which a phase in cycles first reaches k + fraction, for each
# whole k above its first sample. A phase that falls back does not give
# the same edge twice.
proc measure::phase_edges {times phase {fraction 0.5}} {
    if {[llength $times] != [llength $phase]} {
        error "measure: [llength $times] times but [llength $phase] phase values"
    }
    if {[llength $times] < 2} {
        error "measure: a phase needs at least two samples"
    }
    check_numbers time $times
    check_numbers phase $phase
    check_numbers fraction [list $fraction]
    if {$fraction < 0 || $fraction >= 1} {
        error "measure: fraction must lie in \[0, 1), got $fraction"
    }

    set edges {}
    set t0 [lindex $times 0]
    set p0 [lindex $phase 0]
    set next [expr {floor($p0 - $fraction) + 1 + $fraction}]
    foreach t1 [lrange $times 1 end] p1 [lrange $phase 1 end] {
        if {$t1 < $t0} {
            error "measure: times do not increase at $t1 s"
        }
        while {$p1 >= $next && $p1 > $p0} {
            lappend edges [expr {$t1 == $t0 ? $t1 : $t0 + ($next - $p0) / ($p1 - $p0) * ($t1 - $t0)}]
            set next [expr {$next + 1}]
        }
        set t0 $t1
        set p0 $p1
    }
    if {[llength $edges] < 2} {
        error "measure: the phase gives [llength $edges] edges"
    }
    return $edges
}

# ----------------------------------------------------------------------
# Logic flags at clock edges
# ----------------------------------------------------------------------

# Linear between samples; at a repeated time point the later sample counts
proc measure::value_at {times values t} {
    set index [count_before $times $t]
    if {$index == [llength $times] || ($index == 0 && $t < [lindex $times 0])} {
        error "measure: time $t s lies outside the waveform"
    }
    while {$index + 1 < [llength $times] && [lindex $times [expr {$index + 1}]] == $t} {
        incr index
    }
    if {$index == 0 || [lindex $times $index] == $t} {
        return [lindex $values $index]
    }
    set before [expr {$index - 1}]
    set ta [lindex $times $before]
    set tb [lindex $times $index]
    set va [lindex $values $before]
    set vb [lindex $values $index]
    expr {$va + ($vb - $va) * ($t - $ta) / ($tb - $ta)}
}

# The flag at the first falling clock edge (vdd/2) at or after each start
# time, as 1 above 70% of vdd and 0 below 30%. A level in between means
# that the flag was still moving at the edge, and is an error.
proc measure::flags_at_falls {times clock flag vdd starts} {
    foreach {name values} [list clock $clock flag $flag] {
        if {[llength $values] != [llength $times]} {
            error "measure: [llength $times] times but [llength $values] $name values"
        }
    }
    check_positive vdd $vdd
    check_numbers start $starts
    check_numbers flag $flag
    set falls [crossings $times $clock [expr {$vdd / 2.0}] fall]

    set result {}
    foreach start $starts {
        set index [count_before $falls $start]
        if {$index == [llength $falls]} {
            error "measure: no falling clock edge after $start s"
        }
        set edge [lindex $falls $index]
        set level [value_at $times $flag $edge]
        if {$level > 0.7 * $vdd} {
            lappend result 1
        } elseif {$level < 0.3 * $vdd} {
            lappend result 0
        } else {
            error "measure: flag at [format %.4g $level] V at the falling edge at $edge s, neither low nor high"
        }
    }
    return $result
}
