# ------------------------------------------------------------------
# pfdcp.tcl  detector and charge pump layout, from the kit's generators
# ------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc pfdcp.tcl
# writes pfdcp.gds in the working folder.

drc off
units internal
snap internal

# ==================================================================
# Drawing
# ==================================================================

proc snap5 {x} {expr {round($x * 200.0) / 200.0}}

# With dry set, placement only reports terminals and draws nothing.
set dry 0

proc rect {layer x1 y1 x2 y2} {
    if {$::dry} return
    box values [snap5 $x1]um [snap5 $y1]um [snap5 $x2]um [snap5 $y2]um
    paint $layer
}

# Vias are squares of the kit's minimum contact areas. Their metal
# extensions run along the wire they join.
proc via1 {x y {m1dir ns}} {
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
    if {$m1dir eq "ns"} {
        rect m1 [expr {$x-0.13}] [expr {$y-0.18}] [expr {$x+0.13}] [expr {$y+0.18}]
    } else {
        rect m1 [expr {$x-0.18}] [expr {$y-0.13}] [expr {$x+0.18}] [expr {$y+0.13}]
    }
    rect m2 [expr {$x-0.13}] [expr {$y-0.18}] [expr {$x+0.13}] [expr {$y+0.18}]
}

proc via2 {x y} {
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
    rect m2 [expr {$x-0.14}] [expr {$y-0.19}] [expr {$x+0.14}] [expr {$y+0.19}]
    rect m3 [expr {$x-0.19}] [expr {$y-0.165}] [expr {$x+0.19}] [expr {$y+0.165}]
}

proc via3 {x y} {
    rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    rect m3 [expr {$x-0.19}] [expr {$y-0.165}] [expr {$x+0.19}] [expr {$y+0.165}]
    rect m4 [expr {$x-0.225}] [expr {$y-0.225}] [expr {$x+0.225}] [expr {$y+0.225}]
}

proc mcon {x y} {
    rect mcon [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    rect li [expr {$x-0.165}] [expr {$y-0.085}] [expr {$x+0.165}] [expr {$y+0.085}]
    rect m1 [expr {$x-0.145}] [expr {$y-0.145}] [expr {$x+0.145}] [expr {$y+0.145}]
}

# ==================================================================
# Devices
# ==================================================================

# Gate contact centre below the diffusion edge, by the generator's rules
array set gate_drop {n 0.275 p 0.32}
array set model {n sky130_fd_pr__nfet_01v8 p sky130_fd_pr__pfet_01v8}

# Resistors as the generator draws them: parameters, half width with
# the implant marker, terminal pad centres and poly height
array set resistor {
    r35  {model sky130_fd_pr__res_high_po_0p35 params {l 25.94 nx 4} half 1.88 pad 1.245 height 25.94 bottom -12.97}
    r141 {model sky130_fd_pr__res_high_po_1p41 params {l 21 nx 2} half 1.85 pad 0.945 height 23.68 bottom -11.84}
}

proc resistor_place {kind x yb t1 t2} {
    global resistor cells
    set r $resistor($kind)
    if {![info exists cells($kind)]} {
        set cells($kind) [magic::gencell_makecell sky130::[dict get $r model] \
            {*}[dict get $r params] snake 1 guard 0 full_metal 1 vias 1]
    }
    set xc [expr {$x + [dict get $r half]}]
    box values 0 0 0 0
    if {!$::dry} {getcell $cells($kind) child 0 0 parent [snap5 $xc]um [snap5 [expr {$yb - [dict get $r bottom]}]]um}
    set terms {}
    set yt [expr {$yb + 0.5}]
    foreach net [list $t1 $t2] sign {-1 1} {
        set xt [expr {$xc + $sign * [dict get $r pad]}]
        mcon $xt $yt
        via1 $xt $yt ns
        lappend terms [list $net $xt $yt down]
    }
    return $terms
}

proc pitch {l nf} {
    set he [expr {$l / 2.0}]
    if {$nf > 1 && $he < 0.0925} {set he 0.0925}
    expr {2.0 * ($he + 0.145)}
}

proc device_width {l nf} {
    expr {$nf * [pitch $l $nf] + 0.29}
}

# Place one transistor with its diffusion from yb upwards and its left
# edge at x. Returns its terminals as {net x y side}.
proc transistor {type w l nf x yb d g s} {
    global gate_drop model cells
    if {$l < 0.26 && $nf > 1} {
        error "fingered device with l = $l: the generator staggers its gate contacts"
    }
    set key "$type $w $l $nf"
    if {![info exists cells($key)]} {
        set cells($key) [magic::gencell_makecell sky130::$model($type) \
            w $w l $l nf $nf m 1 guard 0 topc 0 botc 1 full_metal 1 \
            viasrc 100 viadrn 100 viagate 100]
    }
    set p [pitch $l $nf]
    set xc [expr {$x + [device_width $l $nf] / 2.0}]
    set drop $gate_drop($type)
    set yo [expr {$yb + $w / 2.0 - ($drop + 0.035) / 2.0}]
    box values 0 0 0 0
    if {!$::dry} {getcell $cells($key) child 0 0 parent [snap5 $xc]um [snap5 $yo]um}

    set terms {}
    set ysd [expr {$yb + $w - 0.13}]
    for {set k 0} {$k <= $nf} {incr k} {
        set xk [expr {$xc + ($k - $nf / 2.0) * $p}]
        via1 $xk $ysd ns
        lappend terms [list [expr {$k % 2 ? $s : $d}] $xk $ysd up]
    }
    set yg [expr {$yb - $drop}]
    for {set k 0} {$k < $nf} {incr k} {
        set xk [expr {$xc + ($k + 0.5 - $nf / 2.0) * $p}]
        via1 $xk $yg ew
        lappend terms [list $g $xk $yg down]
    }
    return $terms
}

# ==================================================================
# Rows, channels and spines
# ==================================================================

set track_pitch 0.9
set device_gap  0.34
set spine_pitch 0.56

proc row_width {devices} {
    global device_gap
    set total 0.0
    foreach dev $devices {
        if {[lindex $dev 0] eq "gap"} {
            set total [expr {$total + [lindex $dev 1]}]
        } elseif {[lindex $dev 0] eq "r"} {
            global resistor
            set total [expr {$total + 2 * [dict get $resistor([lindex $dev 1]) half] + $device_gap}]
        } else {
            lassign $dev type w l nf
            set total [expr {$total + [device_width $l $nf] + $device_gap}]
        }
    }
    expr {$total - $device_gap}
}

proc row_height {devices} {
    global resistor
    set h 0.0
    foreach dev $devices {
        switch [lindex $dev 0] {
            gap {continue}
            r {set hd [dict get $resistor([lindex $dev 1]) height]}
            default {set hd [lindex $dev 1]}
        }
        if {$hd > $h} {set h $hd}
    }
    return $h
}

# Stubs of one channel must not meet. The split into lower and upper parts
# already keeps them apart, so this stays as a guard only.
proc check_stubs {name stubs} {
    set n [llength $stubs]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $stubs $i] net1 x1 ya1 yb1 side1
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $stubs $j] net2 x2 ya2 yb2 side2
            if {$net1 eq $net2 || abs($x1 - $x2) >= 0.42} continue
            if {min($yb1, $yb2) + 0.33 > max($ya1, $ya2)} {
                error "channel $name: stubs of $net1 ($side1) and $net2 ($side2) meet near x = $x1"
            }
        }
    }
}

