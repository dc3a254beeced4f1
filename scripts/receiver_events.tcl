# Receiver bench events
package require Tcl 8.6

namespace eval receiver_events {
    variable columns {time v(gatep) v(gaten) v(gnp) v(gnn) i(vcoil)}

    # NMOS gate, GATE and the sign of the forward coil current of each side
    variable sides {
        p {v(gnp) v(gatep) 1}
        n {v(gnn) v(gaten) -1}
    }
}

# Read a whole file or raise an error naming it
proc receiver_events::slurp {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read $path"
    }
    if {[catch {open $path r} channel]} {
        error "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Accept a finite number only
#
# Tcl takes nan and inf as doubles, and ngspice prints them when a run
# goes wrong, so they are refused here too.
proc receiver_events::numeric {text} {
    if {![string is double -strict $text]} {
        return 0
    }
    return [expr {![catch {expr {double($text)}} value] && abs($value) < Inf}]
}

# Read the waveforms as a dict of columns
proc receiver_events::read_waves {path} {
    variable columns
    set lines [split [slurp $path] \n]

    # Find the columns by name, past the comment lines of a stand-in
    set number 0
    set header {}
    foreach line $lines {
        incr number
        if {[string index [string trim $line] 0] eq "#"} {
            continue
        }
        if {[string trim $line] ne ""} {
            set header [regexp -all -inline {\S+} $line]
            break
        }
    }
    if {![llength $header]} {
        error "$path is empty"
    }
    set where [dict create]
    foreach name $columns {
        set found [lsearch -all -exact $header $name]
        if {[llength $found] == 0} {
            error "$path has no column $name"
        }
        if {[llength $found] > 1} {
            error "$path has column $name twice"
        }
        dict set where $name [lindex $found 0]
    }

    # Check and collect every row
    set waves [dict create]
    foreach name $columns {
        dict set waves $name {}
    }
    set rows 0
    set last {}
    foreach line [lrange $lines $number end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }
        if {[llength $fields] != [llength $header]} {
            error "$path line $number has [llength $fields] fields, expected [llength $header]"
        }
        foreach field $fields {
            if {![numeric $field]} {
                error "$path line $number has '$field', which is not a number"
            }
        }
        set time [lindex $fields [dict get $where time]]
        if {$last ne "" && $time <= $last} {
            error "$path line $number has time $time, not above $last"
        }
        set last $time
        foreach name $columns {
            dict lappend waves $name [lindex $fields [dict get $where $name]]
        }
        incr rows
    }
    if {$rows < 2} {
        error "$path holds fewer than two rows"
    }
    return $waves
}

# Read the measured window as a dict of from, to and half
proc receiver_events::read_window {path} {
    set window [dict create]
    set number 0
    foreach line [split [slurp $path] \n] {
        incr number
        if {![regexp {^\s*(\w+)\s*=\s*(.*?)\s*$} $line -> key value]} {
            continue
        }
        if {$key ni {from to half}} {
            continue
        }
        if {[dict exists $window $key]} {
            error "$path gives $key twice"
        }
        if {![numeric $value]} {
            error "$path line $number gives $key as '$value', which is not a number"
        }
        dict set window $key [expr {double($value)}]
    }
    foreach key {from to half} {
        if {![dict exists $window $key]} {
            error "$path does not give $key"
        }
    }
    if {[dict get $window to] <= [dict get $window from]} {
        error "$path gives to [dict get $window to], not above from [dict get $window from]"
    }
    return $window
}

# List the crossings of a waveform through a level as {fall|rise time}
#
# A sample exactly at the level counts as above it, so a waveform that
# stops there on its way down crosses once, at the next interval.
proc receiver_events::crossings {times values level} {
    set result {}
    set time0 [lindex $times 0]
    set value0 [lindex $values 0]
    foreach time1 [lrange $times 1 end] value1 [lrange $values 1 end] {
        if {$value0 >= $level && $value1 < $level} {
            set edge fall
        } elseif {$value0 < $level && $value1 >= $level} {
            set edge rise
        } else {
            set edge ""
        }
        if {$edge ne ""} {
            set fraction [expr {($level - $value0) / ($value1 - $value0)}]
            lappend result [list $edge [expr {$time0 + $fraction * ($time1 - $time0)}]]
        }
        set time0 $time1
        set value0 $value1
    }
    return $result
}

# Interpolate a waveform at a time inside its span
proc receiver_events::value_at {times values time} {
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set time0 [lindex $times $low]
    set time1 [lindex $times $high]
    set value0 [lindex $values $low]
    set value1 [lindex $values $high]
    return [expr {$value0 + ($value1 - $value0) * ($time - $time0) / ($time1 - $time0)}]
}

# List the complete periods below a level within a window as {start end}
#
# A stretch below the level at either end of the waveform has no known
# start or end, so it is never taken.
proc receiver_events::periods {times values level from to} {
    set result {}
    set start ""
    foreach crossing [crossings $times $values $level] {
        lassign $crossing edge time
        if {$edge eq "fall"} {
            set start $time
        } elseif {$start ne ""} {
            if {$start >= $from && $time <= $to} {
                lappend result [list $start $time]
            }
            set start ""
        }
    }
    return $result
}

