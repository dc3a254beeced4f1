# Comp command

set tool [file join $::root bin elver-size]
set tables [file join $::root build lut]
set pair_table [file join $tables sg13_hv_pmos_2u.lut]
set work [file join $::root build tests comp]
file delete -force $work
file mkdir $work
set default {-vrect 1.8 -iq 5u -trip 25m -hyst 30m}

# Load the pair's table, which make comp builds
proc pair_table {} {
    global pair_table
    if {![file exists $pair_table]} {
        error "no table '$pair_table' (make comp builds it)"
    }
    return [elver::lut::load $pair_table]
}

# Hold the trip to U_T ln 2 deep in weak inversion
#
# With one well under both pair devices only the source step sets the
# current ratio, so a 2:1 ratio needs U_T ln 2 whatever the device. A 1 mm
# pair at 1 nA is far into weak inversion. At ff, 85 C the leakage at
# V_GS = 0 is above 1 nA a millimetre, so that corner runs at 10 nA.
foreach {name corner temp current} {tt tt 27 1e-9 cold ss -40 1e-9 hot ff 85 10e-9} {
    check comp_trip_floor_$name {
        set expected [expr {1.380649e-23 * ($temp + 273.15) / 1.602176634e-19 * log(2)}]
        set found [elver::comp::trip [pair_table] [list corner $corner temp $temp] 1e-3 [expr {2 * $current}] $current]
        puts [format "     %s: %.3f mV against U_T ln 2 = %.3f mV" $name [expr {$found * 1e3}] [expr {$expected * 1e3}]]
        expect {abs($found - $expected) < 1e-3} "trip [expr {$found * 1e3}] mV against [expr {$expected * 1e3}] mV"
    }
}

# Raise the trip with the inversion level and the current ratio
check comp_trip_rises_with_current {
    set point {corner tt temp 27}
    set weak [elver::comp::trip [pair_table] $point 26e-6 0.2e-6 0.1e-6]
    set strong [elver::comp::trip [pair_table] $point 26e-6 2e-6 1e-6]
    expect {$strong > $weak + 5e-3} "trip [expr {$weak * 1e3}] mV at 0.1 uA and [expr {$strong * 1e3}] mV at 1 uA"
    set equal [elver::comp::trip [pair_table] $point 26e-6 1e-6 1e-6]
    expect {abs($equal) < 2e-3} "a 1:1 current ratio gives [expr {$equal * 1e3}] mV"
}

# Pick the worst corner whichever order the values come in
foreach {name values sense expected} {
    max_first  {a {x 3} b {x 2} c {x 1}} max a
    max_last   {a {x 1} b {x 2} c {x 3}} max c
    min_first  {a {x -3} b {x 2} c {x 1}} min a
    min_last   {a {x 1} b {x 2} c {x -3}} min c
    tie        {a {x 2} b {x 2} c {x 1}} max a
} {
    check comp_worst_$name {
        expect_equal [elver::comp::worst $values x $sense] $expected
    }
}

foreach {name values pattern} {
    garbled {a {x 1} b {x 2q}} "corner b has a garbled x '2q'"
    missing {a {x 1} b {y 2}}  "corner b has no x"
    empty   {}                 "no corners to pick from"
} {
    check_error comp_worst_$name {
        elver::comp::worst $values x
    } $pattern
}

check_error comp_worst_bad_sense {
    elver::comp::worst {a {x 1}} x most
} "sense must be max or min, not 'most'"

# Judge the trip check just inside and just past 10 mV, in both senses
foreach {name predicted simulated pass} {
    inside_high 25.0 34.99 1
    past_high   25.0 35.01 0
    inside_low  25.0 15.01 1
    past_low    25.0 14.99 0
} {
    check comp_judge_$name {
        expect_equal [dict get [elver::comp::judge $predicted $simulated] pass] $pass
    }
}

foreach {name predicted simulated} {
    garbled    25.0 2x5
    empty      25.0 {}
    not_number nan  25.0
} {
    check_error comp_judge_$name {
        elver::comp::judge $predicted $simulated
    } "trip '*' is not a number"
}

