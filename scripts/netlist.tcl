# Block schematic and netlist
package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
set auto_path [linsert $auto_path 0 [file join $root lib]]
if {[catch {package require elver} message]} {
    puts stderr "netlist: cannot load lib/elver: [lindex [split $message \n] 0]"
    exit 1
}

# Print the usage and stop
proc usage {} {
    puts stderr "usage: tclsh scripts/netlist.tcl schematic|spice ?-sizing FILE? ?-dir FOLDER? ?-out FILE?"
    exit 2
}

# Stop with one line on stderr
proc fail {status message} {
    puts stderr "netlist: [lindex [split $message \n] 0]"
    exit $status
}

# Read the step and options
set step [lindex $argv 0]
if {$step ni {schematic spice}} {
    usage
}
set options [dict create \
    -sizing [file join $root designs diode_comparator sizing.tcl] \
    -dir [file join $root designs diode_comparator xschem] \
    -out [file join $root build netlist diode_comparator.spice]]
set words [lrange $argv 1 end]
if {[llength $words] % 2} {
    usage
}
foreach {key value} $words {
    if {![dict exists $options $key]} {
        usage
    }
    dict set options $key $value
}
set folder [dict get $options -dir]

# Read the sizing
puts "reading [dict get $options -sizing]"
if {[catch {
    set sizing [elver::sizing::read [dict get $options -sizing]]
    elver::sizing::require $sizing [elver::comp::needs]
} message]} {
    fail 2 $message
}

# Write the schematic and symbol
if {$step eq "schematic"} {
    if {[catch {elver::xschem::write $sizing $folder} written]} {
        fail 1 $written
    }
    foreach path $written {
        puts "wrote $path"
    }
    exit 0
}

# Netlist with xschem and check every device
set schematic [file join $folder $elver::xschem::cell.sch]
set output [dict get $options -out]
puts "netlisting $schematic"
if {[catch {
    file mkdir [file dirname $output]
    set temporary $output.[pid].tmp
    elver::xschem::netlist $schematic $temporary [file rootname $output].log
    set channel [open $temporary r]
    set text [read $channel]
    close $channel
    set count [elver::xschem::check $text $sizing]
    file rename -force $temporary $output
} message]} {
    catch {file delete $temporary}
    fail 1 $message
}
puts "checked $count devices against the sizing"
puts "wrote $output"
