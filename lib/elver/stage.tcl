# Power stage
package require Tcl 8.6

namespace eval elver::stage {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable pi 3.14159265358979323846

    # Sweep factors, nine points on a log scale from 0.25 to 4
    variable factors {0.25 0.353553 0.5 0.707107 1 1.414214 2 2.828427 4}

    # Limits of the width check
    variable width_tolerance 0.30
    variable power_tolerance 0.10

    # Transient of one sweep point, in periods
    variable settle_periods 2
    variable measured_periods 2
}

# Read and check the options
proc elver::stage::Inputs {arguments} {
    variable root
    set options [elver::cli::options [list \
        -f0     {kind number required 1} \
        -q      {kind number required 1} \
        -rs     {kind number required 1} \
        -vemf   {kind number required 1} \
        -vrect  {kind number required 1} \
        -l      {kind text default 0.45u} \
        -corner {kind text default tt} \
        -temp   {kind number default 27} \
        -pbias  {kind number} \
        -twake  {kind number default 1u} \
        -tdelay {kind number default 10n} \
        -vdiode {kind number default 0.5} \
        -trip   {kind number default 25m} \
        -lut    [list kind text default [file join $root build lut]] \
        -sizing [list kind text default [file join $root designs diode_comparator sizing.tcl]] \
        -o      [list kind text default [file join $root designs receiver stage.tcl]] \
        -jobs   [list kind count default [elver::lut::cores]] \
        -check  {kind flag}] $arguments]

    # Refuse values that no receiver has
    foreach {key name} {f0 frequency q "quality factor" rs ESR vemf "peak EMF" vrect V_RECT vdiode "body-diode drop"} {
        if {[dict get $options $key] <= 0} {
            elver::cli::usage_error "option -$key: the $name must be positive, not [dict get $options $key]"
        }
    }
    foreach key {pbias twake tdelay trip} {
        if {[dict exists $options $key] && [dict get $options $key] < 0} {
            elver::cli::usage_error "option -$key must not be negative, not [dict get $options $key]"
        }
    }
    if {[dict get $options vrect] > 1.8 + 1e-9} {
        elver::cli::usage_error "option -vrect: the device tables end at V_GS = 1.8 V, so V_RECT must be at most 1.8 V"
    }
    set temp [dict get $options temp]
    if {$temp < -55 || $temp > 150} {
        elver::cli::usage_error "option -temp: $temp C is outside -55 to 150 C"
    }
    if {[dict get $options corner] ni $elver::kit::processes} {
        elver::cli::usage_error "unknown corner '[dict get $options corner]' (known: [join $elver::kit::processes {, }])"
    }
    foreach device {sg13_hv_nmos sg13_hv_pmos} {
        dict set options length [elver::kit::check_length $device [dict get $options l]]
    }

    # Refuse a coil that cannot drain into V_RECT within half a period
    set tde [dict get [Coil $options [dict get $options vemf]] tde]
    if {2 * $tde * [dict get $options f0] >= 1} {
        elver::cli::usage_error "the coil needs [elver::units::format $tde]s to drain into V_RECT, more than half a period"
    }
    return $options
}

# Read R·W and Q_G/W of both switches from the tables
#
# R·W is 1/g_ds at V_DS = 0, the channel resistance that a switch shows
# with a few millivolts across it. Values are per metre of width.
proc elver::stage::table_values {folder length corner temp vrect} {
    set result [dict create]
    foreach {device key} {sg13_hv_nmos n sg13_hv_pmos p} {
        set path [file join $folder [elver::lut::file_name $device $length]]
        if {![file exists $path]} {
            elver::cli::usage_error "no table '$path' (elver-size lut -dev $device -l [elver::lut::length_name $length] writes it)"
        }
        try {
            set table [elver::lut::load $path]
            set width [elver::lut::field $table w]
            set point [dict create corner $corner temp $temp vgs $vrect vds 0 vsb 0]
            set conductance [elver::lut::value $table gds $point]
            set charge [elver::lut::gate_charge $table [dict remove $point vds]]
        } trap {ELVER LUT} {message} {
            elver::cli::usage_error $message
        }
        if {$conductance <= 0 || $charge <= 0} {
            elver::cli::usage_error "table '$path' holds no conduction or gate charge at V_GS = $vrect V"
        }
        dict set result r${key}_w [expr {$width / $conductance}]
        dict set result q${key}_w [expr {$charge / $width}]
        dict set result ${key}_table $path
        dict set result finger [expr {double($width)}]
    }
    return $result
}

