# ----------------------------------------------------------------------
# model.tcl  behavioural loop: fit, parameters and runs
# ----------------------------------------------------------------------

package require Tcl 8.6

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Parameters of each Verilog-A module, in the order they are written
    variable modules {
        ilcm_osc      {vdd fref f_band0 f_band15 f_band31
                       bank_bit0 bank_bit1 bank_bit2 bank_bit3 bank_bit4 kv1 kv2
                       kt1_band0 kt2_band0 kt1_band15 kt2_band15 kt1_band31 kt2_band31
                       inj_cold inj_room inj_hot inj_delay inj_width inj_lead inj_lag align}
        ilcm_detector {vdd fref icp_x1 icp_x8 det_offset pwin_early pwin_late rep_delay gcm}
        ilcm_filter   {vdd r c1 c2}
        ilcm_window   {vdd hi_up hi_down lo_up lo_down}
    }

    # Fitted values that the loop does not use, kept for the record.
    # pwin_thresh is the wider side of the phase window; the logic bench's
    # lock check reads pwin_early and pwin_late by the error's sign.
    variable extras {div_delay tuning_error_pct pwin_thresh}

    # Bands of the tuning runs at vcp = vdd/2, in rising order: the bank's
    # bits and its ends
    variable anchors {0 1 2 4 8 15 16 31}

    # Pump deck cycles, as fb's offset from refr and the pump current, in
    # pieces that run side by side, each opening with a start-up cycle.
    # The first holds the x1 cycles, two guard cycles around the cp_hi
    # edge and the x8 cycles; the others hold the phase window on each
    # side at x8, with cp_hi high from the start. A single deck of all
    # the cycles ran 51 minutes at tt under the sign-off's load, longer
    # than the rest of the fit together.
    variable pump_pieces {
        {0 start  400e-12 x1  -400e-12 x1  0 x1  0 x1  0 x1
         0 guard  0 guard
         400e-12 x8  -400e-12 x8  0 x8  0 x8  0 x8}
        {0 start  150e-12 x8  -150e-12 x8  200e-12 x8  -200e-12 x8
         225e-12 x8  -225e-12 x8  250e-12 x8  -250e-12 x8}
        {0 start  275e-12 x8  -275e-12 x8  300e-12 x8  -300e-12 x8
         325e-12 x8  -325e-12 x8  350e-12 x8  -350e-12 x8}
        {0 start  375e-12 x8  -375e-12 x8  450e-12 x8  -450e-12 x8
         100e-12 x8  -100e-12 x8  600e-12 x8  -600e-12 x8}
    }
}

if {![namespace exists ::inject]} {
    source [file join $model::root tcl inject.tcl]
}

# ======================================================================
# Parameter files
# ======================================================================

proc model::names {} {
    variable modules
    variable extras
    set names {}
    foreach {module keys} $modules {
        foreach key $keys {
            if {$key ni $names} { lappend names $key }
        }
    }
    concat $names $extras
}

proc model::write_params {path params {header {}}} {
    set out [open $path w]
    foreach line $header {
        puts $out "# $line"
    }
    foreach name [names] {
        if {![dict exists $params $name]} {
            close $out
            error "model: parameter $name missing, not written to $path"
        }
        puts $out [format "%-16s = %.6g" $name [dict get $params $name]]
    }
    close $out
}

# Every known name exactly once, each a plain number
proc model::read_params {path} {
    if {![file isfile $path]} {
        error "model: no parameter file \"$path\""
    }
    set in [open $path]
    set text [read $in]
    close $in
    set params [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "#"} { continue }
        if {![regexp {^(\w+)\s*=\s*(\S+)$} $line -> name value]} {
            error "model: $path line $number is not 'name = value': $line"
        }
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "model: $path line $number: $name is not a number ($value)"
        }
        if {$name ni [names]} {
            error "model: $path line $number: unknown parameter $name"
        }
        if {[dict exists $params $name]} {
            error "model: $path line $number: $name given twice"
        }
        dict set params $name $value
    }
    foreach name [names] {
        if {![dict exists $params $name]} {
            error "model: $path lacks parameter $name"
        }
    }
    return $params
}

# ======================================================================
# Behavioural loop deck
# ======================================================================

# Setting keys beyond the required ones, with their defaults
proc model::complete {setting} {
    set full [dict create inj_on_s -1 step_s 0 step_at_s 0 logic 0 logic_module ilcm_cosim \
        overrides {} pulsed 0 sample_s 0 vcn {} preset_s -1 rst_s 100e-9]
    foreach key {n band vcp phase_s t_stop_s temp} {
        if {![dict exists $setting $key]} {
            error "model: setting lacks $key"
        }
    }
    dict for {key value} $setting {
        if {![dict exists $full $key] && $key ni {n band vcp phase_s t_stop_s temp}} {
            error "model: unknown setting $key"
        }
        dict set full $key $value
    }
    if {[dict get $full n] ni {12 14 16}} {
        error "model: N must be 12, 14 or 16, got [dict get $full n]"
    }
    return $full
}

proc model::nsel {n} {
    dict get {12 {0 0} 14 {0 1} 16 {1 0}} $n
}

proc model::level {name volts} {
    format "v%s %s 0 %.6g" $name $name $volts
}

proc model::step_source {name at volts} {
    if {$at < 0} {
        return [level $name 0]
    }
    format "v%s %s 0 pwl(0 0 %.6g 0 %.6g %.6g)" $name $name $at [expr {$at + 100e-12}] $volts
}

proc model::temperature_source {temp} {
    if {[llength $temp] == 1} {
        return [format "vtemp temp 0 %.6g" $temp]
    }
    if {[llength $temp] % 2 || [llength $temp] < 4} {
        error "model: a temperature ramp is a list of time and temperature pairs"
    }
    set points [lmap value $temp {format %.6g $value}]
    return "vtemp temp 0 pwl([join $points { }])"
}

# The type is kept apart from its parenthesis, because ngspice drops the
# first parameter of an OSDI model written as type(name=value ...)
proc model::instance_model {module params {extra {}}} {
    variable modules
    set values $extra
    foreach key [dict get $modules $module] {
        lappend values "$key=[format %.9g [dict get $params $key]]"
    }
    return ".model ${module}_fit ${module} ([join $values { }])"
}

proc model::initial_window {params vcp} {
    set vdd [dict get $params vdd]
    list [expr {$vcp > [dict get $params hi_up] ? $vdd : 0}] \
         [expr {$vcp < [dict get $params lo_down] ? $vdd : 0}]
}

