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

# via2 and via3 stacked, with a metal-3 pad of the minimum area
proc via23 {x y} {
    via2 $x $y
    via3 $x $y
    rect m3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
}

proc via3 {x y} {
    rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    rect m3 [expr {$x-0.19}] [expr {$y-0.165}] [expr {$x+0.19}] [expr {$y+0.165}]
    rect m4 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
}

# ==================================================================
# Rows
# ==================================================================

# A row is a ground rail with its taps, an n region below the gate pads,
# a p region above them and a supply rail. Without a p region the row
# ends above the n gate pads. Levels are absolute once the row is set.
proc row {yb hn hp} {
    global lv
    set lv(yb)      $yb
    set lv(hp)      $hp
    set lv(vss)     [expr {$yb + 0.24}]
    set lv(ntop)    [expr {$yb + 0.8 + $hn}]
    set lv(ngate)   [expr {$lv(ntop) + 0.275}]
    set lv(pgate)   [expr {$lv(ntop) + 0.88}]
    set lv(pbottom) [expr {$lv(ntop) + 1.2}]
    set lv(vdd)     [expr {$lv(pbottom) + $hp + 0.54}]
    set lv(well)    [expr {$lv(ntop) + 0.5}]
    set lv(top)     [expr {$hp > 0 ? $lv(vdd) + 0.46 : $lv(ntop) + 0.6}]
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

proc rails {x1 x2} {
    global lv
    rail vss $x1 $x2 $lv(vss)
    if {$lv(hp) > 0} {
        rail vdd $x1 $x2 $lv(vdd)
        rect nwell [expr {$x1 - 0.2}] $lv(well) [expr {$x2 + 0.2}] $lv(top)
    }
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

# One device of a row: gate pads face the gap between the n and p
# diffusions. Strips alternate a, b, a from the left. A strip on the
# device's own rail is tied to the rail in metal 1. The gate mode is L or
# R (a via beside the pad, or on the outer pad of a fingered device),
# tie (to the strip on the rail) or none.
proc fet {type w l nf x g a b mode} {
    global lv
    set cell [fet_cell $type $w $l $nf]
    if {$type eq "n"} {
        set edge $lv(ntop)
        set yo [expr {$edge + 0.155 - $w / 2.0}]
        set yg $lv(ngate)
        set rail vss
        set yr $lv(vss)
    } else {
        set edge $lv(pbottom)
        set yo [expr {$edge - 0.18 + $w / 2.0}]
        set yg $lv(pgate)
        set rail vdd
        set yr $lv(vdd)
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
            set xv [expr {$nf > 1 ? $first : $x - [beside $l]}]
            rect m1 [expr {$xv - 0.18}] [expr {$yg - 0.115}] $x [expr {$yg + 0.115}]
            via1h $xv $yg
        }
        R {
            set xv [expr {$nf > 1 ? $last : $x + [beside $l]}]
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

# Gate via of a single finger, clear of its strips' vias
proc beside {l} {
    expr {$l >= 0.5 ? $l / 2.0 + 0.575 : 0.65}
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
# {type w l nf x gate a b mode}. Placed turned (dir -1), a single finger
# exchanges its strips.
proc place {cell ox dir nets} {
    global cells_table lv
    set yb $lv(yb)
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
        fet $type $w $l $nf [expr {$ox + $dir * $x}] $g $a $b $mode
    }
    foreach strap $straps {draw_strap $strap $dir $ox}
}

proc net_of {role nets} {
    if {[dict exists $nets $role]} {return [dict get $nets $role]}
    return $role
}

# A strap is {net layer x1 y1 x2 y2}, {net box layer x1 y1 x2 y2} or
# {net v1|v2|v3|v23|vg x y}, in row coordinates, turned by dir about ox.
proc draw_strap {strap dir {ox 0.0}} {
    set yb $::lv(yb)
    set kind [lindex $strap 1]
    if {$kind eq "box"} {
        lassign $strap net kind layer x1 y1 x2 y2
        rect $layer [expr {$ox + $dir * $x1}] [expr {$yb + $y1}] [expr {$ox + $dir * $x2}] [expr {$yb + $y2}]
    } elseif {$kind in {v1 v2 v3 vg v23}} {
        lassign $strap net kind x y
        via[string map {v23 23 v1 1 v2 2 v3 3 vg 1h} $kind] [expr {$ox + $dir * $x}] [expr {$yb + $y}]
    } else {
        lassign $strap net layer x1 y1 x2 y2
        line $layer [expr {$ox + $dir * $x1}] [expr {$yb + $y1}] [expr {$ox + $dir * $x2}] [expr {$yb + $y2}]
    }
}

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
    xw1a xw1b  refr fb  refp fbp  refn fbn  up dn  upb dnb  x1a x1b  x2a x2b
    vcp vcn  dumpp dumpn  tsu tsd  tku tkd  tsu8 tsd8
    upn dnn  upbn dnbn  upp dnp  upbp dnbp
    fpt fnt  fpd fnd  fpt8 fnt8  cmta1 cmtb1  cmta2 cmtb2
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

# ------------------------------------------------------------------
# Reset gate on the axis. Each NAND and NOR stack is split in two, one
# with up on top and one with dn on top, so UP and DN load it alike.
# ------------------------------------------------------------------

set cells_table(reset) {
    {
        {n 0.42 0.15 1 -1.2 dn  x1a  tn_r R}
        {p 1.68 0.15 1 -1.2 dnb x2a  rst  R}
        {n 0.42 0.15 1 -2.6 up  rstb x1a  R}
        {p 0.84 0.15 1 -2.6 up  rstb tp_r none}
        {n 0.84 0.15 1 -4.0 upb rst  tn_r L}
        {p 1.68 0.15 1 -4.0 upb tp_r x2a  none}
    } {
        {up   poly -2.6 3.075 -2.6 3.68}
        {upb  poly -4.0 3.075 -4.0 3.68}
        {rstb v1 -2.82 2.62}
        {rstb v1 -2.82 4.18}
        {rstb m2 -2.82 2.62 -2.82 8.64}
        {rstb v2 -2.82 8.64}
        {x1a  v1 -2.38 2.62}
        {x1a  v1 -1.42 2.62}
        {x1a  m2 -2.38 2.62 -1.42 2.62}
        {x2a  v1 -3.78 4.18}
        {x2a  v2 -3.78 4.16}
        {x2a  v1 -1.42 4.18}
        {x2a  v2 -1.42 4.16}
        {x2a  m3 -3.78 4.16 -1.42 4.16}
        {tp_r v1 -2.38 4.18}
        {tp_r m2 -2.38 4.18 -2.38 3.52}
        {tp_r v2 -2.38 3.52}
        {tp_r v1 -4.22 4.18}
        {tp_r m2 -4.22 4.18 -4.22 3.52}
        {tp_r v2 -4.22 3.52}
        {tp_r m3 -4.22 3.52 0.0 3.52}
        {rst  v1 -0.98 4.18}
        {rst  m2 -0.98 4.18 -0.98 4.80}
        {rst  v2 -0.98 4.80}
        {rst  v1 -4.22 2.62}
        {rst  m2 -4.22 2.62 -4.22 0.32}
        {rst  v2 -4.22 0.32}
        {rst  m3 -4.22 0.32 0.0 0.32}
        {rst  v3 -4.22 0.32}
        {rst  m4 -4.22 0.32 -4.22 4.80}
        {rst  v3 -4.22 4.80}
        {tn_r v1 -0.98 2.62}
        {tn_r m2 -0.98 2.62 -0.98 0.96}
        {tn_r v2 -0.98 0.96}
        {tn_r v1 -3.78 2.62}
        {tn_r m2 -3.78 2.62 -3.78 0.96}
        {tn_r v2 -3.78 0.96}
        {tn_r m3 -3.78 0.96 0.0 0.96}
        {upb  m2 -4.65 3.075 -4.65 6.72}
        {upb  v2 -4.65 6.72}
        {upb  m3 -11.58 6.72 -4.65 6.72}
        {up   m2 -1.95 3.075 -1.95 6.08}
        {up   v2 -1.95 6.08}
        {up   m3 -12.45 6.08 -1.95 6.08}
        {rst  m3 -16.95 4.80 0.0 4.80}
        {vbn  m3 -14.645 5.44 0.0 5.44}
        {vbp  m3 -13.355 2.24 0.0 2.24}
        {rstb m3 -11.05 8.64 0.0 8.64}
    }
}

# Each half's gate inputs from the other half cross the axis on their
# own tracks, one pitch apart, since mirrored tracks would meet there.
set crossing {
    {dn  m2 -0.55 3.075 -0.55 2.88}
    {dn  v2 -0.55 2.88}
    {dn  m3 -0.55 2.88 5.5 2.88}
    {dn  v3 5.5 2.88}
    {dn  m4 5.5 2.88 5.5 6.08}
    {dn  v3 5.5 6.08}
    {up  m2 0.55 3.075 0.55 1.60}
    {up  v2 0.55 1.60}
    {up  m3 0.55 1.60 -5.5 1.60}
    {up  v3 -5.5 1.60}
    {up  m4 -5.5 1.60 -5.5 6.08}
    {up  v3 -5.5 6.08}
    {dnb m2 -0.55 3.68 -0.55 8.00}
    {dnb v2 -0.55 8.00}
    {dnb m3 -0.55 8.00 6.2 8.00}
    {dnb v3 6.2 8.00}
    {dnb m4 6.2 8.00 6.2 6.72}
    {dnb v3 6.2 6.72}
    {upb m2 0.55 3.68 0.55 7.36}
    {upb v2 0.55 7.36}
    {upb m3 0.55 7.36 -6.2 7.36}
    {upb v3 -6.2 7.36}
    {upb m4 -6.2 7.36 -6.2 6.72}
    {upb v3 -6.2 6.72}
}

# ------------------------------------------------------------------
# Front row: the window's NAND on the axis, pump drivers, reset tails
# ------------------------------------------------------------------

set devices {
    {n 0.42 0.15 1  -1.2 upb xw1a early R}
    {p 0.84 0.15 1  -1.2 upb vdd  early none}
    {n 0.42 0.15 1  -2.6 dnb vss  xw1a  R}
    {n 0.42 0.15 1  -8.0 upb vss  upn   L}
    {p 2.52 0.15 1  -8.0 upb vdd  upn   none}
    {n 0.42 0.15 1  -9.4 up  vss  upbn  L}
    {p 2.52 0.15 1  -9.4 up  vdd  upbn  none}
    {n 1.26 0.15 1 -10.8 upb vss  upp   L}
    {p 0.84 0.15 1 -10.8 upb vdd  upp   none}
    {n 1.26 0.15 1 -12.2 up  vss  upbp  L}
    {p 0.84 0.15 1 -12.2 up  vdd  upbp  none}
    {n 2    1    10 -20.5 vbn vss tn_r  none}
    {p 4    1    10 -20.5 vbp vdd tp_r  none}
}
set straps {
    {upb   poly -1.2 3.075 -1.2 3.68}
    {early v1 -0.98 2.62}
    {early v1 -0.98 4.18}
    {early m2 -0.98 2.62 -0.98 4.18}
    {early m2 -0.98 2.62 0.0 2.62}
    {xw1a  v1 -1.42 2.62}
    {xw1a  v1 -2.38 2.62}
    {xw1a  m2 -2.38 2.62 -1.42 2.62}
    {upb   m2 -0.55 3.075 -0.55 4.80}
    {upb   v2 -0.55 4.80}
    {upb   m2 -8.65 3.075 -8.65 4.80}
    {upb   v2 -8.65 4.80}
    {upb   m2 -11.45 3.075 -11.45 4.80}
    {upb   v2 -11.45 4.80}
    {upb   m3 -11.45 4.80 -0.55 4.80}
    {upb   v3 -7.2 4.80}
    {up    m2 -10.05 3.075 -10.05 6.08}
    {up    v2 -10.05 6.08}
    {up    m2 -12.85 3.075 -12.85 6.08}
    {up    v2 -12.85 6.08}
    {up    m3 -13.6 6.08 -10.05 6.08}
    {up    v3 -13.6 6.08}
    {vbn   vg -26.305 3.075}
    {vbn   m2 -26.305 3.075 -26.305 5.44}
    {vbn   v23 -26.305 5.44}
    {vbp   vg -25.015 3.68}
    {vbp   m2 -25.015 3.68 -25.015 2.24}
    {vbp   v23 -25.015 2.24}
    {tn_r  m2 -25.66 1.40 -2.3 1.40}
    {tn_r  v23 -2.3 1.40}
    {tp_r  m2 -25.66 7.6 -3.3 7.6}
    {tp_r  v23 -3.3 7.6}
}
foreach x {-8.0 -9.4 -10.8 -12.2} {
    set xo [expr {$x + 0.22}]
    lappend straps [list in poly $x 3.075 $x 3.68] \
        [list out v1 $xo 2.62] [list out v1 $xo 4.18] [list out m2 $xo 2.62 $xo 4.18] \
        [list out v23 $xo 2.62]
}
foreach x {-25.66 -23.08 -20.5 -17.92 -15.34} {
    lappend straps [list tn_r v1 $x 1.40] [list tp_r v1 $x 7.6]
}
set cells_table(front) [list $devices $straps]

# The NAND's inputs from the other half, as on the reset gate
set front_crossing {
    {upb m2 1.95 3.075 1.95 5.44}
    {upb v2 1.95 5.44}
    {upb m3 1.95 5.44 -3.3 5.44}
    {upb v2 -3.3 5.44}
    {upb m2 -3.3 5.44 -3.3 4.80}
    {upb v2 -3.3 4.80}
    {dnb m2 -1.95 3.075 -1.95 6.08}
    {dnb v2 -1.95 6.08}
    {dnb m3 -1.95 6.08 3.3 6.08}
    {dnb v2 3.3 6.08}
    {dnb m2 3.3 6.08 3.3 4.80}
    {dnb v2 3.3 4.80}
}

# ------------------------------------------------------------------
# Window body, beside the DN reset tail: evaluation delay, the clear
# and set stacks (each n stack paired with the p stack of the other
# condition), the latch and its output inverter
# ------------------------------------------------------------------

set cells_table(window) {
    {
        {n 0.42 0.15 1 29.2 early vss   earlyb L}
        {p 0.84 0.15 1 29.2 early vdd   earlyb none}
        {n 0.42 0.53 1 30.9 early vss   wd1    L}
        {p 0.84 0.53 1 30.9 early vdd   wd1    none}
        {n 0.42 0.53 1 32.6 wd1   vss   wd2    L}
        {p 0.84 0.53 1 32.6 wd1   vdd   wd2    none}
        {n 0.42 0.25 1 34.2 wd2   vss   lateb  L}
        {p 0.84 0.25 1 34.2 wd2   vdd   lateb  none}
        {n 0.42 0.15 1 35.6 lateb vss   late   L}
        {p 0.84 0.15 1 35.6 lateb vdd   late   none}
        {n 1    0.15 1 39.0 lateb vss   xwc    L}
        {p 2    0.15 1 39.0 lateb vdd   xwsp   none}
        {n 1    0.15 1 40.4 early xwc   wa     R}
        {p 2    0.15 1 40.4 earlyb xwsp wa     R}
        {n 1    0.15 1 42.2 early wb    xws    L}
        {p 2    0.15 1 42.2 earlyb wb   xwcp   L}
        {n 1    0.15 1 43.6 late  xws   vss    R}
        {p 2    0.15 1 43.6 late  xwcp  vdd    none}
        {n 0.42 0.15 1 45.6 wb    vss   wa     L}
        {p 0.42 0.15 1 45.6 wb    vdd   wa     none}
        {n 0.42 0.15 1 47.0 wa    vss   wb     L}
        {p 0.42 0.15 1 47.0 wa    vdd   wb     none}
        {n 0.84 0.15 1 48.4 wb    vss   pwin   L}
        {p 1.68 0.15 1 48.4 wb    vdd   pwin   none}
    } {
        {early  poly 29.2 3.075 29.2 3.68}
        {early  poly 30.9 3.075 30.9 3.68}
        {wd1    poly 32.6 3.075 32.6 3.68}
        {wd2    poly 34.2 3.075 34.2 3.68}
        {lateb  poly 35.6 3.075 35.6 3.68}
        {lateb  poly 39.0 3.075 39.0 3.68}
        {late   poly 43.6 3.075 43.6 3.68}
        {wb     poly 45.6 3.075 45.6 3.68}
        {wa     poly 47.0 3.075 47.0 3.68}
        {wb     poly 48.4 3.075 48.4 3.68}
        {early  m2 0.0 2.62 0.0 0.32}
        {early  v2 0.0 0.32}
        {early  m3 0.0 0.32 41.55 0.32}
        {early  m2 28.55 3.075 28.55 0.32}
        {early  v2 28.55 0.32}
        {early  m2 30.06 3.075 30.06 0.32}
        {early  v2 30.06 0.32}
        {early  m2 41.05 3.075 41.05 0.32}
        {early  v2 41.05 0.32}
        {early  m2 41.55 3.075 41.55 0.32}
        {early  v2 41.55 0.32}
        {earlyb v1 29.42 2.62}
        {earlyb v1 29.42 4.18}
        {earlyb m2 29.42 2.62 29.42 7.36}
        {earlyb v2 29.42 7.36}
        {earlyb m2 41.05 3.68 41.05 7.36}
        {earlyb v2 41.05 7.36}
        {earlyb m2 41.55 3.68 41.55 7.36}
        {earlyb v2 41.55 7.36}
        {earlyb m3 29.42 7.36 41.55 7.36}
        {earlyb box m3 40.86 7.195 41.74 7.525}
        {early  box m3 40.86 0.155 41.74 0.485}
        {wd1    v1 31.31 2.62}
        {wd1    v1 31.31 4.18}
        {wd1    m2 31.31 2.62 31.31 4.18}
        {wd1    box m2 31.18 2.895 31.89 3.255}
        {wd2    v1 33.01 2.62}
        {wd2    v1 33.01 4.18}
        {wd2    m2 33.01 2.62 33.01 4.18}
        {wd2    m2 33.01 3.075 33.55 3.075}
        {lateb  v1 34.47 2.62}
        {lateb  v1 34.47 4.18}
        {lateb  m2 34.47 2.62 34.47 4.80}
        {lateb  v2 34.47 4.80}
        {lateb  m2 34.47 3.075 34.95 3.075}
        {lateb  m2 38.35 3.075 38.35 4.80}
        {lateb  v2 38.35 4.80}
        {lateb  m3 34.47 4.80 38.35 4.80}
        {late   v1 35.82 2.62}
        {late   v1 35.82 4.18}
        {late   m2 35.82 2.62 35.82 5.44}
        {late   v2 35.82 5.44}
        {late   m2 44.25 3.075 44.25 5.44}
        {late   v2 44.25 5.44}
        {late   m3 35.82 5.44 44.25 5.44}
        {xwc    v1 39.22 2.62}
        {xwc    v1 40.18 2.62}
        {xwc    m2 39.22 2.62 40.18 2.62}
        {xwsp   v1 39.22 4.18}
        {xwsp   v1 40.18 4.18}
        {xwsp   m2 39.22 4.18 40.18 4.18}
        {xws    v1 42.42 2.62}
        {xws    v1 43.38 2.62}
        {xws    m2 42.42 2.62 43.38 2.62}
        {xwcp   v1 42.42 4.18}
        {xwcp   v1 43.38 4.18}
        {xwcp   m2 42.42 4.18 43.38 4.18}
        {wa     v1 40.62 2.62}
        {wa     v1 40.62 4.18}
        {wa     m2 40.62 2.62 40.62 6.72}
        {wa     v2 40.62 6.72}
        {wa     v1 45.82 2.62}
        {wa     v1 45.82 4.18}
        {wa     m2 45.82 2.62 45.82 6.72}
        {wa     v2 45.82 6.72}
        {wa     m2 46.35 3.075 46.35 6.72}
        {wa     v2 46.35 6.72}
        {wa     m3 40.62 6.72 46.35 6.72}
        {wa     box m3 45.63 6.555 46.54 6.885}
        {wb     v1 41.98 2.62}
        {wb     v1 41.98 4.18}
        {wb     m2 41.98 2.62 41.98 6.08}
        {wb     v2 41.98 6.08}
        {wb     m2 44.95 3.075 44.95 6.08}
        {wb     v2 44.95 6.08}
        {wb     v1 47.22 2.62}
        {wb     v1 47.22 4.18}
        {wb     m2 47.22 2.62 47.22 6.08}
        {wb     v2 47.22 6.08}
        {wb     m2 47.75 3.075 47.75 6.08}
        {wb     v2 47.75 6.08}
        {wb     m3 41.98 6.08 47.75 6.08}
        {wb     box m3 47.03 5.915 47.94 6.245}
        {pwin   v1 48.62 2.62}
        {pwin   v1 48.62 4.18}
        {pwin   m2 48.62 2.62 48.62 4.18}
    }
}

# Metal-4 drops between the detector row and the front row, absolute
set drops {
    {upb  m4 -7.2    -4.60 -7.2    6.72}
    {upb  v3 -7.2     6.72}
    {up   m4 -13.6   -3.32 -13.6   6.08}
    {up   v3 -13.6    6.08}
    {vbn  m4 -26.305 -3.96 -26.305 5.44}
    {vbn  v3 -26.305  5.44}
    {vbp  m4 -25.015 -7.16 -25.015 2.24}
    {vbp  v3 -25.015  2.24}
    {tn_r m4 -2.3    -8.00 -2.3    0.96}
    {tn_r v3 -2.3     0.96}
    {tp_r m4 -3.3    -1.80 -3.3    3.52}
    {tp_r v3 -3.3     3.52}
}

proc draw_front {} {
    global front_crossing drops
    row -9.4 2.0 4.0
    rails -52.5 52.5
    place window 0 1 {}
    place front 0 1 {}
    place front 0 -1 [rename_all {upb upb dnb dnb up up upn upn upbn upbn upp upp upbp upbp xw1a xw1a}]
    foreach strap $front_crossing {draw_strap $strap 1}
    row 0.0 2.0 4.0
    foreach strap $drops {
        draw_strap $strap 1
        draw_strap $strap -1
    }
}

# ------------------------------------------------------------------
# Switch row: steering pairs under their drivers, x8 source switches
# ------------------------------------------------------------------

set devices {
    {n 2 0.15 1  -8.43 upn  tku   vcn   R}
    {n 2 0.15 1  -9.83 upbn dumpn tku   R}
    {p 4 0.15 1 -11.23 upp  tsu   dumpp R}
    {p 4 0.15 1 -12.63 upbp vcp   tsu   R}
}
set straps {
    {upn   v23 -7.78 3.075}
    {upbn  v23 -9.18 3.075}
    {upp   v23 -10.58 3.68}
    {upbp  v23 -11.98 3.68}
    {tku   v1 -9.61 2.62}
    {tku   v1 -8.65 2.62}
    {tku   m2 -9.61 2.56 -8.65 2.56}
    {tku   m2 -9.13 2.56 -9.13 0.32}
    {tku   v23 -9.13 0.32}
    {tsu   v1 -12.41 4.18}
    {tsu   v1 -11.45 4.18}
    {tsu   m2 -12.41 4.18 -11.45 4.18}
    {tsu   m2 -11.45 4.18 -11.45 6.08}
    {tsu   v2 -11.45 6.08}
    {tsu   m3 -19.0 6.08 -11.45 6.08}
    {tsu   v3 -19.0 6.08}
    {tsu8  m3 -19.7 6.72 -14.25 6.72}
    {tsu8  v3 -19.7 6.72}
    {cp_hib m1 -19.08 3.68 -13.84 3.68}
    {cp_hib vg -18.9 3.68}
}
foreach x {-14.03 -15.43 -16.83 -18.23} {
    lappend devices [list p 4 0.15 1 $x cp_hib tsu8 tsu none]
    set xs [expr {$x + 0.22}]
    set x8 [expr {$x - 0.22}]
    lappend straps [list tsu v1 $xs 4.18] [list tsu m2 $xs 4.18 $xs 6.08] [list tsu v2 $xs 6.08] \
        [list tsu8 v1 $x8 4.18] [list tsu8 m2 $x8 4.18 $x8 6.72] [list tsu8 v2 $x8 6.72]
}
set cells_table(switches) [list $devices $straps]

# Pump outputs: each joins a p switch of one half to an n switch of the
# other, on its own track across the axis
set outputs {
    {vcp   v1 -12.85 4.18}
    {vcp   m2 -12.85 4.18 -12.85 2.24}
    {vcp   v2 -12.85 2.24}
    {vcp   v1 8.21 2.62}
    {vcp   m2 8.21 2.62 8.21 2.24}
    {vcp   v2 8.21 2.24}
    {vcp   m3 -12.85 2.24 8.21 2.24}
    {vcn   v1 -8.21 2.62}
    {vcn   m2 -8.21 2.62 -8.21 4.80}
    {vcn   v2 -8.21 4.80}
    {vcn   v1 12.85 4.18}
    {vcn   m2 12.85 4.18 12.85 4.80}
    {vcn   v2 12.85 4.80}
    {vcn   m3 -8.21 4.80 12.85 4.80}
    {dumpp v1 -11.01 4.18}
    {dumpp m2 -11.01 4.18 -11.01 1.60}
    {dumpp v2 -11.01 1.60}
    {dumpp v1 10.05 2.62}
    {dumpp m2 10.05 2.62 10.05 1.60}
    {dumpp v2 10.05 1.60}
    {dumpp m3 -11.01 1.60 10.05 1.60}
    {dumpn v1 -10.05 2.62}
    {dumpn m2 -10.05 2.62 -10.05 5.44}
    {dumpn v2 -10.05 5.44}
    {dumpn v1 11.01 4.18}
    {dumpn m2 11.01 4.18 11.01 5.44}
    {dumpn v2 11.01 5.44}
    {dumpn m3 -10.05 5.44 11.01 5.44}
}

# Driver outputs down to the switch gates, absolute
set driver_drops {
    {upn  m4 -7.78  -6.78 -7.78  -15.725}
    {upbn m4 -9.18  -6.78 -9.18  -15.725}
    {upp  m4 -10.58 -6.78 -10.58 -15.12}
    {upbp m4 -11.98 -6.78 -11.98 -15.12}
}

proc draw_switches {} {
    global outputs driver_drops
    row -18.8 2.0 4.0
    rails -52.5 52.5
    place switches 0 1 {}
    foreach dev $::hi_inverter {fet {*}$dev}
    foreach strap $::hi_straps {draw_strap $strap 1}
    place switches 0 -1 [rename_all {upn upn upbn upbn upp upp upbp upbp tku tku tsu tsu tsu8 tsu8 vcp vcp vcn vcn dumpp dumpp dumpn dumpn}]
    foreach strap $outputs {draw_strap $strap 1}
    row 0.0 2.0 4.0
    foreach strap $driver_drops {
        draw_strap $strap 1
        draw_strap $strap -1
    }
}

# ------------------------------------------------------------------
# Source array: two rows of sixteen units of 10.75/1 (four fingers)
# between dummy units. The right half of each row mirrors the left with
# UP and DN exchanged, and the lower row exchanges them again, so every
# group has its centroid on the axis.
# ------------------------------------------------------------------

set source_rows {
    {-32.95 {D A8 B8 A8 B8 A8 B8 A8 A1 B1 B8 A8 B8 A8 B8 A8 B8 D}}
    {-47.1  {D B8 A8 B8 A8 B8 A8 B8 B1 A1 A8 B8 A8 B8 A8 B8 A8 D}}
}
array set unit_net   {A8 tsu8 B8 tsd8 A1 tsu B1 tsd}
array set unit_track {A8 3.5  B8 5.5  A1 7.5 B1 9.5}

set source_straps {
    {
        {vpcm m1 -45.915 1.68 45.915 1.68}
        {vpcm v1 0.0 1.68}
        {vpcm v23 0.0 1.68}
        {tsu8 m3 -44.79 3.5 44.79 3.5}
        {tsd8 m3 -38.99 5.5 50.59 5.5}
        {tsu  m3 -19.0 7.5 -1.61 7.5}
        {tsd  m3 1.61 9.5 19.0 9.5}
        {tsu8 v3 -19.7 3.5}
        {tsd8 v3 19.7 5.5}
        {tsu  v3 -19.0 7.5}
        {tsd  v3 19.0 9.5}
    } {
        {vpcm m1 -45.915 1.68 45.915 1.68}
        {vpcm v1 0.0 1.68}
        {vpcm v23 0.0 1.68}
        {tsu8 m3 -38.99 3.5 50.59 3.5}
        {tsd8 m3 -44.79 5.5 44.79 5.5}
        {tsu  m3 -19.0 7.5 4.19 7.5}
        {tsd  m3 -4.19 9.5 19.0 9.5}
        {tsu8 v3 -19.7 3.5}
        {tsd8 v3 19.7 5.5}
        {tsu  v3 -19.0 7.5}
        {tsd  v3 19.0 9.5}
    }
}

proc draw_sources {} {
    global source_rows source_straps unit_net unit_track lv
    foreach entry $source_rows straps $source_straps {
        lassign $entry yb pattern
        row $yb 0 10.75
        rails -52.5 52.5
        set c 0
        foreach group $pattern {
            set x [expr {($c - 8.5) * 5.8}]
            if {$group eq "D"} {
                fet p 10.75 1 4 $x vdd vdd vdd tie
            } else {
                fet p 10.75 1 4 $x vpcm vdd $unit_net($group) none
                set y [expr {$yb + $unit_track($group)}]
                foreach dx {-1.29 1.29} {
                    via1 [expr {$x + $dx}] $y
                    via2 [expr {$x + $dx}] $y
                }
            }
            incr c
        }
        foreach strap $straps {draw_strap $strap 1}
    }
}

# ------------------------------------------------------------------
# Sink rows: the sinks in two dimensions on the axis between dummies,
# and each half's x8 follower tail in two parts beside them
# ------------------------------------------------------------------

set sink_rows {
    {-58.5 {
        {n 5  1 2  -4.95 vss vss vss  tie}
        {n 5  1 2  -1.65 vnb vss tku  none}
        {n 5  1 2   1.65 vnb vss tkd  none}
        {n 5  1 2   4.95 vss vss vss  tie}
        {n 10 1 14 -16.8 vbf vss fpt8 L}
        {n 10 1 14  16.8 vbf vss fnt8 R}
    } {
        {vbf  v23 -25.185 11.075}
        {vbf  v23 25.185 11.075}
        {vnb  m1 -3.565 11.075 2.66 11.075}
        {vnb  vg -3.5 11.075}
        {vnb  v23 -3.5 11.075}
        {tku  v1 -1.65 7.0}
        {tku  v2 -1.65 7.0}
        {tku  m3 -9.13 7.0 -1.65 7.0}
        {tku  v3 -9.13 7.0}
        {tkd  v1 1.65 9.0}
        {tkd  v2 1.65 9.0}
        {tkd  m3 1.65 9.0 9.13 9.0}
        {tkd  v3 9.13 9.0}
    }}
    {-70.0 {
        {n 5  1 2  -4.95 vss vss vss  tie}
        {n 5  1 2  -1.65 vnb vss tkd  none}
        {n 5  1 2   1.65 vnb vss tku  none}
        {n 5  1 2   4.95 vss vss vss  tie}
        {n 10 1 14 -16.8 vbf vss fpt8 L}
        {n 10 1 14  16.8 vbf vss fnt8 R}
    } {
        {vbf  v23 -25.185 11.075}
        {vbf  v23 25.185 11.075}
        {vnb  m1 -3.565 11.075 2.66 11.075}
        {vnb  vg -3.5 11.075}
        {vnb  v23 -3.5 11.075}
        {tkd  v1 -1.65 9.0}
        {tkd  v2 -1.65 9.0}
        {tkd  m3 -1.65 9.0 9.13 9.0}
        {tkd  v3 9.13 9.0}
        {tku  v1 1.65 7.0}
        {tku  v2 1.65 7.0}
        {tku  m3 -9.13 7.0 1.65 7.0}
        {tku  v3 -9.13 7.0}
    }}
}

proc draw_sinks {} {
    global sink_rows
    foreach entry $sink_rows {
        lassign $entry yb devices straps
        row $yb 10.0 0
        rails -52.5 52.5
        foreach dev $devices {fet {*}$dev}
        foreach strap $straps {draw_strap $strap 1}
        foreach x {-24.54 -21.96 -19.38 -16.8 -14.22 -11.64 -9.06} {
            foreach dir {1 -1} {
                via1 [expr {$dir * $x}] [expr {$yb + 2.0}]
                via2 [expr {$dir * $x}] [expr {$yb + 2.0}]
            }
        }
        line m3 -24.54 [expr {$yb + 2.0}] -9.06 [expr {$yb + 2.0}]
        line m3 9.06 [expr {$yb + 2.0}] 24.54 [expr {$yb + 2.0}]
    }
}

# ------------------------------------------------------------------
# Follower row: each half's dump follower, its x1 tail and x8 switch
# ------------------------------------------------------------------

set devices {
    {n 8 0.5  4 -13.5 vcp   fpt  fpd   none}
    {p 8 0.5  4 -13.5 fpd   vdd  fpd   none}
    {n 8 0.5  4 -17.5 dumpp fpt  dumpp none}
    {p 8 0.5  4 -17.5 fpd   vdd  dumpp none}
    {n 8 0.15 1 -20.2 cp_hi fpt8 fpt   none}
    {n 8 0.15 1 -21.6 cp_hi fpt  fpt8  none}
    {n 8 1    5 -27.0 vbf   vss  fpt   none}
}
set straps {
    {fpt   m2 -28.935 2.0 -11.92 2.0}
    {fpd   m1 -16.085 9.68 -14.915 9.68}
    {fpd   vg -14.29 9.68}
    {fpd   m2 -14.29 10.18 -12.71 10.18}
    {dumpp m2 -18.29 9.075 -16.71 9.075}
    {dumpp vg -17.5 9.075}
    {dumpp v23 -17.5 9.075}
    {vcp   m1 -13.6 9.075 -13.5 9.075}
    {vcp   vg -13.6 9.075}
    {vcp   v23 -13.6 9.075}
    {fpt8  v1 -21.38 5.0}
    {fpt8  v1 -20.42 5.0}
    {fpt8  m2 -21.38 5.0 -20.42 5.0}
    {fpt8  v23 -20.9 5.0}
    {cp_hi m1 -22.25 9.075 -20.2 9.075}
    {cp_hi vg -22.25 9.075}
    {vbf   vg -29.58 9.075}
    {vbf   v2 -29.58 9.075}
    {vbf   m3 -29.58 9.075 -25.185 9.075}
    {vbf   v3 -25.185 9.075}
}
foreach x {-15.08 -13.5 -11.92 -19.08 -17.5 -15.92 -19.98 -21.82 -28.935 -26.355 -23.775} {
    lappend straps [list fpt v1 $x 2.0]
}
foreach x {-14.29 -12.71} {
    lappend straps [list fpd v1 $x 8.62] [list fpd v1 $x 10.18] [list fpd m2 $x 8.62 $x 10.18]
}
foreach x {-18.29 -16.71} {
    lappend straps [list dumpp v1 $x 8.62] [list dumpp v1 $x 10.18] [list dumpp m2 $x 8.62 $x 10.18]
}
set cells_table(followers) [list $devices $straps]

# MIM reservoir of each dump node beside the sinks. It is turned so that
# its bottom plate contact faces the block edge and its top plate the
# pump.
proc reservoir {x y dir} {
    global cells
    if {![info exists cells(mim)]} {
        set cells(mim) [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 20 l 20]
    }
    box values 0 0 0 0
    if {$dir < 0} {
        getcell $cells(mim) h child 0 0 parent [snap5 $x]um [snap5 $y]um
    } else {
        getcell $cells(mim) child 0 0 parent [snap5 $x]um [snap5 $y]um
    }
}

# Drops and the reservoir straps, absolute
set pump_drops {
    {fpt8  v3 -20.9 -56.5}
    {fpt8  v3 -20.9 -68.0}
    {fpt8  m4 -20.9 -56.5 -20.9 -84.5}
    {vbf   m4 -25.185 -47.425 -25.185 -80.425}
    {dumpp m4 -31.0 -60.0 -28.5 -60.0}
    {dumpp v3 -28.5 -60.0}
    {dumpp m3 -28.5 -60.0 -17.5 -60.0}
    {vss   box m4 -52.55 -58.75 -51.43 -57.9}
    {vss   box m3 -52.55 -58.6 -51.9 -57.9}
    {vss   v3 -52.3 -58.26}
    {vss   v2 -52.3 -58.26}
    {vss   v1 -52.3 -58.26}
    {dumpp v3 -17.5 -60.0}
}

# Each output's drop starts from its own track in the switch row, so
# the two halves differ here in height only
set pump_outputs {
    {vcp   m3 -13.6 -16.56 -12.85 -16.56}
    {vcp   v3 -13.6 -16.56}
    {vcp   m4 -13.6 -16.56 -13.6 -80.425}
    {vcn   m3 13.6 -14.0 12.85 -14.0}
    {vcn   v3 13.6 -14.0}
    {vcn   m4 13.6 -14.0 13.6 -80.425}
    {dumpp m3 -17.5 -17.2 -11.01 -17.2}
    {dumpp v3 -17.5 -17.2}
    {dumpp m4 -17.5 -17.2 -17.5 -80.425}
    {dumpn m3 17.5 -13.36 11.01 -13.36}
    {dumpn v3 17.5 -13.36}
    {dumpn m4 17.5 -13.36 17.5 -80.425}
}

proc draw_pump_core {} {
    global pump_drops pump_outputs
    row -89.5 8.0 8.0
    rails -52.5 52.5
    place followers 0 1 {}
    place followers 0 -1 [rename_all {vcp vcp dumpp dumpp fpt fpt fpd fpd fpt8 fpt8}]
    reservoir -41.0 -58.55 -1
    reservoir 41.0 -58.55 1
    row 0.0 2.0 4.0
    foreach strap $pump_drops {
        draw_strap $strap 1
        draw_strap [string map {vcp vcn dumpp dumpn fpt8 fnt8} $strap] -1
    }
    foreach strap $pump_outputs {draw_strap $strap 1}
}

# ------------------------------------------------------------------
# Common-mode amplifier: each side's input pair in four units ABBA
# under its own input tracks, tails, then the split loads and the
# preset pulls. The comparators follow on their own.
# ------------------------------------------------------------------

set devices {
    {n 8 0.5 1  -1.6  vcp    cmhi  cmta1 R}
    {n 8 0.5 1  -3.4  vref   vpcm  cmta2 R}
    {n 8 0.5 1  -5.2  vref   cmta2 vpcm  L}
    {n 8 0.5 1  -7.0  vcp    cmta1 cmhi  L}
    {n 8 1   5 -11.5  vbf    vss   cmta2 none}
    {n 8 1   5 -19.0  vbf    vss   cmta1 none}
    {p 8 1   4 -11.8  vpcm   vdd   cmhi  none}
    {p 8 1   5 -18.2  cmhi   vdd   cmhi  none}
    {p 8 1   5 -25.3  vpcm   vdd   vpcm  none}
    {p 8 1   4 -31.8  cmhi   vdd   vpcm  none}
    {p 4 1   1 -44.5  cmupb  vcp   vdd   L}
    {n 1.5 1 1 -44.5  cmdown vcp   vss   R}
}
set straps {
    {vcp   m2 -0.775 9.075 -0.775 12.0}
    {vcp   v2 -0.775 12.0}
    {vcp   m2 -7.825 9.075 -7.825 12.0}
    {vcp   v2 -7.825 12.0}
    {vref  m2 -2.575 9.075 -2.575 13.0}
    {vref  v2 -2.575 13.0}
    {vref  m2 -6.025 9.075 -6.025 13.0}
    {vref  v2 -6.025 13.0}
    {cmta1 m2 -20.935 3.0 -1.205 3.0}
    {cmta2 m2 -19.045 2.0 -3.005 2.0}
    {vbf   m1 -15.94 9.075 -14.56 9.075}
    {vbf   vg -21.58 9.075}
    {vbf   m2 -21.58 9.075 -21.58 6.0}
    {vbf   v2 -21.58 6.0}
    {cmhi  m2 -20.135 10.18 -10.51 10.18}
    {cmhi  vg -18.2 9.68}
    {cmhi  m2 -18.2 9.68 -18.2 10.18}
    {cmhi  m2 -14.975 10.18 -14.975 14.0}
    {cmhi  v2 -14.975 14.0}
    {vpcm  vg -9.865 9.68}
    {vpcm  m2 -9.865 9.68 -9.865 15.0}
    {vpcm  v2 -9.865 15.0}
    {vpcm  m2 -33.09 10.18 -22.075 10.18}
    {vpcm  vg -25.3 9.68}
    {vpcm  m2 -25.3 9.68 -25.3 10.18}
    {vpcm  m2 -22.075 10.18 -22.075 15.0}
    {vpcm  v2 -22.075 15.0}
    {cmhi  vg -33.735 9.68}
    {cmhi  m2 -33.735 9.68 -33.735 14.0}
    {cmhi  v2 -33.735 14.0}
    {cmhi  m3 -33.735 14.0 0.0 14.0}
    {vpcm  m3 -22.075 15.0 0.0 15.0}
    {vcp   m3 -45.145 12.0 -0.775 12.0}
    {vref  m3 -30.25 13.0 0.0 13.0}
    {vcp   v1 -45.145 8.62}
    {vcp   v1 -45.145 10.18}
    {vcp   m2 -45.145 8.62 -45.145 12.0}
    {vcp   v2 -45.145 12.0}
    {cmdown m2 -43.425 9.075 -43.425 16.0}
    {cmdown v2 -43.425 16.0}
    {cmupb m2 -45.575 9.68 -45.575 17.0}
    {cmupb v2 -45.575 17.0}
}
foreach x {-1.995 -6.605} {
    lappend straps [list cmhi v1 $x 8.62] [list cmhi m2 $x 8.62 $x 14.0] [list cmhi v2 $x 14.0]
}
foreach x {-3.795 -4.805} {
    lappend straps [list vpcm v1 $x 8.62] [list vpcm m2 $x 8.62 $x 15.0] [list vpcm v2 $x 15.0]
}
foreach x {-1.205 -7.395 -20.935 -18.355 -15.775} {
    lappend straps [list cmta1 v1 $x 3.0]
}
foreach x {-3.005 -5.595 -13.435 -10.855 -8.275} {
    lappend straps [list cmta2 v1 $x 2.0]
}
foreach x {-13.09 -10.51 -20.135 -17.555 -14.975} {
    lappend straps [list cmhi v1 $x 10.18]
}
foreach x {-33.09 -30.51 -27.235 -24.655 -22.075} {
    lappend straps [list vpcm v1 $x 10.18]
}
set cells_table(cmfb) [list $devices $straps]

# Preset comparators, one a side: cmdown compares cmhi, cmup vpcm
set comparators {
    {p 8 1 5 -38.5 cmhi vdd cmdown none}
    {n 8 1 5 -38.5 vbf  vss cmdown none}
    {p 8 1 5  38.5 vpcm cmup vdd   none}
    {n 8 1 5  38.5 vbf  cmup vss   none}
}
set comparator_straps {
    {cmdown m2 -40.435 10.18 -35.275 10.18}
    {cmdown m2 -35.275 10.18 -35.275 16.0}
    {cmdown v2 -35.275 16.0}
    {cmdown m3 -43.425 16.0 43.425 16.0}
    {cmhi   vg -41.08 9.68}
    {cmhi   m2 -41.08 9.68 -41.08 14.0}
    {cmhi   v2 -41.08 14.0}
    {cmhi   m3 -41.08 14.0 -33.735 14.0}
    {vbf    vg -41.08 9.075}
    {vbf    m2 -41.08 9.075 -41.08 6.0}
    {vbf    v2 -41.08 6.0}
    {vbf    m3 -41.08 6.0 -21.58 6.0}
    {cmup   m2 35.275 10.18 40.435 10.18}
    {cmup   m2 35.275 8.62 35.275 1.0}
    {cmup   v2 35.275 1.0}
    {vpcm   vg 41.08 9.68}
    {vpcm   m2 41.08 9.68 41.08 15.0}
    {vpcm   v2 41.08 15.0}
    {vpcm   m3 22.075 15.0 41.08 15.0}
    {vbf    vg 41.08 9.075}
    {vbf    m2 41.08 9.075 41.08 6.0}
    {vbf    v2 41.08 6.0}
    {vbf    m3 21.58 6.0 41.08 6.0}
    {cmupb  m3 -45.575 17.0 45.575 17.0}
}
foreach x {-40.435 -37.855 -35.275} {
    foreach dir {1 -1} {
        set net [expr {$dir > 0 ? "cmdown" : "cmup"}]
        lappend comparator_straps [list $net v1 [expr {$dir * $x}] 8.62] [list $net v1 [expr {$dir * $x}] 10.18] \
            [list $net m2 [expr {$dir * $x}] 8.62 [expr {$dir * $x}] 10.18]
    }
}

proc draw_cmfb {} {
    global comparators comparator_straps
    row -108.9 8.0 8.0
    rails -52.5 52.5
    place cmfb 0 1 {}
    place cmfb 0 -1 [rename_all {vcp vcp cmta1 cmtb1 cmta2 cmtb2}]
    foreach dev $comparators {fet {*}$dev}
    foreach strap $comparator_straps {draw_strap $strap 1}
}

# cp_hi inverter beside the UP x8 switches. cp_hib crosses to the DN ones.
set hi_inverter {
    {n 0.42 0.15 1 -21.6 cp_hi vss cp_hib L}
    {p 0.84 0.15 1 -21.6 cp_hi vdd cp_hib none}
}
set hi_straps {
    {cp_hi  poly -21.6 3.075 -21.6 3.68}
    {cp_hib v1 -21.38 2.62}
    {cp_hib v1 -21.38 4.18}
    {cp_hib m2 -21.38 2.62 -21.38 8.00}
    {cp_hib m2 -21.38 3.68 -18.9 3.68}
    {cp_hib v2 -21.38 8.00}
    {cp_hib m3 -21.38 8.00 18.9 8.00}
    {cp_hib m2 18.9 3.68 18.9 8.00}
    {cp_hib v2 18.9 8.00}
    {cp_hib m1 13.84 3.68 19.08 3.68}
    {cp_hib vg 18.9 3.68}
    {cp_hi  m2 -22.25 3.075 -22.25 8.64}
    {cp_hi  v2 -22.25 8.64}
    {cp_hi  m3 -22.25 8.64 22.25 8.64}
    {cp_hi  v3 -22.25 8.64}
    {cp_hi  v3 22.25 8.64}
}

# ------------------------------------------------------------------
# Resistors, turned so that their terminals face the amplifier above
# ------------------------------------------------------------------

# Generator parameters, half width with the implant, terminal offset and
# body height
array set resistor {
    r35  {model sky130_fd_pr__res_high_po_0p35 params {l 25.94 nx 4} half 1.88 pad 1.245 height 25.94}
    r141 {model sky130_fd_pr__res_high_po_1p41 params {l 21 nx 2} half 1.85 pad 0.945 height 23.68}
}

proc resistor {kind xc ytop} {
    global resistor cells
    set r $resistor($kind)
    if {![info exists cells($kind)]} {
        set cells($kind) [magic::gencell_makecell sky130::[dict get $r model] \
            {*}[dict get $r params] snake 1 guard 0 full_metal 1 vias 1]
    }
    set yc [expr {$ytop - [dict get $r height] / 2.0}]
    box values 0 0 0 0
    getcell $cells($kind) v child 0 0 parent [snap5 $xc]um [snap5 $yc]um
    set yt [expr {$ytop - 0.5}]
    foreach sign {-1 1} {
        set xt [expr {$xc + $sign * [dict get $r pad]}]
        rect mcon [expr {$xt-0.085}] [expr {$yt-0.085}] [expr {$xt+0.085}] [expr {$yt+0.085}]
        rect li [expr {$xt-0.165}] [expr {$yt-0.085}] [expr {$xt+0.165}] [expr {$yt+0.085}]
        via1 $xt $yt
    }
}

# kind, centre, terminals (left then right)
set resistors {
    {r141 -19.99 cmta1 cmta2}
    {r141  19.99 cmtb2 cmtb1}
    {r35  -32.5  vss   vref}
    {r35  -28.0  vref  vdd}
}

set resistor_straps {
    {cmta1 m2 -20.935 -110.1 -20.935 -105.9}
    {cmta2 m2 -19.045 -110.1 -19.045 -106.9}
    {cmtb1 m2 20.935 -110.1 20.935 -105.9}
    {cmtb2 m2 19.045 -110.1 19.045 -106.9}
    {vref  m2 -31.255 -110.1 -29.245 -110.1}
    {vref  v23 -30.25 -110.1}
    {vref  m4 -30.25 -110.1 -30.25 -95.9}
    {vref  v3 -30.25 -95.9}
    {vss   m2 -33.745 -110.1 -33.745 -108.66}
    {vss   v1 -33.745 -108.66}
    {vdd   m2 -26.755 -110.1 -26.755 -111.0}
    {vdd   v2 -26.755 -111.0}
    {vdd   m3 -26.755 -111.0 -54.7 -111.0}
}

# ------------------------------------------------------------------
# Bias row: pump reference and its mirror, follower bias, off-state
# devices and their inverters
# ------------------------------------------------------------------

set bias_devices {
    {n 8    0.15 1 -2.78  cp_en  vpr    nref   L}
    {n 8    1    1 -5.555 vnb    vnb    vss    none}
    {n 0.84 0.15 1 -7.3   cp_enb vss    vnb    L}
    {n 8    0.15 1 -1.34  cp_hi  nref   nhi    R}
    {n 2    1    1  0.9   vbcp   nref   vss    none}
    {n 7    1    2  3.5   vbcp   vss    nhi    none}
    {n 8    1    2  7.5   vbf    vss    vbf    none}
    {n 0.84 0.15 1  9.9   cp_enb vbf    vss    R}
    {n 0.42 0.15 1 -9.8   cp_en  vss    cp_enb L}
    {p 0.84 0.15 1 -9.8   cp_en  vdd    cp_enb none}
    {n 0.42 0.15 1 14.5   cmup   vss    cmupb  L}
    {p 0.84 0.15 1 14.5   cmup   vdd    cmupb  none}
    {p 8    1    2 -3.0   vpr    vdd    vpr    none}
    {p 8    1    2 -6.2   vpr    vdd    vnb    none}
    {p 0.84 0.15 1  0.22  cp_en  vpcm   vdd    R}
    {p 2    0.15 1  7.72  cp_enb vbf    vbfs   L}
    {p 4    1    1 10.0   vbp    vbfs   vdd    R}
}

set bias_straps {
    {cp_en  poly -9.8 9.075 -9.8 9.68}
    {cmup   poly 14.5 9.075 14.5 9.68}
    {vpr    v1 -3.0 8.62}
    {vpr    v1 -3.0 10.18}
    {vpr    m2 -3.0 8.62 -3.0 10.18}
    {vpr    vg -3.0 9.68}
    {vpr    m1 -5.075 9.68 -4.125 9.68}
    {vnb    v1 -6.2 8.62}
    {vnb    v1 -6.2 10.18}
    {vnb    m2 -6.2 8.62 -6.2 12.0}
    {vnb    vg -6.2 9.075}
    {vnb    v1 -7.08 8.62}
    {vnb    m2 -7.08 8.62 -7.08 2.0}
    {vnb    v1 -6.2 2.0}
    {vnb    m2 -7.08 2.0 -6.2 2.0}
    {vnb    v2 -6.2 12.0}
    {vnb    m3 -6.2 12.0 -3.5 12.0}
    {vnb    v3 -3.5 12.0}
    {nref   v1 -2.56 2.0}
    {nref   v1 -1.56 2.0}
    {nref   m2 -2.56 2.0 -1.56 2.0}
    {nref   v1 -1.56 8.62}
    {nref   v1 0.255 8.62}
    {nref   m2 -1.56 8.62 0.255 8.62}
    {nhi    v1 -1.12 3.0}
    {nhi    v1 3.5 3.0}
    {nhi    m2 -1.12 3.0 3.5 3.0}
    {vbcp   m1 1.38 9.075 2.375 9.075}
    {vbcp   vg 1.9 9.075}
    {vbcp   v23 1.9 9.075}
    {cp_en  m2 -3.43 9.075 -3.43 14.0}
    {cp_en  v2 -3.43 14.0}
    {cp_en  m2 -10.45 9.075 -10.45 14.0}
    {cp_en  v2 -10.45 14.0}
    {cp_en  m2 0.87 9.68 0.87 14.0}
    {cp_en  v2 0.87 14.0}
    {cp_en  m3 -10.45 14.0 0.87 14.0}
    {cp_enb v1 -9.58 8.62}
    {cp_enb v1 -9.58 10.18}
    {cp_enb m2 -9.58 8.62 -9.58 15.0}
    {cp_enb v2 -9.58 15.0}
    {cp_enb m2 -7.95 9.075 -7.95 15.0}
    {cp_enb v2 -7.95 15.0}
    {cp_enb m2 10.55 9.075 10.55 15.0}
    {cp_enb v2 10.55 15.0}
    {cp_enb m2 7.07 9.68 7.07 15.0}
    {cp_enb v2 7.07 15.0}
    {cp_enb m3 -9.58 15.0 10.55 15.0}
    {vbf    v1 7.5 8.62}
    {vbf    v1 7.5 10.18}
    {vbf    m2 7.5 8.62 7.5 10.18}
    {vbf    vg 7.5 9.075}
    {vbf    v1 7.5 2.0}
    {vbf    v1 9.68 8.62}
    {vbf    m2 9.68 8.62 9.68 2.0}
    {vbf    m2 7.5 2.0 9.68 2.0}
    {vbf    v1 7.5 5.0}
    {vbf    v2 7.5 5.0}
    {vbf    m3 -25.185 5.0 25.185 5.0}
    {vbf    v3 -25.185 5.0}
    {vbf    v3 25.185 5.0}
    {vbfs   v1 7.94 11.0}
    {vbfs   v1 9.355 11.0}
    {vbfs   m2 7.94 11.0 9.355 11.0}
    {vbp    m2 11.075 9.68 11.075 16.0}
    {vbp    v2 11.075 16.0}
    {vbp    m3 11.075 16.0 27.5 16.0}
    {vbp    v3 27.5 16.0}
    {vpcm   v1 0.0 10.18}
    {vpcm   v23 0.0 10.18}
    {cp_hi  m2 -0.69 9.075 -0.69 16.0}
    {cp_hi  v2 -0.69 16.0}
    {cp_hi  m3 -22.25 16.0 -0.69 16.0}
    {cp_hi  v3 -22.25 16.0}
    {cmupb  v1 14.72 8.62}
    {cmupb  v1 14.72 10.18}
    {cmupb  m2 14.72 8.62 14.72 17.0}
    {cmupb  v23 14.72 17.0}
    {cmup   m2 13.85 9.075 13.85 7.0}
    {cmup   v23 13.85 7.0}
}

proc draw_bias {} {
    global resistors resistor_straps bias_devices bias_straps
    foreach r $resistors {
        lassign $r kind xc
        resistor $kind $xc -109.6
    }
    row 0.0 2.0 4.0
    foreach strap $resistor_straps {draw_strap $strap 1}
    row -155.5 8.0 8.0
    rails -52.5 52.5
    foreach dev $bias_devices {fet {*}$dev}
    foreach strap $bias_straps {draw_strap $strap 1}
}

# Long risers, absolute
set array_drops {
    {tsu8 m4 -19.7 -12.08 -19.7 -43.6}
    {tsu  m4 -19.0 -12.72 -19.0 -39.6}
    {tku  m4 -9.13 -18.48 -9.13 -63.0}
}
set risers {
    {vcp   m4 -13.6 -80.425 -13.6 -96.9}
    {vcp   v3 -13.6 -96.9}
    {vcn   m4 13.6 -80.425 13.6 -96.9}
    {vcn   v3 13.6 -96.9}
    {vbf   m4 -25.185 -80.425 -25.185 -150.5}
    {vbf   v3 -25.185 -102.9}
    {vbf   v3 25.185 -102.9}
    {vbf   m4 25.185 -47.425 25.185 -150.5}
    {vbf   m4 25.185 -47.425 25.185 -80.425}
    {cp_hi m4 -22.25 -10.16 -22.25 -139.5}
    {cp_hi m4 22.25 -10.16 22.25 -80.425}
    {cp_hi v23 -22.25 -80.425}
    {cp_hi v23 22.25 -80.425}
    {vnb   m4 -3.5 -47.425 -3.5 -143.5}
    {vpcm  m4 0.0 -31.27 0.0 -145.32}
    {vpcm  v3 0.0 -93.9}
    {cmupb m4 14.72 -138.5 14.72 -91.9}
    {cmupb v3 14.72 -91.9}
    {cmup  m4 13.85 -148.5 13.85 -107.9}
    {cmup  v3 13.85 -107.9}
    {cmup  m3 13.85 -107.9 35.275 -107.9}
    {vbp   m4 27.5 -139.5 27.5 2.24}
    {vbp   v3 27.5 2.24}
    {vbp   m3 27.5 2.24 40.455 2.24}
}

proc draw_risers {} {
    global array_drops risers
    row 0.0 2.0 4.0
    foreach strap $array_drops {
        draw_strap $strap 1
        draw_strap $strap -1
    }
    foreach strap $risers {draw_strap $strap 1}
}

# ------------------------------------------------------------------
# Supplies, guard ring and pins
# ------------------------------------------------------------------

# Every row's ground rail runs out to the ground spines at both edges
# (metal 2) and every supply rail steps up to the supply spines (metal
# 3) outside them.
set ground_rails {0.24 -9.16 -18.56 -32.71 -46.86 -58.26 -69.76 -89.26 -108.66 -155.26}
set supply_rails {8.54 -0.86 -10.26 -19.66 -33.81 -70.96 -90.36 -136.96}

proc supplies {} {
    global ground_rails supply_rails
    foreach dir {-1 1} {
        rect m2 [expr {$dir * 53.4}] -155.5 [expr {$dir * 54.4}] 9.0
        rect m3 [expr {$dir * 54.7}] -155.5 [expr {$dir * 55.7}] 9.0
        foreach y $ground_rails {
            rect m1 [expr {$dir * 52.5}] [expr {$y - 0.24}] [expr {$dir * 54.4}] [expr {$y + 0.24}]
            foreach x {53.65 54.15} {via1 [expr {$dir * $x}] $y}
        }
        foreach y $supply_rails {
            via1 [expr {$dir * 52.2}] $y
            via2 [expr {$dir * 52.2}] $y
            rect m3 [expr {$dir * 52.0}] [expr {$y - 0.24}] [expr {$dir * 55.7}] [expr {$y + 0.24}]
        }
    }
}

# Substrate ring around the pump, from the front row's ground rail to
# the follower row's, tapped along its whole length
proc guard_ring {} {
    foreach dir {-1 1} {
        set x [expr {$dir * 53.1}]
        rect psd [expr {$x - 0.17}] -89.43 [expr {$x + 0.17}] -8.99
        rect psc [expr {$x - 0.085}] -89.31 [expr {$x + 0.085}] -9.11
        rect li [expr {$x - 0.085}] -89.39 [expr {$x + 0.085}] -9.03
        rect mcon [expr {$x - 0.085}] -89.31 [expr {$x + 0.085}] -9.11
        rect m1 [expr {$x - 0.24}] -89.5 [expr {$x + 0.24}] -8.92
        foreach y {-9.16 -89.26} {
            rect psd [expr {$dir * 52.5}] [expr {$y - 0.17}] $x [expr {$y + 0.17}]
        }
    }
}

# Pins on metal 4 beside their drivers or receivers: net, x, y, and the
# vias under the pin
set pins {
    {refr  -51.5    0.32     v3}
    {fb     51.5    0.32     v3}
    {vbn   -41.745  5.44     v3}
    {vbp    27.5   -3.0      {}}
    {vbcp    1.9  -146.425   {}}
    {cp_en -10.45 -141.5     v3}
    {cp_hi -22.25  -13.0     {}}
    {vcp   -13.6   -17.5     {}}
    {vcn    13.6   -17.5     {}}
    {pwin   48.62  -6.0      v23}
    {vdd   -55.2    8.54     v3}
    {vss   -53.9    0.24     v23}
}

proc pins {} {
    global pins
    foreach pin $pins {
        lassign $pin net x y vias
        if {$vias ne ""} {via[string map {v23 23 v3 3} $vias] $x $y}
        set x1 [snap5 [expr {$x - 0.4}]]
        set y1 [snap5 [expr {$y - 0.4}]]
        set x2 [snap5 [expr {$x + 0.4}]]
        set y2 [snap5 [expr {$y + 0.4}]]
        box values ${x1}um ${y1}um ${x2}um ${y2}um
        paint m4
        label $net FreeSans 0.3 0 0 0 c m4
        port make
    }
}


proc draw_detector {} {
    global detector detector_straps crossing
    row 0.0 2.0 4.0
    rails -52.5 52.5
    foreach entry $detector {
        lassign $entry cell ox nets
        place $cell $ox 1 $nets
        place $cell [expr {-$ox}] -1 [rename_all $nets]
    }
    foreach strap $detector_straps {
        draw_strap $strap 1
        draw_strap $strap -1
    }
    place reset 0 1 {}
    place reset 0 -1 [rename_all {dn dn dnb dnb up up upb upb x1a x1a x2a x2a}]
    foreach strap $crossing {draw_strap $strap 1}
}

# ==================================================================
# Build
# ==================================================================

cellname create pfdcp
load pfdcp
draw_detector
draw_front
draw_switches
draw_sources
draw_sinks
draw_pump_core
draw_cmfb
draw_bias
draw_risers
supplies
guard_ring
pins
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "pfdcp: %.2f by %.2f um" [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
gds write pfdcp.gds
quit -noprompt
