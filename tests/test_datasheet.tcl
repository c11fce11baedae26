# ----------------------------------------------------------------------
# test_datasheet.tcl  datasheet generator on small runs
# ----------------------------------------------------------------------

source [file join $root doc datasheet make.tcl]

set config [file join $cases datasheet_config.limits.toml]
set run    [file join $cases datasheet_run]

# Cells of the row whose first column starts with the text, by column name
proc row_cells {table text} {
    set lines [split $table \n]
    set header [datasheet::table_cells [lindex $lines 0]]
    foreach line [lrange $lines 2 end] {
        set cells [datasheet::table_cells $line]
        if {[string match "$text*" [lindex $cells 0]]} {
            set row [dict create]
            foreach column $header cell $cells { dict set row $column $cell }
            return $row
        }
    }
    error "no row \"$text\" in the table"
}

proc known_table {config run {locked 0}} {
    set rows [datasheet::read_rows $config]
    set figures [datasheet::by_corner [datasheet::read_values [file join $run spec values.csv]] $rows]
    set table [datasheet::read_table [file join $run spec table.md]]
    datasheet::characteristics $rows $figures $table $locked
}

# ----------------------------------------------------------------------
# Figures under their corners
# ----------------------------------------------------------------------

# alpha is lower at tt, beta lower at ss_hot, and beta's lines come in
# the other order
test datasheet_figure_under_corner {
    set table [known_table $::config $::run]
    set alpha [row_cells $table "Alpha margin (alpha)"]
    same "alpha at tt" [dict get $alpha tt] 1.5
    same "alpha at ss_hot" [dict get $alpha ss_hot] 7.25
    same "alpha at ff_cold" [dict get $alpha ff_cold] "not in this run"
    set beta [row_cells $table "Beta error (beta)"]
    same "beta at tt" [dict get $beta tt] 9.5
    same "beta at ss_hot" [dict get $beta ss_hot] 2.25
    same "beta limit" [dict get $beta Limit] "at most 20"
    same "beta source" [dict get $beta Source] "extracted pfdcp"
}

test datasheet_absent_row {
    set gamma [row_cells [known_table $::config $::run] "Gamma duty"]
    foreach corner {tt ss_hot ff_cold} {
        same "gamma at $corner" [dict get $gamma $corner] "not in this run"
    }
    same "gamma limit" [dict get $gamma Limit] "at least 45, at most 55"
    same "gamma status" [dict get $gamma Status] "not in this run"
}

test datasheet_crossing_qualifier {
    set cold [row_cells [known_table $::config $::run] "Alpha margin at -40 C"]
    same "crossing at ss_hot" [dict get $cold ss_hot] "3.125 (-40 C)"
    same "crossing at tt" [dict get $cold tt] ""
}

test datasheet_number_format {
    same 5.53856 [datasheet::number 5.53856] 5.539
    same 18331.2 [datasheet::number 18331.2] 18331
    same -0.41 [datasheet::number -0.41] -0.41
    same 16 [datasheet::number 16] 16
    same 0.00125 [datasheet::number 0.00125] 0.00125
}

# ring 1.75, divider 0.5, outbuf 0.9 of 5 mW leave 1.85 mW
test datasheet_power_difference {
    set rows [datasheet::read_rows $::config]
    set figures [datasheet::by_corner [datasheet::read_values [file join $::run spec values.csv]] $rows]
    set text [datasheet::power_section $::run "test run" $rows $figures]
    set table [string range $text [string first "| Block" $text] end]
    same ring [dict get [row_cells $table ring] {Power (mW)}] 1.75
    same rest [dict get [row_cells $table "bias, injgen"] {Power (mW)}] 1.85
    same total [dict get [row_cells $table "analog total"] {Power (mW)}] 5
    same logic [dict get [row_cells $table logic] {Power (mW)}] "not in this run"
}

test datasheet_sources_cover_benches {
    foreach bench [datasheet::bench_names] {
        datasheet::source $bench {}
    }
    raises {datasheet: bench nobench has no source*} { datasheet::source nobench {} }
}

