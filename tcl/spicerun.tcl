# ----------------------------------------------------------------------
# spicerun.tcl  ngspice decks and runs for the loop benches
# ----------------------------------------------------------------------

namespace eval spicerun {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable blocks {bias injgen replica ring divider pfdcp filter window outbuf}

    # Every ngspice run of the project's benches takes one of a few slots,
    # files under build/run_slots locked while it runs, so that the benches
    # of a sign-off run side by side cannot run the machine out of memory:
    # a loop deck holds about 1 GB and a ring deck about 0.3 GB, and with
    # the runs of three corners unbounded the kernel killed loop runs on a
    # 23 GB machine. Waiting runs take turns on a queue lock; the one at
    # its head tries every slot, looks again a second later while all are
    # taken, and leaves the queue once it holds one. Its ngspice keeps the
    # slot's lock open until it ends, and the slot's file names the run's
    # group, its run folder. A run that waited on one chosen slot instead
    # sat 20 minutes behind a loop deck while other slots freed.
    #
    # A run whose group holds no slot waits on a queue of its own
    # (queue_first), and while one waits there a run of a group that
    # already holds a slot takes none; a run at the head of queue_first
    # whose group has taken a slot meanwhile goes to the general queue.
    # The benches' runs mostly follow one another, each waiting for the
    # one before, while a few benches start
    # many at once: in the clean-clone CI run of commit c306fce, with one
    # queue for all, the model bench's runs at tt waited 5 to 10 minutes
    # each behind about 30 others, most of them the held rounds, pump
    # pieces and pulls that other benches started at once.
    #
    # The loop bench's own transistor runs follow one another (each held
    # round waits for its start-up run, the settled run for the rounds), so
    # they take a queue of their own and may use every slot,
    # where the other benches' runs leave the top slot_reserved free. In
    # the sign-off run of commit 447627d a loop start-up run of 20 s of
    # processor time waited three to eight minutes for a slot, once in
    # each held round. A run tries the slots from the top down. While a
    # run waits on that queue, the runs of queue_first and the general
    # queue take none.
    #
    # Outside queue_top, a run takes a slot only while fewer ngspice
    # processes run on the machine than it has cores, the sign-off's own
    # deck benches among them, which hold no slot. In the clean-clone CI
    # run of commit fb918bc the load stood at 10 to 15 on 8 cores, and
    # one align deck of that run, cut to 30 ns, took 74 s of processor time
    # alone, 85 s on average with 8 copies at once and 89 s with 12
    # (2026-12-27).
    #
    # The model bench's runs go before all others, on queue_top: its fit
    # and its runs follow one another, each short, against a 60-minute
    # time-out. In the clean-clone CI run of commit cffabdb (2026-12-27,
    # stopped after 22 minutes) the loop bench's held rounds at two
    # corners held 9 of the 10 slots, and the model bench's seven band
    # codes at tt had waited 5 minutes when it was stopped.
    #
    # priority is 1 in the loop bench's and the align bench's processes
    # and 2 in the model bench's, its pull children's and those of the
    # inject and pwinsync benches, whose few short runs face time-outs of
    # 20 and 15 minutes: a variable and not the environment, so the fit
    # that the loop bench starts takes the general queue without being
    # told.
    variable priority 0
    variable slot_script {
        slots=$1; queue=$2; count=$3; total=$4; group=$5; cores=$6; name=$7; shift 7
        holds() {
            j=0
            while [ $j -lt $total ]; do
                if [ "$(cat "$slots/slot$j" 2>/dev/null)" = "$group" ] \
                    && ! flock -n "$slots/slot$j" true; then
                    return 0
                fi
                j=$((j + 1))
            done
            return 1
        }
        waiting() {
            ! flock -n "$slots/$1" true
        }
        busy() {
            n=0
            for stat in /proc/[0-9]*/stat; do
                { read -r line < "$stat"; } 2> /dev/null || continue
                seen=${line#*\(}
                seen=${seen%\)*}
                state=${line##*\) }
                state=${state%% *}
                [ "$seen" = "$name" ] && [ "$state" != Z ] && n=$((n + 1))
            done
            [ $n -ge $cores ]
        }
        if [ "$queue" = queue ] && ! holds; then queue=queue_first; fi
        exec 9> "$slots/$queue"
        flock 9 || exit 1
        while :; do
            if [ "$queue" = queue_first ] && holds; then
                flock -u 9
                exec 9>&-
                queue=queue
                exec 9> "$slots/$queue"
                flock 9 || exit 1
            fi
            case $queue in
                queue_priority)
                    if waiting queue_top || busy; then sleep 1; continue; fi ;;
                queue_first)
                    if waiting queue_top || waiting queue_priority || busy; then
                        sleep 1
                        continue
                    fi ;;
                queue)
                    if waiting queue_top || waiting queue_priority \
                        || { waiting queue_first && holds; } || busy; then
                        sleep 1
                        continue
                    fi ;;
            esac
            i=$count
            while [ $i -gt 0 ]; do
                i=$((i - 1))
                exec 8>> "$slots/slot$i"
                if flock -n 8; then
                    printf '%s\n' "$group" > "$slots/slot$i"
                    flock -u 9
                    exec 9>&-
                    exec "$@"
                fi
                exec 8>&-
            done
            sleep 1
        done
    }
    # The other benches' runs take at most one slot a core, and the
    # reserved slots come on top. One tuning deck of the loop bench's fit
    # at tt, run 1, 8, 10 and 16 at a time on this machine's 8 cores
    # (2026-12-26), took 10.9 s of processor time alone, 12.0 and 13.4 s
    # each at 8 (two tries), 13.4 s at 10 and 18.6 s at 16: 16 slots spent
    # 40 to 55% more processor time on the same runs. With 16 slots, the
    # clean-clone run of commit 41df8da took 740 processor minutes.
    variable slot_memory_kb 1300000   ;# memory a slot stands for: a loop deck and some margin
    variable slot_reserved 2          ;# slots that only the runs of queue_priority and queue_top take

    # Probe nets inside the blocks, by the netlist that is simulated
    variable probes {
        filter       {plates {xfilter.plate_p xfilter.plate_n}}
        filter_model {plates {xfilter.zp xfilter.zn}}
    }
}