# Devices of one row from left to right, centred on the axis
proc place_row {row yb} {
    global device_gap resistor
    lassign $row name type devices
    set x [expr {-[row_width $devices] / 2.0}]
    set terms {}
    foreach dev $devices {
        switch [lindex $dev 0] {
            gap {
                set x [expr {$x + [lindex $dev 1]}]
            }
            r {
                lassign $dev t kind t1 t2
                lappend terms {*}[resistor_place $kind $x $yb $t1 $t2]
                set x [expr {$x + 2 * [dict get $resistor($kind) half] + $device_gap}]
            }
            default {
                lassign $dev t w l nf d g s
                if {$t ne $type} {error "row $name: a $t device in a $type row"}
                lappend terms {*}[transistor $t $w $l $nf $x $yb $d $g $s]
                set x [expr {$x + [device_width $l $nf] + $device_gap}]
            }
        }
    }
    return $terms
}

# Channel i lies below row i. Its lower part takes the source and drain
# stubs of the row below, its upper part the gate stubs of the row above,
# so no stub crosses another. Tracks are packed from the bottom of each
# part, in the order of the channel table. Nets in more than one part
# join through a metal-4 riser, the rails through their spines.
proc build {rows channels rails risers ports caps rings} {
    global track_pitch spine_pitch
    set nrows [llength $rows]

    # terminals across, before any height is known
    set ::dry 1
    for {set i 0} {$i < $nrows} {incr i} {set terms($i) [place_row [lindex $rows $i] 0.0]}
    set ::dry 0

    set xleft 1e9
    foreach row $rows {set xleft [expr {min($xleft, -[row_width [lindex $row 2]] / 2.0)}]}
    set xs [expr {$xleft - 2.0}]
    foreach net $rails {
        set spine_x($net) $xs
        set xs [expr {$xs - 2 * $spine_pitch}]
    }

    # parts of every net
    for {set i 0} {$i <= $nrows} {incr i} {
        foreach part {lo hi} {set members($i,$part) {}}
        if {$i > 0} {
            foreach term $terms([expr {$i - 1}]) {
                lassign $term net x y side
                if {$side eq "up"} {lappend members($i,lo) $net; lappend xs_of($i,lo,$net) $x}
            }
        }
        if {$i < $nrows} {
            foreach term $terms($i) {
                lassign $term net x y side
                if {$side eq "down"} {lappend members($i,hi) $net; lappend xs_of($i,hi,$net) $x}
            }
        }
        foreach part {lo hi} {
            set members($i,$part) [lsort -unique $members($i,$part)]
            foreach net $members($i,$part) {
                lappend parts($net) [expr {2 * $i + ($part eq "hi")}]
                lappend reach($net) {*}$xs_of($i,$part,$net)
            }
        }
    }

    # the riser table must hold exactly the nets that need one
    set need {}
    foreach net [array names parts] {
        if {$net in $rails} continue
        if {[llength $parts($net)] > 1 || $net in $ports} {lappend need $net}
    }
    foreach net $need {if {$net ni $risers} {error "$net needs a riser"}}
    foreach net $risers {if {$net ni $need} {error "$net is listed as a riser and needs none"}}

    # Riser positions: the middle terminal of the net, moved aside in
    # steps until clear of the risers before it. A net and its mirror in
    # the other half are placed together, at mirrored positions.
    set top [expr {2 * $nrows + 2}]
    foreach net $risers {
        if {[info exists riser_x($net)]} continue
        set group [list $net]
        set twin [rename $net]
        if {$twin ne $net && $twin in $risers && ![info exists riser_x($twin)]} {lappend group $twin}
        foreach member $group {
            set ps [lsort -integer $parts($member)]
            set p1 [lindex $ps 0]
            set p2 [lindex $ps end]
            if {$member in $ports} {
                if {$p1 + $p2 < $top} {set p1 -1; set pin_side($member) bottom} else {set p2 $top; set pin_side($member) top}
            }
            set range($member) [list $p1 $p2]
        }
        set xm [lindex [lsort -real $reach($net)] [expr {[llength $reach($net)] / 2}]]
        for {set step 0} {$step < 400} {incr step} {
            set x [expr {$xm + (($step + 1) / 2) * 0.6 * ($step % 2 ? 1 : -1)}]
            set trial($net) $x
            if {[llength $group] > 1} {set trial($twin) [expr {-$x}]}
            set clear 1
            foreach member $group {
                lassign $range($member) p1 p2
                set others [array names riser_x]
                if {[llength $group] > 1} {lappend others [lindex [lsearch -inline -all -not $group $member] 0]}
                foreach other $others {
                    if {$other eq $member} continue
                    set ox [expr {[info exists riser_x($other)] ? $riser_x($other) : $trial($other)}]
                    lassign $range($other) o1 o2
                    if {$o2 + 1 < $p1 || $p2 + 1 < $o1} continue
                    set pins [expr {($o2 >= $top && $p2 >= $top) || ($o1 < 0 && $p1 < 0)}]
                    set gap [expr {$pins ? 1.5 : 1.2}]
                    if {abs($ox - $trial($member)) < $gap} {set clear 0; break}
                }
                if {!$clear} break
            }
            if {$clear} break
        }
        foreach member $group {set riser_x($member) $trial($member)}
    }

    # Each reservoir sits left of the spines, on the track of its net in
    # the channel that the table names
    set cap_x [expr {$spine_x([lindex $rails end]) - 0.6}]
    foreach cap $caps {
        lassign $cap top bottom channel
        set part [expr {$top in $members($channel,lo) ? "lo" : "hi"}]
        if {$top ni $members($channel,$part)} {error "reservoir net $top is not in channel $channel"}
        set cap_part($top) $channel,$part
    }

    # track packing
    for {set i 0} {$i <= $nrows} {incr i} {
        set order {}
        foreach net [concat {*}[lindex $channels $i]] {if {$net ni $order} {lappend order $net}}
        foreach part {lo hi} {
            set slots($i,$part) {}
            foreach net $members($i,$part) {
                if {$net ni $order} {error "channel $i: $net is not in the channel table"}
            }
            # a net and its mirror take one slot, so the halves stay alike
            foreach net $order {
                if {$net ni $members($i,$part) || [info exists slot($i,$part,$net)]} continue
                set group [list $net]
                set twin [rename $net]
                if {$twin ne $net && $twin in $members($i,$part)} {lappend group $twin}
                set spans {}
                foreach member $group {
                    set xs $xs_of($i,$part,$member)
                    if {[info exists spine_x($member)]} {lappend xs $spine_x($member)}
                    if {[info exists cap_part($member)] && $cap_part($member) eq "$i,$part"} {lappend xs $cap_x}
                    if {[info exists riser_x($member)]} {lappend xs $riser_x($member)}
                    set xs [lsort -real $xs]
                    set x1 [lindex $xs 0]
                    set x2 [lindex $xs end]
                    # short tracks grow to metal 3's minimum area
                    if {$x2 - $x1 < 0.4} {
                        set xc [expr {($x1 + $x2) / 2.0}]
                        set x1 [expr {$xc - 0.2}]
                        set x2 [expr {$xc + 0.2}]
                    }
                    lappend spans [list $x1 $x2 $member]
                }
                # twins whose tracks would meet take one slot each
                if {[llength $spans] == 2} {
                    lassign [lindex $spans 0] a1 b1
                    lassign [lindex $spans 1] a2 b2
                    if {$a1 < $b2 + 0.7 && $a2 < $b1 + 0.7} {set spans [lrange $spans 0 0]}
                }
                set k 0
                while 1 {
                    set free 1
                    if {$k < [llength $slots($i,$part)]} {
                        foreach used [lindex $slots($i,$part) $k] {
                            lassign $used a b
                            foreach span $spans {
                                lassign $span x1 x2
                                if {$x1 < $b + 0.7 && $a < $x2 + 0.7} {set free 0}
                            }
                        }
                    }
                    if {$free} break
                    incr k
                }
                while {[llength $slots($i,$part)] <= $k} {lappend slots($i,$part) {}}
                lset slots($i,$part) $k [concat [lindex $slots($i,$part) $k] $spans]
                foreach span $spans {
                    lassign $span x1 x2 member
                    set slot($i,$part,$member) $k
                    set extent($i,$part,$member) [list $x1 $x2]
                }
            }
        }
    }

    # heights, bottom up
    set y 0.0
    for {set i 0} {$i <= $nrows} {incr i} {
        set nlo [llength $slots($i,lo)]
        set nhi [llength $slots($i,hi)]
        set base [expr {$y + 0.6}]
        foreach part {lo hi} offset [list 0 $nlo] {
            foreach net $members($i,$part) {
                set track($i,$part,$net) [expr {$base + ($offset + $slot($i,$part,$net)) * $track_pitch}]
            }
        }
        set y [expr {$base + max(0, $nlo + $nhi - 1) * $track_pitch + 0.6}]
        if {$i == $nrows} break
        set row_base($i) [expr {$y + 1.6}]
        set h [row_height [lindex [lindex $rows $i] 2]]
        set y [expr {$row_base($i) + $h + ($h > 12.0 ? 1.0 : 0.25)}]
    }
    set ytop $y
    set ypin [expr {$ytop + 1.0}]
    set ybottom -1.0

    # devices, taps and wells
    for {set i 0} {$i < $nrows} {incr i} {
        lassign [lindex $rows $i] name type devices
        set terms($i) [place_row [lindex $rows $i] $row_base($i)]
        set half [expr {[row_width $devices] / 2.0}]
        set kind [expr {$type eq "p" ? "p" : "n"}]
        set rail [expr {$type eq "p" ? "vdd" : "vss"}]
        set h [row_height $devices]
        tap_strip $kind [expr {$row_base($i) - 1.1}] -$half $half $spine_x($rail)
        lappend spine_y($rail) [expr {$row_base($i) - 1.1}]
        set wtop [expr {$row_base($i) + $h + 0.5}]
        # tall rows get a second tap row above, for latch-up spacing
        if {$h > 12.0 && $type ne "r"} {
            tap_strip $kind [expr {$row_base($i) + $h + 0.6}] -$half $half $spine_x($rail)
            lappend spine_y($rail) [expr {$row_base($i) + $h + 0.6}]
            set wtop [expr {$row_base($i) + $h + 1.0}]
        }
        if {$type eq "p"} {
            rect nwell [expr {-$half - 0.5}] [expr {$row_base($i) - 1.5}] [expr {$half + 0.5}] $wtop
            set well($i) [list [expr {-$half - 0.5}] [expr {$half + 0.5}] $wtop]
            # adjacent wells join across their channel
            set prev [expr {$i - 1}]
            if {[info exists well($prev)]} {
                lassign $well($prev) a b t
                rect nwell [expr {max($a, -$half - 0.5)}] [expr {$t - 0.1}] \
                    [expr {min($b, $half + 0.5)}] [expr {$row_base($i) - 1.4}]
            }
        }
    }

    # guard rings
    foreach ring $rings {
        lassign $ring first last
        set half 0.0
        for {set i $first} {$i <= $last} {incr i} {
            set half [expr {max($half, [row_width [lindex [lindex $rows $i] 2]] / 2.0)}]
        }
        set hl [row_height [lindex [lindex $rows $last] 2]]
        set y1 [expr {$row_base($first) - 2.6}]
        set y2 [expr {$row_base($last) + $hl + ($hl > 12.0 ? 2.0 : 1.4)}]
        guard_ring [expr {-$half - 1.8}] $y1 [expr {$half + 1.8}] $y2 $spine_x(vss)
        lappend spine_y(vss) [expr {$y1 + 0.205}]
    }

    # stubs
    for {set i 0} {$i <= $nrows} {incr i} {
        set stubs {}
        if {$i > 0} {
            foreach term $terms([expr {$i - 1}]) {
                lassign $term net x yt side
                if {$side eq "up"} {lappend stubs [list $net $x $yt $track($i,lo,$net) below]}
            }
        }
        if {$i < $nrows} {
            foreach term $terms($i) {
                lassign $term net x yt side
                if {$side eq "down"} {lappend stubs [list $net $x $track($i,hi,$net) $yt above]}
            }
        }
        check_stubs $i $stubs
        foreach stub $stubs {
            lassign $stub net x ya yb side
            rect m2 [expr {$x - 0.14}] [expr {$ya - 0.18}] [expr {$x + 0.14}] [expr {$yb + 0.18}]
        }
    }

    # tracks, with a via on each stub and at the net's riser or spine
    foreach key [array names track] {
        lassign [split $key ,] i part net
        set yt $track($key)
        set prev -1e9
        set last -1e9
        # stubs of one net closer than a via pitch share one via
        foreach x [lsort -real $xs_of($i,$part,$net)] {
            if {$x - $prev < 0.7} {
                rect m2 [expr {$prev - 0.14}] [expr {$yt - 0.19}] [expr {$x + 0.14}] [expr {$yt + 0.19}]
            }
            if {$x - $last >= 0.7} {
                via2 $x $yt
                set last $x
            }
            set prev $x
        }
        if {[info exists spine_x($net)]} {
            via2 $spine_x($net) $yt
            lappend spine_y($net) $yt
        } elseif {[info exists riser_x($net)]} {
            via3 $riser_x($net) $yt
            lappend riser_y($net) $yt
        }
        lassign $extent($i,$part,$net) x1 x2
        rect m3 [expr {$x1 - 0.19}] [expr {$yt - 0.165}] [expr {$x2 + 0.19}] [expr {$yt + 0.165}]
    }

    # risers
    foreach net $risers {
        if {$net in $ports} {lappend riser_y($net) [expr {$pin_side($net) eq "top" ? $ypin : $ybottom}]}
        set ys [lsort -real $riser_y($net)]
        set x $riser_x($net)
        rect m4 [expr {$x - 0.225}] [expr {[lindex $ys 0] - 0.225}] [expr {$x + 0.225}] [expr {[lindex $ys end] + 0.225}]
    }

    # Reservoirs beside the pump: the net's track steps up to metal 4 onto
    # the top plate, the bottom plate is strapped in metal 3 to its spine
    foreach cap $caps {
        lassign $cap top bottom channel
        set yt $track($cap_part($top),$top)
        # unrelated metal 3 keeps 1.34 um from the top plate's edge at cx + 10.73
        set cx [expr {$cap_x - 12.3}]
        capacitor $cx $yt 1
        via3 $cap_x $yt
        rect m4 [expr {$cx + 9.0}] [expr {$yt - 0.3}] [expr {$cap_x + 0.225}] [expr {$yt + 0.3}]
        set yb [expr {$yt - 8.0}]
        rect m3 [expr {$cx + 10.0}] [expr {$yb - 0.5}] [expr {$spine_x($bottom) + 0.19}] [expr {$yb + 0.5}]
        via2 $spine_x($bottom) $yb
        lappend spine_y($bottom) $yb
    }

    # rail spines
    foreach net $rails {
        if {$net in $ports} {lappend spine_y($net) $ypin}
        set ys [lsort -real $spine_y($net)]
        set x $spine_x($net)
        rect m2 [expr {$x - 0.14}] [expr {[lindex $ys 0] - 0.19}] [expr {$x + 0.14}] [expr {[lindex $ys end] + 0.19}]
    }

    # pins in metal 4, on the rail spines and the port risers
    foreach net $ports {
        if {[info exists spine_x($net)]} {
            set x $spine_x($net)
            via2 $x $ypin
            rect m3 [expr {$x - 0.3}] [expr {$ypin - 0.3}] [expr {$x + 0.3}] [expr {$ypin + 0.3}]
            via3 $x $ypin
            set yp $ypin
        } else {
            set x $riser_x($net)
            set yp [expr {$pin_side($net) eq "top" ? $ypin : $ybottom}]
        }
        rect m4 [expr {$x - 0.4}] [expr {$yp - 0.4}] [expr {$x + 0.4}] [expr {$yp + 0.4}]
        box values [snap5 [expr {$x - 0.4}]]um [snap5 [expr {$yp - 0.4}]]um \
            [snap5 [expr {$x + 0.4}]]um [snap5 [expr {$yp + 0.4}]]um
        label $net FreeSans 0.3 0 0 0 c m4
        port make
    }
}

