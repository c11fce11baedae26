# ----------------------------------------------------------------------
# test_spicerun.tcl  ngspice runs started side by side
# ----------------------------------------------------------------------

source [file join $root tcl spicerun.tcl]

# A divider that prints its tap voltage, and a deck that ngspice rejects
proc divider_deck {volts} {
    join [list "* divider" "v1 a 0 $volts" "r1 a b 1k" "r2 b 0 1k" \
        ".control" "op" "echo tap = \$&v(b)" ".endc" ".end"] \n
}

test spicerun_side_by_side {
    set dir [file join [pwd] build tests spicerun]
    file delete -force $dir
    file mkdir $dir
    set first  [spicerun::start $dir first [divider_deck 1.0]]
    set second [spicerun::start $dir second [divider_deck 3.0]]
    # finished in the other order from their start
    near second [dict get [spicerun::finish $second] tap] 1.5 1e-9
    near first  [dict get [spicerun::finish $first] tap] 0.5 1e-9
    near alone  [dict get [spicerun::run $dir alone [divider_deck 2.0]] tap] 1.0 1e-9
}

# A shell with a sleeping child, found below it and gone after stop
test spicerun_descendants {
    set channel [open |[list sh -c {sleep 30; true}] w]
    set shell [pid $channel]
    after 300
    set below [spicerun::descendants $shell]
    same children [llength $below] 1
    same stopped [spicerun::stop [list [pwd] shell $channel]] shell
    raises {*} [list exec kill -0 [lindex $below 0]]
}

# Three commands on two slots: never more than two run at once, and the
# third starts as soon as one of the first two ends
test spicerun_slots_bound_runs {
    set dir [file join [pwd] build tests slots]
    file delete -force $dir
    file mkdir $dir
    set log [file join $dir log]
    set channels {}
    foreach k {1 2 3} {
        lappend channels [open |[list sh -c $spicerun::slot_script sh $dir queue 2 2 g$k 64 ngspice \
            sh -c "echo start >> $log; sleep 1; echo end >> $log"] w]
    }
    foreach channel $channels { close $channel }
    set running 0
    set most 0
    set in [open $log]
    foreach line [split [string trim [read $in]] \n] {
        incr running [expr {$line eq "start" ? 1 : -1}]
        set most [expr {max($most, $running)}]
    }
    close $in
    same most $most 2
    same ended $running 0
}

# One command through the slot script that logs its label; returns the
# milliseconds until it ended
proc slot_run {dir queue usable total group cores name label log} {
    set started [clock milliseconds]
    set channel [open |[list sh -c $spicerun::slot_script sh $dir $queue $usable $total $group \
        $cores $name sh -c "echo $label >> $log"] w]
    close $channel
    expr {[clock milliseconds] - $started}
}

# Two long commands hold the two lower of three slots; a command on the
# priority queue that may take all three starts at once, and one on the
# other queue that may take two waits for the first to end
test spicerun_slots_priority {
    set dir [file join [pwd] build tests slots_priority]
    file delete -force $dir
    file mkdir $dir
    set log [file join $dir log]
    set long {}
    foreach k {1 2} {
        lappend long [open |[list sh -c $spicerun::slot_script sh $dir queue 2 3 long 64 ngspice \
            sh -c "echo long >> $log; sleep 2; echo long_end >> $log"] w]
    }
    after 500
    set waited [slot_run $dir queue_priority 3 3 loop 64 ngspice priority $log]
    slot_run $dir queue 2 3 general 64 ngspice general $log
    foreach channel $long { close $channel }
    set in [open $log]
    set lines [split [string trim [read $in]] \n]
    close $in
    same priority_before_end [expr {[lsearch $lines priority] < [lsearch $lines long_end]}] 1
    same general_after_end [expr {[lsearch $lines general] > [lsearch $lines long_end]}] 1
    same quick [expr {$waited < 1000}] 1
}

# The queue that spicerun::slotted names: the general one by default, the
# priority one only while this process sets priority; the group comes last
test spicerun_slotted_queue {
    same default_queue [lindex [spicerun::slotted /a/b] 5] queue
    same group [lindex [spicerun::slotted /a/b] 8] /a/b
    set spicerun::priority 1
    set chosen [lindex [spicerun::slotted /a/b] 5]
    set spicerun::priority 2
    set top [lindex [spicerun::slotted /a/b] 5]
    set spicerun::priority 0
    same priority_queue $chosen queue_priority
    same top_queue $top queue_top
}

