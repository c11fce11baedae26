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

# The model's fit at this corner runs as a process of its own beside the
# transistor runs, in the folder 'fit', and writes model_params.txt there
if {[info exists ::env(LOOP_FIT)]} {
    if {[catch {model::fit $dir $vdd $temp single} message]} {
        puts stderr "loop: the model fit failed: $message"
        exit 1
    }
    exit 0
}

set n              16
set nsel           {1 0}
set fref           50e6
set tref           [expr {1.0 / $fref}]
set fout           [expr {$n * $fref}]
# 100 steps an output period: over 40 cycles of the same settled deck at
# tt, fb's offsets read 1.1 to 1.2 ps later than at 200 steps, in every
# cycle alike, in 60% of the time
set tmax           [expr {1.0 / $fout / 100.0}]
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

# Settled control on transistors, found with the control held. A coarse
# round of four short runs over the differential control finds a locked
# start. Then four short runs go at once, each with vcp and vcn held by ideal sources so that
# the loop is open at the control: the first at the preset, one with the
# differential control moved, one with the common mode moved and one with
# the reference placed later. Each reads the pump's differential and
# common-mode charge per cycle into the held controls, fb's steady offset
# and its offset at the first edge. The settled state is where both
# charges are zero (a plane through the four runs), placed so that the
# first edge meets the steady offset. A second round is centred on that
# state when it lies beyond twice the moves of the first.
set coarse_moves   {-36e-3 -24e-3 -12e-3 0 12e-3}
set coarse_lead    5
set coarse_cycles  3
# A second coarse round, 60 mV the way the charge pointed, locked none at
# ff_cold either (its runs near the state still spread over 29 to 33 ps),
# and cost about 15 minutes of five cores in the sign-off, so one round
# is run until the coarse rounds' lock test is looser
set coarse_rounds  1
set coarse_shift   60e-3   ;# the next coarse round's move, the way the charge points
set coarse_offset  300e-12 ;# a steady offset near half an output period is the other polarity
# Injection pulls the ring in within about 5 cycles, but the pump's
# common-mode charge rises and falls for about 10 cycles after the start
# (at ss_hot from +45 fC in the second cycle to +4 fC in the tenth) before
# it settles by a fixed ratio. After 6 lead cycles the limit was read on
# that bend, -13 fC where the settling itself pointed to about -4, and the
# solved common mode, 10.7 mV low, left the next held run unlocked. After
# 14 the last cycles lie on the geometric part.
set solve_lead     14
set solve_cycles   4
# The charge is not linear in the control over the hold range: at ss_hot
# a 3 mV move on the far side gave -0.96 fC/mV where the middle of the
# range gave about -3.5, so the plane's solution, 8.8 mV away, lay beyond
# the range and its held run did not lock (fb walked from -28 to +672 ps).
# A round therefore holds the control a move either side of its centre,
# and each charge is a parabola in the control through the three. A round
# moves the state by at most two moves of each control, the rounds end
# when the zero lies within half a move, and a round whose runs at the
# centre and the common mode's move do not lock, or neither run beside
# them, goes back halfway to the last round that locked. After the first
# round that gives them, the common mode's and the placement's slopes are
# kept, and a round runs the centre and the runs either side of it only.
# Three rounds at most: in the sign-off run of commit 447627d, tt solved
# in two and ff_cold in one, and at ss_hot, where the zero lies at the
# edge of the hold range, the fourth round's centre slipped and went back
# halfway without a solution.
set solve_rounds   3
set solve_dv       3e-3    ;# differential control move, V: 10 mV moved fb by 48 ps at tt
set solve_dc       3e-3    ;# common-mode move, V: 30 mV slipped the ring at tt
set solve_spread   25e-12  ;# largest spread of a locked run's offsets
set solve_dp       25e-12  ;# placement move
set solve_move     2       ;# largest step of a round, in moves of each control
# The rounds end when the zero lies within half a move of the centre. At
# ss_hot a round whose zero lay 2.35 mV (within one move) from its
# centre predicted a steady offset of +1.54 ps by its line through the
# centre and the run 3 mV up, where the released run started at
# -12.34 ps and drifted by 6.99 ps
set solve_near     0.5
set limit_cycles   6       ;# last cycles of a held run whose settling gives the charges
set start_passes   5

