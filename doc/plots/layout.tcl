# ----------------------------------------------------------------------
# layout.tcl  pfdcp layout picture with its source in the title
# ----------------------------------------------------------------------
# Usage: tclsh doc/plots/layout.tcl GDS PNG ?RUN_NAME?
# layout/picture.py draws the GDS with the kit's layer colours, and
# gnuplot sets the picture under a title that names RUN_NAME.

set root [file normalize [file join [file dirname [info script]] .. ..]]

if {[llength $argv] ni {2 3}} {
    puts stderr "usage: layout.tcl GDS PNG ?RUN_NAME?"
    exit 1
}
lassign $argv gds png name
if {$name eq ""} { set name $gds }
if {![file isfile $gds]} { error "layout: $gds is missing (make layout)" }
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]

set picture [file rootname $png].picture.png
exec $python [file join $root layout picture.py] $gds $picture 900
# pixel size from the PNG header
set in [open $picture rb]
set header [read $in 24]
close $in
if {[string range $header 1 3] ne "PNG" || [binary scan $header @16II width height] != 2} {
    error "layout: $picture is not a PNG"
}

set title "pfdcp as drawn, [file tail $gds]\\n[string map {\" '} $name]"
set script [file rootname $png].gp
set out [open $script w]
puts $out [join [list \
    "set terminal pngcairo size [expr {$width + 40}],[expr {$height + 90}] font ',10'" \
    "set output '$png'" \
    "set termoption noenhanced" \
    "set title \"$title\"" \
    "unset border" "unset xtics" "unset ytics" "unset key" \
    "set size ratio -1" \
    "set margins 2,2,2,5" \
    "plot '$picture' binary filetype=png with rgbimage"] \n]
close $out
exec gnuplot $script
file delete $picture $script
puts "wrote $png"