# Group a holds both slots of folder name, one for 1.3 s and one for 3 s;
# after 0.5 s and 0.8 s the two runs of later ({queue group label} each)
# ask for a slot. A waiting run looks once a second, so the first of them
# looks first after the slot frees, and the second goes first only by
# its queue's rule. Returns the log's lines, in the order the runs
# started.
proc slots_two_later {name later} {
    set dir [file join [pwd] build tests $name]
    file delete -force $dir
    file mkdir $dir
    set log [file join $dir log]
    set channels {}
    foreach wait {1.3 3} {
        lappend channels [open |[list sh -c $spicerun::slot_script sh $dir queue 2 2 a 64 ngspice \
            sh -c "echo a_long >> $log; sleep $wait; echo a_long_end >> $log"] w]
    }
    foreach {pause run} [list 500 [lindex $later 0] 300 [lindex $later 1]] {
        after $pause
        lassign $run queue group label
        lappend channels [open |[list sh -c $spicerun::slot_script sh $dir $queue 2 2 $group 64 ngspice \
            sh -c "echo $label >> $log"] w]
    }
    foreach channel $channels { close $channel }
    set in [open $log]
    set lines [split [string trim [read $in]] \n]
    close $in
    return $lines
}

# A run of group b, which holds no slot, waits on queue_first; a run on
# queue_top that asks later takes the first slot that frees before it
test spicerun_slots_top_queue {
    set lines [slots_two_later slots_top {{queue b b_first} {queue_top c c_top}}]
    same c_after_end [expr {[lsearch $lines c_top] > [lsearch $lines a_long_end]}] 1
    same c_before_b [expr {[lsearch $lines c_top] < [lsearch $lines b_first]}] 1
}

# A third run of group a waits; a run of group b, which holds none, asks
# later but takes the first slot that frees, and a's third run starts
# after it, before a's second run ends
test spicerun_slots_first_group {
    set lines [slots_two_later slots_first {{queue a a_third} {queue b b_first}}]
    same b_after_end [expr {[lsearch $lines b_first] > [lsearch $lines a_long_end]}] 1
    same b_before_third [expr {[lsearch $lines b_first] < [lsearch $lines a_third]}] 1
    same third_before_last_end [expr {[lsearch $lines a_third] < [lindex [lsearch -all $lines a_long_end] end]}] 1
}

# A run of group b, which holds no slot, waits on queue_first; a run on
# the priority queue that asks later takes the first slot that frees
test spicerun_slots_priority_first {
    set lines [slots_two_later slots_before_first {{queue b b_first} {queue_priority c c_priority}}]
    same c_after_end [expr {[lsearch $lines c_priority] > [lsearch $lines a_long_end]}] 1
    same c_before_b [expr {[lsearch $lines c_priority] < [lsearch $lines b_first]}] 1
}

# With a free slot, a run on the priority queue waits while as many
# processes of the counted name run as there are cores; a run on
# queue_top does not
test spicerun_slots_busy_cores {
    set dir [file join [pwd] build tests slots_busy]
    file delete -force $dir
    file mkdir $dir
    set log [file join $dir log]
    set fake [file join $dir slotsbusytest]
    file copy [lindex [auto_execok sleep] 0] $fake
    set busy [open |[list $fake 2] r]
    after 300
    set top_waited [slot_run $dir queue_top 2 2 top 1 slotsbusytest top $log]
    set priority_waited [expr {$top_waited + [slot_run $dir queue_priority 2 2 loop 1 slotsbusytest priority $log]}]
    close $busy
    same top_quick [expr {$top_waited < 1000}] 1
    same priority_after_busy [expr {$priority_waited > 1200}] 1
    set in [open $log]
    same both [split [string trim [read $in]] \n] {top priority}
    close $in
}