# Coil current and EMF power at a peak EMF
proc elver::stage::Coil {inputs vemf} {
    variable pi
    set f0 [dict get $inputs f0]
    set ls [expr {[dict get $inputs q] * [dict get $inputs rs] / (2 * $pi * $f0)}]
    set di [expr {$vemf / ($pi * $f0 * $ls)}]
    set tde [expr {$ls * $di / [dict get $inputs vrect]}]

    # Half-sine energizing parts fill the period, the ramps last tau_DE twice
    set ien [expr {$di * sqrt(3.0 / 8)}]
    set ide [expr {$di * sqrt(2 * $tde * $f0 / 3)}]
    return [dict create ls $ls di $di tde $tde ien $ien ide $ide \
        pemf [expr {$vemf ** 2 / ($pi ** 2 * $f0 * $ls)}]]
}

# Size both switch pairs for least conduction plus gate-drive loss
proc elver::stage::design {inputs values} {
    set f0 [dict get $inputs f0]
    set vrect [dict get $inputs vrect]
    set result [dict merge $values [Coil $inputs [dict get $inputs vemf]]]
    dict with result {}

    # Each loss is a/W + b·W
    set an [expr {$rn_w * (2 * $ien ** 2 + $ide ** 2)}]
    set bn [expr {2 * $qn_w * $vrect * $f0}]
    set ap [expr {$rp_w * $ide ** 2}]
    set bp [expr {2 * $qp_w * $vrect * $f0}]
    foreach {key a b} [list n $an $bn p $ap $bp] {
        set width [expr {sqrt($a / $b)}]
        set fingers [expr {max(1, round($width / $finger))}]
        dict set result w$key $width
        dict set result pc_$key [expr {$a / $width}]
        dict set result pg_$key [expr {$b * $width}]
        dict set result ng_$key $fingers
        dict set result drawn_$key [expr {$fingers * $finger}]
    }
    dict set result prs [expr {[dict get $inputs rs] * ($ien ** 2 + $ide ** 2)}]
    dict set result egd [expr {2 * ($qn_w * [dict get $result drawn_n] + $qp_w * [dict get $result drawn_p]) * $vrect}]
    return $result
}

# Read the comparator's enabled current from its design point
proc elver::stage::bias_current {path} {
    if {![file exists $path]} {
        elver::cli::usage_error "no comparator design point '$path', so give -pbias"
    }
    if {[catch {elver::sizing::read $path} sizing]} {
        elver::cli::usage_error $sizing
    }
    if {![dict exists $sizing point iq]} {
        elver::cli::usage_error "comparator design point '$path' has no iq, so give -pbias"
    }
    return [elver::sizing::point $sizing iq]
}

# Bias power of both comparators at a peak EMF
#
# Each comparator is enabled once a period for the wake-up time and its
# de-energizing time, which grows with the EMF.
proc elver::stage::Bias {inputs vemf} {
    if {[dict exists $inputs pbias]} {
        return [dict get $inputs pbias]
    }
    set tde [dict get [Coil $inputs $vemf] tde]
    return [expr {2 * [dict get $inputs iq] * [dict get $inputs vrect] * [dict get $inputs f0] \
        * ([dict get $inputs twake] + $tde)}]
}

# Net output power at a peak EMF, with losses that grow with the EMF
proc elver::stage::Net {inputs design vemf delay} {
    set coil [Coil $inputs $vemf]
    dict with coil {}
    set rn [expr {[dict get $design rn_w] / [dict get $design drawn_n]}]
    set rp [expr {[dict get $design rp_w] / [dict get $design drawn_p]}]
    set rs [dict get $inputs rs]
    set conduction [expr {(2 * $rn + $rs) * $ien ** 2 + ($rn + $rp + $rs) * $ide ** 2}]
    set diode [expr {2 * [dict get $inputs f0] * $delay * $di * [dict get $inputs vdiode]}]
    return [expr {$pemf - $conduction - $diode - [dict get $design egd] * [dict get $inputs f0] \
        - [Bias $inputs $vemf]}]
}

