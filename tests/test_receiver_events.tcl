# Receiver event figures

set script [file join $::root scripts receiver_events.tcl]
set cases [file join $::root tests cases receiver_events]
set work [file join $::root build tests receiver_events]
file delete -force $work
file mkdir $work
source $script

# Copy a stand-in and a window into a run folder and run the script on it
#
# An empty file name leaves that file out of the folder.
proc run_events {name waves window {command {}}} {
    set folder [file join $::work $name]
    file mkdir $folder
    foreach source [list $waves $window] target {receiver.txt window.txt} {
        if {$source ne ""} {
            file copy -force [file join $::cases $source] [file join $folder $target]
        }
    }
    if {![llength $command]} {
        set command [list [info nameofexecutable] $::script $folder]
    }
    return [run_command $command]
}

# Split stdout into name value pairs, refusing any other line
proc printed {stdout} {
    set pairs {}
    foreach line [split [string trimright $stdout \n] \n] {
        if {$line eq ""} {
            continue
        }
        if {![regexp {^([a-z_]+) = (\S+)$} $line -> name value]} {
            error "stdout line '$line' is not a figure"
        }
        lappend pairs $name $value
    }
    return $pairs
}

# Expect a clean exit with these counts and release extremes in mA
#
# The times from the zero crossings to GATE rising follow, in ns, and are
# compared only where they are given.
proc expect_figures {result falls periods least most {after {}}} {
    lassign $result code stdout stderr
    if {$code != 0} {
        error "exit $code (stderr '$stderr')"
    }
    set pairs [printed $stdout]
    set count [expr {2 * ([llength $falls] + 4)}]
    set head [lrange $pairs 0 $count-1]
    set names [concat [lrepeat [llength $falls] gate_falls] gate_falls_max periods release_ma_min release_ma_max]
    expect_equal [lmap {name value} $head {set name}] $names
    expect_equal [lmap {name value} [lrange $head 0 end-8] {set value}] $falls
    expect_equal [lindex $head end-6] [tcl::mathfunc::max {*}$falls]
    expect_equal [lindex $head end-4] $periods
    expect_near [lindex $head end-2] $least 1e-6
    expect_near [lindex $head end] $most 1e-6

    # Check the release times after the zero crossings
    set tail [lrange $pairs $count end]
    set times [lmap {name value} [lrange $tail 0 end-2] {set value}]
    expect_equal [lmap {name value} $tail {set name}] [concat [lrepeat [llength $times] release_after_zero_ns] release_after_zero_ns_max]
    expect_near [lindex $tail end] [tcl::mathfunc::max {*}$times] 1e-9
    if {[llength $after]} {
        expect_equal [llength $times] [llength $after]
        foreach found $times wanted $after {
            expect_near $found $wanted 1e-6
        }
    }
}

# Expect exit 1 with nothing on stdout and the reason as the last stderr line
proc expect_refused {result pattern {stdout ""}} {
    lassign $result code out err
    if {$code != 1} {
        error "exit $code, expected 1 (stderr '$err')"
    }
    expect_equal $out $stdout
    set lines [split [string trimright $err \n] \n]
    set reasons [lsearch -all -inline $lines "receiver_events: *"]
    if {[llength $reasons] != 1 || [lindex $lines end] ne [lindex $reasons 0]} {
        error "stderr does not end in exactly one reason: '$err'"
    }
    if {![string match "receiver_events: $pattern" [lindex $reasons 0]]} {
        error "reason '[lindex $reasons 0]' does not match '$pattern'"
    }
}

# Crossings, interpolation and open-ended stretches
check receiver_events_crossings_at_half {
    expect_equal [receiver_events::crossings {0 1 2 3} {1.8 0.9 0 1.8} 0.9] {{fall 1.0} {rise 2.5}}
}

check receiver_events_value_at {
    expect_near [receiver_events::value_at {0 1 3} {0 2 6} 2.0] 4.0
    expect_near [receiver_events::value_at {0 1 3} {0 2 6} 3.0] 6.0
}