test spicerun_slot_count {
    set dir [file join [pwd] build tests spicerun]
    file mkdir $dir
    set path [file join $dir meminfo]
    foreach {kb cores slots} {24000000 8 10 24000000 32 18 4000000 8 3 1000000 8 2 24000000 1 3} {
        set out [open $path w]
        puts $out "MemFree:         1000 kB\nMemTotal:       $kb kB"
        close $out
        same slots_${kb}_$cores [spicerun::slot_count $path $cores] $slots
    }
    set cores [exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc]
    same slots_nproc [spicerun::slot_count $path] [expr {max(2, min($cores + 2, 18))}]
    set ::env(OMP_NUM_THREADS) 1
    same slots_nproc_one_thread [spicerun::slot_count $path] [expr {max(2, min($cores + 2, 18))}]
    raises {*not a number of cores*} {spicerun::slot_count $path 0}
    raises {*not a number of cores*} {spicerun::slot_count $path eight}
    set out [open $path w]
    puts $out "MemFree: 1000 kB"
    close $out
    raises {*no MemTotal*} {spicerun::slot_count $path}
    raises {*cannot be read*} {spicerun::slot_count [file join $dir nosuch]}
}

test spicerun_failed_run {
    set dir [file join [pwd] build tests spicerun]
    file mkdir $dir
    set handle [spicerun::start $dir broken "* broken\nx1 a b nosuch\n.control\nop\n.endc\n.end"]
    raises {ngspice*broken*} {spicerun::finish $handle}
}

# A long transient, stopped well before its end
test spicerun_stop {
    set dir [file join [pwd] build tests spicerun]
    file mkdir $dir
    set deck [join [list "* long run" "v1 a 0 sin(0 1 1g)" "r1 a b 1k" "c1 b 0 1p" \
        ".control" "tran 1p 10u" "echo done = 1" ".endc" ".end"] \n]
    set handle [spicerun::start $dir long $deck]
    set process [pid [lindex $handle 2]]
    after 500
    set below [spicerun::descendants $process]
    same stopped [spicerun::stop $handle] long
    raises {*} {exec kill -0 $process}
    foreach child $below {
        raises {*} [list exec kill -0 $child]
    }
    raises {*not a run handle*} {spicerun::stop {a b}}
    raises {*no open channel*} {spicerun::stop $handle}
}

# Seeded operating point: the seed copy carries rshunt and takes the
# deck's .ic as nodesets; the deck itself keeps its .ic and its own
# nodesets, takes a nodeset at the seed's values on every other node but
# the ring's (s1p here), and turns the transient operating point off. The
# other way seeds every node in place of the deck's own nodesets.
test spicerun_seeded_divider {
    set dir [file join [pwd] build tests seeded]
    file delete -force $dir
    file mkdir $dir
    set deck [join [list "* divider" ".temp 27" "v1 a 0 3.0" "r1 a b 1k" "r2 b 0 1k" \
        "r3 a s1p 1k" "r4 s1p 0 2k" "c1 b 0 1p" ".nodeset v(b)=2.9" ".ic v(b)=2.8" \
        ".control" "op" "echo tap = \$&v(b)" ".endc" ".end"] \n]
    near tap [dict get [spicerun::run_seeded $dir divider $deck] tap] 1.5 1e-9
    set voltages [spicerun::raw_voltages [file join $dir divider_seed.raw]]
    near seed_a [dict get $voltages a] 3.0 1e-9
    near seed_b [dict get $voltages b] 1.5 1e-9
    near seed_s1p [dict get $voltages s1p] 2.0 1e-6
    set in [open [file join $dir divider_seed.sp]]
    set seed [read $in]
    close $in
    if {![string match "*rshunt=1e12*" $seed]} { error "seed deck has no rshunt" }
    if {[string match "*.ic *" $seed] || ![string match "*.nodeset v(b)=2.8*" $seed]} {
        error "seed deck kept the .ic or did not take it as a nodeset"
    }
    set in [open [file join $dir divider.sp]]
    set text [read $in]
    close $in
    if {[string match "*rshunt*" $text]} { error "seeded deck kept rshunt" }
    if {![string match "*.nodeset v(b)=2.9*" $text]} { error "seeded deck lost its own nodeset" }
    if {![string match "*.ic v(b)=2.8*" $text]} { error "seeded deck lost its .ic" }
    if {![regexp {(?n)^\.nodeset v\(a\)=3$} $text]} { error "seeded deck lacks the seed's nodeset on a" }
    if {[string match "*v(b)=1.5*" $text] || [string match "*v(s1p)=*" $text]} {
        error "seeded deck took the seed's value on a node of its own lines or of the ring"
    }
    if {![regexp {(?n)^\.control\noptran 1 1 1 0 0 0$} $text]} {
        error "seeded deck does not turn the transient operating point off"
    }
    set every [spicerun::with_seed $dir divider $deck every]
    if {[string match "*v(b)=2.9*" $every] || ![string match "*.ic v(b)=2.8*" $every]} {
        error "the other way kept the deck's own nodeset or lost its .ic"
    }
    if {![string match "*v(s1p)=2*" $every] || ![string match "*v(b)=1.5*" $every]} {
        error "the other way did not seed every node"
    }
    raises {*ring or every*} {spicerun::with_seed $dir divider $deck some}
}

