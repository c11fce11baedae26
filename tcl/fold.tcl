# ----------------------------------------------------------------------
# fold.tcl  parallel fingers of an extracted netlist folded into one
#           instance each
# ----------------------------------------------------------------------
# Magic writes every finger of a transistor as an instance of its own:
# the drawn pfdcp has 615 of them, where the schematic has 221 distinct
# devices, and ngspice evaluates each. Fingers of one kit transistor
# with the same nets, width and length are one device m times over, so
# they are written as one instance with m (ngspice's multiplier of a
# subcircuit instance) and mult (the kit's count of fingers, which
# scales the mismatch of a sample as the average of that many fingers).
# Each junction area and perimeter is the mean over the fingers, so the
# total is kept; the source and drain of a finger written the other way
# round are exchanged with their areas. Every other line is kept as it
# is, so the wiring capacitance and the nets are Magic's.
#
#   tclsh tcl/fold.tcl EXTRACTED.spice FOLDED.spice
#
# On the extraction of the drawn pfdcp, the first 45 ns of a held loop
# deck at tt gave the same waveforms within 0.12 mV and fb's edges within
# 0.003 ps, in 31% of the time (doc/layout.md, section 7).

namespace eval fold {
    variable kinds {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8}
    variable sizes {w l ad as pd ps}
}

# A SPICE number with its scale suffix (1.6453k) as a plain number, or
# {} if it is none
proc fold::number {text} {
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} $text -> value suffix]} {
        return {}
    }
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set scale [expr {$suffix eq {} ? 1.0 : [dict get $scales [string tolower $suffix]]}]
    expr {$value * $scale}
}

# Lines with their continuations joined
proc fold::logical_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match "+*" $line]} {
            if {![llength $lines]} { error "fold: a continuation line opens the netlist" }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# A kit transistor's line as a dict, or {} for any other line
proc fold::transistor {line} {
    variable kinds
    variable sizes
    set words [regexp -all -inline {\S+} $line]
    if {![regexp -nocase {^x} [lindex $words 0]] || [lindex $words 5] ni $kinds} {
        return {}
    }
    if {[llength $words] < 6} { error "fold: a short transistor line: $line" }
    lassign $words name d g s b kind
    set values [dict create]
    foreach word [lrange $words 6 end] {
        if {![regexp {^([a-z]+)=(\S+)$} $word -> key value]} {
            error "fold: a parameter that is not key=value in: $line"
        }
        if {$key ni $sizes} { error "fold: parameter $key, not one of $sizes, in: $line" }
        set number [number $value]
        if {$number eq {}} { error "fold: $key=$value is not a number in: $line" }
        dict set values $key $number
    }
    foreach key $sizes {
        if {![dict exists $values $key]} { error "fold: no $key in: $line" }
    }
    # source and drain in name order, each with its own areas
    if {[string compare $d $s] > 0} {
        lassign [list $s $d] d s
        set values [dict merge $values [dict create ad [dict get $values as] as [dict get $values ad] \
            pd [dict get $values ps] ps [dict get $values pd]]]
    }
    dict create name $name d $d g $g s $s b $b kind $kind \
        w [dict get $values w] l [dict get $values l] \
        ad [dict get $values ad] as [dict get $values as] pd [dict get $values pd] ps [dict get $values ps]
}

# One line for the fingers of a group
proc fold::instance {fingers} {
    set count [llength $fingers]
    set first [lindex $fingers 0]
    set line [join [lmap key {name d g s b kind} {dict get $first $key}]]
    append line " w=[dict get $first w] l=[dict get $first l]"
    foreach key {ad as pd ps} {
        set total 0.0
        foreach finger $fingers { set total [expr {$total + [dict get $finger $key]}] }
        append line " $key=[format %.6g [expr {$total / $count}]]"
    }
    if {$count > 1} { append line " m=$count mult=$count" }
    return $line
}

# The netlist's text, folded. Groups are written where their subcircuit
# ends, in the order of their first finger.
proc fold::netlist {text} {
    set out {}
    set groups [dict create]
    set found 0
    foreach line [logical_lines $text] {
        set device [transistor $line]
        if {$device ne {}} {
            set key [lmap k {kind d g s b w l} {dict get $device $k}]
            dict lappend groups $key $device
            incr found
            continue
        }
        if {[regexp -nocase {^\s*\.ends} $line]} {
            dict for {key fingers} $groups { lappend out [instance $fingers] }
            set groups [dict create]
        }
        lappend out $line
    }
    if {[dict size $groups]} { error "fold: transistors after the last .ends" }
    if {!$found} { error "fold: no kit transistor in the netlist" }
    join $out \n
}

if {[info exists argv0] && [file tail $argv0] eq "fold.tcl"} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh tcl/fold.tcl EXTRACTED.spice FOLDED.spice"
        exit 2
    }
    lassign $argv from to
    if {[catch {
        set in [open $from]
        set text [read $in]
        close $in
        set folded [fold::netlist $text]
        set out [open $to.tmp w]
        puts $out "* Generated by tcl/fold.tcl from $from; do not edit"
        puts $out $folded
        close $out
        file rename -force $to.tmp $to
    } message]} {
        puts stderr $message
        exit 1
    }
}
