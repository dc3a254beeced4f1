# Test harness
package require Tcl 8.6

namespace eval harness {}

# Keep tests from ending the runner
rename exit harness::exit
proc exit {args} {
    error "a test called exit"
}

# Pass when the script raises no error
proc check {name script} {
    if {[catch {uplevel 1 $script} message] == 1} {
        harness::record fail $name $message
        return 0
    }
    harness::record ok $name ""
    return 1
}

# Pass when the script raises an error matching a glob pattern
proc check_error {name script pattern} {
    set status [catch {uplevel 1 $script} message]
    if {$status != 1} {
        harness::record fail $name "no error raised (result '$message')"
        return 0
    }
    if {![string match $pattern $message]} {
        harness::record fail $name "error '$message' does not match '$pattern'"
        return 0
    }
    harness::record ok $name ""
    return 1
}

# Raise an error unless an expression holds
proc expect {expression {what ""}} {
    if {![uplevel 1 [list expr $expression]]} {
        if {$what eq ""} {
            set what "expected $expression"
        }
        error "$what ([uplevel 1 [list subst -nocommands $expression]])"
    }
}

proc expect_equal {actual expected} {
    if {$actual ne $expected} {
        error "expected '$expected', got '$actual'"
    }
}

# Compare two numbers within a relative tolerance
proc expect_near {actual expected {tolerance 1e-9}} {
    if {![string is double -strict $actual]} {
        error "expected a number near $expected, got '$actual'"
    }
    set scale [expr {max(abs($expected), 1e-300)}]
    if {abs($actual - $expected) > $tolerance * $scale} {
        error "expected $expected within [expr {$tolerance * 100}]%, got $actual"
    }
}

# Read a file as bytes
proc slurp {path} {
    set channel [open $path rb]
    set text [read $channel]
    close $channel
    return $text
}

# Write an executable shell script NAME into a folder and return the folder
proc fake_command {folder name body} {
    file mkdir $folder
    set path [file join $folder $name]
    set channel [open $path w]
    puts $channel "#!/bin/sh\n$body"
    close $channel
    file attributes $path -permissions 0755
    return $folder
}

# Expect an exit status and one matching stderr line from run_command
proc expect_failure {result code pattern} {
    lassign $result exitcode out err
    if {$exitcode != $code} {
        error "exit $exitcode, expected $code (stderr '$err')"
    }
    set lines [split [string trimright $err \n] \n]
    if {[llength $lines] != 1} {
        error "stderr has [llength $lines] lines: '$err'"
    }
    if {![string match $pattern [lindex $lines 0]]} {
        error "stderr '[lindex $lines 0]' does not match '$pattern'"
    }
}

# Run a command given as words or as one list
#
# Returns {exitcode stdout stderr} and never raises. Standard input is
# /dev/null, so a command that reads it cannot hang the run.
proc run_command {args} {
    if {[llength $args] == 1} {
        set args [lindex $args 0]
    }
    set channel [file tempfile outputFile]
    close $channel
    set channel [file tempfile errorFile]
    close $channel

    set status [catch {exec {*}$args < /dev/null > $outputFile 2> $errorFile} message options]

    set streams {}
    foreach path [list $outputFile $errorFile] {
        set channel [open $path r]
        lappend streams [read $channel]
        close $channel
        file delete $path
    }
    lassign $streams stdout stderr

    # Turn the exec error into an exit code
    set code 0
    if {$status} {
        set errorcode [dict get $options -errorcode]
        switch -- [lindex $errorcode 0] {
            CHILDSTATUS {
                set code [lindex $errorcode 2]
            }
            CHILDKILLED {
                set code -1
                append stderr "killed by [lindex $errorcode 2]\n"
            }
            default {
                set code 127
                append stderr "$message\n"
            }
        }
    }
    return [list $code $stdout $stderr]
}

# Load the package
foreach harness::file [lsort [glob -directory [file join $::root lib elver] *.tcl]] {
    if {[file tail $harness::file] ne "pkgIndex.tcl"} {
        source $harness::file
    }
}

# Sign-off corners that the tests run, as process and kit options, and temperature
set harness::corners {
    tt      {{tt} 27}
    ss_cold {{ss -res wcs -cap wcs -hbt wcs} -40}
    ff_hot  {{ff -res bcs -cap bcs -hbt bcs} 85}
}

# Return the run folder NAME of a command that has ended
#
# Every command keeps its runs under build/runs/pPID, and a command that
# makes a run removes the runs of that name left by ended commands, so
# exactly one ended command holds NAME after a command has run it.
proc ended_run {name} {
    set found {}
    foreach folder [glob -nocomplain -types d -directory [file join $::root build runs] p*/$name] {
        set owner [string range [file tail [file dirname $folder]] 1 end]
        if {$owner == [pid] || [file isdirectory /proc/$owner]} {
            continue
        }
        lappend found $folder
    }
    if {[llength $found] != 1} {
        error "[llength $found] ended commands hold run $name"
    }
    return [lindex $found 0]
}

# Run a signoff bench on a cell netlist and return named figures
#
# The run folder is RUN of this process under build/runs. The corner is one of harness::corners,
# tt at 27 C unless given. GATE is loaded by M_P of the stage design point,
# as the signoff configuration does.
proc bench_values {run bench cell names {seed ""} {corner tt}} {
    if {![dict exists $harness::corners $corner]} {
        error "bench_values: unknown corner '$corner'"
    }
    lassign [dict get $harness::corners $corner] models temp
    set switch [elver::stage::spice_params [file join $::root designs receiver stage.tcl]]
    set folder [elver::ngspice::folder $run]
    elver::cli::write_file [file join $folder run.sp] \
        [elver::ngspice::bench_deck $bench $cell $models $temp $seed [list $switch]]
    set output [elver::ngspice::run $folder run.sp]
    return [elver::ngspice::values $output $names $folder]
}

# Hold one figure of a dict to an absolute limit
proc expect_within {figures name expected limit} {
    set actual [dict get $figures $name]
    if {abs($actual - $expected) > $limit} {
        error "$name is $actual, expected $expected within $limit"
    }
}