# MIM reservoir centred at x, y. Its bottom plate's contact strip faces
# right as drawn, so the left one is turned to face away from its riser.
proc capacitor {x y turned} {
    global cells
    if {![info exists cells(mim)]} {
        set cells(mim) [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 20 l 20]
    }
    box values 0 0 0 0
    if {$turned} {
        getcell $cells(mim) h child 0 0 parent [snap5 $x]um [snap5 $y]um
    } else {
        getcell $cells(mim) child 0 0 parent [snap5 $x]um [snap5 $y]um
    }
}

# Substrate or well taps under a row, joined in metal 1 to the rail's
# spine
proc tap_strip {type yc x1 x2 xrail} {
    set diff [expr {$type eq "n" ? "psd" : "nsd"}]
    set cont [expr {$type eq "n" ? "psc" : "nsc"}]
    rect $diff $x1 [expr {$yc - 0.205}] $x2 [expr {$yc + 0.205}]
    rect $cont [expr {$x1 + 0.12}] [expr {$yc - 0.085}] [expr {$x2 - 0.12}] [expr {$yc + 0.085}]
    rect li [expr {$x1 + 0.04}] [expr {$yc - 0.085}] [expr {$x2 - 0.04}] [expr {$yc + 0.085}]
    # metal 1 out to the spine, over any guard ring on the way
    mcon [expr {$x1 + 0.4}] $yc
    rect m1 [expr {$xrail - 0.13}] [expr {$yc - 0.145}] [expr {$x1 + 0.545}] [expr {$yc + 0.145}]
    via1 $xrail $yc ns
}

