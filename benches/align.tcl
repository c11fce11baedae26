# ----------------------------------------------------------------------
# align.tcl  injection instant against the replica path
# ----------------------------------------------------------------------
# At zero mistuning the injected ring edge, counted by the divider, must meet
# the replica-delayed reference at the detector. Any offset left is replica
# mismatch, which the spur budget holds to 20 ps.
# Runs under signoff as a command bench, like loop.tcl.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl measure.tcl]
source [file join $root tcl spicerun.tcl]
source [file join $root tcl tuning.tcl]

set dir  $::env(SIGNOFF_DIR)
set vdd  $::env(SIGNOFF_VDD)
set temp $::env(SIGNOFF_TEMP)
set models {}
if {[info exists ::env(ILCM_MODEL_BLOCKS)]} { set models $::env(ILCM_MODEL_BLOCKS) }

# The ring's free-running frequency keeps creeping for about 200 ns after
# start-up, and the locked phase follows it, so the mean is taken over the
# last cycles of a longer run and their spread is printed beside it.
set fref    50e6
set tref    [expr {1.0 / $fref}]
set cycles  22
set settled 6

foreach {n nsel} {12 {0 0} 14 {0 1} 16 {1 0}} {
    set target [expr {$n * $fref}]
    lassign [tuning::preset $dir $target $vdd $temp $models $nsel] band vcp gain
    lassign [tuning::refine $dir $target $band $vcp $gain $vdd $temp $models $nsel] vcp f_tuned
    set deck [spicerun::align_deck [dict create n $n nsel $nsel band $band vcp $vcp \
        vdd $vdd temp $temp models $models t_first 40e-9 tref $tref cycles $cycles \
        tmax [expr {1.0 / $target / 200.0}]]]
    spicerun::run $dir align_$n $deck
    file rename -force [file join $dir align.txt] [file join $dir align_$n.txt]
    set wave [measure::read_columns [file join $dir align_$n.txt]]
    set time [dict get $wave time]
    set refs [measure::crossings $time [dict get $wave refpfd] [expr {$vdd / 2.0}] rise]
    set fbs  [measure::crossings $time [dict get $wave fbout] [expr {$vdd / 2.0}] rise]
    set offsets [lrange [measure::phase_offsets $refs $fbs] end-[expr {$settled - 1}] end]

    # The divider may count any injected edge, and a differential short pulls
    # either polarity, so only the distance from the half-period grid counts.
    # Each cycle is folded on its own, so that a slip inside the window shows
    # as spread rather than averaging to a false offset.
    set half [expr {0.5 / $target}]
    set residuals [lmap offset $offsets {expr {$offset - round($offset / $half) * $half}}]
    set mean [expr {[tcl::mathop::+ {*}$residuals] / double([llength $residuals])}]
    set spread [expr {[tcl::mathfunc::max {*}$residuals] - [tcl::mathfunc::min {*}$residuals]}]
    puts "align_${n}_ps = [format %.2f [expr {$mean * 1e12}]]"
    puts "align_${n}_spread_ps = [format %.2f [expr {$spread * 1e12}]]"
    puts "align_${n}_tuning_pct = [format %.3f [expr {($f_tuned / $target - 1.0) * 100.0}]]"
    puts "align_${n}_band = $band"
}