check receiver_events_periods_open_ends {
    expect_equal [receiver_events::periods {0 1 2 3 4} {0 1.8 0 1.8 0} 0.9 -1e9 1e9] {{1.5 2.5}}
}

# Run on stand-ins with four periods, print order p at 2 and 6 us, n at 4 and 8 us
#
# Each NMOS gate is below 0.9 V from 0.1 to 1.3 us into its slot. GATE falls
# at 0.3 us and rises from 0 to 1.2 V between the rows at 1.0 and 1.2 us, so
# it crosses 0.9 V three quarters of the way. The forward current falls
# from r + 0.3 to r - 0.1 mA over those rows, so the release reads r mA.
# The releases r are 0.5, -0.2, 0.3 and 0.1 mA in print order.
check receiver_events_single {
    expect_figures [run_events single single.txt window.txt] {1 1 1 1} 4 -0.2 0.5
}

check receiver_events_extra_column {
    expect_figures [run_events extra_column extra_column.txt window.txt] {1 1 1 1} 4 -0.2 0.5
}

check receiver_events_signoff_dir {
    set folder [file join $work signoff_dir]
    set command [list env SIGNOFF_DIR=$folder [info nameofexecutable] $script]
    expect_figures [run_events signoff_dir single.txt window.txt $command] {1 1 1 1} 4 -0.2 0.5
}

# Count a second GATE fall on side p, then on side n only
#
# GATE rises from 0.4 to 0.7 us and falls again before 1.0 us, so the release
# is still the rise at 1.15 us.
check receiver_events_double_p {
    expect_figures [run_events double_p double_p.txt window.txt] {1 2 1 1} 4 -0.2 0.5
}

check receiver_events_double_n {
    expect_figures [run_events double_n double_n.txt window.txt] {1 1 2 1} 4 -0.2 0.5
}

# Pick the release extremes with the lowest first and with the highest first
check receiver_events_release_up {
    expect_figures [run_events release_up release_up.txt window.txt] {1 1 1 1} 4 -0.2 0.5
}

check receiver_events_release_down {
    expect_figures [run_events release_down release_down.txt window.txt] {1 1 1 1} 4 -0.2 0.5
}

# Leave out the periods that cross the window bounds
#
# The side p period from 0.6 us begins before 1 us and the side n period
# from 9.7 us ends after 10 us. Both have two GATE falls and releases of
# +5 and -5 mA, which would show in every figure. The four periods inside
# release at 0.5, 0.4, 0.3 and 0.2 mA.
check receiver_events_outside {
    expect_figures [run_events outside outside.txt window.txt] {1 1 1 1} 4 0.2 0.5
}

# Keep the periods that begin at from and end at to exactly
#
# The NMOS gate of side p sits at 0.9 V at 2.2 us and that of side n at
# 9.2 us, which are the window bounds.
check receiver_events_window_edges {
    expect_figures [run_events window_edges edges.txt window_edges.txt] {1 1 1 1} 4 -0.2 0.5
}

# Print 0 for a period in which GATE never falls, which has no release
check receiver_events_no_fall {
    expect_figures [run_events no_fall no_fall.txt window.txt] {1 0 1 1} 4 0.1 0.5
}

# Count a sample exactly at 0.9 V once
#
# GATE of side p passes 0.9 V on a row as it falls. GATE of side n reaches
# 0.9 V on the row at 5.2 us as it rises, where the forward current is
# 0.8 mA, the largest release.
check receiver_events_at_half {
    expect_figures [run_events at_half at_half.txt window.txt] {1 1 1 1} 4 -0.2 0.8
}

# Time the release from the coil current's zero crossing
#
# In the stand-ins the forward current falls at 2 mA/us, so a release at r mA
# lies -r/2 us after the crossing. Side p's periods print ahead of side n's.
check receiver_events_after_249 {
    expect_figures [run_events after_249 after_249.txt window.txt] {1 1 1 1} 4 -0.498 0.1 {100 50 249 -50}
}