# Threshold EMF by eq. (9), with P_BIAS taken at the threshold itself
proc elver::stage::threshold_eq9 {inputs design} {
    variable pi
    set f0 [dict get $inputs f0]
    set ls [dict get $design ls]
    set vemf [dict get $inputs vemf]
    for {set step 0} {$step < 50} {incr step} {
        set next [expr {$pi * sqrt($f0 * $ls * ([dict get $design egd] * $f0 + [Bias $inputs $vemf]))}]
        if {abs($next - $vemf) < 1e-9} {
            return $next
        }
        set vemf $next
    }
    error "eq. (9) did not settle in 50 steps"
}

# Lowest EMF with net output power, by bisection
proc elver::stage::threshold {inputs design delay} {
    set low 0.0
    set high [expr {10 * [dict get $inputs vemf]}]
    if {[Net $inputs $design $high $delay] <= 0} {
        error "the receiver delivers no net power below [elver::units::format $high]V"
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2}]
        if {[Net $inputs $design $middle $delay] > 0} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return $high
}

# Format a value with its unit
proc elver::stage::Show {value unit {digits 4}} {
    regexp {^([-+0-9.e]+)(.*)$} [elver::units::format $value $digits] -> number prefix
    return "$number $prefix$unit"
}

# Write a width in micrometres
proc elver::stage::Micrometres {width {digits 6}} {
    return "[format %.${digits}g [expr {$width * 1e6}]]u"
}

# Lay out the report as a table
proc elver::stage::report {inputs design thresholds} {
    set vrect [dict get $inputs vrect]
    dict with design {}
    set rows [list \
        L_S              [Show $ls H]                  "Q R_S / (2 pi f0)" \
        "delta i_L"      [Show $di A]                  "eq. (6)" \
        P_EMF            [Show $pemf W]                "eq. (8)" \
        tau_DE           [Show $tde s]                 "L_S delta i_L / V_RECT" \
        "i_L,EN RMS"     [Show $ien A]                 "half-sine energizing parts" \
        "i_L,DE RMS"     [Show $ide A]                 "de-energizing ramps" \
        "R_N W"          [Show [expr {$rn_w * 1e6}] "ohm um"] "1/g_ds at V_GS = [elver::units::format $vrect] V, V_DS = 0" \
        "R_P W"          [Show [expr {$rp_w * 1e6}] "ohm um"] "1/g_ds at V_SG = [elver::units::format $vrect] V, V_SD = 0" \
        "Q_G/W NMOS"     [Show [expr {$qn_w * 1e-6}] "C/um"]  "gate charge at [elver::units::format $vrect] V" \
        "Q_G/W PMOS"     [Show [expr {$qp_w * 1e-6}] "C/um"]  "gate charge at [elver::units::format $vrect] V" \
        W_N              [format "%.1f um" [expr {$wn * 1e6}]]  "least loss, drawn [format %.6g [expr {$drawn_n * 1e6}]] um in $ng_n fingers" \
        W_P              [format "%.1f um" [expr {$wp * 1e6}]]  "least loss, drawn [format %.6g [expr {$drawn_p * 1e6}]] um in $ng_p fingers" \
        "P_C NMOS"       [Show $pc_n W]                "conduction of both at W_N, eq. (10)" \
        "P_GD NMOS"      [Show $pg_n W]                "gate drive of both at W_N, eq. (11)" \
        "P_C PMOS"       [Show $pc_p W]                "conduction of both at W_P, eq. (10)" \
        "P_GD PMOS"      [Show $pg_p W]                "gate drive of both at W_P, eq. (11)" \
        "P_RS"           [Show $prs W]                 "coil ESR" \
        E_GD             [Show $egd J]                 "four drawn gates a period" \
        P_BIAS           [Show [dict get $thresholds pbias] W] [dict get $thresholds bias_from] \
        "v_EMF(MIN)"     [Show [dict get $thresholds eq9] V]   "eq. (9)" \
        "v_EMF(MIN)"     [Show [dict get $thresholds square] V] "with conduction, which scales with v^2" \
        "v_EMF(MIN)"     [Show [dict get $thresholds delay] V]  "and body diodes for [elver::units::format [dict get $inputs tdelay]]s at [elver::units::format [dict get $inputs vdiode]] V"]

    set lines [list [format "%-14s %-16s %s" Figure Value Basis]]
    foreach {name value basis} $rows {
        lappend lines [format "%-14s %-16s %s" $name $value $basis]
    }
    return [join $lines \n]
}

