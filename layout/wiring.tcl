#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# wiring.tcl  wiring capacitance of the extracted pfdcp, by net
# ------------------------------------------------------------------
# tclsh layout/wiring.tcl ?NETLIST? ?LAYOUT_LOG?
# Defaults: build/signoff/pfdcp/netlists/pfdcp.spice and
# build/layout/pfdcp.log. Prints Markdown tables.

set netlist [expr {$argc > 0 ? [lindex $argv 0] : "build/signoff/pfdcp/netlists/pfdcp.spice"}]
set layout_log [expr {$argc > 1 ? [lindex $argv 1] : "build/layout/pfdcp.log"}]

# UP and DN nets side by side, as the schematic names them
set pairs {
    up               dn
    upb              dnb
    refp             fbp
    refn             fbn
    xdffref_m        xdfffb_m
    xdffref_mb       xdfffb_mb
    xdffref_s        xdfffb_s
    xdffref_sb       xdfffb_sb
    upn              dnn
    upbn             dnbn
    upp              dnp
    upbp             dnbp
    tsu              tsd
    tku              tkd
    vcp              vcn
    dumpp            dumpn
}

proc fail {message} {
    puts stderr "wiring: $message"
    exit 1
}

# ==================================================================
# Read
# ==================================================================

if {![file readable $netlist]} {fail "no netlist $netlist"}
set f [open $netlist]
set total 0.0
set count 0
while {[gets $f line] >= 0} {
    if {![string match {[Cc]*} $line]} continue
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] < 4} {fail "short capacitor line: $line"}
    lassign $fields name a b value
    if {![string is double -strict $value] || $value < 0} {fail "bad value on: $line"}
    set fF [expr {$value * 1e15}]
    set total [expr {$total + $fF}]
    incr count
    foreach net [list $a $b] {
        if {![info exists cap($net)]} {set cap($net) 0.0}
        set cap($net) [expr {$cap($net) + $fF}]
    }
}
close $f
if {$count == 0} {fail "no capacitors in $netlist"}

set area ""
if {[file readable $layout_log]} {
    set f [open $layout_log]
    set text [read $f]
    close $f
    if {[regexp {pfdcp: ([0-9.]+) by ([0-9.]+) um} $text -> width height]} {
        set area [list $width $height]
    }
}
if {$area eq ""} {fail "no size line in $layout_log"}

# ==================================================================
# Tables
# ==================================================================

proc value {net} {
    global cap
    if {![info exists cap($net)]} {fail "net $net is not in the netlist"}
    return $cap($net)
}

puts "| Net | Wiring (fF) |"
puts "|---|---|"
set rows {}
foreach net [array names cap] {
    if {$net in {vdd vss}} continue
    lappend rows [list $net $cap($net)]
}
foreach row [lrange [lsort -real -decreasing -index 1 $rows] 0 19] {
    puts [format "| %s | %.1f |" {*}$row]
}
puts ""

puts "| UP net | fF | DN net | fF | Difference (fF) |"
puts "|---|---|---|---|---|"
foreach {a b} $pairs {
    set ca [value $a]
    set cb [value $b]
    puts [format "| %s | %.1f | %s | %.1f | %+.1f |" $a $ca $b $cb [expr {$ca - $cb}]]
}
puts ""

lassign $area width height
puts [format "Total wiring capacitance: %.0f fF in %d capacitors." $total $count]
puts [format "Bounding box: %.1f by %.1f um, %.0f um2." $width $height [expr {$width * $height}]]
