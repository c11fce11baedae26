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

set fref    50e6
set tref    [expr {1.0 / $fref}]
set cycles  14
set settled 6

foreach {n nsel} {12 {0 0} 14 {0 1} 16 {1 0}} {
    set target [expr {$n * $fref}]
    lassign [tuning::preset $dir $target $vdd $temp $models $nsel] band vcp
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
    set sum 0.0
    foreach offset $offsets { set sum [expr {$sum + $offset}] }
    set mean [expr {$sum / [llength $offsets]}]

    # The divider may count any injected edge, and a differential short pulls
    # either polarity, so only the distance from the half-period grid counts
    set half [expr {0.5 / $target}]
    set residual [expr {$mean - round($mean / $half) * $half}]
    puts "align_${n}_ps = [format %.2f [expr {$residual * 1e12}]]"
    puts "align_${n}_band = $band"
}
