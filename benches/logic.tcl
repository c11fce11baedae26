# ----------------------------------------------------------------------
# logic.tcl  logic bench: the RTL around the typical model
# ----------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl measure.tcl]
source [file join $root tcl spicerun.tcl]
source [file join $root tcl model.tcl]
source [file join $root benches logic host.tcl]
source [file join $root benches logic checks.tcl]
source [file join $root benches logic bringup.tcl]
source [file join $root tcl cosim.tcl]

if {![info exists ::env(SIGNOFF_DIR)]} {
    puts stderr "logic: SIGNOFF_DIR is not set (run through signoff sim or signoff run)"
    exit 2
}
set dir $::env(SIGNOFF_DIR)
set ::env(OMP_NUM_THREADS) 1

# ======================================================================
# Settings
# ======================================================================

set fref      50e6
set tref      [expr {1.0 / $fref}]
set params    [model::read_params [file join $root model typical_params.txt]]
set vdd       [dict get $params vdd]
# The window's threshold on each side of zero, as the model bench fits
# them: a positive detector error (fb early) against pwin_early, a
# negative one against pwin_late
set win_early [dict get $params pwin_early]
set win_late  [dict get $params pwin_late]
set lock_wait 2000                    ;# cycles from start to lock, 40 us

set failures  0
set cases     0
set crashed   0

proc fail {case message} {
    incr ::failures
    puts "logic: $case: $message"
}

# The library and the Verilog-A models are remade here when a source is
# newer, so the bench never runs a stale build of the RTL
if {[catch {exec make -C $root --no-print-directory cosim osdi 2>@1} message]} {
    puts stderr "logic: make cosim osdi failed: $message"
    exit 1
}

# ======================================================================
# Reset test in Icarus
# ======================================================================

set reset_unknowns ""
catch {exec tclsh [file join $root benches logic reset.tcl] [file join $dir reset] 2>@1} output
regexp -line {^reset_unknowns = (\d+)$} $output -> reset_unknowns
if {$reset_unknowns eq ""} {
    puts stderr "logic: the Icarus reset test printed no figure: $output"
    set crashed 1
} else {
    puts "reset_unknowns = $reset_unknowns"
}

# ======================================================================
# One case: host script into the case folder, model run with the logic
# ======================================================================

proc run_case {name setting script} {
    global dir params
    set folder [file join $dir $name]
    file mkdir $folder
    host::save [file join $folder host.mem] $script
    dict set setting logic 1

    if {[catch {model::run $folder $name $params $setting} columns]} {
        fail $name "run failed: $columns"
        set ::crashed 1
        return {}
    }

    # Host lines from the run log
    set channel [open [file join $folder $name.log]]
    set text [read $channel]
    close $channel
    set values {}
    foreach line [split $text \n] {
        if {[regexp {^(host_\w+|read\d+|cycles\d+) = (\d+)$} $line -> key value]} {
            dict set values $key $value
        }
        if {[string match "host: *" $line]} { puts "logic: $name: $line" }
    }
    if {![dict exists $values host_failures] || ![dict exists $values host_checks]} {
        fail $name "host did not finish its script"
        return {}
    }
    incr ::cases
    if {[dict get $values host_failures] > 0} {
        fail $name "[dict get $values host_failures] of [dict get $values host_checks] host checks failed"
    }
    dict set values columns $columns
    return $values
}

# One case with the bring-up code as the bus master: its arguments into
# the case folder, its result from the run log
proc run_bringup_case {name setting n timeout} {
    global dir params
    set folder [file join $dir $name]
    file mkdir $folder
    bringup::save [file join $folder bringup.txt] $n $timeout
    dict set setting logic 1
    dict set setting logic_module ilcm_bringup_cosim

    if {[catch {model::run $folder $name $params $setting} columns]} {
        fail $name "run failed: $columns"
        set ::crashed 1
        return {}
    }
    if {[catch {bringup::result [cosim::read_log [file join $folder $name.log]]} values]} {
        fail $name $values
        return {}
    }
    incr ::cases
    puts "logic: $name: bring-up code returned [dict get $values result] ([dict get $values name]), band [dict get $values band]"
    dict set values columns $columns
    return $values
}

# Lock never rises while the detector error is outside the window
proc check_lock_rise {name result} {
    global vdd win_early win_late
    set columns [dict get $result columns]
    set times [dict get $columns time]
    set lock  [dict get $columns lock]
    set perr  [dict get $columns perr]
    set index 0
    set rises 0
    while {[set index [checks::rise $lock $vdd $index]] >= 0} {
        incr rises
        set signed [lindex $perr $index]
        set error [expr {abs($signed)}]
        set limit [expr {$signed >= 0 ? $win_early : $win_late}]
        if {$error > $limit} {
            fail $name "lock rose at [format %.2f [expr {[lindex $times $index] * 1e6}]] us with [format %.0f [expr {$error * 1e12}]] ps of error"
        }
        incr index
    }
    return $rises
}

