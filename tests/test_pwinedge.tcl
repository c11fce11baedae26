# ----------------------------------------------------------------------
# test_pwinedge.tcl  window thresholds found by the pwinedge bench
# ----------------------------------------------------------------------

source [file join $root tcl spicerun.tcl]

# The bench's circuit and bisection around the stand-in cells, with the
# stand-in flag's thresholds
proc pwinedge_deck {early late} {
    set in [open [file join $::root benches pwinedge.sp]]
    set bench [lrange [split [read $in] \n] 1 end]
    close $in
    set in [open [file join $::cases pwinedge_cells.sp]]
    set cells [read $in]
    close $in
    join [list "pwinedge stand-in" ".param vdd=1.8 early_t=$early late_t=$late" \
        $cells {*}$bench] \n
}

proc pwinedge_folder {} {
    set dir [file join $::root build tests pwinedge]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

# Sides of unequal threshold, so that a swap shows
test pwinedge_thresholds {
    set figures [spicerun::run [pwinedge_folder] sides [pwinedge_deck 260p 310p]]
    near early [dict get $figures pwin_early_ps] 260.0 0.6
    near late  [dict get $figures pwin_late_ps] 310.0 0.6
}

test pwinedge_early_below_span {
    raises {*ngspice*} {spicerun::run [pwinedge_folder] low [pwinedge_deck 100p 310p]}
}

test pwinedge_late_above_span {
    raises {*ngspice*} {spicerun::run [pwinedge_folder] high [pwinedge_deck 260p 500p]}
}