proc model::deck {dir name params setting} {
    variable root
    set setting [complete $setting]
    set params [dict merge $params [dict get $setting overrides]]
    dict with setting {}
    set vdd  [dict get $params vdd]
    set fref [dict get $params fref]
    if {$vcn eq {}} { set vcn [expr {$vdd - $vcp}] }

    # Edges of the logic's clock and of fbt last 0.15 ns, and the averaged
    # loop needs no finer step. The pulsed injection needs eight steps a pulse.
    set tmax [expr {$pulsed ? [dict get $params inj_width] / 8.0 : 0.5e-9}]
    set tstep [expr {$sample_s > 0 ? $sample_s : $tmax}]
    set psi [expr {$phase_s * $n * $fref}]
    lassign [initial_window $params $vcp] win_hi win_lo

    set lines [list "* behavioural loop $name, N = $n" ""]
    lappend lines "* models"
    lappend lines [instance_model ilcm_osc $params "pulsed=$pulsed"]
    foreach module {ilcm_detector ilcm_filter ilcm_window} {
        lappend lines [instance_model $module $params]
    }

    lappend lines "" "* reference phase, temperature and step"
    lappend lines [temperature_source $temp]
    lappend lines [step_source refstep $step_at_s [expr {$step_s * 1e9}]]
    set phase "($fref*(time-1e-9*v(refstep)))"
    lappend lines "bhsin hsin 0 v = sin(pi*$phase)"
    lappend lines "bhcos hcos 0 v = cos(pi*$phase)"
    lappend lines "bclk clk 0 v = [expr {$vdd / 2.0}]*(1+tanh(sin(2*pi*$phase)/0.05))"

    lappend lines "" "* control"
    if {$logic} {
        if {[info commands ::cosim::lines] eq {}} {
            uplevel #0 [list source [file join $root tcl cosim.tcl]]
        }
        lappend lines [::cosim::lines {} $vdd verilator $logic_module]
        lappend lines [format "vrst rst_n 0 pwl(0 0 %.6g 0 %.6g %.6g)" $rst_s [expr {$rst_s + 1e-9}] $vdd]
        set saved {lock lol_event search_fail host_done}
    } else {
        set bits [nsel $n]
        lappend lines [level nsel1 [expr {[lindex $bits 0] * $vdd}]]
        lappend lines [level nsel0 [expr {[lindex $bits 1] * $vdd}]]
        for {set bit 4} {$bit >= 0} {incr bit -1} {
            lappend lines [level band$bit [expr {($band >> $bit) & 1 ? $vdd : 0}]]
        }
        lappend lines [step_source inj_en $inj_on_s $vdd]
        lappend lines [step_source cp_hi $inj_on_s $vdd]
        lappend lines [level cp_en $vdd]
        if {$preset_s > 0} {
            lappend lines [format "vpreset preset 0 pwl(0 %.6g %.6g %.6g %.6g 0)" \
                $vdd $preset_s $vdd [expr {$preset_s + 1e-9}]]
        } else {
            lappend lines [level preset 0]
        }
        set saved {}
    }

    lappend lines "" "* loop"
    lappend lines "nosc vcp vcn band4 band3 band2 band1 band0 nsel1 nsel0 temp inj_en refstep hsin hcos psi bandf freq ilcm_osc_fit"
    lappend lines "ndet psi nsel1 nsel0 cp_en cp_hi hsin hcos vcp vcn pwin fbt perr ilcm_detector_fit"
    lappend lines "nflt vcp vcn zp zn preset ilcm_filter_fit"
    lappend lines "nwin vcp win_hi win_lo ilcm_window_fit"
    lappend lines [format ".ic v(bandf)=%d v(psi)=%.9g v(vcp)=%.6g v(vcn)=%.6g v(zp)=%.6g v(zn)=%.6g v(win_hi)=%.6g v(win_lo)=%.6g" \
        $band $psi $vcp $vcn $vcp $vcn $win_hi $win_lo]
    lappend lines ".options method=trap"

    set half [expr {$vdd / 2.0}]
    set vectors {perr psi vcp vcn band inj_en pwin win_hi win_lo freq temp}
    lappend lines "" ".control"
    foreach module {ilcm_osc ilcm_detector ilcm_filter ilcm_window} {
        lappend lines "pre_osdi [file join $root build osdi $module.osdi]"
    }
    lappend lines "save v(perr) v(psi) v(vcp) v(vcn) v(band4) v(band3) v(band2) v(band1) v(band0) v(inj_en) v(pwin) v(win_hi) v(win_lo) v(freq) v(temp) [join [lmap vector $saved {string cat v( $vector )}] { }]"
    lappend lines [format "tran %.6g %.6g 0 %.6g uic" $tstep $t_stop_s $tmax]
    if {$sample_s > 0} {
        lappend lines "linearize"
    }
    lappend lines "let perr = v(perr)*1e-9"
    lappend lines "let band = 16*(v(band4) gt $half) + 8*(v(band3) gt $half) + 4*(v(band2) gt $half) + 2*(v(band1) gt $half) + (v(band0) gt $half)"
    foreach vector [concat {psi vcp vcn inj_en pwin win_hi win_lo temp} $saved] {
        lappend lines "let $vector = v($vector)"
    }
    lappend lines "let freq = v(freq)*1e9"
    lappend lines "set wr_singlescale" "set wr_vecnames"
    lappend lines "wrdata $name.txt [join [concat $vectors $saved] { }]"
    lappend lines ".endc" ".end"
    join $lines \n
}

# Runs the behavioural loop in dir, returns the columns
proc model::run {dir name params setting} {
    variable root
    foreach module {ilcm_osc ilcm_detector ilcm_filter ilcm_window} {
        if {![file isfile [file join $root build osdi $module.osdi]]} {
            error "model: build/osdi/$module.osdi missing (make osdi)"
        }
    }
    set deck [deck $dir $name $params $setting]
    spicerun::run $dir $name $deck
    measure::read_columns [file join $dir $name.txt]
}

# ======================================================================
# Fit decks
# ======================================================================

proc model::header {title temp vdd {supplies 1}} {
    set lines [list "* $title" \
        ".include $::env(SIGNOFF_HEADER)" \
        ".include $::env(SIGNOFF_NETLIST)" \
        [spicerun::inverter] \
        ".temp $temp"]
    if {$supplies} {
        lappend lines "vsupply vdd 0 $vdd" "vbench vbench 0 $vdd"
    }
    join $lines \n
}

# Pulse train through two bench inverters; each edge is a rise time
proc model::clock_source {name times vdd width {edge 100e-12}} {
    set points [list 0 0]
    foreach time $times {
        lappend points [expr {$time - $edge / 2}] 0 [expr {$time + $edge / 2}] $vdd
        lappend points [expr {$time + $width - $edge / 2}] $vdd [expr {$time + $width + $edge / 2}] 0
    }
    set pwl [join [lmap value $points {format %.6g $value}] " "]
    join [list "v$name ${name}_src 0 pwl($pwl)" \
        "x${name}1 ${name}_src ${name}_mid vbench 0 benchinv" \
        "x${name}2 ${name}_mid $name vbench 0 benchinv"] \n
}