proc first_lock {result} {
    set columns [dict get $result columns]
    set index [checks::rise [dict get $columns lock] $::vdd]
    if {$index < 0} { return -1 }
    lindex [dict get $columns time] $index
}

proc locked_setting {n t_stop} {
    dict create n $n band 16 vcp 0.9 phase_s 1e-9 t_stop_s $t_stop temp 27
}

# ======================================================================
# Cases
# ======================================================================

set start16 [host::bits enable start n16]
set lock_time_us {}
set band16 16

# Lock at N = 12, 14 and 16 from power-up
foreach n {12 14 16} {
    set name lock_n$n
    set result [run_case $name [locked_setting $n 50e-6] [list \
        [host::write control [host::bits enable start n$n]] \
        [host::poll status [host::bits lock] [host::bits lock] $lock_wait] \
        [host::cycles 1] \
        [host::print band 2] \
        [host::wait 200] \
        [host::check status [host::bits lock] [host::bits lock lol search_fail]] \
        [host::check control [host::bits enable n$n]] \
        [host::end]]]
    if {$result eq {}} continue
    check_lock_rise $name $result
    set locked [first_lock $result]
    if {$locked < 0} {
        fail $name "lock never rose"
        continue
    }
    dict set lock_time_us $n [expr {$locked * 1e6}]
    if {$n == 16 && [dict exists $result read2]} { set band16 [dict get $result read2] }
    set columns [dict get $result columns]
    set events [checks::pulses [dict get $columns time] [dict get $columns lol_event] $vdd $locked]
    if {$events > 0} { fail $name "$events loss-of-lock events after lock" }
}

# Bring-up code at N = 16: success, lock high at the end, the band that
# the scripted host found
set result [run_bringup_case bringup_n16 [locked_setting 16 30e-6] 16 $lock_wait]
if {$result ne {}} {
    check_lock_rise bringup_n16 $result
    set columns [dict get $result columns]
    set locked [first_lock $result]
    if {[dict get $result result] != [bringup::code ok]} {
        fail bringup_n16 "bring-up code returned [dict get $result name]"
    }
    if {$locked < 0 || [lindex [dict get $columns lock] end] < $vdd / 2} {
        fail bringup_n16 "lock not high at the end"
    } else {
        set events [checks::pulses [dict get $columns time] [dict get $columns lol_event] $vdd $locked]
        if {$events > 0} { fail bringup_n16 "$events loss-of-lock events after lock" }
        puts "bringup_lock_time_us = [format %.2f [expr {$locked * 1e6}]]"
    }
    if {[dict get $result band] != $band16} {
        fail bringup_n16 "bring-up code read band [dict get $result band], the host found $band16"
    }
}

# Top band below 800 MHz: the search fails at band 31, and the bring-up
# code sees it on the bus and returns its search-failed code
set search_fail_reported 0
set slow [dict create f_band0 450e6 f_band15 560e6 f_band31 700e6]
set setting [locked_setting 16 25e-6]
dict set setting overrides $slow
set result [run_bringup_case search_fail $setting 16 $lock_wait]
if {$result ne {}} {
    set columns [dict get $result columns]
    set rose   [expr {[checks::rise [dict get $columns search_fail] $vdd] >= 0}]
    set locked [expr {[checks::rise [dict get $columns lock] $vdd] >= 0}]
    set code   [dict get $result result]
    if {$rose && !$locked && $code == [bringup::code search_failed] && [dict get $result band] == 31} {
        set search_fail_reported 1
    } else {
        fail search_fail "search failure not reported (search_fail rose $rose, lock rose $locked,\
            code [dict get $result name], band [dict get $result band])"
    }
    if {$locked} { fail search_fail "lock rose after a failed search" }
}

# Trials of 5.1 us drive vcp to a rail, and the next preset must clear it
set result [run_case rail_trial [locked_setting 16 60e-6] [list \
    [host::write trial_wait 255] \
    [host::write control $start16] \
    [host::poll status [host::bits lock] [host::bits lock] 2600] \
    [host::check band $band16] \
    [host::end]]]
if {$result ne {}} { check_lock_rise rail_trial $result }

# A reference step of half an output period in lock puts the ring on the
# next half-period crossing of the injection. Every cycle out of the
# window must be flagged, and lock may only rise again inside it.
set setting [locked_setting 16 45e-6]
dict set setting step_s [expr {0.5 / (16 * $fref)}]
dict set setting step_at_s 25e-6
set result [run_case half_period $setting [list \
    [host::write control $start16] \
    [host::poll status [host::bits lock] [host::bits lock] $lock_wait] \
    [host::wait 1000] \
    [host::print lol_count 3] \
    [host::check status [host::bits lock] [host::bits lock]] \
    [host::end]]]
