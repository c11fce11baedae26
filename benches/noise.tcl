# ----------------------------------------------------------------------
# noise.tcl  jitter estimate at one corner
# ----------------------------------------------------------------------
# The jitter printed here is an estimate from simulated impulse
# sensitivities and device noise. ngspice devices are silent in
# transient, so no run of this bench measures jitter.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl noise.tcl]

set start [clock milliseconds]
set result [noise::jitter $::env(SIGNOFF_DIR) $::env(SIGNOFF_VDD) $::env(SIGNOFF_TEMP) {}]
puts stderr "correction per injection from: [dict get $result correction_source]"
dict for {name value} $result {
    if {[string is double -strict $value]} {
        puts "$name = $value"
    }
}
puts "seconds = [expr {([clock milliseconds] - $start) / 1000.0}]"
