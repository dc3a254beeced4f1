# elver package index

# Source every file of the package at global level
package ifneeded elver 0.1 [list apply {{dir} {
    foreach file [lsort [glob -directory $dir *.tcl]] {
        if {[file tail $file] ne "pkgIndex.tcl"} {
            uplevel #0 [list source $file]
        }
    }
    package provide elver 0.1
}} $dir]