# ======================================================================
# Running
# ======================================================================

# Runs one deck in dir, fails on any ngspice error, returns the printed values
proc spicerun::run {dir name deck} {
    finish [start $dir $name $deck]
}

# Starts one deck in dir as a process of its own and returns the handle
# that spicerun::finish takes. A bench that starts a run and goes on with
# other runs uses one core more until it finishes.
proc spicerun::start {dir name deck} {
    write_deck $dir $name $deck
    launch $dir $name [list {*}[slotted $dir] ngspice -b $name.sp >& $name.log]
}

# Writes name.sp and the run folder's .spiceinit, which holds ngspice to
# one thread
proc spicerun::write_deck {dir name deck} {
    set out [open [file join $dir $name.sp] w]
    puts $out $deck
    close $out
    set ::env(OMP_NUM_THREADS) 1
    set init [open [file join $dir .spiceinit] w]
    puts $init "set num_threads=1"
    close $init
}

# Opens the command as a process in dir, for spicerun::finish. ngspice
# writes its data files into the run folder. Its standard input is the
# channel, which finish closes.
proc spicerun::launch {dir name command} {
    set here [pwd]
    cd $dir
    set failed [catch {open |$command w} channel]
    cd $here
    if {$failed} {
        error "ngspice did not start on $name.sp: $channel"
    }
    list $dir $name $channel
}

# Number of run slots: one for each slot_memory_kb of the machine's
# memory, at most one a core (cores, or what nproc prints) and the
# reserved ones, and at least 2.
# nproc runs without OMP_NUM_THREADS and OMP_THREAD_LIMIT, which it would
# print instead and which write_deck sets to 1 for ngspice.
proc spicerun::slot_count {{meminfo /proc/meminfo} {cores {}}} {
    variable slot_memory_kb
    variable slot_reserved
    if {[catch {open $meminfo} in]} {
        error "spicerun: $meminfo cannot be read, so the run slots cannot be counted"
    }
    set text [read $in]
    close $in
    if {![regexp -line {^MemTotal:\s+([0-9]+)\s+kB} $text -> total]} {
        error "spicerun: no MemTotal line in $meminfo"
    }
    if {$cores eq {}} {
        set cores [core_count]
    }
    if {![string is integer -strict $cores] || $cores < 1} {
        error "spicerun: \"$cores\" is not a number of cores"
    }
    expr {max(2, min($cores + $slot_reserved, $total / $slot_memory_kb))}
}

proc spicerun::core_count {} {
    if {[catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} cores]} {
        error "spicerun: nproc failed, so the run slots cannot be counted: $cores"
    }
    if {![string is integer -strict $cores] || $cores < 1} {
        error "spicerun: nproc printed \"$cores\", not a number of cores"
    }
    return $cores
}

# The command prefix that runs a command in a free slot for group (a run
# folder): every slot, on queue_top while priority is 2 and on
# queue_priority while it is 1, all but the reserved ones otherwise. The
# core count and the name ngspice bound the runs outside queue_top.
proc spicerun::slotted {group} {
    variable root
    variable slot_script
    variable slot_reserved
    variable priority
    set slots [file join $root build run_slots]
    file mkdir $slots
    set cores [core_count]
    set count [slot_count /proc/meminfo $cores]
    set queue [lindex {queue queue_priority queue_top} $priority]
    set usable [expr {$priority ? $count : max(1, $count - $slot_reserved)}]
    list sh -c $slot_script sh $slots $queue $usable $count $group $cores ngspice
}

# Waits for a run that spicerun::start began, fails on any ngspice error,
# returns the printed values
proc spicerun::finish {handle} {
    lassign $handle dir name channel
    set log [file join $dir $name.log]
    set failed [catch {close $channel} message options]
    if {$failed && [lindex [dict get $options -errorcode] 0] ne "NONE"} {
        error "ngspice failed on $name.sp: see $log"
    }
    set values [dict create]
    set in [open $log]
    set text [read $in]
    close $in
    foreach pattern {{(?m)^Error[: ].*$} {(?m)^.*[Tt]imestep too small.*$} {(?m)^.*simulation\(s\) aborted.*$}
                     {(?m)^.*no such vector.*$} {(?mi)^.*meas.*failed.*$}} {
        if {[regexp $pattern $text found]} {
            error "ngspice run $name: $found (see $log)"
        }
    }
    # A transient operating point drops the .ic state and can run for
    # many minutes, so it is named in the bench's log
    if {[string match "*Transient op started*" $text]} {
        puts stderr "spicerun: $name: the operating point failed and ngspice fell back to a transient operating point (see $log)"
    }
    foreach {all name value} [regexp -all -inline -line {^(\w+)\s+=\s+([-+0-9.eE]+)\s*$} $text] {
        dict set values $name $value
    }
    return $values
}

