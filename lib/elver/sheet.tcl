# CACE datasheet and its runners
package require Tcl 8.6

namespace eval elver::sheet {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable generator "elver-size sheet comp"
    variable config signoff/diode_comparator.toml
    variable folder designs/diode_comparator/cace
    variable schematics designs/diode_comparator/xschem
    variable description "Diode-switch comparator with its CTAT bias and gate driver"

    # Scale of each row unit to SI, and the ending that figures in it carry
    variable units {
        mV  {1e-3 _mv}
        uA  {1e-6 _ua}
        nA  {1e-9 _na}
        ns  {1e-9 _ns}
        pC  {1e-12 _pc}
        %   {1e-2 _pct}
        um2 {1 _um2}
        {}  {1 {}}
    }

    variable models {nominal mismatch}
    variable script three_sigma.py
    variable corner_file corners.lib
}

proc elver::sheet::main {args} {
    variable root
    variable folder
    set target [lindex $args 0]
    if {$target eq ""} {
        elver::cli::usage_error "sheet needs a target (known: comp)"
    }
    if {$target ne "comp"} {
        elver::cli::usage_error "unknown sheet target '$target' (known: comp)"
    }
    set words [lrange $args 1 end]
    set options [elver::cli::options {
        -from   {kind text}
        -runner {kind text}
        -jobs   {kind count}
        -o      {kind text}
        -source {kind text}
        -p      {kind text}
    } $words]

    # Hand a signoff run over to the document writer
    if {[dict exists $options from]} {
        foreach key {runner jobs o source p} {
            if {[dict exists $options $key]} {
                elver::cli::usage_error "option -from cannot be combined with -$key"
            }
        }
        set written [elver::datasheet::view [dict get $options from] \
            [file join $root doc diode_comparator.rst] [file join $root doc images]]
        foreach path $written {
            puts "sheet: wrote $path"
        }
        return
    }

    # Check the options before anything is written
    set runner [expr {[dict exists $options runner] ? [dict get $options runner]
        : ([auto_execok cace] ne "" ? "cace" : "plain")}]
    if {$runner ni {cace plain}} {
        elver::cli::usage_error "unknown runner '$runner' (known: cace, plain)"
    }
    set source [expr {[dict exists $options source] ? [dict get $options source] : "schematic"}]
    if {$source ne "schematic"} {
        elver::cli::usage_error "unknown source '$source' (known: schematic)"
    }
    set jobs [expr {[dict exists $options jobs] ? [dict get $options jobs] : [elver::lut::cores]}]
    set output [file normalize [expr {[dict exists $options o] ? [dict get $options o] : [file join $root build sheet]}]]
    set config [read_config]
    set names {}
    if {[dict exists $options p]} {
        set known [lmap row [dict get $config rows] {dict get $row name}]
        foreach name [split [dict get $options p] ,] {
            set name [string trim $name]
            if {$name ni $known} {
                elver::cli::usage_error "option -p: unknown parameter '$name' (known: [join $known {, }])"
            }
            if {$name ni $names} {
                lappend names $name
            }
        }
    }

    foreach path [write [file join $root $folder] $config] {
        puts "sheet: wrote $path"
    }
    run $runner [datasheet_path] $output $jobs $names
}

proc elver::sheet::datasheet_path {} {
    variable root
    variable folder
    return [file join $root $folder diode_comparator.yaml]
}

# Gather the corners, rows, benches and cell of the configuration
#
# An included file's tables come before those of the file that includes it.
proc elver::sheet::read_config {{path ""}} {
    variable root
    variable config
    if {$path eq ""} {
        set path [file join $root $config]
    }
    set result [dict create path $path corners {} rows {} benches {} cells {} includes {}]
    Gather result $path {}
    foreach key {corners rows benches cells} {
        if {![llength [dict get $result $key]]} {
            elver::cli::usage_error "$path and its includes have no \[\[[string range $key 0 end-1]\]\]"
        }
    }
    return $result
}

proc elver::sheet::Gather {resultName path chain} {
    variable root
    upvar 1 $resultName result
    if {$path in $chain} {
        elver::cli::usage_error "$path includes itself"
    }
    set sections [elver::datasheet::toml $path]

    # Read the included file first
    set top [lindex $sections 0 1]
    foreach key [dict keys $top] {
        if {$key ni {include kind kit name}} {
            elver::cli::usage_error "$path: unknown key $key"
        }
    }
    if {[dict exists $top kit]} {
        elver::kit::require [dict get $top kit]
    }
    if {[dict exists $top include]} {
        Gather result [file join $root [dict get $top include]] [linsert $chain end $path]
    }

    foreach section [lrange $sections 1 end] {
        lassign $section table fields
        switch -- $table {
            corner {
                Known $path corner $fields {name process vdd temp res cap hbt} {name process vdd temp}
                dict lappend result corners $fields
            }
            spec {
                Known $path spec $fields {name figure min max unit about stretch corners reason samples statistic} {name figure}
                dict lappend result rows $fields
            }
            bench {
                Known $path bench $fields {name deck post as_printed} {name deck}
                dict set result benches [dict get $fields name] $fields
            }
            cell {
                Known $path cell $fields {name layout schematic lef ports parasitics} {name schematic ports}
                dict set result cells [dict get $fields name] $fields
            }
            spice {
                if {[dict exists $fields include]} {
                    dict set result includes [concat [dict get $result includes] [dict get $fields include]]
                }
            }
        }
    }
}

# Refuse a table with an unknown or a missing key
proc elver::sheet::Known {path table fields allowed required} {
    set name [expr {[dict exists $fields name] ? " [dict get $fields name]" : ""}]
    foreach key [dict keys $fields] {
        if {$key ni $allowed} {
            elver::cli::usage_error "$path: \[\[$table\]\]$name has the key $key, which the datasheet cannot express"
        }
    }
    foreach key $required {
        if {![dict exists $fields $key]} {
            elver::cli::usage_error "$path: \[\[$table\]\]$name has no $key"
        }
    }
}

