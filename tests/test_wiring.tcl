# ----------------------------------------------------------------------
# test_wiring.tcl  wiring table of the extracted pfdcp
# ----------------------------------------------------------------------

set wiring_script [file join $root layout wiring.tcl]
set wiring_dir [file join $root build tests wiring]
file mkdir $wiring_dir

# Every net that the pair table names, at 1 fF each
set wiring_nets {up dn upb dnb refp fbp refn fbn xdffref_m xdfffb_m
    xdffref_mb xdfffb_mb xdffref_s xdfffb_s xdffref_sb xdfffb_sb upn dnn
    upbn dnbn upp dnp upbp dnbp tsu tsd tku tkd vcp vcn dumpp dumpn}

proc wiring_files {name lines {log "pfdcp: 12.50 by 40.00 um"}} {
    set netlist [file join $::wiring_dir $name.spice]
    set out [open $netlist w]
    set k 0
    foreach net $::wiring_nets {
        puts $out "C[incr k] $net vss 1e-15"
    }
    foreach line $lines {
        puts $out $line
    }
    close $out
    set path [file join $::wiring_dir $name.log]
    set out [open $path w]
    puts $out $log
    close $out
    list $netlist $path
}

proc wiring_run {files} {
    exec tclsh $::wiring_script {*}$files
}

# up carries 1 + 2 + 1 fF, dn 1 fF, and the coupling counts on both
test wiring_sums_by_net {
    set text [wiring_run [wiring_files sums {
        "C100 up vss 2e-15"
        "C101 up vpcm 1e-15"
        "C102 vpcm vss 40e-15"
    }]]
    if {![regexp {\| up \| 4\.0 \| dn \| 1\.0 \| \+3\.0 \|} $text]} {
        error "pair row wrong: $text"
    }
    if {![regexp {\| vpcm \| 41\.0 \|} $text]} {
        error "largest net wrong: $text"
    }
    if {![regexp {Total wiring capacitance: 75 fF in 35 capacitors} $text]} {
        error "total wrong: $text"
    }
    if {![regexp {Bounding box: 12\.5 by 40\.0 um, 500 um2} $text]} {
        error "area wrong: $text"
    }
}

# The difference keeps its sign when the larger side is DN
test wiring_difference_sign {
    set text [wiring_run [wiring_files sign {"C100 dnb vss 3e-15"}]]
    if {![regexp {\| upb \| 1\.0 \| dnb \| 4\.0 \| -3\.0 \|} $text]} {
        error "pair row wrong: $text"
    }
}

test wiring_bad_inputs {
    raises * { wiring_run [list [file join $::wiring_dir none.spice] [file join $::wiring_dir none.log]] }
    raises * { wiring_run [wiring_files garbled {"C100 up vss 2q"}] }
    raises * { wiring_run [wiring_files short {"C100 up 2e-15"}] }
    raises * { wiring_run [wiring_files nolog {} "no size here"] }
    set files [wiring_files missing {}]
    set out [open [lindex $files 0] w]
    puts $out "C1 up vss 1e-15"
    close $out
    raises * { wiring_run $files }
}
