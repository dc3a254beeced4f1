# ngspice runs
package require Tcl 8.6

namespace eval elver::ngspice {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable runs [file join $root build runs]
}

# Raise an error that the dispatcher reports with exit status 1
proc elver::ngspice::run_error {message} {
    return -code error -errorcode {ELVER RUN} $message
}

# Return the path of run folder NAME of this command
#
# Each command keeps its runs under build/runs/pPID, PID being its process
# ID, so that two commands at once never share a run folder, even when they
# run the same device, corner or sweep point.
proc elver::ngspice::folder_path {name} {
    variable runs
    if {![regexp {^[A-Za-z0-9][A-Za-z0-9_.+-]*$} $name]} {
        error "run name '$name' must be one plain word"
    }
    return [file join $runs p[pid] $name]
}

# Make an empty run folder NAME of this command
#
# A run folder of the same name left by a command that has ended is removed
# first, so that only the latest run of each name stays, as a user reading a
# failed run expects. A command still running keeps its own.
proc elver::ngspice::folder {name} {
    variable runs
    set folder [folder_path $name]
    foreach parent [glob -nocomplain -types d -directory $runs p*] {
        set owner [string range [file tail $parent] 1 end]
        if {![string is digit -strict $owner] || $owner == [pid] || [file isdirectory /proc/$owner]} {
            continue
        }
        catch {file delete -force [file join $parent $name]}
        if {![llength [glob -nocomplain -directory $parent *]]} {
            catch {file delete $parent}
        }
    }
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# Run ngspice -b on a deck inside its run folder
proc elver::ngspice::run {folder deck} {
    return [lindex [run_all [list [list $folder $deck]] 1] 0]
}

# Copy the kit's .spiceinit and pin ngspice to one thread
proc elver::ngspice::prepare {folder deck} {
    if {[auto_execok ngspice] eq ""} {
        run_error "ngspice is not on PATH (run $folder)"
    }
    if {![file exists [file join $folder $deck]]} {
        run_error "run $folder has no deck '$deck'"
    }
    set target [file join $folder .spiceinit]
    file copy -force [elver::kit::path spiceinit] $target
    set channel [open $target a]
    puts $channel "set num_threads=1"
    close $channel
}

# Start ngspice in its folder and return the channel of its output
proc elver::ngspice::start {folder deck} {
    set command [list env PDK=ihp-sg13g2 PDK_ROOT=[file dirname [elver::kit::root]] \
        OMP_NUM_THREADS=1 ngspice -b $deck < /dev/null 2>@1]
    set here [pwd]
    cd $folder
    try {
        set channel [open |$command r]
    } finally {
        cd $here
    }
    fconfigure $channel -blocking 0 -translation binary
    return $channel
}

# Fail on a non-zero exit or an Error line
proc elver::ngspice::judge {folder status message code output} {
    if {$status} {
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            run_error "ngspice exited with status [lindex $code 2] in run $folder"
        }
        run_error "ngspice failed in run $folder: $message"
    }
    foreach line [split $output \n] {
        if {[regexp {^\s*(Error|ERROR)\M} $line]} {
            run_error "ngspice reported '[string trim $line]' in run $folder"
        }
    }
}

# Run decks with at most jobs ngspice processes at once
#
# Each run is a pair of folder and deck. Their outputs are returned in the
# order given. A non-empty done command is called with the folder and the
# output as each run ends, so its results can be read while others run. A
# failed run, or an error in done, stops the runs still going and raises.
proc elver::ngspice::run_all {runs jobs {done ""}} {
    variable state
    foreach run $runs {
        prepare {*}$run
    }

    set state [dict create waiting $runs running {} text {} outputs {} error {}]
    try {
        Launch $jobs $done
        while {[dict size [dict get $state running]] && [dict get $state error] eq ""} {
            vwait [namespace current]::state
        }
    } finally {
        set failure [dict get $state error]
        dict for {channel folder} [dict get $state running] {
            Stop $channel
        }
        set outputs [dict get $state outputs]
        unset state
    }
    if {$failure ne ""} {
        return -options [lindex $failure 1] [lindex $failure 0]
    }
    set result {}
    foreach run $runs {
        lappend result [dict get $outputs [lindex $run 0]]
    }
    return $result
}