# Write the design point as a file that the sizing reader takes
proc elver::stage::design_text {command inputs design} {
    set f [list elver::units::format]
    dict with design {}
    set lines [list \
        "# elver-size stage design point, generated by '$command', do not edit" "" \
        "# Receiver" \
        "point f0 [{*}$f [dict get $inputs f0]]" \
        "point q [{*}$f [dict get $inputs q]]" \
        "point rs [{*}$f [dict get $inputs rs]]" \
        "point vemf [{*}$f [dict get $inputs vemf]]" \
        "point vrect [{*}$f [dict get $inputs vrect]]" \
        "point ls [{*}$f $ls]" \
        "point di [{*}$f $di]" \
        "point pemf [{*}$f $pemf]" \
        "point tde [{*}$f $tde]" "" \
        "# Optimum widths and losses" \
        "point wn [Micrometres $wn 4]" \
        "point wp [Micrometres $wp 4]" \
        "point pc_n [{*}$f $pc_n]" \
        "point pg_n [{*}$f $pg_n]" \
        "point pc_p [{*}$f $pc_p]" \
        "point pg_p [{*}$f $pg_p]" "" \
        "# Drawn switches and the gate charge that each driver moves" \
        "device MN w [Micrometres $drawn_n] l [Micrometres [dict get $inputs length]] ng $ng_n" \
        "device MP w [Micrometres $drawn_p] l [Micrometres [dict get $inputs length]] ng $ng_p" \
        "point qg_n [{*}$f [expr {$qn_w * $drawn_n}]]" \
        "point qg_p [{*}$f [expr {$qp_w * $drawn_p}]]"]
    return "[join $lines \n]\n"
}

# Read the switch of a stage design point as SPICE parameters
proc elver::stage::spice_params {path} {
    if {[catch {elver::sizing::read $path} sizing]} {
        error "stage design point: $sizing"
    }
    set words {}
    foreach {device key} {MP switch_p MN switch_n} {
        foreach field {w l ng} {
            lappend words ${key}_$field=[elver::sizing::text $sizing $device $field]
        }
    }
    set coil {}
    foreach key {f0 rs ls} {
        elver::sizing::point $sizing $key
        lappend coil coil_$key=[dict get $sizing point $key]
    }
    return ".param [join $words { }]\n.param [join $coil { }]"
}

proc elver::stage::main {args} {
    set inputs [Inputs $args]
    if {![dict exists $inputs pbias]} {
        dict set inputs iq [bias_current [dict get $inputs sizing]]
    }
    set values [table_values [dict get $inputs lut] [dict get $inputs length] \
        [dict get $inputs corner] [dict get $inputs temp] [dict get $inputs vrect]]
    set design [design $inputs $values]

    # Find the threshold three ways
    set thresholds [dict create eq9 [threshold_eq9 $inputs $design]]
    dict set thresholds square [threshold $inputs $design 0]
    dict set thresholds delay [threshold $inputs $design [dict get $inputs tdelay]]
    dict set thresholds pbias [Bias $inputs [dict get $thresholds eq9]]
    if {[dict exists $inputs pbias]} {
        dict set thresholds bias_from "-pbias"
    } else {
        dict set thresholds bias_from "2 x [elver::units::format [dict get $inputs iq]]A enabled for [elver::units::format [dict get $inputs twake]]s + tau_DE, at the eq. (9) threshold"
    }

    set command [elver::cli::command_line stage $args {-o -jobs}]
    puts "stage: tables at [dict get $inputs corner], [elver::units::format [dict get $inputs temp]] C, L = [format %.6g [expr {[dict get $inputs length] * 1e6}]] um"
    puts [report $inputs $design $thresholds]
    set path [elver::cli::write_file [dict get $inputs o] [design_text $command $inputs $design]]
    puts "stage: wrote $path"

    if {[dict get $inputs check]} {
        check $inputs $design
    }
}

