# ----------------------------------------------------------------------
# loop.tcl  closed loop in acquisition and settled runs
# ----------------------------------------------------------------------
# Runs under signoff as a command bench: SIGNOFF_DIR, SIGNOFF_HEADER,
# SIGNOFF_NETLIST, SIGNOFF_VDD and SIGNOFF_TEMP come from it. Blocks named
# in ILCM_MODEL_BLOCKS are taken from model/ in place of their transistors.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl measure.tcl]
source [file join $root tcl spicerun.tcl]
source [file join $root tcl tuning.tcl]
source [file join $root tcl model.tcl]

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

set n              16
set nsel           {1 0}
set fref           50e6
set tref           [expr {1.0 / $fref}]
set fout           [expr {$n * $fref}]
set tmax           [expr {1.0 / $fout / 200.0}]
set tmax_acq       [expr {1.0 / $fout / 50.0}]
set level          [expr {$vdd / 2.0}]
set start_error    1e-9    ;# reference lags the first fb edge by this much
set step           200e-12

# Injection turns on as the sequencer turns it on after reset, once pwin
# has been low at 32 consecutive falling reference edges (LOCK_COUNT). At
# ss_hot pwin was still high at the 50th cycle off, because the 0.5 MHz
# loop pulls the 1 ns start error in over one to two microseconds, so the
# wait ends at 80 cycles as the fixed form did.
set acq_needed     32      ;# consecutive in-window cycles before injection
set acq_off_limit  80      ;# injection off, tracking loop alone, at most
set acq_on         26      ;# complete injection-on cycles counted for lock

set model_off      $acq_off_limit
set model_on       300     ;# four time constants of about 75 cycles
set model_tries    3
set model_needed   3.0     ;# injection-on time constants before the state is taken
set model_sample   1e-9

# Settled control on transistors. The error is the net pump charge per
# cycle over the x8 current, which reads as the detector's distance from
# its null in seconds.
set solve_lead     14
set solve_cycles   5
set solve_runs     5
set solve_limit    1e-12
set solve_miss     2e-12
set solve_move     0.04    ;# largest change of the differential control, V
set start_passes   5

# Measured run, and the model's pulsed run for the step. The common mode
# still swings by about 14 mV after cp_hi turns on, and the ring's phase
# with it, so the measured run skips as many cycles as the solve runs.
set settled_lead   14
set settled_cycles 10
set after_cycles   25
set drift_ends     3
set step_delay     1e-9    ;# after the reference edge that precedes the step
set model_lead     4
set model_edge_sample 20e-12

set bench_started [clock milliseconds]
set acq_run {}

proc minutes_since {started} {
    expr {([clock milliseconds] - $started) / 60000.0}
}

# The acquisition run goes on in its own process, so a failure stops it
proc fail {message} {
    if {$::acq_run ne {}} {
        catch {spicerun::stop $::acq_run}
    }
    puts stderr "loop: $message"
    exit 1
}

# Wall time of one run, for the log only
proc log_time {name cycles seconds} {
    puts [format "time: %-16s %7.2f reference cycles in %7.1f s, %6.2f s a cycle" \
        $name $cycles $seconds [expr {$seconds / $cycles}]]
}

proc edges_of {wave column} {
    measure::crossings [dict get $wave time] [dict get $wave $column] $::level rise
}

# Reference-to-feedback offsets at the detector in count cycles from 'from'
proc offsets_from {wave from count} {
    set refs  [edges_of $wave refpfd]
    set first [measure::count_before $refs $from]
    set chosen [lrange $refs $first [expr {$first + $count - 1}]]
    if {[llength $chosen] < $count} {
        fail "[llength $chosen] reference edges from $from s, $count needed"
    }
    measure::phase_offsets $chosen [edges_of $wave fb]
}

# A secant step, or the fallback where the two points give none
proc secant_or {x0 e0 x1 e1 fallback} {
    if {$x0 == $x1 || $e0 == $e1} {
        return $fallback
    }
    measure::secant $x0 $e0 $x1 $e1
}

proc mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

proc control_state {common differential} {
    set vcp [expr {$common + $differential / 2.0}]
    set vcn [expr {$common - $differential / 2.0}]
    dict create vcp $vcp vcn $vcn plate_p $vcp plate_n $vcn
}