# Substrate ring around rows, joined in metal 1 to the ground spine
proc guard_ring {x1 y1 x2 y2 xrail} {
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.41}] $x1 [expr {$y2 - 0.41}] $x2 $y2 \
                            $x1 $y1 [expr {$x1 + 0.41}] $y2 [expr {$x2 - 0.41}] $y1 $x2 $y2] {
        rect psd $a $b $c $d
        rect psc [expr {$a + 0.12}] [expr {$b + 0.12}] [expr {$c - 0.12}] [expr {$d - 0.12}]
        rect li [expr {$a + 0.04}] [expr {$b + 0.04}] [expr {$c - 0.04}] [expr {$d - 0.04}]
    }
    set yc [expr {$y1 + 0.205}]
    mcon [expr {$x1 + 0.4}] $yc
    rect m1 [expr {$xrail - 0.13}] [expr {$yc - 0.145}] [expr {$x1 + 0.545}] [expr {$yc + 0.145}]
    via1 $xrail $yc ns
}

# ==================================================================
# Devices by row, bottom up
# ==================================================================

# UP half to DN half: u.* nets become d.*, the named pairs swap
set updn {
    refr fb  refp fbp  refn fbn  up dn  upb dnb  upn dnn  upbn dnbn
    upp dnp  upbp dnbp  vcp vcn  dumpp dumpn  tsu tsd  tku tkd  tsu8 tsd8
}

