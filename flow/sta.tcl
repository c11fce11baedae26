# ----------------------------------------------------------------------
# sta.tcl  timing of the routed logic at one corner, and its power
# ----------------------------------------------------------------------
# openroad -no_init -threads 1 -exit flow/sta.tcl, run by flow/run.tcl
# once for each corner. One Liberty is loaded, so each corner is timed
# alone, as sign-off does ('signoff help closing': several corners in one
# session mix a clock's latencies). The layout is the flow's 6_final.odb
# with its extracted 6_final.spef, and the SDC is read with the tree
# built, so the clock is propagated and the 5% derates apply.
#
# Environment: ILCM_ODB, ILCM_SPEF, ILCM_LIB, ILCM_SDC_FILE, ILCM_CORNER,
# ILCM_OUT (the figures, "name = value" lines) and ILCM_REPORT (paths);
# ILCM_POWER = 1 adds the power estimate and the areas.

foreach name {ILCM_ODB ILCM_SPEF ILCM_LIB ILCM_SDC_FILE ILCM_CORNER ILCM_OUT ILCM_REPORT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "sta: $name is not set"
        exit 1
    }
}
foreach path [list $::env(ILCM_ODB) $::env(ILCM_SPEF) {*}$::env(ILCM_LIB) $::env(ILCM_SDC_FILE)] {
    if {![file readable $path]} {
        puts stderr "sta: $path is missing"
        exit 1
    }
}
set corner $::env(ILCM_CORNER)
source [file join [file dirname [file normalize [info script]]] reports.tcl]

foreach lib $::env(ILCM_LIB) {
    read_liberty $lib
}
read_db $::env(ILCM_ODB)
read_spef $::env(ILCM_SPEF)
set ::clock_tree_built 1
source $::env(ILCM_SDC_FILE)

set figures {}
proc figure {name value} {
    upvar figures figures
    lappend figures "$name = $value"
}

# Worst slack of every max check (setup, recovery, the bounds of the
# asynchronous inputs, output budgets) and every min check (hold, removal)
set setup [sta::worst_slack_cmd max]
set hold  [sta::worst_slack_cmd min]
if {$setup > 1e29 || $hold > 1e29} {
    puts stderr "sta: no constrained path at $corner"
    exit 1
}
figure setup_slack_ns [format %.4f [expr {$setup * 1e9}]]
figure hold_slack_ns  [format %.4f [expr {$hold * 1e9}]]
figure tns_ns         [format %.4f [expr {[sta::total_negative_slack_cmd max] * 1e9}]]

set channel [open $::env(ILCM_REPORT) w]
puts $channel "# ilcm_logic at $corner: $::env(ILCM_LIB)"
puts $channel "# [file tail $::env(ILCM_ODB)], [file tail $::env(ILCM_SPEF)], [file tail $::env(ILCM_SDC_FILE)] with the tree built"
close $channel
set report $::env(ILCM_REPORT)
report_parasitic_annotation -report_unannotated >> $report
check_setup -verbose >> $report
report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report
report_checks -path_delay max -group_path_count 5 -format end >> $report
report_checks -path_delay min -group_path_count 5 -format end >> $report
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 4 >> $report
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 4 >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report

if {[info exists ::env(ILCM_POWER)] && $::env(ILCM_POWER)} {
    # Switching activity: 0.1 transitions a reference cycle on every data
    # input (OpenSTA's default, set here so it is stated), propagated
    # through the logic; the clock toggles twice a cycle
    set_power_activity -input -activity 0.1
    sta::redirect_string_begin
    report_power -digits 6
    set power [sta::redirect_string_end]
    set channel [open $report a]
    puts $channel $power
    close $channel
    if {[catch {flowreport::power $power} total]} {
        puts stderr "sta: $total"
        exit 1
    }
    figure logic_power_mw           [format %.4f [expr {[dict get $total total] * 1e3}]]
    figure logic_power_internal_mw  [format %.4f [expr {[dict get $total internal] * 1e3}]]
    figure logic_power_switching_mw [format %.4f [expr {[dict get $total switching] * 1e3}]]
    figure logic_power_leakage_mw   [format %.6f [expr {[dict get $total leakage] * 1e3}]]

    set block [ord::get_db_block]
    set dbu [[$block getDb] getTech]
    set dbu [$dbu getDbUnitsPerMicron]
    set die [$block getDieArea]
    set core [$block getCoreArea]
    figure die_area_um2  [format %.1f [expr {double([$die dx]) * [$die dy] / $dbu / $dbu}]]
    figure core_area_um2 [format %.1f [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]]
    figure die_width_um  [format %.2f [expr {double([$die dx]) / $dbu}]]
    figure die_height_um [format %.2f [expr {double([$die dy]) / $dbu}]]
    set cells 0
    set std_area 0.0
    foreach inst [$block getInsts] {
        set master [$inst getMaster]
        if {[$master getType] ne "CORE"} continue
        incr cells
        set std_area [expr {$std_area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
    }
    figure final_cells     $cells
    figure final_area_um2  [format %.1f $std_area]
}

set channel [open $::env(ILCM_OUT) w]
puts $channel [join $figures \n]
close $channel
exit 0