# Replica from bench inverters into pfdcp's refr input, fb held low
proc model::replica_deck {vdd temp} {
    set refs [lmap k {0 1 2 3 4 5} {expr {2e-9 + $k * 20e-9}}]
    join [list \
        [header "replica delay" $temp $vdd] \
        [clock_source ref $refs $vdd 10e-9] \
        [spicerun::level bias_en $vdd] [spicerun::level cp_en $vdd] [spicerun::level cp_hi 0] \
        [spicerun::level fb 0] \
        "xbias vdd 0 bias_en vbn vbp vbcp vbcmp vbring bias" \
        "xrep vdd 0 ref refr replica" \
        "xpfd vdd 0 refr fb vbn vbp vbcp cp_en cp_hi vcp vcn pwin pfdcp" \
        "xf 0 vcp vcn 0 filter" \
        "cpwin pwin 0 5f" \
        ".ic v(vcp)=[expr {$vdd / 2}] v(vcn)=[expr {$vdd / 2}] v(xf.plate_p)=[expr {$vdd / 2}] v(xf.plate_n)=[expr {$vdd / 2}]" \
        ".options method=trap" \
        ".control" \
        "save v(ref) v(refr)" \
        "tran 5p 122n 0 5p" \
        "let refin = v(ref)" \
        "let refr = v(refr)" \
        "set wr_singlescale" "set wr_vecnames" \
        "wrdata replica.txt refin refr" \
        ".endc" ".end"] \n
}

# pfdcp into the filter behind the replica. Each cycle's fb edge is placed
# at the measured replica delay plus the cycle's offset, and the offset
# that the detector sees is read from refr and fb. The step is held to
# 5 ps, because at 10 ps the run at tt stopped at a reference edge with
# its time step too small.
proc model::pump_deck {vdd temp offsets hi_at replica {name pump}} {
    set period 20e-9
    set start 2e-9
    set refs {}
    set fbs {}
    set index 0
    foreach offset $offsets {
        set t0 [expr {$start + $index * $period}]
        lappend refs $t0
        lappend fbs [expr {$t0 + $replica + $offset}]
        incr index
    }
    set stop [expr {$start + [llength $offsets] * $period}]
    join [list \
        [header "pump charge and phase window" $temp $vdd] \
        [clock_source ref $refs $vdd [expr {$period / 2}]] \
        [clock_source fb $fbs $vdd [expr {$period / 2}]] \
        [spicerun::level bias_en $vdd] [spicerun::level cp_en $vdd] \
        [format "vcp_hi cp_hi_src 0 pwl(0 0 %.6g 0 %.6g %.6g)" $hi_at [expr {$hi_at + 100e-12}] $vdd] \
        "rcp_hi cp_hi_src cp_hi 1k" \
        "xbias vdd 0 bias_en vbn vbp vbcp vbcmp vbring bias" \
        "xrep vdd 0 ref refr replica" \
        "xpfd vdd 0 refr fb vbn vbp vbcp cp_en cp_hi pump_p pump_n pwin pfdcp" \
        "vmp pump_p vcp 0" \
        "vmn pump_n vcn 0" \
        "xf 0 vcp vcn 0 filter" \
        "cpwin pwin 0 5f" \
        ".ic v(vcp)=[expr {$vdd / 2}] v(vcn)=[expr {$vdd / 2}] v(xf.plate_p)=[expr {$vdd / 2}] v(xf.plate_n)=[expr {$vdd / 2}]" \
        ".options method=trap" \
        ".control" \
        "save v(refr) v(fb) v(ref) v(pwin) i(vmp) i(vmn)" \
        [format "tran 5p %.6g 0 5p" $stop] \
        "let refr = v(refr)" \
        "let fbin = v(fb)" \
        "let refin = v(ref)" \
        "let pwin = v(pwin)" \
        "let ipump = (i(vmp) - i(vmn))/2" \
        "set wr_singlescale" "set wr_vecnames" \
        "wrdata $name.txt refr fbin refin pwin ipump" \
        ".endc" ".end"] \n
}

# Single-ended admittance of the filter, driven differentially
proc model::filter_deck {vdd temp} {
    set vm [expr {$vdd / 2}]
    set lines [list [header "filter admittance" $temp $vdd] \
        "vp vcp 0 dc $vm ac 1" \
        "vn vcn 0 dc $vm ac 1 180" \
        "vpre preset 0 0" \
        "xf 0 vcp vcn preset filter" \
        ".control"]
    foreach {name frequency} {low 100 middle 1e6 high 1e10} {
        lappend lines "ac lin 1 $frequency $frequency" \
            "let y = -i(vp)" \
            "let re = real(y)" "let im = imag(y)" \
            "echo \"y_${name}_re = \$&re\"" "echo \"y_${name}_im = \$&im\""
    }
    lappend lines ".endc" ".end"
    join $lines \n
}

# The thresholds bench's own ramp, with this corner's models
proc model::window_deck {vdd temp} {
    variable root
    set in [open [file join $root benches thresholds.sp]]
    set text [read $in]
    close $in
    set body [join [lrange [split $text \n] 1 end] \n]
    join [list [header "window thresholds" $temp $vdd 0] ".param vdd=$vdd" $body] \n
}

# Stage-1 edges at 800 MHz from bench inverters, N = 16
proc model::divider_deck {vdd temp} {
    set period 1.25e-9
    set times {}
    for {set k 0} {$k < 80} {incr k} { lappend times [expr {1e-9 + $k * $period}] }
    set half [expr {$period / 2}]
    join [list [header "divider delay" $temp $vdd] \
        [clock_source s1p $times $vdd $half 80e-12] \
        [clock_source s1n [lmap time $times {expr {$time + $half}}] $vdd $half 80e-12] \
        [spicerun::level nsel1 $vdd] [spicerun::level nsel0 0] \
        "cs1p s1p 0 20f" "cs1n s1n 0 20f" \
        "xdiv vdd 0 s1p s1n nsel1 nsel0 fb fbt divider" \
        "cfb fb 0 10f" "cfbt fbt 0 5f" \
        ".ic v(s1n)=$vdd" \
        ".options method=trap" \
        ".control" \
        "save v(s1p) v(s1n) v(fb)" \
        [format "tran 5p %.6g 0 10p" [expr {1e-9 + 80 * $period}]] \
        "let s1 = v(s1p) - v(s1n)" \
        "let fbout = v(fb)" \
        "set wr_singlescale" "set wr_vecnames" \
        "wrdata divider.txt s1 fbout" \
        ".endc" ".end"] \n
}

