# Layout check

set script [file join $::root scripts check_layout.py]
set cases [file join $::root tests cases check_layout]
set work [file join $::root build tests check_layout]
set python [expr {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne "" ? $::env(PYTHON_EXE) : "python3"}]
set rules {pair_ring pair_fingers pair_centroid pair_dummies mirror_ring mirror_fingers mirror_dummies
    mirror_interdigitation}
file delete -force $work
file mkdir $work

# Run the check on a GDS
proc check_layout {gds} {
    return [run_command $::python $::script $gds]
}

# Expect an exit status, every rule once, and FAIL exactly for the rules given
# The first failing rule's line must match the pattern.
proc expect_rules {result code failing {pattern *}} {
    lassign $result exitcode out err
    if {$exitcode != $code} {
        error "exit $exitcode, expected $code (stderr '$err', stdout '$out')"
    }
    set verdicts [dict create]
    foreach line [split $out \n] {
        if {[regexp {^(PASS|FAIL) rule (\S+): } $line -> verdict rule]} {
            if {[dict exists $verdicts $rule]} {
                error "rule $rule printed twice"
            }
            dict set verdicts $rule [list $verdict $line]
        }
    }
    expect_equal [lsort [dict keys $verdicts]] [lsort $::rules]
    foreach rule $::rules {
        lassign [dict get $verdicts $rule] verdict line
        set wanted [expr {$rule in $failing ? "FAIL" : "PASS"}]
        if {$verdict ne $wanted} {
            error "expected $wanted for $rule, got '$line'"
        }
    }
    if {[llength $failing]} {
        set line [lindex [dict get $verdicts [lindex $failing 0]] 1]
        if {![string match $pattern $line]} {
            error "'$line' does not match '$pattern'"
        }
    }
}

# Write the layouts
check layout_generate {
    set result [run_command $python [file join $cases generate.py] $work]
    lassign $result code out err
    expect {$code == 0} "generate.py exited $code: $err"
    expect {[file size [file join $work good.gds]] > 0}
}

# Passing layouts, two with the pair's centroids exactly at the limit
foreach name {good centroid_x_limit centroid_y_limit} {
    check layout_$name {
        expect_rules [check_layout [file join $work $name.gds]] 0 {}
    }
}

# One fault each, just past its limit
foreach {name failing pattern} {
    pair_ring_gap {pair_ring} {*n-tap around the 12 fingers is open*}
    pair_ring_untied {pair_ring} {*closed n-tap ring around * has no contact}
    pair_ring_on_vsw {pair_ring} {*closed n-tap ring around * is not tied to VRECT alone}
    centroid_x {pair_centroid} {*differ by 0.0200 um in x and 0.0000 um in y*}
    centroid_y {pair_centroid} {*differ by 0.0000 um in x and 0.0200 um in y*}
    mp1_extra {pair_fingers pair_centroid} {*MP1 has 5 fingers and MP2 4}
    mp2_extra {pair_fingers pair_centroid} {*MP1 has 4 fingers and MP2 5}
    mp2_narrow {pair_fingers} {*finger widths differ, MP1 2.000 um and MP2 1.995, 2.000 um}
    pair_no_dummy {pair_dummies} {*row 1 (y 4.000 um) has no dummy at its right end}
    mirror_ring_gap {mirror_ring} {*p-tap around the 8 fingers is open*}
    mirror_no_dummy {mirror_dummies} {*row 1 (y -10.000 um) has no dummy at its left end}
    mirror_long {mirror_fingers} {*L 1.000, 1.005 um}
    mirror_clustered {mirror_interdigitation} {*(AA AA BB) puts units of one device side by side at 1 place,*force 0}
} {
    check layout_$name {
        expect_rules [check_layout [file join $work $name.gds]] 1 $failing $pattern
    }
}

# Layouts that cannot be read
check layout_missing {
    expect_failure [check_layout [file join $work none.gds]] 2 "check_layout: no GDS at *none.gds"
}

check layout_garbled {
    expect_failure [check_layout [file join $work garbled.gds]] 2 "check_layout: cannot read *garbled.gds: *"
}

check layout_no_nwell {
    expect_failure [check_layout [file join $work no_nwell.gds]] 2 "check_layout: *has no NWell layer (31/0)"
}

check layout_no_vsw {
    expect_failure [check_layout [file join $work no_vsw.gds]] 2 "check_layout: *has no VSW label on metal*"
}

check layout_no_mirror {
    expect_failure [check_layout [file join $work no_mirror.gds]] 2 "check_layout: cannot find MN1 and MN2: *"
}

# The block as built by make layout
check layout_block {
    set gds [file join $::root build gds diode_comparator.gds]
    expect {[file exists $gds]} "no $gds, run make layout first"
    expect_rules [check_layout $gds] 0 {}
}