# Describe the parameter of one row
#
# Returns a dict of name, about, unit, limits, stretch, tool and, for an
# ngspice row, bench, variable, result, corners, models and seeds.
proc elver::sheet::parameter {config row} {
    variable units
    set name [dict get $row name]
    set figure [dict get $row figure]
    if {![regexp {^([A-Za-z0-9_]+)\.([A-Za-z0-9_]+)$} $figure -> source quantity]} {
        elver::cli::usage_error "row $name: figure '$figure' is not BENCH.NAME"
    }
    set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
    if {![dict exists $units $unit]} {
        elver::cli::usage_error "row $name: unit '$unit' has no SI scale here (known: [join [dict keys $units] {, }])"
    }
    set limits [dict create]
    foreach {key word} {min minimum max maximum} {
        if {[dict exists $row $key]} {
            if {![string is double -strict [dict get $row $key]]} {
                elver::cli::usage_error "row $name: $key '[dict get $row $key]' is not a number"
            }
            dict set limits $word [dict get $row $key]
        }
    }
    set stretch [expr {[dict exists $row stretch] && [dict get $row stretch]}]
    set about [expr {[dict exists $row about] ? [dict get $row about] : ""}]
    set result [dict create name $name about $about unit $unit limits $limits stretch $stretch]

    # Take the area from the layout, which CACE measures with Magic
    if {[dict exists [dict get $config cells] $source]} {
        if {$quantity ne "area_um2"} {
            elver::cli::usage_error "row $name: only the area of a cell can be measured, not $quantity"
        }
        return [dict merge $result [dict create tool magic_area result area]]
    }

    # Name the variable after the figure less its unit
    set ending [lindex [dict get $units $unit] 1]
    set variable $quantity
    if {$ending ne "" && [string match *$ending $quantity]} {
        set variable [string range $quantity 0 end-[string length $ending]]
    }

    # Pick the corners and samples of the row
    set known [lmap corner [dict get $config corners] {dict get $corner name}]
    set corners $known
    if {[dict exists $row corners]} {
        set corners [dict get $row corners]
        foreach corner $corners {
            if {$corner ni $known} {
                elver::cli::usage_error "row $name: unknown corner '$corner' (known: [join $known {, }])"
            }
        }
    }
    set statistic [expr {[dict exists $row statistic] ? [dict get $row statistic] : "worst"}]
    if {$statistic ni {worst 3sigma}} {
        elver::cli::usage_error "row $name: the datasheet has no statistic '$statistic' (known: worst, 3sigma)"
    }
    set seeds 1
    set models nominal
    if {[dict exists $row samples]} {
        set count [dict get $row samples]
        if {![string is digit -strict $count] || $count < 2} {
            elver::cli::usage_error "row $name: samples must be 2 or more, not '$count'"
        }
        set seeds {}
        for {set seed 1} {$seed <= $count} {incr seed} {
            lappend seeds $seed
        }
        set models mismatch
        if {![dict exists $row corners]} {
            set corners [lindex $known 0]
        }
    } elseif {$statistic ne "worst"} {
        elver::cli::usage_error "row $name: statistic $statistic needs samples"
    }
    set judged [expr {$statistic eq "3sigma" ? "${variable}_3sigma" : $variable}]
    return [dict merge $result [dict create tool ngspice bench $source quantity $quantity \
        variable $variable result $judged statistic $statistic corners $corners models $models seeds $seeds]]
}

# Write the datasheet

# Write the datasheet, its templates and its corner library into a folder
#
# A file whose bytes are already right is left alone, so that a run on a
# current datasheet changes nothing in the tree. Returns the files written.
proc elver::sheet::write {folder config} {
    variable corner_file
    set parameters [lmap row [dict get $config rows] {parameter $config $row}]

    # Build every text before writing any
    set files [list diode_comparator.yaml [datasheet_text $config $parameters]]
    lappend files [file join templates $corner_file] [corners_text $config]
    set benches {}
    foreach parameter $parameters {
        if {[dict get $parameter tool] eq "ngspice" && [dict exists [dict get $config benches] [dict get $parameter bench]]} {
            dict lappend benches [dict get $parameter bench] $parameter
        }
    }
    dict for {bench users} $benches {
        lappend files [file join templates $bench.sch] [template_text $config $bench $users]
    }

    set written {}
    foreach {name text} $files {
        set path [file join $folder $name]
        if {[file isfile $path] && [elver::datasheet::read_text $path] eq $text} {
            continue
        }
        elver::cli::write_file $path $text
        lappend written $path
    }
    return $written
}

# Relative path from the datasheet's folder to the repository root
proc elver::sheet::Up {} {
    variable folder
    return [join [lrepeat [llength [file split $folder]] ..] /]
}

# Quote a YAML scalar unless it is a plain word
proc elver::sheet::Scalar {text} {
    if {[regexp {^[A-Za-z0-9_./+-]+$} $text] && $text ni {true false null yes no on off}} {
        return $text
    }
    return "\"[string map {\\ \\\\ \" \\\"} $text]\""
}

proc elver::sheet::datasheet_text {config parameters} {
    variable root
    variable generator
    variable description
    variable folder
    variable schematics
    variable script
    set cell [lindex [dict keys [dict get $config cells]] 0]
    set fields [dict get $config cells $cell]
    set configName [string map [list $root/ {}] [dict get $config path]]
    set lines [list "# Generated by `$generator` from $configName, do not edit"]
    lappend lines "name: $cell" "description: [Scalar $description]" "PDK: [elver::kit::require ihp-sg13g2]" "cace_format: 5.2" ""

    # Place the folders from the repository root
    set layout [expr {[dict exists $fields layout] ? [file dirname [dict get $fields layout]] : "build/gds"}]
    set netlist [file dirname [dict get $fields schematic]]
    lappend lines "paths:" "  root: [Up]" "  schematic: $schematics" "  layout: $layout" "  netlist: $netlist" \
        "  templates: $folder/templates" "  scripts: $folder/scripts" "  runs: build/sheet/cace" ""

    # List the pins in port order with their directions from the symbol
    set directions [Pins [Symbol]]
    lappend lines "pins:"
    foreach port [dict get $fields ports] {
        if {![dict exists $directions $port]} {
            elver::cli::usage_error "the symbol [Symbol] has no pin $port"
        }
        lappend lines "  $port:" "    direction: [lindex [dict get $directions $port] 2]"
    }
    lappend lines ""

    # Describe the conditions that every template uses
    set corners [lmap corner [dict get $config corners] {dict get $corner name}]
    lappend lines "default_conditions:" \
        "  corner:" \
        "    description: [Scalar "corner of $configName, which sets the models, the temperature and vdd"]" \
        "    enumerate: \[[lindex $corners 0]\]" \
        "  models:" \
        "    description: [Scalar "nominal models, or the mismatch models of the sampled rows"]" \
        "    enumerate: \[nominal\]" \
        "  seed:" \
        "    description: [Scalar "ngspice seed, one for each mismatch sample"]" \
        "    enumerate: \[1\]" ""

    lappend lines "parameters:"
    foreach parameter $parameters {
        lappend lines "  [dict get $parameter name]:"
        if {[dict get $parameter about] ne ""} {
            lappend lines "    description: [Scalar [dict get $parameter about]]"
        }
        if {[dict get $parameter unit] ne ""} {
            lappend lines "    unit: [Scalar [dict get $parameter unit]]"
        }

        # Give the limits, and let no stretch limit fail the run
        lappend lines "    spec:" "      [dict get $parameter result]:"
        dict for {word value} [dict get $parameter limits] {
            lappend lines "        $word:" "          value: $value"
            if {[dict get $parameter stretch]} {
                lappend lines "          fail: false"
            }
        }

        if {[dict get $parameter tool] eq "magic_area"} {
            lappend lines "    tool: magic_area"
            continue
        }
        set variable [dict get $parameter variable]
        lappend lines "    tool:" "      ngspice:" \
            "        template: [dict get $parameter bench].sch" \
            "        suffix: _$variable.data" \
            "        variables: \[$variable\]"
        if {[dict get $parameter statistic] eq "3sigma"} {
            lappend lines "        collate: seed" "        script: $script" "        script_variables: \[${variable}_3sigma\]"
        }
        lappend lines "    conditions:" \
            "      corner:" "        enumerate: \[[join [dict get $parameter corners] {, }]\]" \
            "      models:" "        enumerate: \[[dict get $parameter models]\]" \
            "      seed:" "        enumerate: \[[join [dict get $parameter seeds] {, }]\]"
    }
    return [join $lines \n]\n
}

proc elver::sheet::Symbol {} {
    variable root
    variable schematics
    return [file join $root $schematics diode_comparator.sym]
}

# Read the pins of a symbol as name {x y direction}
proc elver::sheet::Pins {path} {
    if {![file isfile $path]} {
        elver::cli::usage_error "symbol $path not found"
    }
    set pins [dict create]
    foreach line [split [elver::datasheet::read_text $path] \n] {
        if {[regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+) dir=(\S+)\}} $line -> x1 y1 x2 y2 name direction]} {
            dict set pins $name [list [format %g [expr {($x1 + $x2) / 2}]] [format %g [expr {($y1 + $y2) / 2}]] $direction]
        }
    }
    return $pins
}

