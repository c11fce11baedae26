# ----------------------------------------------------------------------
# bringup.tcl  arguments and result of the bring-up code in d_cosim
# ----------------------------------------------------------------------

namespace eval bringup {
    # Result codes of sw/ilcm_bringup.h
    variable codes {
        ok             0
        unsupported_n  1
        bus_error      2
        n_refused      3
        search_failed  4
        timeout        5
        logic_timeout  6
        loss_of_lock   7
    }

    variable fields {n timeout status band start_cycle lock_cycle end_cycle}
}

proc bringup::code {name} {
    variable codes
    if {![dict exists $codes $name]} { error "bringup: unknown result $name" }
    dict get $codes $name
}

# The code reads bringup.txt from ngspice's working directory
proc bringup::save {path n timeout} {
    foreach {name value} [list n $n timeout $timeout] {
        if {![string is integer -strict $value] || $value < 0 || $value > 0xFFFFFFFF} {
            error "bringup: $name \"$value\" is not a cycle count or ratio"
        }
    }
    set file [open $path w]
    puts $file "n = $n"
    puts $file "timeout = $timeout"
    close $file
}

# Result of one run from the log's lines (cosim::read_log). Fails when the
# code printed an error of its own, no result, a result twice, a name
# that does not belong to its number, or a field that is not a count.
proc bringup::result {lines} {
    variable codes
    variable fields
    set values {}
    foreach line $lines {
        set line [string trimright $line]
        if {[string match "bringup: *" $line]} {
            error "bringup: the code stopped: $line"
        }
        if {![string match "bringup_*" $line]} continue

        if {[regexp {^bringup_result = (\d+) \((\w+)\)$} $line -> number name]} {
            set key result
        } elseif {[regexp {^bringup_(\w+) = (\d+)$} $line -> key number] && $key in $fields} {
            set name {}
        } else {
            error "bringup: unparsed line \"$line\""
        }
        if {[dict exists $values $key]} {
            error "bringup: bringup_$key printed twice"
        }
        dict set values $key $number
        if {$key eq "result"} {
            if {![dict exists $codes $name] || [dict get $codes $name] != $number} {
                error "bringup: result $number is named \"$name\""
            }
            dict set values name $name
        }
    }
    foreach key [concat result $fields] {
        if {![dict exists $values $key]} {
            error "bringup: the log holds no bringup_$key"
        }
    }
    return $values
}