# Write the receiver deck of one sweep point
#
# The comparators are behavioural and release at V_RECT, where the coil
# current is zero, as eqs. (8) and (10) assume. Each side holds two latches
# of the ideal controller: armed from the EMF zero crossing until its
# comparator releases, and seen once its comparator has asserted. Without
# them the gate's own kick through C_gd lifts v_SW past the rising trip
# again after the release, and M_P switches twice a period.
proc elver::stage::bench_deck {inputs design wn wp} {
    variable settle_periods
    variable measured_periods
    set finger [dict get $design finger]
    set f0 [dict get $inputs f0]
    set period [expr {1.0 / $f0}]
    set start [expr {$settle_periods * $period}]
    set stop [expr {($settle_periods + $measured_periods) * $period}]
    set length [dict get $inputs length]

    set lines [list "* receiver width sweep, W_N = [elver::units::format $wn]m, W_P = [elver::units::format $wp]m"]
    lappend lines {*}[elver::kit::includes [dict get $inputs corner]]
    lappend lines ".temp [dict get $inputs temp]"
    lappend lines ".param f0=$f0 period=$period vemf=[dict get $inputs vemf] rs=[dict get $inputs rs] ls=[dict get $design ls] vrect=[dict get $inputs vrect]"
    lappend lines ".param trip=[dict get $inputs trip] guard=20n"
    lappend lines "" "* Coil and EMF" \
        "Vemf emf swn sin(0 {vemf} {f0})" \
        "Rs emf coil {rs}" \
        "Ls coil swp {ls}" \
        "Vrect vrect 0 {vrect}"

    # Place switches behind 0 V current sensors, each driven by its own inverter
    lappend lines "" "* Switches, their drivers and the drivers' own supplies"
    foreach {side sw} {p swp n swn} {
        foreach {kind model width body} [list n sg13_hv_nmos $wn 0 p sg13_hv_pmos $wp vrect] {
            set name $kind$side
            set fingers [expr {max(1, int(ceil($width / $finger - 1e-9)))}]
            set inverter_p [expr {$width / 20}]
            set inverter_n [expr {$width / 40}]
            lappend lines \
                "Vs$name $sw d$name 0" \
                "XM$name d$name g$name $body $body $model w=$width l=$length ng=$fingers" \
                "Vd$name r$name 0 {vrect}" \
                "XDP$name g$name i$name r$name r$name sg13_hv_pmos w=$inverter_p l=$length ng=[expr {max(1, int(ceil($inverter_p / $finger - 1e-9)))}]" \
                "XDN$name g$name i$name 0 0 sg13_hv_nmos w=$inverter_n l=$length ng=[expr {max(1, int(ceil($inverter_n / $finger - 1e-9)))}]"
        }
    }

    # Behavioural comparators with hysteresis
    #
    # Each output rises in 1 ns and falls in 20 ns, so the dip of v_SW that
    # M_P's own gate edge couples in at turn-on does not release it.
    lappend lines "" "* Comparators"
    foreach {side sw} {p swp n swn} {
        lappend lines \
            "Bc$side xc$side 0 V = {vrect/2}*(1+tanh((v($sw)-v(vrect)-trip+trip*v(c$side)/{vrect})/0.5m))" \
            "Gc$side 0 c$side cur = (v(xc$side)-v(c$side)) / (v(xc$side) > v(c$side) ? 1k : 20k)" \
            "Cc$side c$side 0 1p"
    }

    # Ideal controller, M_N+ opens at the falling zero crossing of the EMF
    #
    # The logic is soft (tanh thresholds, products for AND), because hard
    # conditions stalled the time step at the switching edges.
    lappend lines "" "* Ideal controller"
    foreach {side sw delay} [list p swp {period/2} n swn {period-1n}] {
        set window "0.5*(1+tanh((v(w$side)-0.5)/0.05))"
        set compare "0.5*(1+tanh((v(c$side)-0.9)/0.05))"
        set seen "0.5*(1+tanh((v(seen$side)-0.9)/0.05))"
        set armed "0.5*(1+tanh((v(arm$side)-0.9)/0.05))"
        set high "0.5*(1+tanh((v($sw)-{vrect/2})/0.02))"
        lappend lines \
            "Vw$side w$side 0 pulse(0 1 {$delay} 1n 1n {guard} {period})" \
            "Bs$side xs$side 0 V = {vrect}*(1-$window)*(1-(1-$compare)*(1-$seen))" \
            "Rs$side xs$side seen$side 1k" \
            "Cs$side seen$side 0 1p" \
            "Ba$side xa$side 0 V = {vrect}*(1-(1-$window)*(1-$armed*(1-$seen*(1-$compare))))" \
            "Ra$side xa$side arm$side 1k" \
            "Ca$side arm$side 0 1p" \
            "Bp$side xp$side 0 V = {vrect}*$compare*$armed" \
            "Rp$side xp$side ip$side 1k" \
            "Cp$side ip$side 0 1p" \
            "Bn$side xn$side 0 V = {vrect}*(1-(1-$armed)*(1-$high))" \
            "Rn$side xn$side in$side 1k" \
            "Cn$side in$side 0 1p"
    }

    # Start with every latch released and both switch nodes at ground,
    # because the controller has a second DC solution with both M_N open
    lappend lines "" ".ic v(swp)=0 v(swn)=0 v(armp)=0 v(armn)=0 v(seenp)=0 v(seenn)=0 v(cp)=0 v(cn)=0"

    # Average every power over the measured periods
    set span [expr {$stop - $start}]
    lappend lines "" ".control" "set num_threads=1" "tran 1n $stop 0 5n"
    foreach {name expression} {
        cond_np "v(dnp)*i(vsnp)"
        cond_nn "v(dnn)*i(vsnn)"
        cond_pp "(v(dpp)-v(vrect))*i(vspp)"
        cond_pn "(v(dpn)-v(vrect))*i(vspn)"
        gate_np "-v(rnp)*i(vdnp)"
        gate_nn "-v(rnn)*i(vdnn)"
        gate_pp "-v(rpp)*i(vdpp)"
        gate_pn "-v(rpn)*i(vdpn)"
        emf     "-(v(emf)-v(swn))*i(vemf)"
        rect    "v(vrect)*i(vrect)"
    } {
        lappend lines "let power_$name = $expression" \
            "meas tran energy_$name integ power_$name from=$start to=$stop" \
            "let p_$name = energy_$name / $span" \
            "print p_$name"
    }
    lappend lines "set wr_singlescale" "set wr_vecnames" "wrdata gates.txt v(gnp) v(gnn) v(gpp) v(gpn)"
    lappend lines "let sim_end = time\[length(time)-1\]" "print sim_end" ".endc" ".end"
    return "[join $lines \n]\n"
}

