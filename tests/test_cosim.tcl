# ----------------------------------------------------------------------
# test_cosim.tcl  Logic in d_cosim from sources, with the real RTL
# ----------------------------------------------------------------------

source [file join $::root tcl cosim.tcl]

set period    20e-9
set first_rise 10.05e-9
set rst_rise  55.05e-9
set folder    [file join $::root build cosim_smoke]

# Edge times of the reference are 10.05 ns + k 20 ns, at vdd/2
proc edge {cycle} {
    expr {$::first_rise + $cycle * $::period}
}

# Writes the deck and runs it in the smoke folder, one thread
proc run_deck {name text} {
    file mkdir $::folder
    set init [open [file join $::folder .spiceinit] w]
    puts $init "set num_threads=1"
    close $init
    set out [open [file join $::folder $name.sp] w]
    puts $out $text
    close $out

    set ::env(OMP_NUM_THREADS) 1
    set here [pwd]
    cd $::folder
    set failed [catch {exec ngspice -b $name.sp > $name.log 2>@1} message]
    cd $here
    if {$failed} {
        error "ngspice failed on $name.sp: $message"
    }
}

# ----------------------------------------------------------------------
# Smoke runs
# ----------------------------------------------------------------------

# Runs the logic from a 50 MHz reference and flag sources for t_stop and
# returns the log's lines and the output columns
proc smoke {name t_stop win_hi win_lo {simulator verilator} {library {}}} {
    file mkdir $::folder
    set log  [file join $::folder $name.log]
    set table [file join $::folder $name.txt]
    file delete -force $log $table

    set script [open [file join $::folder host.mem] w]
    puts $script "01_01_0B_00_00000000 // control: enable, start, N = 16"
    puts $script "04_00_00_00_0000015E // wait 350 cycles"
    puts $script "05_02_01_00_00000000 // print status as read1"
    puts $script "05_03_02_00_00000000 // print band as read2"
    puts $script "00_00_00_00_00000000 // end"
    close $script

    set lines [cosim::lines "" 1.8 $simulator]
    if {$library ne {}} {
        regsub {"[^"]*ilcm_cosim\.(so|vvp)"} $lines "\"$library\"" lines
    }
    set outputs {bias_en preset cp_en inj_en cp_hi lock lol_event search_fail
                 host_done band4 band3 band2 band1 band0 nsel1 nsel0}
    run_deck $name [join [list \
        "* logic in d_cosim, $name" \
        ".options method=trap" \
        "vclk clk 0 pulse(0 1.8 10n 100p 100p 9.9n 20n)" \
        "vrst rst_n 0 pwl(0 0 55n 0 55.1n 1.8)" \
        "vwin_hi win_hi 0 $win_hi" \
        "vwin_lo win_lo 0 $win_lo" \
        "vpwin pwin 0 0" \
        "vfbt fbt 0 pulse(0 1.8 12n 100p 100p 19.9n 40n)" \
        $lines \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "tran 20p $t_stop 0 1n" \
        "wrdata $name.txt [lmap output $outputs {string cat v( $output )}]" \
        ".endc" \
        ".end"] \n]
    set lines [cosim::read_log $log]
    set columns [measure::read_columns $table]
    set time [dict get $columns time]
    set edges [dict create]
    foreach output $outputs {
        set values [dict get $columns v($output)]
        dict set edges $output rise [measure::crossings $time $values 0.9 rise]
        dict set edges $output fall [measure::crossings $time $values 0.9 fall]
    }
    list $lines $edges
}

proc host_value {lines name} {
    set found {}
    foreach line $lines {
        if {[regexp "^$name = (\\d+)\$" $line all value]} {
            lappend found $value
        }
    }
    if {[llength $found] != 1} {
        error "host printed $name [llength $found] times"
    }
    return [lindex $found 0]
}

proc edges_of {edges output direction} {
    dict get $edges $output $direction
}

# An output edge at the reference edge of the cycle, plus the logic's
# delay and half the bridge's edge
proc at_cycle {what times cycle} {
    if {[llength $times] != 1} {
        error "$what has [llength $times] edges, expected 1"
    }
    near $what [lindex $times 0] [expr {[edge $cycle] + 350e-12}] 60e-12
}

# ----------------------------------------------------------------------
# Sequence with every flag low: one trial, then lock at band 16
# ----------------------------------------------------------------------