# Runs a deck whose operating point is seeded. A copy of the deck with
# rshunt (1 TOhm from every node to ground) runs one transient step, and
# the deck itself then runs with nodesets at that copy's operating point
# (with_seed). At ss and -40 C the tuning and align decks failed gmin and
# source stepping without rshunt and fell back to a transient operating
# point, while rshunt left in the measured run moved the alignment by
# about -20 ps at ss and -40 C and by +3 ps at ff_cold. The seed copy
# takes the deck's .ic lines as nodesets: at ss_hot the align decks' seed
# copies, with the ring's first stage held at the rails by .ic, failed
# gmin and source stepping at N = 12 and 14 and sat over 20 minutes in
# the transient operating point, where with a nodeset there they
# converged at once. The deck itself keeps its .ic. Its operating point
# is tried first with the ring and what it drives left free of the seed,
# then with the seed on every node (finish_seeded).
proc spicerun::run_seeded {dir name deck} {
    dict get [run_seeded_all $dir [dict create $name $deck]] $name
}

# Several seeded decks side by side, as a dict of name and deck: their
# seed copies run at once, then the decks, each finished by
# finish_seeded. Returns a dict of name and printed values.
proc spicerun::run_seeded_all {dir decks} {
    set seeds {}
    dict for {name deck} $decks {
        lappend seeds [start $dir ${name}_seed [seed_copy $name $deck]]
    }
    foreach seed $seeds {
        finish $seed
    }
    set handles {}
    dict for {name deck} $decks {
        lappend handles [start $dir $name [with_seed $dir $name $deck]] $deck
    }
    set values [dict create]
    foreach {handle deck} $handles {
        dict set values [lindex $handle 1] [finish_seeded $handle $deck]
    }
    return $values
}

# Finishes a seeded run that with_seed's first way started
# (run_seeded_all). Where its operating point failed, the run is made
# again with the seed on every node, and the first try's log is kept as
# NAME_ring_free.log. Of two coarse held decks at ff_cold, one converged
# only the first way and the other only the second.
proc spicerun::finish_seeded {handle deck} {
    lassign $handle dir name
    if {![catch {finish $handle} values options]} {
        return $values
    }
    set log [file join $dir $name.log]
    set text ""
    if {[file readable $log]} {
        set in [open $log]
        set text [read $in]
        close $in
    }
    if {![string match "*operating point could not be simulated*" $text]} {
        return -options $options $values
    }
    file rename -force $log [file join $dir ${name}_ring_free.log]
    puts stderr "spicerun: $name: the operating point failed with the ring left free of the seed, so the deck runs again with the seed on every node (see ${name}_ring_free.log)"
    run $dir $name [with_seed $dir $name $deck every]
}

# The seed copy of a deck: rshunt after its .temp, its .ic lines as
# nodesets, no .save, and a control block that runs one transient step
# and writes NAME_seed.raw
proc spicerun::seed_copy {name deck} {
    set seed {}
    set inside 0
    foreach line [split $deck \n] {
        if {[regexp {^\s*\.control} $line]} {
            lappend seed .control "set filetype=ascii" "tran 1p 1p" "write ${name}_seed.raw" .endc
            set inside 1
        }
        if {$inside} {
            if {[regexp {^\s*\.endc} $line]} { set inside 0 }
            continue
        }
        if {[regexp {^\s*\.save\s} $line]} continue
        regsub {^(\s*)\.ic(\s)} $line {\1.nodeset\2} line
        lappend seed $line
        if {[regexp {^\s*\.temp\s} $line]} { lappend seed ".options rshunt=1e12" }
    }
    if {".options rshunt=1e12" ni $seed || ".control" ni $seed} {
        error "spicerun: deck $name has no .temp or no .control line to seed from"
    }
    join $seed \n
}

# The deck with nodesets at its seed copy's operating point (NAME_seed.raw
# in dir), in one of two ways. "ring" keeps the deck's own .ic and
# nodesets and seeds every other node but those of the ring and of the
# blocks that it drives (injection generator, divider, output buffer),
# because the deck's .ic holds the ring's first stage at the rails and its
# own nodesets put the other stages in the state that this implies, while
# the seed copy's ring sits at its balanced point near vdd/2. "every"
# seeds every node in place of the deck's own nodesets and keeps its .ic,
# as the seed was first used.
# With the seed on every node, the fifth coarse held deck at ff_cold
# (control +4.1 mV, common mode 0.945 V) failed gmin and source stepping;
# the first way converged there, and a held deck at tt that converged
# either way reached the same operating point within 1 uV. Either way the
# deck's control block first turns ngspice's transient operating point
# off (optran 1 1 1 0 0 0): after failed gmin and source stepping it runs
# 10 us of the free ring, drops the .ic state and took over 20 minutes,
# where an error lets finish_seeded try the other way.
proc spicerun::with_seed {dir name deck {way ring}} {
    if {$way ni {ring every}} {
        error "spicerun: with_seed takes the way ring or every, not $way"
    }
    set voltages [raw_voltages [file join $dir ${name}_seed.raw]]
    set kept [split $deck \n]
    set named {}
    if {$way eq "every"} {
        set kept [lmap line $kept {
            if {[regexp {^\s*\.nodeset\s} $line]} continue
            set line
        }]
    }
    foreach line $kept {
        if {$way eq "ring" && [regexp {^\s*\.(ic|nodeset)\s} $line]} {
            foreach {- node} [regexp -all -inline {v\(([^)]+)\)=} $line] { lappend named $node }
        }
    }
    set free {(^|\.)x(ring|inj|div|out)(_[0-9]+)?\.|(^|\.)(s1p|s1n|outp|outn|fb|fbt|clk_out)(_[0-9]+)?$}
    set seeded [dict filter $voltages script {node value} {
        expr {$node ni $named && !($way eq "ring" && [regexp $free $node])}
    }]
    set lines [node_lines .nodeset $seeded]
    set at [lsearch -regexp $kept {^\s*\.control}]
    if {$at < 0} {
        error "spicerun: deck $name has no .control line"
    }
    set kept [linsert $kept [expr {$at + 1}] "optran 1 1 1 0 0 0"]
    join [linsert $kept $at {*}$lines] \n
}

