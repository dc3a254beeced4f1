# Command line
package require Tcl 8.6

namespace eval elver::cli {
    variable commands {
        lut   "device tables of sg13_hv_nmos and sg13_hv_pmos from the kit's models"
        stage "power-stage widths, losses and threshold EMF"
        comp  "diode-switch comparator sizing, schematics and testbenches"
        sheet "CACE datasheet and results table"
    }
}

# Raise an error that the dispatcher reports with exit status 2
proc elver::cli::usage_error {message} {
    return -code error -errorcode {ELVER USAGE} $message
}

proc elver::cli::usage {} {
    variable commands
    set lines [list "usage: elver-size COMMAND ?-option value ...?" "" "commands:"]
    foreach {name about} $commands {
        set state [expr {[built $name] ? "" : " (not built yet)"}]
        lappend lines [format "  %-6s %s%s" $name $about $state]
    }
    lappend lines [format "  %-6s %s" help "print this text"]
    lappend lines "" "Numbers take SPICE suffixes (125k, 261m, 0.45u, 1meg)."
    return [join $lines \n]
}

# Check that a command has its main proc
proc elver::cli::built {name} {
    return [llength [info commands ::elver::${name}::main]]
}

# Parse -name value pairs against a table of known options
#
# The table maps each option to a dict with a kind (number, count, text or
# flag) and either "required 1" or a default. Numbers come back as floats.
proc elver::cli::options {table arguments} {
    set result [dict create]
    set given [dict create]

    # Read each option and its value
    set index 0
    while {$index < [llength $arguments]} {
        set option [lindex $arguments $index]
        incr index
        if {![dict exists $table $option]} {
            usage_error "unknown option '$option'"
        }
        if {[dict exists $given $option]} {
            usage_error "option $option given twice"
        }
        dict set given $option 1
        set kind [dict get $table $option kind]
        set key [string range $option 1 end]
        if {$kind eq "flag"} {
            dict set result $key 1
            continue
        }

        # Take the next word unless it is another option
        set value [lindex $arguments $index]
        if {$index >= [llength $arguments] || [dict exists $table $value]} {
            usage_error "option $option needs a value"
        }
        incr index
        dict set result $key [convert $option $kind $value]
    }

    # Fill defaults and check required options
    dict for {option spec} $table {
        set key [string range $option 1 end]
        if {[dict exists $result $key]} {
            continue
        }
        if {[dict exists $spec required] && [dict get $spec required]} {
            usage_error "option $option is required"
        }
        if {[dict get $spec kind] eq "flag"} {
            dict set result $key 0
        } elseif {[dict exists $spec default]} {
            dict set result $key [convert $option [dict get $spec kind] [dict get $spec default]]
        }
    }
    return $result
}

proc elver::cli::convert {option kind value} {
    switch -- $kind {
        number {
            if {[catch {elver::units::parse $value} number]} {
                usage_error "option $option: $number"
            }
            return $number
        }
        count {
            if {![string is digit -strict $value] || $value < 1} {
                usage_error "option $option must be a positive integer, not '$value'"
            }
            return [scan $value %d]
        }
        text {
            if {[string trim $value] eq ""} {
                usage_error "option $option needs a value"
            }
            return $value
        }
        default {
            error "option $option has unknown kind '$kind'"
        }
    }
}

# Print a message on one stderr line
proc elver::cli::complain {message} {
    puts stderr "elver-size: [regsub -all {\s*\n\s*} [string trim $message] {; }]"
}

# Run one command line and return the exit status
proc elver::cli::main {arguments} {
    variable commands
    set rest [lassign $arguments command]

    # Answer help and unknown words
    if {$command in {help -help --help -h}} {
        puts [usage]
        return 0
    }
    if {$command eq ""} {
        complain "no command given (elver-size -help lists them)"
        return 2
    }
    if {![dict exists $commands $command]} {
        complain "unknown command '$command' (elver-size -help lists them)"
        return 2
    }
    if {![built $command]} {
        complain "$command is not built yet"
        return 2
    }

    # Map input errors to 2 and failed runs to 1
    try {
        elver::${command}::main {*}$rest
    } trap {ELVER USAGE} {message} {
        complain $message
        return 2
    } on error {message} {
        complain $message
        return 1
    }
    return 0
}

# Write a file through a temporary name
#
# The script is called with the open channel appended. The rename is
# atomic, so an interrupted run never leaves half a file.
proc elver::cli::write_with {path script} {
    file mkdir [file dirname $path]
    set temporary $path.tmp[pid]
    set channel [open $temporary w]
    fconfigure $channel -translation lf
    try {
        uplevel 1 [list {*}$script $channel]
        close $channel
    } on error {message options} {
        catch {close $channel}
        file delete $temporary
        return -options $options $message
    }
    file rename -force $temporary $path
    return $path
}

proc elver::cli::write_file {path text} {
    return [write_with $path [list apply {{text channel} {puts -nonewline $channel $text}} $text]]
}

# Rebuild the command line that reproduces a design file
#
# Flags and the options that only choose files or workers are left out, so
# the line is the same wherever the file is written.
proc elver::cli::command_line {command arguments dropped} {
    set words [list elver-size $command]
    for {set index 0} {$index < [llength $arguments]} {incr index} {
        set option [lindex $arguments $index]
        if {$option eq "-check"} {
            continue
        }
        set value [lindex $arguments [incr index]]
        if {$option ni $dropped} {
            lappend words $option $value
        }
    }
    return [join $words " "]
}