proc check_lockable {result} {
    lassign $result lines edges

    # Start-up
    at_cycle bias_en [edges_of $edges bias_en rise] 10
    at_cycle preset_rise [edges_of $edges preset rise] 110
    at_cycle preset_fall [edges_of $edges preset fall] 115
    at_cycle cp_en [edges_of $edges cp_en rise] 110

    # Lockable band, then injection and lock
    at_cycle inj_en [edges_of $edges inj_en rise] 273
    at_cycle cp_hi [edges_of $edges cp_hi rise] 273
    at_cycle lock [edges_of $edges lock rise] 305
    same lol_event [edges_of $edges lol_event rise] {}
    same search_fail [edges_of $edges search_fail rise] {}

    # Reset values of band and N (16 and 10) by the first edge
    foreach output {band4 nsel1} {
        set rises [edges_of $edges $output rise]
        if {[llength $rises] != 1 || [lindex $rises 0] > [edge 0] + 1e-9} {
            error "$output rises at $rises, expected once by the first edge"
        }
    }
    foreach output {band3 band2 band1 band0 nsel0} {
        same $output [edges_of $edges $output rise] {}
    }

    # Host results through the log
    at_cycle host_done [edges_of $edges host_done rise] 366
    same status [host_value $lines read1] 22
    same band [host_value $lines read2] 16
    same failures [host_value $lines host_failures] 0
}

set failure [catch {smoke lockable 8e-6 0 0} result]

test cosim_lockable_sequence {
    if {$::failure} { error $::result }
    check_lockable $::result
}

set failure [catch {smoke lockable_icarus 8e-6 0 0 icarus} result]

test cosim_lockable_sequence_icarus {
    if {$::failure} { error $::result }
    check_lockable $::result
}

# ----------------------------------------------------------------------
# Search with win_lo held: every trial too fast, search fails at band 0
# ----------------------------------------------------------------------

set failure [catch {smoke too_fast 18.5e-6 0 1.8} result]

test cosim_search_down_and_fail {
    if {$::failure} { error $::result }
    lassign $::result lines edges

    # Each trial clears the bit under trial and sets the next lower one
    at_cycle band4_fall [edges_of $edges band4 fall] 241
    at_cycle band3_rise [edges_of $edges band3 rise] 241
    at_cycle band3_fall [edges_of $edges band3 fall] 372
    at_cycle band2_rise [edges_of $edges band2 rise] 372
    at_cycle band0_rise [edges_of $edges band0 rise] 634
    at_cycle band0_fall [edges_of $edges band0 fall] 765

    # Six trials of 131 cycles, each opened by a preset of 5
    set rises [edges_of $edges preset rise]
    set falls [edges_of $edges preset fall]
    same trials [llength $rises] 6
    same preset_falls [llength $falls] 6
    foreach rise $rises fall $falls trial {0 1 2 3 4 5} {
        at_cycle preset_$trial [list $rise] [expr {110 + 131 * $trial}]
        at_cycle preset_end_$trial [list $fall] [expr {115 + 131 * $trial}]
    }

    # Confirming trial at band 0 trips, so the search fails
    at_cycle search_fail [edges_of $edges search_fail rise] 895
    same inj_en [edges_of $edges inj_en rise] {}
    same lock [edges_of $edges lock rise] {}
}

# ----------------------------------------------------------------------
# Missing library
# ----------------------------------------------------------------------

test cosim_library_missing {
    set saved $::cosim::root
    set ::cosim::root [file join $::root build nokit]
    set failed [catch {cosim::lines ""} message]
    set ::cosim::root $saved
    if {!$failed || ![string match "*ilcm_cosim.so is missing*" $message]} {
        error "no missing-library error: $message"
    }
}

test cosim_library_not_loaded {
    raises {*did not run*} {
        smoke no_library 1e-6 0 0 verilator [file join $::root build nokit ilcm_cosim.so]
    }
}

# ngspice's ivlng can wait forever when vvp cannot open its image, so the
# Icarus image is checked before any run rather than by running without it
test cosim_icarus_image_missing {
    set saved $::cosim::root
    set ::cosim::root [file join $::root build nokit]
    set failed [catch {cosim::library icarus} message]
    set ::cosim::root $saved
    if {!$failed || ![string match "*ilcm_cosim.vvp is missing*" $message]} {
        error "no missing-image error: $message"
    }
}

# ----------------------------------------------------------------------
# Lines and log reader
# ----------------------------------------------------------------------