# Write one library section for each corner and model set
#
# The kit's files are named without a folder, because the kit's .spiceinit
# puts its model folder on ngspice's sourcepath, and CACE copies that file
# beside every run.
proc elver::sheet::corners_text {config} {
    variable generator
    set lines [list "* Corners of the diode-switch comparator, generated by `$generator`, do not edit"]
    foreach corner [dict get $config corners] {
        set options {}
        foreach group {res cap hbt} {
            if {[dict exists $corner $group]} {
                lappend options -$group [dict get $corner $group]
            }
        }
        foreach models {nominal mismatch} {
            set flags [expr {$models eq "mismatch" ? {-mismatch} : {}}]
            set section [dict get $corner name]_$models
            lappend lines "" ".lib $section"
            foreach {file name} [elver::kit::sections [dict get $corner process] {*}$options {*}$flags] {
                lappend lines ".lib $file $name"
            }
            lappend lines ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]" ".endl $section"
        }
    }
    return [join $lines \n]\n
}

# Turn a signoff deck into an xschem testbench template
#
# The deck's text goes into a code block with the kit's corner, the seed,
# the configuration's includes and the block's netlist as CACE placeholders
# above it. Each instance of the block becomes an instance of its symbol.
# After each print of a figure that a row judges, the figure is written in
# SI units to the data file that CACE reads, and figures that only the
# bench's post script prints are written by scripts/post.tcl.
proc elver::sheet::template_text {config bench users} {
    variable root
    variable generator
    variable folder
    variable units
    variable corner_file
    set fields [dict get $config benches $bench]
    set deck [file join $root [dict get $fields deck]]
    set cell [lindex [dict keys [dict get $config cells]] 0]
    set ports [dict get $config cells $cell ports]

    # Take the deck less its title and .end, with its own includes read in
    set lines [lrange [DeckLines $deck] 1 end]
    set body {}
    set instances {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase x* [lindex $words 0]] && [string equal -nocase [lindex $words end] $cell]} {
            if {[llength $words] != [llength $ports] + 2} {
                elver::cli::usage_error "$deck: '$line' does not connect the [llength $ports] ports of $cell"
            }
            lappend instances [lindex $words 0] [lrange $words 1 end-1]
            continue
        }
        lappend body [string map [list {$ROOT} CACE{root}] $line]
    }
    if {![llength $instances]} {
        elver::cli::usage_error "$deck has no instance of $cell"
    }

    # Find what each row needs from this bench
    set wanted [dict create]
    foreach parameter $users {
        set quantity [dict get $parameter quantity]
        dict set wanted [string tolower $quantity] [list $quantity [dict get $parameter variable] \
            [lindex [dict get $units [dict get $parameter unit]] 0]]
    }

    # Write each judged figure where the deck prints it
    set text {}
    set printed {}
    set control 0
    foreach line $body {
        lappend text $line
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".control"} {
            set control 1
        } elseif {$first eq ".endc"} {
            set control 0
        }
        if {!$control || $first ne "print"} {
            continue
        }
        regexp {^\s*} $line indent
        foreach word [lrange $words 1 end] {
            if {![dict exists $wanted [string tolower $word]]} {
                continue
            }
            lassign [dict get $wanted [string tolower $word]] quantity variable scale
            set value $word
            if {$scale != 1} {
                set value sheet_$variable
                lappend text "${indent}let $value = $word * $scale"
            }
            lappend text "${indent}echo \$&$value > CACE{filename}_CACE{N}_$variable.data"
            lappend printed [string tolower $word]
        }
    }

    # Hand the rest to the post script before the control section ends
    set rest {}
    dict for {key entry} $wanted {
        if {$key ni $printed} {
            lappend rest {*}$entry
        }
    }
    if {[llength $rest]} {
        if {![dict exists $fields post]} {
            elver::cli::usage_error "$deck never prints [join [lmap {quantity variable scale} $rest {set quantity}] {, }], and bench $bench has no post script"
        }
        set end [lsearch -exact -all [lmap line $text {string tolower [string trim $line]}] .endc]
        if {![llength $end]} {
            elver::cli::usage_error "$deck has no .control section for the post script"
        }
        set call "shell tclsh CACE{root}/$folder/scripts/post.tcl CACE{root} CACE{filename}_CACE{N} $rest -- [dict get $fields post]"
        set text [linsert $text [lindex $end end] $call]
    }

    # Put the corner, seed and netlists above the deck
    set header [list ".lib CACE{templates}/$corner_file CACE{corner}_CACE{models}" ".option seed=CACE{seed}"]
    foreach include [dict get $config includes] {
        lappend header ".include CACE{root}/$include"
    }
    lappend header ".include CACE{DUT_path}"
    set code [join [concat $header $text] \n]

    # Place the block's symbol once for each instance, with its nets
    set pins [Pins [Symbol]]
    set schematic [list "# Generated by `$generator` from [dict get $fields deck], do not edit" \
        "v {xschem version=3.4.7 file_version=1.2}" {G {}} {K {}} {V {}} {S {}} {E {}}]
    set x 0
    set label 0
    set driven {}
    foreach {name nets} $instances {
        lappend schematic "C {$cell.sym} $x 0 0 0 {name=$name}"
        foreach port $ports net $nets {
            lassign [dict get $pins $port] dx dy direction

            # Drive a net that only feeds inputs from a port, which keeps
            # xschem's check quiet, because the sources are in the code block
            set symbol lab_pin
            if {$direction eq "in" && $net ni $driven && [Feeds $instances $ports $pins $net]} {
                set symbol iopin
                lappend driven $net
            }
            set flip [expr {$dx < 0 && $symbol eq "iopin" || $dx > 0 && $symbol eq "lab_pin"}]
            set extra [expr {$symbol eq "lab_pin" ? " sig_type=std_logic" : ""}]
            lappend schematic "C {$symbol.sym} [expr {$x + $dx}] $dy 0 $flip {name=l[incr label]$extra lab=$net}"
        }
        incr x 400
    }
    set value [string map {\\ \\\\ \" \\\"} $code]
    lappend schematic "C {code_shown.sym} 0 240 0 0 {[Escape "name=deck only_toplevel=false value=\"$value\""]}"
    return [join $schematic \n]\n
}

# Tell whether a net reaches the block at inputs only
proc elver::sheet::Feeds {instances ports pins net} {
    foreach {name nets} $instances {
        foreach port $ports each $nets {
            if {$each eq $net && [lindex [dict get $pins $port] 2] ne "in"} {
                return 0
            }
        }
    }
    return 1
}

# Escape the braces and backslashes of an xschem property string
proc elver::sheet::Escape {text} {
    return [string map {\\ \\\\ \{ \\\{ \} \\\}} $text]
}

# Read a deck with each .include of $ROOT replaced by the file's lines
proc elver::sheet::DeckLines {path {chain {}}} {
    variable root
    if {![file isfile $path]} {
        elver::cli::usage_error "deck $path not found"
    }
    if {$path in $chain} {
        elver::cli::usage_error "$path includes itself"
    }
    set lines [split [string trimright [elver::datasheet::read_text $path] \n] \n]
    if {[string tolower [string trim [lindex $lines end]]] eq ".end"} {
        set lines [lrange $lines 0 end-1]
    }
    set result {}
    foreach line $lines {
        if {[regexp -nocase {^\s*\.inc(?:lude)?\s+\$ROOT/(\S+)\s*$} $line -> name]} {
            lappend result {*}[DeckLines [file join $root $name] [linsert $chain end $path]]
            continue
        }
        lappend result $line
    }
    return $result
}

# Read the datasheet