# Find the GATE falls and the release of every period of one side
#
# Each entry is a dict of start, end, falls and, where GATE rises within the
# period, release_time and release_ma. Where the forward coil current falls
# through zero within the period, zero_time is its first crossing, and with
# a release, after_zero_ns is the time from it to GATE rising, negative for a
# release ahead of it.
proc receiver_events::side_events {waves window side} {
    variable sides
    lassign [dict get $sides $side] nmos gate sign
    set times [dict get $waves time]
    set half [dict get $window half]
    set current [dict get $waves i(vcoil)]
    set edges [crossings $times [dict get $waves $gate] $half]
    set forward [lmap value $current {expr {$sign * $value}}]
    set zeros {}
    foreach crossing [crossings $times $forward 0.0] {
        if {[lindex $crossing 0] eq "fall"} {
            lappend zeros [lindex $crossing 1]
        }
    }

    set result {}
    foreach period [periods $times [dict get $waves $nmos] $half [dict get $window from] [dict get $window to]] {
        lassign $period start end
        set entry [dict create start $start end $end falls 0]
        foreach crossing $edges {
            lassign $crossing edge time
            if {$time < $start || $time > $end} {
                continue
            }
            if {$edge eq "fall"} {
                dict incr entry falls
            } else {
                dict set entry release_time $time
            }
        }
        if {[dict exists $entry release_time]} {
            set amperes [value_at $times $current [dict get $entry release_time]]
            dict set entry release_ma [expr {$sign * $amperes * 1e3}]
        }

        # Time the release from the first zero crossing of the period
        foreach zero $zeros {
            if {$zero >= $start && $zero <= $end} {
                dict set entry zero_time $zero
                if {[dict exists $entry release_time]} {
                    dict set entry after_zero_ns [expr {([dict get $entry release_time] - $zero) * 1e9}]
                }
                break
            }
        }
        lappend result $entry
    }
    if {![llength $result]} {
        error [format "no complete de-energizing period of side %s between %.6g and %.6g s" $side [dict get $window from] [dict get $window to]]
    }
    return $result
}

# Collect the figures as name value pairs in print order
#
# A name can repeat. The second result is the reason when no period has a
# release, else empty.
proc receiver_events::figures {waves window} {
    variable sides
    set events {}
    foreach side [dict keys $sides] {
        lappend events {*}[side_events $waves $window $side]
    }

    # Count the GATE falls of every period
    set figures {}
    set most 0
    set releases {}
    foreach entry $events {
        lappend figures gate_falls [dict get $entry falls]
        set most [expr {max($most, [dict get $entry falls])}]
        if {[dict exists $entry release_ma]} {
            lappend releases [dict get $entry release_ma]
        }
    }
    lappend figures gate_falls_max $most periods [llength $events]

    # Take the extremes of the release currents
    if {![llength $releases]} {
        return [list $figures "GATE rises in none of the [llength $events] periods, so no release current"]
    }
    set releases [lsort -real $releases]
    lappend figures release_ma_min [lindex $releases 0] release_ma_max [lindex $releases end]

    # Take the longest release after a zero crossing
    #
    # A period whose current reverses after GATE fell but without a release
    # has no time, and it must not let a shorter one pass for the longest. A
    # period without a GATE fall is left to the fall count.
    set delays {}
    set unreleased 0
    foreach entry $events {
        if {[dict exists $entry after_zero_ns]} {
            lappend figures release_after_zero_ns [dict get $entry after_zero_ns]
            lappend delays [dict get $entry after_zero_ns]
        } elseif {[dict exists $entry zero_time] && [dict get $entry falls] > 0} {
            incr unreleased
        }
    }
    if {$unreleased} {
        return [list $figures "GATE never rises in $unreleased of the [llength $events] periods in which the coil current crosses zero"]
    }
    if {![llength $delays]} {
        return [list $figures "the coil current crosses zero in none of the [llength $events] periods, so no release after it"]
    }
    lappend figures release_after_zero_ns_max [tcl::mathfunc::max {*}$delays]
    return [list $figures ""]
}

# Stop with one line on stderr
proc receiver_events::fail {message} {
    puts stderr "receiver_events: [lindex [split $message \n] 0]"
    exit 1
}

# Print the figures of one run folder
proc receiver_events::main {arguments} {
    if {[llength $arguments] > 1} {
        puts stderr "usage: tclsh scripts/receiver_events.tcl ?FOLDER?"
        exit 2
    }

    # Pick the run folder
    if {[llength $arguments]} {
        set folder [lindex $arguments 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        fail "no run folder given and SIGNOFF_DIR is not set"
    }

    # Read the waveforms and the window
    if {[catch {
        set waves [read_waves [file join $folder receiver.txt]]
        set window [read_window [file join $folder window.txt]]
    } message]} {
        fail $message
    }
    puts stderr "read [llength [dict get $waves time]] rows from [file join $folder receiver.txt]"

    # Find the events of both sides before printing any figure
    if {[catch {figures $waves $window} result]} {
        fail $result
    }
    lassign $result figures reason
    puts stderr [format "found %d periods between %.6g and %.6g s" [dict get $figures periods] [dict get $window from] [dict get $window to]]
    foreach {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
    flush stdout
    if {$reason ne ""} {
        fail $reason
    }
}

if {[info exists ::argv0] && [info script] eq $::argv0} {
    receiver_events::main $::argv
}
