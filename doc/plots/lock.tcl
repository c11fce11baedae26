# ----------------------------------------------------------------------
# lock.tcl  lock transient plot from a loop bench run
# ----------------------------------------------------------------------
# Usage: tclsh doc/plots/lock.tcl ?RUN_FOLDER? ?PNG?
# Reads the acquisition run (acq.txt) and writes control voltage and
# phase error against time through gnuplot.

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tcl measure.tcl]

set run [lindex [concat $argv build/signoff/ilcm.sim.loop/spec/loop/tt] 0]
set png [lindex [concat [lrange $argv 1 end] doc/lock_tt.png] 0]
set wave [measure::read_columns [file join $run acq.txt]]
set in [open [file join $run models.txt]]
set blocks [string trim [read $in]]
close $in
set time [dict get $wave time]
set level [expr {([lindex [dict get $wave vcp] 0] + [lindex [dict get $wave vcn] 0]) / 2.0}]

# Edges at the control's common mode, which sits at vdd/2

# phase error per reference cycle
set refs [measure::crossings $time [dict get $wave refpfd] $level rise]
set fbs  [measure::crossings $time [dict get $wave fb] $level rise]
set errors [file join $run plot_error.txt]
set out [open $errors w]
foreach ref $refs offset [measure::phase_offsets $refs $fbs] {
    puts $out "[expr {$ref * 1e6}] [expr {$offset * 1e12}]"
}
close $out

# control voltage, thinned
set control [file join $run plot_control.txt]
set out [open $control w]
set every [expr {max(1, [llength $time] / 4000)}]
foreach t $time vcp [dict get $wave vcp] vcn [dict get $wave vcn] {
    if {[incr count] % $every == 0} { puts $out "[expr {$t * 1e6}] $vcp $vcn" }
}
close $out

set script [file join $run plot_lock.gp]
set out [open $script w]
puts $out [join [list \
    "set terminal pngcairo size 800,560 font ',10'" \
    "set output '$png'" \
    "set multiplot layout 2,1 title 'loop bench acquisition run at [file tail $run], $blocks'" \
    "set grid" \
    "set ylabel 'control (V)'" \
    "plot '$control' using 1:2 with lines title 'vcp', '' using 1:3 with lines title 'vcn'" \
    "set xlabel 'time (us)'" \
    "set ylabel 'fb - ref at PFD (ps)'" \
    "set yrange \[-1500:1500\]" \
    "plot '$errors' using 1:2 with linespoints pt 7 ps 0.5 title 'phase error per reference cycle'" \
    "unset multiplot"] \n]
close $out
exec gnuplot $script
puts "wrote $png"
