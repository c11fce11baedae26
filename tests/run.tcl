#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# run.tcl  Runs every measurement test file
# ----------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
set passed 0
set failed 0

proc report {status name detail} {
    global passed failed
    if {$status eq "ok"} {
        incr passed
        puts "ok $name"
    } else {
        incr failed
        puts "FAIL $name: $detail"
    }
}

# ----------------------------------------------------------------------
# Helpers seen by every test file
# ----------------------------------------------------------------------

set helpers {
    proc test {name body} {
        if {[catch {apply [list {} $body]} message]} {
            report FAIL $name $message
        } else {
            report ok $name {}
        }
    }

    proc near {what actual expected tolerance} {
        if {![string is double -strict $actual] || abs($actual - $expected) > $tolerance} {
            error "$what is $actual, expected $expected within $tolerance"
        }
    }

    proc same {what actual expected} {
        if {$actual ne $expected} {
            error "$what is \"$actual\", expected \"$expected\""
        }
    }

    proc raises {pattern script} {
        if {![catch {uplevel 1 $script} message]} {
            error "no error from: $script"
        }
        if {![string match $pattern $message]} {
            error "wrong error \"$message\" from: $script"
        }
    }
}

# ----------------------------------------------------------------------
# Test files
# ----------------------------------------------------------------------

set files [lsort [glob -nocomplain -directory [file join $root tests] test_*.tcl]]
if {$files eq {}} {
    report FAIL tests "no test files found"
}

foreach path $files {
    set child [interp create]
    interp alias $child report {} report
    if {[catch {
        $child eval [list set root $root]
        $child eval [list set cases [file join $root tests cases]]
        $child eval $helpers
        $child eval [list source [file join $root tcl measure.tcl]]
        $child eval [list source $path]
    } message]} {
        report FAIL [file tail $path] "cannot run: $message"
    }
    interp delete $child
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0 ? 1 : 0}]
