# Receiver bench against hand calculations

set benches [file join $::root designs diode_comparator benches]
set netlist [file join $::root build netlist diode_comparator.spice]
set stage [elver::sizing::read [file join $::root designs receiver stage.tcl]]

# Run the receiver once on the schematic at tt, 261 mV
set receiver_run ""
set receiver_figures {}
if {[catch {
    puts "receiver: running the bench on the schematic at tt"
    set receiver_figures [bench_values test_receiver_tt [file join $benches receiver.sp] $netlist \
        {efficiency_pct p_emf_uw p_esr_uw}]
    set receiver_run [elver::ngspice::folder_path test_receiver_tt]
} message]} {
    set receiver_error $message
}

# Mean of a waveform's square over its samples, trapezoid by trapezoid
proc mean_square {times values} {
    set sum 0.0
    foreach time0 [lrange $times 0 end-1] time1 [lrange $times 1 end] \
        value0 [lrange $values 0 end-1] value1 [lrange $values 1 end] {
        set sum [expr {$sum + 0.5 * ($value0 ** 2 + $value1 ** 2) * ($time1 - $time0)}]
    }
    return [expr {$sum / ([lindex $times end] - [lindex $times 0])}]
}

# Read the waveform file and window of a receiver run
proc receiver_waves {folder} {
    set events [file join $::root scripts receiver_events.tcl]
    namespace eval :: [list source $events]
    set waves [receiver_events::read_waves [file join $folder receiver.txt]]
    set window [receiver_events::read_window [file join $folder window.txt]]
    return [list $waves $window]
}

# Hold the ESR loss to R_S times the square of the RMS coil current
#
# Both come from the same run. The samples inside the window are taken, and
# the first of them lies within one time step (under 2 ns) of the window's
# start, which moves the mean square far less than the 1% allowed.
check receiver_esr_rms {
    if {$receiver_run eq ""} {
        error "the receiver run failed: $receiver_error"
    }
    lassign [receiver_waves $receiver_run] waves window
    set times [dict get $waves time]
    set current [dict get $waves i(vcoil)]
    set from [dict get $window from]
    set to [dict get $window to]
    set kept_times {}
    set kept_current {}
    foreach time $times value $current {
        if {$time >= $from - 1e-15 && $time <= $to + 1e-15} {
            lappend kept_times $time
            lappend kept_current $value
        }
    }
    set square [mean_square $kept_times $kept_current]
    set hand [expr {[elver::sizing::point $stage rs] * $square * 1e6}]
    puts "receiver: ESR loss [format %.4g [dict get $receiver_figures p_esr_uw]] uW, R_S i_rms^2 [format %.4g $hand] uW"
    expect_near [dict get $receiver_figures p_esr_uw] $hand 0.01
}

# Hold P_EMF to eq. (8) times (1 + 2 i_r / delta i_L)
#
# i_r is the reverse coil current at release, the mean of the printed
# lowest and highest. The formula leaves out the EMF's work while the NMOS
# switch is open after the EMF's zero crossing, about 0.8 us on the
# schematic at tt, so the figure is held within 25%. A factor of 2 on either
# side or a release current of the wrong sign still fails.
check receiver_pemf_release {
    if {$receiver_run eq ""} {
        error "the receiver run failed: $receiver_error"
    }
    set result [run_command tclsh [file join $::root scripts receiver_events.tcl] $receiver_run]
    lassign $result code output errors
    if {$code != 0} {
        error "receiver_events exited $code: $errors"
    }
    set releases [join [lsearch -all -inline -regexp [split $output \n] {^release_ma_}] \n]
    set events [elver::ngspice::values $releases {release_ma_min release_ma_max}]
    set reverse [expr {-0.5 * ([dict get $events release_ma_min] + [dict get $events release_ma_max]) * 1e-3}]
    set swing [elver::sizing::point $stage di]
    set hand [expr {[elver::sizing::point $stage pemf] * (1 + 2 * $reverse / $swing) * 1e6}]
    puts "receiver: P_EMF [format %.4g [dict get $receiver_figures p_emf_uw]] uW, eq. (8) with i_r = [format %.4g [expr {$reverse * 1e3}]] mA gives [format %.4g $hand] uW"
    expect_near [dict get $receiver_figures p_emf_uw] $hand 0.25
}

# Close the energy balance of the same run
#
# P_EMF less the power into VRECT, the loss parts, the blocks' supply and
# the coil's stored energy leaves only what no part names.
check receiver_balance {
    if {$receiver_run eq ""} {
        error "the receiver run failed: $receiver_error"
    }
    set output [slurp [file join $receiver_run ngspice.out]]
    set figures [elver::ngspice::values $output {p_emf_uw p_rest_uw}]
    expect {abs([dict get $figures p_rest_uw]) < 0.01 * [dict get $figures p_emf_uw]}
}
