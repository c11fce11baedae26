# ------------------------------------------------------------------
# pfdcp.tcl  detector and charge pump layout, cell by cell
# ------------------------------------------------------------------

drc off
units internal
snap internal

# ==================================================================
# Drawing
# ==================================================================

proc snap5 {x} {expr {round($x * 200.0) / 200.0}}

proc rect {layer x1 y1 x2 y2} {
    box values [snap5 [expr {min($x1,$x2)}]]um [snap5 [expr {min($y1,$y2)}]]um \
        [snap5 [expr {max($x1,$x2)}]]um [snap5 [expr {max($y1,$y2)}]]um
    paint $layer
}

# Straps are centre lines. Vias carry their metal ends.
array set wire {li 0.17 m1 0.23 m2 0.26 m3 0.30 m4 0.40 poly 0.15}

proc line {layer x1 y1 x2 y2} {
    set h [expr {$::wire($layer) / 2.0}]
    rect $layer [expr {min($x1,$x2) - $h}] [expr {min($y1,$y2) - $h}] \
        [expr {max($x1,$x2) + $h}] [expr {max($y1,$y2) + $h}]
}

proc via1 {x y} {
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
    rect m1 [expr {$x-0.13}] [expr {$y-0.18}] [expr {$x+0.13}] [expr {$y+0.18}]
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
    rect m4 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
}

# ==================================================================
# Rows
# ==================================================================

# Row levels above the row base: ground rail, n diffusion below its gate
# pads, p diffusion above its gate pads, supply rail
array set level {
    vss 0.24  ntop 2.80  nvia 2.62  ngate 3.075
    pgate 3.68  pvia 4.18  pbottom 4.00  vdd 8.54
    well 3.30  top 9.00
}

# Rail with its tap strip under it, contacted along the whole length
proc rail {net x1 x2 y} {
    if {$net eq "vss"} {
        set diff psd; set cont psc
    } else {
        set diff nsd; set cont nsc
    }
    rect $diff $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
    rect $cont [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect m1 $x1 [expr {$y - 0.24}] $x2 [expr {$y + 0.24}]
}

proc logic_row {x1 x2 yb} {
    global level
    rail vss $x1 $x2 [expr {$yb + $level(vss)}]
    rail vdd $x1 $x2 [expr {$yb + $level(vdd)}]
    rect nwell [expr {$x1 - 0.2}] [expr {$yb + $level(well)}] [expr {$x2 + 0.2}] [expr {$yb + $level(top)}]
}

# ==================================================================
# Devices
# ==================================================================

array set model {n sky130_fd_pr__nfet_01v8 p sky130_fd_pr__pfet_01v8}

proc fet_cell {type w l nf} {
    global model cells
    set key "$type $w $l $nf"
    if {![info exists cells($key)]} {
        if {$type eq "n"} {set pads {topc 1 botc 0}} else {set pads {topc 0 botc 1}}
        set cells($key) [magic::gencell_makecell sky130::$model($type) \
            w $w l $l nf $nf m 1 guard 0 full_metal 1 viasrc 100 viadrn 100 viagate 100 {*}$pads]
    }
    return $cells($key)
}

# One device of a logic row: gate pads face the gap between the n and p
# diffusions. Strips alternate a, b, a from the left. A strip on the
# device's own rail is tied to the rail in metal 1. The gate mode is L or
# R (a via beside the pad, or on the outer pad of a fingered device),
# tie (to the strip on the rail) or none.
proc fet {type w l nf x yb g a b mode} {
    global level
    set cell [fet_cell $type $w $l $nf]
    if {$type eq "n"} {
        set edge [expr {$yb + $level(ntop)}]
        set yo [expr {$edge + 0.155 - $w / 2.0}]
        set yg [expr {$yb + $level(ngate)}]
        set rail vss
        set yr [expr {$yb + $level(vss)}]
    } else {
        set edge [expr {$yb + $level(pbottom)}]
        set yo [expr {$edge - 0.18 + $w / 2.0}]
        set yg [expr {$yb + $level(pgate)}]
        set rail vdd
        set yr [expr {$yb + $level(vdd)}]
    }
    box values 0 0 0 0
    getcell $cell child 0 0 parent [snap5 $x]um [snap5 $yo]um

    set pitch [expr {$l + 0.29}]
    set railx {}
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [expr {$x + ($k - $nf / 2.0) * $pitch}]
        set net [expr {$k % 2 ? $b : $a}]
        if {$net eq $rail} {
            rect m1 [expr {$xs - 0.115}] $edge [expr {$xs + 0.115}] $yr
            lappend railx $xs
        }
    }

    set first [expr {$x + (0.5 - $nf / 2.0) * $pitch}]
    set last [expr {$x + ($nf - 0.5 - $nf / 2.0) * $pitch}]
    set half [expr {max(0.145, $l / 2.0 - 0.02)}]
    if {$nf > 1} {
        rect m1 [expr {$first - $half}] [expr {$yg - 0.115}] [expr {$last + $half}] [expr {$yg + 0.115}]
    }
    switch $mode {
        L {
            set xv [expr {$nf > 1 ? $first : $x - 0.65}]
            rect m1 [expr {$xv - 0.18}] [expr {$yg - 0.115}] $x [expr {$yg + 0.115}]
            via1h $xv $yg
        }
        R {
            set xv [expr {$nf > 1 ? $last : $x + 0.65}]
            rect m1 $x [expr {$yg - 0.115}] [expr {$xv + 0.18}] [expr {$yg + 0.115}]
            via1h $xv $yg
        }
        none {
            if {$nf == 1} {rect m1 [expr {$x - 0.19}] [expr {$yg - 0.115}] [expr {$x + 0.19}] [expr {$yg + 0.115}]}
        }
        tie {
            set xs [lindex $railx 0]
            rect m1 $x [expr {$yg - 0.115}] [expr {$xs + ($xs < $x ? -0.115 : 0.115)}] [expr {$yg + 0.115}]
            rect m1 [expr {$xs - 0.115}] [expr {$yg - 0.115}] [expr {$xs + 0.115}] $edge
        }
    }
}

