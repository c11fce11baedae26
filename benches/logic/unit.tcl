# ----------------------------------------------------------------------
# unit.tcl  host and logic unit cases in Icarus
# ----------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $here host.tcl]

set build [file join $root build logic-unit]
file mkdir $build
set image [file join $build unit.vvp]

set sources [concat [lsort [glob [file join $root rtl *.sv]]] \
    [list [file join $here ilcm_host.sv] [file join $here ilcm_cosim.sv] \
          [file join $here analog_standin.sv] [file join $here unit_tb.sv]]]
if {[catch {exec iverilog -g2012 -s unit_tb -o $image {*}$sources 2>@1} message]} {
    puts stderr "unit: iverilog failed: $message"
    exit 1
}

# ----------------------------------------------------------------------
# Cases: name, stand-in arguments, script
# ----------------------------------------------------------------------

set start [host::bits enable start n16]

set cases {}

# Lockable bands 20 to 22: trials at 16 (slow), 24 (fast), 20 (lockable)
lappend cases search_pass {+band_low=20 +band_high=22} [list \
    [host::check ident 0x1C] \
    [host::write control $start] \
    [host::poll status [host::bits lock] [host::bits lock] 3000] \
    [host::cycles 1] \
    [host::check band 20] \
    [host::check status 0x16 0x7F] \
    [host::check control [host::bits enable n16] 0xFF] \
    [host::end]]

# No band is fast enough, so six trials end in the failed state at 31
lappend cases search_fail {+band_low=40 +band_high=40} [list \
    [host::write control $start] \
    [host::poll status [host::bits search_fail] [host::bits search_fail] 3000] \
    [host::check status 0x48 0x5F] \
    [host::check band 31] \
    [host::end]]

# N 11 is refused, N stays at 16 and the flag clears on a write of one
lappend cases unsupported_n {} [list \
    [host::write control [host::bits enable n14]] \
    [host::check control [host::bits enable n14]] \
    [host::write control [host::bits enable n_bad]] \
    [host::check control [host::bits enable n14]] \
    [host::check error 0x01] \
    [host::write error 0x01] \
    [host::check error 0x00] \
    [host::end]]

# Unmapped reads return zero and set the address error
lappend cases unmapped_address {} [list \
    [host::write trial_wait 0x55] \
    [host::check 0x3F 0x00] \
    [host::check error 0x02] \
    [host::write error 0x02] \
    [host::check error 0x00] \
    [host::check trial_wait 0x55] \
    [host::write 0xF0 0x12] \
    [host::check error 0x02] \
    [host::end]]

# Ten out-of-window cycles in lock: four events, loss of lock, relock
lappend cases loss_of_lock {+band_low=20 +band_high=22 +pwin_from=1200} [list \
    [host::write control $start] \
    [host::poll status [host::bits lock] [host::bits lock] 3000] \
    [host::poll status [host::bits lol] [host::bits lol lock] 3000] \
    [host::poll status [host::bits lock lol] [host::bits lock lol] 3000] \
    [host::check lol_count 4] \
    [host::write status [host::bits lol]] \
    [host::check status [host::bits lock] [host::bits lock lol]] \
    [host::end]]

# The range moves up one band in lock: a fade to band 21 without an event
lappend cases drift_step {+band_low=20 +band_high=20 +shift_at=1000} [list \
    [host::write control $start] \
    [host::poll status [host::bits lock] [host::bits lock] 3000] \
    [host::poll status 0x17 0x1F 1000] \
    [host::check band 20] \
    [host::poll status 0x16 0x1F 2200] \
    [host::check band 21] \
    [host::check status [host::bits lock] [host::bits lock lol]] \
    [host::check lol_count 0] \
    [host::end]]

# ----------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------

set failures 0
set count 0
foreach {name arguments script} $cases {
    incr count
    set folder [file join $build $name]
    file mkdir $folder
    host::save [file join $folder host.mem] $script

    set verdict fail
    if {[catch {exec sh -c "cd '$folder' && vvp -n '$image' $arguments" 2>@1} output]} {
        puts "unit: $name: vvp failed: $output"
    } else {
        set channel [open [file join $folder vvp.log] w]
        puts $channel $output
        close $channel
        set values {}
        foreach line [split $output \n] {
            if {[regexp {^(\w+) = (-?\d+)$} $line -> key value]} { dict set values $key $value }
            if {[string match "host: *" $line]} { puts "unit: $name: $line" }
        }
        if {[dict exists $values host_failures] && [dict get $values host_failures] == 0 &&
            [dict exists $values host_checks] && [dict get $values host_checks] > 0 &&
            ![dict exists $values unit_timeout]} {
            set verdict pass
        }
    }
    if {$verdict ne "pass"} { incr failures }
    puts "unit.$name = $verdict"
}

puts "unit_cases = $count"
puts "unit_failures = $failures"
exit [expr {$failures > 0}]
