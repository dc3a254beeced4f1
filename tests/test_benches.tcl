# Signoff bench tests

set benches [file join $::root designs diode_comparator benches]
set cases [file join $::root tests cases]
set netlist [file join $::root build netlist diode_comparator.spice]

# Run a bench on a cell netlist in its own folder and return its figures
proc bench_figures {run bench cell names {seed ""}} {
    return [bench_values test_benches_$run $bench $cell $names $seed]
}

# Trip bench on stand-ins with known trips
#
# Every stand-in trip lies 0.05 mV off the sweep grid, so the bench must read
# the first 0.1 mV step past it (a rising trip at 20.05 mV reads 20.1 mV). The
# top cell releases and the bottom cell asserts within 3 mV of the sweep start,
# where the bench clamps its fine pass to the sweep end. Where GATE never
# releases, the falling trip reads the upper end of the sweep and the
# hysteresis is the rising trip + 80.
foreach {cell rise fall hysteresis} {
    trip_window          20.1 -10.1  30.2
    trip_above           30.8   5.2  25.6
    trip_top             79.1  78.9   0.2
    trip_bottom         -78.9 -79.1   0.2
    trip_never_releases  20.1 80.0 100.1
} {
    check bench_$cell {
        set figures [bench_figures $cell [file join $benches trip.sp] \
            [file join $cases $cell.spice] {trip_rise_mv trip_fall_mv hysteresis_mv}]
        expect_within $figures trip_rise_mv $rise 0.01
        expect_within $figures trip_fall_mv $fall 0.01
        expect_within $figures hysteresis_mv $hysteresis 0.01
    }
}

# Read the bound of a cell that never asserts
#
# GATE stays high, so the downward sweep reads released at +80 mV and the
# falling trip fails its spec (max 0 mV).
check bench_trip_never_asserts {
    set figures [bench_figures trip_never_asserts [file join $benches trip.sp] \
        [file join $cases trip_never_asserts.spice] {trip_rise_mv trip_fall_mv}]
    expect_within $figures trip_rise_mv 80.1 0.01
    expect_within $figures trip_fall_mv 80.0 0.01
}

# Supply bench on stand-ins with unequal currents
#
# Rleak draws 50 nA at 1.8 V. The enabled source draws 1.95 uA + 10 uA/V times
# 100 mV on the larger side and 1.95 uA - 1 uA on the other, so the larger
# total is 3.00 uA. Disabled, a 20 nA source at one end of VSW makes 70 nA
# against 50 nA.
foreach cell {supply_below supply_above} {
    check bench_$cell {
        set figures [bench_figures $cell [file join $benches supply.sp] \
            [file join $cases $cell.spice] {iq_enabled_ua iq_disabled_na}]
        expect_near [dict get $figures iq_enabled_ua] 3.00 0.01
        expect_near [dict get $figures iq_disabled_na] 70.0 0.01
    }
}

# Resolve 4 fA with the bench abstol
#
# The 815 um switch adds about 0.4 fA of solver residue at this level, so the
# check allows 20%.
check bench_supply_femto {
    set figures [bench_figures supply_femto [file join $benches supply.sp] \
        [file join $cases supply_femto.spice] {iq_enabled_ua iq_disabled_na}]
    expect_near [dict get $figures iq_enabled_ua] 1.00 0.01
    expect_near [dict get $figures iq_disabled_na] 4e-6 0.2
}

# Delay bench on stand-ins with a 20 mV and a 40 mV threshold
#
# VSW ramps at 0.1 V/ns, so GATE falls 0.2 ns and 0.4 ns after the crossing.
foreach {cell delay} {
    delay_20mv 0.2
    delay_40mv 0.4
} {
    check bench_$cell {
        set figures [bench_figures $cell [file join $benches delay.sp] \
            [file join $cases $cell.spice] delay_on_ns]
        expect_near [dict get $figures delay_on_ns] $delay 0.02
    }
}

# Void the trip run when GATE leaves the supply range
check_error bench_trip_gate_above {
    bench_figures trip_gate_above [file join $benches trip.sp] \
        [file join $cases trip_gate_above.spice] trip_rise_mv
} "* in run */test_benches_trip_gate_above"

# Fail on a GATE that never falls and on a missing cell netlist
check_error bench_delay_stuck {
    bench_figures delay_stuck [file join $benches delay.sp] \
        [file join $cases delay_stuck.spice] delay_on_ns
} "* in run */test_benches_delay_stuck"

check_error bench_missing_cell {
    bench_figures missing_cell [file join $benches delay.sp] \
        [file join $cases no_such_cell.spice] delay_on_ns
} "* in run */test_benches_missing_cell"

# Write the kit extremes of a sign-off corner into a bench deck
check bench_deck_corner_sections {
    set deck [elver::ngspice::bench_deck [file join $benches trip.sp] cell.spice \
        {ss -res wcs -cap wcs -hbt wcs} -40]
    foreach section {mos_ss res_wcs cap_wcs hbt_wcs} {
        expect {[string match "*.lib *$section\n*" $deck]} "no $section in the deck"
    }
    expect {[string match "*\n.temp -40\n*" $deck]} "no .temp -40 in the deck"
    expect {![string match "*_typ*" $deck]} "a typical section in the slow cold deck"
}

# Refuse a corner that the harness does not know
check_error bench_values_unknown_corner {
    bench_values test_benches_unknown_corner [file join $benches trip.sp] cell.spice trip_rise_mv "" hot
} "*unknown corner 'hot'*"

# Compare the trip bench with full 0.1 mV sweeps on the schematic
#
# The bench brackets each trip with a 4 mV walk and then reads it with a
# 0.1 mV walk over the last 8 mV. Both decks must read the same trips on the
# real netlist at tt, at the slow cold and at the fast hot corner, each with
# mismatch samples 1 to 3.
set trips {}
foreach corner {tt ss_cold ff_hot} {
    foreach seed {1 2 3} {
        check bench_trip_schematic_${corner}_seed$seed {
            if {![file exists $netlist]} {
                error "$netlist is missing (run make netlist)"
            }
            set names {trip_rise_mv trip_fall_mv}
            set bench [bench_values test_benches_trip_${corner}_seed$seed \
                [file join $benches trip.sp] $netlist $names $seed $corner]
            set full [bench_values test_benches_full_${corner}_seed$seed \
                [file join $cases trip_full_sweep.sp] $netlist $names $seed $corner]
            foreach name $names {
                expect_within $bench $name [dict get $full $name] 1e-6
            }
            if {$corner eq "tt"} {
                lappend trips [dict get $bench trip_rise_mv]/[dict get $bench trip_fall_mv]
            }
        }
    }
}

# Check that the seeds give different samples
check bench_trip_schematic_samples_differ {
    expect {[llength [lsort -unique $trips]] > 1} "seeds 1 to 3 read the same trips $trips"
}