# Measured run, and the model's pulsed run for the step. The run starts
# with the controls held at the solved state for its lead cycles, so that
# injection, the pump's own state and its common-mode feedback settle as
# in a held run, and the hold is released 10 ns before the first measured
# reference edge. Lock is counted from the release, over the cycles
# before the step whose output count is N and whose fb offset is within
# 100 ps, so the measured cycles pass 20. The common-mode feedback
# settles by 0.73 to 0.8 a cycle, and 16 lead cycles leave under 3% of
# its start for the release.
set settled_lead   16
set settled_cycles 21
set after_cycles   12
set release_before 10e-9
set drift_ends     3
set step_delay     1e-9    ;# after the reference edge that precedes the step
set model_lead     4
set model_edge_sample 20e-12

# The transistor acquisition run from the presets (about 80 reference
# cycles, over 20 minutes a corner) runs only when ILCM_LOOP_ACQ is 1
# (make loop-acq); the loop's acquisition is otherwise the model's
# (cold_start of the model bench)
set with_acq [expr {[info exists ::env(ILCM_LOOP_ACQ)] && $::env(ILCM_LOOP_ACQ) eq "1"}]

# The bench's own transistor runs take the run slots' priority queue
# (spicerun::slotted): they follow one another. The align bench that it
# starts sets the same priority for itself (benches/align.tcl), and the fit
# takes the general queue, because it is needed only after the settled
# run: in the CI run of commit bdbcc6c, where the fit's runs shared the
# priority queue, the held rounds' start-up runs (20 s of processor time)
# waited four to eight minutes behind them.
set spicerun::priority 1

set bench_started [clock milliseconds]
set acq_run {}
set fit_pipe {}
set align_pipe {}

proc minutes_since {started} {
    expr {([clock milliseconds] - $started) / 60000.0}
}

