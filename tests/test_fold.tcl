# ----------------------------------------------------------------------
# test_fold.tcl  parallel fingers of an extracted netlist folded
# ----------------------------------------------------------------------

source [file join $root tcl fold.tcl]

proc fold_case {} {
    set in [open [file join $::cases fold_fingers.spice]]
    set text [read $in]
    close $in
    fold::netlist $text
}

proc fold_line {text name} {
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $name} { return $line }
    }
    error "no line $name"
}

test fold_numbers {
    near "1.6453k" [fold::number 1.6453k] 1645.3 1e-9
    near "2meg" [fold::number 2meg] 2e6 1e-6
    near "1.5u" [fold::number 1.5u] 1.5e-6 1e-18
    near "0.58" [fold::number 0.58] 0.58 1e-12
    same "1x" [fold::number 1x] {}
    same "k" [fold::number k] {}
}

test fold_fingers_one_instance {
    set text [fold_case]
    set line [fold_line $text X0]
    same "nets" [lrange $line 0 5] {X0 vss a y vss sky130_fd_pr__nfet_01v8}
    foreach {key expected} {w 1.0 l 0.15 m 3 mult 3} {
        regexp " $key=(\\S+)" $line -> value
        near $key $value $expected 1e-9
    }
    # the drain on vss: each finger's vss-side area, averaged
    regexp { ad=(\S+)} $line -> ad
    regexp { as=(\S+)} $line -> as
    regexp { ps=(\S+)} $line -> ps
    near ad $ad [expr {(0.58 + 0.58 + 1200.0) / 3}] 1e-3
    near as $as [expr {(0.29 + 0.145 + 0.145) / 3}] 1e-5
    near ps $ps [expr {(2.58 + 1.29 + 1.29) / 3}] 1e-5
}

test fold_keeps_the_rest {
    set text [fold_case]
    set line [fold_line $text X3]
    if {[string match "* m=*" $line]} { error "a lone pfet got a multiplier: $line" }
    same "resistor" [fold_line $text X4] {X4 a vss sky130_fd_pr__res_high_po_1p41 l=42.27}
    same "capacitance" [fold_line $text C0] {C0 y vss 1.5e-15}
    foreach name {X1 X2} {
        raises "no line*" { fold_line $text $name }
    }
}

test fold_bad_input {
    raises "fold: no kit transistor*" { fold::netlist ".subckt a x\nC0 x 0 1f\n.ends" }
    raises "fold: ps=1x is not a number*" {
        fold::netlist ".subckt a x\nX0 x x 0 0 sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=1 ps=1x w=1 l=1\n.ends"
    }
    raises "fold: no ad*" {
        fold::netlist ".subckt a x\nX0 x x 0 0 sky130_fd_pr__nfet_01v8 as=1 pd=1 ps=1 w=1 l=1\n.ends"
    }
    raises "fold: parameter nf*" {
        fold::netlist ".subckt a x\nX0 x x 0 0 sky130_fd_pr__nfet_01v8 nf=2 ad=1 as=1 pd=1 ps=1 w=1 l=1\n.ends"
    }
    raises "fold: transistors after the last .ends" {
        fold::netlist "X0 x x 0 0 sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=1 ps=1 w=1 l=1"
    }
    raises "fold: a continuation line opens*" { fold::netlist "+ w=1" }
}
