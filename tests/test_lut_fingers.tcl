# Table scaling to many fingers

set cases [file join $::root tests cases lut]
set point {corner tt temp 27 vgs 1.8 vsb 0}

# List the receiver switches, drawn in fingers of 10 um
set switches {
    nmos {device sg13_hv_nmos w 1980e-6 ng 198}
    pmos {device sg13_hv_pmos w 830e-6 ng 83}
}

# Write a deck into its run folder
proc write_deck {folder lines} {
    set channel [open [file join $folder deck.sp] w]
    fconfigure $channel -translation lf
    puts $channel [join $lines \n]
    close $channel
}

# Place one switch on its four nodes
proc switch_line {switch nodes} {
    return "XM1 $nodes [dict get $switch device] w=[dict get $switch w] l=0.45u ng=[dict get $switch ng]"
}

# Start a deck with the tt models at 27 C
proc deck_head {title} {
    return [list "* $title" {*}[elver::kit::includes tt] ".temp 27"]
}

# Run a deck in its own folder and return one printed value
proc direct_value {case lines name} {
    set folder [elver::ngspice::folder test_lut_fingers_$case]
    write_deck $folder $lines
    return [dict get [elver::ngspice::values [elver::ngspice::run $folder deck.sp] $name $folder] $name]
}

# Print both figures and their ratio, then hold the ratio to a bound
proc compare {what unit scale direct table bound} {
    set ratio [expr {$table / $direct}]
    puts [format "     %s: %.4g %s by ngspice, %.4g %s from the table, table/ngspice %.4f" \
        $what [expr {$direct * $scale}] $unit [expr {$table * $scale}] $unit $ratio]
    expect {abs($ratio - 1) <= $bound} "$what from the table is off by [format %+.2f%% [expr {($ratio - 1) * 100}]]"
}

# Compare the gate charge at 1.8 V with a transient of the gate current
#
# The gate is ramped over 1 us with drain, source and bulk held together,
# so the integral of the gate current is Q_G at V_DS = 0.
foreach {kind switch} $switches {
    check lut_fingers_charge_$kind {
        set device [dict get $switch device]
        set lines [deck_head "gate charge of $device ng=[dict get $switch ng]"]
        if {$kind eq "nmos"} {
            lappend lines [switch_line $switch "0 g 0 0"] "Vg g 0 pwl(0 0 1u 1.8)" .control "tran 1n 1u" \
                "let ig = -i(Vg)"
        } else {
            lappend lines [switch_line $switch "s g s s"] "Vs s 0 1.8" "Vg g 0 pwl(0 1.8 1u 0)" .control "tran 1n 1u" \
                "let ig = i(Vg)"
        }
        lappend lines "meas tran qg integ ig from=0 to=1u" .endc .end

        # Run the ramp and scale the table
        set direct [direct_value charge_$kind $lines qg]
        set table [elver::lut::load [file join $cases ${device}_0.45u.lut]]
        set scaled [elver::lut::gate_charge $table [dict replace $point w [dict get $switch w]]]
        compare "Q_G(1.8 V) of $device ng=[dict get $switch ng]" pC 1e12 $direct $scaled 0.02
    }
}

# Compare g_ds at V_DS = 0 with drain steps of plus and minus 1 mV
#
# Two copies share the gate, so the difference of their drain currents
# over 2 mV is the slope through V_DS = 0.
foreach {kind switch} $switches {
    check lut_fingers_conductance_$kind {
        set device [dict get $switch device]
        set lines [deck_head "drain conductance of $device ng=[dict get $switch ng]"]
        if {$kind eq "nmos"} {
            lappend lines [switch_line $switch "dp g 0 0"] [string map {XM1 XM2} [switch_line $switch "dm g 0 0"]] \
                "Vg g 0 1.8" "Vdp dp 0 1m" "Vdm dm 0 -1m" .control op \
                "let gds = (i(Vdm) - i(Vdp)) / 2e-3"
        } else {
            lappend lines [switch_line $switch "dp g s s"] [string map {XM1 XM2} [switch_line $switch "dm g s s"]] \
                "Vs s 0 1.8" "Vg g 0 0" "Vdp s dp 1m" "Vdm s dm -1m" .control op \
                "let gds = (i(Vdm) - i(Vdp)) / 2e-3"
        }
        lappend lines "print gds" .endc .end

        # Run the steps and scale the table
        set direct [direct_value conductance_$kind $lines gds]
        set table [elver::lut::load [file join $cases ${device}_0.45u.lut]]
        set scaled [elver::lut::value $table gds [dict replace $point vds 0 w [dict get $switch w]]]
        compare "g_ds at V_DS = 0 of $device ng=[dict get $switch ng]" S 1 $direct $scaled 0.02
    }
}
