# Test runner
package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
if {[llength $argv] > 1} {
    puts stderr "usage: tclsh tests/run.tcl ?PATTERN?"
    exit 2
}
set pattern [lindex $argv 0]

set passed 0
set failed 0
set missed 0
set seen [dict create]

proc oneline {text} {
    return [regsub -all {\s*\n\s*} [string trim $text] { / }]
}

# Count one case and print its line
proc record {status name message} {
    global passed failed missed seen misses
    if {[regexp {\s} $name] || $name eq ""} {
        puts "FAIL '$name': a case name must be one word"
        incr failed
        return
    }
    if {[dict exists $seen $name]} {
        puts "FAIL $name: case name used twice"
        incr failed
        return
    }
    dict set seen $name 1
    set listed [dict exists $misses $name]
    if {$status eq "ok"} {
        puts [expr {$listed ? "ok   $name: listed miss now passes" : "ok   $name"}]
        incr passed
    } elseif {$listed} {
        puts "miss $name (listed)"
        incr missed
    } else {
        puts "FAIL $name: [oneline $message]"
        incr failed
    }
    flush stdout
}

# Read the listed misses
set misses [dict create]
set missFile [file join $root tests misses.txt]
if {[file exists $missFile]} {
    set channel [open $missFile r]
    set number 0
    foreach line [split [read $channel] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set reason [string trim [regsub {^\S+} $line ""]]
        set name [lindex [split $line] 0]
        if {$reason eq ""} {
            puts "FAIL misses.txt: line $number lists $name without a reason"
            incr failed
            continue
        }
        dict set misses $name $reason
    }
    close $channel
}

# Pick the test files
set files {}
foreach path [lsort [glob -nocomplain -directory [file join $root tests] test_*.tcl]] {
    set short [string range [file rootname [file tail $path]] 5 end]
    if {$pattern eq "" || [string match $pattern $short] || [string match $pattern [file tail $path]]} {
        lappend files $path
    }
}

# Source each file in its own interpreter
foreach path $files {
    set tail [file tail $path]
    puts "== $tail"
    flush stdout
    cd $root

    set child [interp create]
    interp eval $child [list set ::root $root]
    interp eval $child [list set ::argv {}]
    interp alias $child harness::record {} record
    set status [catch {
        interp eval $child [list source [file join $root tests harness.tcl]]
        interp eval $child [list source $path]
    } message]
    if {$status == 1} {
        set where [lindex [regexp -all -inline {\(file "[^"]+" line [0-9]+\)} [interp eval $child {set ::errorInfo}]] 0]
        record fail $tail "error outside a case: $message $where"
    }
    interp delete $child
}
cd $root

# Report listed misses that never ran
if {$pattern eq ""} {
    foreach name [dict keys $misses] {
        if {![dict exists $seen $name]} {
            puts "note: listed miss $name did not run"
        }
    }
}

if {$passed + $failed + $missed == 0} {
    puts "FAIL run: no test case ran"
    incr failed
}
if {$missed} {
    puts "$missed listed [expr {$missed == 1 ? "miss" : "misses"}]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
