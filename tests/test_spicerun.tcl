# ----------------------------------------------------------------------
# test_spicerun.tcl  ngspice runs started side by side
# ----------------------------------------------------------------------

source [file join $root tcl spicerun.tcl]

# A divider that prints its tap voltage, and a deck that ngspice rejects
proc divider_deck {volts} {
    join [list "* divider" "v1 a 0 $volts" "r1 a b 1k" "r2 b 0 1k" \
        ".control" "op" "echo tap = \$&v(b)" ".endc" ".end"] \n
}

test spicerun_side_by_side {
    set dir [file join [pwd] build tests spicerun]
    file delete -force $dir
    file mkdir $dir
    set first  [spicerun::start $dir first [divider_deck 1.0]]
    set second [spicerun::start $dir second [divider_deck 3.0]]
    # finished in the other order from their start
    near second [dict get [spicerun::finish $second] tap] 1.5 1e-9
    near first  [dict get [spicerun::finish $first] tap] 0.5 1e-9
    near alone  [dict get [spicerun::run $dir alone [divider_deck 2.0]] tap] 1.0 1e-9
}

test spicerun_failed_run {
    set dir [file join [pwd] build tests spicerun]
    file mkdir $dir
    set handle [spicerun::start $dir broken "* broken\nx1 a b nosuch\n.control\nop\n.endc\n.end"]
    raises {ngspice*broken*} {spicerun::finish $handle}
}

# A long transient, stopped well before its end
test spicerun_stop {
    set dir [file join [pwd] build tests spicerun]
    file mkdir $dir
    set deck [join [list "* long run" "v1 a 0 sin(0 1 1g)" "r1 a b 1k" "c1 b 0 1p" \
        ".control" "tran 1p 10u" "echo done = 1" ".endc" ".end"] \n]
    set handle [spicerun::start $dir long $deck]
    set process [pid [lindex $handle 2]]
    after 500
    same stopped [spicerun::stop $handle] long
    raises {*} {exec kill -0 $process}
    raises {*not a run handle*} {spicerun::stop {a b}}
    raises {*no open channel*} {spicerun::stop $handle}
}