# Judge the turn-off check just inside and just past 30%, in both senses
foreach {name predicted simulated pass} {
    release_inside_high 129.0 100.0 1
    release_past_high   131.0 100.0 0
    release_twice       200.0 100.0 0
    release_inside_low   71.0 100.0 1
    release_past_low     69.0 100.0 0
} {
    check comp_judge_$name {
        expect_equal [dict get [elver::comp::judge_release $predicted $simulated] pass] $pass
    }
}

foreach {name predicted simulated} {
    release_garbled  180 1x8
    release_nan      nan 180
    release_zero     180 0
} {
    check_error comp_judge_$name {
        elver::comp::judge_release $predicted $simulated
    } "turn-off delay '*' is not a positive number"
}

# Find the release time of a hand-sized case
#
# With the net current I (1 - exp(-t/tau)), tau = n U_T / s, and a charge
# far below I tau, the release takes sqrt(2 Q tau / I). At Q = 1 fC, I =
# 0.5 uA, n U_T = 35 mV and 0.1 mV/ns, tau is 350 ns and the time 37.4 ns.
check comp_release_time_hand {
    set time [elver::comp::release_time 1e-15 0.5e-6 1e5 0.035]
    expect_near $time [expr {sqrt(2 * 1e-15 * 350e-9 / 0.5e-6)}] 0.03
}
check comp_release_time_none {
    expect_equal [elver::comp::release_time 0 0.5e-6 1e5 0.035] 0.0
}
check_error comp_release_time_never {
    elver::comp::release_time 1e-9 1e-12 1e5 0.035
} "the release takes longer than *"

# Warn on a positive falling trip and on a wide window
proc corners_with {fall sigma hysteresis} {
    set result {}
    foreach name {tt ss_cold} {
        dict set result $name [dict create fall $fall sigma_fall $sigma hysteresis $hysteresis]
    }
    dict set result ss_cold fall [expr {$fall + 1e-3}]
    return $result
}
check comp_warns_positive_fall {
    set warnings [elver::comp::warnings [dict create corners [corners_with 4e-3 0.5e-3 25e-3]]]
    expect {[string match "*falling trip is positive (+5.00 mV at ss_cold)*" [lindex $warnings 0]]} "warnings '$warnings'"
}
check comp_quiet_negative_fall {
    expect_equal [elver::comp::warnings [dict create corners [corners_with -8e-3 1e-3 30e-3]]] {}
}
check comp_warns_window_and_hysteresis {
    set warnings [elver::comp::warnings [dict create corners [corners_with -4e-3 1e-3 38e-3]]]
    expect {[llength $warnings] == 2} "warnings '$warnings'"
    expect {[string match "*mean + 3 sigma is +0.00 mV at ss_cold*" [lindex $warnings 0]]}
    expect {[string match "*hysteresis is 38.00 mV at tt*" [lindex $warnings 1]]}
}

# Refuse bad command lines without writing
proc refused {name arguments pattern} {
    global tool work tables
    check comp_refuses_$name {
        set output [file join $work refused_$name]
        lassign [run_command $tool comp {*}$arguments -lut $tables -o $output/sizing.tcl -xschem $output/xschem -jobs 2] code stdout stderr
        expect {$code == 2} "exit $code, stderr '$stderr'"
        expect {[string match $pattern $stderr]} "stderr '$stderr'"
        expect {![file exists $output]} "the refused command wrote into $output"
    }
}
foreach option {-vrect -iq -trip -hyst} {
    refused missing$option [dict remove $default $option] "*option $option is required*"
    refused garbled$option [dict replace $default $option 25q] "*option $option*garbled number*"
    refused negative$option [dict replace $default $option -1m] "*option $option*positive*"
}
refused high_rail [dict replace $default -vrect 2.5] "*at most 1.8 V*"
refused wide_trip [dict replace $default -trip 90m] "*outside the trip bench's sweep*"
refused short_pair [list {*}$default -lpair 0.3u] "*below its minimum*"
refused no_pair_table [list {*}$default -lpair 3u] "*no table*elver-size lut -dev sg13_hv_pmos -l 3u*"
refused no_stage [list {*}$default -stage [file join $work absent.tcl]] "*no stage design point*"
refused unknown [list {*}$default -width 3] "*unknown option '-width'*"

# Refuse a trip under the floor and a falling trip past the sweep
#
# Both run the CTAT corners first, so each takes a few seconds.
refused below_floor [dict replace $default -trip 15m] "*below the weak-inversion floor of 1*mV at tt, 27 C*"
refused hysteresis_past_sweep [dict replace $default -hyst 110m] "*puts the falling trip at -8*mV, below the trip bench's sweep of -80 mV*"

