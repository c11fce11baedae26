# ----------------------------------------------------------------------
# tuning.tcl  band tuning plot from an osc bench run
# ----------------------------------------------------------------------
# Usage: tclsh doc/plots/tuning.tcl RUN_FOLDER PNG ?RUN_NAME?
# RUN_FOLDER is one corner's folder of the osc bench (spec/osc/tt of a
# sign-off run), and the title names RUN_NAME, else the folder.

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tcl measure.tcl]

if {[llength $argv] ni {2 3}} {
    puts stderr "usage: tuning.tcl RUN_FOLDER PNG ?RUN_NAME?"
    exit 1
}
lassign $argv run png name
if {$name eq ""} { set name $run }
set table [measure::read_columns [file join $run osc_tuning.txt]]

# one row a band: band, frequency at the lower and upper window edge
set ranges [file join $run plot_ranges.txt]
set out [open $ranges w]
foreach band [dict get $table band] freq [dict get $table freq_mhz] {
    dict lappend edges $band $freq
}
dict for {band pair} $edges {
    if {[llength $pair] != 2} { error "band $band has [llength $pair] points, 2 expected" }
    puts $out "$band [lindex $pair 0] [lindex $pair 1]"
}
close $out

set title "Band tuning at [file tail $run], osc bench (schematic)\\n[string map {' ''} $name]"
set script [file join $run plot_tuning.gp]
set out [open $script w]
puts $out [join [list \
    "set terminal pngcairo size 800,500 font ',10'" \
    "set output '$png'" \
    "set grid" \
    "set title \"[string map {\" '} $title]\" noenhanced" \
    "set xlabel 'band code'" \
    "set ylabel 'frequency (MHz)'" \
    "set xrange \[-1:32\]" \
    "set key top left" \
    "plot '$ranges' using 1:2:2:3 with yerrorbars pt 0 lw 2 title 'window span (lower to upper threshold)', \\" \
    "     600 dt 2 lc rgb 'gray40' title '600, 700, 800 MHz', 700 dt 2 lc rgb 'gray40' notitle, 800 dt 2 lc rgb 'gray40' notitle"] \n]
close $out
exec gnuplot $script
puts "wrote $png"
