# Schematic and symbol writer
package require Tcl 8.6

namespace eval elver::xschem {
    variable cell diode_comparator
    variable generator "elver-size comp"

    # Map each model to its kit symbol and pin offsets, in pin order
    variable symbols {
        sg13_hv_nmos {sg13g2_pr/sg13_hv_nmos.sym {20 -30 -20 0 20 30 20 0}}
        sg13_hv_pmos {sg13g2_pr/sg13_hv_pmos.sym {20 30 -20 0 20 -30 20 0}}
        rppd         {sg13g2_pr/rppd.sym         {0 -30 0 30}}
        pnpMPA       {sg13g2_pr/pnpMPA.sym       {20 30 -20 0 20 -30}}
        cap_cmim     {sg13g2_pr/cap_cmim.sym     {0 -30 0 30}}
    }

    # Map ports to directions and pin symbols
    variable directions {VRECT inout VSW in EN in GATE out VSS inout}
    variable pins {in ipin out opin inout iopin}

    # Accept the defaults that the kit symbols add to every device
    variable defaults {m 1 b 0}

    variable header "v {xschem version=3.4.7 file_version=1.2}"
}

# Return the text of the flat block schematic
proc elver::xschem::schematic {sizing {command ""}} {
    variable symbols
    variable directions
    variable pins
    variable header
    elver::sizing::require $sizing [elver::comp::needs]

    set lines [list [Note $command] $header {G {}} {K {}} {V {}} {S {}} {E {}}]

    # Place the ports in the block's order
    set y 0
    set index 0
    foreach port $elver::comp::ports {
        set symbol [dict get $pins [dict get $directions $port]]
        lappend lines "C {devices/$symbol.sym} -400 $y 0 0 {name=p[incr index] lab=$port}"
        incr y 40
    }

    # Place each device on a grid and label its pins
    set column 0
    set row 0
    set label 0
    foreach {name model nets params} [elver::comp::instances $sizing] {
        if {![dict exists $symbols $model]} {
            error "$name: no xschem symbol for model '$model'"
        }
        lassign [dict get $symbols $model] path offsets
        set x [expr {$column * 240}]
        set y [expr {$row * 200}]
        set count [expr {[llength $offsets] / 2}]
        if {[llength $nets] != $count + ($model eq "rppd")} {
            error "$name: $model needs [expr {$count + ($model eq "rppd")}] nets, given [llength $nets]"
        }
        lappend lines "C {$path} $x $y 0 0 {[Attributes $name $model $nets $params]}"
        foreach {dx dy} $offsets net [lrange $nets 0 $count-1] {
            set flip [expr {$dx > 0}]
            lappend lines "C {devices/lab_pin.sym} [expr {$x + $dx}] [expr {$y + $dy}] 0 $flip {name=l[incr label] sig_type=std_logic lab=$net}"
        }
        if {[incr column] == 8} {
            set column 0
            incr row
        }
    }
    return [join $lines \n]\n
}

# Write one device's attributes
proc elver::xschem::Attributes {name model nets params} {
    foreach {key value} $params {
        if {![regexp {^[A-Za-z0-9.+-]+$} $value]} {
            error "$name $key: value '$value' cannot go in a schematic"
        }
    }
    # Drop the X, which the kit symbols add back as their spice prefix
    set words [list name=[string range $name 1 end]]
    foreach {key value} $params {
        lappend words $key=$value
    }
    switch -- $model {
        rppd {
            # Pass the body net as an attribute, because the kit symbol has no body pin
            lappend words model=rppd body=[lindex $nets 2] spiceprefix=X b=0 m=1
        }
        pnpMPA {
            # Pass the sizing's area and perimeter through a custom format,
            # because the kit symbol computes a and p from w and l
            lappend words model=pnpMPA spiceprefix=X \
                {format="@spiceprefix@name @pinlist @model a=@a p=@p"} \
                {lvs_format="Q@name @pinlist @model a=@a p=@p"}
        }
        default {
            lappend words m=1 model=$model spiceprefix=X
        }
    }
    return [join $words \n]\n
}

