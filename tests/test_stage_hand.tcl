# Stage hand calculation

set tool [file join $::root bin elver-size]
set tables [file join $::root tests cases lut]
set work [file join $::root build tests stage_hand]
file delete -force $work
file mkdir $work

# Read one grid value of a committed table straight from its rows
proc grid_value {path section column vgs} {
    set text [slurp $path]
    set start [string first "block tt 27 0 " $text]
    set offset [lindex [split [string range $text $start [string first \n $text $start]]] 4]
    set data [expr {[string first "\ndata\n" $text] + 6}]
    set rows [split [string range $text [expr {$data + $offset}] [expr {$data + $offset + 40000}]] \n]
    set heading [lsearch -glob $rows "$section *"]
    set position [lsearch -exact [lindex $rows $heading] $column]
    foreach row [lrange $rows [expr {$heading + 1}] end] {
        if {[llength $row] && abs([lindex $row 0] - $vgs) < 1e-9} {
            return [lindex $row [expr {$position - 1}]]
        }
    }
    error "no row at V_GS = $vgs in section $section of $path"
}

# Run the default point on the committed tables
set output [file join $work stage.tcl]
lassign [run_command $tool stage -f0 125k -q 29 -rs 9.66 -vemf 261m -vrect 1.8 -lut $tables -o $output] code stdout stderr
puts "stage_hand: exit $code[expr {$stderr eq "" ? "" : ", $stderr"}]"
set point [expr {$code == 0 ? [dict get [elver::sizing::read $output] point] : {}}]

proc figure {name} {
    global point
    if {![dict exists $point $name]} {
        error "the stage design point has no $name"
    }
    return [elver::units::parse [dict get $point $name]]
}

# Compare the coil figures with the hand calculation
#
# L_S = 29 x 9.66 / (2 pi 125k), delta i_L = 0.261 / (pi 125k L_S),
# P_EMF = 0.261^2 / (pi^2 125k L_S), tau_DE = L_S delta i_L / 1.8.
foreach {name expected tolerance} {
    ls    356.7e-6  0.001
    di    1.863e-3  0.001
    pemf  154.8e-6  0.001
    tde   369.2e-9  0.001
} {
    check stage_hand_$name {
        puts "stage_hand: $name [figure $name], by hand $expected"
        expect_near [figure $name] $expected $tolerance
    }
}

# Size the switches by hand from the grid values
#
# R W = 10 um / g_ds at V_GS = 1.8 V, V_DS = 0 and Q_G/W = Q_G(1.8 V) / 10 um.
# i_EN^2 = 3/8 delta i_L^2 and i_DE^2 = delta i_L^2 x 2 tau_DE f0 / 3.
set current 1.863e-3
set energizing [expr {3.0 / 8 * $current ** 2}]
set ramps [expr {$current ** 2 * 2 * 369.2e-9 * 125e3 / 3}]
foreach {device key a_factor} [list sg13_hv_nmos n [expr {2 * $energizing + $ramps}] sg13_hv_pmos p $ramps] {
    check stage_hand_w$key {
        set table [file join $tables ${device}_0.45u.lut]
        set resistance [expr {10e-6 / [grid_value $table points gds 1.8]}]
        set charge [expr {[grid_value $table charge qg 1.8] / 10e-6}]
        set a [expr {$resistance * $a_factor}]
        set b [expr {2 * $charge * 1.8 * 125e3}]
        set width [expr {sqrt($a / $b)}]
        puts "stage_hand: W_$key [figure w$key], by hand $width"
        expect_near [figure w$key] $width 0.002
        expect_near [figure pc_$key] [expr {sqrt($a * $b)}] 0.002
        expect_near [figure pg_$key] [expr {sqrt($a * $b)}] 0.002
    }
}