# Start-up runs, 40 ns with the reference held low, that place the
# reference of a loop run. Each start-up edge of the divider sets DN until
# the next reference edge, and at x8 a held DN would move the control by
# about 0.1 V before the first comparison. A short reference pulse whose
# replica output meets each start-up edge clears the detector. The
# operating point can also leave DN set with fb high from the start: at tt
# that held DN at x1 until the first fb edge at 5.4 ns and moved the
# differential control by 50 mV, so a start-up run whose control falls by
# more than 5 mV before its first fb edge gets one more pulse at 0.1 ns.
#
# What the pulses and the turn-on of cp_hi still move lands on C2 and
# would ring through the loop, so the controls start that much the other
# way, with the plates at the state. Once the start is known, the
# start-up run turns cp_hi and injection on where the loop run will.
# The start-up run is repeated until the pulses and the start of the
# controls that it asks for are those it ran with, so that its first fb
# edge after 12 ns sees the same control as the loop run. What a run
# learns (the held DN, the replica delay, the start-up edges and the
# controls' move) starts the next.
set start_known [dict create held {} delay {} early {} first {} kick 0.0]

# Each pulse lasts 1 ns, so pulses closer than 1.2 ns cannot be made
proc clear_times {held early delay} {
    set clear [expr {$held eq {1} ? {0.1e-9} : {}}]
    foreach edge $early {
        set at [expr {$delay eq {} ? $edge + 0.5e-9 : $edge - $delay}]
        if {[llength $clear] ? $at < [lindex $clear end] + 1.2e-9 : $at < 0.1e-9} {
            fail [format "a start-up fb edge at %.3f ns leaves no room for its clearing pulse" [expr {$edge * 1e9}]]
        }
        lappend clear $at
    }
    return $clear
}

proc same_times {first second} {
    if {[llength $first] != [llength $second]} {
        return 0
    }
    foreach a $first b $second {
        if {abs($a - $b) > 20e-12} {
            return 0
        }
    }
    return 1
}

# cp_hi and injection turn on 4 ns before the first real edge, or never
# while the start is not known
proc enable_time {first phase delay} {
    expr {$first eq {} || $delay eq {} ? 1 : $first - $phase - $delay - 4e-9}
}

proc differential_at {wave t} {
    set time [dict get $wave time]
    expr {[measure::value_at $time [dict get $wave vcp] $t] - [measure::value_at $time [dict get $wave vcn] $t]}
}

proc start_up {name state phase} {
    global dir band vdd temp nsel tmax models start_known start_passes
    set started [clock milliseconds]
    dict with start_known {}
    set used   [expr {$early eq {} ? {} : [clear_times $held $early $delay]}]
    set enable [enable_time $first $phase $delay]
    set target [expr {[dict get $state vcp] - [dict get $state vcn]}]
    for {set pass 0} {$pass < $start_passes} {incr pass} {
        set begin [dict merge $state [dict create \
            vcp [expr {[dict get $state vcp] - $kick / 2.0}] \
            vcn [expr {[dict get $state vcn] + $kick / 2.0}] t_on $enable]]
        set edges [spicerun::start_edges $dir $band [dict get $begin vcp] $vdd $temp $models $nsel \
            [dict merge $begin [dict create clear $used tmax $tmax]] ${name}_first]
        set first {}
        set early {}
        foreach edge $edges {
            if {$edge > 12e-9} {
                set first $edge
                break
            }
            lappend early $edge
        }
        if {$first eq {}} {
            fail "no fb edge after 12 ns in the start-up run ${name}_first"
        }
        set wave [measure::read_columns [file join $dir ${name}_first.txt]]
        set until [expr {[llength $early] ? [lindex $early 0] : $first}]
        if {$held eq {} && $until > 1.0e-9} {
            set held [expr {[differential_at $wave 0.2e-9] - [differential_at $wave $until] > 5e-3}]
        }

        # From the reference source's edge to the replica output, on the
        # last pulse
        if {$delay eq {} && [llength $used]} {
            set pulse  [lindex $used end]
            set refrs  [edges_of $wave refpfd]
            set output [lindex $refrs [measure::count_before $refrs $pulse]]
            if {$output eq {} || $output - $pulse > 2e-9} {
                fail "no replica output within 2 ns of the pulse at $pulse s in ${name}_first"
            }
            set delay [expr {$output - $pulse}]
        }

        # the controls' move up to 1 ns before the first real edge
        set moved 0.0
        if {$delay ne {}} {
            set moved [expr {[differential_at $wave [expr {$first - $phase - $delay - 1e-9}]] - $target}]
        }

        set wanted [clear_times $held $early $delay]
        set later  [enable_time $first $phase $delay]
        if {[same_times $wanted $used] && [same_times $later $enable] && abs($moved) < 0.5e-3} {
            break
        }
        if {$pass < $start_passes - 1} {
            set used   $wanted
            set enable $later
            set kick   [expr {$kick + $moved}]
        }
    }
    if {$delay eq {}} {
        fail "no clearing pulse in the start-up run ${name}_first to measure the replica delay on"
    }
    set passes [expr {min($pass + 1, $start_passes)}]
    set start_known [dict create held $held delay $delay early $early first $first kick $kick]
    log_time ${name}_first [expr {$passes * 40e-9 / $::tref}] [expr {([clock milliseconds] - $started) / 1000.0}]
    puts [format "start: %s, %d passes, %d pulses, replica delay %.1f ps, controls started %+.2f mV off, %+.2f mV left" \
        $name $passes [llength $used] [expr {$delay * 1e12}] [expr {-$kick * 1e3}] [expr {$moved * 1e3}]]
    dict create first_fb $first clear $used delay $delay state $begin
}

