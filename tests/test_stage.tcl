# Stage command

set tool [file join $::root bin elver-size]
set tables [file join $::root tests cases lut]
set work [file join $::root build tests stage]
file delete -force $work
file mkdir $work
set default {-f0 125k -q 29 -rs 9.66 -vemf 261m -vrect 1.8}

# Pick the least loss of a sweep
#
# Widths rise by sqrt(2). The loss is a parabola in log W with its vertex
# between grid points, so the fit must return the vertex exactly.
set widths {}
foreach step {0 1 2 3 4 5 6 7 8} {
    lappend widths [expr {250e-6 * 2 ** ($step / 2.0)}]
}
proc parabola {widths vertex} {
    return [lmap width $widths {expr {3e-6 + 1e-6 * (log($width) - log($vertex)) ** 2}}]
}
foreach {name vertex} {inside_left 900e-6 inside_right 1100e-6} {
    check stage_minimum_$name {
        set least [elver::stage::minimum $widths [parabola $widths $vertex]]
        expect {[dict get $least bracketed]}
        expect_near [dict get $least width] $vertex 1e-9
        expect_near [dict get $least loss] 3e-6 1e-9
    }
}

# Move the vertex toward the lower neighbour, on each side in turn
#
# The least value is picked whichever order its neighbours come in, and of
# two equal least values the first is taken, with the vertex midway.
foreach {name losses index side} {
    right_lower {9 8 7 5 4 4.5 6 7 8}   4 right
    left_lower  {9 8 7 4.5 4 5 6 7 8}   4 left
    low_second  {9 8 7 6 5.5 4 4.1 7 8} 5 right
    low_first   {9 8 7 6 4.1 4 5.5 7 8} 5 left
    tie         {9 8 7 6 4 4 6 7 8}     4 middle
} {
    check stage_minimum_$name {
        set least [elver::stage::minimum $widths $losses]
        expect {[dict get $least bracketed]}
        expect_equal [dict get $least index] $index
        set here [lindex $widths $index]
        set width [dict get $least width]
        switch -- $side {
            right  {expect {$width > $here && $width < [lindex $widths $index+1]}}
            left   {expect {$width < $here && $width > [lindex $widths $index-1]}}
            middle {expect_near $width [expr {sqrt($here * [lindex $widths $index+1])}] 1e-9}
        }
    }
}

# Report a least loss at either end as not bracketed
foreach {name losses index} {
    lower_end {3 4 5 6 7 8 9 10 11}   0
    upper_end {11 10 9 8 7 6 5 4 3}   8
    near_end  {4 3 5 6 7 8 9 10 11}   1
    near_top  {11 10 9 8 7 6 5 3 4}   7
} {
    check stage_minimum_$name {
        set least [elver::stage::minimum $widths $losses]
        expect_equal [dict get $least index] $index
        expect_equal [dict get $least bracketed] [expr {$index in {0 8} ? 0 : 1}]
    }
}

# Refuse a garbled sweep
foreach {name sweep losses pattern} {
    short      {1 2}        {2 1}         "*at least three points*"
    uneven     {1 2 3}      {2 1}         "*one loss for each width*"
    word       {1 2 3}      {2 x 3}       "*not a pair of numbers*"
    nan        {1 2 3}      {2 NaN 3}     "*not a pair of numbers*"
    falling    {1 3 2}      {2 1 3}       "*widths must rise*"
    zero       {0 1 2}      {2 1 3}       "*not positive*"
} {
    check_error stage_minimum_$name {elver::stage::minimum $sweep $losses} $pattern
}

# Write nothing on a refused command line
proc refused {name arguments pattern} {
    global tool work tables
    check stage_refuses_$name {
        set output [file join $work refused_$name.tcl]
        lassign [run_command $tool stage {*}$arguments -lut $tables -o $output] code stdout stderr
        expect_failure [list $code $stdout $stderr] 2 $pattern
        expect {![file exists $output]} "the refused command wrote $output"
    }
}
foreach option {-f0 -q -rs -vemf -vrect} {
    set arguments [dict remove $default $option]
    refused missing$option $arguments "*option $option is required*"
    foreach value {0 -1} {
        refused [string map {- minus} "$option$value"] [dict replace $default $option $value] "*option $option*positive*"
    }
    refused garbled$option [dict replace $default $option 12x] "*option $option*garbled number*"
}
refused no_value [list {*}$default -l] "*option -l needs a value*"
refused unknown [list {*}$default -width 3] "*unknown option '-width'*"
refused high_rail [dict replace $default -vrect 2.5] "*at most 1.8 V*"
refused slow_drain [dict replace $default -vemf 3.1 -vrect 0.1] "*to drain into V_RECT, more than half a period*"
refused nokit_corner [list {*}$default -corner nokit] "*unknown corner 'nokit'*"
refused short [list {*}$default -l 0.3u] "*below its minimum*"
refused no_table [list {*}$default -l 0.5u] "*no table*elver-size lut -dev sg13_hv_nmos -l 0.5u*"

