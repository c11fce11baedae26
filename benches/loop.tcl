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

set model_on       300     ;# four time constants of about 75 cycles
set model_tries    3
set model_needed   3.0     ;# injection-on time constants before the state is taken
set model_sample   1e-9

# Started from the model's state, the transistor loop rings for about 12
# cycles at tt before its detector error settles (doc/loop.md), so the
# measured cycles start after 14
set settled_lead   14      ;# cycles left out after the start from the model state
set settled_cycles 10
set after_cycles   25

set bench_started [clock milliseconds]

proc minutes_since {started} {
    expr {([clock milliseconds] - $started) / 60000.0}
}

proc fail {message} {
    puts stderr "loop: $message"
    exit 1
}

proc edges_of {wave column} {
    measure::crossings [dict get $wave time] [dict get $wave $column] $::level rise
}

# Mean delay from the reference pin to the detector's replica output,
# leaving out the two edges that come while the bias starts
proc replica_delay {wave} {
    set offsets [measure::phase_offsets [edges_of $wave refin] [edges_of $wave refpfd]]
    set offsets [lrange $offsets 2 end]
    expr {[tcl::mathop::+ {*}$offsets] / double([llength $offsets])}
}

# Loop deck from a control state. The reference is placed so that its
# replica output meets the first fb edge after 12 ns at the given phase,
# and the step follows the leading and measured cycles with one whole cycle
# to spare.
#
# Each start-up edge of the divider sets DN until the next reference
# edge, and at x8 a held DN would move the control by about 0.1 V before
# the first comparison. A short reference pulse 0.5 ns after each start-up
# edge clears the detector, and cp_hi and injection turn on 4 ns before
# the first real edge. The pump stays enabled throughout, because with
# cp_en low its common-mode feedback stops and both control lines fall.
# The start-up run is made twice, the second time with the clearing
# pulses, so that its first fb edge sees the same control as the run.
proc run_from_state {name blocks state phase delay lead cycles after} {
    global dir band vdd temp nsel tref tmax step
    set clear {}
    for {set pass 0} {$pass < 2} {incr pass} {
        set edges [spicerun::start_edges $dir $band [dict get $state vcp] $vdd $temp $blocks $nsel \
            [dict merge $state [dict create clear $clear tmax $tmax]] ${name}_first]
        set first_fb {}
        set early {}
        foreach edge $edges {
            if {$edge > 12e-9} {
                set first_fb $edge
                break
            }
            lappend early $edge
        }
        if {$first_fb eq {}} {
            fail "no fb edge after 12 ns in the start-up run ${name}_first"
        }
        set clear [lmap edge $early {expr {$edge + 0.5e-9}}]
    }
    set t_first  [expr {$first_fb - $phase - $delay}]
    set t_enable [expr {$t_first - 4e-9}]
    if {[llength $clear] && [lindex $clear end] + 2e-9 > $t_enable} {
        fail "the last start-up fb edge leaves no time to clear the detector"
    }
    set t_step  [expr {$t_first + ($lead + $cycles + 1) * $tref - $tref / 4.0}]
    set t_stop  [expr {$t_step + ($after + 0.5) * $tref}]
    set setting [dict merge $state [dict create \
        band $band vdd $vdd temp $temp models $blocks nsel $nsel wave $name \
        t_first $t_first t_on $t_enable clear $clear \
        t_step $t_step step $step t_stop $t_stop tref $tref tmax $tmax]]
    set started [clock milliseconds]
    spicerun::run $dir $name [spicerun::loop_deck $setting]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set wave [measure::read_columns [file join $dir $name.txt]]
    dict create wave $wave t_first $t_first t_step $t_step t_stop $t_stop seconds $seconds \
        cycles [expr {($t_stop - $t_first) / $tref}]
}

# Output phase per reference cycle, the measured cycles before the step
# and those after it
proc step_response {run} {
    global fref n tref settled_cycles after_cycles
    set from [expr {[dict get $run t_step] - $settled_cycles * $tref}]
    measure::output_phase [edges_of [dict get $run wave] clk_out] $fref $n $from \
        [expr {$settled_cycles + $after_cycles}]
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
# takes 50 steps a cycle. The settled run, which gives the phase error
# and the spur, keeps 200.
set deck [spicerun::loop_deck [dict create \
    band $band vcp $vcp_preset vdd $vdd temp $temp models $models nsel $nsel \
    t_first $t_first t_step [expr {2 * $t_limit}] step 0 t_stop $t_limit \
    inject_after $acq_needed off_limit $acq_off_limit on_cycles $acq_on \
    tref $tref tmax $tmax_acq wave acq]]
# The model fit below needs nothing from this run, so the run goes on in
# its own process while the fit runs, and the bench takes two cores for
# that time. The model's Verilog-A is built first.
if {[catch {exec make -C $root --no-print-directory osdi 2>@1} message]} {
    fail "make osdi failed: $message"
}
set acq_started [clock seconds]
set acq_run [spicerun::start $dir acq $deck]
set acq_minutes_before [minutes_since $started]

# ======================================================================
# Model fitted at this corner, beside the acquisition run
# ======================================================================

set started [clock milliseconds]
if {[catch {model::fit $dir $vdd $temp single} params]} {
    catch {exec kill {*}[pid [lindex $acq_run 2]]}
    fail "model fit: $params"
}
puts "model_fit_minutes = [format %.2f [minutes_since $started]]"

# ======================================================================
# Acquisition run's figures
# ======================================================================

set started [clock milliseconds]
set printed [spicerun::finish $acq_run]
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
set acq_delay [replica_delay $wave]

puts "lock_cycles = $lock"
puts "acq_window_cycles = $window"
puts "acq_cycles_off = $acq_off"
puts "acq_cycles_on = $acq_on"
puts "acq_seconds_per_cycle = [format %.2f [expr {$acq_seconds / ($t_stop / $tref)}]]"
puts "acq_minutes = [format %.2f [expr {$acq_minutes_before + $acq_seconds / 60.0}]]"
puts "acq_wait_minutes = [format %.2f [minutes_since $started]]"
if {$window < 1} {
    fail "pwin was high at the last falling reference edge before injection turned on"
}

# ======================================================================
# Model settling from the same presets
# ======================================================================

# The model's reference rises at t = 0, and its phase error is positive
# with fb early, the opposite sign to the transistor offsets here
set started [clock milliseconds]
set m_on [expr {($acq_off + 0.5) * $tref}]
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
    fail "the model ran [format %.2f $constants] injection-on time constants, $model_needed needed"
}

