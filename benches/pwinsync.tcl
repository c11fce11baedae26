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

# ======================================================================
# Settings
# ======================================================================

set period 20e-9
set start  2e-9
set edge   80e-12

# Offsets in ps, one cycle each after two settling cycles at zero
set cases {
    0ps         0
    200ps       200
    m200ps     -200
    350ps       350
    m350ps     -350
    400ps       400
    m400ps     -400
    700ps       700
    m700ps     -700
    0ps_again   0
}
set settle 2
set after  2                ;# falling edges to the synchroniser's output
set cycles [expr {$settle + [dict size $cases] + $after}]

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

# fb edges at the given offset from the replica output in each cycle
proc fb_points {skew} {
    global cases settle cycles period start edge vdd
    set offsets [concat [lrepeat $settle 0] [dict values $cases]]
    while {[llength $offsets] < $cycles} { lappend offsets 0 }
    set points {0 0}
    set cycle 0
    foreach offset $offsets {
        set rise [expr {$start + $cycle * $period + $skew + $offset * 1e-12}]
        set fall [expr {$rise + $period / 2}]
        lappend points [number $rise] 0 [number [expr {$rise + $edge}]] $vdd
        lappend points [number $fall] $vdd [number [expr {$fall + $edge}]] 0
        incr cycle
    }
    join $points " "
}

# Sources, drivers, pfdcp and its filter as in the pwin bench, with the
# synchroniser on pwin when logic is set
proc deck {skew t_stop logic} {
    global vdd temp period start edge
    set half [expr {$period / 2}]
    set lines [list \
        "* pwin through the synchroniser, skew [number $skew]" \
        [spicerun::includes {}] \
        ".temp $temp" \
        "vsup vdd 0 $vdd" \
        "vref ref_src 0 pulse(0 $vdd [number $start] [number $edge] [number $edge] [number [expr {$half - $edge}]] [number $period])" \
        "vfb fb_src 0 pwl([fb_points $skew])" \
        "xrn1 ref_b ref_src 0   0   sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88" \
        "xrp1 ref_b ref_src vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58" \
        "xrn2 ref   ref_b   0   0   sky130_fd_pr__nfet_01v8 w=1.3  l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18" \
        "xrp2 ref   ref_b   vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58" \
        "xfn1 fb_b  fb_src  0   0   sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88" \
        "xfp1 fb_b  fb_src  vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58" \
        "xfn2 fb    fb_b    0   0   sky130_fd_pr__nfet_01v8 w=1.3  l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18" \
        "xfp2 fb    fb_b    vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58" \
        "xbias vdd 0 vdd vbn vbp vbcp vbcmp vbring bias" \
        "xd vdd 0 ref fb vbn vbp vbcp vdd vdd vcp vcn pwin pfdcp" \
        "xf 0 vcp vcn 0 filter" \
        "cpwin pwin 0 5f" \
        "cclk ref 0 3f" \
        ".ic v(vcp)=[number [expr {$vdd / 2}]] v(vcn)=[number [expr {$vdd / 2}]] v(xf.plate_p)=[number [expr {$vdd / 2}]] v(xf.plate_n)=[number [expr {$vdd / 2}]]" \
        ".options method=trap trtol=0.05"]

    if {$logic} {
        # Reset is released between the first rising and falling edges
        lappend lines \
            "vrst rst_src 0 pwl(0 0 5n 0 [number [expr {5e-9 + $edge}]] $vdd)" \
            "rrst rst_src rst_n 1k" \
            "crst rst_n 0 2f" \
            "cpwin_s pwin_s 0 3f" \
            [cosim::instance pwin_sync_cosim {ref rst_n pwin} 0 {pwin_s} "" $vdd] \
            ".save v(ref) v(pwin) v(pwin_s)" \
            ".control" \
            "set wr_singlescale" \
            "set wr_vecnames" \
            "tran 100p [number $t_stop] 0 100p" \
            "wrdata pwinsync.txt v(ref) v(pwin) v(pwin_s)" \
            ".endc"
    } else {
        # Only the first replica edge is read
        set vh [number [expr {$vdd / 2}]]
        lappend lines \
            ".save v(ref) v(fb)" \
            ".control" \
            "tran 100p 5n 0 100p" \
            "meas tran trefr when v(ref)=$vh rise=1" \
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
    set ref   [dict get $columns v(ref)]

    # pwin at the cycle's own falling edge, its synchronised copy two
    # falling edges later
    set own {}
    set later {}
    set cycle $settle
    foreach name [dict keys $cases] {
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
foreach name [dict keys $cases] flag $pwin {
    puts "pwin_$name = $flag"
}
foreach name [dict keys $cases] flag $sync {
    puts "sync_$name = $flag"
}
