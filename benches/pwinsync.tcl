# ----------------------------------------------------------------------
# pwinsync.tcl  pwin from pfdcp through the logic's synchroniser
# ----------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl measure.tcl]
source [file join $root tcl spicerun.tcl]
source [file join $root tcl cosim.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_TEMP} {
    if {![info exists ::env($name)]} {
        puts stderr "pwinsync: $name is not set (run through signoff sim or signoff run)"
        exit 2
    }
}
set dir  $::env(SIGNOFF_DIR)
set vdd  $::env(SIGNOFF_VDD)
set temp $::env(SIGNOFF_TEMP)
set ::env(OMP_NUM_THREADS) 1

# Two short runs against a 15-minute time-out, so they go on the run
# slots' top queue: in the clean-clone CI run of commit fb918bc the
# bench began 50 minutes in, and its cases run of about half a minute
# waited up to 9 minutes for a slot
set spicerun::priority 2

# ======================================================================
# Circuit from the pwin bench
# ======================================================================

# number with a SPICE scale suffix
proc spice_number {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?$} $text -> value suffix]
        || ![string is double -strict $value]} {
        error "cannot read the number \"$text\""
    }
    if {$suffix eq ""} { return $value }
    expr {$value * [dict get $scale [string tolower $suffix]]}
}

