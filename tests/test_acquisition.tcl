# ----------------------------------------------------------------------
# test_acquisition.tcl  Injection turn-on inside the acquisition run
# ----------------------------------------------------------------------

source [file join $root tcl spicerun.tcl]

set folder [file join $root build tests acquisition]
file mkdir $folder

# pwin from a source, given as its level in each cycle from the first
# falling edge on, and the two controls that the run turns on, each into
# 1 kOhm and 10 fF. Reference cycles are 1 ns from t_first = 1 ns.
proc acquisition {name levels needed limit {on 4}} {
    set tref 1e-9
    set t_first 1e-9
    set points [list 0 1.8]
    set k 0
    foreach level $levels {
        set at [expr {$t_first + ($k + 0.5) * $tref}]
        set volts [expr {$level ? 1.8 : 0.0}]
        lappend points [format %.6g [expr {$at - 0.4e-9}]] [lindex $points end] \
            [format %.6g [expr {$at - 0.3e-9}]] $volts
        incr k
    }
    set setting [dict create t_first $t_first tref $tref tmax 10e-12 vdd 1.8 \
        t_stop [expr {$t_first + ($limit + $on + 1.25) * $tref}] \
        inject_after $needed off_limit $limit on_cycles $on]
    set deck [join [list \
        "* acquisition turn-on, $name" \
        "vpwin pwin 0 pwl($points)" \
        "vinj_en inj_src 0 pwl(0 0 1 0 1.0000001 1.8)" \
        "rinj inj_src inj_en 1k" \
        "cinj inj_en 0 10f" \
        "vcp_hi hi_src 0 pwl(0 0 1 0 1.0000001 1.8)" \
        "rhi hi_src cp_hi 1k" \
        "chi cp_hi 0 10f" \
        ".save v(pwin) v(inj_en) v(cp_hi)" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        {*}[spicerun::transient $setting] \
        "wrdata $name.txt v(inj_en) v(cp_hi)" \
        ".endc" \
        ".end"] \n]
    set printed [spicerun::run $::folder $name $deck]
    set wave [measure::read_columns [file join $::folder $name.txt]]
    set time [dict get $wave time]
    dict create off [dict get $printed acq_off_cycles] t_on [dict get $printed acq_t_on] \
        t_stop [dict get $printed acq_t_stop] end [lindex $time end] \
        inj [lindex [measure::crossings $time [dict get $wave v(inj_en)] 0.9 rise] 0] \
        hi [lindex [measure::crossings $time [dict get $wave v(cp_hi)] 0.9 rise] 0]
}

# ----------------------------------------------------------------------
# Turn-on after consecutive in-window cycles
# ----------------------------------------------------------------------

test acquisition_run_of_three {
    set result [acquisition run_of_three {1 0 0 1 1 0 0 0 0 0 0 0} 3 12]
    near off [dict get $result off] 8 1e-9
    near t_on [dict get $result t_on] 9.5e-9 1e-15
    near t_stop [dict get $result t_stop] 14.25e-9 1e-15
    near end [dict get $result end] 14.25e-9 20e-12
    near inj_en [dict get $result inj] 9.56e-9 0.03e-9
    near cp_hi [dict get $result hi] 9.56e-9 0.03e-9
}

# the same cycles in the other order turn on sooner
test acquisition_run_first {
    set result [acquisition run_first {0 0 0 1 1 0 0 1 1 1 1 1} 3 12]
    near off [dict get $result off] 3 1e-9
    near t_on [dict get $result t_on] 4.5e-9 1e-15
    near inj_en [dict get $result inj] 4.56e-9 0.03e-9
}

test acquisition_limit {
    set result [acquisition limit {1 1 0 0 1 0 0 1 1 1} 3 6]
    near off [dict get $result off] 6 1e-9
    near t_on [dict get $result t_on] 7.5e-9 1e-15
    near end [dict get $result end] 12.25e-9 20e-12
}

test acquisition_no_pwin {
    raises {ngspice run no_pwin: Error*} {
        spicerun::run $::folder no_pwin [join [list \
            "* no pwin" \
            "vinj_en inj_en 0 pwl(0 0 1 0 1.0000001 1.8)" \
            "vcp_hi cp_hi 0 pwl(0 0 1 0 1.0000001 1.8)" \
            "r1 inj_en 0 1k" \
            ".control" \
            {*}[spicerun::transient [dict create t_first 1e-9 tref 1e-9 tmax 10e-12 vdd 1.8 \
                t_stop 20e-9 inject_after 3 off_limit 6 on_cycles 4]] \
            ".endc" \
            ".end"] \n]
    }
}
