# Release and wake bench tests

set benches [file join $::root designs diode_comparator benches]
set cases [file join $::root tests cases]
set netlist [file join $::root build netlist diode_comparator.spice]
set release [file join $benches release.sp]
set wake [file join $benches wake.sp]

# Run a bench on a cell netlist in its own folder and return its figures
proc timing_figures {run bench cell names} {
    return [bench_values test_bench_timing_$run $bench $cell $names]
}

# Expect the wake reading to hold a known delay in its last bisection bracket
#
# The bracket is 15.625 ns wide and the reading is its upper end. The VSW
# step takes 1 ns, so 1 ns is allowed on either side.
proc expect_bracket {figures known} {
    set wake [dict get $figures wake_ns]
    if {$known > $wake + 1 || $known < $wake - 15.625 - 1} {
        error "wake_ns is $wake, its bracket does not hold $known"
    }
}

# Release bench on stand-ins with known delays
#
# The falling trips lie 0.05 mV off the sweep grid. The bench times the
# delay from the last asserted step, 0.5 ns before the ramp passes the true
# trip at 0.1 mV/ns, so a delay line of D reads D + 0.5 ns. The stand-ins
# flip their state within one 1 ns time step, hence the 1 ns tolerance.
foreach {cell trip delay} {
    release_90ns   -5.1  90.5
    release_110ns   5.0 110.5
    release_390ns  -5.1 390.5
    trip_window   -10.1   0.5
} {
    puts "release bench on $cell"
    check bench_timing_release_[regsub {^release_} $cell {}] {
        set figures [timing_figures release_$cell $release \
            [file join $cases $cell.spice] {release_trip_mv delay_off_ns}]
        expect_within $figures release_trip_mv $trip 0.01
        expect_within $figures delay_off_ns $delay 1.0
        expect {[dict get $figures delay_off_ns] > 0} "an instant release must not read negative"
    }
}

# Read the window as a bound where GATE does not rise in time
#
# release_late rises 2010 ns after its trip, past the 2 us window. The
# other two never release in the sweep or never assert at +80 mV.
foreach cell {release_late trip_never_releases trip_never_asserts} {
    puts "release bench on $cell"
    check bench_timing_release_bound_$cell {
        set figures [timing_figures release_$cell $release \
            [file join $cases $cell.spice] delay_off_ns]
        expect_within $figures delay_off_ns 2000 1e-9
    }
}

# Wake bench on stand-ins whose enable settles after a known time
#
# Before it settles, the 600 ns, 1200 ns and 7950 ns stand-ins trip at
# 10.05 mV, so the step to 5 mV below the settled trip fires and the bench
# must read not woken. The deaf stand-in holds GATE high until 600 ns, so a
# step up to 60 ns earlier still pulls GATE low in time and the bench reads
# 540 ns.
foreach {cell known} {
    wake_600ns       600
    wake_1200ns     1200
    wake_deaf_600ns  540
    wake_7950ns     7950
} {
    puts "wake bench on $cell"
    check bench_timing_wake_[regsub {^wake_} $cell {}] {
        set figures [timing_figures wake_$cell $wake \
            [file join $cases $cell.spice] {wake_trip_mv wake_ns}]
        expect_within $figures wake_trip_mv 20.1 0.01
        expect_bracket $figures $known
        expect {[dict get $figures wake_ns] < 8000} "a wake inside the range must not read the bound"
    }
}

# Read the top of the range where the block never wakes
#
# wake_never settles only after 10 us. trip_never_asserts has no rising
# trip below +80 mV and stops after the sweep.
foreach {cell trip} {
    wake_never         20.1
    trip_never_asserts 80.1
} {
    puts "wake bench on $cell"
    check bench_timing_wake_bound_$cell {
        set figures [timing_figures wake_$cell $wake \
            [file join $cases $cell.spice] {wake_trip_mv wake_ns}]
        expect_within $figures wake_trip_mv $trip 0.01
        expect_within $figures wake_ns 8000 1e-9
    }
}

