# ----------------------------------------------------------------------
# loop.tcl  closed-loop transient of the whole multiplier
# ----------------------------------------------------------------------
# Runs under signoff as a command bench: SIGNOFF_DIR, SIGNOFF_HEADER,
# SIGNOFF_NETLIST, SIGNOFF_VDD and SIGNOFF_TEMP come from it. Blocks named
# in ILCM_MODEL_BLOCKS are taken from model/ in place of their transistors.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl measure.tcl]
source [file join $root tcl spicerun.tcl]
source [file join $root tcl tuning.tcl]

# ======================================================================
# Settings
# ======================================================================

set env_needed {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_TEMP}
foreach name $env_needed {
    if {![info exists ::env($name)]} {
        puts stderr "loop: $name is not set (run through signoff sim or signoff run)"
        exit 2
    }
}
set dir    $::env(SIGNOFF_DIR)
set vdd    $::env(SIGNOFF_VDD)
set temp   $::env(SIGNOFF_TEMP)
set models {}
if {[info exists ::env(ILCM_MODEL_BLOCKS)]} { set models $::env(ILCM_MODEL_BLOCKS) }

set n             16
set nsel          {1 0}
set fref          50e6
set tref          [expr {1.0 / $fref}]
set fout          [expr {$n * $fref}]
set cycles_off    50      ;# injection off, tracking loop alone
set cycles_on     30      ;# injection and x8 pump on, before the step
set cycles_after  25      ;# after the 200 ps reference step
set measured      20      ;# settled cycles for phase error, spur and power
set start_error   1e-9    ;# reference lags the first fb edge by this much
set step          200e-12
set tmax          [expr {1.0 / $fout / 200.0}]

# ======================================================================
# Tuning: band and control voltage for N x fref from the loaded ring
# ======================================================================

lassign [tuning::preset $dir $fout $vdd $temp $models $nsel] band vcp_preset gain
puts "preset_band = $band"
puts "preset_vcp_v = [format %.4f $vcp_preset]"
puts "tuning_gain_mhz_per_v = [format %.1f [expr {$gain / 1e6}]]"

# ======================================================================
# Closed loop
# ======================================================================

set first_fb [spicerun::first_fb $dir $band $vcp_preset $vdd $temp $models $nsel]
set t_first  [expr {$first_fb + $start_error}]
set t_on     [expr {$t_first + ($cycles_off + 0.5) * $tref}]
set t_step   [expr {$t_first + ($cycles_off + $cycles_on) * $tref - $tref / 4.0}]
set t_stop   [expr {$t_step + ($cycles_after + 0.5) * $tref}]

set deck [spicerun::loop_deck [dict create \
    band $band vcp $vcp_preset vdd $vdd temp $temp models $models nsel $nsel \
    t_first $t_first t_on $t_on t_step $t_step step $step t_stop $t_stop \
    tref $tref tmax $tmax]]
set out [open [file join $dir models.txt] w]
puts $out [expr {[llength $models] ? "behavioural: $models" : "every block on transistors (schematic)"}]
close $out
set started [clock milliseconds]
set result [spicerun::run $dir loop $deck]
set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

# ======================================================================
# Measurements
# ======================================================================

set wave [measure::read_columns [file join $dir loop.txt]]
set time [dict get $wave time]
set level [expr {$vdd / 2.0}]
set refs [measure::crossings $time [dict get $wave refpfd] $level rise]
set fbs  [measure::crossings $time [dict get $wave fb] $level rise]
set outs [measure::crossings $time [dict get $wave clk_out] $level rise]

set lock [measure::lock_cycles $refs $fbs $outs $n $t_step]
set error [measure::phase_error $refs $fbs $t_step $measured]
set before [lsearch -real -sorted -bisect $refs $t_step]
set from [lindex $refs [expr {$before - $measured}]]
set to   [lindex $refs $before]
set spur [measure::spur_dbc $outs $fref $from $to]
set power [spicerun::mean_power $time [dict get $wave isupply] $vdd $from $to]

puts "lock_cycles = $lock"
puts "phase_error_ps = [format %.2f [expr {[dict get $error magnitude] * 1e12}]]"
puts "phase_error_signed_ps = [format %.2f [expr {[dict get $error mean] * 1e12}]]"
puts "spur_dbc = [format %.2f $spur]"
puts "power_mw = [format %.3f [expr {$power * 1e3}]]"
puts "loop_cycles = [expr {$cycles_off + $cycles_on + $cycles_after}]"
puts "seconds_per_cycle = [format %.2f [expr {$seconds / ($t_stop / $tref)}]]"
puts "loop_minutes = [format %.2f [expr {$seconds / 60.0}]]"