# Refuse a comparator design point without its current
check stage_refuses_no_iq {
    set sizing [file join $work no_iq.tcl]
    set channel [open $sizing w]
    puts $channel "point vrect 1.8"
    close $channel
    set output [file join $work no_iq_stage.tcl]
    lassign [run_command $tool stage {*}$default -lut $tables -sizing $sizing -o $output] code stdout stderr
    expect_failure [list $code $stdout $stderr] 2 "*has no iq, so give -pbias*"
    expect {![file exists $output]}
}

# Take a given bias power in place of the design point
check stage_pbias {
    set output [file join $work pbias.tcl]
    lassign [run_command $tool stage {*}$default -lut $tables -sizing [file join $work absent.tcl] -pbias 1u -o $output] code stdout stderr
    expect {$code == 0} $stderr
    expect {[string match "*P_BIAS         1 uW *-pbias*" $stdout]} "no P_BIAS row from -pbias"
    expect {[file exists $output]}
}

# Write the design point that the committed one holds
#
# The committed point was made from the full tables, so the first line
# differs by the -lut option of this run.
check stage_committed {
    set output [file join $work committed.tcl]
    lassign [run_command $tool stage {*}$default -lut $tables -o $output] code stdout stderr
    expect {$code == 0} $stderr
    set written [split [slurp $output] \n]
    expect_equal [lindex $written 0] "# elver-size stage design point, generated by 'elver-size stage $default -lut $tables', do not edit"
    expect_equal [lrange $written 1 end] [lrange [split [slurp [file join $::root designs receiver stage.tcl]] \n] 1 end]
}

# Order the three thresholds
#
# Conduction losses only add, and a longer body-diode time only adds, so
# each threshold must lie above the one before.
check stage_threshold_order {
    set inputs [dict create f0 125e3 q 29 rs 9.66 vemf 0.261 vrect 1.8 pbias 1e-6 length 0.45e-6 \
        twake 1e-6 tdelay 10e-9 vdiode 0.5]
    set design [elver::stage::design $inputs [elver::stage::table_values $tables 0.45e-6 tt 27 1.8]]
    set eq9 [elver::stage::threshold_eq9 $inputs $design]
    set square [elver::stage::threshold $inputs $design 0]
    set delay [elver::stage::threshold $inputs $design 10e-9]
    set late [elver::stage::threshold $inputs $design 60e-9]
    puts "stage: thresholds $eq9 $square $delay $late"
    expect {$eq9 < $square && $square < $delay && $delay < $late}
}

# Write the switch parameters for the benches
check stage_spice_params {
    set path [file join $::root designs receiver stage.tcl]
    set sizing [elver::sizing::read $path]
    set expected {}
    foreach {device key} {MP switch_p MN switch_n} {
        foreach field {w l ng} {
            lappend expected ${key}_$field=[dict get $sizing device $device $field]
        }
    }
    set coil {}
    foreach key {f0 rs ls} {
        lappend coil coil_$key=[dict get $sizing point $key]
    }
    expect_equal [elver::stage::spice_params $path] ".param [join $expected { }]\n.param [join $coil { }]"
}
check_error stage_spice_params_missing {
    elver::stage::spice_params [file join $work absent.tcl]
} "stage design point: *not found*"
set noSwitch [file join $work no_switch.tcl]
set channel [open $noSwitch w]
puts $channel "device MN w 1980u l 0.45u ng 198"
close $channel
check_error stage_spice_params_no_switch {elver::stage::spice_params $noSwitch} "*no key*"

# Stop the sweep with exit 1 when ngspice fails
check stage_check_ngspice_fails {
    set bin [fake_command [file join $work fake] ngspice {echo "Error: no such model"; exit 1}]
    set output [file join $work fails.tcl]
    set path $::env(PATH)
    set ::env(PATH) $bin:$path
    try {
        lassign [run_command $tool stage {*}$default -lut $tables -o $output -check -jobs 2] code stdout stderr
    } finally {
        set ::env(PATH) $path
    }
    expect_failure [list $code $stdout $stderr] 1 "*in run */build/runs/p*/stage_*"
}

# Count gate edges after the settling periods
#
# The clean file has one fall of each gate in each 4 us period. The double
# file adds a second fall of v(gpp) in its second period.
foreach {name file start expected} {
    clean       stage_gates_clean.txt  0       {{v(gpp) 2} {v(gpn) 2}}
    after_start stage_gates_clean.txt  2.5e-6  {{v(gpp) 1} {v(gpn) 2}}
    double      stage_gates_double.txt 0       {{v(gpp) 3} {v(gpn) 2}}
} {
    check stage_gate_edges_$name {
        expect_equal [elver::stage::gate_edges [file join $::root tests cases $file] $start 0.9] $expected
    }
}
foreach {name file pattern} {
    garbled  stage_gates_garbled.txt  "*line 3 holds 'nan'*"
    short    stage_gates_short.txt    "*line 3 holds 2 values, expected 3*"
    headless stage_gates_headless.txt "*does not start with a heading*"
    missing  stage_gates_absent.txt   "no gate waveforms*"
} {
    check_error stage_gate_edges_$name {
        elver::stage::gate_edges [file join $::root tests cases $file] 0 0.9
    } $pattern
}