# Lines of a card (.nodeset or .ic) that set the node voltages of a dict,
# eight nodes a line, each to the given significant digits
proc spicerun::node_lines {card voltages {digits 6}} {
    set lines {}
    set row {}
    dict for {node value} $voltages {
        lappend row "v($node)=[format %.${digits}g $value]"
        if {[llength $row] == 8} {
            lappend lines "$card [join $row { }]"
            set row {}
        }
    }
    if {[llength $row]} { lappend lines "$card [join $row { }]" }
    return $lines
}

# Node voltages at the first or last point of an ASCII raw file, as a
# dict by node name. Device nodes (names with #) are left out.
proc spicerun::raw_voltages {path {point first}} {
    if {$point ni {first last}} {
        error "spicerun: raw_voltages reads the first or last point, not $point"
    }
    if {[catch {open $path} in]} {
        error "spicerun: raw file $path cannot be read"
    }
    set lines [split [read $in] \n]
    close $in
    set at [lsearch -regexp $lines {^No\. Variables:}]
    if {$at < 0 || ![regexp {^No\. Variables:\s*([0-9]+)} [lindex $lines $at] -> count]} {
        error "spicerun: $path has no variable count"
    }
    set at [lsearch -regexp $lines {^No\. Points:}]
    if {$at < 0 || ![regexp {^No\. Points:\s*([0-9]+)} [lindex $lines $at] -> points] || $points < 1} {
        error "spicerun: $path has no point count"
    }
    set names [lsearch -exact $lines Variables:]
    set values [lsearch -exact $lines Values:]
    if {$names < 0 || $values < 0} {
        error "spicerun: $path is not an ASCII raw file"
    }
    # ngspice leaves a blank line between points
    set data [lmap line [lrange $lines [expr {$values + 1}] end] {
        if {[string trim $line] eq {}} continue
        set line
    }]
    if {[llength $data] < $points * $count} {
        error "spicerun: $path is not an ASCII raw file of $points points of $count variables"
    }
    set chosen [expr {$point eq "first" ? 0 : $points - 1}]
    set block [expr {$chosen * $count}]
    if {[lindex [string trim [lindex $data $block]] 0] ne $chosen} {
        error "spicerun: $path is garbled at point $chosen"
    }
    set result [dict create]
    for {set k 0} {$k < $count} {incr k} {
        set fields [split [string trim [lindex $lines [expr {$names + 1 + $k}]]] \t]
        lassign $fields index name kind
        set value [lindex [string trim [lindex $data [expr {$block + $k}]]] end]
        if {$index != $k || ![string is double -strict $value]} {
            error "spicerun: $path is garbled at variable $k"
        }
        if {$kind eq "voltage" && [regexp {^v\(([^#]+)\)$} $name -> node]} {
            dict set result $node $value
        }
    }
    if {![dict size $result]} {
        error "spicerun: $path holds no node voltage"
    }
    return $result
}

# Ends a run that spicerun::start began, without reading its results, and
# waits until its process has gone
proc spicerun::stop {handle} {
    if {[llength $handle] != 3} {
        error "spicerun: \"$handle\" is not a run handle"
    }
    lassign $handle dir name channel
    if {[catch {pid $channel} processes]} {
        error "spicerun: run $name has no open channel"
    }
    # a command started through a shell may have children of its own
    foreach process [concat [descendants $processes] $processes] {
        catch {exec kill $process}
    }
    catch {close $channel}
    return $name
}

# Every process below the given ones, deepest first
proc spicerun::descendants {processes} {
    set children [dict create]
    foreach {process parent} [exec ps -eo pid=,ppid=] {
        dict lappend children $parent $process
    }
    set found {}
    set level $processes
    while {[llength $level]} {
        set next {}
        foreach process $level {
            if {[dict exists $children $process]} {
                lappend next {*}[dict get $children $process]
            }
        }
        set found [concat $next $found]
        set level $next
    }
    return $found
}

proc spicerun::cell {block models} {
    expr {$block in $models ? "${block}_model" : $block}
}

proc spicerun::probe {block models key} {
    variable probes
    dict get [dict get $probes [cell $block $models]] $key
}

proc spicerun::includes {models} {
    variable root
    set lines [list ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)"]
    foreach block $models {
        lappend lines ".include [file join $root model ${block}_model.sp]"
    }
    join $lines \n
}

# The top level with the chosen blocks swapped for their models
proc spicerun::top_level {models} {
    variable root
    set in [open [file join $root spice ilcm.sp]]
    set text [read $in]
    close $in
    foreach block $models {
        regsub -all -line "\\s$block\\s*\$" $text " ${block}_model" text
    }
    return $text
}

# ======================================================================
# Bench parts
# ======================================================================

proc spicerun::inverter {} {
    return [join {
        "* bench driver, not part of the IP"
        ".subckt benchinv a y vdd vss"
        "xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58"
        "xn y a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58"
        ".ends benchinv"
    } \n]
}

# A static logic level through a standard-cell-like output resistance
proc spicerun::level {name volts} {
    return "v$name ${name}_src 0 $volts\nr$name ${name}_src $name 1k"
}

proc spicerun::band_levels {band vdd} {
    set lines {}
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        lappend lines [level band$bit [expr {($band >> $bit) & 1 ? $vdd : 0}]]
    }
    join $lines \n
}

# Loaded ring at fixed control: bias, ring, divider, output buffer into its
# load and an idle injection generator, as in the closed loop. With a window
# {from to step} the run goes to the window's end at the given largest step
# and writes stage 1 for the caller to count; without it the frequency is
# printed from twelve periods after 20 ns.
proc spicerun::tuning_deck {band vcp vdd temp models nsel {window {}}} {
    set vm [expr {$vdd / 2.0}]
    set vcn [expr {$vdd - $vcp}]
    if {$window eq {}} {
        set analysis [list \
            "tran 10p 50n 0 20p" \
            "meas tran t1 when v(s1p)=$vm rise=1 td=20n" \
            "meas tran t2 when v(s1p)=$vm rise=13 td=20n" \
            "let freq = 12/(t2-t1)" \
            "print freq"]
    } else {
        lassign $window from to step
        set analysis [list \
            "set wr_singlescale" \
            "set wr_vecnames" \
            "tran 2p [format %.6g [expr {$to + 1e-9}]] 0 [format %.6g $step]" \
            "let stage1 = v(s1p)" \
            "wrdata tuning.txt stage1"]
    }
    return [join [list \
        "* tuning run, band $band, vcp $vcp" \
        [includes $models] \
        ".temp $temp" \
        "vsupply vdd 0 $vdd" \
        "vcp vcp 0 $vcp" \
        "vcn vcn 0 $vcn" \
        [level bias_en $vdd] [level nsel1 [expr {[lindex $nsel 0] ? $vdd : 0}]] \
        [level nsel0 [expr {[lindex $nsel 1] ? $vdd : 0}]] [level ref 0] [level inj_en 0] \
        [band_levels $band $vdd] \
        "xbias vdd 0 bias_en vbn vbp vbcp vbcmp vbring [cell bias $models]" \
        "xring vdd 0 vbring vcp vcn band4 band3 band2 band1 band0 s1p s1n outp outn [cell ring $models]" \
        "xdiv vdd 0 s1p s1n nsel1 nsel0 fb fbt [cell divider $models]" \
        "xinj vdd 0 ref inj_en s1p s1n [cell injgen $models]" \
        "xout vdd 0 outp outn clk_out [cell outbuf $models]" \
        "cload clk_out 0 220f" \
        ".ic v(s1p)=$vdd v(s1n)=0" \
        [ring_nodeset $models $vdd] \
        [divider_nodeset $models $vdd] \
        ".save v(s1p)" \
        ".control" \
        {*}$analysis \
        ".endc" \
        ".end"] \n]
}

# Copies of the tuning run's loaded ring, one for each vcp in the list, run
# side by side to the time "to" at the largest step "step". Stage 1 of copy
# k is written as stage1_k to sweep.txt.
proc spicerun::tuning_sweep_deck {band vcps vdd temp models nsel to step} {
    set copies {}
    set saved {}
    set kept {}
    set k 0
    foreach vcp $vcps {
        set vcn [expr {$vdd - $vcp}]
        lappend copies \
            "vcp_$k vcp_$k 0 $vcp" \
            "vcn_$k vcn_$k 0 $vcn" \
            "xbias_$k vdd 0 bias_en vbn_$k vbp_$k vbcp_$k vbcmp_$k vbring_$k [cell bias $models]" \
            "xring_$k vdd 0 vbring_$k vcp_$k vcn_$k band4 band3 band2 band1 band0 s1p_$k s1n_$k outp_$k outn_$k [cell ring $models]" \
            "xdiv_$k vdd 0 s1p_$k s1n_$k nsel1 nsel0 fb_$k fbt_$k [cell divider $models]" \
            "xinj_$k vdd 0 ref inj_en s1p_$k s1n_$k [cell injgen $models]" \
            "xout_$k vdd 0 outp_$k outn_$k clk_out_$k [cell outbuf $models]" \
            "cload_$k clk_out_$k 0 220f" \
            ".ic v(s1p_$k)=$vdd v(s1n_$k)=0" \
            [ring_nodeset $models $vdd {} _$k] \
            [divider_nodeset $models $vdd {} _$k]
        lappend saved v(s1p_$k)
        lappend kept "let stage1_$k = v(s1p_$k)"
        incr k
    }
    return [join [list \
        "* tuning sweep, band $band, vcp [join $vcps {, }]" \
        [includes $models] \
        ".temp $temp" \
        "vsupply vdd 0 $vdd" \
        [level bias_en $vdd] [level nsel1 [expr {[lindex $nsel 0] ? $vdd : 0}]] \
        [level nsel0 [expr {[lindex $nsel 1] ? $vdd : 0}]] [level ref 0] [level inj_en 0] \
        [band_levels $band $vdd] \
        {*}$copies \
        ".save [join $saved { }]" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "tran 2p [format %.6g $to] 0 [format %.6g $step]" \
        {*}$kept \
        "wrdata sweep.txt [join [lmap line $kept {lindex $line 1}] { }]" \
        ".endc" \
        ".end"] \n]
}

# Whole loop: logic outputs as levels through drivers, reference through
# real inverters, presets on the control and the filter's plates. A t_on
# or cp_en_at of zero holds that control on from the start, and one of
# 1 s holds it off. Each clear time adds one short early reference pulse.
#
# With inject_after set, t_on is ignored and the run turns injection and
# cp_hi on itself, at the falling reference edge after that many
# consecutive falling edges with pwin low, as the sequencer does. It gives
# up waiting after off_limit cycles, runs on_cycles more and prints
# acq_off_cycles and acq_t_on. t_stop then only bounds the run.
#
# With held set, ideal sources hold vcp and vcn at their starting values,
# so the loop is open at the control, and the pump's differential current
# into them is written as ipump (positive while it would raise vcp against
# vcn) and its common-mode current as icm. A release time above zero
# opens the sources' switches there, and the loop closes.
proc spicerun::loop_deck {setting} {
    set setting [dict merge [dict create vcn {} plate_p {} plate_n {} wave loop \
        cp_en_at 0 clear {} inject_after 0 off_limit 0 on_cycles 0 held 0 release 0] $setting]
    dict with setting {}
    if {$inject_after > 0} { set t_on 1 }
    if {$vcn eq {}} { set vcn [expr {$vdd - $vcp}] }
    if {$plate_p eq {}} { set plate_p $vcp }
    if {$plate_n eq {}} { set plate_n $vcn }
    set edge 100e-12

    # reference edges, with the step
    set points [list 0 0]
    foreach at $clear {
        lappend points [expr {$at - $edge / 2}] 0 [expr {$at + $edge / 2}] $vdd
        lappend points [expr {$at + 1e-9 - $edge / 2}] $vdd [expr {$at + 1e-9 + $edge / 2}] 0
    }
    set time $t_first
    while {$time < $t_stop} {
        set shifted [expr {$time >= $t_step ? $time + $step : $time}]
        lappend points [expr {$shifted - $edge / 2}] 0 [expr {$shifted + $edge / 2}] $vdd
        set fall [expr {$shifted + $tref / 2}]
        lappend points [expr {$fall - $edge / 2}] $vdd [expr {$fall + $edge / 2}] 0
        set time [expr {$time + $tref}]
    }
    set pwl [join [lmap value $points {format %.6g $value}] " "]

    set plates [probe filter $models plates]
    set ramp {{name at} {
        upvar vdd vdd edge edge
        if {$at <= 0} {
            return [spicerun::level $name $vdd]
        }
        set t1 [format %.6g $at]
        set t2 [format %.6g [expr {$at + $edge}]]
        return "v$name ${name}_src 0 pwl(0 0 $t1 0 $t2 $vdd)\nr$name ${name}_src $name 1k"
    }}

    # Only the vectors read afterwards are kept, because the whole deck
    # holds about 2 GB of node data per simulated microsecond
    set kept [list v(xdut.refr) v(xdut.fb) v(clk_out) i(vsupply) v(xdut.vcp) v(xdut.vcn) \
        v(pwin) v(ref) v(xdut.[lindex $plates 0]) v(xdut.[lindex $plates 1])]
    set columns {refpfd fb clk_out isupply vcp vcn plate_p plate_n pwin refin}
    set holds {}
    set currents {}
    if {$held} {
        set holds [list "vhold_p hold_p 0 dc $vcp" "vhold_n hold_n 0 dc $vcn"]
        if {$release > 0} {
            lappend holds [format "vrelease release 0 pwl(0 1 %.6g 1 %.6g 0)" $release [expr {$release + 100e-12}]] \
                "shold_p hold_p xdut.vcp release 0 holdswitch" \
                "shold_n hold_n xdut.vcn release 0 holdswitch" \
                ".model holdswitch sw vt=0.5 vh=0 ron=1 roff=1e12"
        } else {
            lappend holds "rhold_p hold_p xdut.vcp 1" "rhold_n hold_n xdut.vcn 1"
        }
        lappend kept i(vhold_p) i(vhold_n)
        lappend columns ipump icm
        set currents [list "let ipump = (i(vhold_p) - i(vhold_n)) / 2" \
            "let icm = (i(vhold_p) + i(vhold_n)) / 2"]
    }

    # rshunt puts 1 Tohm from every node to ground: at most 1.8 pA, which
    # moves a 1 pF node by 1.8 uV in a microsecond. With it and the ring's
    # and divider's nodesets the operating point converges at ss_hot on
    # the final netlists; without them gmin and source stepping failed,
    # and ngspice fell back to a transient operating point that took 19
    # minutes in a 40 ns start-up run and dropped the .ic state
    # (doc/failures/loop-operating-point.md).
    return [join [list \
        "* closed loop, band $band, vcp preset $vcp" \
        [includes $models] \
        [top_level $models] \
        [inverter] \
        ".temp $temp" \
        ".options method=trap xmu=0.4 klu rshunt=1e12" \
        "vsupply vdd 0 $vdd" \
        "vbench vbench 0 $vdd" \
        "vref ref_src 0 pwl($pwl)" \
        "xref1 ref_src ref_mid vbench 0 benchinv" \
        "xref2 ref_mid ref vbench 0 benchinv" \
        [level bias_en $vdd] [level nsel1 [expr {[lindex $nsel 0] ? $vdd : 0}]] \
        [level nsel0 [expr {[lindex $nsel 1] ? $vdd : 0}]] [level preset 0] \
        [band_levels $band $vdd] \
        [apply $ramp cp_en $cp_en_at] \
        [apply $ramp inj_en $t_on] \
        [apply $ramp cp_hi $t_on] \
        "xdut vdd 0 ref bias_en band4 band3 band2 band1 band0 nsel1 nsel0 inj_en cp_en cp_hi preset" \
        "+ clk_out fbt pwin win_hi win_lo ilcm" \
        "cload clk_out 0 220f" \
        {*}$holds \
        ".ic v(xdut.vcp)=$vcp v(xdut.vcn)=$vcn v(xdut.[lindex $plates 0])=$plate_p v(xdut.[lindex $plates 1])=$plate_n" \
        ".ic v(xdut.s1p)=$vdd v(xdut.s1n)=0" \
        [ring_nodeset $models $vdd xdut.] \
        [divider_nodeset $models $vdd xdut.] \
        ".save [join $kept { }]" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        {*}[transient $setting] \
        "let refpfd = v(xdut.refr)" \
        "let fb = v(xdut.fb)" \
        "let isupply = -i(vsupply)" \
        "let vcp = v(xdut.vcp)" \
        "let vcn = v(xdut.vcn)" \
        "let plate_p = v(xdut.[lindex $plates 0])" \
        "let plate_n = v(xdut.[lindex $plates 1])" \
        "let pwin = v(pwin)" \
        "let refin = v(ref)" \
        {*}$currents \
        "wrdata $wave.txt [join $columns { }]" \
        ".endc" \
        ".end"] \n]
}

# The transient of a loop deck. In the adaptive form pwin is read half a
# nanosecond after each scheduled falling reference edge, where it has
# held since about 2 ns after the rising edge.
proc spicerun::transient {setting} {
    dict with setting {}
    set tran "tran 10p [format %.6g $t_stop] 0 [format %.6g $tmax]"
    if {$inject_after <= 0} {
        return [list $tran]
    }
    set level  [expr {$vdd / 2.0}]
    set sample [format %.6g [expr {$t_first + 0.5 * $tref + 0.5e-9}]]
    set edge   100e-12
    return [list \
        "let cycle = 0" \
        "let inside = 0" \
        "stop when time > $sample" \
        $tran \
        "while cycle lt $off_limit" \
        "  let last = length(v(pwin)) - 1" \
        "  if v(pwin)\[last\] lt $level" \
        "    let inside = inside + 1" \
        "  else" \
        "    let inside = 0" \
        "  end" \
        "  let cycle = cycle + 1" \
        "  if inside ge $inject_after" \
        "    break" \
        "  end" \
        "  let sample = $t_first + (cycle + 0.5) * $tref + 0.5e-9" \
        "  delete all" \
        "  stop when time > \$&sample" \
        "  resume" \
        "end" \
        "let acq_t_on = $t_first + (cycle + 0.5) * $tref" \
        "let ramp_end = acq_t_on + $edge" \
        "let acq_t_stop = acq_t_on + ($on_cycles + 0.75) * $tref" \
        "alter @vinj_en\[pwl\] = \[ 0 0 \$&acq_t_on 0 \$&ramp_end $vdd \]" \
        "alter @vcp_hi\[pwl\] = \[ 0 0 \$&acq_t_on 0 \$&ramp_end $vdd \]" \
        "delete all" \
        "stop when time > \$&acq_t_stop" \
        "resume" \
        "let acq_off_cycles = cycle" \
        "print acq_off_cycles acq_t_on acq_t_stop"]
}

# The fb edges of a start-up run, 40 ns with the reference held low. Its
# operating point is seeded (spicerun::run_seeded), as the loop bench's
# other runs are.
proc spicerun::start_edges {dir band vcp vdd temp models nsel {state {}} {name first}} {
    set setting [dict create band $band vcp $vcp vdd $vdd temp $temp models $models \
        nsel $nsel t_first 1 t_on 1 t_step 1 step 0 t_stop 40e-9 tref 20e-9 tmax 20e-12 wave $name]
    run_seeded $dir $name [loop_deck [dict merge $setting $state]]
    set wave [measure::read_columns [file join $dir $name.txt]]
    measure::crossings [dict get $wave time] [dict get $wave fb] [expr {$vdd / 2.0}] rise
}

# Time of the first fb edge after 12 ns with the reference still low. The
# detector holds DN from the divider's first edge until the first reference
# edge, so an early start keeps that kick on C2 small. By 12 ns the bias
# has started.
proc spicerun::first_fb {dir band vcp vdd temp models nsel {state {}} {name first}} {
    foreach edge [start_edges $dir $band $vcp $vdd $temp $models $nsel $state $name] {
        if {$edge > 12e-9} { return $edge }
    }
    error "no fb edge after 12 ns in the start-up run $name: the ring or divider did not start"
}

# Mean supply power over [from, to], trapezoidal
proc spicerun::mean_power {times currents vdd from to} {
    set charge 0.0
    set previous_time {}
    foreach time $times current $currents {
        if {$previous_time ne {} && $time > $from && $previous_time < $to} {
            set a [expr {max($previous_time, $from)}]
            set b [expr {min($time, $to)}]
            set charge [expr {$charge + ($b - $a) * ($current + $previous_current) / 2.0}]
        }
        set previous_time $time
        set previous_current $current
    }
    if {$to <= $from} { error "mean_power: empty window" }
    expr {$vdd * $charge / ($to - $from)}
}

# The ring's other stages start from the state that stage 1's .ic implies.
# From zero, gmin and source stepping fail at ss and -40 C, and ngspice
# falls back to a 10 us transient of the free-running ring that drops the .ic.
# A prefix names the instance that holds the blocks (xdut. in the loop deck),
# and a suffix the copy of a tuning sweep (_0, _1).
proc spicerun::ring_nodeset {models vdd {prefix {}} {suffix {}}} {
    if {"ring" in $models} { return "" }
    set p $prefix
    set r ${p}xring$suffix
    return ".nodeset v($r.s2p)=0 v($r.s2n)=$vdd v(${p}outp$suffix)=$vdd v(${p}outn$suffix)=0 v($r.s4p)=0 v($r.s4n)=$vdd"
}

# The divider's input inverters start from the state that stage 1's .ic
# implies. Without it, gmin and source stepping failed at ss_hot with the
# N = 16 selection, and ngspice fell back to a transient operating point
# that ran for over 20 minutes and started the ring elsewhere.
proc spicerun::divider_nodeset {models vdd {prefix {}} {suffix {}}} {
    if {"divider" in $models} { return "" }
    set d ${prefix}xdiv$suffix
    return ".nodeset v($d.clk)=0 v($d.dummy)=$vdd"
}

# Injection against the replica path at zero mistuning: the loop's blocks
# with the control held by sources and the pump off. With inject 0 the same
# deck runs free, for tuning.
proc spicerun::align_deck {setting} {
    set inject 1
    dict with setting {}
    set vm [expr {$vdd / 2.0}]
    set vcn [expr {$vdd - $vcp}]
    set edge 100e-12
    set points [list 0 0]
    for {set k 0} {$k < $cycles} {incr k} {
        set rise [expr {$t_first + $k * $tref}]
        set fall [expr {$rise + $tref / 2}]
        lappend points [expr {$rise - $edge / 2}] 0 [expr {$rise + $edge / 2}] $vdd
        lappend points [expr {$fall - $edge / 2}] $vdd [expr {$fall + $edge / 2}] 0
    }
    set pwl [join [lmap value $points {format %.6g $value}] " "]
    return [join [list \
        "* alignment, N = $n, band $band, vcp $vcp" \
        [includes $models] \
        [inverter] \
        ".temp $temp" \
        ".options method=trap xmu=0.4" \
        "vsupply vdd 0 $vdd" \
        "vbench vbench 0 $vdd" \
        "vcp vcp 0 $vcp" \
        "vcn vcn 0 $vcn" \
        "vref ref_src 0 pwl($pwl)" \
        "xref1 ref_src ref_mid vbench 0 benchinv" \
        "xref2 ref_mid ref vbench 0 benchinv" \
        [level bias_en $vdd] [level nsel1 [expr {[lindex $nsel 0] ? $vdd : 0}]] \
        [level nsel0 [expr {[lindex $nsel 1] ? $vdd : 0}]] \
        [level inj_en [expr {$inject ? $vdd : 0}]] [level cp_en 0] [level cp_hi 0] \
        [band_levels $band $vdd] \
        "xbias vdd 0 bias_en vbn vbp vbcp vbcmp vbring [cell bias $models]" \
        "xring vdd 0 vbring vcp vcn band4 band3 band2 band1 band0 s1p s1n outp outn [cell ring $models]" \
        "xdiv vdd 0 s1p s1n nsel1 nsel0 fb fbt [cell divider $models]" \
        "xinj vdd 0 ref inj_en s1p s1n [cell injgen $models]" \
        "xrep vdd 0 ref refr [cell replica $models]" \
        "xpfd vdd 0 refr fb vbn vbp vbcp cp_en cp_hi vcp vcn pwin [cell pfdcp $models]" \
        "xout vdd 0 outp outn clk_out [cell outbuf $models]" \
        "cload clk_out 0 220f" \
        ".ic v(s1p)=$vdd v(s1n)=0" \
        [ring_nodeset $models $vdd] \
        [divider_nodeset $models $vdd] \
        ".save v(refr) v(fb) v(ref) v(clk_out)" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "tran 10p [format %.6g [expr {$t_first + ($cycles - 0.25) * $tref}]] 0 [format %.6g $tmax]" \
        "let refpfd = v(refr)" \
        "let fbout = v(fb)" \
        "let refin = v(ref)" \
        "let clkout = v(clk_out)" \
        "wrdata align.txt refpfd fbout refin clkout" \
        ".endc" \
        ".end"] \n]
}