# Return the block symbol
proc elver::xschem::symbol {{command ""}} {
    variable directions
    variable header
    set lines [list [Note $command] $header {G {}}]
    lappend lines "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}"
    lappend lines {V {}} {S {}} {E {}}

    # Draw the body
    lappend lines {L 4 -100 -60 100 -60 {}} {L 4 100 -60 100 60 {}} \
        {L 4 100 60 -100 60 {}} {L 4 -100 60 -100 -60 {}}

    # Draw the pins in port order, supplies above and below
    set places {
        VRECT {0 -80 0 -60 -2 -48 0}
        VSW   {-120 -20 -100 -20 -95 -24 0}
        EN    {-120 20 -100 20 -95 16 0}
        GATE  {120 0 100 0 95 -4 1}
        VSS   {0 80 0 60 -2 42 0}
    }
    foreach port $elver::comp::ports {
        lassign [dict get $places $port] x y x2 y2 tx ty justify
        set direction [dict get $directions $port]
        lappend lines "B 5 [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}] {name=$port dir=$direction}"
        lappend lines "L 7 $x $y $x2 $y2 {}"
        lappend lines "T {$port} $tx $ty 0 $justify 0.2 0.2 {}"
    }
    lappend lines {T {@symname} -60 -12 0 0 0.3 0.3 {}} {T {@name} 105 -75 0 0 0.2 0.2 {}}
    return [join $lines \n]\n
}

# Say which command wrote the file
proc elver::xschem::Note {command} {
    variable generator
    if {$command eq ""} {
        set command $generator
    }
    # xschem skips lines that begin with #, and a save from the editor drops them
    return "# Generated by `$command`, do not edit"
}

# Write the schematic and symbol into a folder
proc elver::xschem::write {sizing folder {command ""}} {
    variable cell
    set texts [list $cell.sch [schematic $sizing $command] $cell.sym [symbol $command]]
    file mkdir $folder
    foreach {name text} $texts {
        Replace [file join $folder $name] $text
    }
    return [list [file join $folder $cell.sch] [file join $folder $cell.sym]]
}

# Write a file through a temporary name
proc elver::xschem::Replace {path text} {
    set temporary $path.[pid].tmp
    if {[catch {
        set channel [open $temporary w]
        fconfigure $channel -translation lf -encoding utf-8
        puts -nonewline $channel $text
        close $channel
        file rename -force $temporary $path
    } message]} {
        catch {close $channel}
        file delete $temporary
        error "cannot write '$path': $message"
    }
    return $path
}

# Netlist a schematic with xschem into a file
proc elver::xschem::netlist {schematic output {log ""}} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set rcfile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech xschem xschemrc]
    if {![file readable $rcfile]} {
        error "no xschemrc at '$rcfile'"
    }
    if {[auto_execok xschem] eq ""} {
        error "xschem is not on PATH"
    }
    if {![file readable $schematic]} {
        error "schematic '$schematic' not found"
    }

    # Give xschem a home for its own files
    if {![info exists env(HOME)] || $env(HOME) eq ""} {
        error "HOME is not set"
    }
    file mkdir [file join $env(HOME) .xschem]

    # Netlist into a fresh folder beside the output
    set schematic [file normalize $schematic]
    set output [file normalize $output]
    set name [file rootname [file tail $schematic]].spice
    set folder [file join [file dirname $output] .xschem.[pid]]
    file delete -force $folder
    file mkdir $folder
    if {$log eq ""} {
        set log [file rootname $output].log
    }

    # Start xschem with no window and no terminal, one schematic as a subckt
    set command [list xschem -n -s -q -x -r --rcfile $rcfile \
        --tcl {set undo_type memory} --tcl {set top_is_subckt 1} \
        -o $folder -N $name $schematic]

    # Set PDK for this run only, because the kit's xschemrc builds its paths from it
    set saved [array get env PDK]
    set env(PDK) ihp-sg13g2
    set status [catch {exec {*}$command < /dev/null > $log 2>@1} message options]
    unset env(PDK)
    array set env $saved
    set written [file join $folder $name]
    if {$status} {
        file delete -force $folder
        if {[lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
            error "xschem exited with status [lindex [dict get $options -errorcode] 2], see '$log'"
        }
        error "xschem failed: [lindex [split $message \n] 0]"
    }

    # Refuse a run that reported an error, because xschem still exits 0
    # after a broken rc file or a missing symbol
    set channel [open $log r]
    set report [read $channel]
    close $channel
    foreach line [split $report \n] {
        if {[regexp -nocase {error|not found|missing} $line]} {
            file delete -force $folder
            error "xschem reported '[string trim $line]', see '$log'"
        }
    }
    if {![file exists $written] || [file size $written] == 0} {
        file delete -force $folder
        error "xschem wrote no netlist, see '$log'"
    }
    file rename -force $written $output
    file delete -force $folder
    return $output
}

