# ----------------------------------------------------------------------
# test_area.tcl  device count and area estimate
# ----------------------------------------------------------------------

source [file join $root tcl area.tcl]

# x1: 2 x 1.15 + 4 x 1.15, x2: 1 x 1.15 + 2 x 1.15, MIM 10 x 10, poly 3.5
test area_known_block {
    set subckts [read_subckts [file join $::cases area_block.sp]]
    lassign [measure $subckts area_block {}] count area
    same count $count 6
    near area $area [expr {6 * 1.15 + 3 * 1.15 + 100 + 3.5}] 1e-9
}

test area_parameter_doubles {
    set subckts [read_subckts [file join $::cases area_block.sp]]
    lassign [measure $subckts area_block {wide 4}] count area
    near area $area [expr {12 * 1.15 + 3 * 1.15 + 100 + 3.5}] 1e-9
}

test area_bad_number {
    raises {area: *} { number 1.5q }
    raises {area: *} { number 0.42x2 }
}

test area_unknown_parameter {
    set path [file join [file dirname $::cases] .. build area_bad.sp]
    file mkdir [file dirname $path]
    set out [open $path w]
    puts $out ".subckt bad a vss\nxn a a vss vss sky130_fd_pr__nfet_01v8 w={nowhere} l=0.15\n.ends bad"
    close $out
    set subckts [read_subckts $path]
    raises * { measure $subckts bad {} }
}
