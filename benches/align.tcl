# ----------------------------------------------------------------------
# align.tcl  injection instant against the replica path
# ----------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl measure.tcl]
source [file join $root tcl spicerun.tcl]
source [file join $root tcl tuning.tcl]
source [file join $root tcl inject.tcl]

# The runs of each N follow one another, and at ss_hot they end the
# sign-off's spec group, so they take the run slots' priority queue with
# the loop bench's own runs. In the clean-clone CI run of commit fb918bc,
# on the general queue, the chain at ss_hot and N = 16 took 130 minutes
# for about 65 minutes of processor time, and its first tuning runs
# waited 16 minutes for a slot.
set spicerun::priority 1

set dir  $::env(SIGNOFF_DIR)
set vdd  $::env(SIGNOFF_VDD)
set temp $::env(SIGNOFF_TEMP)
set models {}
if {[info exists ::env(ILCM_MODEL_BLOCKS)]} { set models $::env(ILCM_MODEL_BLOCKS) }

# One process for each N
# The three settings share nothing but the corner, so each runs in its own
# folder at the same time, and this process only gathers what they print.
set settings {12 {0 0} 14 {0 1} 16 {1 0}}
if {![info exists ::env(ALIGN_N)]} {
    set script [file normalize [info script]]
    set pipes {}
    foreach {n nsel} $settings {
        file mkdir [file join $dir n$n]
        set ::env(ALIGN_N) $n
        set ::env(SIGNOFF_DIR) [file join $dir n$n]
        lappend pipes $n [open |[list tclsh $script 2>@1] r]
    }
    # Started by another bench (the loop bench runs this one beside its
    # own runs), the process named in ALIGN_PARENT is looked for every
    # five seconds, and once it has gone the three runs are stopped
    proc watch_parent {parent pipes} {
        if {[catch {exec kill -0 $parent}]} {
            foreach {n pipe} $pipes {
                catch {spicerun::stop [list $::dir n$n $pipe]}
            }
            puts stderr "align: the bench that started this one ($parent) has gone, so the runs stop"
            exit 1
        }
        after 5000 [list watch_parent $parent $pipes]
    }
    proc gather {n pipe} {
        append ::text($n) [read $pipe]
        if {[eof $pipe]} {
            fileevent $pipe readable {}
            fconfigure $pipe -blocking 1
            if {[catch {close $pipe} message]} {
                set ::failure($n) $message
            }
            incr ::running -1
        }
    }
    set running 0
    foreach {n pipe} $pipes {
        set text($n) {}
        fconfigure $pipe -blocking 0
        fileevent $pipe readable [list gather $n $pipe]
        incr running
    }
    if {[info exists ::env(ALIGN_PARENT)]} {
        watch_parent $::env(ALIGN_PARENT) $pipes
    }
    while {$running > 0} {
        vwait running
    }
    set failed 0
    foreach {n pipe} $pipes {
        puts -nonewline $text($n)
        if {[info exists failure($n)]} {
            puts stderr "align: N = $n failed: $failure($n)"
            set failed 1
        }
    }
    exit $failed
}
set only $::env(ALIGN_N)

# Run length
# Where the injection is weak (ff, 1.71 V and 125 C) the ring closes only a
# fifth to a third of its distance to the grid each reference cycle, and
# after 16 cycles the settled cycles still move by several picoseconds a
# cycle. A run whose settled cycles drift by more than drift_most is run
# again to cycles_most, with its tuning checked over the later window.
set fref        50e6
set tref        [expr {1.0 / $fref}]
set t_first     40e-9
set cycles      16
set cycles_most 48
set settled     5
set drift_most  1e-12

# The loaded ring creeps for a few hundred nanoseconds after start-up, so
# the tuning is refined and checked over the same window as the settled
# cycles, at the same largest step as the locked run.
proc tuning_window {cycles tmax} {
    global t_first tref settled
    list [expr {$t_first + ($cycles - $settled - 1) * $tref}] \
        [expr {$t_first + ($cycles - 0.25) * $tref}] $tmax
}

# Local tuning line
# The preset's gain is a chord over 150 mV at a 20 ps step. At tt, N = 12
# it was half the slope near the preset, so one step on it left the ring
# 0.35% off. Two copies 20 mV either side of the preset, run together to
# 100 ns at the locked run's step, give the slope and the level instead.
set span      0.02
set line_from 50e-9
set line_to   100e-9

# Seeded operating points
# At ss and -40 C the tuning and align decks failed gmin and source
# stepping and fell back to a transient operating point, which drops the
# stage-1 .ic.
set tuning::seeded 1