# The acquisition run and the fit go on in processes of their own, so a
# failure stops them
proc fail {message} {
    if {$::acq_run ne {}} {
        catch {spicerun::stop $::acq_run}
    }
    # the fit's and the align bench's processes and the runs below them
    foreach {name pipe} [list fit $::fit_pipe align $::align_pipe] {
        if {$pipe ne {}} {
            catch {spicerun::stop [list $::dir $name $pipe]}
        }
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

proc start_up {name state phase {start_passes {}}} {
    global dir band vdd temp nsel tmax models start_known
    if {$start_passes eq {}} { set start_passes $::start_passes }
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
# in which the step is applied and 'after' cycles more. A start from
# start_up places it; 'held' holds the controls until 'release'
# (spicerun::loop_deck).
proc loop_setting {name start phase lead cycles after {held 0} {release 0}} {
    global band vdd temp nsel tref tmax step step_delay models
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
        t_first $t_first t_on $t_enable clear $clear held $held release $release \
        t_step $t_step step $shift t_stop $t_stop tref $tref tmax $tmax]]
    dict create setting $setting t_first $t_first from $from t_step $t_step t_stop $t_stop
}

# Net charge of a held run's pump current column in each of count
# reference cycles from 'from', from 5 ns before each delayed reference
# edge to 15 ns after it
proc held_charges {run column from count} {
    set wave  [dict get $run wave]
    set refs  [edges_of $wave refpfd]
    set first [measure::count_before $refs $from]
    set chosen [lrange $refs $first [expr {$first + $count - 1}]]
    if {[llength $chosen] < $count} {
        fail "[llength $chosen] reference edges from $from s in a held run, $count needed"
    }
    lmap edge $chosen {
        model::integral [dict get $wave time] [dict get $wave $column] [expr {$edge - 5e-9}] [expr {$edge + 15e-9}]
    }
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
# The align bench, in its own process
# ======================================================================

# The sign-off starts its benches, at most one a core, in the order of the
# rows that use them, the limits' rows first, and the alignment rows are
# the project's: in the sign-off run of commit 447627d the align bench
# started 22 minutes in, behind the limits' benches and the detector's
# mismatch samples, and its reruns to 48 cycles at ss_hot ended the spec
# group 16 minutes after the rest. This bench therefore runs it from its
# start, in the folder 'align', on the general run queue, and prints its
# figures with its own; it watches this process and stops if it goes.
set align_dir [file join $dir align]
file mkdir $align_dir
set align_pipe [open |[list env SIGNOFF_DIR=$align_dir ALIGN_PARENT=[pid] \
    tclsh [file join $root benches align.tcl] \
    > [file join $align_dir align.out] 2> [file join $align_dir align.log]] w]

# ======================================================================
# Tuning: band and control voltage for N x fref from the loaded ring
# ======================================================================

set started [clock milliseconds]
lassign [tuning::preset $dir $fout $vdd $temp $models $nsel] band vcp_preset gain
puts "preset_band = $band"
puts "preset_vcp_v = [format %.4f $vcp_preset]"
puts "tuning_gain_mhz_per_v = [format %.1f [expr {$gain / 1e6}]]"
puts "tuning_minutes = [format %.2f [minutes_since $started]]"

if {[catch {exec make -C $root --no-print-directory osdi 2>@1} message]} {
    fail "make osdi failed: $message"
}

# ======================================================================
# Model fitted at this corner, in its own process
# ======================================================================

set fit_started [clock milliseconds]
set fit_dir [file join $dir fit]
file mkdir $fit_dir
set fit_pipe [open |[list env SIGNOFF_DIR=$fit_dir LOOP_FIT=1 \
    tclsh [file normalize [info script]] >& [file join $fit_dir fit.log]] w]

proc fit_join {} {
    global fit_pipe fit_dir
    if {$fit_pipe eq {}} { return }
    set failed [catch {close $fit_pipe} message]
    set fit_pipe {}
    if {$failed} {
        fail "the model fit's process failed (see [file join $fit_dir fit.log]): $message"
    }
}

# ======================================================================
# Acquisition run on transistors, only with ILCM_LOOP_ACQ=1
# ======================================================================

set acq_started [clock seconds]
set acq_minutes_before 0.0
if {$with_acq} {
    set started  [clock milliseconds]
    # The start-up is sensitive to the solver's steps: at ff_cold a start-up
    # run at a 20 ps step put the second fb edge 2.4 ns before the 25 ps
    # acquisition run did, so the start-up run takes the acquisition's step
    set first_fb [spicerun::first_fb $dir $band $vcp_preset $vdd $temp $models $nsel \
        [dict create tmax $tmax_acq]]
    set t_first  [expr {$first_fb + $start_error}]
    set t_limit  [expr {$t_first + ($acq_off_limit + $acq_on + 1.25) * $tref}]
    set deck [spicerun::loop_deck [dict create \
        band $band vcp $vcp_preset vdd $vdd temp $temp models $models nsel $nsel \
        t_first $t_first t_step [expr {2 * $t_limit}] step 0 t_stop $t_limit \
        inject_after $acq_needed off_limit $acq_off_limit on_cycles $acq_on \
        tref $tref tmax $tmax_acq wave acq]]
    set acq_started [clock seconds]
    set acq_run [spicerun::start $dir acq $deck]
    set acq_minutes_before [minutes_since $started]
}

if {[catch {

# ======================================================================
# Settled control of the transistor loop, with the control held
# ======================================================================

# Started off its settled state, the closed transistor loop rings for
# about 15 cycles and then drifts with its slow time constant of about 75
# cycles, so the settled state is found with the loop open at the control
# (see the settings). The pump's common-mode feedback holds the common
# mode below vdd/2 (0.893 V at tt, 0.847 V at ss_hot), and the ring's
# phase moves with it, so the common mode is solved for as well.
set started [clock milliseconds]

# Held runs from one start-up run, all at once. Each case is a key and its
# differential control, common mode and placement; each result holds
# those with the differential and common-mode charge a cycle, the first
# edge's offset, the steady offset and the spread of the offsets read.
# A case whose fourth item is 1 runs to its first reference cycle only
# and gives the first edge's offset alone (the placement's run d).
proc held_round {tag cases lead cycles {limit 0}} {
    global dir tref last_start limit_cycles
    lassign [lindex $cases 1] vd common phase
    set start [start_up ${tag} [control_state $common $vd] $phase 2]
    set last_start $start
    set runs [dict create]
    set decks [dict create]
    set round_started [clock milliseconds]
    foreach {key case} $cases {
        lassign $case case_vd case_cm case_phase first_only
        set state [control_state $case_cm $case_vd]
        set case_start [dict replace $start state [dict merge [dict get $start state] $state]]
        if {$first_only eq "1"} {
            set run [loop_setting ${tag}_$key $case_start $case_phase 0 1 0 1]
        } else {
            set run [loop_setting ${tag}_$key $case_start $case_phase $lead $cycles 0 1]
        }
        dict set runs $key $run
        dict set decks ${tag}_$key [spicerun::loop_deck [dict get $run setting]]
    }
    # Operating points seeded, the seed copies side by side first
    # (spicerun::run_seeded_all): at ff_cold two coarse decks on the folded
    # extraction failed gmin and source stepping with the ring's first
    # stage held by .ic, and sat over 15 minutes in the transient
    # operating point. A deck whose operating point fails the first way
    # runs again the other way.
    spicerun::run_seeded_all $dir $decks
    log_time $tag [expr {[dict get $runs [lindex $cases 0] t_stop] / $tref}] \
        [expr {([clock milliseconds] - $round_started) / 1000.0}]

    set results [dict create]
    foreach {key case} $cases {
        lassign $case case_vd case_cm case_phase first_only
        set run  [dict get $runs $key]
        dict set run wave [measure::read_columns [file join $dir ${tag}_$key.txt]]
        set wave [dict get $run wave]
        set from [dict get $run from]
        if {$first_only eq "1"} {
            set first [lindex [offsets_from $wave [dict get $run t_first] 1] 0]
            puts [format "held: %s run %s, control %.3f mV, common mode %.4f V, placed %+.2f ps, first edge %+.2f ps (first cycle only)" \
                $tag $key [expr {$case_vd * 1e3}] $case_cm [expr {$case_phase * 1e12}] [expr {$first * 1e12}]]
            dict set results $key [dict create vd $case_vd cm $case_cm phase $case_phase first $first]
            continue
        }
        set qd   [mean [held_charges $run ipump $from $cycles]]
        set qc   [mean [held_charges $run icm $from $cycles]]
        set read [format "%+.3f and %+.3f fC read" [expr {$qd * 1e15}] [expr {$qc * 1e15}]]

        # The pump's common-mode feedback settles by a fixed ratio a
        # cycle, about 0.73 at tt and 0.8 at ss_hot, and its charge is
        # still some fC from its limit in the cycles read, so both charges
        # are taken at the limit of that settling
        # A run whose common-mode charge is still settling at the top
        # ratio has no limit to read (at ss_hot a held run 3 mV inside the
        # hold range's edge), and counts as not locked
        set settled 1
        if {$limit} {
            set tail [expr {[dict get $run t_first] + ($lead + $cycles - $limit_cycles - 0.5) * $tref}]
            if {[catch {measure::geometric_limit [held_charges $run icm $tail $limit_cycles]} found options]} {
                if {[dict get $options -errorcode] ne {MEASURE SETTLING}} {
                    return -options $options $found
                }
                set settled 0
                append read ", still settling, no limit"
            } else {
                lassign $found qc ratio
                lassign [measure::geometric_limit [held_charges $run ipump $tail $limit_cycles] $ratio] qd
                append read [format ", limits at ratio %.3f" $ratio]
            }
        }
        set offsets [offsets_from $wave $from $cycles]
        set steady  [mean $offsets]
        set spread  [expr {[tcl::mathfunc::max {*}$offsets] - [tcl::mathfunc::min {*}$offsets]}]
        set first   [lindex [offsets_from $wave [dict get $run t_first] 1] 0]
        puts [format "held: %s run %s, control %.3f mV, common mode %.4f V, placed %+.2f ps, pump %+.3f fC differential and %+.3f fC common mode a cycle (%s), first edge %+.2f ps, steady offset %+.2f ps, spread %.2f ps" \
            $tag $key [expr {$case_vd * 1e3}] $case_cm [expr {$case_phase * 1e12}] \
            [expr {$qd * 1e15}] [expr {$qc * 1e15}] $read [expr {$first * 1e12}] \
            [expr {$steady * 1e12}] [expr {$spread * 1e12}]]
        dict set results $key [dict create vd $case_vd cm $case_cm phase $case_phase \
            qd $qd qc $qc first $first steady $steady spread $spread settled $settled]
    }
    return $results
}

# Coarse rounds: the preset can lie outside the injection's hold range
# with the detector running (at ss_hot the state lay about 14 mV below
# it, at ff_cold about 25 mV above), so five short runs spread over the
# differential control find a locked start. A run locked with fb near
# half an output period from refr holds the ring's other polarity, and
# at ff_cold three of the first round's runs did so. Between two locked
# runs whose charges differ in sign the start is interpolated.
set vd     [expr {2.0 * $vcp_preset - $vdd}]
set common [expr {$vdd / 2.0}]
set phase  0.0
set locked {}
set moves  $coarse_moves
for {set coarse_round 0} {$coarse_round < $coarse_rounds && ![llength $locked]} {incr coarse_round} {
    set cases {}
    foreach key {a b c d e} move $moves {
        lappend cases $key [list [expr {$vd + $move}] $common $phase]
    }
    set coarse [held_round held_coarse_$coarse_round $cases $coarse_lead $coarse_cycles]
    set total 0.0
    dict for {key result} $coarse {
        set total [expr {$total + [dict get $result qd]}]
        if {[dict get $result spread] <= $solve_spread && abs([dict get $result steady]) <= $coarse_offset} {
            lappend locked [list [dict get $result vd] [dict get $result qd]]
        }
    }

    # none locked: the next round goes the way the charge points
    set shift [expr {$coarse_shift * ($total > 0 ? 1 : -1)}]
    set moves [lmap move $moves {expr {$move + $shift}}]
}
if {![llength $locked]} {
    fail "none of the coarse held runs locked within $coarse_rounds rounds"
}
set locked [lsort -real -index 0 $locked]
set best [lindex [lsort -real -command {apply {{x y} {expr {abs([lindex $x 1]) < abs([lindex $y 1]) ? -1 : 1}}}} $locked] 0]
set vd [lindex $best 0]
foreach low [lrange $locked 0 end-1] high [lrange $locked 1 end] {
    lassign $low v0 q0
    lassign $high v1 q1
    if {$q0 * $q1 <= 0 && $q0 != $q1} {
        set vd [expr {$v0 - $q0 * ($v1 - $v0) / ($q1 - $q0)}]
    }
}
puts [format "held: coarse start at control %.3f mV after %d rounds, %d runs locked" [expr {$vd * 1e3}] $coarse_round [llength $locked]]

# Fine rounds
set rounds  0
set solved  0
set good    {}
set slope   {}
array set cm_slope {}
set steady_new 0.0
while {$rounds < $solve_rounds && !$solved} {
    # Runs c and d only until a round has given both slopes
    set reuse [expr {[array size cm_slope] == 4 && $slope ne {}}]
    set cases [list \
        a [list $vd $common $phase] \
        b [list [expr {$vd + $solve_dv}] $common $phase] \
        e [list [expr {$vd - $solve_dv}] $common $phase]]
    if {!$reuse} {
        lappend cases \
            c [list $vd [expr {$common + $solve_dc}] $phase] \
            d [list $vd $common [expr {$phase + $solve_dp}] 1]
    }
    set points [held_round held_$rounds $cases $solve_lead $solve_cycles 1]

    # A run is locked when its offsets stay within solve_spread over the
    # cycles read and near refr, not near the other polarity, and its
    # charges have a limit
    set locked [dict create]
    dict for {key result} $points {
        if {![dict exists $result steady]} continue
        dict set locked $key [expr {[dict get $result spread] <= $solve_spread
            && abs([dict get $result steady]) <= $coarse_offset
            && [dict get $result settled]}]
    }
    set sides [lmap key {b e} { if {![dict get $locked $key]} continue; set key }]
    if {![dict get $locked a] || (!$reuse && ![dict get $locked c]) || ![llength $sides]} {
        set names [join [lmap key {a b e c} {
            if {![dict exists $locked $key] || [dict get $locked $key]} continue
            format held_%d_%s $rounds $key
        }] {, }]
        if {$good eq {}} {
            fail "the held runs $names did not lock at the coarse start"
        }
        lassign $good vd_good cm_good phase_good
        puts [format "held: round %d: %s did not lock, back halfway to the last locked round" $rounds $names]
        set vd     [expr {($vd + $vd_good) / 2.0}]
        set common [expr {($common + $cm_good) / 2.0}]
        set phase  $phase_good
        incr rounds
        continue
    }
    set good [list $vd $common $phase]

    # Each quantity about a: a parabola in the control through a, b and e
    # (a line where one of them is not locked), and a line in the common
    # mode through a and c (measure::held_surface). A round without c
    # takes the common mode's slope of the last round that ran it, so its
    # zero is a chord step: the slope only sets how fast the rounds reach
    # the zero, which a's own charges place.
    foreach quantity {qd qc first steady} {
        set run_a [list $vd $common [dict get $points a $quantity]]
        if {$reuse} {
            set run_c [list $vd [expr {$common + $solve_dc}] \
                [expr {[dict get $points a $quantity] + $cm_slope($quantity) * $solve_dc}]]
        } else {
            set run_c [list $vd [dict get $points c cm] [dict get $points c $quantity]]
        }
        set beside [lmap key $sides {
            list [dict get $points $key vd] $common [dict get $points $key $quantity]
        }]
        set surface($quantity) [measure::held_surface $run_a $beside $run_c]
        set cm_slope($quantity) [lindex $surface($quantity) 5]
    }
    lassign [measure::held_zero $surface(qd) $surface(qc)] vd_zero cm_zero
    set reach_vd [expr {$solve_move * abs($solve_dv)}]
    set reach_cm [expr {$solve_move * abs($solve_dc)}]
    set solved [expr {abs($vd_zero - $vd) <= $solve_near * abs($solve_dv)
        && abs($cm_zero - $common) <= $solve_near * abs($solve_dc)}]
    set vd_new [expr {min(max($vd_zero, $vd - $reach_vd), $vd + $reach_vd)}]
    set cm_new [expr {min(max($cm_zero, $common - $reach_cm), $common + $reach_cm)}]

    # first edge against the steady offset: the placement moves the first
    # edge by what a and d show, or by the last round's slope where d did
    # not run. Run d holds a's controls with the reference placed later,
    # so it runs only to its first edge: in the sign-off run of commit
    # fb918bc its whole run read a's charges and steady offset to the last
    # digit at each corner, for about 18 processor minutes of the three.
    if {[dict exists $points d]} {
        set slope [expr {([dict get $points d first] - [dict get $points a first]) / $solve_dp}]
        if {$slope <= 0.05} {
            fail [format "the first edge moved by %.2f of the placement's move in the held runs" $slope]
        }
    } elseif {$slope eq {}} {
        fail "round $rounds ran no placement run d, and no earlier round gave the placement's slope"
    }
    set first_new  [measure::held_value $surface(first) $vd_new $cm_new]
    set steady_new [measure::held_value $surface(steady) $vd_new $cm_new]
    set phase_new  [expr {$phase + ($steady_new - $first_new) / $slope}]
    # the centre itself, placed the same way, for rounds that end unsolved
    set centre [list $vd $common \
        [expr {$phase + ([dict get $points a steady] - [dict get $points a first]) / $slope}] \
        [dict get $points a steady]]
    puts [format "held: round %d solved control %.3f mV, common mode %.4f V (zero at %.3f mV, %.4f V, through %s), placed %+.2f ps, steady offset %+.2f ps, first edge moves %.3f of the placement" \
        $rounds [expr {$vd_new * 1e3}] $cm_new [expr {$vd_zero * 1e3}] $cm_zero \
        [join [list a {*}$sides [expr {$reuse ? "an earlier round's c and d slopes" : "c"}]] {, }] [expr {$phase_new * 1e12}] [expr {$steady_new * 1e12}] $slope]
    set vd $vd_new
    set common $cm_new
    set phase $phase_new
    incr rounds
}
# Rounds that end unsolved leave the measured run at the centre of the
# last round whose centre locked, placed by its own first edge and steady
# offset, rather than at that round's zero. At ss_hot the zero lies at
# the edge of the injection's hold range: the third round's zero
# (29.116 mV, where its run 3 mV lower had not locked) slipped the
# measured run by one output edge (loop bench at ss_hot, extracted pfdcp,
# 2026-12-25), while that round's centre (31.693 mV) held with -3.6 fC a
# cycle.
if {!$solved && [info exists centre]} {
    lassign $centre vd common phase steady_new
    puts [format "held: no round solved; the measured run starts at the last locked centre, control %.3f mV, common mode %.4f V, placed %+.2f ps, steady offset %+.2f ps" \
        [expr {$vd * 1e3}] $common [expr {$phase * 1e12}] [expr {$steady_new * 1e12}]]
}
puts "settled_vd_mv = [format %.3f [expr {$vd * 1e3}]]"
puts "settled_common_v = [format %.4f $common]"
puts "settled_placed_ps = [format %.2f [expr {$phase * 1e12}]]"
puts "settled_null_ps = [format %.2f [expr {$steady_new * 1e12}]]"
puts "settled_solve_rounds = $rounds"
puts "settled_solve_minutes = [format %.2f [minutes_since $started]]"
if {!$solved} {
    puts stderr "loop: the held runs' zero lay beyond $solve_near of a move, or the runs did not lock, in each of $solve_rounds rounds; the measured run starts from the last locked centre"
}

# ======================================================================
# Settled run on transistors, then the step
# ======================================================================

set started [clock milliseconds]
set state [control_state $common $vd]
set settled_start [dict replace $last_start state [dict merge [dict get $last_start state] $state]]
set probe [loop_setting settled $settled_start $phase $settled_lead $settled_cycles $after_cycles]
set release [expr {[dict get $probe from] - $release_before}]
set run [loop_setting settled $settled_start $phase $settled_lead $settled_cycles $after_cycles 1 $release]
spicerun::run_seeded $dir settled [spicerun::loop_deck [dict get $run setting]]
log_time settled [expr {[dict get $run t_stop] / $tref}] [expr {([clock milliseconds] - $started) / 1000.0}]
dict set run wave [measure::read_columns [file join $dir settled.txt]]
set wave   [dict get $run wave]
set from   [dict get $run from]
set t_step [dict get $run t_step]
set refs   [edges_of $wave refpfd]
set fbs    [edges_of $wave fb]
set outs   [edges_of $wave clk_out]
set closed [lrange $refs [measure::count_before $refs $release] end]

set before  [measure::count_before $refs $t_step]
set from_r  [lindex $refs [expr {$before - 1 - $settled_cycles}]]
set to_r    [lindex $refs [expr {$before - 1}]]
set error   [measure::phase_error $refs $fbs $t_step $settled_cycles]
set spur    [measure::spur_dbc $outs $fref $from_r $to_r]
set power   [spicerun::mean_power [dict get $wave time] [dict get $wave isupply] $vdd $from_r $to_r]
set disp    [measure::edge_displacement $outs $fref $n $from_r $settled_cycles]
set offsets [offsets_from $wave $from $settled_cycles]
set drift   [measure::offset_drift $offsets $drift_ends]
set lock    [measure::lock_cycles $closed $fbs $outs $n $t_step]
set response [measure::output_phase $outs $fref $n $from [expr {$settled_cycles + 1 + $after_cycles}]]

puts "lock_cycles = $lock"
puts "phase_error_ps = [format %.2f [expr {[dict get $error magnitude] * 1e12}]]"
puts "settled_phase_error_signed_ps = [format %.2f [expr {[dict get $error mean] * 1e12}]]"
puts "spur_dbc = [format %.2f $spur]"
puts "power_mw = [format %.3f [expr {$power * 1e3}]]"
puts "offset_drift_ps = [format %.2f [expr {$drift * 1e12}]]"
puts "settled_offsets_ps = [join [lmap offset $offsets {format %+.2f [expr {$offset * 1e12}]}] { }]"
puts "settled_edge_disp_ps = [format %.2f [expr {[dict get $disp magnitude] * 1e12}]]"
puts "settled_edge_disp_index = [dict get $disp index]"
puts "settled_minutes = [format %.2f [minutes_since $started]]"

# ======================================================================
# Model: its fit, its settling from the presets, and the step
# ======================================================================

set started [clock milliseconds]
fit_join
set params [model::read_params [file join $fit_dir model_params.txt]]
puts "model_fit_minutes = [format %.2f [minutes_since $fit_started]]"
puts "model_fit_wait_minutes = [format %.2f [minutes_since $started]]"
set charge [mean [edge_charges $run $from $settled_cycles]]
puts "settled_charge_error_ps = [format %.2f [expr {$charge * 1e12}]]"

# The model's reference rises at t = 0, and its phase error is positive
# with fb early, the opposite sign to the transistor offsets here.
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
set model_vd [expr {[dict get $model_state vcp] - [dict get $model_state vcn]}]

puts "model_settled_vcp_v = [format %.4f [dict get $model_state vcp]]"
puts "model_settled_vcn_v = [format %.4f [dict get $model_state vcn]]"
puts "model_settled_vd_mv = [format %.3f [expr {$model_vd * 1e3}]]"
puts "model_settled_phase_ps = [format %.2f [expr {-$model_error * 1e12}]]"
puts "model_tau_cycles = [format %.1f $tau]"
puts "model_time_constants = [format %.2f $constants]"
puts "model_minutes = [format %.2f [minutes_since $started]]"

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
# Acquisition run's figures, with ILCM_LOOP_ACQ=1
# ======================================================================

if {$with_acq} {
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

    puts "acq_lock_cycles = $lock"
    puts "acq_window_cycles = $window"
    puts "acq_cycles_off = $acq_off"
    puts "acq_cycles_on = $acq_on"
    puts "acq_minutes = [format %.2f [expr {$acq_minutes_before + $acq_seconds / 60.0}]]"
    if {$window < 1} {
        fail "pwin was high at the last falling reference edge before injection turned on"
    }
}
puts "loop_minutes = [format %.2f [minutes_since $bench_started]]"

# The align bench's figures, once it ends. A failed align bench leaves
# its rows without a figure and this bench's own figures standing.
set align_failed [catch {close $align_pipe} message]
set align_pipe {}
set in [open [file join $align_dir align.out]]
puts -nonewline [read $in]
close $in
if {$align_failed} {
    puts stderr "loop: the align bench failed (see [file join $align_dir align.log]): $message"
}
puts "bench_minutes = [format %.2f [minutes_since $bench_started]]"