# Check eq. (9) by hand with a fixed bias power
check stage_hand_threshold {
    set inputs [dict create f0 125e3 q 29 rs 9.66 vemf 0.261 vrect 1.8 pbias 1e-6 length 0.45e-6 \
        twake 1e-6 tdelay 10e-9 vdiode 0.5]
    set values [elver::stage::table_values $tables 0.45e-6 tt 27 1.8]
    set design [elver::stage::design $inputs $values]
    set gate [expr {2 * 1.8 * ([dict get $values qn_w] * [dict get $design drawn_n] + [dict get $values qp_w] * [dict get $design drawn_p])}]
    set expected [expr {3.14159265358979 * sqrt(125e3 * 356.7e-6 * ($gate * 125e3 + 1e-6))}]
    puts "stage_hand: eq. (9) [elver::stage::threshold_eq9 $inputs $design], by hand $expected"
    expect_near [elver::stage::threshold_eq9 $inputs $design] $expected 0.001
}

# Check the RMS currents, the ESR loss and the bias power by hand
#
# i_EN = sqrt(3/8) delta i_L, i_DE = delta i_L sqrt(2 tau_DE f0 / 3),
# P_RS = R_S (i_EN^2 + i_DE^2), and two comparators of 2.12 uA at 1.8 V are
# enabled for 1 us + tau_DE once a period.
set inputs [dict create f0 125e3 q 29 rs 9.66 vemf 0.261 vrect 1.8 iq 2.12e-6 length 0.45e-6 \
    twake 1e-6 tdelay 10e-9 vdiode 0.5]
set handDesign [elver::stage::design $inputs [elver::stage::table_values $tables 0.45e-6 tt 27 1.8]]
foreach {name expected} [list \
    ien [expr {sqrt(3.0 / 8) * 1.863e-3}] \
    ide [expr {1.863e-3 * sqrt(2 * 369.2e-9 * 125e3 / 3)}] \
    prs [expr {9.66 * (3.0 / 8 * 1.863e-3 ** 2 + 1.863e-3 ** 2 * 2 * 369.2e-9 * 125e3 / 3)}]] {
    check stage_hand_$name {
        puts "stage_hand: $name [dict get $handDesign $name], by hand $expected"
        expect_near [dict get $handDesign $name] $expected 0.002
    }
}
check stage_hand_bias {
    set expected [expr {2 * 2.12e-6 * 1.8 * 125e3 * (1e-6 + 369.2e-9)}]
    puts "stage_hand: bias at 261 mV [elver::stage::Bias $inputs 0.261], by hand $expected"
    expect_near [elver::stage::Bias $inputs 0.261] $expected 0.002
}

# Check that the net power crosses zero at each threshold
#
# The net power is written out again here: EMF power less ESR and switch
# conduction at the drawn widths, body diodes for the delay, gate drive and
# bias.
proc hand_net {design vemf delay} {
    set ls 356.7e-6
    set di [expr {$vemf / (3.14159265358979 * 125e3 * $ls)}]
    set tde [expr {$ls * $di / 1.8}]
    set rn [expr {[dict get $design rn_w] / [dict get $design drawn_n]}]
    set rp [expr {[dict get $design rp_w] / [dict get $design drawn_p]}]
    set energizing [expr {3.0 / 8 * $di ** 2}]
    set ramps [expr {$di ** 2 * 2 * $tde * 125e3 / 3}]
    set gate [expr {2 * 1.8 * 125e3 * ([dict get $design qn_w] * [dict get $design drawn_n] + [dict get $design qp_w] * [dict get $design drawn_p])}]
    set bias [expr {2 * 2.12e-6 * 1.8 * 125e3 * (1e-6 + $tde)}]
    return [expr {$vemf ** 2 / (3.14159265358979 ** 2 * 125e3 * $ls)
        - (2 * $rn + 9.66) * $energizing - ($rn + $rp + 9.66) * $ramps
        - 2 * 125e3 * $delay * $di * 0.5 - $gate - $bias}]
}
foreach {name delay} {square 0 delay 10e-9} {
    check stage_hand_threshold_$name {
        set threshold [elver::stage::threshold $inputs $handDesign $delay]
        puts "stage_hand: threshold $name $threshold, net [hand_net $handDesign [expr {0.99 * $threshold}] $delay] W at 0.99 of it, [hand_net $handDesign [expr {1.01 * $threshold}] $delay] W at 1.01"
        expect {[hand_net $handDesign [expr {0.99 * $threshold}] $delay] < 0}
        expect {[hand_net $handDesign [expr {1.01 * $threshold}] $delay] > 0}
    }
}