# ======================================================================
# Fit measurements
# ======================================================================

proc model::check_number {name value} {
    if {![string is double -strict $value] || [string match -nocase *n* $value]} {
        error "model: $name is not a number ($value)"
    }
}

# Quadratic f(x)/f(0) = 1 + k1 x + k2 x^2 through points at -x, 0 and +x
proc model::gain_law {f_low f_middle f_high x} {
    foreach name {f_low f_middle f_high x} { check_number $name [set $name] }
    if {$x <= 0 || $f_middle <= 0} { error "model: gain law needs x > 0 and f > 0" }
    set up   [expr {$f_high / $f_middle - 1}]
    set down [expr {$f_low / $f_middle - 1}]
    list [expr {($up - $down) / (2 * $x)}] [expr {($up + $down) / (2 * $x * $x)}]
}

# Quadratic in (T - 27) through -40, 27 and 125 C, relative to 27 C
proc model::temperature_law {f_cold f_room f_hot} {
    foreach name {f_cold f_room f_hot} { check_number $name [set $name] }
    set a [expr {$f_cold / $f_room - 1}]
    set b [expr {$f_hot / $f_room - 1}]
    # a = -67 k1 + 67^2 k2, b = 98 k1 + 98^2 k2
    set k2 [expr {($a / 67.0 + $b / 98.0) / (67.0 + 98.0)}]
    set k1 [expr {$b / 98.0 - 98.0 * $k2}]
    list $k1 $k2
}

# Mean delay from each reference edge to the first refr edge after it,
# leaving out the first skip edges
proc model::replica_delay {refs refrs {skip 1}} {
    measure::check_edges "reference edges" $refs [expr {$skip + 2}]
    measure::check_edges "refr edges" $refrs 1
    set delays {}
    set nexts [concat [lrange $refs 1 end] Inf]
    foreach ref [lrange $refs $skip end] next [lrange $nexts $skip end] {
        set index [measure::count_before $refrs $ref]
        set refr [lindex $refrs $index]
        if {$refr eq {} || ($next ne "Inf" && $refr >= $next)} {
            error "model: no refr edge follows the reference edge at $ref s"
        }
        lappend delays [expr {$refr - $ref}]
    }
    set low [tcl::mathfunc::min {*}$delays]
    set high [tcl::mathfunc::max {*}$delays]
    if {$high - $low > 10e-12} {
        error "model: replica delay not steady, [expr {$low * 1e12}] to [expr {$high * 1e12}] ps"
    }
    expr {[tcl::mathop::+ {*}$delays] / double([llength $delays])}
}

# Indices of the cycles whose charge window [refr - before, refr + after]
# is clear of the instant at
proc model::clear_cycles {refrs at {before 5e-9} {after 15e-9}} {
    measure::check_edges "refr edges" $refrs 1
    measure::check_numbers "cp_hi edge" [list $at]
    set clear {}
    set index 0
    foreach refr $refrs {
        if {$at < $refr - $before || $at > $refr + $after} {
            lappend clear $index
        }
        incr index
    }
    return $clear
}

# fb's lead over refr at zero pump charge, the mean over cycles near zero,
# each taken on the line of slope icp through its own offset and charge
proc model::detector_offset {offsets charges icp} {
    measure::check_numbers "pump offsets" $offsets
    measure::check_numbers "pump charges" $charges
    measure::check_positive "pump current" $icp
    if {[llength $offsets] != [llength $charges]} {
        error "model: [llength $offsets] offsets against [llength $charges] charges"
    }
    if {[llength $offsets] < 2} {
        error "model: detector offset needs at least 2 cycles, got [llength $offsets]"
    }
    set nulls [lmap offset $offsets charge $charges {expr {$offset - $charge / $icp}}]
    expr {-[tcl::mathop::+ {*}$nulls] / double([llength $nulls])}
}

# Phase window threshold on each side, as {early late}: fb ahead of refr
# (negative offsets) and behind it (positive). Each is the midpoint
# between the largest offset read low and the smallest read high on its
# side.
proc model::window_thresholds {offsets levels} {
    measure::check_numbers "window offsets" $offsets
    if {[llength $offsets] != [llength $levels]} {
        error "model: [llength $offsets] offsets against [llength $levels] pwin levels"
    }
    foreach side {early late} {
        set low($side) {}
        set high($side) {}
    }
    foreach offset $offsets level $levels {
        if {$level ni {0 1}} { error "model: pwin level must be 0 or 1, got $level" }
        set side [expr {$offset < 0 ? "early" : "late"}]
        set size [expr {abs($offset)}]
        if {$level} {
            if {$high($side) eq {} || $size < $high($side)} { set high($side) $size }
        } elseif {$low($side) eq {} || $size > $low($side)} {
            set low($side) $size
        }
    }
    set result {}
    foreach side {early late} {
        if {$high($side) eq {}} { error "model: pwin never high with fb $side, no threshold" }
        if {$low($side) eq {}} { error "model: pwin never low with fb $side, no threshold" }
        if {$high($side) <= $low($side)} {
            error "model: pwin with fb $side high at [expr {$high($side) * 1e12}] ps but low at [expr {$low($side) * 1e12}] ps"
        }
        lappend result [expr {($low($side) + $high($side)) / 2}]
    }
    return $result
}

# Pump current from the charge at two offsets of opposite sign, and the
# null from a cycle near zero
proc model::pump_current {offset_a charge_a offset_b charge_b} {
    foreach name {offset_a charge_a offset_b charge_b} { check_number $name [set $name] }
    if {$offset_a == $offset_b} { error "model: pump offsets are equal" }
    set current [expr {($charge_a - $charge_b) / ($offset_a - $offset_b)}]
    if {$current <= 0} { error "model: pump charge does not rise with offset ($current A)" }
    return $current
}

# R, C1 and C2 from the admittance at a low, a middle and a high frequency
proc model::filter_values {low middle high} {
    lassign $low f_low re_low im_low
    lassign $middle f_mid re_mid im_mid
    lassign $high f_high re_high im_high
    foreach name {f_low re_low im_low f_mid re_mid im_mid f_high re_high im_high} {
        check_number $name [set $name]
    }
    set pi [expr {acos(-1)}]
    set c2 [expr {$im_high / (2 * $pi * $f_high)}]
    set c1 [expr {$im_low / (2 * $pi * $f_low) - $c2}]
    if {$c2 <= 0 || $c1 <= 0} { error "model: filter admittance is not capacitive" }
    # the series branch alone: 1 / (R + 1/(j w C1))
    set yi [expr {$im_mid - 2 * $pi * $f_mid * $c2}]
    set magnitude [expr {$re_mid * $re_mid + $yi * $yi}]
    if {$magnitude <= 0 || $re_mid <= 0} { error "model: filter admittance has no series resistance" }
    set r [expr {$re_mid / $magnitude}]
    list $r $c1 $c2
}