# ----------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------

test datasheet_garbled_value {
    raises {datasheet: *:3: unparsed line*} {
        datasheet::read_values [file join $::cases datasheet_garbled_values.csv]
    }
}

test datasheet_short_values_line {
    raises {datasheet: *:2: unparsed line*} {
        datasheet::read_values [file join $::cases datasheet_short_values.csv]
    }
}

test datasheet_garbled_table_line {
    raises {datasheet: *:4: unparsed line*} {
        datasheet::read_table [file join $::cases datasheet_garbled_table.md]
    }
}

test datasheet_table_row_without_figure {
    raises {datasheet: *:3: a row without its Row or Worst figure*} {
        datasheet::read_table [file join $::cases datasheet_no_worst_table.md]
    }
}

test datasheet_config_row_without_figure {
    raises {datasheet: *a row without its figure*} {
        datasheet::read_rows [file join $::cases datasheet_no_figure.toml]
    }
}

test datasheet_value_of_unknown_row {
    raises {datasheet: values.csv: row alpha is not a row*} {
        datasheet::by_corner [datasheet::read_values [file join $::run spec values.csv]] {}
    }
}

# ----------------------------------------------------------------------
# Whole generator
# ----------------------------------------------------------------------

proc generator {run args} {
    set folder [file join $::root build datasheet-tests]
    file mkdir $folder
    set readme [file join $folder README.md]
    file copy -force [file join $::root README.md] $readme
    set command [list tclsh [file join $::root doc datasheet make.tcl] $run "test run of the cases" \
        --config $::config --out [file join $folder datasheet.md] --readme $readme --no-plots {*}$args]
    set status [catch {exec {*}$command 2>@1} output]
    list $status $output $folder
}

test datasheet_missing_values_fails {
    lassign [generator [file join $::cases datasheet_missing]] status output
    if {!$status} { error "the generator passed without values.csv" }
    if {![string match "*values.csv*is missing*" $output]} { error "unclear message \"$output\"" }
}

test datasheet_missing_run_fails {
    lassign [generator [file join $::cases datasheet_nowhere]] status output
    if {!$status} { error "the generator passed without its run folder" }
}

test datasheet_whole_run {
    lassign [generator $::run] status output folder
    if {$status} { error "the generator failed: $output" }
    set in [open [file join $folder datasheet.md]]
    set text [read $in]
    close $in
    if {![string match "<!-- Generated by doc/datasheet/make.tcl*" $text]} { error "no generated line at the top" }
    if {![string match "*from the\ntest run of the cases*" $text] && ![string match "*test run of the cases*" $text]} {
        error "the datasheet does not name its run"
    }
    set in [open [file join $folder README.md]]
    set readme [read $in]
    close $in
    set alpha [row_cells [string range $readme [string first "| Row |" $readme] end] "Alpha margin (alpha)"]
    same "README alpha at ss_hot" [dict get $alpha ss_hot] 7.25
}

# ----------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------

# The case run has an osc folder without its tuning table and no model
# folder, and no GDS is given, so every plot is listed as missing
test datasheet_plots_missing {
    set options [dict create layout {} layout_shown {} run $::run shown case \
        plot_dir [file join $::root build datasheet-tests]]
    set drawn [datasheet::draw_plots $::run "test run" $options]
    foreach plot {tuning lock noise layout} {
        lassign [dict get $drawn $plot] png caption
        same "$plot picture" $png {}
    }
    if {![string match "*case/spec/osc/tt holds no osc_tuning.txt*" [lindex [dict get $drawn tuning] 1]]} {
        error "tuning: unclear reason \"[lindex [dict get $drawn tuning] 1]\""
    }
    if {![string match "*no layout GDS was given*" [lindex [dict get $drawn layout] 1]]} {
        error "layout: unclear reason \"[lindex [dict get $drawn layout] 1]\""
    }
}

# ----------------------------------------------------------------------
# Spread of a mismatch row
# ----------------------------------------------------------------------