# Loop deck from a control state. The reference is placed so that its
# replica output meets the first fb edge after 12 ns at the given phase,
# and cp_hi and injection turn on 4 ns before the first real edge. The
# pump stays enabled throughout, because with cp_en low its common-mode
# feedback stops and both control lines fall. The run holds lead cycles
# and then the measured cycles. With a step it goes on through the cycle
# in which the step is applied and 'after' cycles more.
proc run_from_state {name state phase lead cycles after} {
    global dir band vdd temp nsel tref tmax step step_delay models
    set start    [start_up $name $state $phase]
    set first_fb [dict get $start first_fb]
    set clear    [dict get $start clear]
    set delay    [dict get $start delay]
    set state    [dict get $start state]

    set t_first  [expr {$first_fb - $phase - $delay}]
    set t_enable [expr {$t_first - 4e-9}]
    if {[llength $clear] && [lindex $clear end] + 2e-9 > $t_enable} {
        fail "the last start-up fb edge leaves no time to clear the detector"
    }
    set from [expr {$t_first + $lead * $tref}]
    if {$after > 0} {
        set t_step [expr {$from + $cycles * $tref + $step_delay}]
        set t_stop [expr {$from + ($cycles + 1 + $after + 0.25) * $tref}]
        set shift  $step
    } else {
        set t_stop [expr {$from + ($cycles + 0.25) * $tref}]
        set t_step [expr {2 * $t_stop}]
        set shift  0
    }
    set setting [dict merge $state [dict create \
        band $band vdd $vdd temp $temp models $models nsel $nsel wave $name \
        t_first $t_first t_on $t_enable clear $clear \
        t_step $t_step step $shift t_stop $t_stop tref $tref tmax $tmax]]
    set started [clock milliseconds]
    spicerun::run $dir $name [spicerun::loop_deck $setting]
    log_time $name [expr {$t_stop / $tref}] [expr {([clock milliseconds] - $started) / 1000.0}]
    set wave [measure::read_columns [file join $dir $name.txt]]
    dict create wave $wave t_first $t_first from $from t_step $t_step t_stop $t_stop
}

# Net pump charge at each reference edge after the first of the count
# cycles from 'from', as a time at the x8 current
proc edge_charges {run from count} {
    global tref params
    set wave [dict get $run wave]
    set charges [measure::cycle_charges [dict get $wave time] [dict get $wave vcp] [dict get $wave vcn] \
        [dict get $wave plate_p] [dict get $wave plate_n] $from $tref $count \
        [dict get $params c1] [dict get $params c2]]
    lmap charge $charges {expr {$charge / [dict get $params icp_x8]}}
}

set out [open [file join $dir models.txt] w]
puts $out [expr {[llength $models] ? "behavioural: $models" : "every block on transistors (schematic)"}]
close $out