# Settled state. With no mean current through R the plates sit at the
# mean control voltages.
set state [dict create]
foreach column {vcp vcn} {
    set value [measure::window_mean $mtime [dict get $mwave $column] [expr {$m_end - $tref}] $m_end]
    dict set state $column $value
    dict set state [dict get {vcp plate_p vcn plate_n} $column] $value
}
set model_error [measure::window_mean $mtime [dict get $mwave perr] \
    [expr {$m_end - $settled_cycles * $tref}] $m_end]
set model_phase [expr {-$model_error}]

puts "model_settled_band = $band"
puts "model_settled_vcp_v = [format %.4f [dict get $state vcp]]"
puts "model_settled_vcn_v = [format %.4f [dict get $state vcn]]"
puts "model_settled_phase_ps = [format %.2f [expr {$model_phase * 1e12}]]"
puts "model_tau_cycles = [format %.1f $tau]"
puts "model_control_change_mv = [format %.2f [expr {([lindex $samples end] - [lindex $samples 0]) * 1e3}]]"
puts "model_time_constants = [format %.2f $constants]"
puts "model_minutes = [format %.2f [minutes_since $started]]"

# ======================================================================
# Settled run on transistors from the model state, then the step
# ======================================================================

set started [clock milliseconds]
set run [run_from_state settled $models $state $model_phase $acq_delay \
    $settled_lead $settled_cycles $after_cycles]
set wave   [dict get $run wave]
set t_step [dict get $run t_step]
set refs   [edges_of $wave refpfd]
set fbs    [edges_of $wave fb]
set outs   [edges_of $wave clk_out]

set before [measure::count_before $refs $t_step]
set from   [lindex $refs [expr {$before - 1 - $settled_cycles}]]
set to     [lindex $refs [expr {$before - 1}]]
set error  [measure::phase_error $refs $fbs $t_step $settled_cycles]
set spur   [measure::spur_dbc $outs $fref $from $to]
set power  [spicerun::mean_power [dict get $wave time] [dict get $wave isupply] $vdd $from $to]
set disp   [measure::edge_displacement $outs $fref $n $from $settled_cycles]
set drift  [measure::phase_drift $refs $fbs $t_step $settled_cycles]
set settled_lock [measure::lock_cycles $refs $fbs $outs $n $t_step]

puts "phase_error_ps = [format %.2f [expr {[dict get $error magnitude] * 1e12}]]"
puts "settled_phase_error_signed_ps = [format %.2f [expr {[dict get $error mean] * 1e12}]]"
puts "spur_dbc = [format %.2f $spur]"
puts "power_mw = [format %.3f [expr {$power * 1e3}]]"
puts "settled_edge_disp_ps = [format %.2f [expr {[dict get $disp magnitude] * 1e12}]]"
puts "settled_edge_disp_index = [dict get $disp index]"
puts "settled_phase_drift_ps = [format %.2f [expr {[dict get $drift total] * 1e12}]]"
puts "settled_lock_cycles = $settled_lock"
puts "settled_cycles = [format %.2f [dict get $run cycles]]"
puts "settled_seconds_per_cycle = [format %.2f [expr {[dict get $run seconds] / [dict get $run cycles]}]]"
puts "settled_minutes = [format %.2f [minutes_since $started]]"

# ======================================================================
# Step response: model from the same state against the transistors
# ======================================================================

# model::run starts its detector at phase_s less det_offset, so the
# offset is added back to start from the settled error
set started [clock milliseconds]
set m_step [expr {($settled_lead + $settled_cycles + 1) * $tref - $tref / 4.0}]
set swave [model::run $dir model_step $params [dict create n $n band $band \
    vcp [dict get $state vcp] vcn [dict get $state vcn] \
    phase_s [expr {$model_error + [dict get $params det_offset]}] inj_on_s 1e-12 \
    step_s $step step_at_s $m_step t_stop_s [expr {$m_step + ($after_cycles + 0.5) * $tref}] \
    temp $temp logic 0 sample_s $model_sample]]

# Output phase against the unstepped grid is the step less the error
set errors [measure::cycle_means [dict get $swave time] [dict get $swave perr] \
    [expr {$m_step - $settled_cycles * $tref}] $tref [expr {$settled_cycles + $after_cycles}]]
set model_response {}
set k 0
foreach value $errors {
    lappend model_response [expr {($k >= $settled_cycles ? $step : 0.0) - $value}]
    incr k
}
set compared [measure::step_error_pct $model_response [step_response $run] $settled_cycles $step]

puts "step_error_pct = [format %.2f [dict get $compared pct]]"
puts "step_error_cycle = [dict get $compared cycle]"
puts "model_step_minutes = [format %.2f [minutes_since $started]]"
puts "bench_minutes = [format %.2f [minutes_since $bench_started]]"