# ======================================================================
# Fit at the corner
# ======================================================================

# The tuning run, named by temperature too. A slow ring needs a longer run
# than the tuning run's 50 ns for its 12 periods after 20 ns: band 0 at
# the slow corner runs near 350 MHz, and below 300 MHz at -40 C. A band
# whose slowest possible frequency is known (slowest, in Hz) is given 14
# of those periods after 20 ns.
proc model::ring_frequency {dir band vcp vdd temp {slowest {}}} {
    ring_result [ring_start $dir $band $vcp $vdd $temp $slowest]
}

# Starts the tuning run as a process of its own, for model::ring_result
proc model::ring_start {dir band vcp vdd temp {slowest {}}} {
    if {$slowest ne {}} {
        set stop [expr {max(50e-9, ceil((20e-9 + 14 / $slowest) / 10e-9) * 10e-9)}]
    } else {
        set stop [expr {$band == 0 ? 90e-9 : ($temp < 0 ? 70e-9 : 50e-9)}]
    }
    set deck [spicerun::tuning_deck $band $vcp $vdd $temp {} {1 0}]
    if {$stop != 50e-9} {
        set deck [string map [list "tran 10p 50n 0 20p" [format "tran 10p %.6g 0 20p" $stop]] $deck]
    }
    set name tune_${band}_[format %.3f $vcp]_[string map {- m} $temp]
    spicerun::start $dir $name $deck
}

# Waits for a tuning run that model::ring_start began and returns its
# frequency
proc model::ring_result {handle} {
    set result [spicerun::finish $handle]
    if {![dict exists $result freq]} {
        error "model: tuning run [lindex $handle 1] gave no frequency"
    }
    dict get $result freq
}

# Waits for every run of a dict of name and handle, so that none is left
# running on a failure, and returns a dict of name and result, each taken
# by the command prefix finisher. The first failure is raised once all
# have ended.
proc model::finish_all {handles finisher} {
    set results [dict create]
    set failure {}
    dict for {name handle} $handles {
        if {[catch {{*}$finisher $handle} result] && $failure eq {}} {
            set failure $result
        }
        dict set results $name $result
    }
    if {$failure ne {}} { error $failure }
    return $results
}

# Band and vcp for a target from the fitted law, at temperature temp.
# Bands in skip are not considered.
proc model::tune {params target temp {skip {}}} {
    set vdd [dict get $params vdd]
    set best {}
    for {set band 0} {$band < 32} {incr band} {
        if {$band in $skip} { continue }
        set f [law $params $band 0.0 $temp]
        if {$best eq {} || abs($f / $target - 1) < abs([lindex $best 1] / $target - 1)} {
            set best [list $band $f]
        }
    }
    lassign $best band f
    set k1 [dict get $params kv1]
    set k2 [dict get $params kv2]
    set ratio [expr {$target / $f - 1}]
    set vd [expr {abs($k2) < 1e-9 ? $ratio / $k1 : (-$k1 + sqrt(max($k1 * $k1 + 4 * $k2 * $ratio, 0))) / (2 * $k2)}]
    list $band [expr {$vdd / 2 + $vd}]
}

# Share of the bank's period span switched by an integer code
proc model::bank_share {params code} {
    set total 0.0
    set share 0.0
    for {set bit 0} {$bit < 5} {incr bit} {
        set weight [dict get $params bank_bit$bit]
        set total [expr {$total + $weight}]
        if {($code >> $bit) & 1} { set share [expr {$share + $weight}] }
    }
    expr {$share / $total}
}

# Period at vcp = vdd/2 without drift, from the bank's bits. A fractional code
# (a band fade) is taken on the straight line between its two codes.
proc model::bank_period {params band} {
    set low [expr {min(max(int(floor($band)), 0), 30)}]
    set share_low [bank_share $params $low]
    set share_high [bank_share $params [expr {$low + 1}]]
    set share [expr {$share_low + ($share_high - $share_low) * ($band - $low)}]
    set t0 [expr {1.0 / [dict get $params f_band0]}]
    set t31 [expr {1.0 / [dict get $params f_band31]}]
    expr {$t0 + ($t31 - $t0) * $share}
}

# The oscillator's frequency law, as in ilcm_osc.va
proc model::law {params band vd temp} {
    set dt [expr {$temp - 27.0}]
    foreach anchor {0 15 31} {
        set drift($anchor) [expr {log(1 + [dict get $params kt1_band$anchor] * $dt
            + [dict get $params kt2_band$anchor] * $dt * $dt)}]
    }
    set drift(15) [expr {$drift(15) + log([dict get $params f_band15] * [bank_period $params 15])}]
    set lnf [expr {-log([bank_period $params $band])
        + $drift(0) * ($band - 15) * ($band - 31) / (15.0 * 31.0)
        - $drift(15) * $band * ($band - 31) / (15.0 * 16.0)
        + $drift(31) * $band * ($band - 15) / (31.0 * 16.0)}]
    set vd [expr {min(max($vd, -0.4), 0.4)}]
    expr {exp($lnf) * (1 + [dict get $params kv1] * $vd + [dict get $params kv2] * $vd * $vd)}
}

# Each bit's share of the period span from band 0 to band 31, from the
# frequencies at codes 1, 2, 4, 8 and 16
proc model::bank_bits {f_band0 f_bits f_band31} {
    foreach name {f_band0 f_band31} { check_number $name [set $name] }
    if {[llength $f_bits] != 5} { error "model: bank fit needs 5 bit frequencies, got [llength $f_bits]" }
    if {$f_band0 <= 0 || $f_band31 <= $f_band0} { error "model: band 31 must run faster than band 0" }
    set span [expr {1.0 / $f_band0 - 1.0 / $f_band31}]
    lmap f $f_bits {
        check_number bit_frequency $f
        if {$f <= 0} { error "model: bit frequency $f is not positive" }
        expr {(1.0 / $f_band0 - 1.0 / $f) / $span}
    }
}

