# ----------------------------------------------------------------------
# cosim.tcl  Logic in ngspice through d_cosim and Verilator
# ----------------------------------------------------------------------

namespace eval cosim {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Vector bits of ilcm_cosim, least significant first
    variable inputs  {clk rst_n win_hi win_lo pwin fbt}
    variable spare   2
    variable outputs {bias_en band0 band1 band2 band3 band4 nsel0 nsel1
                      inj_en cp_en cp_hi preset lock lol_event search_fail host_done}

    # Bridge timing, set in full because XSPICE defaults to 1 ns. The logic
    # delay stands for a flip-flop's clock-to-output.
    variable input_delay   1e-12
    variable logic_delay   300e-12
    variable output_edge   100e-12
    variable output_res    1k
}

# Path of the Verilator library or the Icarus image, made by `make cosim`
proc cosim::library {{simulator verilator} {module ilcm_cosim}} {
    variable root
    switch -- $simulator {
        verilator { set name $module.so }
        icarus    { set name $module.vvp }
        default   { error "cosim: simulator must be verilator or icarus, got \"$simulator\"" }
    }
    set path [file join $root build cosim $name]
    if {![file isfile $path]} {
        error "cosim library $path is missing: run make cosim"
    }
    return $path
}

# Inputs ${prefix}clk ... ${prefix}fbt are read at vdd/2. Outputs
# ${prefix}bias_en ... ${prefix}host_done swing from 0 V to vdd, and each
# reaches its node through its own resistor, 350 ps after the clock edge.
#
# The host's $display lines go to ngspice's standard output, so they land
# in the run log when ngspice runs as `ngspice -b deck > log`. The host
# reads host.mem from ngspice's working directory, which must be the run
# folder.
#
# The Verilator library keeps its state in statics, so a deck may hold one
# instance only. Icarus (simulator icarus) runs the same logic with four
# states, at about twice the cost a time step.
#
# module ilcm_bringup_cosim places the logic with the bring-up code as its
# bus master instead of the scripted host. It has the same vectors and is
# built for Verilator only.
proc cosim::lines {prefix {vdd 1.8} {simulator verilator} {module ilcm_cosim}} {
    variable inputs
    variable spare
    variable outputs
    if {$module ni {ilcm_cosim ilcm_bringup_cosim}} {
        error "cosim: module must be ilcm_cosim or ilcm_bringup_cosim, got \"$module\""
    }
    instance $module $inputs $spare $outputs $prefix $vdd $simulator
}

# Lines of one d_cosim instance of module, whose input and output vectors
# carry the named nodes from bit 0 up. Spare input bits above the named
# ones are tied low.
proc cosim::instance {module inputs spare outputs prefix {vdd 1.8} {simulator verilator}} {
    variable input_delay
    variable logic_delay
    variable output_edge
    variable output_res

    if {![regexp {^[A-Za-z0-9_]+$} $module]} {
        error "cosim module \"$module\" must be letters, digits or underscores"
    }
    if {![regexp {^[A-Za-z0-9_]*$} $prefix]} {
        error "cosim prefix \"$prefix\" must be letters, digits or underscores"
    }
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "cosim supply \"$vdd\" is not a positive number"
    }
    set library [library $simulator $module]
    if {$simulator eq "icarus"} {
        set source "simulation=\"ivlng\" sim_args=\[\"$library\"\]"
    } else {
        set source "simulation=\"$library\""
    }
    set threshold [format %.6g [expr {$vdd / 2.0}]]
    set p $prefix

    # Both co-simulators give port index 0 to the vector's top bit, so
    # both d_cosim vectors are listed from the top bit down.
    set analog_in  [lmap name $inputs {string cat $p $name}]
    set digital_in [lmap name $inputs {string cat $p cosim_ $name}]
    set logic_in   [lreverse $digital_in]
    for {set bit 0} {$bit < $spare} {incr bit} {
        set logic_in [linsert $logic_in 0 ${p}cosim_tie]
    }
    set digital_out [lmap name $outputs {string cat $p cosim_ $name}]
    set drive_out   [lmap name $outputs {string cat $p $name _drive}]
    set logic_out   [lreverse $digital_out]

    set lines [list \
        "* logic ($module) in d_cosim, built by make cosim" \
        ".model ${p}cosim_adc adc_bridge in_low=$threshold in_high=$threshold" \
        "+ rise_delay=$input_delay fall_delay=$input_delay" \
        ".model ${p}cosim_logic d_cosim $source delay=$logic_delay" \
        ".model ${p}cosim_dac dac_bridge out_low=0 out_high=[format %.6g $vdd] out_undef=$threshold" \
        "+ t_rise=$output_edge t_fall=$output_edge"]
    if {$spare > 0} {
        lappend lines \
            ".model ${p}cosim_low d_pulldown" \
            "a${p}cosim_tie ${p}cosim_tie ${p}cosim_low"
    }
    lappend lines \
        "a${p}cosim_adc \[[join $analog_in]\]" \
        "+ \[[join $digital_in]\] ${p}cosim_adc" \
        "a${p}cosim_logic \[[join $logic_in]\]" \
        "+ \[[join $logic_out]\] ${p}cosim_logic" \
        "a${p}cosim_dac \[[join $digital_out]\]" \
        "+ \[[join $drive_out]\] ${p}cosim_dac"
    foreach name $outputs {
        lappend lines "r${p}cosim_$name $p${name}_drive $p$name $output_res"
    }
    return [join $lines \n]
}

# Lines of an ngspice log, failing on any sign that the logic did not run.
# ngspice ends its progress lines with a carriage return only, so a
# $display line can follow one on the same text line. Both characters
# are taken as line ends.
proc cosim::read_log {path} {
    if {![file isfile $path]} {
        error "cosim: no such log \"$path\""
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines [split [string map [list \r\n \n \r \n] $text] \n]
    foreach pattern {
        {Cannot open shared library}
        {d_cosim failed to load}
        {no entry function}
        {Unable to open input file}
        {mismatched XSPICE/co-simulator}
    } {
        set found [lsearch -inline -glob $lines "*$pattern*"]
        if {$found ne {}} {
            error "cosim: the logic did not run ($found) in $path"
        }
    }
    return $lines
}