# Tuning check and locked run
# The tuning is checked over the window of the locked run's settled
# cycles. Where it is off by more than tolerance, one secant step gives a
# new vcp, and the locked run there starts beside the check of that vcp,
# which takes the better of the two. In the clean-clone CI run of commit
# fb918bc the new vcp was the better in all twelve checks, one after
# another then; where it is not, the locked run is made again at the
# first. Returns the vcp and its frequency over the window.
set tolerance 1e-4
proc locked_run {n nsel band vcp gain cycles} {
    global dir target vdd temp models tmax t_first tref tolerance
    set window [tuning_window $cycles $tmax]
    set f [tuning::frequency $dir $band $vcp $vdd $temp $models $nsel $window]
    set name align_${n}_$cycles
    set setting [dict create n $n nsel $nsel band $band vcp $vcp vdd $vdd temp $temp \
        models $models t_first $t_first tref $tref cycles $cycles tmax $tmax]
    if {abs($f / $target - 1.0) > $tolerance} {
        set next [expr {$vcp + ($target - $f) / $gain}]
        set check tune_${band}_[format %.4f $next]_window
        spicerun::run_seeded_all $dir [dict create \
            $check [spicerun::tuning_deck $band $next $vdd $temp $models $nsel $window] \
            $name [spicerun::align_deck [dict replace $setting vcp $next]]]
        file rename -force [file join $dir align.txt] [file join $dir $name.txt]
        set f_next [tuning::window_result $dir $check $vdd $window]
        if {abs($f_next - $target) < abs($f - $target)} {
            return [list $next $f_next]
        }
        puts stderr "align: N = $n, the tuning at vcp [format %.4f $next] is further off than at\
            [format %.4f $vcp], so the locked run is made again there"
    }
    spicerun::run_seeded $dir $name [spicerun::align_deck $setting]
    file rename -force [file join $dir align.txt] [file join $dir $name.txt]
    list $vcp $f
}

foreach {n nsel} $settings {
    if {$n != $only} continue
    set target [expr {$n * $fref}]
    set tmax   [expr {1.0 / $target / 200.0}]
    lassign [tuning::preset $dir $target $vdd $temp $models $nsel] band vcp gain

    set vcps [list [expr {$vcp - $span}] [expr {$vcp + $span}]]
    lassign [tuning::sweep $dir $band $vcps $vdd $temp $models $nsel \
        [list $line_from $line_to $tmax]] f_low f_high
    set gain [expr {($f_high - $f_low) / (2.0 * $span)}]
    if {$gain <= 0} {
        error "ring frequency does not rise with vcp at band $band"
    }
    set vcp [expr {$vcp + ($target - ($f_low + $f_high) / 2.0) / $gain}]
    lassign [locked_run $n $nsel $band $vcp $gain $cycles] vcp f_tuned

    set level [expr {$vdd / 2.0}]
    set half  [expr {0.5 / $target}]
    while 1 {
        set name align_${n}_$cycles
        set wave [measure::read_columns [file join $dir $name.txt]]
        set time [dict get $wave time]
        set refs [measure::crossings $time [dict get $wave refpfd] $level rise]
        set fbs  [measure::crossings $time [dict get $wave fbout] $level rise]
        set offsets [lrange [measure::phase_offsets $refs $fbs] end-[expr {$settled - 1}] end]

        # Distance from the half-period grid
        # The divider may count any injected edge, and a differential short
        # pulls either polarity. Each cycle is folded on its own, so that a
        # slip inside the window shows as spread rather than averaging to a
        # false offset.
        set residuals [lmap offset $offsets {expr {$offset - round($offset / $half) * $half}}]
        set drift [measure::offset_drift $residuals 2]
        if {abs($drift) <= $drift_most || $cycles >= $cycles_most} break
        set mean [expr {[tcl::mathop::+ {*}$residuals] / double([llength $residuals])}]
        puts stderr "align: N = $n reads [format %.2f [expr {$mean * 1e12}]] ps and drifts\
            [format %.2f [expr {$drift * 1e12}]] ps over its settled cycles at $cycles cycles,\
            run again to $cycles_most"
        set cycles $cycles_most
        lassign [locked_run $n $nsel $band $vcp $gain $cycles] vcp f_tuned
    }
    set mean [expr {[tcl::mathop::+ {*}$residuals] / double([llength $residuals])}]
    set spread [expr {[tcl::mathfunc::max {*}$residuals] - [tcl::mathfunc::min {*}$residuals]}]

    # Output edges against a uniform grid
    set inputs [measure::crossings $time [dict get $wave refin] $level rise]
    set inputs [lrange $inputs end-$settled end]
    set outs [measure::crossings $time [dict get $wave clkout] $level rise]
    set displacement [inject::edge_displacement $inputs $outs $n $tref]

    # Replica delay, reference pin to refr
    set delays [lrange [measure::phase_offsets $inputs $refs] 1 end]
    set delay [expr {[tcl::mathop::+ {*}$delays] / double([llength $delays])}]

    puts "align_${n}_ps = [format %.2f [expr {$mean * 1e12}]]"
    puts "align_${n}_spread_ps = [format %.2f [expr {$spread * 1e12}]]"
    puts "align_${n}_drift_ps = [format %.2f [expr {$drift * 1e12}]]"
    puts "align_${n}_cycles = $cycles"
    puts "align_${n}_edge_disp_ps = [format %.2f [expr {[inject::largest $displacement] * 1e12}]]"
    puts "align_${n}_tuning_pct = [format %.3f [expr {($f_tuned / $target - 1.0) * 100.0}]]"
    puts "align_${n}_band = $band"
    puts "align_${n}_replica_ps = [format %.2f [expr {$delay * 1e12}]]"

    # An unsettled figure is no measurement
    if {abs($drift) > $drift_most} {
        error "align: N = $n still drifts [format %.2f [expr {$drift * 1e12}]] ps over its settled\
            cycles after $cycles cycles"
    }
}