# via beside a gate pad, its metal 1 wide along the pad
proc via1h {x y} {
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
    rect m1 [expr {$x-0.18}] [expr {$y-0.13}] [expr {$x+0.18}] [expr {$y+0.13}]
    rect m2 [expr {$x-0.13}] [expr {$y-0.18}] [expr {$x+0.13}] [expr {$y+0.18}]
}

# ==================================================================
# Cells
# ==================================================================

# A cell is a device table and a strap table in its own coordinates,
# x from its origin and y from its row base. A device is
# {type w l nf x gate a b mode}; a strap is {net layer x1 y1 x2 y2} or
# {net v1|v2|v3 x y}, and poly joins the gates of an inverter.
proc place {cell ox yb dir nets} {
    global cells_table
    lassign $cells_table($cell) devices straps
    foreach dev $devices {
        lassign $dev type w l nf x g a b mode
        set g [net_of $g $nets]
        set a [net_of $a $nets]
        set b [net_of $b $nets]
        if {$dir < 0} {
            if {$nf % 2} {lassign [list $b $a] a b}
            set mode [string map {L R R L} $mode]
        }
        fet $type $w $l $nf [expr {$ox + $dir * $x}] $yb $g $a $b $mode
    }
    foreach strap $straps {
        set kind [lindex $strap 1]
        if {$kind in {v1 v2 v3 vg}} {
            lassign $strap net kind x y
            via[string map {v1 1 v2 2 v3 3 vg 1g} $kind] [expr {$ox + $dir * $x}] [expr {$yb + $y}]
        } else {
            lassign $strap net layer x1 y1 x2 y2
            line $layer [expr {$ox + $dir * $x1}] [expr {$yb + $y1}] [expr {$ox + $dir * $x2}] [expr {$yb + $y2}]
        }
    }
}

proc net_of {role nets} {
    if {[dict exists $nets $role]} {return [dict get $nets $role]}
    return $role
}

proc via1g {x y} {via1h $x $y}

# ------------------------------------------------------------------
# Splitter: refr to refp (two inverters) and refn (inverter and an
# always-on pass gate)
# ------------------------------------------------------------------