# Sources, drivers, pfdcp, filter and loads come from benches/pwin.sp, with
# only its skew, its title and its control section replaced
proc read_pwin_bench {path} {
    set in [open $path]
    set lines [split [read $in] \n]
    close $in

    set control [lsearch -regexp $lines {^\.control\s*$}]
    if {$control < 0} { error "$path has no .control line" }
    set circuit [lrange $lines 1 [expr {$control - 1}]]
    set analysis [lrange $lines $control end]

    set params {}
    foreach line $circuit {
        if {[regexp {^\.param\s+(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set params $name $value
        }
    }
    foreach name {period start edge skew} {
        if {![dict exists $params $name]} { error "$path sets no .param $name" }
    }
    if {[llength [lsearch -all -regexp $circuit {^\.param\s+skew\s*=}]] != 1} {
        error "$path sets .param skew more than once"
    }

    set names [lsearch -all -inline -regexp $analysis {^\s*foreach\s+label\s}]
    if {[llength $names] != 1} {
        error "$path needs exactly one foreach line of case names"
    }
    set cases [lrange [lindex $names 0] 2 end]
    if {[llength $cases] == 0} { error "$path lists no cases" }

    dict create circuit $circuit cases $cases \
        period [spice_number [dict get $params period]] \
        start [spice_number [dict get $params start]] \
        edge [spice_number [dict get $params edge]]
}

if {[catch {read_pwin_bench [file join $root benches pwin.sp]} bench]} {
    puts stderr "pwinsync: $bench"
    exit 1
}
set cases  [dict get $bench cases]
set period [dict get $bench period]
set start  [dict get $bench start]
set edge   [dict get $bench edge]

# The pwin bench's cases start at cycle 2, and the synchronised copy of the
# last case is read two falling edges later
set settle 2
set after  2
set cycles [expr {$settle + [llength $cases] + $after}]

# The library is remade here when a source is newer, so the bench never
# runs a stale build of the RTL
if {[catch {exec make -C $root --no-print-directory cosim 2>@1} message]} {
    puts stderr "pwinsync: make cosim failed: $message"
    exit 1
}

# ======================================================================
# Deck
# ======================================================================

proc number {value} { format %.6g $value }

# The pwin circuit at the given skew, with the synchroniser on pwin when
# logic is set. The synchroniser is clocked from refr through its bridge
# and adds no load there, because on the chip the logic's clock hangs on
# ref ahead of the replica.
proc deck {skew t_stop logic} {
    global vdd temp bench edge
    set circuit [lmap line [dict get $bench circuit] {
        regsub {^\.param\s+skew\s*=.*$} $line ".param skew = [number $skew]"
    }]
    set lines [list \
        "* pwin through the synchroniser, skew [number $skew]" \
        [spicerun::includes {}] \
        ".param vdd = $vdd" \
        ".temp $temp" \
        {*}$circuit]

    if {$logic} {
        # Reset is released between the first rising and falling edges
        lappend lines \
            "vrst rst_src 0 pwl(0 0 5n 0 [number [expr {5e-9 + $edge}]] $vdd)" \
            "rrst rst_src rst_n 1k" \
            "crst rst_n 0 2f" \
            "cpwin_s pwin_s 0 3f" \
            [cosim::instance pwin_sync_cosim {refr rst_n pwin} 0 {pwin_s} "" $vdd] \
            ".save v(refr) v(fb) v(pwin) v(pwin_s)" \
            ".control" \
            "set wr_singlescale" \
            "set wr_vecnames" \
            "tran 100p [number $t_stop] 0 100p" \
            "wrdata pwinsync.txt v(refr) v(fb) v(pwin) v(pwin_s)" \
            ".endc"
    } else {
        # Only the first replica edge is read
        set vh [number [expr {$vdd / 2}]]
        lappend lines \
            ".save v(refr) v(fb)" \
            ".control" \
            "tran 100p 5n 0 100p" \
            "meas tran trefr when v(refr)=$vh rise=1" \
            "meas tran tfb when v(fb)=$vh rise=1" \
            "print trefr tfb" \
            ".endc"
    }
    lappend lines ".end"
    join $lines \n
}

# ======================================================================
# Skew calibration, without the logic
# ======================================================================

# A separate run, because the library keeps its state across a reset of
# the transient within one ngspice session
if {[catch {spicerun::run $dir calibration [deck 0 0 0]} values]} {
    puts stderr "pwinsync: $values"
    exit 1
}
foreach name {trefr tfb} {
    if {![dict exists $values $name] || ![measure::is_number [dict get $values $name]]
        || [dict get $values $name] <= 0} {
        puts stderr "pwinsync: calibration edge $name not found"
        exit 1
    }
}
set skew [expr {[dict get $values trefr] - [dict get $values tfb]}]

# ======================================================================
# Cases with the synchroniser
# ======================================================================

set t_stop [expr {$start + ($cycles - 1) * $period + $period / 2 + 3e-9}]
if {[catch {
    spicerun::run $dir cases [deck $skew $t_stop 1]
    cosim::read_log [file join $dir cases.log]
    set columns [measure::read_columns [file join $dir pwinsync.txt]]
    set times [dict get $columns time]
    set ref   [dict get $columns v(refr)]

    # The pwin bench's fb source must run on through the synchroniser's
    # reading of the last case
    set fb_edges [measure::crossings $times [dict get $columns v(fb)] [expr {$vdd / 2.0}] rise]
    if {[llength $fb_edges] < $cycles} {
        error "[llength $fb_edges] fb edges in the cases run, $cycles needed: extend the fb source of benches/pwin.sp"
    }

    # pwin at the cycle's own falling edge, its synchronised copy two
    # falling edges later
    set own {}
    set later {}
    set cycle $settle
    foreach name $cases {
        lappend own   [expr {$start + $cycle * $period}]
        lappend later [expr {$start + ($cycle + $after) * $period}]
        incr cycle
    }
    set pwin [measure::flags_at_falls $times $ref [dict get $columns v(pwin)] $vdd $own]
    set sync [measure::flags_at_falls $times $ref [dict get $columns v(pwin_s)] $vdd $later]
} message]} {
    puts stderr "pwinsync: $message"
    exit 1
}

puts "skew_ps = [format %.2f [expr {$skew * 1e12}]]"
foreach name $cases flag $pwin {
    puts "pwin_$name = $flag"
}
foreach name $cases flag $sync {
    puts "sync_$name = $flag"
}
