# Kit paths and models
package require Tcl 8.6

namespace eval elver::kit {
    variable name ihp-sg13g2

    # The kit's Magic generator accepts 0.40u for sg13_hv_pmos. The tool
    # still holds it at 0.45u, the minimum of sg13_hv_nmos.
    variable devices {
        sg13_hv_nmos {polarity n min_l 0.45u}
        sg13_hv_pmos {polarity p min_l 0.45u}
    }

    variable processes {tt ss ff sf fs}
    variable extremes {typ bcs wcs}

    # Corner file of each model group
    variable files {
        mos cornerMOShv.lib
        res cornerRES.lib
        cap cornerCAP.lib
        hbt cornerHBT.lib
    }

    # Kit files below the kit folder
    variable paths {
        models    libs.tech/ngspice/models
        spiceinit libs.tech/ngspice/.spiceinit
        osdi      libs.tech/ngspice/osdi
        magicrc   libs.tech/magic/ihp-sg13g2.magicrc
        magic     libs.tech/magic
    }
}

# Refuse any kit but ihp-sg13g2
proc elver::kit::require {kit} {
    variable name
    if {$kit ne $name} {
        elver::cli::usage_error "kit '$kit' is not supported (only $name)"
    }
    return $kit
}

# Find the kit folder below PDK_ROOT
proc elver::kit::root {{pdk_root ""}} {
    variable name
    if {$pdk_root eq ""} {
        if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
            elver::cli::usage_error "PDK_ROOT is not set"
        }
        set pdk_root $::env(PDK_ROOT)
    }
    set folder [file join $pdk_root $name]
    if {![file isdirectory $folder]} {
        elver::cli::usage_error "PDK_ROOT '$pdk_root' has no $name folder"
    }
    return [file normalize $folder]
}

# Return a kit file that must exist
proc elver::kit::path {what {pdk_root ""}} {
    variable paths
    if {![dict exists $paths $what]} {
        error "no kit path named '$what' (known: [dict keys $paths])"
    }
    set path [file join [root $pdk_root] [dict get $paths $what]]
    if {![file exists $path]} {
        elver::cli::usage_error "kit file '$path' is missing"
    }
    return $path
}

# Look up a device
proc elver::kit::device {device} {
    variable devices
    if {![dict exists $devices $device]} {
        elver::cli::usage_error "the kit has no device '$device' (known: [join [dict keys $devices] {, }])"
    }
    return [dict get $devices $device]
}

proc elver::kit::min_length {device} {
    return [elver::units::parse [dict get [device $device] min_l]]
}

# Check a drawn length against the device minimum
proc elver::kit::check_length {device length} {
    if {[catch {elver::units::parse $length} value]} {
        elver::cli::usage_error "length of $device: $value"
    }

    # Allow rounding, so 450n and 0.45u are both accepted
    set minimum [min_length $device]
    if {$value < $minimum * (1 - 1e-9)} {
        elver::cli::usage_error "length $length of $device is below its minimum of [dict get [device $device] min_l]"
    }
    return $value
}

# List model file and section pairs of one corner
#
# Options are -res, -cap and -hbt (typ, bcs or wcs, default typ) and the
# flag -mismatch, which picks the sections with mismatch parameters.
proc elver::kit::sections {process args} {
    variable processes
    variable extremes
    variable files
    if {$process ni $processes} {
        elver::cli::usage_error "unknown process corner '$process' (known: [join $processes {, }])"
    }
    set options [elver::cli::options {
        -res      {kind text default typ}
        -cap      {kind text default typ}
        -hbt      {kind text default typ}
        -mismatch {kind flag}
    } $args]

    set corner [dict create mos $process]
    foreach group {res cap hbt} {
        set extreme [dict get $options $group]
        if {$extreme ni $extremes} {
            elver::cli::usage_error "unknown $group corner '$extreme' (known: [join $extremes {, }])"
        }
        dict set corner $group $extreme
    }

    set suffix [expr {[dict get $options mismatch] ? "_mismatch" : ""}]
    set result {}
    dict for {group extreme} $corner {
        lappend result [dict get $files $group] ${group}_$extreme$suffix
    }
    return $result
}

# Write the .lib lines of one corner
proc elver::kit::includes {process args} {
    set models [path models]
    set lines {}
    foreach {file section} [sections $process {*}$args] {
        lappend lines ".lib [file join $models $file] $section"
    }
    return $lines
}
