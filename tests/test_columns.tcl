# ----------------------------------------------------------------------
# test_columns.tcl  Table reader and edge crossings
# ----------------------------------------------------------------------

# ----------------------------------------------------------------------
# read_columns
# ----------------------------------------------------------------------

test columns_read_wrdata_table {
    set table [measure::read_columns [file join $::cases columns_ok.txt]]
    same names [dict keys $table] {time v(ref) i(vdd)}
    same rows [llength [dict get $table time]] 3
    near time_2 [lindex [dict get $table time] 2] 2e-9 1e-21
    near ref_1 [lindex [dict get $table v(ref)] 1] 0.9 1e-12
    near supply_2 [lindex [dict get $table i(vdd)] 2] -4e-3 1e-15
}

test columns_missing_file {
    raises {*no such file*} {measure::read_columns [file join $::cases no_such_table.txt]}
}

test columns_garbled_number {
    raises {*line 4*not a number*} {measure::read_columns [file join $::cases columns_garbled.txt]}
}

test columns_nan_value {
    raises {*not a number*} {measure::read_columns [file join $::cases columns_nan.txt]}
}

test columns_ragged_row {
    raises {*line 4 has 2 fields*3*} {measure::read_columns [file join $::cases columns_ragged.txt]}
}

test columns_header_without_rows {
    raises {*no data rows*} {measure::read_columns [file join $::cases columns_header_only.txt]}
}

test columns_rows_without_header {
    raises {*no header*} {measure::read_columns [file join $::cases columns_no_header.txt]}
}

test columns_comments_only {
    raises {*no header*} {measure::read_columns [file join $::cases columns_comment_only.txt]}
}

# ----------------------------------------------------------------------
# crossings
# ----------------------------------------------------------------------

# The ramps are steeper on the way up than on the way down, so the
# interpolation and the edge direction each move the answer
test crossings_rise_and_fall {
    set times  {0 1 2 3 4}
    set values {0 4 0 4 0}
    set rises [measure::crossings $times $values 1.0 rise]
    set falls [measure::crossings $times $values 1.0 fall]
    same rise_count [llength $rises] 2
    same fall_count [llength $falls] 2
    near rise_0 [lindex $rises 0] 0.25 1e-12
    near rise_1 [lindex $rises 1] 2.25 1e-12
    near fall_0 [lindex $falls 0] 1.75 1e-12
    near fall_1 [lindex $falls 1] 3.75 1e-12
}

test crossings_sample_on_level {
    set times  {0 1 2 3 4}
    set values {0 1 2 1 0}
    set rises [measure::crossings $times $values 1.0 rise]
    set falls [measure::crossings $times $values 1.0 fall]
    same rises $rises 1.0
    same falls $falls 3.0
}

test crossings_repeated_time_point {
    set times  {0 1 1 2 3 3 4}
    set values {0 0.2 0.8 1 0.7 0.1 0}
    same rises [measure::crossings $times $values 0.5 rise] 1
    same falls [measure::crossings $times $values 0.5 fall] 3
}

test crossings_input_errors {
    raises {*3 times but 2 values*} {measure::crossings {0 1 2} {0 1} 0.5 rise}
    raises {*do not increase*} {measure::crossings {0 1 0.5 2} {0 1 0 1} 0.5 rise}
    raises {*do not increase*} {measure::crossings {0 2 1} {0 1 0} 0.5 fall}
    raises {*two samples*} {measure::crossings {0} {0} 0.5 rise}
    raises {*rise or fall*} {measure::crossings {0 1} {0 1} 0.5 rising}
    raises {*not a number*} {measure::crossings {0 1 2} {0 1.2.3 0} 0.5 rise}
}
