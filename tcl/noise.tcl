# ----------------------------------------------------------------------
# noise.tcl  jitter estimate from impulse sensitivity and device noise
# ----------------------------------------------------------------------

namespace eval noise {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    variable fref     50e6
    variable n        16
    variable nsel     {1 0}
    variable settle   20e-9

    # Kicks: node, charge (C), count, window (ring cycles)
    # Tail and output nodes carry more capacitance, so they get larger kicks
    # to stay well above the edge-interpolation noise.
    variable ring_kicks {
        xring.s2p   2e-15  24 4
        xring.vsr   10e-15  6 4
        xring.vdr   10e-15  6 4
    }
    variable buffer_kicks {
        xout.b      0.5e-15 16 2
        xout.c      2e-15   16 2
        clk_out     10e-15  16 2
    }
    variable injections 24
    variable kick_width 20e-12

    # Nodes held at the cycle's bias points for .noise
    variable held {
        s1p s1n xring.s2p xring.s2n outp outn xring.s4p xring.s4n
        xring.vsr xring.vdr xout.a xout.b xout.c clk_out
    }
    variable phases 16
}

foreach file {measure.tcl spicerun.tcl tuning.tcl} {
    if {![namespace exists [file rootname $file]]} {
        source [file join $noise::root tcl $file]
    }
}

# ======================================================================
# Decks
# ======================================================================

proc noise::loads {vdd temp vcp band {idle 1}} {
    variable nsel
    set vcn [expr {$vdd - $vcp}]
    return [join [list \
        ".include $::env(SIGNOFF_HEADER)" \
        ".include $::env(SIGNOFF_NETLIST)" \
        [spicerun::inverter] \
        ".temp $temp" \
        "vsupply vdd 0 $vdd" \
        "vbench vbench 0 $vdd" \
        "vcp vcp 0 $vcp" \
        "vcn vcn 0 $vcn" \
        [spicerun::level bias_en $vdd] \
        [spicerun::level nsel1 [expr {[lindex $nsel 0] ? $vdd : 0}]] \
        [spicerun::level nsel0 [expr {[lindex $nsel 1] ? $vdd : 0}]] \
        [spicerun::band_levels $band $vdd] \
        "xbias vdd 0 bias_en vbn vbp vbcp vbcmp vbring bias" \
        "xring vdd 0 vbring vcp vcn band4 band3 band2 band1 band0 s1p s1n outp outn ring" \
        "xout vdd 0 outp outn clk_out outbuf" \
        "cload clk_out 0 220f" \
        [expr {$idle ? "xdiv vdd 0 s1p s1n nsel1 nsel0 fb fbt divider" : ""}] \
        [expr {$idle ? "xinj vdd 0 ref inj_en s1p s1n injgen" : ""}]] \n]
}

# Triangular current pulses of the given charges into one node
proc noise::pulses {name node times charges} {
    variable kick_width
    set points {0 0}
    foreach time $times charge $charges {
        set peak [expr {2.0 * $charge / $kick_width}]
        lappend points $time 0 [expr {$time + $kick_width / 2}] $peak [expr {$time + $kick_width}] 0
    }
    return "$name 0 $node pwl([join [lmap value $points {format %.6g $value}] { }])"
}

# Kick schedule: one row a kick (node, time, charge, kind). Ring kicks,
# then output-buffer kicks, then reference edges for the injection pull
# when the correction per injection has to be measured here.
proc noise::schedule {measure_injection} {
    variable ring_kicks
    variable buffer_kicks
    variable injections
    variable settle
    variable fref
    variable n
    set period [expr {1.0 / ($n * $fref)}]
    set rows {}
    set time $settle
    foreach {kicks kind} [list $ring_kicks ring $buffer_kicks buffer] {
        foreach {node charge count window} $kicks {
            for {set k 0} {$k < $count} {incr k} {
                set phase [expr {double($k) / $count}]
                lappend rows [list $node [expr {$time + $phase * $period}] $charge $kind]
                set time [expr {$time + $window * $period}]
            }
            set time [expr {$time + $period}]
        }
    }

    # Each injection aligns the ring to itself, so the next reference edge
    # is offset from that alignment by a step that sweeps half a period.
    if {$measure_injection} {
        for {set k 0} {$k < $injections} {incr k} {
            set offset [expr {(double($k) / $injections - 0.5) * $period / 2}]
            set time [expr {$time + 4 * $period + $offset}]
            lappend rows [list ref $time 0 injection]
        }
    }
    return [list $rows [expr {$time + 4 * $period}]]
}