# Accept a plain finite number only, because Tcl takes NaN and Inf as doubles
proc elver::stage::Number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# Find the least loss of a width sweep
#
# The widths must rise. A parabola in log W is laid through the lowest point
# and its two neighbours. A lowest point at either end is not bracketed,
# and the result says so instead of a width.
proc elver::stage::minimum {widths losses} {
    if {[llength $widths] != [llength $losses]} {
        error "a sweep needs one loss for each width, not [llength $widths] widths and [llength $losses] losses"
    }
    if {[llength $widths] < 3} {
        error "a sweep needs at least three points, not [llength $widths]"
    }
    foreach width $widths loss $losses {
        if {![Number $width] || ![Number $loss]} {
            error "sweep point '$width $loss' is not a pair of numbers"
        }
        if {$width <= 0} {
            error "sweep width $width is not positive"
        }
        if {[info exists last] && $width <= $last} {
            error "sweep widths must rise, but $width follows $last"
        }
        set last $width
    }

    # Pick the lowest point, the first of equals
    set lowest 0
    for {set index 1} {$index < [llength $losses]} {incr index} {
        if {[lindex $losses $index] < [lindex $losses $lowest]} {
            set lowest $index
        }
    }
    if {$lowest == 0 || $lowest == [llength $losses] - 1} {
        return [dict create bracketed 0 index $lowest width [lindex $widths $lowest] loss [lindex $losses $lowest]]
    }

    # Take the vertex of the parabola through three points
    lassign [lmap width [lrange $widths $lowest-1 $lowest+1] {expr {log($width)}}] x0 x1 x2
    lassign [lrange $losses $lowest-1 $lowest+1] y0 y1 y2
    set numerator [expr {($x1 - $x0) ** 2 * ($y1 - $y2) - ($x1 - $x2) ** 2 * ($y1 - $y0)}]
    set denominator [expr {($x1 - $x0) * ($y1 - $y2) - ($x1 - $x2) * ($y1 - $y0)}]
    if {$denominator == 0} {
        set x $x1
    } else {
        set x [expr {$x1 - 0.5 * $numerator / $denominator}]
    }
    set loss [expr {$y0 * ($x - $x1) * ($x - $x2) / (($x0 - $x1) * ($x0 - $x2))
        + $y1 * ($x - $x0) * ($x - $x2) / (($x1 - $x0) * ($x1 - $x2))
        + $y2 * ($x - $x0) * ($x - $x1) / (($x2 - $x0) * ($x2 - $x1))}]
    return [dict create bracketed 1 index $lowest width [expr {exp($x)}] loss $loss]
}