proc rename {net} {
    global updn
    if {[string match u.* $net]} {return d.[string range $net 2 end]}
    foreach {a b} $updn {
        if {$net eq $a} {return $b}
        if {$net eq $b} {return $a}
    }
    return $net
}

# The same devices in reverse order, for the right half. Drain and
# source swap on odd finger counts, whose end columns then change sides.
proc flip {devices {map 0}} {
    set out {}
    foreach dev [lreverse $devices] {
        if {[lindex $dev 0] in {gap r}} {lappend out $dev; continue}
        lassign $dev t w l nf d g s
        if {$nf % 2} {lassign [list $s $d] d s}
        if {$map} {set d [rename $d]; set g [rename $g]; set s [rename $s]}
        lappend out [list $t $w $l $nf $d $g $s {*}[lrange $dev 7 end]]
    }
    return $out
}

proc mirror {devices} {flip $devices 1}

proc units {n dev} {lrepeat $n $dev}

# The logic is drawn k times the width of its first schematic, because
# the drawn wiring loads each node with about 10 fF. Long devices take
# more fingers, short ones more units of at most 6.2 um. Devices marked
# keep stay as listed.
proc widen {k devices} {
    set out {}
    foreach dev $devices {
        if {[lindex $dev 0] in {gap r} || [lindex $dev 7] eq "keep"} {
            lappend out [lrange $dev 0 6]
            continue
        }
        lassign $dev t w l nf d g s
        if {$l >= 0.26} {
            lappend out [list $t $w $l [expr {$nf * $k}] $d $g $s]
            continue
        }
        set total [expr {$w * $k}]
        set n [expr {int(ceil($total / 6.2 - 1e-9))}]
        while {abs(round($total / $n * 100) - $total / $n * 100) > 1e-6} {incr n}
        set unit [expr {round($total / $n * 100) / 100.0}]
        lappend out {*}[lrepeat $n [list $t $unit $l $nf $d $g $s]]
    }
    return $out
}

set dn {n 0.42 0.15 1 vss vss vss}
set dp {p 0.84 0.15 1 vdd vdd vdd}

# ------------------------------------------------------------------
# Reference resistors
# ------------------------------------------------------------------

