# Sizing reader tests

# List the keys the pair needs
set pair {MP1 {w l ng} MP2 {w l ng}}

# Read a sizing from tests/cases
proc case_sizing {name} {
    return [elver::sizing::read [file join $::root tests cases $name.tcl]]
}

# Read a good file
check sizing_good_reads {
    set sizing [case_sizing sizing_good]
    if {[elver::sizing::text $sizing MP1 w] ne "8u"} {
        error "MP1 w reads '[elver::sizing::text $sizing MP1 w]'"
    }
    if {abs([elver::sizing::value $sizing MP1 w] - 8e-6) > 1e-18} {
        error "MP1 w is [elver::sizing::value $sizing MP1 w]"
    }
    if {abs([elver::sizing::point $sizing trip] - 0.025) > 1e-15} {
        error "trip is [elver::sizing::point $sizing trip]"
    }
    if {[dict keys [dict get $sizing device]] ne {MP1 MP2 QCTAT}} {
        error "devices are [dict keys [dict get $sizing device]]"
    }
    elver::sizing::require $sizing $pair
}

check sizing_design_reads {
    set sizing [elver::sizing::read [file join $::root designs diode_comparator sizing.tcl]]
    elver::sizing::require $sizing [elver::comp::needs]
}

# Refuse missing keys and devices
check_error sizing_missing_key {
    elver::sizing::require [case_sizing sizing_missing_key] $pair
} "sizing of 'MP2' has no key 'ng'"

check_error sizing_missing_device {
    elver::sizing::require [case_sizing sizing_missing_device] $pair
} "sizing has no device 'MP2'"

check_error sizing_good_lacks_comparator {
    elver::sizing::require [case_sizing sizing_good] [elver::comp::needs]
} "sizing has no device '*'"

check_error sizing_text_missing_key {
    elver::sizing::text [case_sizing sizing_good] QCTAT w
} "sizing of 'QCTAT' has no key 'w'"

check_error sizing_point_missing {
    elver::sizing::point [case_sizing sizing_good] hyst
} "sizing has no design point value 'hyst'"

# Refuse garbled numbers and missing values
check_error sizing_garbled_number {
    case_sizing sizing_garbled
} "*device MP1 w: garbled number '8x'"

check_error sizing_garbled_point {
    case_sizing sizing_garbled_point
} "*garbled number '2.5.0m'"

check_error sizing_key_without_value {
    case_sizing sizing_no_value
} "*device MP1 has a key without a value"

# Refuse a missing file
check_error sizing_missing_file {
    case_sizing sizing_not_there
} "sizing file '*sizing_not_there.tcl' not found"

# Refuse repeated entries
check_error sizing_device_twice {
    case_sizing sizing_twice
} "*device 'MP1' given twice"

check_error sizing_point_twice {
    case_sizing sizing_point_twice
} "*point 'trip' given twice"

check_error sizing_point_two_values {
    case_sizing sizing_point_two
} "*point trip needs one value"

# Run no other command from a sizing file
check_error sizing_no_exec {
    case_sizing sizing_command
} "*invalid command name \"exec\""

# Refuse a repeated key
check_error sizing_key_twice {
    case_sizing sizing_key_twice
} "*MP1*w*twice*"
