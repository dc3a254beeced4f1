# Sizing file reader
package require Tcl 8.6

namespace eval elver::sizing {}

# Read a sizing file into a dict of design point and devices
proc elver::sizing::read {path} {
    if {![file readable $path]} {
        error "sizing file '$path' not found"
    }
    set channel [open $path r]
    set script [::read $channel]
    close $channel

    # Run the file in a safe interpreter that knows only two commands
    set sandbox [interp create -safe]
    set result [dict create point {} device {}]
    interp alias $sandbox point {} elver::sizing::Collect point
    interp alias $sandbox device {} elver::sizing::Collect device
    variable collected {}
    set status [catch {$sandbox eval $script} message]
    interp delete $sandbox
    if {$status} {
        error "sizing file '$path': $message"
    }
    variable collected
    foreach {kind name fields} $collected {
        if {[dict exists $result $kind $name]} {
            error "sizing file '$path': $kind '$name' given twice"
        }
        dict set result $kind $name $fields
    }
    return $result
}

proc elver::sizing::Collect {kind name args} {
    variable collected
    if {$kind eq "point"} {
        if {[llength $args] != 1} {
            error "point $name needs one value"
        }
        elver::units::parse [lindex $args 0]
        lappend collected point $name [lindex $args 0]
        return
    }
    if {[llength $args] % 2} {
        error "device $name has a key without a value"
    }
    set seen {}
    foreach {key value} $args {
        if {$key in $seen} {
            error "device $name gives '$key' twice"
        }
        lappend seen $key
        if {[catch {elver::units::parse $value} message]} {
            error "device $name $key: $message"
        }
    }
    lappend collected device $name $args
}

# Check that every device and key that a netlist needs is present
proc elver::sizing::require {sizing needs} {
    dict for {name keys} $needs {
        if {![dict exists $sizing device $name]} {
            error "sizing has no device '$name'"
        }
        foreach key $keys {
            if {![dict exists $sizing device $name $key]} {
                error "sizing of '$name' has no key '$key'"
            }
        }
    }
    return $sizing
}

# Return one field as written, or as a float
proc elver::sizing::text {sizing name key} {
    if {![dict exists $sizing device $name $key]} {
        error "sizing of '$name' has no key '$key'"
    }
    return [dict get $sizing device $name $key]
}

proc elver::sizing::value {sizing name key} {
    return [elver::units::parse [text $sizing $name $key]]
}

proc elver::sizing::point {sizing key} {
    if {![dict exists $sizing point $key]} {
        error "sizing has no design point value '$key'"
    }
    return [elver::units::parse [dict get $sizing point $key]]
}