set resistors {
    {r r141 u.ct1 u.ct2} {r r35 vdd vref} {gap 2.0} {r r35 vref vss} {r r141 d.ct2 d.ct1}
}

# ------------------------------------------------------------------
# Bias and coarse common-mode loop
# ------------------------------------------------------------------

set bias_n [list \
    {n 1 1 2 nref vbcp vss} {n 7 1 2 nhi vbcp vss} \
    {*}[units 2 {n 4 0.15 1 nref cp_hi nhi}] {*}[units 2 {n 4 0.15 1 vpr cp_en nref}] \
    {n 4 1 2 vnb vnb vss} {n 8 1 2 vbf vbf vss} \
    {n 0.84 0.15 1 vbf cp_enb vss} {n 0.42 0.15 1 cp_enb cp_en vss} \
    {n 0.84 0.15 1 vnb cp_enb vss} {n 0.42 0.15 1 cp_hib cp_hi vss} \
    {n 0.42 0.15 1 cmupb cmup vss} {n 1.5 1 1 vcp cmdown vss} {n 1.5 1 1 vcn cmdown vss} \
    {n 10 1 4 cmdown vbf vss} {n 10 1 4 cmup vbf vss}]

set bias_p {
    {p 8 1 2 vpr vpr vdd} {p 8 1 2 vnb vpr vdd} {p 2 1 2 vbfs vbp vdd}
    {p 2 0.15 1 vbf cp_enb vbfs} {p 0.84 0.15 1 vpcm cp_en vdd}
    {p 0.84 0.15 1 cp_enb cp_en vdd} {p 0.84 0.15 1 cp_hib cp_hi vdd}
    {p 0.84 0.15 1 cmupb cmup vdd} {p 4 1 1 vcp cmupb vdd} {p 4 1 1 vcn cmupb vdd}
    {p 10 1 4 cmdown cmhi vdd} {p 10 1 4 cmup vpcm vdd}
}

# ------------------------------------------------------------------
# Common-mode amplifier
# ------------------------------------------------------------------

# input pairs and tails ABBA in each half, the halves mirrored
set cmamp_n [list $dn \
    {n 10 1 2 u.ct1 vbf vss} {n 10 1 2 u.ct2 vbf vss} \
    {n 10 1 2 u.ct2 vbf vss} {n 10 1 2 u.ct1 vbf vss} \
    {n 8 0.5 1 cmhi vcp u.ct1} {n 8 0.5 1 vpcm vref u.ct2} \
    {n 8 0.5 1 vpcm vref u.ct2} {n 8 0.5 1 cmhi vcp u.ct1}]
set cmamp_n [concat $cmamp_n {{gap 1.0}} [mirror $cmamp_n]]

# diode and cross-coupled loads, one common centroid
set cmamp_p [list $dp \
    {p 20 1 2 vpcm vpcm vdd} {p 20 1 2 cmhi cmhi vdd} \
    {p 16 1 2 vpcm cmhi vdd} {p 16 1 2 cmhi vpcm vdd}]
set cmamp_p [concat $cmamp_p [flip $cmamp_p]]

# ------------------------------------------------------------------
# Dump followers
# ------------------------------------------------------------------

set follow_n [list $dn {n 20 1 14 u.ft8 vbf vss} \
    {*}[units 4 {n 4 0.15 1 u.ft cp_hi u.ft8}] {n 10 1 4 u.ft vbf vss} \
    {n 8 0.5 4 u.fd vcp u.ft} {n 8 0.5 4 dumpp dumpp u.ft}]
set follow_n [concat $follow_n {{gap 1.0}} [mirror $follow_n]]

set follow_p [list $dp {p 8 0.5 4 u.fd u.fd vdd} {p 8 0.5 4 dumpp u.fd vdd}]
set follow_p [concat $follow_p {{gap 1.0}} [mirror $follow_p]]

# ------------------------------------------------------------------
# Pump
# ------------------------------------------------------------------

# sinks ABBA across the axis, steering pairs mirrored
set sink {{n 5 1 2 tku vnb vss} {n 5 1 2 tkd vnb vss}}
set steer_n {{n 2 0.15 1 vcn upn tku} {n 2 0.15 1 dumpn upbn tku}}
set pump_n [concat [list $dn] $steer_n $sink [flip $sink] [mirror $steer_n] [list $dn]]

# sources ABBA across the axis
set source [list $dp {p 21.5 1 14 tsu8 vpcm vdd} {p 21.5 1 14 tsd8 vpcm vdd} \
    {p 21.5 1 2 tsu vpcm vdd} {p 21.5 1 2 tsd vpcm vdd}]
set source [concat $source [flip $source]]

set steer_p [list $dp {*}[units 4 {p 4 0.15 1 tsu cp_hib tsu8}] \
    {p 4 0.15 1 vcp upbp tsu} {p 4 0.15 1 dumpp upp tsu}]
set steer_p [concat $steer_p {{gap 1.0}} [mirror $steer_p]]

# ------------------------------------------------------------------
# Pump drivers and phase window
# ------------------------------------------------------------------

set driver_n {
    {n 0.42 0.15 1 upn upb vss} {n 0.42 0.15 1 upbn up vss}
    {n 1.26 0.15 1 upp upb vss} {n 1.26 0.15 1 upbp up vss}
}
set window_n {
    {n 0.84 0.15 1 early upb w.x1} {n 0.84 0.15 1 w.x1 dnb vss}
    {n 0.42 0.15 1 w.d1 early vss} {n 0.42 0.15 1 w.d2 w.d1 vss}
    {n 0.42 0.15 1 lateb w.d2 vss} {n 0.42 0.15 1 late lateb vss}
    {n 0.42 0.15 1 earlyb early vss}
    {n 0.42 0.15 1 wa wb vss} {n 0.42 0.15 1 wb wa vss}
    {n 1 0.15 1 wa early w.c} {n 1 0.15 1 w.c lateb vss}
    {n 1 0.15 1 wb early w.s} {n 1 0.15 1 w.s late vss}
    {n 0.84 0.15 1 pwin wb vss}
}
set driver_n [concat [list $dn] $driver_n $window_n [mirror $driver_n] [list $dn]]