if {$result ne {}} {
    check_lock_rise half_period $result
    set columns [dict get $result columns]
    set times [dict get $columns time]
    set outside [checks::pulses $times [dict get $columns pwin] $vdd 25e-6]
    set events [checks::pulses $times [dict get $columns lol_event] $vdd 25e-6]
    if {$outside < 1} { fail half_period "pwin never rose after the step" }
    if {$events < 1 || ![dict exists $result read3] || [dict get $result read3] < 1} {
        fail half_period "out-of-window cycles after the step were not flagged"
    }
    puts "half_period_peak_error_ps = [format %.0f [expr {[checks::peak $times [dict get $columns perr] 25e-6 [lindex $times end]] * 1e12}]]"
}

# A -10% step of the ring in lock, far past what the injection holds,
# gives events, a loss of lock, a new search (state 3, trial) and relock.
# The ring drifts by 5% at most over temperature, so its temperature law
# is overridden with a linear -0.25%/C and a 40 C jump makes the step.
# The override changes nothing at 27 C, where lock is taken.
set setting [locked_setting 16 80e-6]
dict set setting temp {0 27 30e-6 27 30.1e-6 67}
dict set setting overrides [dict create \
    kt1_band0 -2.5e-3 kt2_band0 0 kt1_band15 -2.5e-3 kt2_band15 0 kt1_band31 -2.5e-3 kt2_band31 0]
set result [run_case loss_recovery $setting [list \
    [host::write control $start16] \
    [host::poll status [host::bits lock] [host::bits lock] $lock_wait] \
    [host::poll status [host::bits lol] [host::bits lol lock] 1500] \
    [host::poll status 0x03 [host::bits state] 300] \
    [host::poll status [host::bits lol lock] [host::bits lol lock] 2000] \
    [host::print lol_count 3] \
    [host::print band 2] \
    [host::end]]]
if {$result ne {}} {
    check_lock_rise loss_recovery $result
    set columns [dict get $result columns]
    set events [checks::pulses [dict get $columns time] [dict get $columns lol_event] $vdd 30e-6]
    if {$events < 1 || ![dict exists $result read3] || [dict get $result read3] < 1} {
        fail loss_recovery "no loss-of-lock event after the jump"
    }
}

# Cooling ramp in lock from 125 C: the ring speeds up by about 4%, so the
# band steps down, one code at a time, with lock held. The search's own
# band keeps vcp inside the window from -40 to 125 C, so lock is taken
# with band 29 forced, 25 mV above the lower threshold, and the override
# is released before the ramp.
set setting [locked_setting 16 160e-6]
dict set setting temp {0 125 40e-6 125 120e-6 27}
set result [run_case ramp_step $setting [list \
    [host::write band_set 29] \
    [host::write control [host::bits enable start n16 band_forced]] \
    [host::poll status [host::bits lock] [host::bits lock] $lock_wait] \
    [host::write control [host::bits enable n16]] \
    [host::wait 7000] \
    [host::print lol_count 3] \
    [host::end]]]
set ramp_events ""
if {$result ne {}} {
    set columns [dict get $result columns]
    set times [dict get $columns time]
    set locked [first_lock $result]
    if {$locked < 0 || $locked > 40e-6} {
        fail ramp_step "no lock before the ramp"
    } else {
        lassign [checks::band_steps $times [dict get $columns band] $locked] first last jump changes
        if {$last >= $first} { fail ramp_step "band went from $first to $last on a cooling ramp" }
        if {$jump > 1}       { fail ramp_step "band jumped by $jump codes" }
        if {![checks::held $times [dict get $columns lock] $vdd $locked [lindex $times end]]} {
            fail ramp_step "lock dropped during the ramp"
        }
        set ramp_events [checks::pulses $times [dict get $columns lol_event] $vdd $locked]
        puts "ramp_band_first = $first"
        puts "ramp_band_last = $last"
    }
}

# Unsupported N and an unmapped address
set result [run_case bus_errors [locked_setting 16 3e-6] [list \
    [host::check ident 0x1C] \
    [host::write control [host::bits enable n_bad]] \
    [host::check control [host::bits enable n16]] \
    [host::check error 0x01] \
    [host::write error 0x01] \
    [host::check 0x3F 0x00] \
    [host::check error 0x02] \
    [host::write error 0x02] \
    [host::check error 0x00] \
    [host::end]]]

# Reset in the middle of the search, then a new start
set result [run_case reset_search [locked_setting 16 60e-6] [list \
    [host::write control $start16] \
    [host::wait 250] \
    [host::check status 0x02 0x0E] \
    [host::reset 10] \
    [host::wait 4] \
    [host::check status 0x00] \
    [host::check control 0x08] \
    [host::check band 16] \
    [host::write control $start16] \
    [host::poll status [host::bits lock] [host::bits lock] $lock_wait] \
    [host::end]]]
if {$result ne {}} { check_lock_rise reset_search $result }

# ======================================================================
# Figures
# ======================================================================

dict for {n time} $lock_time_us {
    puts "lock_time_n${n}_us = [format %.2f $time]"
}
if {$ramp_events ne ""} { puts "ramp_lol_events = $ramp_events" }
puts "cases = $cases"
puts "failures = $failures"
puts "search_fail_reported = $search_fail_reported"
exit [expr {$crashed ? 1 : 0}]
