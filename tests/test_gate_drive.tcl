# Gate-drive power tests

set frequency 125e3
set drive 1.8
set deck [file join $::root tests cases gate_drive.sp]
set tables [file join $::root tests cases lut]

# Run the gate-drive deck at tt, 27 C and return its folder and output
proc gate_drive_run {run params} {
    global deck frequency

    # Read the deck
    set channel [open $deck r]
    set lines [split [string trimright [read $channel]] \n]
    close $channel

    # Put the models and the case after its title
    set text [list [lindex $lines 0]]
    lappend text {*}[elver::kit::includes tt] ".temp 27"
    lappend params period [expr {1.0 / $frequency}]
    dict for {name value} $params {
        lappend text ".param $name=$value"
    }
    lappend text {*}[lrange $lines 1 end]

    # Write and run it
    set folder [elver::ngspice::folder test_gate_drive_$run]
    set channel [open [file join $folder deck.sp] w]
    puts $channel [join $text \n]
    close $channel
    return [list $folder [elver::ngspice::run $folder deck.sp]]
}

# Read the drive power
proc gate_drive_power {output {folder ""}} {
    return [dict get [elver::ngspice::values $output {gate_power_w} $folder] gate_power_w]
}

# Predict Q_G * V * f from a device table
proc gate_drive_predict {device width} {
    global tables frequency drive
    set table [elver::lut::load [file join $tables ${device}_0.45u.lut]]
    set charge [elver::lut::gate_charge $table [list corner tt temp 27 vgs $drive vsb 0 w $width]]
    return [expr {$charge * $drive * $frequency}]
}

# Print a reading against its prediction
proc gate_drive_report {what simulated predicted} {
    puts [format "     %s: %.4g uW simulated, Q_G*V*f %.4g uW, ratio %.3f" \
        $what [expr {$simulated * 1e6}] [expr {$predicted * 1e6}] [expr {$simulated / $predicted}]]
}

# Compare inverter drive with the table prediction
#
# The NMOS reads 0.924 of the prediction and the PMOS 1.044. The inverter adds
# about 4% from its own drain junctions and crowbar current, but the kit model
# gives the 200-finger NMOS 11.5% less gate charge than 200 of the 10 um
# table device, so the NMOS lands below 1. The 12% bound keeps both readings
# with margin and still fails a C_gg*V*V*f prediction, which misses them by
# 28% (NMOS) and 18% (PMOS).
foreach {case device width fingers pmos} {
    nmos sg13_hv_nmos 2000e-6 200 0
    pmos sg13_hv_pmos 840e-6  84  1
} {
    check gate_drive_$case {
        lassign [gate_drive_run $case [list width $width fingers $fingers pmos $pmos ideal 0]] folder output
        set simulated [gate_drive_power $output $folder]
        set predicted [gate_drive_predict $device $width]
        gate_drive_report "$device [expr {round($width * 1e6)}] um" $simulated $predicted
        expect_near $simulated $predicted 0.12
    }
}

# Drive the NMOS gate from an ideal pulse source
#
# The source takes back most of the charge on the falling edge, so its net
# power reads 0.15 of Q_G*V*f with 2 ns edges and 20 ns steps (0.14 with
# 5 ns steps).
check gate_drive_ideal {
    lassign [gate_drive_run ideal {width 2000e-6 fingers 200 pmos 0 ideal 1}] folder output
    set simulated [gate_drive_power $output $folder]
    set predicted [gate_drive_predict sg13_hv_nmos 2000e-6]
    gate_drive_report "ideal source on sg13_hv_nmos 2000 um" $simulated $predicted
    expect {$simulated < 0.5 * $predicted} "ideal source power is not below half of Q_G*V*f"
}

# Refuse output without a power value
check_error gate_drive_missing {
    gate_drive_power " meas tran gate_power_w avg power from=  8.000000e-06 to=  3.200000e-05 failed!\n"
} "no value of gate_power_w"

check_error gate_drive_garbled {
    gate_drive_power "gate_power_w        =  nan\n"
} "value of gate_power_w is 'nan'"
