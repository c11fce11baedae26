# ----------------------------------------------------------------------
# test_bringup.tcl  bring-up code on the host and in d_cosim
# ----------------------------------------------------------------------

source [file join $::root tcl cosim.tcl]
source [file join $::root benches logic bringup.tcl]

# ======================================================================
# Host test program on the fake register model
# ======================================================================

proc host_program {} {
    if {[auto_execok gcc] eq {}} {
        error "gcc is not installed"
    }
    if {[catch {exec make -C $::root --no-print-directory build/sw/bringup_test 2>@1} message]} {
        error "build of the host test program failed: $message"
    }
    set program [file join $::root build sw bringup_test]
    set recorded [file join $::cases bringup_good.seq]
    catch {exec $program $recorded 2>@1} output
    return $output
}

# Each check of the program is one test here. A crash, a missing total or
# a total that disagrees with the lines fails.
if {[catch {host_program} output]} {
    report FAIL bringup_host_program $output
} else {
    set lines 0
    set total {}
    foreach line [split $output \n] {
        if {[regexp {^ok (\w+)$} $line -> name]} {
            report ok bringup_$name {}
            incr lines
        } elseif {[regexp {^FAIL (\w+): (.*)$} $line -> name detail]} {
            report FAIL bringup_$name $detail
            incr lines
        } elseif {[regexp {^checks = (\d+)$} $line -> total]} {
        } elseif {![regexp {^failures = \d+$} $line]} {
            report FAIL bringup_host_program "unexpected line \"$line\""
        }
    }
    if {$total eq {} || $total != $lines || $lines < 40} {
        report FAIL bringup_host_program "$lines checks printed, total \"$total\""
    } else {
        report ok bringup_host_program {}
    }
}

# ======================================================================
# Result lines of the run log
# ======================================================================

proc log_lines {text} {
    split [string map [list \r\n \n \r \n] $text] \n
}

proc case_log {} {
    set channel [open [file join $::cases bringup_log_search_fail.log]]
    set text [read $channel]
    close $channel
    return $text
}

test bringup_result_known_log {
    set values [bringup::result [log_lines [case_log]]]
    same result [dict get $values result] 4
    same name [dict get $values name] search_failed
    same band [dict get $values band] 31
    same status [dict get $values status] 72
    same start [dict get $values start_cycle] 14
    same end [dict get $values end_cycle] 908
}

test bringup_result_missing {
    set text [regsub -line {^bringup_result = .*$} [case_log] {}]
    raises {*no bringup_result*} { bringup::result [log_lines $text] }
}

test bringup_result_wrong_name {
    set text [string map {"(search_failed)" "(timeout)"} [case_log]]
    raises {*named "timeout"*} { bringup::result [log_lines $text] }
}

test bringup_result_garbled {
    set text [string map {"bringup_band = 31" "bringup_band = 3l"} [case_log]]
    raises {*unparsed*} { bringup::result [log_lines $text] }
}

test bringup_result_twice {
    set text "[case_log]\nbringup_band = 31\n"
    raises {*twice*} { bringup::result [log_lines $text] }
}

test bringup_result_code_error {
    raises {*stopped*cannot open*} { bringup::result [list "bringup: cannot open bringup.txt"] }
}

# The bench's table of codes is the header's
test bringup_codes_match_header {
    set channel [open [file join $::root sw ilcm_bringup.h]]
    set text [read $channel]
    close $channel
    if {![regexp {enum ilcm_result \{([^\}]*)\}} $text -> body]} {
        error "no enum ilcm_result in the header"
    }
    set header {}
    foreach {all name number} [regexp -all -inline {ILCM_(\w+)\s*=\s*(\d+)} $body] {
        dict set header [string tolower $name] $number
    }
    same codes $header [dict create {*}$::bringup::codes]
}

test bringup_save_checks {
    raises {*n*not a cycle count*} { bringup::save /dev/null 16x 2000 }
    raises {*timeout*not a cycle count*} { bringup::save /dev/null 16 -1 }
}

# ======================================================================
# The library in d_cosim, from sources
# ======================================================================

set folder [file join $::root build bringup_smoke]

proc edge {cycle} {
    expr {10.05e-9 + $cycle * 20e-9}
}