# Count the falling edges of each gate through half the rail after a time
#
# The file is ngspice wrdata output with one time column and a heading.
proc elver::stage::gate_edges {path start threshold} {
    if {![file readable $path]} {
        error "no gate waveforms '$path'"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set names [lrange [lindex $lines 0] 1 end]
    if {[lindex $lines 0 0] ne "time" || ![llength $names]} {
        error "'$path' does not start with a heading of time and gate names"
    }
    set counts [lrepeat [llength $names] 0]
    set previous {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != [llength $names] + 1} {
            error "'$path' line $number holds [llength $line] values, expected [expr {[llength $names] + 1}]"
        }
        foreach value $line {
            if {![Number $value]} {
                error "'$path' line $number holds '$value', which is not a number"
            }
        }
        set values [lrange $line 1 end]
        if {[lindex $line 0] > $start && [llength $previous]} {
            foreach before $previous after $values index [lsearch -all $names *] {
                if {$before >= $threshold && $after < $threshold} {
                    lset counts $index [expr {[lindex $counts $index] + 1}]
                }
            }
        }
        set previous $values
    }
    if {$number < 3} {
        error "'$path' holds no waveform"
    }
    return [lmap name $names count $counts {list $name $count}]
}

# Raise an error for a check that fails, reported with exit status 1
proc elver::stage::check_error {message} {
    return -code error -errorcode {ELVER CHECK} $message
}

# Judge the sweep from the powers and gate edges of its runs
#
# Points holds the run names of each sweep (keys n and p, rising widths) and
# the widths of each run. The result holds the report lines and the
# failures, none when the check passes.
proc elver::stage::judge {design points powers edges} {
    variable measured_periods
    variable width_tolerance
    variable power_tolerance
    set wn [dict get $design wn]
    set wp [dict get $design wp]
    set lines {}
    set failures {}

    # Demand one edge of every gate a period, so no loss hides a double switching
    dict for {run pairs} $edges {
        foreach pair $pairs {
            lassign $pair name count
            if {$count != $measured_periods} {
                lappend failures "$name falls $count times in $measured_periods periods in run $run"
                lappend lines "$name falls $count times in $measured_periods periods in run $run: fail"
            }
        }
    }

    # Judge each sweep by its least switch loss
    foreach {swept label predicted column} [list n W_N $wn 0 p W_P $wp 1] {
        set widths {}
        set losses {}
        lappend lines [format "%s sweep, %-10s %-10s %-10s %s" $label "W (um)" "P_C (uW)" "P_GD (uW)" "sum (uW)"]
        foreach name [dict get $points $swept] {
            set figures [dict get $powers $name]
            set conduction [expr {[dict get $figures p_cond_${swept}p] + [dict get $figures p_cond_${swept}n]}]
            set gate [expr {[dict get $figures p_gate_${swept}p] + [dict get $figures p_gate_${swept}n]}]
            set width [lindex [dict get $points width $name] $column]
            lappend widths $width
            lappend losses [expr {$conduction + $gate}]
            lappend lines [format "%s sweep, %-10.1f %-10.3f %-10.3f %.3f" $label [expr {$width * 1e6}] \
                [expr {$conduction * 1e6}] [expr {$gate * 1e6}] [expr {($conduction + $gate) * 1e6}]]
        }
        set least [minimum $widths $losses]
        if {![dict get $least bracketed]} {
            set end [expr {[dict get $least index] == 0 ? "lower" : "upper"}]
            lappend failures "$label minimum not bracketed: the least loss is at the $end end of the sweep"
            lappend lines "$label minimum not bracketed, least loss at [format %.1f [expr {[dict get $least width] * 1e6}]] um, the $end end: fail"
            continue
        }
        set ratio [expr {[dict get $least width] / $predicted}]
        set verdict [expr {abs($ratio - 1) <= $width_tolerance ? "pass" : "fail"}]
        lappend lines [format "%s minimum %.1f um, %.3f of the predicted %.1f um (within %.0f%%): %s" \
            $label [expr {[dict get $least width] * 1e6}] $ratio [expr {$predicted * 1e6}] [expr {$width_tolerance * 100}] $verdict]
        if {$verdict eq "fail"} {
            lappend failures [format "%s minimum at %.3f of the prediction" $label $ratio]
        }
    }

    # Compare the EMF power at the predicted widths with eq. (8)
    set simulated [dict get $powers stage_centre p_emf]
    set ratio [expr {$simulated / [dict get $design pemf]}]
    set verdict [expr {abs($ratio - 1) <= $power_tolerance ? "pass" : "fail"}]
    lappend lines [format "P_EMF %.2f uW against %.2f uW by eq. (8), %+.1f%% (within %.0f%%): %s" \
        [expr {$simulated * 1e6}] [expr {[dict get $design pemf] * 1e6}] [expr {($ratio - 1) * 100}] \
        [expr {$power_tolerance * 100}] $verdict]
    if {$verdict eq "fail"} {
        lappend failures [format "P_EMF %+.1f%% from eq. (8)" [expr {($ratio - 1) * 100}]]
    }
    lappend lines [format "P_RECT %.2f uW at the predicted widths" [expr {[dict get $powers stage_centre p_rect] * 1e6}]]

    return [dict create lines $lines failures $failures]
}

