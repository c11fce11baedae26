# ----------------------------------------------------------------------
# test_tuning.tcl  Band search of the tuning preset
# ----------------------------------------------------------------------

source [file join $root tcl tuning.tcl]

# ----------------------------------------------------------------------
# Band search
# ----------------------------------------------------------------------

# Ring whose 1/f falls with the band code, bowed, about 546 to 967 MHz
proc band_frequency {band} {
    expr {1.0 / (1.8304e-9 - $band * 2.572e-11 + 1.5e-12 * sin($band * 0.7)
        + 2e-13 * ($band - 15) ** 2)}
}

# Bands a bisection over the code would settle between
proc bisection {target} {
    set low 0
    set high 31
    while {$high - $low > 1} {
        set band [expr {($low + $high) / 2}]
        if {[band_frequency $band] > $target} { set high $band } else { set low $band }
    }
    list $low $high
}

# Search with the frequency runs replaced by the model above
proc search {target} {
    set ::runs {}
    rename tuning::frequency tuning::frequency_ngspice
    proc tuning::frequency {dir band vcp args} {
        lappend ::runs $band
        expr {[band_frequency $band] * (1.0 + 0.2 * ($vcp - 0.9))}
    }
    set failed [catch {tuning::preset . $target 1.8 27 {} {0 0}} result]
    rename tuning::frequency {}
    rename tuning::frequency_ngspice tuning::frequency
    if {$failed} { error $result }
    return $result
}

test tuning_preset_same_band {
    # the band a bisection picks, from fewer runs
    foreach target {600e6 700e6 800e6 560e6 900e6} {
        lassign [bisection $target] low high
        set nearest [expr {abs([band_frequency $low] - $target) <= abs([band_frequency $high] - $target)
            ? $low : $high}]
        lassign [search $target] band vcp gain known
        same "band for $target" $band $nearest
        if {[llength $::runs] > 6} { error "$target took [llength $::runs] runs" }
    }
}

test tuning_preset_ends {
    # targets outside the range settle on the end bands
    lassign [search 500e6] band
    same "band below range" $band 0
    lassign [search 990e6] band
    same "band above range" $band 31
}

test tuning_next_band_order {
    # the nearest band on each side decides, in either order
    set known [dict create 6 597.5e6 7 605.1e6]
    same forward [lindex [tuning::next_band 0 31 $known 600e6] 0] 6
    set known [dict create 7 605.1e6 6 597.5e6]
    same reverse [lindex [tuning::next_band 0 31 $known 600e6] 0] 6
    same midpoint [tuning::next_band 0 31 {} 600e6] {15 0}
}

test tuning_next_band_garbled {
    raises {*not a number*} {tuning::next_band 0 31 [dict create 6 x 7 605e6] 600e6}
}