proc noise::isf_deck {vdd temp vcp band rows stop} {
    variable held
    variable fref
    variable n
    set tmax [expr {1.0 / ($n * $fref) / 100.0}]

    # one source per kicked node
    set by_node [dict create]
    set edges {}
    foreach row $rows {
        lassign $row node time charge kind
        if {$kind eq "injection"} {
            lappend edges $time
        } else {
            dict lappend by_node $node [list $time $charge]
        }
    }
    set sources {}
    set index 0
    dict for {node kicks} $by_node {
        lappend sources [pulses ikick[incr index] $node \
            [lmap kick $kicks {lindex $kick 0}] [lmap kick $kicks {lindex $kick 1}]]
    }

    # Reference pulses 2 ns wide through two inverters, injection enabled
    # 10 ns before the first
    set edge 100e-12
    set points {0 0}
    foreach time $edges {
        lappend points [expr {$time - $edge / 2}] 0 [expr {$time + $edge / 2}] $vdd \
            [expr {$time + 2e-9}] $vdd [expr {$time + 2e-9 + $edge}] 0
    }
    set reference "vref ref_src 0 pwl([join [lmap value $points {format %.6g $value}] { }])"
    if {$edges eq {}} {
        set enable "vinj_en inj_en_src 0 0"
    } else {
        set on [format %.6g [expr {[lindex $edges 0] - 10e-9}]]
        set enable "vinj_en inj_en_src 0 pwl(0 0 $on 0 [format %.6g [expr {$on + $edge}]] $vdd)"
    }

    set saved [lmap node $held {format v(%s) $node}]
    return [join [list \
        "* impulse sensitivity of the loaded ring, band $band, vcp $vcp" \
        [loads $vdd $temp $vcp $band] \
        ".options method=trap" \
        $reference \
        "xref1 ref_src ref_mid vbench 0 benchinv" \
        "xref2 ref_mid ref vbench 0 benchinv" \
        $enable \
        "rinj_en inj_en_src inj_en 1k" \
        {*}$sources \
        ".ic v(s1p)=$vdd v(s1n)=0" \
        ".save $saved v(ref)" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "tran 1p [format %.6g $stop] 0 [format %.6g $tmax]" \
        "wrdata isf.txt $saved v(ref)" \
        ".endc" \
        ".end"] \n]
}

# Every node of the ring and buffer held at one bias point of the cycle.
# The noise current in each holding source is read through a 1 ohm
# transresistance, so .noise gives its density in V/sqrt(Hz) as A/sqrt(Hz).
# The divider and injgen are left out because they touch the held nodes
# only through gates and an off switch, and the divider's dynamic nodes
# have no DC solution, which forced gmin stepping at every bias point.
proc noise::device_deck {vdd temp vcp band names table} {
    variable phases
    set lines [list "* device noise at the bias points of the cycle" \
        [loads $vdd $temp $vcp $band 0] \
        ".options sparse rshunt=1e12"]
    set first [lrange [lindex $table 0] 1 end]
    foreach name $names value $first {
        set label [string map {. _} $name]
        lappend lines "vhold_$label $name 0 dc $value ac 1" "hsense_$label sense_$label 0 vhold_$label 1"
    }

    lappend lines ".control" "set wr_singlescale" "set wr_vecnames"
    set plot 0
    foreach row $table {
        set phase [lindex $row 0]
        foreach name $names value [lrange $row 1 end] {
            lappend lines "alter vhold_[string map {. _} $name] dc = $value"
        }
        foreach name $names {
            set label [string map {. _} $name]
            lappend lines "noise v(sense_$label) vhold_$label dec 4 1k 2g" \
                "setplot noise[expr {2 * [incr plot] - 1}]" \
                "wrdata [format noise_%02d_%s.txt [expr {round($phase * $phases)}] $label] onoise_spectrum"
        }
    }
    lappend lines ".endc" ".end"
    join $lines \n
}