# Fail on a missing and on a garbled cell netlist
foreach {name bench} [list release $release wake $wake] {
    puts "$name bench on a missing and a garbled cell"
    check_error bench_timing_${name}_missing_cell {
        timing_figures ${name}_missing_cell $bench [file join $cases no_such_cell.spice] \
            [expr {$name eq "release" ? "delay_off_ns" : "wake_ns"}]
    } "* in run */test_bench_timing_${name}_missing_cell"
    check_error bench_timing_${name}_garbled_cell {
        timing_figures ${name}_garbled_cell $bench [file join $cases timing_garbled.spice] \
            [expr {$name eq "release" ? "delay_off_ns" : "wake_ns"}]
    } "* in run */test_bench_timing_${name}_garbled_cell"
}

# Run both benches on the schematic
#
# Only the ranges are checked, because the block is still being sized.
puts "release and wake benches on the schematic"
check bench_timing_release_schematic {
    if {![file exists $netlist]} {
        error "$netlist is missing (run make netlist)"
    }
    set figures [timing_figures release_schematic $release $netlist {release_trip_mv delay_off_ns}]
    expect {abs([dict get $figures release_trip_mv]) < 80} "falling trip outside the sweep"
    expect {[dict get $figures delay_off_ns] > 0 && [dict get $figures delay_off_ns] <= 2000} \
        "delay outside the window"
}
check bench_timing_wake_schematic {
    if {![file exists $netlist]} {
        error "$netlist is missing (run make netlist)"
    }
    set figures [timing_figures wake_schematic $wake $netlist {wake_trip_mv wake_ns}]
    expect {abs([dict get $figures wake_trip_mv]) < 80} "rising trip outside the sweep"
    expect {[dict get $figures wake_ns] >= 15.625 && [dict get $figures wake_ns] <= 8000} \
        "wake outside the delay range"
}

# Read the enable charge of stand-ins just inside and just past the 5 pC row
#
# Each stand-in charges a capacitor to VRECT through 100 kohm once EN is
# high, so one enable draws C times 1.8 V and the steady current is only a
# 1 Pohm leak.
foreach {cell charge} {
    enable_4p9pc 4.9
    enable_5p1pc 5.1
} {
    puts "wake bench on $cell"
    check bench_timing_$cell {
        set figures [timing_figures $cell $wake [file join $cases $cell.spice] {enable_charge_pc wake_ns}]
        expect_within $figures enable_charge_pc $charge 0.01
        if {$charge < 5} {
            expect {[dict get $figures enable_charge_pc] <= 5} "a charge below 5 pC must meet the row"
        } else {
            expect {[dict get $figures enable_charge_pc] > 5} "a charge above 5 pC must fail the row"
        }
    }
}

# Credit nothing for a start below the steady current
#
# The stand-in draws nothing for 2 us and then 1 uA, so 2 pC less than the
# steady current over the window, which must read 0 and not -2 pC.
check bench_timing_enable_slow {
    set figures [timing_figures enable_slow $wake [file join $cases enable_slow.spice] {enable_charge_pc wake_ns}]
    expect_within $figures enable_charge_pc 0 0.01
}

# Read the bound where the supply current has not settled
#
# The stand-ins' current rises linearly, so that the mean of the eighth
# microsecond is 0.9% and 1.1% above that of the seventh.
foreach {cell settled} {
    enable_drift_0p9 1
    enable_drift_1p1 0
} {
    check bench_timing_$cell {
        set figures [timing_figures $cell $wake [file join $cases $cell.spice] {enable_charge_pc wake_ns}]
        if {$settled} {
            expect {[dict get $figures enable_charge_pc] < 1} "a settled current must not read the bound"
        } else {
            expect_within $figures enable_charge_pc 1000 1e-9
        }
    }
}

# Fail where the supply current is missing
#
# A copy of the wake bench names its supply Vsupply, so i(vrect) does not
# exist and ngspice stops the run.
check_error bench_timing_enable_no_supply {
    set deck [file join [elver::ngspice::folder test_bench_timing_enable_no_supply_deck] wake.sp]
    elver::cli::write_file $deck [string map {Vrect Vsupply} [slurp $wake]]
    timing_figures enable_no_supply $deck [file join $cases enable_4p9pc.spice] {enable_charge_pc wake_ns}
} "*in run */test_bench_timing_enable_no_supply"
