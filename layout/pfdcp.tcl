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

proc rect {layer x1 y1 x2 y2} {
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
    getcell $cells($kind) child 0 0 parent [snap5 $xc]um [snap5 [expr {$yb - [dict get $r bottom]}]]um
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
    getcell $cells($key) child 0 0 parent [snap5 $xc]um [snap5 $yo]um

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

set track_pitch 0.63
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

# Terminals of a channel, from the row below (up) and the row above (down)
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

proc build {rows channels rails risers ports caps} {
    global track_pitch device_gap spine_pitch

    # rail spines, left of every row
    set xleft 1e9
    foreach row $rows {
        set xleft [expr {min($xleft, -[row_width [lindex $row 2]] / 2.0)}]
    }
    set xs [expr {$xleft - 2.0}]
    foreach net $rails {
        set spine_x($net) $xs
        set xs [expr {$xs - 2 * $spine_pitch}]
    }

    # channel and row heights, bottom up
    set y 0.0
    set nrows [llength $rows]
    for {set i 0} {$i <= $nrows} {incr i} {
        set nets [lindex $channels $i]
        set y [expr {$y + 0.6}]
        set k 0
        foreach item $nets {
            foreach net $item {
                set yt [expr {$y + $k * $track_pitch}]
                if {[info exists track($i,$net)]} {set upper($i,$net) $yt} else {set track($i,$net) $yt}
            }
            incr k
        }
        set y [expr {$y + max(0, $k - 1) * $track_pitch + 0.6}]
        if {$i == $nrows} break
        set row_base($i) [expr {$y + 1.6}]
        set h [row_height [lindex [lindex $rows $i] 2]]
        set y [expr {$row_base($i) + $h + ($h > 12.0 ? 1.0 : 0.25)}]
    }
    set ytop $y
    set ypin [expr {$ytop + 1.0}]
    set ycap [expr {$ypin + 12.5}]

    # devices, taps and wells
    for {set i 0} {$i < $nrows} {incr i} {
        lassign [lindex $rows $i] name type devices
        set x [expr {-[row_width $devices] / 2.0}]
        set terms($i) {}
        foreach dev $devices {
            if {[lindex $dev 0] eq "gap"} {
                set x [expr {$x + [lindex $dev 1]}]
                continue
            }
            if {[lindex $dev 0] eq "r"} {
                global resistor
                lassign $dev t kind t1 t2
                lappend terms($i) {*}[resistor_place $kind $x $row_base($i) $t1 $t2]
                set x [expr {$x + 2 * [dict get $resistor($kind) half] + $device_gap}]
                continue
            }
            lassign $dev t w l nf d g s
            if {$t ne $type} {error "row $name: a $t device in a $type row"}
            lappend terms($i) {*}[transistor $t $w $l $nf $x $row_base($i) $d $g $s]
            set x [expr {$x + [device_width $l $nf] + $device_gap}]
        }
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

    # stubs from the rows into their channels
    for {set i 0} {$i <= $nrows} {incr i} {
        set stubs {}
        if {$i > 0} {
            foreach term $terms([expr {$i - 1}]) {
                lassign $term net x yt side
                if {$side ne "up"} continue
                if {![info exists track($i,$net)]} {error "channel $i has no track for $net"}
                lappend stubs [list $net $x $yt $track($i,$net) below]
            }
        }
        if {$i < $nrows} {
            foreach term $terms($i) {
                lassign $term net x yt side
                if {$side ne "down"} continue
                if {![info exists track($i,$net)]} {error "channel $i has no track for $net"}
                set ya [expr {[info exists upper($i,$net)] ? $upper($i,$net) : $track($i,$net)}]
                lappend stubs [list $net $x $ya $yt above]
            }
        }
        check_stubs $i $stubs
        foreach stub $stubs {
            lassign $stub net x ya yb side
            rect m2 [expr {$x - 0.14}] [expr {$ya - 0.18}] [expr {$x + 0.14}] [expr {$yb + 0.18}]
            set yt [expr {$side eq "below" ? $yb : $ya}]
            lappend span($i,$net,$yt) $x
            lappend reach($net) $x
        }
    }

    # Risers join a net's tracks in metal 4, at the middle of its
    # terminals, moved aside in steps until clear of the risers before it.
    foreach net $risers {
        set ys {}
        foreach key [array names track *,$net] {
            lappend ys $track($key)
            if {[info exists upper($key)]} {lappend ys $upper($key)}
        }
        if {[lsearch $ports $net] >= 0} {lappend ys $ypin}
        foreach cap $caps {if {[lindex $cap 0] eq $net} {lappend ys $ycap}}
        if {![info exists reach($net)]} {error "riser $net has no terminal"}
        set ys [lsort -real $ys]
        set y1 [lindex $ys 0]
        set y2 [lindex $ys end]
        set xm [lindex [lsort -real $reach($net)] [expr {[llength $reach($net)] / 2}]]
        for {set step 0} {$step < 400} {incr step} {
            set x [expr {$xm + (($step + 1) / 2) * 0.75 * ($step % 2 ? 1 : -1)}]
            set clear 1
            foreach other [array names riser_x] {
                lassign $riser_span($other) o1 o2
                if {$o2 + 0.5 < $y1 || $y2 + 0.5 < $o1} continue
                set gap [expr {$o2 >= $ypin && $y2 >= $ypin ? 1.15 : 0.75}]
                if {abs($riser_x($other) - $x) < $gap} {set clear 0; break}
            }
            if {$clear} break
        }
        set riser_x($net) $x
        set riser_span($net) [list $y1 $y2]
        rect m4 [expr {$x - 0.15}] [expr {$y1 - 0.225}] [expr {$x + 0.15}] [expr {$y2 + 0.225}]
    }

    # tracks
    for {set i 0} {$i <= $nrows} {incr i} {
        set drawn {}
        foreach net [concat {*}[lindex $channels $i]] {
            set yt [expr {[lsearch $drawn $net] >= 0 ? $upper($i,$net) : $track($i,$net)}]
            lappend drawn $net
            set xs {}
            if {[info exists span($i,$net,$yt)]} {
                set xs $span($i,$net,$yt)
                set prev -1e9
                set last -1e9
                # stubs of one net closer than a via pitch share one via
                foreach x [lsort -real $xs] {
                    if {$x - $prev < 0.7} {
                        rect m2 [expr {$prev - 0.14}] [expr {$yt - 0.19}] [expr {$x + 0.14}] [expr {$yt + 0.19}]
                    }
                    if {$x - $last >= 0.7} {
                        via2 $x $yt
                        set last $x
                    }
                    set prev $x
                }
            }
            if {[info exists spine_x($net)]} {
                lappend xs $spine_x($net)
                via2 $spine_x($net) $yt
                lappend spine_y($net) $yt
            } elseif {[info exists riser_x($net)]} {
                lappend xs $riser_x($net)
                via3 $riser_x($net) $yt
            } elseif {[llength [array names track *,$net]] > 1 || [info exists upper($i,$net)]} {
                error "$net runs in more than one channel and has no riser"
            }
            if {[llength $xs] < 2} {error "channel $i: $net has one end only"}
            set xs [lsort -real $xs]
            set x1 [lindex $xs 0]
            set x2 [lindex $xs end]
            # short tracks grow to metal 3's minimum area
            if {$x2 - $x1 < 0.4} {
                set xc [expr {($x1 + $x2) / 2.0}]
                set x1 [expr {$xc - 0.2}]
                set x2 [expr {$xc + 0.2}]
            }
            rect m3 [expr {$x1 - 0.19}] [expr {$yt - 0.165}] [expr {$x2 + 0.19}] [expr {$yt + 0.165}]
            lappend used($i,$yt) [list $x1 $x2 $net]
        }
        foreach key [array names used $i,*] {
            set spans [lsort -real -index 0 $used($key)]
            for {set k 1} {$k < [llength $spans]} {incr k} {
                lassign [lindex $spans [expr {$k - 1}]] a1 b1 n1
                lassign [lindex $spans $k] a2 b2 n2
                if {$a2 - $b1 < 0.7} {error "channel $i: $n1 and $n2 overlap on their shared track"}
            }
        }
    }

    # Reservoirs above the pins, outside their risers, the bottom plates
    # strapped in metal 3 to the ground spine
    if {[llength $caps]} {
        set order [lsort -real -index 1 [lmap cap $caps {list [lindex $cap 0] $riser_x([lindex $cap 0]) [lindex $cap 1]}]]
        foreach item $order side {left right} {
            lassign $item top xr bottom
            set cx [expr {$side eq "left" ? $xr - 12.0 : $xr + 12.0}]
            capacitor $cx $ycap [expr {$side eq "left"}]
            set inner [expr {$side eq "left" ? $cx + 8.0 : $cx - 8.0}]
            rect m4 [expr {min($inner, $xr)}] [expr {$ycap - 1.0}] [expr {max($inner, $xr)}] [expr {$ycap + 1.0}]
            set yb [expr {$ycap - 9.5}]
            rect m3 $spine_x($bottom) [expr {$yb - 0.5}] $cx [expr {$yb + 0.5}]
            via2 $spine_x($bottom) $yb
            lappend spine_y($bottom) $yb
        }
    }

    # rail spines
    foreach net $rails {
        if {[lsearch $ports $net] >= 0} {lappend spine_y($net) $ypin}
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
        } elseif {[info exists riser_x($net)]} {
            set x $riser_x($net)
        } else {
            error "port $net has no riser"
        }
        rect m4 [expr {$x - 0.4}] [expr {$ypin - 0.4}] [expr {$x + 0.4}] [expr {$ypin + 0.4}]
        box values [snap5 [expr {$x - 0.4}]]um [snap5 [expr {$ypin - 0.4}]]um \
            [snap5 [expr {$x + 0.4}]]um [snap5 [expr {$ypin + 0.4}]]um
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

# Substrate or well taps under a row, joined in local interconnect to
# the rail's spine
proc tap_strip {type yc x1 x2 xrail} {
    set diff [expr {$type eq "n" ? "psd" : "nsd"}]
    set cont [expr {$type eq "n" ? "psc" : "nsc"}]
    rect $diff $x1 [expr {$yc - 0.205}] $x2 [expr {$yc + 0.205}]
    rect $cont [expr {$x1 + 0.12}] [expr {$yc - 0.085}] [expr {$x2 - 0.12}] [expr {$yc + 0.085}]
    rect li [expr {$xrail - 0.2}] [expr {$yc - 0.085}] [expr {$x2 - 0.04}] [expr {$yc + 0.085}]
    mcon $xrail $yc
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
        lappend out [list $t $w $l $nf $d $g $s]
    }
    return $out
}

proc mirror {devices} {flip $devices 1}

proc units {n dev} {lrepeat $n $dev}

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
    {n 0.42 0.38 1 w.d1 early vss} {n 0.42 0.38 1 w.d2 w.d1 vss}
    {n 0.42 0.25 1 lateb w.d2 vss} {n 0.42 0.15 1 late lateb vss}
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
    {p 0.84 0.38 1 w.d1 early vdd} {p 0.84 0.38 1 w.d2 w.d1 vdd}
    {p 0.84 0.25 1 lateb w.d2 vdd} {p 0.84 0.15 1 late lateb vdd}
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
    {n 0.84 0.15 1 u.a refr vss} {n 1.26 0.15 1 refp u.a vss} \
    {n 1.26 0.15 1 u.b refr vss} {n 1 0.15 1 u.b vdd refn} \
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
    {p 1.68 0.15 1 u.a refr vdd} {p 2.52 0.15 1 refp u.a vdd} \
    {p 2.52 0.15 1 u.b refr vdd} {p 2 0.15 1 u.b vss refn} \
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
    {n 1 0.15 1 r.clk r.half vss} {*}[units 4 {n 6.1 0.15 1 vss r.clk vss}] \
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
    [list driver_n  n $driver_n] \
    [list driver_p  p $driver_p] \
    [list core_n    n $core_n] \
    [list core_p    p $core_p] \
    [list replica_n n $replica_n] \
    [list replica_p p $replica_p]]

# ==================================================================
# Straps: channel tracks bottom up, and spines outwards
# ==================================================================

# Nets in one braced group share a track.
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

set rails {vss vdd}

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

set caps {{dumpp vss} {dumpn vss}}

# ==================================================================
# Build
# ==================================================================

cellname create pfdcp
load pfdcp
build $rows $channels $rails $risers $ports $caps
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "pfdcp: %d rows, %.2f by %.2f um" [llength $rows] \
    [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
gds write pfdcp.gds
quit -noprompt
