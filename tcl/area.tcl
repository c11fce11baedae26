# ----------------------------------------------------------------------
# area.tcl  device counts and area estimate of the blocks
# ----------------------------------------------------------------------
# Prints two Markdown tables for the datasheet. The area is the sum of drawn
# device footprints: MOS width times length plus 0.5 um of diffusion at
# each end, MIM plates with the kit's 0.15 um growth on each side, and
# poly resistor bodies. Routing and spacing are not included.

set root [file normalize [file join [file dirname [info script]] ..]]
set blocks {bias injgen replica ring divider pfdcp filter window outbuf}
set budgets {ring 130 divider 70 pfdcp 160}

# Subcircuit bodies of a file, continuation lines joined
proc read_subckts {path} {
    set in [open $path]
    set lines {}
    foreach line [split [read $in] \n] {
        if {[string match "+*" $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $in
    set subckts [dict create]
    set name {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower [lindex [split $line \$] 0]]]
        if {[llength $words] == 0 || [string match "\\**" [lindex $words 0]]} { continue }
        switch -- [lindex $words 0] {
            .subckt {
                set name [lindex $words 1]
                dict set subckts $name {}
                set defaults [dict create]
                foreach word [lrange $words 2 end] {
                    if {[regexp {^(\w+)=(.*)$} $word -> key value]} { dict set defaults $key $value }
                }
                dict set subckts $name.defaults $defaults
            }
            .param {
                if {$name ne {} && [regexp {^(\w+)=(.*)$} [join [lrange $words 1 end] ""] -> key value]} {
                    dict set subckts $name.defaults [dict merge [dict get $subckts $name.defaults] [list $key $value]]
                }
            }
            .ends   { set name {} }
            default { if {$name ne {}} { dict lappend subckts $name $words } }
        }
    }
    return $subckts
}

proc number {text} {
    if {![regexp {^([-+0-9.eE]+)([a-z]*)$} $text -> value suffix]} {
        error "area: cannot read the number \"$text\""
    }
    set scale [dict create {} 1 u 1 n 1e-3 m 1e3]
    if {![dict exists $scale $suffix]} { error "area: unknown suffix in \"$text\"" }
    expr {$value * [dict get $scale $suffix]}
}

# Value of a size expression under the parameters in force
proc resolve {text params} {
    regsub -all {[{}]} $text {} text
    foreach {param value} $params {
        regsub -all {[{}]} $value {} value
        regsub -all "\\m$param\\M" $text "($value)" text
    }
    expr [string map {u {}} $text]
}

# Count and area of one subcircuit, instances expanded
proc measure {subckts name params} {
    set params [dict merge [dict get $subckts $name.defaults] $params]
    set count 0
    set area 0.0
    foreach words [dict get $subckts $name] {
        set values $params
        foreach word $words {
            if {[regexp {^(\w+)=(.*)$} $word -> key value]} { dict set values $key $value }
        }
        set model {}
        foreach word [lrange $words 1 end] {
            if {![string match *=* $word]} { set model $word }
        }
        if {[string match sky130_fd_pr__* $model]} {
            # fixed-width resistors carry their width in the model name
            if {![dict exists $values w] && [regexp {_(\d+)p(\d+)$} $model -> whole fraction]} {
                dict set values w $whole.$fraction
            }
            set size [dict create]
            foreach key {w l} {
                dict set size $key [resolve [dict get $values $key] $params]
            }
            set w [dict get $size w]
            if {![string is double -strict $w] || ![string is double -strict [dict get $size l]]} { error "area: cannot size $words in $name ($size)" }
            set l [dict get $size l]
            incr count
            if {[string match *cap_mim* $model]} {
                set area [expr {$area + ($w + 0.3) * ($l + 0.3)}]
            } elseif {[string match *res_* $model]} {
                set area [expr {$area + $w * $l}]
            } else {
                set area [expr {$area + $w * ($l + 1.0)}]
            }
        } elseif {[dict exists $subckts $model]} {
            set inner [dict create]
            foreach word $words {
                if {[regexp {^(\w+)=(.*)$} $word -> key value]} {
                    dict set inner $key [resolve $value $params]
                }
            }
            lassign [measure $subckts $model $inner] c a
            incr count $c
            set area [expr {$area + $a}]
        }
    }
    list $count $area
}

# Table of every block, when run as a script
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set rows {}
    set total 0.0
    foreach block $blocks {
        set subckts [read_subckts [file join $root spice $block.sp]]
            lassign [measure $subckts $block {}] count area
        dict set rows $block [list $count $area]
        set total [expr {$total + $area}]
    }

    puts "| Block | Devices | Plan budget | Area (um2) |"
    puts "|---|---|---|---|"
    foreach block $blocks {
        lassign [dict get $rows $block] count area
        set budget [expr {[dict exists $budgets $block] ? [dict get $budgets $block] : ""}]
        puts "| $block | $count | $budget | [format %.0f $area] |"
    }
    puts "| analog total | | | [format %.0f $total] |"
}