# The full fit measures the ring at 27 C and its drift to -40 and 125 C,
# for runs that sweep temperature. The single fit measures everything at
# the corner temperature and sets the drift to zero, for a run held there.
proc model::fit {dir vdd temp {mode full}} {
    variable root
    variable anchors
    if {$mode ni {full single}} {
        error "model: fit mode must be full or single, got $mode"
    }
    set fref 50e6
    set vm [expr {$vdd / 2.0}]
    set swing [expr {0.25 * $vdd / 1.8}]
    set at [expr {$mode eq "single" ? $temp : 27}]
    set params [dict create vdd $vdd fref $fref align 0.0 gcm 200e-6]
    set log [list "$mode fit at $::env(SIGNOFF_CORNER), $vdd V, $temp C, ring law at $at C"]
    set detector [detector_start $dir $vdd $temp]

    # Ring against band and vcp. Band 0 runs slowest, so its frequency
    # bounds the run length of the other codes, which then run side by
    # side. A run may go longer than its own code needs: one tuning deck
    # of the loop bench's fit at tt, band 4, run to 50, 60 and 90 ns
    # printed the same crossings and frequency to the last printed digit
    # (2026-12-26), and the model bench's fit at tt gave the same
    # model_params.txt as with the codes one after another.
    set band0 [lindex $anchors 0]
    set first [ring_start $dir $band0 $vm $vdd $at]

    # The runs that need no other run's result start at once, beside the
    # band runs: the gain's two vcp runs, the temperature runs, and the
    # filter, window and divider decks. Their decks are those of the runs
    # one after another.
    set side [dict create \
        low  [ring_start $dir 15 [expr {$vm - $swing}] $vdd $at] \
        high [ring_start $dir 15 [expr {$vm + $swing}] $vdd $at]]
    if {$mode eq "full"} {
        foreach band {0 15 31} {
            dict set side cold_$band [ring_start $dir $band $vm $vdd -40]
            dict set side hot_$band  [ring_start $dir $band $vm $vdd 125]
        }
    }
    set blocks [dict create \
        filter  [spicerun::start $dir filter [filter_deck $vdd $temp]] \
        window  [spicerun::start $dir window [window_deck $vdd $temp]] \
        divider [spicerun::start $dir divider [divider_deck $vdd $temp]]]

    set failed [catch {
        set f($band0) [ring_result $first]
        set codes [dict create]
        foreach band [lrange $anchors 1 end] {
            dict set codes $band [ring_start $dir $band $vm $vdd $at $f($band0)]
        }
        dict for {band value} [finish_all $codes model::ring_result] {
            set f($band) $value
        }
    } message options]
    set failed_side [catch {finish_all $side model::ring_result} side]
    if {$failed} {
        catch {finish_all $blocks spicerun::finish}
        return -options $options $message
    }
    if {$failed_side} {
        catch {finish_all $blocks spicerun::finish}
        error $side
    }
    foreach band {0 15 31} {
        dict set params f_band$band $f($band)
    }
    set shares [bank_bits $f(0) [list $f(1) $f(2) $f(4) $f(8) $f(16)] $f(31)]
    for {set bit 0} {$bit < 5} {incr bit} {
        dict set params bank_bit$bit [lindex $shares $bit]
    }
    set f_low  [dict get $side low]
    set f_high [dict get $side high]
    lassign [gain_law $f_low $f(15) $f_high $swing] kv1 kv2
    dict set params kv1 $kv1
    dict set params kv2 $kv2

    set detector [detector_pump $detector]

    # ring against temperature at three of the bands
    if {$mode eq "single"} {
        set params [flat_drift $params]
    } else {
        foreach band {0 15 31} {
            set f_cold [dict get $side cold_$band]
            set f_hot  [dict get $side hot_$band]
            lassign [temperature_law $f_cold $f($band) $f_hot] kt1 kt2
            dict set params kt1_band$band $kt1
            dict set params kt2_band$band $kt2
        }
    }

    # one point the law was not fitted to: the 800 MHz setting at this
    # temperature on the nearest band that is not an anchor
    lassign [tune $params [expr {16 * $fref}] $temp $anchors] band vcp
    set f_check [ring_frequency $dir $band $vcp $vdd $temp]
    set f_law [law $params $band [expr {$vcp - $vm}] $temp]
    dict set params tuning_error_pct [expr {($f_law / $f_check - 1) * 100}]
    lappend log "check band $band, vcp [format %.4f $vcp], ring [format %.2f [expr {$f_check / 1e6}]] MHz"

    # injection pull at three temperatures, or at the corner's own
    if {$mode eq "single"} {
        lassign [fit_pull $dir $params $vdd $temp inj_single] pull line
        set params [even_pull $params [dict get $pull slope] [pull_delay $pull]]
        dict set params inj_width [dict get $pull width]
        set params [dict merge $params [pull_spans $pull [expr {16 * $fref}]]]
        lappend log $line [span_line $params]
    } else {
        # the three temperatures in processes of their own, side by side
        foreach {name t} {inj_cold -40 inj_room 27 inj_hot 125} {
            set result($name) [pull_start $dir $params $vdd $t $name]
        }
        set failure {}
        foreach name {inj_cold inj_room inj_hot} {
            # each is waited for, so none is left running on a failure
            if {[catch {pull_finish {*}$result($name)} result($name)] && $failure eq {}} {
                set failure $result($name)
            }
        }
        if {$failure ne {}} { error $failure }
        foreach name {inj_cold inj_room inj_hot} {
            lassign $result($name) pull line
            dict set params $name [dict get $pull slope]
            lappend log $line
            if {$name eq "inj_room"} {
                dict set params inj_delay [pull_delay $pull]
                dict set params inj_width [dict get $pull width]
                set params [dict merge $params [pull_spans $pull [expr {16 * $fref}]]]
                lappend log [span_line $params]
            }
        }
    }

    # replica, pump and phase window
    lassign [fit_detector $detector] values line
    set params [dict merge $params $values]
    lappend log $line

    # filter
    set blocks [finish_all $blocks spicerun::finish]
    set values [dict get $blocks filter]
    set points {}
    foreach {name frequency} {low 100 middle 1e6 high 1e10} {
        lappend points [list $frequency [dict get $values y_${name}_re] [dict get $values y_${name}_im]]
    }
    lassign [filter_values {*}$points] r c1 c2
    dict set params r $r
    dict set params c1 $c1
    dict set params c2 $c2

    # window thresholds
    set values [dict get $blocks window]
    dict set params hi_up   [dict get $values vth_hi_up_v]
    dict set params hi_down [dict get $values vth_hi_down_v]
    dict set params lo_up   [dict get $values vth_lo_up_v]
    dict set params lo_down [dict get $values vth_lo_down_v]

    # divider delay, from the stage-1 crossing that launched each fb edge
    set wave [measure::read_columns [file join $dir divider.txt]]
    set time [dict get $wave time]
    set launches [lmap edge [measure::crossings $time [dict get $wave s1] 0 fall] {
        if {$edge < 1e-9} continue
        set edge
    }]
    set fbs [lrange [measure::crossings $time [dict get $wave fbout] $vm rise] 1 end]
    if {[llength $fbs] < 2} { error "model: divider gave [llength $fbs] settled fb edges" }
    set delays {}
    foreach fb $fbs {
        set index [expr {[measure::count_before $launches $fb] - 1}]
        lappend delays [expr {$fb - [lindex $launches $index]}]
    }
    dict set params div_delay [expr {[tcl::mathop::+ {*}$delays] / [llength $delays]}]

    write_params [file join $dir model_params.txt] $params $log
    return $params
}

