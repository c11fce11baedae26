# ----------------------------------------------------------------------
# inject.tcl  phase pulled by one injection, loaded ring at 800 MHz
# ----------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl measure.tcl]
source [file join $root tcl spicerun.tcl]
source [file join $root tcl tuning.tcl]
source [file join $root tcl inject.tcl]

# A few short runs against a 20-minute time-out, so they go on the run
# slots' top queue with the model bench's: in the clean-clone CI run of
# commit fb918bc, on the general queue, the bench timed out at all three
# corners while its runs waited
set spicerun::priority 2

set dir  $::env(SIGNOFF_DIR)
set vdd  $::env(SIGNOFF_VDD)
set temp $::env(SIGNOFF_TEMP)
set models {}
if {[info exists ::env(ILCM_MODEL_BLOCKS)]} { set models $::env(ILCM_MODEL_BLOCKS) }

set offsets $inject::offsets
set result [inject::stable_pull $dir $vdd $temp $models $offsets]

proc label {offset} {
    set ps [expr {round($offset * 1e12)}]
    expr {$ps < 0 ? "m[expr {-$ps}]" : $ps}
}

# Figures
puts "inj_width_ps = [format %.2f [expr {[dict get $result width] * 1e12}]]"
puts "inj_delay_ps = [format %.2f [expr {[dict get $result delay] * 1e12}]]"
puts "correction_pct = [format %.1f [expr {[dict get $result slope] * 100}]]"
puts "stable_offset_ps = [format %.2f [expr {[dict get $result zero] * 1e12}]]"
set pulls [dict get $result pulls]
foreach offset $offsets {
    puts "pull_[label $offset]_ps = [format %.2f [expr {[dict get $pulls $offset] * 1e12}]]"
}
foreach offset [dict get $result refined] side {below above} {
    puts "pull_stable_${side}_offset_ps = [format %.2f [expr {$offset * 1e12}]]"
    puts "pull_stable_${side}_ps = [format %.2f [expr {[dict get $pulls $offset] * 1e12}]]"
}
puts "inject_band = [dict get $result band]"
puts "inject_vcp_v = [format %.4f [dict get $result vcp]]"
