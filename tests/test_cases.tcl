# ----------------------------------------------------------------------
# test_cases.tcl  Generated inputs, read back from their files
# ----------------------------------------------------------------------

test cases_match_generator {
    set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] measure-cases-[pid]]
    file delete -force $scratch
    try {
        exec [info nameofexecutable] [file join $::cases make_cases.tcl] $scratch
        set written [lsort [lmap path [glob -directory $scratch *.txt] {file tail $path}]]
        set stored [lsort [lmap path [glob -directory $::cases *.txt] {file tail $path}]]
        same files $stored $written
        foreach name $written {
            set channel [open [file join $scratch $name] rb]
            set fresh [read $channel]
            close $channel
            set channel [open [file join $::cases $name] rb]
            set old [read $channel]
            close $channel
            if {$fresh ne $old} {
                error "$name differs from what make_cases.tcl writes"
            }
        }
    } finally {
        file delete -force $scratch
    }
}

# 25 reference edges from 1 ns, fb 300 ps late for cycles 0 to 3 and
# 30 ps late after that, 800 MHz out with 10 ps of sinusoidal error
test cases_locked_edge_train {
    set table [measure::read_columns [file join $::cases edges_locked.txt]]
    set time [dict get $table time]
    set ref [measure::crossings $time [dict get $table v(ref)] 0.9 rise]
    set fb [measure::crossings $time [dict get $table v(fb)] 0.9 rise]
    set out [measure::crossings $time [dict get $table v(out)] 0.9 rise]
    same ref_edges [llength $ref] 25
    near ref_first [lindex $ref 0] 1e-9 1e-15

    same settled [measure::lock_cycles $ref $fb $out 16 491e-9] 20
    same settled_n14 [measure::lock_cycles $ref $fb $out 14 491e-9] 0

    set error [measure::phase_error $ref $fb 491e-9]
    near phase_error [dict get $error mean] 30e-12 1e-14

    near spur [measure::spur_dbc $out 50e6 1e-9 481e-9] -31.995 0.05
}

test cases_pump_table {
    set table [measure::read_columns [file join $::cases pump_linear.txt]]
    set figures [measure::pump_figures [dict get $table offset] [dict get $table charge] 25e-6]
    near offset_ps [dict get $figures offset_ps] 10 1e-3
    near icp_error_pct [dict get $figures icp_error_pct] 0 1e-4
    near gain_error_pct [dict get $figures gain_error_pct] 0 1e-4
}