# Replica delay, then pfdcp behind the replica with fb placed about that
# delay: pump currents, the null at x8 and the phase window on each side.
# The runs go on in processes of their own while the fit runs the ring:
# detector_start starts the replica run, detector_pump waits for it and
# starts the pump pieces side by side, and fit_detector waits for them.
# The loop bench's own fit runs the same decks at the corner in its own
# folder: benches share no results.
proc model::detector_start {dir vdd temp} {
    dict create dir $dir vdd $vdd temp $temp \
        run [spicerun::start $dir replica [replica_deck $vdd $temp]]
}

proc model::detector_pump {detector} {
    variable pump_pieces
    dict with detector {}
    set vm [expr {$vdd / 2.0}]

    # replica delay, with pfdcp as its load
    spicerun::finish $run
    set wave [measure::read_columns [file join $dir replica.txt]]
    set time [dict get $wave time]
    set replica [replica_delay [measure::crossings $time [dict get $wave refin] $vm rise] \
        [measure::crossings $time [dict get $wave refr] $vm rise]]

    # pump at x1 and x8, its null and the phase window. In the piece with
    # the guard cycles cp_hi rises 12 ns into the first of them, after
    # that cycle's pwin sample; in the others it rises at 0.5 ns, before
    # the start-up cycle's reference edge.
    set pieces {}
    set index 0
    foreach cycles $pump_pieces {
        set offsets {}
        set kinds {}
        foreach {offset kind} $cycles {
            lappend offsets $offset
            lappend kinds $kind
        }
        set guard [lsearch $kinds guard]
        set hi_at [expr {$guard < 0 ? 0.5e-9 : 2e-9 + $guard * 20e-9 + 12e-9}]
        set name pump_$index
        lappend pieces [dict create name $name hi_at $hi_at offsets $offsets kinds $kinds \
            run [spicerun::start $dir $name [pump_deck $vdd $temp $offsets $hi_at $replica $name]]]
        incr index
    }
    dict create dir $dir vdd $vdd temp $temp replica $replica pieces $pieces
}

# The cycles of one pump piece, as lists of the offset that the detector
# saw, the pump charge and the pwin level at the falling reference edge,
# by kind
proc model::pump_piece {dir vdd piece} {
    dict with piece {}
    set vm [expr {$vdd / 2.0}]
    spicerun::finish $run
    set wave [measure::read_columns [file join $dir $name.txt]]
    set time [dict get $wave time]
    set refrs [measure::crossings $time [dict get $wave refr] $vm rise]
    set fbs   [measure::crossings $time [dict get $wave fbin] $vm rise]
    set falls [measure::crossings $time [dict get $wave refin] $vm fall]
    if {[llength $refrs] != [llength $offsets] || [llength $fbs] != [llength $offsets]
            || [llength $falls] != [llength $offsets]} {
        error "model: pump run $name gave [llength $refrs] refr, [llength $fbs] fb and [llength $falls]\
            falling reference edges, [llength $offsets] expected"
    }
    set clear [clear_cycles $refrs $hi_at]
    set cycles [dict create]
    set index 0
    foreach refr $refrs fb $fbs fall $falls offset $offsets kind $kinds {
        if {$kind in {x1 x8}} {
            if {$index ni $clear} {
                error "model: pump run $name, cycle $index holds the cp_hi edge"
            }
            dict lappend cycles $kind [list $offset [expr {$fb - $refr}] \
                [integral $time [dict get $wave ipump] [expr {$refr - 5e-9}] [expr {$refr + 15e-9}]] \
                [expr {[measure::value_at $time [dict get $wave pwin] $fall] > $vm}]]
        }
        incr index
    }
    return $cycles
}

proc model::fit_detector {detector} {
    dict with detector {}
    set values [dict create rep_delay $replica]
    foreach mode {x1 x8} {
        foreach list {measured nominal charges levels} { set ${list}($mode) {} }
    }
    foreach piece $pieces {
        dict for {kind cycles} [pump_piece $dir $vdd $piece] {
            foreach cycle $cycles {
                lassign $cycle offset seen charge level
                lappend nominal($kind) $offset
                lappend measured($kind) $seen
                lappend charges($kind) $charge
                lappend levels($kind) $level
            }
        }
    }
    foreach mode {x1 x8} {
        set plus  [lsearch -exact -real $nominal($mode) 400e-12]
        set minus [lsearch -exact -real $nominal($mode) -400e-12]
        if {$plus < 0 || $minus < 0} { error "model: no pump cycles at +-400 ps at $mode" }
        set icp($mode) [pump_current [lindex $measured($mode) $plus] [lindex $charges($mode) $plus] \
            [lindex $measured($mode) $minus] [lindex $charges($mode) $minus]]
        set zeros [lsearch -all -exact -real $nominal($mode) 0.0]
        set null($mode) [detector_offset [lmap k $zeros {lindex $measured($mode) $k}] \
            [lmap k $zeros {lindex $charges($mode) $k}] $icp($mode)]
    }
    dict set values icp_x1 $icp(x1)
    dict set values icp_x8 $icp(x8)

    # The null at x8 is the one the loop holds in lock
    dict set values det_offset $null(x8)
    lassign [window_thresholds [concat $measured(x1) $measured(x8)] [concat $levels(x1) $levels(x8)]] early late
    dict set values pwin_early $early
    dict set values pwin_late $late
    dict set values pwin_thresh [expr {max($early, $late)}]
    set line [format "replica %.1f ps, detector offset %.1f ps at x8 and %.1f ps at x1, window %.1f ps early and %.1f ps late" \
        [expr {$replica * 1e12}] [expr {$null(x8) * 1e12}] [expr {$null(x1) * 1e12}] \
        [expr {$early * 1e12}] [expr {$late * 1e12}]]
    list $values $line
}

# No drift at any of the three bands, so the law gives the anchors'
# frequencies at every temperature
proc model::flat_drift {params} {
    foreach band {0 15 31} {
        dict set params kt1_band$band 0.0
        dict set params kt2_band$band 0.0
    }
    return $params
}

# One measured pull used at every temperature
proc model::even_pull {params fraction delay} {
    check_number fraction $fraction
    check_number delay $delay
    foreach name {inj_cold inj_room inj_hot} {
        dict set params $name $fraction
    }
    dict set params inj_delay $delay
    return $params
}