set cells_table(split) {
    {
        {n 1.26 0.15 1 0.0 in vss b L}
        {p 2.52 0.15 1 0.0 in vdd b none}
        {n 1.0  0.15 1 1.4 vdd b outn L}
        {p 2.0  0.15 1 1.4 vss b outn R}
        {n 0.84 0.15 1 3.2 in vss a L}
        {p 1.68 0.15 1 3.2 in vdd a none}
        {n 1.26 0.15 1 4.6 a vss outp L}
        {p 2.52 0.15 1 4.6 a vdd outp none}
    } {
        {in   poly 0.0 3.075 0.0 3.68}
        {in   poly 3.2 3.075 3.2 3.68}
        {a    poly 4.6 3.075 4.6 3.68}
        {in   m2 -0.65 3.075 -0.65 0.32}
        {in   v2 -0.65 0.32}
        {in   m2 2.55 3.075 2.55 0.32}
        {in   v2 2.55 0.32}
        {in   m3 -0.65 0.32 2.55 0.32}
        {b    v1 0.22 2.62}
        {b    v1 0.22 4.18}
        {b    m2 0.22 2.62 0.22 4.18}
        {b    v1 1.18 2.62}
        {b    v1 1.18 4.18}
        {b    m2 1.18 2.62 1.18 4.18}
        {b    m2 0.22 2.62 1.18 2.62}
        {vdd  m2 0.75 3.075 0.75 8.54}
        {vdd  v1 0.75 8.54}
        {vss  m2 2.05 3.68 2.05 0.24}
        {vss  v1 2.05 0.24}
        {a    v1 3.42 2.62}
        {a    v1 3.42 4.18}
        {a    m2 3.42 2.62 3.42 4.18}
        {a    m2 3.42 3.075 3.95 3.075}
        {outn v1 1.62 2.62}
        {outn v1 1.62 4.18}
        {outn m2 1.62 0.96 1.62 7.36}
        {outn v2 1.62 0.96}
        {outn v2 1.62 7.36}
        {outp v1 4.82 2.62}
        {outp v1 4.82 4.18}
        {outp m2 4.82 1.60 4.82 8.00}
        {outp v2 4.82 1.60}
        {outp v2 4.82 8.00}
    }
}

# ------------------------------------------------------------------
# Latch: pass gates at the ends, reset devices, cross-coupled pair
# around its tails
# ------------------------------------------------------------------