# ======================================================================
# Tuning: band and control voltage for N x fref from the loaded ring
# ======================================================================

set started [clock milliseconds]
lassign [tuning::preset $dir $fout $vdd $temp $models $nsel] band vcp_preset gain
puts "preset_band = $band"
puts "preset_vcp_v = [format %.4f $vcp_preset]"
puts "tuning_gain_mhz_per_v = [format %.1f [expr {$gain / 1e6}]]"
puts "tuning_minutes = [format %.2f [minutes_since $started]]"

# ======================================================================
# Acquisition run: presets, 1 ns error, injection after the window
# ======================================================================

set started  [clock milliseconds]
# The start-up is sensitive to the solver's steps: at ff_cold a start-up run
# at a 20 ps step put the second fb edge 2.4 ns before the 25 ps acquisition
# run did, so the start-up run takes the acquisition's step
set first_fb [spicerun::first_fb $dir $band $vcp_preset $vdd $temp $models $nsel \
    [dict create tmax $tmax_acq]]
set t_first  [expr {$first_fb + $start_error}]
set t_limit  [expr {$t_first + ($acq_off_limit + $acq_on + 1.25) * $tref}]

# The acquisition run counts output periods and a 100 ps offset, so it
# takes 50 steps a cycle. The settled runs, which give the phase error
# and the spur, keep 200.
set deck [spicerun::loop_deck [dict create \
    band $band vcp $vcp_preset vdd $vdd temp $temp models $models nsel $nsel \
    t_first $t_first t_step [expr {2 * $t_limit}] step 0 t_stop $t_limit \
    inject_after $acq_needed off_limit $acq_off_limit on_cycles $acq_on \
    tref $tref tmax $tmax_acq wave acq]]
if {[catch {exec make -C $root --no-print-directory osdi 2>@1} message]} {
    fail "make osdi failed: $message"
}

# Nothing after this needs the acquisition run until its own figures, so
# it goes on in its own process beside the fit, the model and the settled
# runs, and the bench takes two cores for that time
set acq_started [clock seconds]
set acq_run [spicerun::start $dir acq $deck]
set acq_minutes_before [minutes_since $started]