# Start waiting runs up to the number of jobs
proc elver::ngspice::Launch {jobs done} {
    variable state
    while {[dict size [dict get $state running]] < $jobs && [llength [dict get $state waiting]]} {
        set waiting [lassign [dict get $state waiting] run]
        dict set state waiting $waiting
        lassign $run folder deck
        set channel [start $folder $deck]
        dict set state running $channel $folder
        dict set state text $channel {}
        fileevent $channel readable [list [namespace current]::Collect $channel $jobs $done]
    }
}

# Read output as it comes and finish a run at its end
proc elver::ngspice::Collect {channel jobs done} {
    variable state
    set folder [dict get $state running $channel]
    dict set state text $channel [list {*}[dict get $state text $channel] [read $channel]]
    if {![eof $channel]} {
        return
    }

    # Close in blocking mode to get the exit status
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message options]
    dict unset state running $channel
    set output [join [dict get $state text $channel] ""]
    dict unset state text $channel
    set log [open [file join $folder ngspice.out] w]
    fconfigure $log -translation binary
    puts -nonewline $log $output
    close $log

    if {[catch {
        set code [expr {$status ? [dict get $options -errorcode] : {}}]
        judge $folder $status $message $code $output
        dict set state outputs $folder $output
        Launch $jobs $done
        if {$done ne ""} {
            uplevel #0 [list {*}$done $folder $output]
        }
    } failure failureOptions]} {
        dict set state error [list $failure $failureOptions]
    }
}

# Kill a run that is still going
proc elver::ngspice::Stop {channel} {
    foreach process [pid $channel] {
        catch {exec kill $process}
    }
    catch {close $channel}
}

# Read name = value lines from ngspice output
#
# Every name in names must be found. A matched line whose value is not a
# number fails, because ngspice prints "failed" for a measure it could not
# take.
proc elver::ngspice::values {output {names {}} {folder ""}} {
    set where [expr {$folder eq "" ? "" : " in run $folder"}]
    set result [dict create]
    foreach line [split $output \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)} $line -> name text]} {
            continue
        }
        if {[catch {elver::units::parse $text} value]} {
            run_error "value of $name is '$text'$where"
        }
        if {[dict exists $result $name]} {
            run_error "$name is printed twice$where"
        }
        dict set result $name $value
    }
    foreach name $names {
        if {![dict exists $result $name]} {
            run_error "no value of $name$where"
        }
    }
    return $result
}

# Assemble a bench deck in the order of a signoff run deck and return its text
#
# The corner is a process corner, optionally followed by the options of
# elver::kit::sections for the resistor, capacitor and HBT extremes. A
# non-empty seed picks the mismatch model sections. The cell netlist is
# included by its absolute path and is not checked here, so a missing
# file fails in ngspice. Extra lines go where signoff puts the include of
# its configuration's [spice] table.
proc elver::ngspice::bench_deck {bench cell {corner tt} {temp 27} {seed ""} {extra {}}} {
    set channel [open $bench r]
    set lines [split [string trimright [read $channel]] \n]
    close $channel

    # Drop the bench title and its .end line
    set body [lrange $lines 1 end]
    if {[string tolower [string trim [lindex $body end]]] eq ".end"} {
        set body [lrange $body 0 end-1]
    }

    # Name the project's root where a deck includes a file of its own, as signoff does
    variable root
    set body [lmap line $body {string map [list {$ROOT} $root] $line}]

    set options [expr {$seed eq "" ? {} : {-mismatch}}]
    set deck [list "* [file rootname [file tail $bench]] at [lindex $corner 0], 1.8 V, $temp C"]
    lappend deck {*}[elver::kit::includes {*}$corner {*}$options]
    if {$seed ne ""} {
        lappend deck ".option seed=$seed"
    }
    lappend deck ".temp $temp" ".param vdd=1.8" {*}$extra ".include [file normalize $cell]"
    lappend deck {*}$body .end
    return "[join $deck \n]\n"
}