# Read the YAML that the writer produces
#
# Only mappings indented by two spaces, plain or double-quoted scalars and
# one-line lists of plain scalars are read. The result maps each field's
# path to its kind (map, scalar or list), its value and its line; a map's
# value is the list of its keys in order.
proc elver::sheet::yaml {path} {
    if {![file isfile $path]} {
        elver::cli::usage_error "datasheet $path not found"
    }
    set fields [dict create {} [list map {} 0]]
    set open [list {}]
    set number 0
    set tail [file tail $path]
    foreach line [split [elver::datasheet::read_text $path] \n] {
        incr number
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} {
            continue
        }
        if {[string first \t $line] >= 0} {
            elver::cli::usage_error "$tail line $number: a tab is not allowed"
        }
        regexp {^ *} $line spaces
        set depth [expr {[string length $spaces] / 2}]
        if {[string length $spaces] % 2 || $depth >= [llength $open]} {
            elver::cli::usage_error "$tail line $number: unexpected indentation"
        }
        set open [lrange $open 0 $depth]
        set parent [lindex $open end]
        if {![regexp {^([A-Za-z0-9_]+):(?: (.*))?$} [string range $line [string length $spaces] end] -> key text]} {
            elver::cli::usage_error "$tail line $number: cannot read '[string trim $line]'"
        }
        set here [linsert $parent end $key]
        lassign [dict get $fields $parent] kind keys where
        if {$key in $keys} {
            elver::cli::usage_error "$tail line $number: field [Dotted $here] given twice"
        }
        dict set fields $parent [list map [linsert $keys end $key] $where]

        # Open a map, or read a list or a scalar
        set text [string trim $text]
        if {$text eq ""} {
            dict set fields $here [list map {} $number]
            lappend open $here
        } elseif {[regexp {^\[(.*)\]$} $text -> inner]} {
            set items [lmap item [split $inner ,] {string trim $item}]
            if {[string trim $inner] eq ""} {
                set items {}
            }
            foreach item $items {
                if {![regexp {^[A-Za-z0-9_./+-]+$} $item]} {
                    elver::cli::usage_error "$tail line $number: garbled item '$item' in field [Dotted $here]"
                }
            }
            dict set fields $here [list list $items $number]
        } elseif {[regexp {^"((?:[^"\\]|\\["\\])*)"$} $text -> inner]} {
            dict set fields $here [list scalar [string map {\\" \" \\\\ \\} $inner] $number]
        } elseif {[regexp {^[A-Za-z0-9_./+-]+$} $text]} {
            dict set fields $here [list scalar $text $number]
        } else {
            elver::cli::usage_error "$tail line $number: garbled value '$text' of field [Dotted $here]"
        }
    }
    dict for {here entry} $fields {
        if {[lindex $entry 0] eq "map" && ![llength [lindex $entry 1]] && [llength $here]} {
            elver::cli::usage_error "$tail line [lindex $entry 2]: field [Dotted $here] has no value"
        }
    }
    return [dict create path $path fields $fields]
}

proc elver::sheet::Dotted {here} {
    return [join $here .]
}

# Return a field of a datasheet, refusing a missing one or one of another kind
proc elver::sheet::Field {sheet here kind} {
    set fields [dict get $sheet fields]
    set tail [file tail [dict get $sheet path]]
    if {![dict exists $fields $here]} {
        elver::cli::usage_error "$tail: missing field [Dotted $here]"
    }
    lassign [dict get $fields $here] found value number
    if {$found ne $kind} {
        elver::cli::usage_error "$tail line $number: field [Dotted $here] must be a $kind"
    }
    return $value
}

# Refuse fields that the writer never writes, and missing ones
proc elver::sheet::Keys {sheet here allowed required} {
    set keys [Field $sheet $here map]
    set tail [file tail [dict get $sheet path]]
    foreach key $keys {
        if {$key ni $allowed} {
            set number [lindex [dict get $sheet fields [linsert $here end $key]] 2]
            elver::cli::usage_error "$tail line $number: unknown field [Dotted [linsert $here end $key]]"
        }
    }
    foreach key $required {
        if {$key ni $keys} {
            elver::cli::usage_error "$tail: missing field [Dotted [linsert $here end $key]]"
        }
    }
    return $keys
}

proc elver::sheet::Garbled {sheet here value what} {
    set number [lindex [dict get $sheet fields $here] 2]
    elver::cli::usage_error "[file tail [dict get $sheet path]] line $number: garbled value '$value' of field [Dotted $here] ($what)"
}

# Read and check a datasheet for the plain runner
#
# Returns a dict of path, name, the absolute folders and the parameters in
# order, each a dict of name, unit, scale, spec, tool and, for ngspice,
# template, suffix, variables, statistic, corners, models and seeds.
proc elver::sheet::read_sheet {path} {
    variable units
    variable script
    variable models
    variable corner_file
    set sheet [yaml $path]
    Keys $sheet {} {name description PDK cace_format paths pins default_conditions parameters} \
        {name description PDK cace_format paths pins default_conditions parameters}

    set name [Field $sheet name scalar]
    if {![regexp {^[A-Za-z0-9_]+$} $name]} {
        Garbled $sheet name $name "a cell name"
    }
    Field $sheet description scalar
    if {[Field $sheet PDK scalar] ne "ihp-sg13g2"} {
        Garbled $sheet PDK [Field $sheet PDK scalar] "only ihp-sg13g2"
    }
    if {[Field $sheet cace_format scalar] ne "5.2"} {
        Garbled $sheet cace_format [Field $sheet cace_format scalar] "format 5.2"
    }

    # Resolve the folders from the datasheet's own folder
    set keys {root schematic layout netlist templates scripts runs}
    Keys $sheet paths $keys $keys
    set top [file normalize [file join [file dirname [file normalize $path]] [Field $sheet {paths root} scalar]]]
    set paths [dict create root $top]
    foreach key [lrange $keys 1 end] {
        dict set paths $key [file join $top [Field $sheet [list paths $key] scalar]]
    }

    foreach pin [Field $sheet pins map] {
        Keys $sheet [list pins $pin] {direction} {direction}
        set direction [Field $sheet [list pins $pin direction] scalar]
        if {$direction ni {in out inout}} {
            Garbled $sheet [list pins $pin direction] $direction "in, out or inout"
        }
    }

    # Know the corner sections that the templates can load
    set library [file join [dict get $paths templates] $corner_file]
    if {![file isfile $library]} {
        elver::cli::usage_error "corner library $library not found"
    }
    set sections [regexp -all -inline -line {^\.lib (\S+)$} [elver::datasheet::read_text $library]]
    set sections [lmap {line section} $sections {set section}]
    set conditions {corner models seed}
    Keys $sheet default_conditions $conditions $conditions
    foreach condition $conditions {
        Keys $sheet [list default_conditions $condition] {description enumerate} {enumerate}
        Field $sheet [list default_conditions $condition enumerate] list
    }

    set parameters {}
    foreach parameter [Field $sheet parameters map] {
        set here [list parameters $parameter]
        set keys [Keys $sheet $here {description unit spec tool conditions} {spec tool}]
        set unit [expr {"unit" in $keys ? [Field $sheet [linsert $here end unit] scalar] : ""}]
        if {![dict exists $units $unit]} {
            Garbled $sheet [linsert $here end unit] $unit "one of [join [lrange [dict keys $units] 0 end-1] {, }]"
        }
        if {"description" in $keys} {
            Field $sheet [linsert $here end description] scalar
        }
        set entry [dict create name $parameter unit $unit scale [lindex [dict get $units $unit] 0]]

        # Read the limits of each judged result
        set spec [dict create]
        foreach result [Field $sheet [linsert $here end spec] map] {
            set limits [dict create]
            foreach word [Keys $sheet [concat $here spec $result] {minimum maximum} {}] {
                set place [concat $here spec $result $word]
                set fieldKeys [Keys $sheet $place {value fail} {value}]
                set value [Field $sheet [linsert $place end value] scalar]
                if {![string is double -strict $value]} {
                    Garbled $sheet [linsert $place end value] $value "a number"
                }
                set fail 1
                if {"fail" in $fieldKeys} {
                    set fail [Field $sheet [linsert $place end fail] scalar]
                    if {$fail ni {true false}} {
                        Garbled $sheet [linsert $place end fail] $fail "true or false"
                    }
                    set fail [expr {$fail eq "true"}]
                }
                dict set limits $word [dict create value $value fail $fail]
            }
            if {![dict size $limits]} {
                elver::cli::usage_error "[file tail $path]: missing field [Dotted [concat $here spec $result]].minimum or .maximum"
            }
            dict set spec $result $limits
        }
        dict set entry spec $spec

        # Take an area measurement as it is, since it needs the layout
        set toolHere [linsert $here end tool]
        if {[lindex [dict get $sheet fields $toolHere] 0] eq "scalar"} {
            set tool [Field $sheet $toolHere scalar]
            if {$tool ne "magic_area"} {
                Garbled $sheet $toolHere $tool "magic_area, or ngspice with its settings"
            }
            if {"conditions" in $keys} {
                elver::cli::usage_error "[file tail $path]: unknown field [Dotted [linsert $here end conditions]]"
            }
            foreach result [dict keys $spec] {
                if {$result ni {area width height}} {
                    Garbled $sheet [concat $here spec] $result "area, width or height"
                }
            }
            lappend parameters [dict merge $entry [dict create tool magic_area]]
            continue
        }

        # Read the template, its results and its statistic
        Keys $sheet $toolHere {ngspice} {ngspice}
        set place [linsert $toolHere end ngspice]
        set toolKeys [Keys $sheet $place {template suffix variables collate script script_variables} {template suffix variables}]
        set template [Field $sheet [linsert $place end template] scalar]
        if {![regexp {^[A-Za-z0-9_]+\.sch$} $template]} {
            Garbled $sheet [linsert $place end template] $template "a schematic name"
        }
        set suffix [Field $sheet [linsert $place end suffix] scalar]
        if {![regexp {^[A-Za-z0-9_.]+$} $suffix]} {
            Garbled $sheet [linsert $place end suffix] $suffix "a file ending"
        }
        set variables [Field $sheet [linsert $place end variables] list]
        if {![llength $variables]} {
            Garbled $sheet [linsert $place end variables] {} "one name or more"
        }
        set statistic worst
        set judged $variables
        if {"collate" in $toolKeys || "script" in $toolKeys || "script_variables" in $toolKeys} {
            foreach key {collate script script_variables} {
                if {$key ni $toolKeys} {
                    elver::cli::usage_error "[file tail $path]: missing field [Dotted [linsert $place end $key]]"
                }
            }
            set collate [Field $sheet [linsert $place end collate] scalar]
            if {$collate ne "seed"} {
                Garbled $sheet [linsert $place end collate] $collate "only seed"
            }
            set named [Field $sheet [linsert $place end script] scalar]
            if {$named ne $script} {
                Garbled $sheet [linsert $place end script] $named "only $script"
            }
            set expected [lmap variable $variables {string cat $variable _3sigma}]
            set given [Field $sheet [linsert $place end script_variables] list]
            if {$given ne $expected} {
                Garbled $sheet [linsert $place end script_variables] $given "$script gives [join $expected {, }]"
            }
            set statistic 3sigma
            set judged $expected
        }
        foreach result [dict keys $spec] {
            if {$result ni $judged} {
                Garbled $sheet [concat $here spec] $result "a result of [join $judged {, }]"
            }
        }

        # Read the conditions, which must name corner sections and seeds
        Keys $sheet [linsert $here end conditions] $conditions $conditions
        set values [dict create]
        foreach condition $conditions {
            set place [concat $here conditions $condition]
            Keys $sheet $place {enumerate} {enumerate}
            set items [Field $sheet [linsert $place end enumerate] list]
            if {![llength $items]} {
                Garbled $sheet [linsert $place end enumerate] {} "one value or more"
            }
            dict set values $condition $items
        }
        foreach item [dict get $values models] {
            if {$item ni $models} {
                Garbled $sheet [concat $here conditions models enumerate] $item "nominal or mismatch"
            }
        }
        foreach item [dict get $values seed] {
            if {![string is digit -strict $item] || $item < 1} {
                Garbled $sheet [concat $here conditions seed enumerate] $item "a positive integer"
            }
        }
        foreach corner [dict get $values corner] {
            foreach item [dict get $values models] {
                if {"${corner}_$item" ni $sections} {
                    Garbled $sheet [concat $here conditions corner enumerate] $corner "a section of $library"
                }
            }
        }
        if {$statistic eq "3sigma" && [llength [dict get $values seed]] < 2} {
            Garbled $sheet [concat $here conditions seed enumerate] [dict get $values seed] "two seeds or more for a statistic"
        }
        lappend parameters [dict merge $entry [dict create tool ngspice template $template suffix $suffix \
            variables $variables statistic $statistic corners [dict get $values corner] \
            models [dict get $values models] seeds [dict get $values seed]]]
    }
    return [dict create path [file normalize $path] name $name paths $paths parameters $parameters]
}

# Run the datasheet

# Run a datasheet and write its results table
#
# Both runners give a list of runs, each a dict of parameter, corner,
# models, seed and values (variable to numbers in SI units), from which the
# same table is made.
proc elver::sheet::run {runner path output jobs names} {
    set sheet [read_sheet $path]
    set chosen [dict get $sheet parameters]
    if {[llength $names]} {
        set chosen [lmap parameter $chosen {expr {[dict get $parameter name] in $names ? $parameter : [continue]}}]
    }
    set templates [dict get $sheet paths templates]
    set missing {}
    foreach parameter $chosen {
        if {[dict get $parameter tool] eq "ngspice" && ![file isfile [file join $templates [dict get $parameter template]]]} {
            lappend missing [dict get $parameter name]
        }
    }
    set netlist [file join [dict get $sheet paths netlist] [dict get $sheet name].spice]
    if {![file isfile $netlist]} {
        elver::cli::usage_error "netlist $netlist is missing (make netlist writes it)"
    }

    # Clear the old results, so that a failed run leaves none behind
    file mkdir $output
    foreach name {results.md values.csv} {
        file delete [file join $output $name]
    }

    set started [clock milliseconds]
    if {$runner eq "cace"} {
        lassign [run_cace $sheet $chosen $missing $output $jobs] runs verdicts
    } else {
        set runs [run_plain $sheet $chosen $missing $jobs]
        set verdicts {}
    }
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

    # Judge every chosen parameter and compare with CACE's own verdicts
    set rows {}
    foreach parameter $chosen {
        foreach row [judge $parameter $runs [expr {[dict get $parameter name] in $missing}]] {
            set key [list [dict get $parameter name] [dict get $row result]]
            if {[dict exists $verdicts $key]} {
                Agree $row [dict get $verdicts $key] $output
            }
            lappend rows $row
        }
    }
    set table [table $rows]
    puts $table
    set title "# [dict get $sheet name] at schematic level\n\nRunner $runner, [Duration $seconds] on $jobs jobs.\n"
    elver::cli::write_file [file join $output results.md] "$title\n$table\n"
    elver::cli::write_file [file join $output values.csv] [values_text $chosen $runs]
    puts "sheet: $runner runner took [Duration $seconds] on $jobs jobs"
    puts "sheet: wrote [file join $output results.md]"
    puts "sheet: wrote [file join $output values.csv]"
}

proc elver::sheet::Duration {seconds} {
    set minutes [expr {int($seconds) / 60}]
    return [expr {$minutes ? [format "%d min %.0f s" $minutes [expr {$seconds - 60 * $minutes}]] : [format "%.1f s" $seconds]}]
}

# Refuse a CACE verdict that its own values do not give
proc elver::sheet::Agree {row verdict output} {
    set expected [dict get {met Pass unmet Fail {stretch met} Pass {stretch unmet} Pass skipped Skip {no bench} Skip} [dict get $row status]]
    if {$verdict ne $expected} {
        elver::ngspice::run_error "CACE judged [dict get $row parameter] '$verdict', but its runs give [dict get $row status] (run [file join $output cace])"
    }
}

# Plan the runs of the chosen parameters
#
# A run is one template at one corner, model set and seed. Parameters that
# need the same run share it, since the deck is the same.
proc elver::sheet::plan {chosen} {
    set runs [dict create]
    foreach parameter $chosen {
        if {[dict get $parameter tool] ne "ngspice"} {
            continue
        }
        foreach corner [dict get $parameter corners] {
            foreach models [dict get $parameter models] {
                foreach seed [dict get $parameter seeds] {
                    set key [list [dict get $parameter template] $corner $models $seed]
                    dict lappend runs $key [dict get $parameter name]
                }
            }
        }
    }

    # Start the runs without mismatch first, because the long ones are among them
    set first {}
    set last {}
    dict for {key users} $runs {
        if {[lindex $key 2] eq "nominal"} {
            lappend first $key $users
        } else {
            lappend last $key $users
        }
    }
    return [concat $first $last]
}

# Run the datasheet with xschem and ngspice alone
proc elver::sheet::run_plain {sheet chosen missing jobs} {
    set chosen [lmap parameter $chosen {expr {[dict get $parameter name] in $missing ? [continue] : $parameter}}]
    set byName [dict create]
    foreach parameter $chosen {
        dict set byName [dict get $parameter name] $parameter
    }
    set planned [plan $chosen]
    if {![llength $planned]} {
        return {}
    }

    # Netlist each template once, with its placeholders still in it
    set decks [dict create]
    foreach {key users} $planned {
        set template [lindex $key 0]
        if {![dict exists $decks $template]} {
            puts "sheet: netlisting $template"
            dict set decks $template [netlist_template $sheet $template]
        }
    }

    # Fill the placeholders of each run
    set work {}
    set netlist [file join [dict get $sheet paths netlist] [dict get $sheet name].spice]
    foreach {key users} $planned {
        lassign $key template corner models seed
        set stem [file rootname $template]
        set values [dict create corner $corner models $models seed $seed filename $stem N 0 \
            root [dict get $sheet paths root] templates [dict get $sheet paths templates] \
            DUT_path $netlist include_DUT $netlist DUT_name [dict get $sheet name] \
            netlist_source schematic jobs 1 PDK ihp-sg13g2 PDK_ROOT [file dirname [elver::kit::root]]]
        set files {}
        foreach name $users {
            set parameter [dict get $byName $name]
            lappend files ${stem}_0[dict get $parameter suffix] [dict get $parameter variables]
        }
        lappend work [dict create order [llength $work] key $key users $users deck $stem.spice \
            text [substitute [dict get $decks $template] $values $template] files $files]
    }
    puts "sheet: [llength $work] runs on $jobs jobs"
    return [schedule $work $jobs]
}

# Netlist a template with xschem, as CACE does, and return the text
proc elver::sheet::netlist_template {sheet template} {
    global env
    set stem [file rootname $template]
    set folder [elver::ngspice::folder sheet_xschem_$stem]
    set source [file join [dict get $sheet paths templates] $template]
    file copy -force $source [file join $folder $template]

    # Mark the block's symbol primitive, so that the netlist only instances it
    set symbol [file join [dict get $sheet paths schematic] [dict get $sheet name].sym]
    if {![file isfile $symbol]} {
        elver::cli::usage_error "symbol $symbol not found"
    }
    elver::cli::write_file [file join $folder [file tail $symbol]] [string map {type=subcircuit type=primitive} [elver::datasheet::read_text $symbol]]

    if {[auto_execok xschem] eq ""} {
        elver::ngspice::run_error "xschem is not on PATH"
    }
    set rcfile [file join [elver::kit::root] libs.tech xschem xschemrc]
    if {![info exists env(HOME)] || $env(HOME) eq ""} {
        elver::ngspice::run_error "HOME is not set, and xschem needs \$HOME/.xschem"
    }
    file mkdir [file join $env(HOME) .xschem]

    # Keep the undo buffer in memory, because xschem names its undo folder
    # after the second, and a second run started in the same second fails.
    # xschem finds the symbol from the folder it starts in.
    set log [file join $folder xschem.log]
    set command [list env PDK=ihp-sg13g2 xschem -n -s -q -x -r --rcfile $rcfile \
        --tcl {set undo_type memory} -o $folder -N $stem.spice $template]
    set here [pwd]
    cd $folder
    set status [catch {exec {*}$command < /dev/null > $log 2>@1} message]
    cd $here
    if {$status} {
        elver::ngspice::run_error "xschem failed on $template: [lindex [split $message \n] 0] (run $folder)"
    }
    set path [file join $folder $stem.spice]
    if {![file isfile $path]} {
        elver::ngspice::run_error "xschem wrote no netlist of $template (run $folder)"
    }
    set text [elver::datasheet::read_text $path]
    if {[regexp -line {^(.*IS MISSING.*)$} $text -> line]} {
        elver::ngspice::run_error "xschem left out a symbol of $template: '[string trim $line]' (run $folder)"
    }
    return $text
}

# Fill the CACE placeholders of a netlist
proc elver::sheet::substitute {text values template} {
    set result {}
    set start 0
    foreach {range name} [regexp -all -indices -inline {CACE\{([^\}]+)\}} $text] {
        set word [string range $text {*}$name]
        if {![dict exists $values $word]} {
            elver::cli::usage_error "template $template uses CACE{$word}, which the plain runner does not know"
        }
        append result [string range $text $start [lindex $range 0]-1] [dict get $values $word]
        set start [expr {[lindex $range 1] + 1}]
    }
    if {[string first CACE\[ $text] >= 0} {
        elver::cli::usage_error "template $template holds a CACE\[...\] expression, which the plain runner does not evaluate"
    }
    return [append result [string range $text $start end]]
}

# Run decks on a number of workers, each in its own run folder
#
# Each entry of work has its place in the plan, a key, the deck's name and
# text, and the data files to read, each with its variables. A failed run
# stops the others and raises an error that names the run and its folder.
proc elver::sheet::schedule {work jobs} {
    variable state
    set count [expr {min($jobs, [llength $work])}]
    set folders {}
    for {set worker 1} {$worker <= $count} {incr worker} {
        lappend folders [elver::ngspice::folder sheet_$worker]
    }
    set groups [dict create]
    foreach entry $work {
        dict incr groups [lrange [dict get $entry key] 0 2]
    }
    set state [dict create waiting $work idle $folders running {} text {} runs {} error {} \
        done 0 total [llength $work] groups $groups]

    try {
        Launch
        while {[dict size [dict get $state running]] && [dict get $state error] eq ""} {
            vwait [namespace current]::state
        }
    } finally {
        set failure [dict get $state error]
        dict for {channel entry} [dict get $state running] {
            foreach process [pid $channel] {
                catch {exec kill $process}
            }
            catch {close $channel}
        }
        set runs [dict get $state runs]
        unset state
    }
    if {$failure ne ""} {
        return -options [lindex $failure 1] [lindex $failure 0]
    }

    # Give the runs in the planned order, whatever order they ended in
    return [lmap pair [lsort -integer -index 0 $runs] {lindex $pair 1}]
}

# Start waiting runs on idle workers
proc elver::sheet::Launch {} {
    variable state
    while {[llength [dict get $state idle]] && [llength [dict get $state waiting]]} {
        set idle [lassign [dict get $state idle] folder]
        set waiting [lassign [dict get $state waiting] entry]
        dict set state idle $idle
        dict set state waiting $waiting

        # Empty the worker's folder and write the deck
        foreach path [glob -nocomplain -directory $folder *] {
            file delete -force $path
        }
        set deck [dict get $entry deck]
        elver::cli::write_file [file join $folder $deck] [dict get $entry text]
        elver::ngspice::prepare $folder $deck
        set channel [elver::ngspice::start $folder $deck]
        dict set entry folder $folder
        dict set state running $channel $entry
        dict set state text $channel {}
        fileevent $channel readable [list [namespace current]::Collect $channel]
    }
}

# Read a run's output and, at its end, its data files
proc elver::sheet::Collect {channel} {
    variable state
    dict set state text $channel [list {*}[dict get $state text $channel] [read $channel]]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message options]
    set entry [dict get $state running $channel]
    dict unset state running $channel
    set output [join [dict get $state text $channel] ""]
    dict unset state text $channel
    set folder [dict get $entry folder]
    set log [open [file join $folder ngspice.out] w]
    fconfigure $log -translation binary
    puts -nonewline $log $output
    close $log

    if {[catch {
        lassign [dict get $entry key] template corner models seed
        set where "[file rootname $template] at $corner with $models models, seed $seed"
        if {[catch {
            elver::ngspice::judge $folder $status $message [expr {$status ? [dict get $options -errorcode] : {}}] $output
        } failure]} {
            elver::ngspice::run_error "$where: $failure"
        }
        set values [dict create]
        foreach {name variables} [dict get $entry files] {
            set values [dict merge $values [read_data [file join $folder $name] $variables $where]]
        }
        foreach user [dict get $entry users] {
            dict lappend state runs [list [dict get $entry order] \
                [dict create parameter $user corner $corner models $models seed $seed values $values]]
        }
        dict incr state done
        set group [lrange [dict get $entry key] 0 2]
        set remaining [expr {[dict get $state groups $group] - 1}]
        dict set state groups $group $remaining
        if {$remaining == 0} {
            set samples [expr {$models eq "mismatch" ? " with mismatch" : ""}]
            puts "sheet: [file rootname $template] at $corner$samples done ([dict get $state done] of [dict get $state total] runs)"
            flush stdout
        }
        dict lappend state idle $folder
        Launch
    } failure failureOptions]} {
        dict set state error [list $failure $failureOptions]
    }
}

# Read a data file as CACE does, one column a variable
proc elver::sheet::read_data {path variables where} {
    set folder [file dirname $path]
    if {![file isfile $path]} {
        elver::ngspice::run_error "$where wrote no [file tail $path] (run $folder)"
    }
    set values [dict create]
    foreach variable $variables {
        dict set values $variable {}
    }
    foreach line [split [elver::datasheet::read_text $path] \n] {
        set entries [regexp -all -inline {\S+} $line]
        if {[llength $entries] > [llength $variables]} {
            elver::ngspice::run_error "$where: [file tail $path] has more columns than [join $variables {, }] (run $folder)"
        }
        foreach entry $entries variable [lrange $variables 0 [llength $entries]-1] {
            if {![Finite $entry]} {
                elver::ngspice::run_error "$where: [file tail $path] holds '$entry', which is not a number (run $folder)"
            }
            dict lappend values $variable $entry
        }
    }
    dict for {variable numbers} $values {
        if {![llength $numbers]} {
            elver::ngspice::run_error "$where: [file tail $path] has no value of $variable (run $folder)"
        }
    }
    return $values
}

# Accept a finite number only, since Tcl also reads nan and inf as doubles
proc elver::sheet::Finite {text} {
    return [expr {[string is double -strict $text] && ![catch {expr {abs(double($text)) < Inf}} finite] && $finite}]
}

# Run the datasheet with CACE and collect its runs
#
# xschem is called through a small script that adds the memory undo
# buffer, because CACE netlists several templates at once and xschem
# fails when two copies start in the same second. Returns the runs and
# CACE's verdict of each parameter and result.
proc elver::sheet::run_cace {sheet chosen missing output jobs} {
    global env
    set cace [auto_execok cace]
    if {$cace eq ""} {
        elver::ngspice::run_error "cace is not on PATH (make cace installs it into build/cace-venv)"
    }
    set xschem [auto_execok xschem]
    if {$xschem eq ""} {
        elver::ngspice::run_error "xschem is not on PATH"
    }
    if {![info exists env(HOME)] || $env(HOME) eq ""} {
        elver::ngspice::run_error "HOME is not set, and xschem needs \$HOME/.xschem"
    }
    file mkdir [file join $env(HOME) .xschem]
    set version [string trim [exec {*}$cace --version]]

    # Start from an empty run folder with the xschem wrapper
    set folder [file join $output cace]
    file delete -force $folder
    set bin [file join $folder bin]
    file mkdir $bin
    set wrapper [file join $bin xschem]
    elver::cli::write_file $wrapper "#!/bin/sh\nexec [lindex $xschem 0] --tcl 'set undo_type memory' \"\$@\"\n"
    file attributes $wrapper -permissions 0755

    set names [lmap parameter $chosen {expr {[dict get $parameter name] in $missing ? [continue] : [dict get $parameter name]}}]
    if {![llength $names]} {
        return {{} {}}
    }
    set command [list {*}$cace [dict get $sheet path] -s schematic -j $jobs --run-path $folder --no-progress-bar -p {*}$names]
    set log [file join $output cace.log]
    puts "sheet: running $version on [llength $names] parameters, log $log"
    flush stdout

    # Follow CACE's log and report each parameter as it completes
    set environment [list env PDK=ihp-sg13g2 PDK_ROOT=[file dirname [elver::kit::root]] OMP_NUM_THREADS=1 \
        PATH=$bin:$env(PATH) COLUMNS=200]
    set channel [open |[list {*}$environment {*}$command < /dev/null 2>@1] r]
    set capture [open $log w]
    while {[gets $channel line] >= 0} {
        puts $capture $line
        if {[regexp {Completed (\S+): (\S+)} $line -> name verdict]} {
            puts "sheet: cace completed $name ($verdict)"
            flush stdout
        }
    }
    close $capture
    set status [catch {close $channel} message options]
    if {$status && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        elver::ngspice::run_error "cace failed: $message (log $log)"
    }

    # Read the one run that CACE made
    set made [glob -nocomplain -types d -directory $folder RUN_*]
    if {[llength $made] != 1} {
        elver::ngspice::run_error "cace made [llength $made] run folders in $folder, not one (log $log)"
    }
    set made [lindex $made 0]
    set verdicts [cace_verdicts [file join $made summary.md] $log]
    set runs {}
    foreach parameter $chosen {
        set name [dict get $parameter name]
        if {[dict get $parameter tool] ne "ngspice" || $name in $missing} {
            continue
        }
        foreach {key verdict} $verdicts {
            if {[lindex $key 0] eq $name && $verdict eq "Error"} {
                elver::ngspice::run_error "cace reported an error in $name (run [file join $made parameters $name], log $log)"
            }
        }
        lappend runs {*}[cace_runs [file join $made parameters $name] $parameter]
    }
    return [list $runs $verdicts]
}

# Read CACE's verdict of each parameter and result from its summary
proc elver::sheet::cace_verdicts {path log} {
    if {![file isfile $path]} {
        elver::ngspice::run_error "cace wrote no summary $path (log $log)"
    }
    set verdicts [dict create]
    foreach line [split [elver::datasheet::read_text $path] \n] {
        set cells [lmap cell [split $line |] {string trim $cell " \t\u200b"}]
        if {[llength $cells] < 12 || [lindex $cells 1] in {Parameter {}} || [string match :-* [lindex $cells 1]]} {
            continue
        }
        dict set verdicts [list [lindex $cells 1] [lindex $cells 3]] [lindex [lindex $cells 10] 0]
    }
    return $verdicts
}

# Collect the runs of one parameter from CACE's run folders
proc elver::sheet::cace_runs {folder parameter} {
    set stem [file rootname [dict get $parameter template]]
    set found {}
    foreach outer [lsort -dictionary [glob -nocomplain -types d -directory $folder run_*]] {
        set inner [lsort -dictionary [glob -nocomplain -types d -directory $outer run_*]]
        foreach place [expr {[llength $inner] ? $inner : [list $outer]}] {
            set conditions [cace_conditions [file join $place conditions.yaml]]
            set where "[dict get $parameter name] run $place"
            set path [file join $place ${stem}_[dict get $conditions N][dict get $parameter suffix]]
            set values [read_data $path [dict get $parameter variables] $where]
            lappend found [dict create parameter [dict get $parameter name] corner [dict get $conditions corner] \
                models [dict get $conditions models] seed [dict get $conditions seed] values $values]
        }
    }
    if {![llength $found]} {
        elver::ngspice::run_error "cace left no runs of [dict get $parameter name] in $folder"
    }
    return $found
}

# Read the conditions that CACE wrote beside a run
proc elver::sheet::cace_conditions {path} {
    if {![file isfile $path]} {
        elver::ngspice::run_error "cace wrote no $path"
    }
    set conditions [dict create]
    foreach line [split [elver::datasheet::read_text $path] \n] {
        if {[regexp {^([A-Za-z0-9_]+): '?([^']*)'?$} $line -> key value]} {
            dict set conditions $key $value
        }
    }
    foreach key {N corner models seed} {
        if {![dict exists $conditions $key]} {
            elver::ngspice::run_error "$path has no $key"
        }
    }
    return $conditions
}

# Judge the results

# Judge each result of one parameter
#
# Returns one row a result, a dict of parameter, result, unit, limits,
# stretch, worst, where and status. Values are in the row's unit.
proc elver::sheet::judge {parameter runs missing} {
    set name [dict get $parameter name]
    set rows {}
    dict for {result limits} [dict get $parameter spec] {
        set stretch 0
        foreach limit [dict values $limits] {
            if {![dict get $limit fail]} {
                set stretch 1
            }
        }
        set row [dict create parameter $name result $result unit [dict get $parameter unit] limits $limits \
            stretch $stretch worst {} where {}]
        if {[dict get $parameter tool] ne "ngspice"} {
            lappend rows [dict merge $row {status skipped where "needs the layout"}]
            continue
        }
        if {$missing} {
            lappend rows [dict merge $row [list status {no bench} where "no template [dict get $parameter template]"]]
            continue
        }
        set values [result_values $parameter $result $runs]
        if {![llength $values]} {
            error "no runs of $name"
        }
        lassign [worst $values $limits] value where
        set met [expr {[margin $value $limits] >= 0}]
        set status [expr {$met ? "met" : "unmet"}]
        if {$stretch} {
            set status "stretch $status"
        }
        lappend rows [dict merge $row [dict create worst $value where $where status $status]]
    }
    return $rows
}

# Return value and place pairs of one result, in the row's unit
proc elver::sheet::result_values {parameter result runs} {
    set scale [dict get $parameter scale]
    set name [dict get $parameter name]
    set values {}
    if {[dict get $parameter statistic] eq "3sigma"} {
        set variable [string range $result 0 end-7]
        set groups [dict create]
        foreach run $runs {
            if {[dict get $run parameter] eq $name} {
                dict lappend groups [dict get $run corner] {*}[dict get $run values $variable]
            }
        }
        dict for {corner samples} $groups {
            lassign [statistics $samples] mean sigma
            set where "$corner, 3sigma of [llength $samples] samples"
            lappend values [expr {($mean - 3 * $sigma) / $scale}] $where [expr {($mean + 3 * $sigma) / $scale}] $where
        }
        return $values
    }
    foreach run $runs {
        if {[dict get $run parameter] ne $name} {
            continue
        }
        set where [dict get $run corner]
        if {[dict get $run models] eq "mismatch"} {
            append where ", seed [dict get $run seed]"
        }
        foreach number [dict get $run values $result] {
            lappend values [expr {$number / $scale}] $where
        }
    }
    return $values
}

# Return the mean and the sample standard deviation
#
# Signoff divides by n - 1, and only that reproduces its 3-sigma figures.
proc elver::sheet::statistics {samples} {
    set count [llength $samples]
    if {$count < 2} {
        error "a standard deviation needs two samples or more, not $count"
    }
    set sum 0.0
    foreach sample $samples {
        set sum [expr {$sum + $sample}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach sample $samples {
        set squares [expr {$squares + ($sample - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($squares / ($count - 1))}]]
}

# Distance of a value inside its limits, negative outside
proc elver::sheet::margin {value limits} {
    set margins {}
    if {[dict exists $limits minimum]} {
        lappend margins [expr {$value - [dict get $limits minimum value]}]
    }
    if {[dict exists $limits maximum]} {
        lappend margins [expr {[dict get $limits maximum value] - $value}]
    }
    if {![llength $margins]} {
        return 0
    }
    return [tcl::mathfunc::min {*}$margins]
}

# Pick the value with the least margin, the first of equals
proc elver::sheet::worst {values limits} {
    set best {}
    foreach {value where} $values {
        set distance [margin $value $limits]
        if {$best eq "" || $distance < [lindex $best 0]} {
            set best [list $distance $value $where]
        }
    }
    return [lrange $best 1 2]
}

# Write the results table in Markdown
proc elver::sheet::table {rows} {
    set lines [list "| Parameter | Min | Max | Unit | Worst | At | Status |" "|---|---|---|---|---|---|---|"]
    foreach row $rows {
        set limits [dict get $row limits]
        set bounds {}
        foreach word {minimum maximum} {
            lappend bounds [expr {[dict exists $limits $word] ? [dict get $limits $word value] : ""}]
        }
        set worst [dict get $row worst]
        set shown [expr {$worst eq "" ? "" : [format %.5g $worst]}]
        lappend lines "| [dict get $row parameter] | [join $bounds { | }] | [dict get $row unit] | $shown | [dict get $row where] | [dict get $row status] |"
    }
    return [join $lines \n]
}

# Write every run's values in the row's unit
proc elver::sheet::values_text {chosen runs} {
    set lines [list "parameter,corner,models,seed,variable,value,unit"]
    foreach parameter $chosen {
        set name [dict get $parameter name]
        foreach run $runs {
            if {[dict get $run parameter] ne $name} {
                continue
            }
            dict for {variable numbers} [dict get $run values] {
                if {$variable ni [dict get $parameter variables]} {
                    continue
                }
                foreach number $numbers {
                    lappend lines [join [list $name [dict get $run corner] [dict get $run models] [dict get $run seed] \
                        $variable [format %.6g [expr {$number / [dict get $parameter scale]}]] [dict get $parameter unit]] ,]
                }
            }
        }
    }
    return [join $lines \n]\n
}
