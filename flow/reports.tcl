# ----------------------------------------------------------------------
# reports.tcl  readers of the flow's reports, for flow/run.tcl and
# flow/sta.tcl
# ----------------------------------------------------------------------
# Each reader takes the text of a report and returns its figures, or
# raises an error that names what is missing, so that a report that is
# missing or can't be read fails the bench.

namespace eval flowreport {}

# A finite number: Tcl's double check passes nan and inf
proc flowreport::is_number {value} {
    expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}
}

# Text of a file; what names it in the error
proc flowreport::read_text {path what} {
    if {![file readable $path]} {
        error "no $what: $path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Yosys's stat -liberty of the top module: {cells N area A}
proc flowreport::synth_stat {text {top ilcm_logic}} {
    if {![regexp -line {^\s*(\d+)\s+[\d.E+-]*\s*cells$} $text -> cells]} {
        error "no cell count in the synthesis statistics"
    }
    if {![regexp -line "Chip area for (?:top )?module '\\\\?$top':\\s+(\[\\d.\]+)" $text -> area]
        || ![is_number $area]} {
        error "no chip area of $top in the synthesis statistics"
    }
    dict create cells $cells area $area
}

# Violations of the last detailed-route iteration: the count of entries
# in its report (5_route_drc.rpt), which must equal the last count in its
# log (5_2_route.log)
proc flowreport::route_violations {report log} {
    set listed [regexp -all -line {^violation type:} $report]
    set counts [regexp -all -inline -line {\[INFO DRT-0199\]\s+Number of violations = (\d+)} $log]
    if {![llength $counts]} {
        error "no violation count in the detailed-route log"
    }
    set logged [lindex $counts end]
    if {$logged != $listed} {
        error "the detailed-route report lists $listed violations, its log $logged"
    }
    return $listed
}

# check_antennas after the detailed route, its last lines in the log:
# {pins N nets M}
proc flowreport::antennas {log} {
    set pins [regexp -all -inline -line {\[INFO ANT-0001\] Found (\d+) pin violations} $log]
    set nets [regexp -all -inline -line {\[INFO ANT-0002\] Found (\d+) net violations} $log]
    if {![llength $pins] || ![llength $nets]} {
        error "no antenna check in the detailed-route log"
    }
    dict create pins [lindex $pins end] nets [lindex $nets end]
}

# Total row of OpenSTA's report_power, in W: {internal I switching S
# leakage L total T}
proc flowreport::power {text} {
    if {![regexp -line {^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $text -> internal switching leakage total]} {
        error "no total in the power report"
    }
    foreach value [list $internal $switching $leakage $total] {
        if {![is_number $value]} {
            error "the power report's total reads \"$value\""
        }
    }
    dict create internal $internal switching $switching leakage $leakage total $total
}

# "name = number" lines, as flow/sta.tcl writes them; required names the
# figures that must be there
proc flowreport::figures {text {required {}}} {
    set figures {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} continue
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![is_number $value]} {
            error "line $number is not a figure: $line"
        }
        dict set figures $name $value
    }
    foreach name $required {
        if {![dict exists $figures $name]} {
            error "no $name among the figures"
        }
    }
    return $figures
}