# A 3-sigma row prints its low and high ends under one where, and both
# share the cell; a third line under the same where is garbled
test datasheet_spread_pair {
    set values [datasheet::read_values [file join $::cases datasheet_spread_values.csv]]
    set figures [datasheet::by_corner $values [list [dict create name offset]]]
    same "spread cell" [datasheet::cell [dict get $figures offset tt] ps] "-60.9 / 66.7 (3sigma of 10 samples)"
}

test datasheet_spread_thrice_fails {
    raises {*offset at tt, 3sigma of 10 samples a second time*} {
        datasheet::read_values [file join $::cases datasheet_spread_thrice_values.csv]
    }
}

# ----------------------------------------------------------------------
# Source of the pfdcp benches from the run's netlists
# ----------------------------------------------------------------------

test datasheet_pfdcp_source {
    foreach {folder netlist source} {
        datasheet_netlists_extracted extracted "extracted pfdcp"
        datasheet_netlists_schematic schematic "schematic (--schematic run)"
    } {
        set datasheet::pfdcp_netlist [datasheet::pfdcp_netlist [file join $::cases $folder]]
        same "$folder netlist" $datasheet::pfdcp_netlist $netlist
        same "$folder detector source" [datasheet::source detector schematic] $source
        same "$folder osc source" [datasheet::source osc schematic] schematic
    }
    set datasheet::pfdcp_netlist ""
}

# A drawn cell's area holds at no corner and is shown under tt
test datasheet_cell_area_under_tt {
    set rows [list [dict create name pfdcp_area figure pfdcp.area_um2] [dict create name beta figure loop.beta]]
    set figures [datasheet::by_corner [list \
        [dict create row pfdcp_area where "the bounding box of pfdcp" value 18331.4 unit um2 netlist schematic]] $rows]
    same "area cell" [datasheet::cell [dict get $figures pfdcp_area tt] um2] "18331 (the bounding box of pfdcp)"
    raises {*no corner*} {
        datasheet::by_corner [list [dict create row beta where "the bounding box of pfdcp" value 1 unit {} netlist schematic]] $rows
    }
}

# ----------------------------------------------------------------------
# Rows met on the model alone
# ----------------------------------------------------------------------

# A row that the sign-off reads as met on the model but that fails on the
# drawn circuit prints its model-only status in the datasheet and a
# sentence under the README's results; a miss keeps the sign-off's status
test datasheet_model_only_status {
    set kept $datasheet::model_only
    set datasheet::model_only {beta open-item {met on the model only; fails on the drawn case}}
    set shown "met on the model only; fails on the drawn case (open-item)"
    set failure [catch {
        set beta [row_cells [known_table $::config $::run] "Beta error (beta)"]
        same "beta status" [dict get $beta Status] $shown
        set alpha [row_cells [known_table $::config $::run] "Alpha margin (alpha)"]
        same "alpha status" [dict get $alpha Status] "met on the schematic"
        same "beta missed" [datasheet::shown_status beta "missed on the schematic"] "missed on the schematic"
        set rows [datasheet::read_rows $::config]
        set table [datasheet::read_table [file join $::run spec table.md]]
        same "README sentence" [datasheet::model_only_notes $rows $table] \
            "Status of beta: $shown."
    } message options]
    set datasheet::model_only $kept
    if {$failure} { return -options $options $message }
}

# The open item that a model-only status names must still be open
test datasheet_model_only_item_closed_fails {
    raises {*model-only status of temp_ramp names the open item drift-band-fade*} {
        datasheet::check_model_only {other-item {a reason}}
    }
    datasheet::check_model_only [datasheet::read_pending [file join $::root signoff pending]]
}

# Every row of the shipped model-only list is a row of the sign-off
test datasheet_model_only_rows_exist {
    set names [lmap row [datasheet::read_rows [file join $::root signoff ilcm.toml]] {dict get $row name}]
    foreach {row item text} $datasheet::model_only {
        if {$row ni $names} { error "model-only row $row is not a row of signoff/ilcm.toml" }
    }
}