proc latch_table {yck yckb} {
    list {
        {n 1.68 0.15 1 0.0  ck  d   q    L}
        {p 3.36 0.15 1 0.0  ckb d   q    R}
        {n 1.68 0.15 1 1.4  r   q   vss  R}
        {p 3.36 0.15 1 1.4  vdd q   vdd  tie}
        {n 0.42 0.15 1 2.8  qb  q   tn   R}
        {p 0.84 0.15 1 2.8  qb  q   tp   none}
        {n 2    1    2 5.0  vbn vss tn   L}
        {p 4    1    2 5.0  vbp vdd tp   R}
        {n 0.42 0.15 1 7.2  q   tn  qb   L}
        {p 0.84 0.15 1 7.2  q   tp  qb   none}
        {n 1.68 0.15 1 8.6  vss vss qb   tie}
        {p 3.36 0.15 1 8.6  rb  vdd qb   L}
        {n 1.68 0.15 1 10.0 ck  qb  db   R}
        {p 3.36 0.15 1 10.0 ckb qb  db   L}
    } [list \
        {qb  poly 2.8 3.075 2.8 3.68} \
        {q   poly 7.2 3.075 7.2 3.68} \
        {q   v1 0.22 2.62} {q v1 0.22 4.18} {q m2 0.22 2.62 0.22 4.18} \
        {q   v1 1.18 2.62} {q v1 1.18 4.18} {q m2 1.18 2.62 1.18 4.18} \
        {q   v1 2.58 2.62} {q v1 2.58 4.18} {q m2 2.58 2.62 2.58 6.08} {q v2 2.58 6.08} \
        {q   m2 0.22 2.62 2.58 2.62} \
        {q   m2 6.55 3.075 6.55 6.08} {q v2 6.55 6.08} {q m3 2.58 6.08 6.55 6.08} \
        {qb  v1 7.42 2.62} {qb v1 7.42 4.18} {qb m2 7.42 2.62 7.42 6.72} {qb v2 7.42 6.72} \
        {qb  v1 8.82 2.62} {qb v1 8.82 4.18} {qb m2 8.82 2.62 8.82 4.18} \
        {qb  v1 9.78 2.62} {qb v1 9.78 4.18} {qb m2 9.78 2.62 9.78 4.18} \
        {qb  m2 7.42 2.62 9.78 2.62} \
        {qb  m2 3.45 3.075 3.45 6.72} {qb v2 3.45 6.72} {qb m3 3.45 6.72 7.42 6.72} \
        {tn  v1 3.02 2.62} {tn m2 3.02 2.62 3.02 1.40} {tn v1 5.0 1.40} \
        {tn  v1 6.98 2.62} {tn m2 6.98 2.62 6.98 1.40} {tn m2 3.02 1.40 6.98 1.40} \
        {tp  v1 3.02 4.18} {tp m2 3.02 4.18 3.02 7.6} {tp v1 5.0 7.6} \
        {tp  v1 6.98 4.18} {tp m2 6.98 4.18 6.98 7.6} {tp m2 3.02 7.6 6.98 7.6} \
        {vbn m2 4.355 3.075 4.355 5.44} {vbn v2 4.355 5.44} \
        {vbp m2 5.645 3.68 5.645 2.24} {vbp v2 5.645 2.24} \
        {r   m2 2.05 3.075 2.05 4.80} {r v2 2.05 4.80} \
        {rb  m2 7.95 3.68 7.95 8.64} {rb v2 7.95 8.64} \
        [list ck m2 -0.65 3.075 -0.65 $yck] [list ck v2 -0.65 $yck] \
        [list ck m2 10.65 3.075 10.65 $yck] [list ck v2 10.65 $yck] \
        [list ck m3 -0.65 $yck 10.65 $yck] \
        [list ckb m2 0.65 3.68 0.65 $yckb] [list ckb v2 0.65 $yckb] \
        [list ckb m2 9.35 3.68 9.35 $yckb] [list ckb v2 9.35 $yckb] \
        [list ckb m3 0.65 $yckb 9.35 $yckb] \
        {d   v1 -0.22 2.62} {d v1 -0.22 4.18} {d m2 -0.22 2.62 -0.22 4.18} \
        {db  v1 10.22 2.62} {db v1 10.22 4.18} {db m2 10.22 2.62 10.22 4.18}]
}

set cells_table(master) [latch_table 0.96 8.00]
set cells_table(slave)  [latch_table 1.60 7.36]

# ------------------------------------------------------------------
# Buffer between master and slave, its short tails in ten units
# ------------------------------------------------------------------

set devices {
    {n 1.68 0.15 1 0.0 inp outn tn L}
    {p 3.36 0.15 1 0.0 inp outn tp none}
    {n 1.68 0.15 1 13.4 inn tn outp R}
    {p 3.36 0.15 1 13.4 inn tp outp none}
}
set straps {
    {inp  poly 0.0 3.075 0.0 3.68}
    {inn  poly 13.4 3.075 13.4 3.68}
    {inp  m2 -0.65 3.075 -0.65 6.08}
    {inp  v2 -0.65 6.08}
    {inn  m2 14.05 3.075 14.05 0.32}
    {inn  v2 14.05 0.32}
    {outn v1 -0.22 2.62}
    {outn v1 -0.22 4.18}
    {outn m2 -0.22 2.62 -0.22 8.00}
    {outn v2 -0.22 8.00}
    {outp v1 13.62 2.62}
    {outp v1 13.62 4.18}
    {outp m2 13.62 2.62 13.62 4.18}
    {tn   v1 0.22 1.40}
    {tn   v1 13.18 1.40}
    {tn   m2 0.22 1.40 13.18 1.40}
    {tp   v1 0.22 7.1}
    {tp   v1 13.18 7.1}
    {tp   m2 0.22 7.1 13.18 7.1}
    {vbn  m1 1.07 3.075 12.13 3.075}
    {vbn  vg 1.25 3.075}
    {vbn  m2 1.25 3.075 1.25 5.44}
    {vbn  v2 1.25 5.44}
    {vbp  m1 0.52 3.68 12.13 3.68}
    {vbp  vg 0.7 3.68}
    {vbp  m2 0.7 3.68 0.7 2.24}
    {vbp  v2 0.7 2.24}
}
foreach k {0 1 2 3 4 5 6 7 8 9} {
    set x [expr {1.9 + 1.12 * $k}]
    lappend devices [list n 2.0 0.25 1 $x vbn vss tn none] [list p 4.0 0.25 1 $x vbp vdd tp none]
    lappend straps [list tn v1 [expr {$x + 0.27}] 1.40] [list tp v1 [expr {$x + 0.27}] 7.1]
}
set cells_table(buffer) [list $devices $straps]

