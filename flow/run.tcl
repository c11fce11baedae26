# ----------------------------------------------------------------------
# run.tcl  the logic through the stock OpenROAD flow, and its figures
# ----------------------------------------------------------------------
# A flow that stops, or a report that is missing or can't be read, prints
# no figure and exits 1.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root flow reports.tcl]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

# Last lines of a log, for a failure message
proc tail_of {path {lines 30}} {
    if {![file readable $path]} { return "" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    join [lrange [split [string trimright $text \n] \n] end-[expr {$lines - 1}] end] \n
}

proc read_text {path what} {
    if {[catch {flowreport::read_text $path $what} text]} { fail $text }
    return $text
}

# A reader of flow/reports.tcl, whose error fails the bench
proc parse {what reader args} {
    if {[catch {flowreport::$reader {*}$args} result]} { fail "$what: $result" }
    return $result
}

# Processor seconds of this process's waited-for children (the flow's make
# and every tool under it, and the timing sessions)
proc child_seconds {} {
    set channel [open /proc/self/stat]
    set stat [read $channel]
    close $channel
    set fields [split [string trim [string range $stat [expr {[string last ) $stat] + 2}] end]]]
    # fields from 3 on: cutime is field 16, cstime field 17
    set ticks [expr {[lindex $fields 13] + [lindex $fields 14]}]
    expr {double($ticks) / $::clock_ticks}
}

# ======================================================================
# Tools, kit and run folder
# ======================================================================

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { fail "$name is not set" }
}
set flow_makefile [file join $::env(FLOW_HOME) Makefile]
if {![file readable $flow_makefile]} { fail "no ORFS Makefile at $flow_makefile" }
foreach tool {make openroad yosys klayout getconf} {
    if {[auto_execok $tool] eq ""} { fail "missing tool $tool" }
}
set clock_ticks [exec getconf CLK_TCK]

if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set run [file normalize $::env(SIGNOFF_DIR)]
} else {
    set run [file join $root build flow]
}
file mkdir $run

# The flow is run afresh, so that every figure comes from this run
foreach folder {logs objects reports results} {
    file delete -force [file join $run $folder]
}

# A make above this one (make flow) must not pass its flags or level down
foreach name {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES CORNER} {
    unset -nocomplain ::env($name)
}

set config [file join $root flow config.mk]
set make_args [list -f $flow_makefile DESIGN_CONFIG=$config WORK_HOME=$run NUM_CORES=1]

# The flow's folders and the corners' Liberty, as the configuration sets them
set names {RESULTS_DIR REPORTS_DIR LOG_DIR SLOW_LIB_FILES FAST_LIB_FILES ILCM_TYPICAL_LIB ILCM_SDC_FILE}
if {[catch {exec make -s {*}$make_args {*}[lmap name $names { string cat print- $name }] 2>@1} printed]} {
    fail "make could not read $config: $printed"
}
foreach name $names {
    if {![regexp -line "^$name: (.*)\$" $printed -> value] || [string trim $value] eq ""} {
        fail "$name is empty in $config"
    }
    set setting($name) [string trim $value]
}
foreach name {SLOW_LIB_FILES FAST_LIB_FILES ILCM_TYPICAL_LIB} {
    foreach lib $setting($name) {
        if {![file readable $lib]} { fail "$name names $lib, which is missing" }
    }
}
set results $setting(RESULTS_DIR)
set reports $setting(REPORTS_DIR)
set logs    $setting(LOG_DIR)

# ======================================================================
# The flow
# ======================================================================

set log [file join $run flow.log]
set wall_start [clock milliseconds]
set cpu_start [child_seconds]
if {[catch {exec make {*}$make_args >& $log} message]} {
    puts stderr [tail_of $log]
    fail "the flow stopped (see $log): [lindex [split $message \n] end]"
}
set flow_wall [expr {([clock milliseconds] - $wall_start) / 60000.0}]
set flow_cpu  [expr {([child_seconds] - $cpu_start) / 60.0}]

set odb  [file join $results 6_final.odb]
set spef [file join $results 6_final.spef]
foreach path [list $odb $spef [file join $results 6_final.gds]] {
    if {![file isfile $path] || [file size $path] == 0} { fail "the flow wrote no [file tail $path]" }
}

# ======================================================================
# Figures of the flow's reports
# ======================================================================

# Synthesis: Yosys's statistics on the typical Liberty
set stat [parse synth_stat.txt synth_stat [read_text [file join $reports synth_stat.txt] "synthesis statistics"]]

# Detailed route: the violations of the last iteration, in the report and
# the log, which must agree
set route_log [read_text [file join $logs 5_2_route.log] "detailed-route log"]
set route_violations [parse 5_route_drc.rpt route_violations \
    [read_text [file join $reports 5_route_drc.rpt] "detailed-route report"] $route_log]

# Antennas: check_antennas after the detailed route
set antennas [parse 5_2_route.log antennas $route_log]

# ======================================================================
# Each corner alone, and the power at typical
# ======================================================================

set corners [list \
    slow    $setting(SLOW_LIB_FILES)   0 \
    fast    $setting(FAST_LIB_FILES)   0 \
    typical $setting(ILCM_TYPICAL_LIB) 1]
foreach {corner libs power} $corners {
    set out [file join $run sta_$corner.txt]
    file delete -force $out
    array set ::env [list \
        ILCM_ODB $odb ILCM_SPEF $spef ILCM_LIB $libs ILCM_SDC_FILE $setting(ILCM_SDC_FILE) \
        ILCM_CORNER $corner ILCM_OUT $out ILCM_REPORT [file join $run sta_$corner.rpt] \
        ILCM_POWER $power]
    set session_log [file join $run sta_$corner.log]
    set status [catch {exec openroad -no_init -threads 1 -exit [file join $root flow sta.tcl] >& $session_log} message]
    array unset ::env ILCM_*
    if {$status} {
        puts stderr [tail_of $session_log]
        fail "the timing session at $corner stopped (see $session_log)"
    }
    set required {setup_slack_ns hold_slack_ns}
    if {$power} {
        lappend required logic_power_mw die_area_um2 core_area_um2 final_cells final_area_um2
    }
    dict set sta $corner [parse $out figures [read_text $out "figures of the $corner session"] $required]
}

set wall [expr {([clock milliseconds] - $wall_start) / 60000.0}]
set cpu  [expr {([child_seconds] - $cpu_start) / 60.0}]

# ======================================================================
# Figures
# ======================================================================

puts "synth_cells = [dict get $stat cells]"
puts "synth_area_um2 = [dict get $stat area]"
puts "route_violations = $route_violations"
puts "antenna_violations = [dict get $antennas pins]"
puts "antenna_nets = [dict get $antennas nets]"
foreach corner {slow fast typical} {
    puts "setup_slack_${corner}_ns = [dict get $sta $corner setup_slack_ns]"
    puts "hold_slack_${corner}_ns = [dict get $sta $corner hold_slack_ns]"
}
foreach name {logic_power_mw logic_power_internal_mw logic_power_switching_mw logic_power_leakage_mw
              die_area_um2 core_area_um2 die_width_um die_height_um final_cells final_area_um2} {
    if {[dict exists $sta typical $name]} {
        puts "$name = [dict get $sta typical $name]"
    }
}
puts "flow_wall_min = [format %.2f $flow_wall]"
puts "flow_cpu_min = [format %.2f $flow_cpu]"
puts "bench_wall_min = [format %.2f $wall]"
puts "bench_cpu_min = [format %.2f $cpu]"