if {[catch {

# ======================================================================
# Model fitted at this corner
# ======================================================================

set started [clock milliseconds]
set params [model::fit $dir $vdd $temp single]
foreach key {c1 c2 icp_x8 det_offset inj_room} {
    if {![dict exists $params $key]} {
        error "the model fit gave no $key"
    }
}
puts "model_fit_minutes = [format %.2f [minutes_since $started]]"

# ======================================================================
# Model settling from the same presets
# ======================================================================

# The model's reference rises at t = 0, and its phase error is positive
# with fb early, the opposite sign to the transistor offsets here.
# Injection turns on at the acquisition's latest turn-on, because the
# acquisition run has not finished yet.
set started [clock milliseconds]
set m_on [expr {($model_off + 0.5) * $tref}]
set constants 0.0
for {set try 0} {$try < $model_tries && $constants < $model_needed} {incr try} {
    set m_end  [expr {$m_on + ($model_on + 1) * $tref}]
    set mwave [model::run $dir model_settle $params [dict create n $n band $band \
        vcp $vcp_preset phase_s $start_error inj_on_s $m_on t_stop_s [expr {$m_end + $tref}] \
        temp $temp logic 0 sample_s $model_sample]]
    set mtime [dict get $mwave time]

    # differential control once a cycle, from one cycle after turn-on
    set cycle_vcp [measure::cycle_means $mtime [dict get $mwave vcp] [expr {$m_on + $tref}] $tref $model_on]
    set cycle_vcn [measure::cycle_means $mtime [dict get $mwave vcn] [expr {$m_on + $tref}] $tref $model_on]
    set samples [lmap p $cycle_vcp m $cycle_vcn {expr {$p - $m}}]
    set tau [expr {max(1, [measure::settling_cycles $samples])}]
    set constants [expr {$model_on / double($tau)}]
    if {$constants < $model_needed} {
        set model_on [expr {int(ceil(($model_needed + 1) * $tau))}]
    }
}
if {$constants < $model_needed} {
    error "the model ran [format %.2f $constants] injection-on time constants, $model_needed needed"
}

# Settled state. With no mean current through R the plates sit at the
# mean control voltages.
set model_state [dict create]
foreach column {vcp vcn} {
    dict set model_state $column \
        [measure::window_mean $mtime [dict get $mwave $column] [expr {$m_end - $tref}] $m_end]
}
set model_error [measure::window_mean $mtime [dict get $mwave perr] \
    [expr {$m_end - $settled_cycles * $tref}] $m_end]
set model_phase [expr {-$model_error}]
set model_vd [expr {[dict get $model_state vcp] - [dict get $model_state vcn]}]
set common   [expr {([dict get $model_state vcp] + [dict get $model_state vcn]) / 2.0}]

puts "model_settled_vcp_v = [format %.4f [dict get $model_state vcp]]"
puts "model_settled_vcn_v = [format %.4f [dict get $model_state vcn]]"
puts "model_settled_phase_ps = [format %.2f [expr {$model_phase * 1e12}]]"
puts "model_tau_cycles = [format %.1f $tau]"
puts "model_control_change_mv = [format %.2f [expr {([lindex $samples end] - [lindex $samples 0]) * 1e3}]]"
puts "model_time_constants = [format %.2f $constants]"
puts "model_minutes = [format %.2f [minutes_since $started]]"

# ======================================================================
# Settled control of the transistor loop
# ======================================================================

# Started off its settled state, the transistor loop rings for about 15
# cycles and then drifts with the slow time constant. Two things start
# the ringing. The first injection pulls the ring, because in settled lock
# the ring runs early or late between injections and is pulled back at
# each one, so fb must be placed where it would be before that pull, off
# the detector's null (at tt fb moved by +11 ps at the first edge when
# placed at the null). And a control off its settled value makes the
# pump kick C2 from the first edges on.
#
# Each short run therefore gets past the ringing and reads, over its
# measured cycles, the mean net pump charge over the x8 current as the
# control's error and the detector's null (offset less that charge). The
# ringing moves the plates by several millivolts, at tt from 25.3 to
# 20.4 mV, so the error is taken against the plates' mean over the same
# cycles. The next run starts at the control solved for zero error plus
# what the plates lost in the run before.
# The pump's common-mode feedback holds the controls' common mode below
# the model's (0.893 V against 0.900 V at tt), and a start at the model's
# swung it by 16 mV over 20 cycles and the ring's phase with it, so each
# run starts at the common mode that the run before it read.
# The miss of the first edge against the null measures the placement. The
# control first moves by the drift over one model time constant and the
# placement by the miss over 1 - c, with c the model's correction per
# injection. Later moves of both are secant steps.
set started [clock milliseconds]
set follow  [expr {1.0 - min(0.8, max(0.2, [dict get $params inj_room]))}]
set c_total [expr {[dict get $params c1] + [dict get $params c2]}]
set vd      $model_vd
set phase   $model_phase
set points  {}
set solved  0
for {set k 0} {$k < $solve_runs && !$solved} {incr k} {
    set run [run_from_state solve_$k [control_state $common $vd] $phase $solve_lead $solve_cycles 0]
    set wave    [dict get $run wave]
    set from    [dict get $run from]
    set charges [edge_charges $run $from $solve_cycles]
    set offsets [lrange [offsets_from $wave $from $solve_cycles] 1 end]
    set error   [mean $charges]
    set null    [mean [lmap offset $offsets charge $charges {expr {$offset - $charge}}]]
    set first   [lindex [offsets_from $wave [dict get $run t_first] 1] 0]
    set miss    [expr {$first - $null}]
    set to      [expr {$from + $solve_cycles * $tref}]
    set plates  [lmap p [dict get $wave plate_p] m [dict get $wave plate_n] {expr {$p - $m}}]
    set held    [measure::window_mean [dict get $wave time] $plates $from $to]
    set middle  [lmap p [dict get $wave vcp] m [dict get $wave vcn] {expr {($p + $m) / 2.0}}]
    set common  [measure::window_mean [dict get $wave time] $middle $from $to]
    puts [format "solve: run %d, control %.3f mV, plates read %.3f mV, common mode read %.4f V, placed %+.2f ps, first edge %+.2f ps, offsets %s ps, null %+.2f ps, miss %+.2f ps, charge error %+.2f ps" \
        $k [expr {$vd * 1e3}] [expr {$held * 1e3}] $common [expr {$phase * 1e12}] [expr {$first * 1e12}] \
        [join [lmap offset $offsets {format %+.2f [expr {$offset * 1e12}]}] " "] \
        [expr {$null * 1e12}] [expr {$miss * 1e12}] [expr {$error * 1e12}]]
    lappend points [list $held $error $phase $miss]
    if {abs($error) < $solve_limit && abs($miss) < $solve_miss} {
        set solved 1
        break
    }

    # drift over one time constant and the miss over 1 - c, then secants
    set step_v [expr {$held + $tau * 2.0 * $error * [dict get $params icp_x8] / $c_total}]
    set step_p [expr {$phase - $miss / $follow}]
    if {$k > 0} {
        lassign [lindex $points end-1] x0 e0 p0 m0
        set step_v [secant_or $x0 $e0 $held $error $step_v]
        set step_p [secant_or $p0 $m0 $phase $miss $step_p]
    }
    set step_v [expr {$step_v + $vd - $held}]
    set vd    [expr {min(max($step_v, $vd - $solve_move), $vd + $solve_move)}]
    set phase $step_p
}
puts "settled_vd_mv = [format %.3f [expr {$vd * 1e3}]]"
puts "settled_common_v = [format %.4f $common]"
puts "settled_model_vd_mv = [format %.3f [expr {$model_vd * 1e3}]]"
puts "settled_null_ps = [format %.2f [expr {$null * 1e12}]]"
puts "settled_placed_ps = [format %.2f [expr {$phase * 1e12}]]"
puts "settled_solve_runs = [llength $points]"
puts "settled_solve_error_ps = [format %.2f [expr {[lindex $points end 1] * 1e12}]]"
puts "settled_solve_minutes = [format %.2f [minutes_since $started]]"
if {!$solved} {
    puts stderr "loop: the control did not settle within [format %.1f [expr {$solve_limit * 1e12}]] ps in $solve_runs runs, the measured run starts from the last estimate"
}

# ======================================================================
# Settled run on transistors, then the step
# ======================================================================

set started [clock milliseconds]
set run [run_from_state settled [control_state $common $vd] $phase \
    $settled_lead $settled_cycles $after_cycles]
set wave   [dict get $run wave]
set from   [dict get $run from]
set t_step [dict get $run t_step]
set refs   [edges_of $wave refpfd]
set fbs    [edges_of $wave fb]
set outs   [edges_of $wave clk_out]

set before  [measure::count_before $refs $t_step]
set from_r  [lindex $refs [expr {$before - 1 - $settled_cycles}]]
set to_r    [lindex $refs [expr {$before - 1}]]
set error   [measure::phase_error $refs $fbs $t_step $settled_cycles]
set spur    [measure::spur_dbc $outs $fref $from_r $to_r]
set power   [spicerun::mean_power [dict get $wave time] [dict get $wave isupply] $vdd $from_r $to_r]
set disp    [measure::edge_displacement $outs $fref $n $from_r $settled_cycles]
set offsets [offsets_from $wave $from $settled_cycles]
set drift   [measure::offset_drift $offsets $drift_ends]
set charge  [mean [edge_charges $run $from $settled_cycles]]
set settled_lock [measure::lock_cycles $refs $fbs $outs $n $t_step]
set response [measure::output_phase $outs $fref $n $from [expr {$settled_cycles + 1 + $after_cycles}]]

puts "phase_error_ps = [format %.2f [expr {[dict get $error magnitude] * 1e12}]]"
puts "settled_phase_error_signed_ps = [format %.2f [expr {[dict get $error mean] * 1e12}]]"
puts "spur_dbc = [format %.2f $spur]"
puts "power_mw = [format %.3f [expr {$power * 1e3}]]"
puts "offset_drift_ps = [format %.2f [expr {$drift * 1e12}]]"
puts "settled_charge_error_ps = [format %.2f [expr {$charge * 1e12}]]"
puts "settled_edge_disp_ps = [format %.2f [expr {[dict get $disp magnitude] * 1e12}]]"
puts "settled_edge_disp_index = [dict get $disp index]"
puts "settled_lock_cycles = $settled_lock"
puts "settled_minutes = [format %.2f [minutes_since $started]]"

# ======================================================================
# Step response: the model's settled state, pulsed injection
# ======================================================================

# The averaged detector acts on the reference phase at once, where the
# transistors' pump waits for the delayed edge, so the model's step is
# placed 0.5 ns before the first delayed edge. The model's step source
# ramps over 100 ps. Its output edges are the half-cycle crossings of
# the ring phase, which keeps them clear of the reference grid.
set started [clock milliseconds]
set m_from [expr {$model_lead * $tref}]
set m_step [expr {$m_from + ($settled_cycles + 1) * $tref - 0.5e-9}]
set m_stop [expr {$m_from + ($settled_cycles + 1 + $after_cycles + 0.25) * $tref}]
set swave [model::run $dir model_step $params [dict create n $n band $band \
    vcp [dict get $model_state vcp] vcn [dict get $model_state vcn] \
    phase_s $model_error inj_on_s 1e-12 pulsed 1 \
    step_s $step step_at_s $m_step t_stop_s $m_stop \
    temp $temp logic 0 sample_s $model_edge_sample]]
set ramp 100e-12
set ring_phase [lmap t [dict get $swave time] psi [dict get $swave psi] {
    set shift [expr {$step * min(1.0, max(0.0, ($t - $m_step) / $ramp))}]
    expr {$n * $fref * ($t - $shift) + $psi}
}]
set model_edges [measure::phase_edges [dict get $swave time] $ring_phase 0.5]
set model_response [measure::output_phase $model_edges $fref $n $m_from \
    [expr {$settled_cycles + 1 + $after_cycles}]]
set compared [measure::step_error_pct $model_response $response [expr {$settled_cycles + 1}] $step]

set base_model [mean [lrange $model_response 0 $settled_cycles]]
set base_ring  [mean [lrange $response 0 $settled_cycles]]
set k 0
foreach m $model_response t $response {
    puts [format "response: cycle %2d  model %+8.2f ps  transistors %+8.2f ps" \
        [expr {$k - $settled_cycles}] [expr {($m - $base_model) * 1e12}] [expr {($t - $base_ring) * 1e12}]]
    incr k
}
puts "step_error_pct = [format %.2f [dict get $compared pct]]"
puts "step_error_cycle = [dict get $compared cycle]"
puts "model_step_minutes = [format %.2f [minutes_since $started]]"

} message]} {
    fail $message
}