# ==================================================================
# Floorplan
# ==================================================================

# UP half to DN half
set updn {
    refr fb  refp fbp  refn fbn  up dn  upb dnb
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

proc rename_all {nets} {
    set out {}
    dict for {role net} $nets {dict set out $role [rename $net]}
    return $out
}

# ------------------------------------------------------------------
# Detector row, UP half left of the axis in signal order
# ------------------------------------------------------------------

set row1 0.0

# cell, origin, nets
set detector {
    {split  -52.1 {in refr outp refp outn refn}}
    {master -46.1 {d vdd db vss q u.m qb u.mb ck refn ckb refp r rst rb rstb tn u.mtn tp u.mtp}}
    {buffer -34.3 {inp u.m inn u.mb outp u.s outn u.sb tn u.btn tp u.btp}}
    {slave  -19.0 {d u.s db u.sb q up qb upb ck refp ckb refn r rst rb rstb tn u.stn tp u.stp}}
}

# Straps between the cells of the UP half, row coordinates
set detector_straps {
    {refn m3 -50.48 0.96 -46.75 0.96}
    {refp m3 -47.28 8.00 -45.45 8.00}
    {refp m3 -47.28 1.60 -19.65 1.60}
    {refn m3 -50.48 7.36 -18.35 7.36}
    {u.m  m3 -39.55 6.08 -34.95 6.08}
    {u.mb m2 -38.68 2.62 -38.68 0.32}
    {u.mb v2 -38.68 0.32}
    {u.mb m3 -38.68 0.32 -20.25 0.32}
    {u.s  m2 -20.68 4.18 -19.22 4.18}
    {u.sb m3 -34.52 8.00 -8.78 8.00}
    {u.sb m2 -8.78 4.18 -8.78 8.00}
    {u.sb v2 -8.78 8.00}
    {vbn  m3 -41.745 5.44 -14.645 5.44}
    {vbp  m3 -40.455 2.24 -13.355 2.24}
    {rst  m3 -44.05 4.80 -16.95 4.80}
    {rstb m3 -38.15 8.64 -11.05 8.64}
}

proc draw_strap {strap yb dir} {
    if {[lindex $strap 1] in {v1 v2 v3 vg}} {
        lassign $strap net kind x y
        via[string map {v1 1 v2 2 v3 3 vg 1g} $kind] [expr {$dir * $x}] [expr {$yb + $y}]
    } else {
        lassign $strap net layer x1 y1 x2 y2
        line $layer [expr {$dir * $x1}] [expr {$yb + $y1}] [expr {$dir * $x2}] [expr {$yb + $y2}]
    }
}

proc draw_detector {} {
    global detector detector_straps row1
    logic_row -53.5 53.5 $row1
    foreach entry $detector {
        lassign $entry cell ox nets
        place $cell $ox $row1 1 $nets
        place $cell [expr {-$ox}] $row1 -1 [rename_all $nets]
    }
    foreach strap $detector_straps {
        draw_strap $strap $row1 1
        draw_strap $strap $row1 -1
    }
}

# ==================================================================
# Build
# ==================================================================

cellname create pfdcp
load pfdcp
draw_detector
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "pfdcp: %.2f by %.2f um" [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
gds write pfdcp.gds
quit -noprompt
