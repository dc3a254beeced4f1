# ngspice runs
package require Tcl 8.6

namespace eval elver::ngspice {
    variable runs [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] build runs]
}

# Raise an error that the dispatcher reports with exit status 1
proc elver::ngspice::run_error {message} {
    return -code error -errorcode {ELVER RUN} $message
}

# Make an empty run folder build/runs/NAME
proc elver::ngspice::folder {name} {
    variable runs
    if {![regexp {^[A-Za-z0-9][A-Za-z0-9_.+-]*$} $name]} {
        error "run name '$name' must be one plain word"
    }
    set folder [file join $runs $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# Run ngspice -b on a deck inside its run folder
proc elver::ngspice::run {folder deck} {
    if {[auto_execok ngspice] eq ""} {
        run_error "ngspice is not on PATH (run $folder)"
    }
    if {![file exists [file join $folder $deck]]} {
        run_error "run $folder has no deck '$deck'"
    }

    # Copy the kit's .spiceinit and pin ngspice to one thread
    set source [elver::kit::path spiceinit]
    set target [file join $folder .spiceinit]
    file copy -force $source $target
    set channel [open $target a]
    puts $channel "set num_threads=1"
    close $channel

    # Run in the folder with the kit named for .spiceinit
    set log [file join $folder ngspice.out]
    set here [pwd]
    cd $folder
    set status [catch {
        exec -ignorestderr env PDK=ihp-sg13g2 PDK_ROOT=[file dirname [elver::kit::root]] \
            OMP_NUM_THREADS=1 ngspice -b $deck < /dev/null > [file tail $log] 2>@1
    } message options]
    cd $here

    # Fail on a non-zero exit or an Error line
    set output ""
    if {[file exists $log]} {
        set channel [open $log r]
        set output [read $channel]
        close $channel
    }
    if {$status} {
        set code [dict get $options -errorcode]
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
    return $output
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
# A non-empty seed picks the mismatch model sections. The cell netlist is
# included by its absolute path and is not checked here, so a missing
# file fails in ngspice.
proc elver::ngspice::bench_deck {bench cell {corner tt} {temp 27} {seed ""}} {
    set channel [open $bench r]
    set lines [split [string trimright [read $channel]] \n]
    close $channel

    # Drop the bench title and its .end line
    set body [lrange $lines 1 end]
    if {[string tolower [string trim [lindex $body end]]] eq ".end"} {
        set body [lrange $body 0 end-1]
    }

    set options [expr {$seed eq "" ? {} : {-mismatch}}]
    set deck [list "* [file rootname [file tail $bench]] at $corner, 1.8 V, $temp C"]
    lappend deck {*}[elver::kit::includes $corner {*}$options]
    if {$seed ne ""} {
        lappend deck ".option seed=$seed"
    }
    lappend deck ".temp $temp" ".param vdd=1.8" ".include [file normalize $cell]"
    lappend deck {*}$body .end
    return "[join $deck \n]\n"
}
