# Trip bench against a slow ramp

set trip [file join $::root designs diode_comparator benches trip.sp]
set ramp [file join $::root tests cases trip_ramp.sp]
set cases [file join $::root tests cases]
set netlist [file join $::root build netlist diode_comparator.spice]

# Run a deck on a cell netlist at tt, 27 C and return both trips
proc trip_figures {run bench cell} {
    return [bench_values test_trip_ramp_$run $bench $cell {trip_rise_mv trip_fall_mv}]
}

# Expect a run to fail and its log to hold a matching line
proc expect_run_failure {run bench cell pattern} {
    if {![catch {trip_figures $run $bench $cell} message]} {
        error "the run passed with $message"
    }
    if {![string match "* in run *test_trip_ramp_$run" $message]} {
        error "unexpected error '$message'"
    }
    set log [slurp [file join [elver::ngspice::folder_path test_trip_ramp_$run] ngspice.out]]
    if {![string match $pattern $log]} {
        error "the log of run $run has no line matching '$pattern'"
    }
}

# Return ramp minus DC for both trips, or raise if either is off by more than limit
proc trip_agreement {dc ramp {limit 0.5}} {
    set differences [dict create]
    set faults {}
    foreach name {trip_rise_mv trip_fall_mv} {
        foreach figures [list $dc $ramp] source {DC ramp} {
            if {![dict exists $figures $name]} {
                error "the $source figures have no $name"
            }
            if {![string is double -strict [dict get $figures $name]]} {
                error "the $source $name is '[dict get $figures $name]', not a number"
            }
        }
        set difference [expr {[dict get $ramp $name] - [dict get $dc $name]}]
        dict set differences $name $difference
        if {abs($difference) > $limit} {
            lappend faults [format "%s ramp %.3f mV against DC %.3f mV, off by %+.3f mV" \
                $name [dict get $ramp $name] [dict get $dc $name] $difference]
        }
    }
    if {[llength $faults]} {
        error "[join $faults {, }] (limit $limit mV)"
    }
    return $differences
}

# Print both readings and the direction of each difference
#
# The DC bench reads the first 0.1 mV step past each trip, so a ramp that
# lags reads ramp minus DC above -0.1 mV on the rising trip and below
# +0.1 mV on the falling trip.
proc report_trips {dc ramp} {
    set rise [expr {[dict get $ramp trip_rise_mv] - [dict get $dc trip_rise_mv]}]
    set fall [expr {[dict get $ramp trip_fall_mv] - [dict get $dc trip_fall_mv]}]
    puts [format "     DC rise %.3f mV, fall %.3f mV; ramp rise %.3f mV, fall %.3f mV" \
        [dict get $dc trip_rise_mv] [dict get $dc trip_fall_mv] \
        [dict get $ramp trip_rise_mv] [dict get $ramp trip_fall_mv]]
    puts [format "     ramp - DC: rise %+.3f mV (%s), fall %+.3f mV (%s)" \
        $rise [expr {$rise >= -0.1 ? "late, as a lag reads" : "early, against the lag"}] \
        $fall [expr {$fall <= 0.1 ? "late, as a lag reads" : "early, against the lag"}]]
    flush stdout
}

# Read the known trips of a fast stand-in
check ramp_trip_window {
    set figures [trip_figures trip_window $ramp [file join $cases trip_window.spice]]
    expect_within $figures trip_rise_mv 20.05 0.05
    expect_within $figures trip_fall_mv -10.05 0.05
}

# Read a 2 us lag late on both ramps
#
# VSW moves 0.16 V in 300 us, so the lag reads 2 us * 0.533 mV/us = 1.067 mV
# past each trip.
check ramp_lag_reads_late {
    set figures [trip_figures lag $ramp [file join $cases trip_ramp_lag.spice]]
    expect_within $figures trip_rise_mv 21.117 0.05
    expect_within $figures trip_fall_mv -11.117 0.05
}

# Fail the comparison on the lagging stand-in
check_error ramp_lag_comparison_fails {
    set cell [file join $cases trip_ramp_lag.spice]
    set dc [trip_figures lag_dc $trip $cell]
    set slow [trip_figures lag_ramp $ramp $cell]
    report_trips $dc $slow
    trip_agreement $dc $slow
} "trip_rise_mv ramp 21.1* against DC 20.100 mV, off by +1.0*, trip_fall_mv ramp -11.1* off by -1.0* (limit 0.5 mV)"

# Fail on a missing crossing and on a missing cell netlist
check ramp_never_releases {
    expect_run_failure never_releases $ramp [file join $cases trip_never_releases.spice] \
        "*GATE never rises through VRECT/2 on the downward ramp*"
}

check ramp_never_asserts {
    expect_run_failure never_asserts $ramp [file join $cases trip_never_asserts.spice] \
        "*GATE never falls through VRECT/2 on the upward ramp*"
}

check ramp_missing_cell {
    expect_run_failure missing_cell $ramp [file join $cases no_such_cell.spice] \
        "*Could not find include file*no_such_cell.spice*"
}

# Hold the 0.5 mV bound on both trips and in both directions
check ramp_agreement_inside {
    set dc {trip_rise_mv 22.8 trip_fall_mv -8.4}
    foreach rise {23.29 22.31} fall {-8.89 -7.91} {
        set differences [trip_agreement $dc [list trip_rise_mv $rise trip_fall_mv $fall]]
        expect_near [dict get $differences trip_rise_mv] [expr {$rise - 22.8}] 1e-9
        expect_near [dict get $differences trip_fall_mv] [expr {$fall + 8.4}] 1e-9
    }
}

foreach {name rise fall pattern} {
    rise_high 23.31 -8.4  "trip_rise_mv ramp 23.310 mV against DC 22.800 mV, off by +0.510 mV (limit 0.5 mV)"
    rise_low  22.29 -8.4  "trip_rise_mv ramp 22.290 mV against DC 22.800 mV, off by -0.510 mV (limit 0.5 mV)"
    fall_high 22.8  -7.89 "trip_fall_mv ramp -7.890 mV against DC -8.400 mV, off by +0.510 mV (limit 0.5 mV)"
    fall_low  22.8  -8.91 "trip_fall_mv ramp -8.910 mV against DC -8.400 mV, off by -0.510 mV (limit 0.5 mV)"
} {
    check_error ramp_agreement_$name {
        trip_agreement {trip_rise_mv 22.8 trip_fall_mv -8.4} [list trip_rise_mv $rise trip_fall_mv $fall]
    } $pattern
}

# Refuse a garbled or missing figure from either side
check_error ramp_agreement_garbled {
    trip_agreement {trip_rise_mv 22.8 trip_fall_mv -8.4} {trip_rise_mv 22.9 trip_fall_mv failed}
} "the ramp trip_fall_mv is 'failed', not a number"

check_error ramp_agreement_missing {
    trip_agreement {trip_rise_mv 22.8} {trip_rise_mv 22.9 trip_fall_mv -8.5}
} "the DC figures have no trip_fall_mv"

# Compare the DC trip bench with the ramp on the schematic
check trip_ramp_tt {
    if {![file exists $netlist]} {
        error "$netlist is missing (run make netlist)"
    }
    puts "     trip bench and 300 us ramp on [file tail $netlist] at tt, 27 C"
    flush stdout
    set dc [trip_figures schematic_dc $trip $netlist]
    set slow [trip_figures schematic_ramp $ramp $netlist]
    report_trips $dc $slow
    trip_agreement $dc $slow
}