# ======================================================================
# Acquisition run's figures
# ======================================================================

set started [clock milliseconds]
set handle  $acq_run
set acq_run {}
set printed [spicerun::finish $handle]
# The run's own time ends at the last write of its log
set acq_seconds [expr {[file mtime [file join $dir acq.log]] - $acq_started}]
foreach key {acq_off_cycles acq_t_on acq_t_stop} {
    if {![dict exists $printed $key]} {
        fail "the acquisition run printed no $key"
    }
}
set acq_off [expr {int(round([dict get $printed acq_off_cycles]))}]
set t_on    [dict get $printed acq_t_on]
set t_stop  [dict get $printed acq_t_stop]
log_time acq [expr {$t_stop / $tref}] $acq_seconds

set wave  [measure::read_columns [file join $dir acq.txt]]
set time  [dict get $wave time]
set refs  [edges_of $wave refpfd]
set fbs   [edges_of $wave fb]
set outs  [edges_of $wave clk_out]
set falls [measure::crossings $time [dict get $wave refin] $level fall]

# Lock is counted over injection-on cycles only
set window [measure::window_cycles $time [dict get $wave pwin] $falls $level $t_on]
set refs_on [lrange $refs [measure::count_before $refs $t_on] end]
set lock [measure::lock_cycles $refs_on $fbs $outs $n $t_stop]

puts "lock_cycles = $lock"
puts "acq_window_cycles = $window"
puts "acq_cycles_off = $acq_off"
puts "acq_cycles_on = $acq_on"
puts "acq_minutes = [format %.2f [expr {$acq_minutes_before + $acq_seconds / 60.0}]]"
puts "acq_wait_minutes = [format %.2f [minutes_since $started]]"
puts "bench_minutes = [format %.2f [minutes_since $bench_started]]"
if {$window < 1} {
    fail "pwin was high at the last falling reference edge before injection turned on"
}