set driver_p {
    {p 2.52 0.15 1 upn upb vdd} {p 2.52 0.15 1 upbn up vdd}
    {p 0.84 0.15 1 upp upb vdd} {p 0.84 0.15 1 upbp up vdd}
}
set window_p {
    {p 0.84 0.15 1 early upb vdd} {p 0.84 0.15 1 early dnb vdd}
    {p 0.84 0.15 1 w.d1 early vdd} {p 0.84 0.15 1 w.d2 w.d1 vdd}
    {p 0.84 0.15 1 lateb w.d2 vdd} {p 0.84 0.15 1 late lateb vdd}
    {p 0.84 0.15 1 earlyb early vdd}
    {p 0.42 0.15 1 wb wa vdd} {p 0.42 0.15 1 wa wb vdd}
    {p 2 0.15 1 wb earlyb w.cp} {p 2 0.15 1 w.cp late vdd}
    {p 2 0.15 1 wa earlyb w.sp} {p 2 0.15 1 w.sp lateb vdd}
    {p 1.68 0.15 1 pwin wb vdd}
}
set driver_p [concat [list $dp] $driver_p $window_p [mirror $driver_p] [list $dp]]

# ------------------------------------------------------------------
# Splitters, flip-flops and reset gate
# ------------------------------------------------------------------

set core_n [list $dn \
    {n 0.84 0.15 1 u.a refr vss keep} {n 1.26 0.15 1 refp u.a vss} \
    {n 1.26 0.15 1 u.b refr vss keep} {n 1 0.15 1 u.b vdd refn} \
    {n 1.68 0.15 1 vdd refn u.m} {n 1.68 0.15 1 vss refn u.mb} \
    {n 0.42 0.15 1 u.m u.mb u.mtn} {n 0.42 0.15 1 u.mb u.m u.mtn} \
    {n 2 1 2 u.mtn vbn vss} {n 1.68 0.15 1 u.m rst vss} {n 1.68 0.15 1 u.mb vss vss} \
    {n 1.68 0.15 1 u.sb u.m u.btn} {n 1.68 0.15 1 u.s u.mb u.btn} \
    {*}[units 4 {n 5 0.25 1 u.btn vbn vss}] \
    {n 1.68 0.15 1 u.s refp up} {n 1.68 0.15 1 u.sb refp upb} \
    {n 0.42 0.15 1 up upb u.stn} {n 0.42 0.15 1 upb up u.stn} \
    {n 2 1 2 u.stn vbn vss} {n 1.68 0.15 1 up rst vss} {n 1.68 0.15 1 upb vss vss}]
set reset_n {
    {n 0.84 0.15 1 rstb up a.x1} {n 0.84 0.15 1 rst upb a.tn}
    {n 10 1 4 a.tn vbn vss}
    {n 0.84 0.15 1 rst dnb a.tn} {n 0.84 0.15 1 a.x1 dn a.tn}
}
set core_n [concat $core_n $reset_n [mirror $core_n]]

set core_p [list $dp \
    {p 1.68 0.15 1 u.a refr vdd keep} {p 2.52 0.15 1 refp u.a vdd} \
    {p 2.52 0.15 1 u.b refr vdd keep} {p 2 0.15 1 u.b vss refn} \
    {p 3.36 0.15 1 vdd refp u.m} {p 3.36 0.15 1 vss refp u.mb} \
    {p 0.84 0.15 1 u.m u.mb u.mtp} {p 0.84 0.15 1 u.mb u.m u.mtp} \
    {p 4 1 2 u.mtp vbp vdd} {p 3.36 0.15 1 u.mb rstb vdd} {p 3.36 0.15 1 u.m vdd vdd} \
    {p 3.36 0.15 1 u.sb u.m u.btp} {p 3.36 0.15 1 u.s u.mb u.btp} \
    {*}[units 8 {p 5 0.25 1 u.btp vbp vdd}] \
    {p 3.36 0.15 1 u.s refn up} {p 3.36 0.15 1 u.sb refn upb} \
    {p 0.84 0.15 1 upb up u.stp} {p 0.84 0.15 1 up upb u.stp} \
    {p 4 1 2 u.stp vbp vdd} {p 3.36 0.15 1 upb rstb vdd} {p 3.36 0.15 1 up vdd vdd}]
set reset_p {
    {gap 0.6} {p 0.84 0.15 1 rstb up a.tp} {gap 0.6} {p 3.36 0.15 1 a.x2 upb a.tp}
    {p 20 1 4 a.tp vbp vdd}
    {p 3.36 0.15 1 rst dnb a.x2} {gap 0.6} {p 0.84 0.15 1 rstb dn a.tp} {gap 0.6}
}
set core_p [concat $core_p $reset_p [mirror $core_p]]

# ------------------------------------------------------------------
# Replica delay
# ------------------------------------------------------------------

set replica_n [list \
    {n 0.42 0.15 1 r.rn ref vss} {n 0.84 0.15 1 r.early r.rn vss} \
    {n 1.26 0.15 1 r.pn r.early r.a1} {n 1.26 0.15 1 r.a1 vdd r.a2} {n 1.26 0.15 1 r.a2 vdd vss} \
    {n 1 0.15 1 r.gate r.pn vss} {n 0.42 0.2 1 r.d1 r.pn vss} {n 0.42 0.2 1 r.half r.d1 vss} \
    {n 1 0.15 1 r.clk r.half vss} {n 6.76 0.15 1 vss r.clk vss} \
    {n 0.84 0.15 1 r.y vdd r.m2} {n 0.84 0.15 1 r.m2 r.clk vss} \
    {n 1.4 0.15 1 refr vdd r.m3} {n 1.4 0.15 1 r.m3 r.y vss}]