# Filter alone: transimpedance from a differential pump current, and the
# resistors' own noise, both across vcp and vcn. The 1 Tohm resistors only
# give the floating plates a DC path.
proc noise::filter_deck {vdd temp} {
    set middle [expr {$vdd / 2.0}]
    return [join [list "* loop filter noise and transimpedance" \
        ".include $::env(SIGNOFF_HEADER)" \
        ".include $::env(SIGNOFF_NETLIST)" \
        ".temp $temp" \
        ".options sparse" \
        "xfilter 0 vcp vcn preset filter" \
        "vpreset preset 0 0" \
        "vmiddle middle 0 $middle" \
        "rdcp vcp middle 1e12" \
        "rdcn vcn middle 1e12" \
        "ipump vcn vcp dc 0 ac 1" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "ac dec 10 1k 100meg" \
        "let zmag = mag(v(vcp) - v(vcn))" \
        "wrdata filter_z.txt zmag" \
        "noise v(vcp,vcn) ipump dec 10 1k 100meg" \
        "setplot noise1" \
        "wrdata filter_noise.txt onoise_spectrum" \
        ".endc" \
        ".end"] \n]
}

# ======================================================================
# Jitter
# ======================================================================

proc noise::write_lines {path lines} {
    set out [open $path w]
    puts $out [join $lines \n]
    close $out
}

proc noise::python {dir script args} {
    variable root
    set path [file join $root noise $script]
    if {[catch {exec python3 $path $dir {*}$args 2>@1} output]} {
        error "noise: $script failed: $output"
    }
    return $output
}

proc noise::values {text} {
    set values [dict create]
    foreach {all name value} [regexp -all -inline -line {^(\w+)\s+=\s+([-+0-9.eE]+)\s*$} $text] {
        dict set values $name $value
    }
    return $values
}

# The correction per injection comes from the parameters when they hold
# it, else from inject::pull when that is loaded, else from reference
# edges added to the kick run.
proc noise::correction {dir vdd temp params} {
    if {[dict exists $params inj_correction]} {
        return [list [dict get $params inj_correction] parameters]
    }
    if {[llength [info commands ::inject::pull]]} {
        set offsets {-50e-12 -25e-12 0 25e-12 50e-12}
        set pulled [inject::pull $dir $vdd $temp {} $offsets]
        set sum_xy 0.0
        set sum_xx 0.0
        dict for {offset pull} $pulled {
            set sum_xy [expr {$sum_xy + $offset * $pull}]
            set sum_xx [expr {$sum_xx + $offset * $offset}]
        }
        return [list [expr {abs($sum_xy / $sum_xx)}] inject_pull]
    }
    return {{} kick_run}
}

proc noise::jitter {dir vdd temp params} {
    variable fref
    variable n
    variable nsel
    variable phases

    # ring tuned to N times the reference
    set target [expr {$n * $fref}]
    lassign [tuning::preset $dir $target $vdd $temp {} $nsel] band vcp gain
    lassign [correction $dir $vdd $temp $params] correction source

    # kick run and its sensitivities
    lassign [schedule [expr {$correction eq {}}]] rows stop
    write_lines [file join $dir kicks.txt] [lmap row $rows {join $row " "}]
    set settings [list "n = $n" "fref = $fref" "vdd = $vdd" "temp = $temp" \
        "band = $band" "vcp = $vcp" "kvco = $gain"]
    if {$correction ne {}} { lappend settings "correction = $correction" }
    write_lines [file join $dir settings.txt] $settings
    spicerun::run $dir isf [isf_deck $vdd $temp $vcp $band $rows $stop]
    set extracted [values [python $dir extract.py]]
    if {$correction eq {}} {
        set correction [dict get $extracted correction]
        write_lines [file join $dir settings.txt] [linsert $settings end "correction = $correction"]
    }

    # device noise at the bias points
    set in [open [file join $dir bias_points.txt]]
    set names [lrange [gets $in] 1 end]
    set table {}
    while {[gets $in line] >= 0} {
        if {[llength $line]} { lappend table $line }
    }
    close $in
    if {[llength $table] != $phases} {
        error "noise: [llength $table] bias points, expected $phases"
    }
    spicerun::run $dir devices [device_deck $vdd $temp $vcp $band $names $table]
    spicerun::run $dir filter [filter_deck $vdd $temp]

    # budget
    set result [values [python $dir budget.py]]
    if {![dict exists $result jitter_ps]} {
        error "noise: budget.py printed no jitter_ps"
    }
    dict set result band $band
    dict set result vcp $vcp
    dict set result correction_source $source
    return $result
}