# A seeded deck whose operating point fails is run again the other way,
# and fails where that fails too, with the first try's log kept
test spicerun_seeded_retry {
    set dir [file join [pwd] build tests seeded_retry]
    file delete -force $dir
    file mkdir $dir
    set good [join [list "* good" ".temp 27" "v1 a 0 1" "r1 a 0 1k" \
        ".control" "op" "echo tap = \$&v(a)" ".endc" ".end"] \n]
    set bad [join [list "* diode held at 100 V" ".temp 27" "v1 a 0 100" "d1 a 0 dmod" \
        ".model dmod d is=1e-14" ".control" "op" "echo tap = \$&v(a)" ".endc" ".end"] \n]
    spicerun::run $dir bad_seed [spicerun::seed_copy bad $good]
    raises {*ngspice failed on bad.sp*} {
        spicerun::finish_seeded [spicerun::start $dir bad [spicerun::with_seed $dir bad $bad]] $bad
    }
    if {![file exists [file join $dir bad_ring_free.log]]} { error "the first try's log was not kept" }
    set in [open [file join $dir bad.sp]]
    set text [read $in]
    close $in
    if {![string match "*.nodeset v(a)=1*" $text]} { error "the second try did not seed every node" }
    near good [dict get [spicerun::finish_seeded [spicerun::start $dir good [spicerun::with_seed $dir bad $good]] $good] tap] 1.0 1e-9
}

test spicerun_seeded_errors {
    set dir [file join [pwd] build tests seeded_bad]
    file delete -force $dir
    file mkdir $dir
    raises {*no .temp*} {spicerun::run_seeded $dir bare [join {"* bare" "v1 a 0 1" "r1 a 0 1k" ".control" "op" ".endc" ".end"} \n]}
    set out [open [file join $dir garbled.raw] w]
    puts $out "Title: x\nNo. Variables: 2\nNo. Points: 1\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nValues:\n 0\t0.0\n\tnot_a_number"
    close $out
    raises {*garbled at variable 1*} {spicerun::raw_voltages [file join $dir garbled.raw]}
    raises {*cannot be read*} {spicerun::raw_voltages [file join $dir missing.raw]}
}

# The first and the last of three points, with a device node left out; a
# raw file that holds fewer points than it counts fails
test spicerun_raw_last_point {
    set dir [file join [pwd] build tests raw_points]
    file delete -force $dir
    file mkdir $dir
    set path [file join $dir three.raw]
    set out [open $path w]
    puts $out "Title: x\nNo. Variables: 3\nNo. Points: 3\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\n\t2\tv(m1#body)\tvoltage\nValues:"
    foreach {k t a b} {0 0.0 0.25 9 1 1e-9 0.5 9 2 2e-9 1.75 9} {
        puts $out " $k\t$t\n\t$a\n\t$b\n"
    }
    close $out
    same first [spicerun::raw_voltages $path] {a 0.25}
    same last [spicerun::raw_voltages $path last] {a 1.75}
    raises {*first or last*} {spicerun::raw_voltages $path middle}
    set out [open [file join $dir short.raw] w]
    puts $out "Title: x\nNo. Variables: 2\nNo. Points: 4\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nValues:\n 0\t0.0\n\t1.0"
    close $out
    raises {*4 points*} {spicerun::raw_voltages [file join $dir short.raw] last}
}
