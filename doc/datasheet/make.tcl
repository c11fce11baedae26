#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# make.tcl  datasheet and README results from a sign-off run
# ----------------------------------------------------------------------

namespace eval datasheet {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable corners {tt ss_hot ff_cold}
    variable plot_corner tt

    # Netlist behind each bench's figures. Every bench that holds the drawn
    # pfdcp simulates its extraction, the other transistor benches their
    # schematics; a run made with --schematic says so in values.csv.
    variable sources {
        osc         schematic
        ringstart   schematic
        drift       schematic
        divcount    schematic
        inject      schematic
        buffer      schematic
        thresholds  schematic
        noise       schematic
        detector    {extracted pfdcp}
        pwin        {extracted pfdcp}
        pwinsync    {extracted pfdcp}
        preset      {extracted pfdcp}
        align       {extracted pfdcp}
        loop        {extracted pfdcp}
        model       model
        logic       RTL
        flow        {routed logic}
        pfdcp       {drawn pfdcp}
    }

    # Power by block: figure, bench corner, block
    variable power_rows {
        osc.ring_power_800_mw  ring
        divcount.div_mw        divider
        buffer.outbuf_mw       outbuf
    }

    # Jitter terms printed by the budget
    variable jitter_terms {
        ring_ps       {ring, free running, injection high-pass}
        ring_tail_ps  {of which the ring's vsr and vdr rails}
        reference_ps  {reference, injection low-pass}
        loop_ps       {filter and pump through the ring's gain}
        outbuf_ps     {output buffer edges}
        jitter_ps     {total}
    }

    variable absent "not in this run"

    # Rows that the sign-off judges on the behavioural model alone and that
    # fail on the drawn circuit: row, the open item of signoff/pending that
    # says why, and the words printed, with the item, in place of the
    # sign-off's "met". The band lines of the drawn ring have no low-pass,
    # so a band step in lock, which the model's filtered band input
    # carries, fails on it.
    variable model_only {
        temp_ramp drift-band-fade
            {met on the model only; fails on the drawn ring, whose band lines have no low-pass}
    }

    # pfdcp of the run's netlists: extracted, schematic or unknown
    variable pfdcp_netlist ""
}

proc datasheet::fail {message} {
    error "datasheet: $message"
}

proc datasheet::read_text {path what} {
    if {![file isfile $path]} { fail "$what $path is missing" }
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

# ======================================================================
# Run files
# ======================================================================

# One CSV line, with double-quoted fields
proc datasheet::csv_fields {line} {
    set fields {}
    set field ""
    set quoted 0
    set length [string length $line]
    for {set i 0} {$i < $length} {incr i} {
        set char [string index $line $i]
        if {$quoted} {
            if {$char eq "\"" && [string index $line [expr {$i + 1}]] eq "\""} {
                append field "\""
                incr i
            } elseif {$char eq "\""} {
                set quoted 0
            } else {
                append field $char
            }
        } elseif {$char eq "\""} {
            set quoted 1
        } elseif {$char eq ","} {
            lappend fields $field
            set field ""
        } else {
            append field $char
        }
    }
    if {$quoted} { error "an unclosed quote" }
    lappend fields $field
}

# values.csv as a list of dicts with row, where, value, unit, netlist
proc datasheet::read_values {path} {
    set lines [split [string trimright [read_text $path values.csv] \n] \n]
    set expected {row where value unit netlist}
    set header [csv_fields [string trimright [lindex $lines 0] \r]]
    if {$header ne $expected} {
        fail "$path: header \"[lindex $lines 0]\", expected \"[join $expected ,]\""
    }
    set values {}
    set seen [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set line [string trimright $line \r]
        if {[catch {csv_fields $line} fields] || [llength $fields] != [llength $expected]} {
            fail "$path:$number: unparsed line \"$line\""
        }
        lassign $fields row where value unit netlist
        if {![regexp {^\w+$} $row] || $where eq "" || ![string is double -strict $value]} {
            fail "$path:$number: unparsed line \"$line\""
        }
        # A spread about the mean ("3sigma of 10 samples") is printed as its
        # low and high ends, so it takes exactly two lines
        set limit [expr {[regexp {sigma of \d+ samples$} $where] ? 2 : 1}]
        if {[dict exists $seen $row,$where] && [dict get $seen $row,$where] >= $limit} {
            fail "$path:$number: $row at $where a second time"
        }
        dict incr seen $row,$where
        lappend values [dict create row $row where $where value $value unit $unit netlist $netlist]
    }
    if {$values eq {}} { fail "$path holds no figure" }
    return $values
}

# Cells of one Markdown table line
proc datasheet::table_cells {line} {
    set line [string trim $line]
    if {![string match |*| $line] || [string length $line] < 2} { return {} }
    set cells {}
    foreach cell [split [string map {\\| \x01} [string range $line 1 end-1]] |] {
        lappend cells [string trim [string map {\x01 |} $cell]]
    }
    return $cells
}

# table.md as a dict from the Row text to a dict of its columns
proc datasheet::read_table {path} {
    set lines [split [string trimright [read_text $path table.md] \n] \n]
    set header [table_cells [lindex $lines 0]]
    foreach column {Row Limit Worst Unit Where Status} {
        if {$column ni $header} {
            fail "$path: the header has no $column column (\"[lindex $lines 0]\")"
        }
    }
    if {![regexp {^\|(\s*:?-+:?\s*\|)+$} [string trim [lindex $lines 1]]]} {
        fail "$path:2: unparsed line \"[lindex $lines 1]\""
    }
    set rows [dict create]
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        set cells [table_cells $line]
        if {[llength $cells] != [llength $header]} {
            fail "$path:$number: unparsed line, [llength $cells] columns where the header has [llength $header] (\"$line\")"
        }
        set row [dict create]
        foreach column $header cell $cells { dict set row $column $cell }
        if {[dict get $row Row] eq "" || [dict get $row Worst] eq ""} {
            fail "$path:$number: a row without its Row or Worst figure (\"$line\")"
        }
        dict set rows [dict get $row Row] $row
    }
    return $rows
}

# name = value figures of one bench run's log (run.log of a deck,
# command.log of a command), empty where the run is absent. A bench with
# no corners has one folder, whatever its name.
proc datasheet::run_figures {run bench corner} {
    set folder [file join $run spec $bench $corner]
    if {![file isdirectory $folder]} {
        set folders [glob -nocomplain -type d -directory [file join $run spec $bench] *]
        if {[llength $folders] != 1} { return {} }
        set folder [lindex $folders 0]
    }
    set figures [dict create]
    foreach log {run.log command.log} {
        set path [file join $folder $log]
        if {![file isfile $path]} { continue }
        foreach {all name value} [regexp -all -inline -line \
                {^\s*(\w+)\s*=\s*([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)\s*$} \
                [read_text $path "run log"]] {
            dict set figures $name $value
        }
    }
    return $figures
}

# ======================================================================
# Configuration
# ======================================================================

# Text of a TOML line before its comment
proc datasheet::strip_comment {line} {
    set quoted 0
    set length [string length $line]
    for {set i 0} {$i < $length} {incr i} {
        set char [string index $line $i]
        if {$char eq "\""} { set quoted [expr {!$quoted}] }
        if {$char eq "#" && !$quoted} { return [string range $line 0 [expr {$i - 1}]] }
    }
    return $line
}

proc datasheet::toml_value {text} {
    set text [string trim $text]
    if {[regexp {^"(.*)"$} $text -> inner]} { return [string map {\\\" \"} $inner] }
    return $text
}

# Tables of one TOML file and its includes: a list of {kind dict file}
proc datasheet::read_toml {path} {
    variable root
    set full [expr {[file pathtype $path] eq "absolute" ? $path : [file join $root $path]}]
    set tables {}
    set kind {}
    set current [dict create]
    set pending ""
    set includes {}
    foreach line [split [read_text $full configuration] \n] {
        set line [string trim [strip_comment $line]]
        if {$pending ne ""} {
            set line "$pending $line"
            set pending ""
        }
        if {$line eq ""} { continue }
        if {[regexp {^\[\[?([\w.]+)\]\]?$} $line -> name]} {
            if {$kind ne {}} { lappend tables [list $kind $current $path] }
            set kind $name
            set current [dict create]
            continue
        }
        if {![regexp {^([\w.]+)\s*=\s*(.*)$} $line -> key value]} {
            fail "$path: unparsed line \"$line\""
        }
        if {[regexp -all {\[} $value] > [regexp -all {\]} $value]
                || [regexp -all {\{} $value] > [regexp -all {\}} $value]} {
            set pending $line
            continue
        }
        if {$kind eq {} && $key eq "include"} {
            set includes [regexp -all -inline {"[^"]*"} $value]
        } else {
            dict set current $key [toml_value $value]
        }
    }
    if {$kind ne {}} { lappend tables [list $kind $current $path] }

    # included rows first, as the sign-off lists them
    set included {}
    foreach include $includes {
        lappend included {*}[read_toml [toml_value $include]]
    }
    concat $included $tables
}

# Rows of a configuration, in order, each with its bench and corners
proc datasheet::read_rows {config} {
    variable corners
    set rows {}
    foreach table [read_toml $config] {
        lassign $table kind fields file
        if {$kind ne "spec"} { continue }
        foreach key {name figure} {
            if {![dict exists $fields $key]} {
                fail "$file: a row without its $key ([dict get [dict merge {name ?} $fields] name])"
            }
        }
        set figure [dict get $fields figure]
        if {![regexp {^(\w+)\.(\w+)$} $figure -> bench name]} {
            fail "$file: row [dict get $fields name] has the figure \"$figure\", not BENCH.NAME"
        }
        set row [dict merge [dict create about [dict get $fields name] unit "" stretch false \
            corners $corners] $fields]
        if {[dict exists $fields corners]} {
            dict set row corners [lmap item [regexp -all -inline {"[^"]*"} [dict get $fields corners]] {
                toml_value $item
            }]
        }
        dict set row bench $bench
        dict set row locked [string match *limits.toml $file]
        lappend rows $row
    }
    return $rows
}

# Bench names of the configurations in signoff/benches
proc datasheet::bench_names {} {
    variable root
    set names {}
    foreach path [lsort [glob -directory [file join $root signoff benches] *.toml]] {
        foreach table [read_toml $path] {
            lassign $table kind fields
            if {$kind eq "bench" && [dict exists $fields name]} { lappend names [dict get $fields name] }
        }
    }
    return $names
}

proc datasheet::source {bench netlist} {
    variable sources
    if {![dict exists $sources $bench]} {
        fail "bench $bench has no source in the table of sources"
    }
    variable pfdcp_netlist
    set source [dict get $sources $bench]
    if {$source eq "extracted pfdcp" && $pfdcp_netlist eq "schematic"} { return "schematic (--schematic run)" }
    return $source
}

# The sign-off labels every row of ilcm "schematic", drawn pfdcp or not, so
# the run's own netlist folder tells which pfdcp its benches simulated
proc datasheet::pfdcp_netlist {run} {
    if {[file isfile [file join $run netlists pfdcp.spice]]} { return extracted }
    if {[file isfile [file join $run netlists pfdcp.schematic.spice]]} { return schematic }
    return ""
}

# ======================================================================
# Formatting
# ======================================================================

# Four significant figures, no exponent, trailing zeros dropped
proc datasheet::number {value} {
    if {![string is double -strict $value]} { return $value }
    if {$value == round($value) && abs($value) < 1e9} { return [format %.0f $value] }
    set digits [expr {max(0, min(6, 3 - int(floor(log10(abs($value))))))}]
    set text [format %.${digits}f $value]
    if {[string first . $text] >= 0} { set text [string trimright [string trimright $text 0] .] }
    if {$text in {-0 ""}} { set text 0 }
    return $text
}

proc datasheet::table {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"]
    foreach row $rows {
        lappend lines "| [join [lmap cell $row {string map {| \\|} $cell}] { | }] |"
    }
    join $lines \n
}

# ======================================================================
# Figures of the run
# ======================================================================

# Every row with its figures by corner: dict row -> corner -> list of {qualifier value}
proc datasheet::by_corner {values rows} {
    variable corners
    set names [lmap row $rows {dict get $row name}]
    set figures [dict create]
    foreach entry $values {
        set name [dict get $entry row]
        if {$name ni $names} {
            fail "values.csv: row $name is not a row of the configuration"
        }
        set where [dict get $entry where]
        set corner [lindex [regexp -inline {^[A-Za-z0-9]+(?:_[a-z]+)?} $where] 0]
        set found {}
        foreach known $corners {
            if {[string match $known* $where]} { set found $known }
        }
        set qualifier [string trim [string range $where [string length $found] end] " _,;:"]

        # A drawn cell's size holds at no corner, so it is shown under tt
        set figure {}
        foreach row $rows {
            if {[dict get $row name] eq $name && [dict exists $row figure]} { set figure [dict get $row figure] }
        }
        if {$found eq {} && [regexp {^\w+\.(area_um2|width_um|height_um)$} $figure]} {
            set found tt
            set qualifier $where
        }
        if {$found eq {}} { fail "values.csv: row $name at \"$where\", which is no corner" }
        set entries {}
        if {[dict exists $figures $name $found]} { set entries [dict get $figures $name $found] }
        lappend entries [list $qualifier [dict get $entry value] [dict get $entry netlist]]
        dict set figures $name $found $entries
    }
    return $figures
}

# Figure of the row that reads figure at the corner, with no qualifier
proc datasheet::figure_value {rows figures figure corner} {
    foreach row $rows {
        if {[dict get $row figure] ne $figure || ![dict exists $figures [dict get $row name] $corner]} { continue }
        foreach entry [dict get $figures [dict get $row name] $corner] {
            if {[lindex $entry 0] eq ""} { return [lindex $entry 1] }
        }
    }
    return {}
}

proc datasheet::cell {entries unit} {
    if {$entries eq {}} {
        variable absent
        return $absent
    }
    # values under one qualifier, such as both ends of a spread, share it
    set grouped [dict create]
    foreach entry $entries {
        lassign $entry qualifier value
        dict lappend grouped $qualifier [number $value]
    }
    set parts {}
    dict for {qualifier numbers} $grouped {
        set text [join $numbers " / "]
        # temp= and vdd= each an item, other words kept as one phrase
        set words {}
        set phrase {}
        foreach word [regexp -all -inline {\S+} $qualifier] {
            if {[regexp {^temp=(.+)$} $word -> celsius]} {
                lappend words "$celsius C"
            } elseif {[regexp {^vdd=(.+)$} $word -> volts]} {
                lappend words "$volts V"
            } else {
                lappend phrase $word
            }
        }
        if {$phrase ne {}} { lappend words [join $phrase " "] }
        if {$words ne {}} { append text " ([join $words {, }])" }
        lappend parts $text
    }
    join $parts ", "
}

# The row's netlist in this run, from values.csv where it holds the row
proc datasheet::row_source {row figures} {
    set netlist ""
    if {[dict exists $figures [dict get $row name]]} {
        dict for {corner entries} [dict get $figures [dict get $row name]] {
            set netlist [lindex $entries 0 2]
        }
    }
    source [dict get $row bench] $netlist
}

# Limit in the sign-off's words, for a row that the run's table lacks
proc datasheet::limit_text {row} {
    set parts {}
    if {[dict exists $row min] && [dict exists $row max] && [dict get $row min] == [dict get $row max]} {
        return "exactly [dict get $row min]"
    }
    if {[dict exists $row min]} { lappend parts "at least [dict get $row min]" }
    if {[dict exists $row max]} { lappend parts "at most [dict get $row max]" }
    if {$parts eq {}} { return "none (recorded)" }
    join $parts ", "
}

# Status of a row as printed: the sign-off's, or the model-only status of
# a row that the sign-off reads as met on the model but that fails on the
# drawn circuit
proc datasheet::shown_status {name status} {
    variable model_only
    foreach {row item text} $model_only {
        if {$row eq $name && [string match met* $status]} { return "$text ($item)" }
    }
    return $status
}

# Every open item that a model-only status names must still be open, among
# the items read by read_pending
proc datasheet::check_model_only {items} {
    variable model_only
    set keys [lmap {key reason} $items {set key}]
    foreach {row item text} $model_only {
        if {$item ni $keys} {
            fail "the model-only status of $row names the open item $item, which signoff/pending does not hold"
        }
    }
}

# Sentences under the README's results, which has no status column: the
# model-only status of each such row that the table reads as met
proc datasheet::model_only_notes {rows table} {
    variable model_only
    set notes {}
    foreach row $rows {
        set about [dict get $row about]
        if {![dict exists $table $about]} { continue }
        set sign_off [dict get $table $about Status]
        set shown [shown_status [dict get $row name] $sign_off]
        if {$shown ne $sign_off} { lappend notes "Status of [dict get $row name]: $shown." }
    }
    join $notes " "
}

proc datasheet::characteristics {rows figures table {locked_only 0}} {
    variable corners
    variable absent
    set lines {}
    foreach row $rows {
        if {$locked_only && ![dict get $row locked]} { continue }
        set name [dict get $row name]
        set limit [limit_text $row]
        set status $absent
        if {[dict exists $table [dict get $row about]]} {
            set limit [dict get $table [dict get $row about] Limit]
            set status [shown_status $name [dict get $table [dict get $row about] Status]]
        }
        set cells [list "[dict get $row about] ($name)" $limit [dict get $row unit]]
        foreach corner $corners {
            if {[dict exists $figures $name $corner]} {
                lappend cells [cell [dict get $figures $name $corner] [dict get $row unit]]
            } elseif {$corner ni [dict get $row corners]} {
                lappend cells ""
            } else {
                lappend cells $absent
            }
        }
        lappend cells [dict get $row bench] [row_source $row $figures]
        if {!$locked_only} { lappend cells $status }
        lappend lines $cells
    }
    set header [concat {Row Limit Unit} $corners Bench Source]
    if {!$locked_only} { lappend header Status }
    table $header $lines
}

# Worst figure of a row in this run, from the table
proc datasheet::worst {row table} {
    variable absent
    if {![dict exists $table [dict get $row about]]} { return $absent }
    set entry [dict get $table [dict get $row about]]
    string trim "[dict get $entry Worst] [dict get $entry Unit] at [dict get $entry Where]"
}

# ======================================================================
# Sections from the run
# ======================================================================

proc datasheet::jitter_section {run name rows figures} {
    variable corners
    variable jitter_terms
    variable absent
    variable root
    set budgets [dict create]
    foreach corner $corners {
        set folder [file join $run spec model $corner]
        if {![file isfile [file join $folder settings.txt]] || ![file isfile [file join $folder isf_table.txt]]} {
            continue
        }
        if {[catch {exec python3 [file join $root doc plots noise.py] --figures $folder 2>@1} output]} {
            fail "the noise budget of $folder failed: $output"
        }
        set budget [dict create]
        foreach {all key value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
            dict set budget $key $value
        }
        if {![dict exists $budget jitter_ps]} { fail "the noise budget of $folder printed no jitter_ps" }
        set printed [figure_value $rows $figures model.jitter_ps $corner]
        if {$printed ne {}} {
            set kept [dict get $budget jitter_ps]
            if {abs($printed - $kept) > max(0.01, 0.002 * abs($printed))} {
                fail "the spectra kept in $folder give $kept ps, where the run's model bench printed $printed ps"
            }
        }
        dict set budgets $corner $budget
    }
    set lines {}
    dict for {key label} $jitter_terms {
        set cells [list $label]
        foreach corner $corners {
            if {[dict exists $budgets $corner $key]} {
                lappend cells [number [dict get $budgets $corner $key]]
            } else {
                lappend cells $absent
            }
        }
        lappend lines $cells
    }
    set text "The jitter estimate by source is listed below in ps rms (model,\
        800 MHz, N = 16). `noise/budget.py` computes it again from the spectra\
        and sensitivities that the model bench kept in its run folders, in the\
        $name, and its total must equal the bench's own jitter figure."
    return "[wrap $text]\n\n[table [concat {Term} $corners] $lines]"
}

proc datasheet::power_section {run name rows figures} {
    variable power_rows
    variable absent
    set terms [dict create]
    set lines {}
    foreach {figure block} $power_rows {
        lassign [split $figure .] bench key
        set values [run_figures $run $bench tt]
        set power $absent
        if {[dict exists $values $key]} {
            dict set terms $block [dict get $values $key]
            set power [number [dict get $values $key]]
        }
        lappend lines [list $block $power $bench [source $bench {}]]
    }

    # rest of the analog blocks by difference from the loop's total
    set total [figure_value $rows $figures loop.power_mw tt]
    set rest $absent
    if {$total ne {} && [dict size $terms] == [llength $power_rows] / 2} {
        set rest [number [expr {$total - [tcl::mathop::+ {*}[dict values $terms]]}]]
    }
    set others "bias, injgen, replica, pfdcp, filter and window"
    lappend lines [list "$others (the rest)" $rest "loop less the three above" ""]
    lappend lines [list "analog total" [expr {$total eq {} ? $absent : [number $total]}] loop [source loop {}]]

    set logic [run_figures $run flow tt]
    set logic_power [expr {[dict exists $logic logic_power_mw] ? [dict get $logic logic_power_mw] : {}}]
    lappend lines [list logic [expr {$logic_power eq {} ? $absent : [number $logic_power]}] flow [source flow {}]]
    set whole $absent
    if {$total ne {} && $logic_power ne {}} { set whole [number [expr {$total + $logic_power}]] }
    lappend lines [list "whole IP" $whole "analog total and logic" ""]

    set text "The power by block is listed below, from the $name. Every analog\
        figure is at 800 MHz (N = 16) and tt. The loop bench gives the whole\
        analog supply in its settled run, and the ring, the divider and the\
        buffer come from their own benches, so the rest of the analog blocks\
        is the difference. The logic's figure is the flow's power estimate on\
        the typical Liberty at 50 MHz.\
        A term that this run did not make leaves the difference and the\
        totals that hold it unstated."
    return "[wrap $text]\n\n[table {Block {Power (mW)} Bench Source} $lines]"
}

proc datasheet::device_table {} {
    variable root
    if {[catch {exec tclsh [file join $root tcl area.tcl]} output]} {
        fail "tcl/area.tcl failed: $output"
    }
    set lines [split [string trim $output] \n]
    if {[table_cells [lindex $lines 0]] ne {Block Devices {Plan budget} {Area (um2)}}} {
        fail "tcl/area.tcl: unparsed header \"[lindex $lines 0]\""
    }
    set blocks [dict create]
    foreach line [lrange $lines 2 end] {
        set cells [table_cells $line]
        if {[llength $cells] != 4 || ![string is double -strict [lindex $cells 3]]} {
            fail "tcl/area.tcl: unparsed line \"$line\""
        }
        dict set blocks [lindex $cells 0] [lrange $cells 1 3]
    }
    if {![dict exists $blocks pfdcp] || ![dict exists $blocks "analog total"]} {
        fail "tcl/area.tcl printed no pfdcp or analog total"
    }
    return $blocks
}

proc datasheet::area_section {run name rows figures pfdcp_run} {
    variable absent
    set blocks [device_table]

    # drawn pfdcp from this run, else from the pfdcp sign-off's report
    set drawn [figure_value $rows $figures pfdcp.area_um2 tt]
    set drawn_from "the $name"
    set report [file join $pfdcp_run report.json]
    if {$drawn eq {} && $pfdcp_run ne "" && [file isfile $report]} {
        if {[regexp {"pfdcp\.area_um2"\s*:\s*([-+0-9.eE]+)} [read_text $report report] -> value]
                && [string is double -strict $value]} {
            set drawn $value
            set drawn_from "the pfdcp sign-off of the same run ([file join [file tail [file dirname $pfdcp_run]] [file tail $pfdcp_run] report.json])"
        }
    }
    set logic [run_figures $run flow tt]
    set logic_area [expr {[dict exists $logic synth_area_um2] ? [dict get $logic synth_area_um2] : {}}]

    set lines {}
    set analog [lindex [dict get $blocks "analog total"] 2]
    dict for {block entry} $blocks {
        lassign $entry count budget area
        if {$block eq "analog total"} { continue }
        if {$block eq "pfdcp"} {
            set shown [expr {$drawn eq {} ? "$absent (device sum [number $area])" : "[number $drawn] drawn (device sum [number $area])"}]
            if {$drawn ne {}} { set analog [expr {$analog - $area + $drawn}] }
            lappend lines [list $block $count $budget $shown]
        } else {
            lappend lines [list $block $count $budget [number $area]]
        }
    }
    set analog_text [expr {$drawn eq {} ? "[number $analog] (pfdcp by its device sum)" : [number $analog]}]
    lappend lines [list "analog blocks" "" "" $analog_text]
    lappend lines [list "logic (flow)" "" "" [expr {$logic_area eq {} ? $absent : [number $logic_area]}]]
    if {$logic_area ne {}} {
        set whole [expr {$analog + $logic_area}]
        lappend lines [list "whole IP" "" "" "[number $whole] ([format %.3f [expr {$whole / 1e6}]] mm2)"]
    } else {
        lappend lines [list "whole IP" "" "" $absent]
    }
    if {$drawn_from eq "the $name"} {
        set origin "pfdcp's drawn figure is its cell's bounding box and the\
            logic's is the flow's cell area, both from the $name."
    } else {
        set origin "pfdcp's drawn figure is its cell's bounding box, from\
            $drawn_from, and the logic's is the flow's cell area from the $name."
    }
    set text "The area of each block is listed below with its device count and the\
        plan's device budget. The analog figures are sums of device areas\
        (MIM plates, transistor gates with their diffusion and resistor\
        bodies) printed by `tclsh tcl/area.tcl` from the netlists, so routing\
        and spacing are not included, and the counts are of the schematic.\
        The logic's figure is Yosys's cell area in the flow. $origin"
    return "[wrap $text]\n\n[table {Block Devices {Plan budget} {Area (um2)}} $lines]"
}

# Synthesised size of the logic, from the flow bench of the run
proc datasheet::logic_size {run name} {
    variable absent
    set logic [run_figures $run flow tt]
    foreach key {synth_cells synth_area_um2} {
        set $key [expr {[dict exists $logic $key] ? [number [dict get $logic $key]] : $absent}]
    }
    wrap "The logic synthesises in the stock flow to $synth_cells cells of\
        sky130_fd_sc_hd with $synth_area_um2 um2 of cell area (flow bench of the $name)."
}

proc datasheet::cold_start_section {run name rows figures} {
    variable corners
    variable absent
    set cells [list "cold start to lock (us)"]
    foreach corner $corners {
        set value [figure_value $rows $figures model.lock_time_us $corner]
        lappend cells [expr {$value eq {} ? $absent : [number $value]}]
    }
    set text "The cold-start time is listed below, from power-up with the logic in\
        d_cosim running the sequence to the lock flag, in the model bench of\
        the $name (model, N = 16)."
    set logic [run_figures $run logic tt]
    set bringup [expr {[dict exists $logic bringup_lock_time_us] ? [number [dict get $logic bringup_lock_time_us]] : $absent}]
    set code "The C bring-up code (`doc/bringup.md`) runs the same sequence over the\
        bus. In the logic bench of the $name, at tt around the typical model, it\
        saw lock $bringup us after power-up at N = 16."
    return "[wrap $text]\n\n[table [concat {Figure} $corners] [list $cells]]\n\n[wrap $code]"
}

# Open items of signoff/pending, as a flat list of key and reason
proc datasheet::read_pending {pending} {
    set items {}
    foreach line [split [read_text $pending "open items"] \n] {
        if {[string trim $line] eq "" || [string match #* [string trim $line]]} { continue }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            fail "$pending: unparsed line \"$line\""
        }
        lappend items $key $reason
    }
    return $items
}

proc datasheet::limitations_section {rows table items} {
    set lines {}
    foreach {key reason} $items {
        set figure "no row"
        if {[regexp {^[\w*-]+:spec:(\w+)$} $key -> name]} {
            foreach row $rows {
                if {[dict get $row name] eq $name} { set figure [worst $row $table] }
            }
        }
        lappend lines [list "`$key`" $figure $reason]
    }
    set text "Every open item of `signoff/pending` is listed below. A row of the\
        sign-off gives its worst figure in this run and, in its reason, the\
        best figure recorded with its run. The other items are parts not\
        built yet or cases at the crossings of the ranges."
    return "[wrap $text]\n\n[table {Item {This run} {Best figure and reason}} $lines]"
}

# Text wrapped at 72 columns
proc datasheet::wrap {text} {
    set lines {}
    set line ""
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne "" && [string length "$line $word"] > 72} {
            lappend lines $line
            set line $word
        } else {
            set line [expr {$line eq "" ? $word : "$line $word"}]
        }
    }
    if {$line ne ""} { lappend lines $line }
    join $lines \n
}

# ======================================================================
# Plots
# ======================================================================

# Each plot: PNG, data that must be in its folder, command, caption
proc datasheet::plot_list {run options} {
    variable root
    variable plot_corner
    set model [file join $run spec model $plot_corner]
    set osc [file join $run spec osc $plot_corner]
    set gds [dict get $options layout]
    list \
        tuning [list doc/tuning_$plot_corner.png $osc {osc_tuning.txt} \
            [list tclsh [file join $root doc plots tuning.tcl]] \
            "Band tuning at $plot_corner, osc bench (schematic)"] \
        lock [list doc/lock_$plot_corner.png $model {cold_start.txt} \
            [list tclsh [file join $root doc plots lock.tcl]] \
            "Cold start at $plot_corner, model bench with the logic in d_cosim (model)"] \
        noise [list doc/noise_$plot_corner.png $model {settings.txt extract.txt bias_points.txt isf_table.txt filter_noise.txt filter_z.txt} \
            [list python3 [file join $root doc plots noise.py]] \
            "Phase noise by source at $plot_corner, model bench (estimate from simulated sensitivities and device noise)"] \
        layout [list doc/pfdcp_layout.png $gds {} \
            [list tclsh [file join $root doc plots layout.tcl]] \
            "pfdcp layout as drawn (GDS [dict get $options layout_shown])"]
}

# Draws every plot whose data is there; returns name -> {png caption} or {{} reason}
proc datasheet::draw_plots {run name options} {
    variable root
    set drawn [dict create]
    foreach {plot entry} [plot_list $run $options] {
        lassign $entry png folder needs command caption
        set missing {}
        if {$folder eq "" || $run eq ""} {
            set missing [expr {$plot eq "layout" ? "no layout GDS was given" : "no run folder was given"}]
        } elseif {![file exists $folder]} {
            set missing "[shown $folder $options] is not in the run"
        } else {
            foreach file $needs {
                if {![file isfile [file join $folder $file]]} {
                    lappend missing $file
                }
            }
            if {$missing ne {}} { set missing "[shown $folder $options] holds no [join $missing {, }]" }
        }
        if {$missing ne {}} {
            dict set drawn $plot [list {} "$caption: not drawn, because $missing"]
            continue
        }
        set path [file join [dict get $options plot_dir] [file tail $png]]
        set title $name
        if {$plot eq "layout"} { set title "read when this datasheet was generated from the $name" }
        if {[catch {exec {*}$command $folder $path $title 2>@1} output]} {
            fail "plot $plot failed: $output"
        }
        dict set drawn $plot [list $path "$caption, $title" $caption]
    }
    return $drawn
}

# A path as the command line gave it
proc datasheet::shown {path options} {
    set run [dict get $options run]
    if {[string first $run $path] == 0} {
        return [dict get $options shown][string range $path [string length $run] end]
    }
    return $path
}

proc datasheet::plot_text {drawn plot} {
    lassign [dict get $drawn $plot] png caption short
    if {$png eq {}} { return "[wrap "Figure missing. $caption."]" }
    return "!\[$short\]([file tail $png])\n\n[wrap "Figure: $caption."]"
}

# ======================================================================
# Documents
# ======================================================================

# README section titled Register map, up to the next section
proc datasheet::register_map {readme} {
    set text [read_text $readme README]
    if {![regexp -indices -line {^## [0-9.]* ?Register map$} $text heading]} {
        fail "$readme has no section Register map"
    }
    set body [string range $text [expr {[lindex $heading 1] + 1}] end]
    set next [string first "\n## " $body]
    if {$next >= 0} { set body [string range $body 0 $next] }
    string trim $body
}

set datasheet::begin "<!-- results: generated by doc/datasheet/make.tcl, edit the template or rerun make datasheet -->"
set datasheet::end   "<!-- end of results -->"

proc datasheet::readme_results {readme block} {
    variable begin
    variable end
    set text [read_text $readme README]
    set first [string first $begin $text]
    set last [string first $end $text]
    if {$first < 0 || $last < $first || [string first $begin $text [expr {$first + 1}]] >= 0} {
        fail "$readme needs exactly one pair of results lines"
    }
    set out [open $readme w]
    puts -nonewline $out "[string range $text 0 [expr {$first - 1}]]$begin\n$block\n[string range $text $last end]"
    close $out
}

proc datasheet::generate {run name options} {
    variable root
    set config [dict get $options config]
    set rows [read_rows $config]
    set values [read_values [file join $run spec values.csv]]
    set table [read_table [file join $run spec table.md]]
    foreach about [dict keys $table] {
        if {$about ni [lmap row $rows {dict get $row about}]} {
            fail "[file join $run spec table.md]: row \"$about\" is not a row of $config"
        }
    }
    set figures [by_corner $values $rows]
    variable pfdcp_netlist [pfdcp_netlist $run]
    set pending [read_pending [file join $root signoff pending]]
    check_model_only $pending

    set text "The figures of every row are listed below at each corner, from the\
        $name (run folder `[dict get $options shown]`). A figure that this run did\
        not make reads \"not in this run\"; a blank cell is a corner that the row\
        does not name. Limit, unit and status are the sign-off's, except where\
        the sign-off reads a row as met on the behavioural model alone and the\
        drawn circuit fails it: that row's status says so."
    set sections [dict create \
        generated "This datasheet is generated by `doc/datasheet/make.tcl` from\
            `doc/datasheet/template.md` and the $name. Edit the template and\
            run `make datasheet` again." \
        characteristics "[wrap $text]\n\n[characteristics $rows $figures $table]" \
        jitter [jitter_section $run $name $rows $figures] \
        power [power_section $run $name $rows $figures] \
        area [area_section $run $name $rows $figures [dict get $options pfdcp]] \
        cold_start [cold_start_section $run $name $rows $figures] \
        limitations [limitations_section $rows $table $pending] \
        register_map [register_map [dict get $options readme]]]
    dict set sections generated [wrap [dict get $sections generated]]

    set drawn [expr {[dict get $options plots] ? [draw_plots $run $name $options] : {}}]

    set lines {}
    foreach line [split [read_text [dict get $options template] template] \n] {
        if {[regexp {^@plot (\w+)@$} $line -> plot]} {
            if {![dict exists $drawn $plot]} {
                if {[dict get $options plots]} { fail "the template names an unknown plot $plot" }
                lappend lines "Figure missing. Plots were not drawn in this generation."
            } else {
                lappend lines [plot_text $drawn $plot]
            }
        } elseif {[regexp {^@(\w+)@$} $line -> key]} {
            if {![dict exists $sections $key]} { fail "the template names an unknown section $key" }
            lappend lines [dict get $sections $key]
        } elseif {[string match *@*@* $line] && [regexp {@\w+@} $line]} {
            fail "the template has a placeholder inside a line: \"$line\""
        } else {
            lappend lines $line
        }
    }
    set document "<!-- Generated by doc/datasheet/make.tcl from doc/datasheet/template.md; do not edit -->\n[join $lines \n]"

    set summary "[wrap "The specification's rows are listed below at each corner, from the\
        $name. The datasheet (`doc/datasheet.md`, section 6) lists every row with its\
        status."]\n\n[characteristics $rows $figures $table 1]\n\n"
    set notes [model_only_notes $rows $table]
    if {$notes ne ""} { append summary "[wrap $notes]\n\n" }
    append summary [logic_size $run $name]
    list $document $summary
}

proc datasheet::main {argv} {
    variable root
    set options [dict create config signoff/ilcm.toml template [file join $root doc datasheet template.md] \
        out [file join $root doc datasheet.md] readme [file join $root README.md] \
        layout {} pfdcp {} plots 1 plots_only 0 plot_dir [file join $root doc]]
    set positional {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set word [lindex $argv $i]
        switch -- $word {
            --config - --template - --out - --readme - --layout - --pfdcp - --plot-dir {
                dict set options [string map {- _} [string range $word 2 end]] [lindex $argv [incr i]]
            }
            --no-plots   { dict set options plots 0 }
            --plots-only { dict set options plots_only 1 }
            default      { lappend positional $word }
        }
    }
    if {[llength $positional] != 2} {
        fail "usage: make.tcl RUN_FOLDER RUN_NAME ?--layout GDS? ?--pfdcp PFDCP_RUN? ?--no-plots? ?--plots-only?\
            ?--config TOML? ?--template MD? ?--out MD? ?--readme MD? ?--plot-dir DIR?"
    }
    lassign $positional run name
    if {![file isdirectory $run]} { fail "run folder $run is missing" }
    dict set options shown $run
    set run [file normalize $run]
    dict set options run $run
    dict set options layout_shown [dict get $options layout]
    if {[dict get $options layout] ne ""} { dict set options layout [file normalize [dict get $options layout]] }
    if {[dict get $options pfdcp] eq "" && [file isdirectory [file join [file dirname $run] pfdcp]]} {
        dict set options pfdcp [file join [file dirname $run] pfdcp]
    }

    if {[dict get $options plots_only]} {
        dict for {plot entry} [draw_plots $run $name $options] {
            lassign $entry png caption
            puts [expr {$png eq {} ? "missing $plot: $caption" : "drew $png"}]
        }
        return
    }
    lassign [generate $run $name $options] document summary
    set out [open [dict get $options out] w]
    puts -nonewline $out $document
    close $out
    readme_results [dict get $options readme] $summary
    puts "wrote [dict get $options out] and the results of [dict get $options readme] from $run"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