# Runs the library from a 50 MHz reference and flag sources with the
# given arguments file text, returns the log's lines and the columns
proc smoke {name t_stop win_hi arguments} {
    set run [file join $::folder $name]
    file delete -force $run
    file mkdir $run
    set init [open [file join $run .spiceinit] w]
    puts $init "set num_threads=1"
    close $init
    if {$arguments ne {}} {
        set file [open [file join $run bringup.txt] w]
        puts -nonewline $file $arguments
        close $file
    }

    set deck [join [list \
        "* bring-up code in d_cosim, $name" \
        ".options method=trap" \
        "vclk clk 0 pulse(0 1.8 10n 100p 100p 9.9n 20n)" \
        "vrst rst_n 0 pwl(0 0 55n 0 55.1n 1.8)" \
        "vwin_hi win_hi 0 $win_hi" \
        "vwin_lo win_lo 0 0" \
        "vpwin pwin 0 0" \
        "vfbt fbt 0 pulse(0 1.8 12n 100p 100p 19.9n 40n)" \
        [cosim::lines "" 1.8 verilator ilcm_bringup_cosim] \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "tran 20p $t_stop 0 1n" \
        "wrdata $name.txt v(bias_en) v(lock) v(search_fail) v(host_done)" \
        ".endc" \
        ".end"] \n]
    set out [open [file join $run $name.sp] w]
    puts $out $deck
    close $out

    set ::env(OMP_NUM_THREADS) 1
    set here [pwd]
    cd $run
    set failed [catch {exec ngspice -b $name.sp > $name.log 2>@1} message]
    cd $here
    if {$failed} {
        error "ngspice failed on $name.sp: $message"
    }
    list [cosim::read_log [file join $run $name.log]] \
         [measure::read_columns [file join $run $name.txt]]
}

proc rises {columns name} {
    measure::crossings [dict get $columns time] [dict get $columns v($name)] 0.9 rise
}

# An output edge 350 ps after the reference edge that clocked it
proc at_cycle {what times cycle} {
    if {[llength $times] != 1} {
        error "$what has [llength $times] edges, expected 1"
    }
    near $what [lindex $times 0] [expr {[edge $cycle] + 350e-12}] 60e-12
}

# The start write is sampled 12 cycles later than the scripted host's
# first write in the cosim test, so bias and lock come 12 cycles later
test bringup_cosim_lock {
    lassign [smoke lock 10e-6 0 "n = 16\ntimeout = 2000\n"] lines columns
    set values [bringup::result $lines]
    same result [dict get $values name] ok
    same band [dict get $values band] 16
    same status [dict get $values status] 22
    same start [dict get $values start_cycle] 14
    near lock_seen [expr {[dict get $values lock_cycle] - [dict get $values start_cycle]}] 302 6
    at_cycle bias_en [rises $columns bias_en] 22
    at_cycle lock [rises $columns lock] 317
    same search_fail [rises $columns search_fail] {}
    if {[llength [rises $columns host_done]] != 1} {
        error "host_done did not rise once"
    }
}

# win_hi held high: every trial finds the band too slow, so the search
# fails at band 31, as with the top band below the target
test bringup_cosim_search_fail {
    lassign [smoke search_fail 22e-6 1.8 "n = 16\ntimeout = 2000\n"] lines columns
    set values [bringup::result $lines]
    same result [dict get $values name] search_failed
    same band [dict get $values band] 31
    same lock [rises $columns lock] {}
    if {[llength [rises $columns search_fail]] != 1} {
        error "search_fail did not rise once"
    }
}

# An unsupported N never reaches the bus, so the bias is never enabled
test bringup_cosim_unsupported_n {
    lassign [smoke unsupported 2e-6 0 "n = 13\ntimeout = 2000\n"] lines columns
    same result [dict get [bringup::result $lines] name] unsupported_n
    same bias_en [rises $columns bias_en] {}
}

test bringup_cosim_no_arguments {
    lassign [smoke no_arguments 1e-6 0 {}] lines columns
    raises {*cannot open bringup.txt*} { bringup::result $lines }
}

test bringup_cosim_garbled_arguments {
    lassign [smoke garbled_arguments 1e-6 0 "n = 16\ntimeout = soon\n"] lines columns
    raises {*must hold exactly*} { bringup::result $lines }
}