# Sweep both widths in the receiver bench and compare with the prediction
proc elver::stage::check {inputs design} {
    variable factors
    variable settle_periods
    variable measured_periods
    set wn [dict get $design wn]
    set wp [dict get $design wp]

    # Write one deck for each point, the centre once
    set runs {}
    set points [dict create]
    set index 0
    foreach factor $factors {
        incr index
        foreach {swept width_n width_p} [list n [expr {$wn * $factor}] $wp p $wn [expr {$wp * $factor}]] {
            set name [expr {$factor == 1 ? "stage_centre" : "stage_w${swept}_$index"}]
            dict lappend points $swept $name
            if {[dict exists $points folder $name]} {
                continue
            }
            set folder [elver::ngspice::folder $name]
            elver::cli::write_file [file join $folder receiver.sp] [bench_deck $inputs $design $width_n $width_p]
            dict set points folder $name $folder
            dict set points width $name [list $width_n $width_p]
            lappend runs [list $folder receiver.sp]
        }
    }
    puts "stage -check: [llength $runs] receiver runs on [dict get $inputs jobs] workers"
    flush stdout
    set outputs [elver::ngspice::run_all $runs [dict get $inputs jobs]]

    # Read every power of every run that reached its end
    set names {p_cond_np p_cond_nn p_cond_pp p_cond_pn p_gate_np p_gate_nn p_gate_pp p_gate_pn p_emf p_rect sim_end}
    set stop [expr {($settle_periods + $measured_periods) / [dict get $inputs f0]}]
    set powers [dict create]
    foreach run $runs output $outputs {
        set folder [lindex $run 0]
        set figures [elver::ngspice::values $output $names $folder]
        if {[dict get $figures sim_end] < $stop * (1 - 1e-6)} {
            elver::ngspice::run_error "the transient stopped at [elver::units::format [dict get $figures sim_end]]s in run $folder"
        }
        dict set powers [file tail $folder] $figures
    }

    # Count the gate edges of every run
    set edges [dict create]
    set start [expr {$settle_periods / [dict get $inputs f0]}]
    foreach run $runs {
        set folder [lindex $run 0]
        dict set edges [file tail $folder] [gate_edges [file join $folder gates.txt] $start [expr {[dict get $inputs vrect] / 2}]]
    }

    set verdict [judge $design $points $powers $edges]
    foreach line [dict get $verdict lines] {
        puts "stage -check: $line"
    }
    set failures [dict get $verdict failures]
    if {[llength $failures]} {
        check_error "stage -check failed: [join $failures {; }]"
    }
    puts "stage -check: pass"
}
