# ----------------------------------------------------------------------
# inject.tcl  phase pulled by one injection, loaded ring at 800 MHz
# ----------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl measure.tcl]
source [file join $root tcl spicerun.tcl]
source [file join $root tcl tuning.tcl]
source [file join $root tcl inject.tcl]

set dir  $::env(SIGNOFF_DIR)
set vdd  $::env(SIGNOFF_VDD)
set temp $::env(SIGNOFF_TEMP)
set models {}
if {[info exists ::env(ILCM_MODEL_BLOCKS)]} { set models $::env(ILCM_MODEL_BLOCKS) }

set offsets {-100e-12 -50e-12 -25e-12 0 25e-12 50e-12 100e-12}
set pulls [inject::pull $dir $vdd $temp $models $offsets]
set figures $inject::last_figures

# Figures
proc label {offset} {
    set ps [expr {round($offset * 1e12)}]
    expr {$ps < 0 ? "m[expr {-$ps}]" : $ps}
}

puts "inj_width_ps = [format %.2f [expr {[dict get $figures width] * 1e12}]]"
puts "inj_delay_ps = [format %.2f [expr {[dict get $figures delay] * 1e12}]]"
puts "correction_pct = [format %.1f [inject::correction_pct $pulls]]"
dict for {offset pulled} $pulls {
    puts "pull_[label $offset]_ps = [format %.2f [expr {$pulled * 1e12}]]"
}
puts "inject_band = [dict get $figures band]"
puts "inject_vcp_v = [format %.4f [dict get $figures vcp]]"