# Correction rate of the ring's error at the injection, as in the ring
# model: the sinusoid of half the output period, narrowed by a window
proc model::pull_rate {error span frequency} {
    set a [expr {8 * atan(1) * 2 * $frequency}]
    expr {sin($a * $error) / $a * exp(-(1 - cos($a * $error)) / pow($a * $span, 2))}
}

# Error left after one injection pulse of unit area: the error follows
# de/dtau = -lambda rate(e) for tau from 0 to lambda
proc model::pull_after {error lambda span frequency {steps 200}} {
    set h [expr {$lambda / double($steps)}]
    for {set k 0} {$k < $steps} {incr k} {
        set k1 [expr {-[pull_rate $error $span $frequency]}]
        set k2 [expr {-[pull_rate [expr {$error + $h / 2 * $k1}] $span $frequency]}]
        set k3 [expr {-[pull_rate [expr {$error + $h / 2 * $k2}] $span $frequency]}]
        set k4 [expr {-[pull_rate [expr {$error + $h * $k3}] $span $frequency]}]
        set error [expr {$error + $h / 6 * ($k1 + 2 * $k2 + 2 * $k3 + $k4)}]
    }
    return $error
}

# Rate constant of the local correction, limited as in the ring model
proc model::pull_lambda {slope} {
    check_number slope $slope
    set c [expr {min($slope, 2 - $slope)}]
    set c [expr {min(max($c, 0.01), 0.99)}]
    expr {-log(1 - $c)}
}

# Width of the pull curve on each side of its stable point, by least
# squares of the model's one-pulse correction against the measured one.
# Points beyond the unstable zero, where the pull has turned, are left
# out.
proc model::pull_spans {pull frequency {low 20e-12} {high 2e-6}} {
    foreach key {zero slope pulls} {
        if {![dict exists $pull $key]} { error "model: pull result lacks $key" }
    }
    set zero [dict get $pull zero]
    set lambda [pull_lambda [dict get $pull slope]]
    set spans {}
    foreach {name sign} {inj_lead 1 inj_lag -1} {
        set errors {}
        set pulls {}
        dict for {offset pulled} [dict get $pull pulls] {
            check_number offset $offset
            check_number pulled $pulled
            set error [expr {$offset - $zero}]
            if {$sign * $error > 5e-12 && $sign * $pulled > 0} {
                lappend errors $error
                lappend pulls $pulled
            }
        }
        if {[llength $errors] < 2} {
            error "model: [llength $errors] pull points on the [string range $name 4 end] side, 2 needed"
        }

        # golden section on the logarithm of the span
        set ratio [expr {(sqrt(5) - 1) / 2}]
        set a [expr {log($low)}]
        set b [expr {log($high)}]
        for {set k 0} {$k < 60} {incr k} {
            set x1 [expr {$b - $ratio * ($b - $a)}]
            set x2 [expr {$a + $ratio * ($b - $a)}]
            if {[pull_misfit $errors $pulls $lambda [expr {exp($x1)}] $frequency]
                    <= [pull_misfit $errors $pulls $lambda [expr {exp($x2)}] $frequency]} {
                set b $x2
            } else {
                set a $x1
            }
        }
        dict set spans $name [expr {exp(($a + $b) / 2)}]
    }
    return $spans
}

proc model::span_line {params} {
    format "pull curve width %.1f ps leading and %.1f ps lagging" \
        [expr {[dict get $params inj_lead] * 1e12}] [expr {[dict get $params inj_lag] * 1e12}]
}

proc model::pull_misfit {errors pulls lambda span frequency} {
    set sum 0.0
    foreach error $errors pulled $pulls {
        set model [expr {$error - [pull_after $error $lambda $span $frequency]}]
        set sum [expr {$sum + ($model - $pulled) ** 2}]
    }
    return $sum
}

# Delay from the reference edge to the ring's crossing at the stable
# point, which lies the stable offset before the injection instant
proc model::pull_delay {pull} {
    foreach key {delay zero} {
        if {![dict exists $pull $key]} { error "model: pull result lacks $key" }
        check_number $key [dict get $pull $key]
    }
    set delay [expr {[dict get $pull delay] - [dict get $pull zero]}]
    if {$delay <= 0} {
        error "model: the ring's stable crossing precedes the reference edge ([expr {$delay * 1e12}] ps)"
    }
    return $delay
}

# fit_pull in a process of its own (tcl/pull_child.tcl): pull_start
# returns what pull_finish takes, which waits for it and returns
# fit_pull's {pull line}
proc model::pull_start {dir params vdd temp name} {
    variable root
    set params_path [file join $dir $name.params]
    set out [open $params_path w]
    puts $out $params
    close $out
    set result_path [file join $dir $name.result]
    file delete -force $result_path
    set log [file join $dir $name.child.log]
    set channel [open |[list tclsh [file join $root tcl pull_child.tcl] $dir $vdd $temp $name \
        $params_path $result_path $spicerun::priority >& $log] w]
    list $channel $result_path $log $name
}

proc model::pull_finish {channel result_path log name} {
    if {[catch {close $channel} message]} {
        error "model: the injection pull $name failed (see $log): $message"
    }
    if {![file exists $result_path]} {
        error "model: the injection pull $name wrote no result (see $log)"
    }
    set in [open $result_path]
    set result [read $in]
    close $in
    if {[catch {llength $result} count] || $count != 2} {
        error "model: the injection pull $name wrote no {pull line} pair to $result_path"
    }
    return $result
}

# The inject bench's pull curve on the ring set by the fitted law, and the
# local slope at its stable point
proc model::fit_pull {dir params vdd temp name} {
    set target [expr {16 * [dict get $params fref]}]
    lassign [tune $params $target $temp] band vcp
    set pull [inject::stable_pull $dir $vdd $temp {} $inject::offsets [list $band $vcp] pull_$name]
    set line [format "%s: band %d, vcp %.4f, stable point %.1f ps, local slope %.4f, pulse %.1f ps wide" \
        $name $band $vcp [expr {[dict get $pull zero] * 1e12}] [dict get $pull slope] \
        [expr {[dict get $pull width] * 1e12}]]
    list $pull $line
}

proc model::integral {times values from to} {
    set total 0.0
    set t0 {}
    foreach t $times v $values {
        if {$t0 ne {} && $t > $from && $t0 < $to && $t > $t0} {
            set a [expr {max($t0, $from)}]
            set b [expr {min($t, $to)}]
            set va [expr {$v0 + ($v - $v0) * ($a - $t0) / ($t - $t0)}]
            set vb [expr {$v0 + ($v - $v0) * ($b - $t0) / ($t - $t0)}]
            set total [expr {$total + ($b - $a) * ($va + $vb) / 2.0}]
        }
        set t0 $t
        set v0 $v
    }
    if {$to <= $from || [lindex $times end] < $to} { error "model: integral window outside the run" }
    return $total
}