# Refuse a hysteresis current at or above i_P2, and one of zero
#
# MPB feeds 0.53 uA and MB sinks 0.50 uA. MP1 left with 40 nA needs
# 0.51 uA of hysteresis current, past i_P2, and 1.06 uA needs none.
foreach {name current pattern} {
    past_ip2 40e-9  "*needs i_HYST = 510nA, at or above i_P2 = 500nA"
    none     1.06e-6 "*needs no hysteresis current at this trip"
} {
    check_error comp_hysteresis_$name {
        elver::comp::hysteresis_current {hyst 30e-3} 0.53e-6 0.50e-6 $current
    } $pattern
}
check comp_hysteresis_inside {
    expect_near [elver::comp::hysteresis_current {hyst 30e-3} 0.53e-6 0.50e-6 0.2e-6] 0.43e-6 1e-9
}

# Hold the CTAT current to V_EB over the drawn resistor
#
# The hand figure takes 260 ohm a square for rppd at tt and the run's own
# V_EB, so it checks the resistor count and the current that the sizing
# is built on, within 5% for the contacts at the segment ends.
set sizing [elver::sizing::read [file join $::root designs diode_comparator sizing.tcl]]
check comp_ctat_hand {
    set segments [elver::sizing::value $sizing RCTAT n]
    set squares [expr {[elver::sizing::value $sizing RCTAT l] / [elver::sizing::value $sizing RCTAT w]}]
    set resistance [expr {260.0 * $squares * $segments}]
    set run [elver::comp::ctat_currents $segments 0.5 2]
    set i0 [dict get $run tt ctat_i0]
    set hand [expr {[dict get $run tt ctat_veb] / $resistance}]
    puts [format "     I_0 %.1f nA, V_EB / R %.1f nA" [expr {$i0 * 1e9}] [expr {$hand * 1e9}]]
    expect {abs($i0 / $hand - 1) < 0.05}
    expect_near $i0 [elver::sizing::point $sizing i0] 1e-3
    expect {[dict get $run ff_cold ctat_i0] > [dict get $run tt ctat_i0] && [dict get $run tt ctat_i0] > [dict get $run ss_hot ctat_i0]} \
        "I_0 must fall from the fast cold corner to the slow hot one"
}

# Compare the predicted enabled current with the supply bench at tt
#
# The prediction sums the drawn branch ratios of I_0. The bench draws the
# larger of VSW at VRECT - 100 mV and + 100 mV, so it must agree within 10%.
check comp_iq_against_bench {
    set netlist [file join $::root build netlist diode_comparator.spice]
    if {![file exists $netlist]} {
        error "$netlist is missing (run make netlist)"
    }
    set bench [file join $::root designs diode_comparator benches supply.sp]
    set simulated [dict get [bench_values test_comp_supply $bench $netlist iq_enabled_ua] iq_enabled_ua]
    set predicted [expr {[elver::sizing::point $sizing iq] * 1e6}]
    puts [format "     predicted %.3f uA, simulated %.3f uA" $predicted $simulated]
    expect {abs($simulated / $predicted - 1) < 0.10}
}

# Compare the coil's release current with R_P from the stage budget
#
# R_P W is 9.27 kohm um at tt, so the falling trip over R_P of the drawn
# switch must agree with the report within 10%.
check comp_release_current_hand {
    set stage [elver::sizing::read [file join $::root designs receiver stage.tcl]]
    set resistance [expr {9.27e3 * 1e-6 / [elver::sizing::value $stage MP w]}]
    set fall [elver::sizing::point $sizing trip_fall]
    set design [dict create corners [dict create tt [dict create fall $fall]]]
    set tables [dict create p [elver::lut::load [file join $::tables sg13_hv_pmos_0.45u.lut]]]
    set switch [dict create w [elver::sizing::value $stage MP w]]
    set found [dict get [elver::comp::release_currents $design $tables $switch 1.8] corners tt release_coil]
    set hand [expr {$fall / $resistance}]
    puts [format "     %.3f mA, hand %.3f mA" [expr {$found * 1e3}] [expr {$hand * 1e3}]]
    expect {$found < 0 && abs($found / $hand - 1) < 0.10}
}