set replica_p {
    {p 0.84 0.15 1 r.rn ref vdd} {p 1.68 0.15 1 r.early r.rn vdd}
    {p 0.84 0.15 1 r.pn r.early vdd} {p 2 0.15 1 r.gate r.pn vdd}
    {p 0.84 0.2 1 r.d1 r.pn vdd} {p 0.84 0.2 1 r.half r.d1 vdd}
    {p 2 0.15 1 r.clk r.half vdd} {p 0.84 0.15 1 r.y r.clk vdd}
    {p 2 0.15 1 refr r.y vdd}
}

set rows [list \
    [list resistors r $resistors] \
    [list bias_n    n $bias_n] \
    [list bias_p    p $bias_p] \
    [list cmamp_n   n $cmamp_n] \
    [list cmamp_p   p $cmamp_p] \
    [list follow_n  n $follow_n] \
    [list follow_p  p $follow_p] \
    [list pump_n    n $pump_n] \
    [list source    p $source] \
    [list steer_p   p $steer_p] \
    [list driver_n  n [widen 3 $driver_n]] \
    [list driver_p  p [widen 3 $driver_p]] \
    [list core_n    n [widen 3 $core_n]] \
    [list core_p    p [widen 3 $core_p]] \
    [list replica_n n [widen 6 $replica_n]] \
    [list replica_p p [widen 6 $replica_p]]]

# ==================================================================
# Straps: channel tracks bottom up, and spines outwards
# ==================================================================

# Track order of each channel, bottom up. Braces and repeats are of no
# account: packing takes each net once, in order, with its mirror.
set channels {
    {{u.ct1 d.ct1} {u.ct2 d.ct2} vref vdd vss}
    {cmdown cmup cp_en cp_enb cp_hi vbcp vbf vnb}
    {vss nref nhi vnb vbf cp_hib cmdown vcp vcn vpr cp_enb cmupb cmup cp_en cp_hi cmhi vpcm vbp}
    {vdd vpr vnb vbfs vpcm cp_enb cp_hib cmupb cmup cmdown vbf vcp vcn vref vss}
    {{u.ct1 d.ct1} {u.ct2 d.ct2} vss vpcm cmhi vdd}
    {vdd vpcm cmhi cp_hi vbf vcp vcn dumpp dumpn vss}
    {vss {u.ft8 d.ft8} {u.ft d.ft} dumpp dumpn {u.fd d.fd} vdd}
    {vdd {u.fd d.fd} dumpp dumpn vss vnb upn dnn upbn dnbn}
    {vss vcn vcp dumpn dumpp tku tkd vdd vpcm}
    {tsu8 tsd8 tsu tsd vdd cp_hib upbp dnbp upp dnp}
    {vdd tsu8 tsd8 tsu tsd vcp vcn dumpp dumpn vss up upb dn dnb early w.d1 w.d2 lateb late wa
     wb}
    {vss upn dnn upbn dnbn upp dnp upbp dnbp pwin w.x1 w.c w.s late lateb w.d2 w.d1 wb wa earlyb
     early vdd up upb dn dnb}
    {upn dnn upbn dnbn upp dnp upbp dnbp pwin w.cp w.sp early w.d1 w.d2 lateb late earlyb wa wb
     vdd up upb dn dnb {u.a d.a} {u.m d.m} {u.mb d.mb} refp fbp refn fbn refr fb rst vbn vss}
    {{u.b d.b} {u.mtn d.mtn} {u.btn d.btn} {u.s d.s} {u.sb d.sb} {u.stn d.stn} a.tn a.x1 rst vss
     {u.a d.a} {u.m d.m} dn dnb fbn refp fbp {u.mb d.mb} upb rstb up refn vdd refr fb vbp upb dn}
    {{u.a d.a} {u.b d.b} {u.m d.m} {u.mb d.mb} {u.mtp d.mtp} {u.btp d.btp} {u.s d.s} {u.sb d.sb}
     {u.stp d.stp} a.tp a.x2 up upb dn dnb refn fbn refp fbp rst rstb vss vdd ref r.rn r.early
     r.pn r.d1 r.half r.clk r.y}
    {vss r.a1 r.a2 r.gate r.m2 r.m3 refr r.rn r.d1 r.early r.half r.clk r.pn r.y ref}
    {vdd r.rn r.early r.pn r.gate r.d1 r.half r.clk r.y refr}
}

set ports {vdd vss ref fb vbn vbp vbcp cp_en cp_hi vcp vcn pwin}

set rails {vdd vss}

set risers {
    ref fb vbn vbp vbcp cp_en cp_hi vcp vcn pwin
    cmdown cmhi cmup cmupb cp_enb cp_hib vbf vnb vpcm vpr vref
    u.ct1 u.ct2 d.ct1 d.ct2 u.fd d.fd dumpp dumpn tsu tsd tsu8 tsd8
    upn dnn upbn dnbn upp dnp upbp dnbp up upb dn dnb
    early earlyb late lateb w.d1 w.d2 wa wb
    refr refp fbp refn fbn rst rstb
    u.a d.a u.b d.b u.m d.m u.mb d.mb u.s d.s u.sb d.sb
    r.clk r.d1 r.early r.gate r.half r.pn r.rn r.y
}

set caps {{dumpp vss 6} {dumpn vss 10}}

# guard rings: first and last row of each, the bias and the pump
set rings {{1 2} {5 9}}

# ==================================================================
# Build
# ==================================================================

cellname create pfdcp
load pfdcp
build $rows $channels $rails $risers $ports $caps $rings
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "pfdcp: %d rows, %.2f by %.2f um" [llength $rows] \
    [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
gds write pfdcp.gds
quit -noprompt