# Read the block's subckt from a netlist
proc elver::xschem::parse {text} {
    variable cell
    set ports {}
    set devices [dict create]
    set state before
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first in {.lib .include .inc .end}} {
            error "line $number: '$first' must not be in a cell netlist"
        }
        switch -- $state {
            before {
                if {$first ne ".subckt" || [lindex $words 1] ne $cell} {
                    error "line $number: expected '.subckt $cell', found '$line'"
                }
                set ports [lrange $words 2 end]
                set state inside
            }
            inside {
                if {$first eq ".ends"} {
                    set state after
                    continue
                }
                if {[string index $first 0] ne "x"} {
                    error "line $number: unexpected line '$line'"
                }
                set name [lindex $words 0]
                if {[dict exists $devices $name]} {
                    error "line $number: device '$name' given twice"
                }
                set params {}
                while {[regexp {^([^=]+)=(.+)$} [lindex $words end] -> key value]} {
                    set params [linsert $params 0 $key $value]
                    set words [lrange $words 0 end-1]
                }
                if {[llength $words] < 3} {
                    error "line $number: no pins or model in '$line'"
                }
                dict set devices $name [list [lindex $words end] [lrange $words 1 end-1] $params]
            }
            after {
                error "line $number: unexpected line after .ends '$line'"
            }
        }
    }
    if {$state ne "after"} {
        error "no complete '.subckt $cell' in the netlist"
    }
    return [dict create ports $ports devices $devices]
}

# Check a netlist against the devices of a sizing
proc elver::xschem::check {text sizing} {
    variable defaults
    set netlist [parse $text]
    if {[dict get $netlist ports] ne $elver::comp::ports} {
        error "ports are '[dict get $netlist ports]', expected '$elver::comp::ports'"
    }
    set devices [dict get $netlist devices]
    set expected [elver::comp::instances $sizing]
    foreach {name model nets params} $expected {
        if {![dict exists $devices $name]} {
            error "device $name is missing"
        }
        lassign [dict get $devices $name] found pins values
        if {$found ne $model} {
            error "device $name is a '$found', expected '$model'"
        }
        if {$pins ne $nets} {
            error "device $name connects '$pins', expected '$nets'"
        }
        foreach {key value} $params {
            if {![dict exists $values $key]} {
                error "device $name has no $key"
            }
            if {[Differ [dict get $values $key] $value]} {
                error "device $name has $key=[dict get $values $key], expected $value"
            }
            dict unset values $key
        }
        foreach {key value} $values {
            if {![dict exists $defaults $key] || [Differ $value [dict get $defaults $key]]} {
                error "device $name has $key=$value, which the sizing does not give"
            }
        }
        dict unset devices $name
    }
    if {[dict size $devices]} {
        error "devices not in the sizing: [dict keys $devices]"
    }
    return [expr {[llength $expected] / 4}]
}

# Compare two SPICE numbers
proc elver::xschem::Differ {first second} {
    set a [elver::units::parse $first]
    set b [elver::units::parse $second]
    return [expr {abs($a - $b) > 1e-9 * max(abs($a), abs($b))}]
}