# Judge synthetic sweeps around a prediction of 1000 um and 500 um
#
# Each loss is a parabola in log W with its vertex at the given ratio of the
# prediction, split evenly over conduction and gate drive of both switches.
proc synthetic {ratio_n ratio_p emf_ratio {edges {}}} {
    set design [dict create wn 1000e-6 wp 500e-6 pemf 100e-6]
    set points [dict create]
    set powers [dict create]
    set counts [dict create]
    set index 0
    foreach factor {0.25 0.353553 0.5 0.707107 1 1.414214 2 2.828427 4} {
        incr index
        foreach {swept wn wp} [list n [expr {1000e-6 * $factor}] 500e-6 p 1000e-6 [expr {500e-6 * $factor}]] {
            set name [expr {$factor == 1 ? "stage_centre" : "stage_w${swept}_$index"}]
            dict lappend points $swept $name
            dict set points width $name [list $wn $wp]
            set loss_n [expr {4e-6 + 1e-6 * log($wn / (1000e-6 * $ratio_n)) ** 2}]
            set loss_p [expr {2e-6 + 1e-6 * log($wp / (500e-6 * $ratio_p)) ** 2}]
            dict set powers $name [dict create \
                p_cond_np [expr {$loss_n / 4}] p_cond_nn [expr {$loss_n / 4}] \
                p_gate_np [expr {$loss_n / 4}] p_gate_nn [expr {$loss_n / 4}] \
                p_cond_pp [expr {$loss_p / 4}] p_cond_pn [expr {$loss_p / 4}] \
                p_gate_pp [expr {$loss_p / 4}] p_gate_pn [expr {$loss_p / 4}] \
                p_emf [expr {100e-6 * $emf_ratio}] p_rect 90e-6]
            dict set counts $name {{v(gnp) 2} {v(gnn) 2} {v(gpp) 2} {v(gpn) 2}}
        }
    }
    dict for {name pairs} $edges {
        dict set counts $name $pairs
    }
    return [elver::stage::judge $design $points $powers $counts]
}
foreach {name ratio_n ratio_p emf edges pattern} {
    centred      1.0   1.0   1.0    {} ""
    wide_inside  1.29  1.0   1.0    {} ""
    wide_outside 1.31  1.0   1.0    {} "W_N minimum at 1.310*"
    narrow_inside 1.0  0.71  1.0    {} ""
    narrow_outside 1.0 0.69  1.0    {} "W_P minimum at 0.690*"
    emf_high_inside 1.0 1.0  1.099  {} ""
    emf_high_outside 1.0 1.0 1.101  {} "P_EMF +10.1% from eq. (8)"
    emf_low_inside 1.0 1.0   0.901  {} ""
    emf_low_outside 1.0 1.0  0.899  {} "P_EMF -10.1% from eq. (8)"
    upper_end    5.0   1.0   1.0    {} "W_N minimum not bracketed: the least loss is at the upper end*"
    lower_end    1.0   0.2   1.0    {} "W_P minimum not bracketed: the least loss is at the lower end*"
    double_edge  1.0   1.0   1.0    {stage_wp_3 {{v(gnp) 2} {v(gnn) 2} {v(gpp) 3} {v(gpn) 2}}} "v(gpp) falls 3 times in 2 periods in run stage_wp_3"
    lost_edge    1.0   1.0   1.0    {stage_centre {{v(gnp) 1} {v(gnn) 2} {v(gpp) 2} {v(gpn) 2}}} "v(gnp) falls 1 times in 2 periods in run stage_centre"
} {
    check stage_judge_$name {
        set failures [dict get [synthetic $ratio_n $ratio_p $emf $edges] failures]
        if {$pattern eq ""} {
            expect_equal $failures {}
        } else {
            expect {[llength $failures] == 1} "failures: $failures"
            expect {[string match $pattern [lindex $failures 0]]} "failure '[lindex $failures 0]' does not match '$pattern'"
        }
    }
}

# Refuse a run without one of its powers
check_error stage_judge_missing {
    set design [dict create wn 1000e-6 wp 500e-6 pemf 100e-6]
    elver::stage::judge $design [dict create n stage_centre p stage_centre width {stage_centre {1e-3 5e-4}}] \
        [dict create stage_centre {p_emf 1e-4}] {}
} "*p_cond_np*"