check receiver_events_after_251 {
    expect_figures [run_events after_251 after_251.txt window.txt] {1 1 1 1} 4 -0.502 0.1 {100 50 251 -50}
}

check receiver_events_after_first {
    expect_figures [run_events after_first after_first.txt window.txt] {1 1 1 1} 4 -0.502 0.1 {251 50 100 -50}
}

# Leave out a period whose current never crosses zero
#
# The release at 0.5 mA would cross 1.4 us into its slot, after the NMOS
# switch has closed at 1.3 us. The release at 0.3 mA crosses at 1.3 us
# exactly, which still counts.
check receiver_events_after_no_crossing {
    expect_figures [run_events after_no_crossing single.txt window.txt] {1 1 1 1} 4 -0.2 0.5 {100 -150 -50}
}

# Stop when the current crosses zero in no period, or in a period without a release
check receiver_events_after_never {
    set expected "gate_falls = 1\ngate_falls = 1\ngate_falls = 1\ngate_falls = 1\ngate_falls_max = 1\nperiods = 4\nrelease_ma_min = 0.5\nrelease_ma_max = 0.8\n"
    expect_refused [run_events after_never after_never.txt window.txt] "*crosses zero in none of the 4 periods*" $expected
}

check receiver_events_after_unreleased {
    set result [run_events after_unreleased after_unreleased.txt window.txt]
    expect_refused $result "GATE never rises in 1 of the 4 periods in which the coil current crosses zero" [lindex $result 1]
    expect {[string match "*release_after_zero_ns = -150*" [lindex $result 1]]} "stdout: [lindex $result 1]"
}

# Print the counts and stop when GATE rises in no period
check receiver_events_no_release {
    set expected "gate_falls = 1\ngate_falls = 1\ngate_falls = 1\ngate_falls = 1\ngate_falls_max = 1\nperiods = 4\n"
    expect_refused [run_events no_release no_release.txt window.txt] "*no release*" $expected
}

# Refuse a missing folder or file
check receiver_events_no_folder {
    set command [list env -u SIGNOFF_DIR [info nameofexecutable] $script]
    expect_refused [run_events no_folder single.txt window.txt $command] "*SIGNOFF_DIR*"
}

check receiver_events_no_waves {
    expect_refused [run_events no_waves "" window.txt] "cannot read */no_waves/receiver.txt"
}

check receiver_events_no_window {
    expect_refused [run_events no_window single.txt ""] "cannot read */no_window/window.txt"
}

# Refuse broken waveforms
foreach {name file pattern} {
    no_column    no_column.txt    "*has no column i(vcoil)"
    twice_column twice_column.txt "*has column v(gnp) twice"
    garbled      garbled.txt      "*line 8 has '1.8e-0.1', which is not a number"
    nan          nan.txt          "*line 8 has 'nan', which is not a number"
    short_row    short_row.txt    "*line 9 has 5 fields, expected 6"
    time_back    time_back.txt    "*line 10 has time 3.0*e-06, not above 3.0*e-06"
    one_row      one_row.txt      "*holds fewer than two rows"
} {
    check receiver_events_$name {
        expect_refused [run_events $name $file window.txt] $pattern
    }
}

# Refuse broken windows
foreach {name file pattern} {
    window_no_half  window_no_half.txt  "*does not give half"
    window_twice    window_twice.txt    "*gives from twice"
    window_reversed window_reversed.txt "*not above from*"
    window_garbled  window_garbled.txt  "*gives half as '0.9V', which is not a number"
} {
    check receiver_events_$name {
        expect_refused [run_events $name single.txt $file] $pattern
    }
}

# Refuse a side without a complete period inside the window
check receiver_events_no_period {
    expect_refused [run_events no_period no_period.txt window.txt] "no complete de-energizing period of side n *"
}
