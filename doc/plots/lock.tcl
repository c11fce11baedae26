# ----------------------------------------------------------------------
# lock.tcl  lock transient plot from a model or loop bench run
# ----------------------------------------------------------------------
# Usage: tclsh doc/plots/lock.tcl RUN_FOLDER PNG ?RUN_NAME?
# A model bench folder gives its cold start with the logic in d_cosim
# (cold_start.txt), a loop bench folder of make loop-acq its transistor
# acquisition run (acq.txt). The title names RUN_NAME, else the folder.

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tcl measure.tcl]

if {[llength $argv] ni {2 3}} {
    puts stderr "usage: lock.tcl RUN_FOLDER PNG ?RUN_NAME?"
    exit 1
}
lassign $argv run png name
if {$name eq ""} { set name $run }
set corner [file tail $run]

proc write_rows {path columns} {
    set out [open $path w]
    foreach row $columns { puts $out [join $row " "] }
    close $out
}

# The name goes into a double-quoted gnuplot string
set name [string map {\" ' \\ /} $name]

if {[file isfile [file join $run cold_start.txt]]} {

    # ------------------------------------------------------------------
    # Model cold start
    # ------------------------------------------------------------------

    set wave [measure::read_columns [file join $run cold_start.txt]]
    foreach column {time freq band vcp vcn perr inj_en lock} {
        if {![dict exists $wave $column]} { error "cold_start.txt has no $column column" }
    }
    # Logic levels are read against 0.8 V, under half of the lowest supply
    set rows {}
    set locked {}
    foreach t [dict get $wave time] freq [dict get $wave freq] band [dict get $wave band] \
            vcp [dict get $wave vcp] vcn [dict get $wave vcn] perr [dict get $wave perr] \
            inj [dict get $wave inj_en] lock [dict get $wave lock] {
        set lock [expr {$lock > 0.8}]
        if {$lock && $locked eq {}} { set locked [expr {$t * 1e6}] }
        lappend rows [list [expr {$t * 1e6}] [expr {$freq / 1e6}] $band $vcp $vcn \
            [expr {$perr * 1e9}] [expr {$inj > 0.8}] $lock]
    }

    # Time axis to twice the lock time, so the acquisition fills the plot
    set span [expr {$locked eq {} ? [lindex $rows end 0] : min([lindex $rows end 0], max(20.0, 2 * $locked))}]
    set data [file join $run plot_cold_start.txt]
    write_rows $data $rows
    set title "Cold start at $corner, model bench, logic in d_cosim (model), N = 16\\n$name"
    set plots [list \
        "set xrange \[0:$span\]" \
        "set ylabel 'ring frequency (MHz)'" \
        "set y2label 'band code'" \
        "set y2tics" \
        "set ytics nomirror" \
        "plot '$data' using 1:2 with lines title 'ring frequency', '' using 1:3 axes x1y2 with steps title 'band'" \
        "unset y2label" "unset y2tics" "set ytics mirror" \
        "set ylabel 'control (V)'" \
        "plot '$data' using 1:4 with lines title 'vcp', '' using 1:5 with lines title 'vcn', \
            '' using 1:(\$7 * 0.2) with steps title 'inj_en (high at 0.2)', '' using 1:(\$8 * 0.3) with steps title 'lock (high at 0.3)'" \
        "set xlabel 'time (us)'" \
        "set ylabel 'detector phase error (ns)'" \
        "plot '$data' using 1:6 with lines title 'phase error at the detector'"]
    set panels 3
} elseif {[file isfile [file join $run acq.txt]]} {

    # ------------------------------------------------------------------
    # Transistor acquisition run
    # ------------------------------------------------------------------

    set wave [measure::read_columns [file join $run acq.txt]]
    set blocks "every block on transistors"
    if {[file isfile [file join $run models.txt]]} {
        set in [open [file join $run models.txt]]
        set blocks [string trim [read $in]]
        close $in
    }
    set time [dict get $wave time]

    # Edges at the control's common mode, which sits at vdd/2
    set level [expr {([lindex [dict get $wave vcp] 0] + [lindex [dict get $wave vcn] 0]) / 2.0}]
    set refs [measure::crossings $time [dict get $wave refpfd] $level rise]
    set fbs  [measure::crossings $time [dict get $wave fb] $level rise]
    set errors [file join $run plot_error.txt]
    write_rows $errors [lmap ref $refs offset [measure::phase_offsets $refs $fbs] {
        list [expr {$ref * 1e6}] [expr {$offset * 1e12}]
    }]

    # control voltage, thinned
    set rows {}
    set every [expr {max(1, [llength $time] / 4000)}]
    foreach t $time vcp [dict get $wave vcp] vcn [dict get $wave vcn] {
        if {[incr count] % $every == 0} { lappend rows [list [expr {$t * 1e6}] $vcp $vcn] }
    }
    set control [file join $run plot_control.txt]
    write_rows $control $rows
    set title "Acquisition at $corner, loop bench, $blocks\\n$name"
    set plots [list \
        "set ylabel 'control (V)'" \
        "plot '$control' using 1:2 with lines title 'vcp', '' using 1:3 with lines title 'vcn'" \
        "set xlabel 'time (us)'" \
        "set ylabel 'fb - ref at PFD (ps)'" \
        "set yrange \[-1500:1500\]" \
        "plot '$errors' using 1:2 with linespoints pt 7 ps 0.5 title 'phase error per reference cycle'"]
    set panels 2
} else {
    error "$run holds neither cold_start.txt (model bench) nor acq.txt (loop bench with make loop-acq)"
}

set script [file join $run plot_lock.gp]
set out [open $script w]
puts $out [join [concat [list \
    "set terminal pngcairo size 800,[expr {200 + 180 * $panels}] font ',10'" \
    "set output '$png'" \
    "set termoption noenhanced" \
    "set multiplot layout $panels,1 title \"$title\"" \
    "set grid" \
    "set key top right"] $plots [list "unset multiplot"]] \n]
close $out
exec gnuplot $script
puts "wrote $png"
