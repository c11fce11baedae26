# ----------------------------------------------------------------------
# test_flow.tcl  Readers of the flow bench's reports, and the SDC's sums
# ----------------------------------------------------------------------

source [file join $::root flow reports.tcl]

proc flow_case {name} {
    flowreport::read_text [file join $::cases $name] "case $name"
}

# ----------------------------------------------------------------------
# Synthesis statistics
# ----------------------------------------------------------------------

test flow_synth_stat {
    set stat [flowreport::synth_stat [flow_case flow_synth_stat.rpt]]
    same cells [dict get $stat cells] 948
    near area [dict get $stat area] 9325.1936 1e-6
}

test flow_synth_stat_without_area {
    raises {no chip area of ilcm_logic*} {flowreport::synth_stat [flow_case flow_synth_stat_no_area.rpt]}
}

test flow_synth_stat_other_top {
    raises {no chip area of gcd*} {flowreport::synth_stat [flow_case flow_synth_stat.rpt] gcd}
}

test flow_missing_report {
    raises {no case flow_nothing.txt: *missing} {flow_case flow_nothing.txt}
}

# ----------------------------------------------------------------------
# Detailed route and antennas
# ----------------------------------------------------------------------

test flow_route_clean {
    same violations [flowreport::route_violations [flow_case flow_route_drc_clean.rpt] [flow_case flow_route_clean.log]] 0
}

# The last iteration's count, not an earlier one's
test flow_route_three {
    same violations [flowreport::route_violations [flow_case flow_route_drc_three.rpt] [flow_case flow_route_three.log]] 3
}

test flow_route_report_and_log_differ {
    raises {*report lists 3 violations, its log 0} {
        flowreport::route_violations [flow_case flow_route_drc_three.rpt] [flow_case flow_route_clean.log]
    }
}

test flow_route_log_without_count {
    raises {no violation count*} {
        flowreport::route_violations [flow_case flow_route_drc_clean.rpt] [flow_case flow_route_no_count.log]
    }
}

test flow_antennas_clean {
    set antennas [flowreport::antennas [flow_case flow_route_clean.log]]
    same pins [dict get $antennas pins] 0
    same nets [dict get $antennas nets] 0
}

# The check after the route, the last in the log
test flow_antennas_last_check {
    set antennas [flowreport::antennas [flow_case flow_route_three.log]]
    same pins [dict get $antennas pins] 2
    same nets [dict get $antennas nets] 1
}

test flow_antennas_missing {
    raises {no antenna check*} {flowreport::antennas [flow_case flow_route_no_antenna.log]}
}

# ----------------------------------------------------------------------
# Power and the timing sessions' figures
# ----------------------------------------------------------------------

test flow_power_total {
    set power [flowreport::power [flow_case flow_power.rpt]]
    near total [dict get $power total] 7.719511e-04 1e-12
    near internal [dict get $power internal] 5.669012e-04 1e-12
    near leakage [dict get $power leakage] 5.044391e-09 1e-16
}

test flow_power_nan {
    raises {*total reads "nan"} {flowreport::power [flow_case flow_power_nan.rpt]}
}

test flow_power_empty {
    raises {no total*} {flowreport::power ""}
}

test flow_sta_figures {
    set figures [flowreport::figures [flow_case flow_sta_figures.rpt] {setup_slack_ns hold_slack_ns}]
    near setup [dict get $figures setup_slack_ns] 1.9774 1e-9
    near hold [dict get $figures hold_slack_ns] 0.1084 1e-9
}

test flow_sta_figure_missing {
    raises {no logic_power_mw among*} {
        flowreport::figures [flow_case flow_sta_figures.rpt] {setup_slack_ns logic_power_mw}
    }
}

test flow_sta_garbled {
    raises {line 2 is not a figure*} {flowreport::figures [flow_case flow_sta_garbled.rpt]}
}

# ----------------------------------------------------------------------
# The SDC's delays, as its comments give them
# ----------------------------------------------------------------------

# The constraints read in an interpreter of their own, each command
# recorded with its arguments and get_ports returning its pattern
proc flow_sdc_calls {} {
    set sdc [interp create]
    $sdc eval {
        set calls {}
        foreach command {current_design create_clock set_input_transition set_propagated_clock
                         set_timing_derate set_input_delay set_output_delay set_driving_cell
                         set_max_delay set_false_path set_load} {
            proc $command args "lappend ::calls \[list $command {*}\$args\]"
        }
        proc get_ports {pattern} { return $pattern }
        proc all_clocks {} { return clk }
    }
    $sdc eval [list source [file join $::root flow constraint.sdc]]
    set calls [$sdc eval {set calls}]
    interp delete $sdc
    return $calls
}

# The delay that a command gives the named ports with the given flag
proc flow_sdc_delay {calls command flag ports} {
    foreach call $calls {
        if {[lindex $call 0] ne $command || $flag ni $call || [lindex $call end] ne $ports} continue
        return [lindex $call [expr {[lsearch -exact $call $flag] + 1}]]
    }
    error "no $command $flag on $ports"
}

test flow_sdc_pwin {
    set calls [flow_sdc_calls]
    near max [flow_sdc_delay $calls set_input_delay -max pwin] 1.7435 1e-9
    near min [flow_sdc_delay $calls set_input_delay -min pwin] -0.2847 1e-9
}

test flow_sdc_fbt {
    set calls [flow_sdc_calls]
    near max [flow_sdc_delay $calls set_input_delay -max fbt] 6.0935 1e-9
    near min [flow_sdc_delay $calls set_input_delay -min fbt] -0.2847 1e-9
}

test flow_sdc_outputs {
    set calls [flow_sdc_calls]
    near inj_en [flow_sdc_delay $calls set_output_delay -min inj_en] -0.4990 1e-9
    near analog [flow_sdc_delay $calls set_output_delay -min {bias_en band[*] nsel[*] cp_en cp_hi preset lock lol_event}] -0.35 1e-9
    near analog_max [flow_sdc_delay $calls set_output_delay -max inj_en] 0.0 1e-9
}

test flow_sdc_clock_and_derates {
    set calls [flow_sdc_calls]
    set clock [lsearch -inline -index 0 $calls create_clock]
    same clock $clock {create_clock -name clk -period 20.0 clk}
    set derates [lsearch -all -inline -index 0 $calls set_timing_derate]
    same derates $derates [list \
        {set_timing_derate -early -cell_delay 0.95} {set_timing_derate -early -net_delay 0.95} \
        {set_timing_derate -late -cell_delay 1.05} {set_timing_derate -late -net_delay 1.05}]
    # Propagated only once the tree is built
    same propagated [lsearch -index 0 $calls set_propagated_clock] -1
}
