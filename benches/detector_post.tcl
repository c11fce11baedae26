# ------------------------------------------------------------------
# detector_post.tcl  gain, offset and pump current from the sweep
# ------------------------------------------------------------------

source tcl/measure.tcl

set table [measure::read_columns [file join $env(SIGNOFF_DIR) detector_table.txt]]
set offsets [dict get $table offset]
set charges [dict get $table charge]

# every offset of the sweep must be present
if {[llength $offsets] != 19} {
    puts stderr "detector_post: [llength $offsets] rows, 19 expected"
    exit 1
}

set figures [measure::pump_figures $offsets $charges 25e-6]
foreach name {gain_error_pct offset_ps icp_error_pct} {
    puts [format "%s = %.3f" $name [dict get $figures $name]]
}