test cosim_lines_vectors {
    set lines [cosim::lines x1_ 1.71]
    if {![regexp -line {^ax1_cosim_logic \[(.*)\]$} $lines all inputs]} {
        error "no d_cosim input vector"
    }
    same inputs $inputs "x1_cosim_tie x1_cosim_tie x1_cosim_fbt x1_cosim_pwin\
        x1_cosim_win_lo x1_cosim_win_hi x1_cosim_rst_n x1_cosim_clk"
    if {![regexp -line {^\+ \[(x1_cosim_host_done .*)\] x1_cosim_logic$} $lines all outputs]} {
        error "no d_cosim output vector"
    }
    same top_output [lindex $outputs 0] x1_cosim_host_done
    same bottom_output [lindex $outputs end] x1_cosim_bias_en
    same band_order [lrange $outputs 10 14] "x1_cosim_band4 x1_cosim_band3 x1_cosim_band2 x1_cosim_band1 x1_cosim_band0"
    foreach pattern {{in_low=0.855 in_high=0.855} {out_high=1.71 } {delay=300e-12}
                     {t_rise=100e-12 t_fall=100e-12} {rx1_cosim_nsel0 x1_nsel0_drive x1_nsel0 1k}} {
        if {[string first $pattern $lines] < 0} {
            error "lines lack \"$pattern\""
        }
    }
}

test cosim_lines_bad_prefix {
    raises {*prefix*} {cosim::lines x1.}
}

test cosim_log_carriage_return {
    set path [file join $::folder joined.log]
    file mkdir $::folder
    set out [open $path w]
    puts -nonewline $out " Reference value :  1.04922e-06\rhost_cycles = 64\nread1 = 22\n"
    close $out
    same joined [host_value [cosim::read_log $path] host_cycles] 64
}

test cosim_log_missing {
    raises {*no such log*} {cosim::read_log [file join $::folder no_such.log]}
}

# ----------------------------------------------------------------------
# pwin synchroniser alone
# ----------------------------------------------------------------------

test cosim_instance_vectors {
    set lines [cosim::instance pwin_sync_cosim {ref rst_n pwin} 0 {pwin_s} s_ 1.8]
    if {![regexp -line {^as_cosim_logic \[(.*)\]$} $lines all inputs]} {
        error "no d_cosim input vector"
    }
    same inputs $inputs "s_cosim_pwin s_cosim_rst_n s_cosim_ref"
    if {![regexp -line {^\+ \[(.*)\] s_cosim_logic$} $lines all outputs]} {
        error "no d_cosim output vector"
    }
    same outputs $outputs s_cosim_pwin_s
    same tie [string first cosim_tie $lines] -1
    if {[string first {pwin_sync_cosim.so"} $lines] < 0} {
        error "lines do not name the synchroniser's library"
    }
}

test cosim_instance_bad_module {
    raises {*module*} {cosim::instance {} {ref} 0 {q} ""}
    raises {*module*} {cosim::instance ../ilcm_cosim {ref} 0 {q} ""}
}

test cosim_instance_library_missing {
    raises {*nokit.so is missing*} {cosim::instance nokit {ref} 0 {q} ""}
}

# pwin high for the third cycle only, from sources: the synchronised copy
# rises 350 ps after the fourth falling edge and falls after the fifth
proc pwin_sync_smoke {} {
    set name pwin_sync
    run_deck $name [join [list \
        "* pwin synchroniser in d_cosim" \
        ".options method=trap" \
        "vref ref 0 pulse(0 1.8 10n 100p 100p 9.9n 20n)" \
        "vrst rst_n 0 pwl(0 0 15n 0 15.1n 1.8)" \
        "vpwin pwin 0 pwl(0 0 51n 0 51.1n 1.8 71n 1.8 71.1n 0)" \
        [cosim::instance pwin_sync_cosim {ref rst_n pwin} 0 {pwin_s} "" 1.8] \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "tran 20p 130n 0 200p" \
        "wrdata $name.txt v(pwin_s)" \
        ".endc" \
        ".end"] \n]
    cosim::read_log [file join $::folder $name.log]
    set columns [measure::read_columns [file join $::folder $name.txt]]
    set time [dict get $columns time]
    list [measure::crossings $time [dict get $columns v(pwin_s)] 0.9 rise] \
        [measure::crossings $time [dict get $columns v(pwin_s)] 0.9 fall]
}

set failure [catch {pwin_sync_smoke} result]

test cosim_pwin_sync_two_falling_edges {
    if {$::failure} { error $::result }
    lassign $::result rises falls
    same rises [llength $rises] 1
    same falls [llength $falls] 1
    near rise [lindex $rises 0] [expr {80.05e-9 + 350e-12}] 60e-12
    near fall [lindex $falls 0] [expr {100.05e-9 + 350e-12}] 60e-12
}
