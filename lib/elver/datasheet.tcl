# Datasheet of a signoff run
package require Tcl 8.6

namespace eval elver::datasheet {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # Rows that the figures are drawn from
    variable rise_row trip_rise
    variable fall_row trip_fall
    variable spread_row trip_fall_3sigma

    variable table_header {| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |}
    variable values_header {row where value unit netlist}
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    # Colours of the process corners
    variable colours {
        tt "#000000"
        ss "#1f4e9c"
        ff "#c0392b"
        sf "#2e8b57"
        fs "#d98c00"
    }
}

proc elver::datasheet::is_number {text} {
    variable number
    return [regexp $number $text]
}

proc elver::datasheet::read_text {path} {
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    return $text
}

# Read the subset of TOML that the signoff configuration uses
#
# Returns a list of {table fields} pairs in file order, the first being the
# top-level keys with table "". Both [name] and [[name]] open a new pair.
# Strings, numbers, booleans and one-line arrays of them are read, and
# anything else is refused rather than guessed.
proc elver::datasheet::toml {path} {
    if {![file isfile $path]} {
        elver::cli::usage_error "signoff configuration $path not found"
    }
    set sections [list [list "" [dict create]]]
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }

        # Open a table or an array of tables
        if {[regexp {^\[\[\s*([A-Za-z0-9_.-]+)\s*\]\]\s*(#.*)?$} $line -> name]
                || [regexp {^\[\s*([A-Za-z0-9_.-]+)\s*\]\s*(#.*)?$} $line -> name]} {
            lappend sections [list $name [dict create]]
            continue
        }

        # Read one key and its value
        if {![regexp {^([A-Za-z0-9_-]+)\s*=\s*(.*)$} $line -> key rest]} {
            elver::cli::usage_error "$path line $number: cannot read '$line'"
        }
        try {
            lassign [toml_value $rest 0] value index
        } trap {ELVER TOML} {message} {
            elver::cli::usage_error "$path line $number: $message"
        }
        set tail [string trim [string range $rest $index end]]
        if {$tail ne "" && [string index $tail 0] ne "#"} {
            elver::cli::usage_error "$path line $number: unexpected '$tail' after the value of $key"
        }
        lassign [lindex $sections end] table fields
        if {[dict exists $fields $key]} {
            elver::cli::usage_error "$path line $number: $key given twice in one table"
        }
        dict set fields $key $value
        lset sections end [list $table $fields]
    }
    return $sections
}

proc elver::datasheet::toml_error {message} {
    return -code error -errorcode {ELVER TOML} $message
}

# Read one TOML value from an index and return it with the index after it
proc elver::datasheet::toml_value {text index} {
    while {[string is space -strict [string index $text $index]]} {
        incr index
    }
    set char [string index $text $index]

    # Read a basic string
    if {$char eq "\""} {
        set value ""
        incr index
        while {1} {
            set char [string index $text $index]
            if {$char eq ""} {
                toml_error "unterminated string"
            }
            incr index
            if {$char eq "\""} {
                return [list $value $index]
            }
            if {$char ne "\\"} {
                append value $char
                continue
            }
            set escape [string index $text $index]
            incr index
            switch -- $escape {
                \" - \\ { append value $escape }
                n { append value \n }
                t { append value \t }
                u {
                    set hex [string range $text $index [expr {$index + 3}]]
                    if {![regexp {^[0-9A-Fa-f]{4}$} $hex]} {
                        toml_error "bad \\u escape in a string"
                    }
                    append value [format %c [scan $hex %x]]
                    incr index 4
                }
                default { toml_error "unsupported escape \\$escape in a string" }
            }
        }
    }

    # Read a one-line array
    if {$char eq "\["} {
        set values {}
        incr index
        while {1} {
            while {[string is space -strict [string index $text $index]]} {
                incr index
            }
            if {$index >= [string length $text]} {
                toml_error "an array must end on the line that opens it"
            }
            if {[string index $text $index] eq "\]"} {
                return [list $values [incr index]]
            }
            lassign [toml_value $text $index] value index
            lappend values $value
            while {[string is space -strict [string index $text $index]]} {
                incr index
            }
            switch -- [string index $text $index] {
                , { incr index }
                \] { return [list $values [incr index]] }
                default { toml_error "an array must end on the line that opens it" }
            }
        }
    }

    # Read a number or a boolean
    if {[regexp -start $index {\A([-+]?[0-9][0-9_]*(\.[0-9_]+)?([eE][-+]?[0-9]+)?|true|false)} $text word]} {
        return [list [string map {_ ""} $word] [expr {$index + [string length $word]}]]
    }
    toml_error "unsupported value '[string range $text $index end]'"
}

# Read the specs and corners of a configuration and the files it includes
#
# Included files come first, as the signoff run lists their rows first.
# Include paths are relative to the project root.
proc elver::datasheet::collect {path {chain {}}} {
    variable root
    if {$path in $chain} {
        elver::cli::usage_error "[lindex $chain end] includes $path, which includes it again"
    }
    lappend chain $path
    set sections [toml $path]
    set specs {}
    set corners {}

    # Read the included files first
    set top [lindex $sections 0 1]
    if {[dict exists $top include]} {
        foreach file [dict get $top include] {
            lassign [collect [file join $root $file] $chain] included more
            lappend specs {*}$included
            lappend corners {*}$more
        }
    }

    # Read the specs and corners of this file
    foreach section [lrange $sections 1 end] {
        lassign $section table fields
        switch -- $table {
            spec {
                lappend specs [check_spec $path $fields $specs]
            }
            corner {
                lappend corners [check_corner $path $fields $corners]
            }
        }
    }
    return [list $specs $corners]
}

proc elver::datasheet::config {name} {
    variable root
    lassign [collect [file join $root signoff $name.toml]] specs corners
    if {![llength $specs]} {
        elver::cli::usage_error "signoff/$name.toml and its includes hold no spec"
    }
    if {![llength $corners]} {
        elver::cli::usage_error "signoff/$name.toml and its includes hold no corner"
    }
    return [dict create specs $specs corners $corners]
}

# Check one spec table and fill its defaults
proc elver::datasheet::check_spec {path fields specs} {
    if {![dict exists $fields name] || [dict get $fields name] eq ""} {
        elver::cli::usage_error "$path: a spec has no name"
    }
    set name [dict get $fields name]
    foreach spec $specs {
        if {[dict get $spec name] eq $name} {
            elver::cli::usage_error "$path: spec $name is given twice"
        }
    }
    if {![dict exists $fields min] && ![dict exists $fields max]} {
        elver::cli::usage_error "$path: spec $name has neither min nor max"
    }
    foreach key {min max} {
        if {[dict exists $fields $key] && ![is_number [dict get $fields $key]]} {
            elver::cli::usage_error "$path: $key of spec $name is not a number"
        }
    }
    foreach {key default} [list about $name unit "" stretch false] {
        if {![dict exists $fields $key]} {
            dict set fields $key $default
        }
    }
    return $fields
}

proc elver::datasheet::check_corner {path fields corners} {
    foreach key {name process temp} {
        if {![dict exists $fields $key]} {
            elver::cli::usage_error "$path: a corner has no $key"
        }
    }
    if {![is_number [dict get $fields temp]]} {
        elver::cli::usage_error "$path: temp of corner [dict get $fields name] is not a number"
    }
    foreach corner $corners {
        if {[dict get $corner name] eq [dict get $fields name]} {
            elver::cli::usage_error "$path: corner [dict get $fields name] is given twice"
        }
    }
    return $fields
}

# Turn limit text of the run into a dict of min and max
proc elver::datasheet::parse_limit {text} {
    set value {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    if {[regexp "^at least ($value), at most ($value)\$" $text -> low high]} {
        return [dict create min $low max $high]
    }
    if {[regexp "^at least ($value)\$" $text -> low]} {
        return [dict create min $low]
    }
    if {[regexp "^at most ($value)\$" $text -> high]} {
        return [dict create max $high]
    }
    return -code error -errorcode {ELVER LIMIT} "limit '$text' is not 'at least A', 'at most B' or both"
}

# Read spec/table.md into a list of row dicts
proc elver::datasheet::read_table {path} {
    variable table_header
    if {![file isfile $path]} {
        elver::cli::usage_error "no [file join {*}[lrange [file split $path] end-1 end]] in [file dirname [file dirname $path]]"
    }
    set rows {}
    set state header
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        switch -- $state {
            header {
                if {[regsub -all {\s+} $line " "] ne $table_header} {
                    elver::cli::usage_error "$path line $number: expected the header '$table_header', found '$line'"
                }
                set state rule
                continue
            }
            rule {
                if {![regexp {^\|(\s*:?-+:?\s*\|){8}$} $line]} {
                    elver::cli::usage_error "$path line $number: expected the rule under the header, found '$line'"
                }
                set state rows
                continue
            }
        }

        # Split one row into its eight cells
        if {[string index $line 0] ne "|" || [string index $line end] ne "|"} {
            elver::cli::usage_error "$path line $number: a row must begin and end with '|'"
        }
        set cells [lmap cell [split [string range $line 1 end-1] |] {string trim $cell}]
        if {[llength $cells] != 8} {
            elver::cli::usage_error "$path line $number: the row has [llength $cells] columns, not 8"
        }
        lassign $cells about limit worst unit where least greatest status
        if {$about eq ""} {
            elver::cli::usage_error "$path line $number: the row has no description"
        }
        if {$status eq ""} {
            elver::cli::usage_error "$path line $number: the row has no status"
        }
        foreach {column value} [list Worst $worst Least $least Greatest $greatest] {
            if {$value ne "" && ![is_number $value]} {
                elver::cli::usage_error "$path line $number: $column '$value' is not a number"
            }
        }
        try {
            set limits [parse_limit $limit]
        } trap {ELVER LIMIT} {message} {
            elver::cli::usage_error "$path line $number: $message"
        }
        lappend rows [dict create line $number about $about limit $limit limits $limits \
            worst $worst unit $unit where $where status $status]
    }
    if {$state ne "rows"} {
        elver::cli::usage_error "$path holds no table"
    }
    if {![llength $rows]} {
        elver::cli::usage_error "$path holds no row"
    }
    return $rows
}

# Give each table row the name of its spec
#
# Rows are matched by their description. Two specs may share one, as the
# 3-sigma rows of the trips do, so those are told apart by their limits
# and stretch flag.
proc elver::datasheet::match_rows {rows specs path config} {
    set used [dict create]
    set result {}
    foreach row $rows {
        set number [dict get $row line]
        set candidates {}
        foreach spec $specs {
            if {[dict get $spec about] eq [dict get $row about]} {
                lappend candidates $spec
            }
        }
        if {![llength $candidates]} {
            elver::cli::usage_error "$path line $number: '[dict get $row about]' matches no spec of $config"
        }

        # Narrow shared descriptions by limits, then by stretch
        if {[llength $candidates] > 1} {
            set candidates [lmap spec $candidates {
                if {![same_limits $spec [dict get $row limits]]} continue
                set spec
            }]
        }
        if {[llength $candidates] > 1} {
            set stretch [string match "*(stretch)" [dict get $row status]]
            set candidates [lmap spec $candidates {
                if {[string is true [dict get $spec stretch]] != $stretch} continue
                set spec
            }]
        }
        if {[llength $candidates] != 1} {
            elver::cli::usage_error "$path line $number: '[dict get $row about]' matches [llength $candidates] specs of $config with its limit and status"
        }
        set spec [lindex $candidates 0]
        set name [dict get $spec name]

        # Hold the row to its spec
        if {![same_limits $spec [dict get $row limits]]} {
            elver::cli::usage_error "$path line $number: $name has limit '[dict get $row limit]' in the run but [limit_text $spec] in $config"
        }
        if {[dict get $spec unit] ne [dict get $row unit]} {
            elver::cli::usage_error "$path line $number: $name has unit '[dict get $row unit]' in the run but '[dict get $spec unit]' in $config"
        }
        if {[dict exists $used $name]} {
            elver::cli::usage_error "$path line $number: $name is also the row of line [dict get $used $name]"
        }
        dict set used $name $number
        dict set row name $name
        lappend result $row
    }
    foreach spec $specs {
        if {![dict exists $used [dict get $spec name]]} {
            elver::cli::usage_error "$path has no row for spec [dict get $spec name] of $config"
        }
    }
    return $result
}

proc elver::datasheet::same_limits {spec limits} {
    foreach key {min max} {
        if {[dict exists $spec $key] != [dict exists $limits $key]} {
            return 0
        }
        if {[dict exists $spec $key] && [dict get $spec $key] != [dict get $limits $key]} {
            return 0
        }
    }
    return 1
}

proc elver::datasheet::limit_text {limits} {
    set parts {}
    if {[dict exists $limits min]} {
        lappend parts "at least [dict get $limits min]"
    }
    if {[dict exists $limits max]} {
        lappend parts "at most [dict get $limits max]"
    }
    return [join $parts ", "]
}

# Count the decimal places of a number as written
proc elver::datasheet::decimals {text} {
    regexp {^[-+]?[0-9]*\.?([0-9]*)(?:[eE]([-+]?[0-9]+))?$} $text -> fraction exponent
    if {$exponent eq ""} {
        set exponent 0
    }
    return [expr {max(0, [string length $fraction] - [scan $exponent %d])}]
}

# Return the distance of a value inside the nearer limit, negative outside
proc elver::datasheet::least_margin {limits value} {
    set margins {}
    if {[dict exists $limits min]} {
        lappend margins [expr {double($value) - [dict get $limits min]}]
    }
    if {[dict exists $limits max]} {
        lappend margins [expr {[dict get $limits max] - double($value)}]
    }
    return [tcl::mathfunc::min {*}$margins]
}

# Return the margin of a worst value to its limits, positive when met
#
# The margin is printed to the decimal places of the worst value and the
# limit, so the difference of two printed numbers carries no float noise.
# With both limits the smaller margin is taken.
proc elver::datasheet::margin {limits worst} {
    if {$worst eq ""} {
        return ""
    }
    set places [decimals $worst]
    foreach key {min max} {
        if {[dict exists $limits $key]} {
            set places [expr {max($places, [decimals [dict get $limits $key]])}]
        }
    }
    set text [format %.*f [expr {min($places, 12)}] [least_margin $limits $worst]]
    if {[regexp {^-0\.?0*$} $text]} {
        set text [string range $text 1 end]
    }
    return $text
}

# Read spec/values.csv into a list of dicts
proc elver::datasheet::read_values {path} {
    variable values_header
    package require csv
    if {![file isfile $path]} {
        elver::cli::usage_error "no [file join {*}[lrange [file split $path] end-1 end]] in [file dirname [file dirname $path]]"
    }
    set values {}
    set number 0
    set header 1
    foreach line [split [read_text $path] \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [csv::split [string trimright $line \r]]
        if {$header} {
            if {$fields ne $values_header} {
                elver::cli::usage_error "$path line $number: expected the header '[join $values_header ,]'"
            }
            set header 0
            continue
        }
        if {[llength $fields] != 5} {
            elver::cli::usage_error "$path line $number: the line has [llength $fields] fields, not 5"
        }
        lassign $fields row where value unit
        if {$row eq ""} {
            elver::cli::usage_error "$path line $number: the line names no row"
        }
        if {![is_number $value]} {
            elver::cli::usage_error "$path line $number: value '$value' of $row is not a number"
        }
        lappend values [dict create line $number row $row where $where value $value unit $unit]
    }
    if {$header} {
        elver::cli::usage_error "$path is empty"
    }
    return $values
}

# Return the corner that a value's place names
proc elver::datasheet::corner_of {where} {
    return [string trim [lindex [split $where ,] 0]]
}

# Return a dict of corner and value of a row measured once at each corner
proc elver::datasheet::corner_values {values row corners path} {
    set result [dict create]
    foreach value $values {
        if {[dict get $value row] ne $row} {
            continue
        }
        set corner [dict get $value where]
        set number [dict get $value line]
        if {$corner ni $corners} {
            elver::cli::usage_error "$path line $number: $row is at '$corner', which is no corner of the configuration"
        }
        if {[dict exists $result $corner]} {
            elver::cli::usage_error "$path line $number: $row is given twice at $corner"
        }
        dict set result $corner [dict get $value value]
    }
    foreach corner $corners {
        if {![dict exists $result $corner]} {
            elver::cli::usage_error "$path has no $row at corner $corner"
        }
    }
    return $result
}

# Pick the value of a row with the least margin to its limits
#
# Of equal margins the first in the file is taken, as the run does.
# Returns a dict of corner and value.
proc elver::datasheet::worst_corner {values row limits corners path} {
    set best ""
    foreach value $values {
        if {[dict get $value row] ne $row} {
            continue
        }
        set corner [corner_of [dict get $value where]]
        if {$corner ni $corners} {
            elver::cli::usage_error "$path line [dict get $value line]: $row is at '$corner', which is no corner of the configuration"
        }
        set number [dict get $value value]
        set least [least_margin $limits $number]
        if {$best eq "" || $least < $best} {
            set best $least
            set result [dict create corner $corner value $number]
        }
    }
    if {$best eq ""} {
        elver::cli::usage_error "$path has no $row"
    }
    return $result
}

# Read one figure from the run.log of each mismatch sample at a corner
proc elver::datasheet::read_samples {folder bench figure corner count} {
    set samples {}
    for {set index 1} {$index <= $count} {incr index} {
        set short [file join spec $bench ${corner}_sample_$index run.log]
        set path [file join $folder $short]
        if {![file isfile $path]} {
            elver::cli::usage_error "no $short in $folder, so the mismatch samples at $corner are incomplete"
        }
        set found {}
        foreach line [split [read_text $path] \n] {
            if {[regexp "^\\s*[string map {. \\.} $figure]\\s*=\\s*(\\S+)\\s*\$" $line -> value]} {
                lappend found $value
            }
        }
        if {[llength $found] != 1} {
            elver::cli::usage_error "$path holds [llength $found] lines of $figure, not one"
        }
        if {![is_number [lindex $found 0]]} {
            elver::cli::usage_error "$path: $figure '[lindex $found 0]' is not a number"
        }
        lappend samples [lindex $found 0]
    }
    return $samples
}

# Read the commit of the tree that holds a folder
proc elver::datasheet::commit {folder} {
    if {[catch {exec git -C $folder rev-parse --short HEAD 2>@1} output]
            || ![regexp {^[0-9a-f]{4,40}$} [lindex [split [string trim $output] \n] end]]} {
        elver::cli::usage_error "cannot read the commit of $folder with git ([lindex [split [string trim $output] \n] 0]), so it must be given"
    }
    set hash [lindex [split [string trim $output] \n] end]
    if {[catch {exec git -C $folder status --porcelain 2>@1} output]} {
        elver::cli::usage_error "cannot read the state of $folder with git ([lindex [split [string trim $output] \n] 0])"
    }
    foreach line [split $output \n] {
        if {$line ne "" && ![string match "\\?\\?*" $line]} {
            return "$hash with local changes"
        }
    }
    return $hash
}

# Name a folder as a user types it in the tree that holds it
proc elver::datasheet::shown_folder {folder} {
    set path [file normalize $folder]
    if {[catch {exec git -C $folder rev-parse --show-toplevel 2>@1} top]} {
        return $folder
    }
    return [relative [file normalize [string trim $top]] $path $folder]
}

# Return PATH relative to FROM, or FALLBACK when PATH lies outside it
proc elver::datasheet::relative {from path {fallback ""}} {
    set base [file split $from]
    set parts [file split $path]
    if {[lrange $parts 0 [llength $base]-1] ne $base} {
        return [expr {$fallback eq "" ? $path : $fallback}]
    }
    set rest [lrange $parts [llength $base] end]
    return [expr {[llength $rest] ? [file join {*}$rest] : "."}]
}

# Return the path of a file seen from a folder, with .. where needed
proc elver::datasheet::link {from path} {
    set base [file split [file normalize $from]]
    set parts [file split [file normalize $path]]
    set shared 0
    while {$shared < [llength $base] && [lindex $base $shared] eq [lindex $parts $shared]} {
        incr shared
    }
    set steps [lrepeat [expr {[llength $base] - $shared}] ..]
    return [join [concat $steps [lrange $parts $shared end]] /]
}

# Find the generated part of a document
#
# Returns the lines and the indexes of the begin and end markers.
proc elver::datasheet::markers {doc} {
    if {![file isfile $doc]} {
        elver::cli::usage_error "document $doc not found"
    }
    set lines [split [read_text $doc] \n]
    set begins [lsearch -all -regexp $lines {^\.\. datasheet begin}]
    set ends [lsearch -all -regexp $lines {^\.\. datasheet end\s*$}]
    foreach {found name} [list $begins "'.. datasheet begin'" $ends "'.. datasheet end'"] {
        if {[llength $found] == 0} {
            elver::cli::usage_error "$doc has no line $name"
        }
        if {[llength $found] > 1} {
            elver::cli::usage_error "$doc has the line $name [llength $found] times"
        }
    }
    if {[lindex $ends 0] < [lindex $begins 0]} {
        elver::cli::usage_error "$doc has '.. datasheet end' before '.. datasheet begin'"
    }
    return [list $lines [lindex $begins 0] [lindex $ends 0]]
}

# Escape text for a table cell of reStructuredText
proc elver::datasheet::rst {text} {
    set text [regsub -all {([\\*`|])} $text {\\\1}]
    return [regsub -all {_(?=\W|$)} $text {\\_}]
}

# Lay out a simple table of reStructuredText
proc elver::datasheet::simple_table {header rows} {
    set widths [lmap cell $header {string length $cell}]
    foreach row $rows {
        set index 0
        foreach cell $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set format [join [lmap width $widths {string cat %-$width s}] "  "]
    set lines [list $rule [string trimright [format $format {*}$header]] $rule]
    foreach row $rows {
        lappend lines [string trimright [format $format {*}$row]]
    }
    lappend lines $rule
    return [join $lines \n]
}

proc elver::datasheet::with_unit {value unit} {
    if {$value eq "" || $unit eq ""} {
        return $value
    }
    if {$unit eq "%"} {
        return $value%
    }
    return "$value $unit"
}

# Read and check every input of the datasheet
proc elver::datasheet::Inputs {folder doc images commit} {
    variable rise_row
    variable fall_row
    variable spread_row

    if {![file isdirectory $folder]} {
        elver::cli::usage_error "signoff run folder $folder not found"
    }
    if {[file exists $images] && ![file isdirectory $images]} {
        elver::cli::usage_error "image folder $images is a file"
    }

    # Read the block name and the date from the report
    package require json
    set report [file join $folder report.json]
    if {![file isfile $report]} {
        elver::cli::usage_error "no report.json in $folder"
    }
    if {[catch {json::json2dict [read_text $report]} data] || [catch {dict get $data name} name]} {
        elver::cli::usage_error "$report is not a signoff report"
    }
    if {![regexp {^[A-Za-z0-9][A-Za-z0-9_.+-]*$} $name]} {
        elver::cli::usage_error "$report names block '$name', which is no plain word"
    }
    set date [clock format [file mtime $report] -format %Y-%m-%d -gmt 1]

    # Match the table to the configuration
    set configPath [file join signoff $name.toml]
    set config [config $name]
    set specs [dict get $config specs]
    set corners [lmap corner [dict get $config corners] {dict get $corner name}]
    set tablePath [file join $folder spec table.md]
    set rows [match_rows [read_table $tablePath] $specs $tablePath $configPath]

    # Read the trips at every corner
    set valuesPath [file join $folder spec values.csv]
    set values [read_values $valuesPath]
    set rise [corner_values $values $rise_row $corners $valuesPath]
    set fall [corner_values $values $fall_row $corners $valuesPath]

    # Find the corner of the worst spread
    set spec ""
    foreach candidate $specs {
        if {[dict get $candidate name] eq $spread_row} {
            set spec $candidate
        }
    }
    if {$spec eq "" || ![dict exists $spec samples] || ![dict exists $spec figure]} {
        elver::cli::usage_error "$configPath has no spec $spread_row with samples and a figure"
    }
    set limits [dict filter $spec key min max]
    set worst [worst_corner $values $spread_row $limits $corners $valuesPath]
    set corner [dict get $worst corner]
    foreach row $rows {
        if {[dict get $row name] eq $spread_row && [corner_of [dict get $row where]] ne $corner} {
            elver::cli::usage_error "$valuesPath puts the worst $spread_row at $corner, but $tablePath at '[dict get $row where]'"
        }
    }

    # Read the samples at that corner
    set count [dict get $spec samples]
    if {![string is digit -strict $count] || $count < 2} {
        elver::cli::usage_error "$configPath: samples of $spread_row must be a count of two or more"
    }
    if {![regexp {^([^.]+)\.(.+)$} [dict get $spec figure] -> bench figure]} {
        elver::cli::usage_error "$configPath: figure of $spread_row must be BENCH.NAME"
    }
    set samples [read_samples $folder $bench $figure $corner $count]
    lassign [elver::sheet::statistics $samples] mean sigma
    set marks [list mean $mean]
    if {[dict exists $limits max]} {
        lappend marks "mean + 3 sigma" [expr {$mean + 3 * $sigma}]
    }
    if {[dict exists $limits min]} {
        lappend marks "mean - 3 sigma" [expr {$mean - 3 * $sigma}]
    }

    # Hold the samples to the run's own figure
    #
    # A mismatch here means that the logs are not those of the run that
    # wrote values.csv, so the histogram would show other samples.
    set figureValue [dict get $worst value]
    set tolerance [expr {1e-6 * max(abs($figureValue), $sigma, 1e-12)}]
    set matched 0
    foreach {about value} [lrange $marks 2 end] {
        if {abs($value - $figureValue) <= $tolerance} {
            set matched 1
        }
    }
    if {!$matched} {
        elver::cli::usage_error "the $count samples at $corner give [join [lmap {about value} [lrange $marks 2 end] {format "%s %.6g" $about $value}] { and }], but $valuesPath gives $spread_row $figureValue there"
    }

    # Read the commit and the document
    if {$commit eq ""} {
        set commit [commit $folder]
    }
    lassign [markers $doc] lines begin end

    return [dict create name $name date $date commit $commit rows $rows \
        corners [dict get $config corners] rise $rise fall $fall unit [dict get $spec unit] \
        spread_row $spread_row spread_limits $limits corner $corner samples $samples \
        mean $mean sigma $sigma marks $marks shown [shown_folder $folder] \
        lines $lines begin $begin end $end]
}

# Write the trips of each process, one block per process
#
# Returns the processes in the order of their blocks.
proc elver::datasheet::trip_data {inputs path} {
    set processes [dict create]
    foreach corner [dict get $inputs corners] {
        dict lappend processes [dict get $corner process] [list [dict get $corner temp] [dict get $corner name]]
    }
    set blocks {}
    dict for {process points} $processes {
        set lines [list "# process $process" "# temp rise fall"]
        foreach point [lsort -real -index 0 $points] {
            lassign $point temp name
            lappend lines "$temp [dict get $inputs rise $name] [dict get $inputs fall $name]"
        }
        lappend blocks [join $lines \n]
    }
    set channel [open $path w]
    puts $channel "# elver-size datasheet data of [dict get $inputs name], generated, do not edit"
    puts $channel [join $blocks \n\n\n]
    close $channel
    return [dict keys $processes]
}

# Choose a bin width of 1, 2 or 5 times a power of ten, at most half a sigma
proc elver::datasheet::bin_width {sigma mean} {
    set target [expr {$sigma > 0 ? $sigma / 2 : max(abs($mean) / 10, 1e-3)}]
    set base [expr {10 ** floor(log10($target))}]
    foreach factor {5 2} {
        if {$factor * $base <= $target * (1 + 1e-9)} {
            return [expr {$factor * $base}]
        }
    }
    return $base
}

# Write the histogram and its marks, and return the plot range
proc elver::datasheet::sample_data {inputs folder} {
    set samples [dict get $inputs samples]
    set width [bin_width [dict get $inputs sigma] [dict get $inputs mean]]

    # Count the samples in bins centred on multiples of the width
    set counts [dict create]
    foreach sample $samples {
        dict incr counts [expr {int(floor($sample / $width + 0.5))}]
    }
    set bins [lsort -integer [dict keys $counts]]
    set first [lindex $bins 0]
    set last [lindex $bins end]
    set lines [list "# bin centre and samples of [dict get $inputs spread_row] at [dict get $inputs corner]"]
    for {set bin $first} {$bin <= $last} {incr bin} {
        set count [expr {[dict exists $counts $bin] ? [dict get $counts $bin] : 0}]
        lappend lines [format "%.6g %d" [expr {$bin * $width}] $count]
    }
    set channel [open [file join $folder samples.dat] w]
    puts $channel [join $lines \n]
    close $channel

    # Write each mark and the limits as blocks of one bar
    #
    # The bars reach two thirds of the height, so the key above them
    # hides none.
    set height [expr {int(ceil([tcl::mathfunc::max {*}[dict values $counts]] * 1.5))}]
    set marks [dict get $inputs marks]
    dict for {key value} [dict get $inputs spread_limits] {
        lappend marks "limit" $value
    }
    set blocks [lmap {about value} $marks {format "# %s\n%.10g %d" $about $value $height}]
    set channel [open [file join $folder marks.dat] w]
    puts $channel [join $blocks \n\n\n]
    close $channel

    set positions [dict values $marks]
    set low [expr {min($first * $width, [tcl::mathfunc::min {*}$positions]) - $width}]
    set high [expr {max($last * $width, [tcl::mathfunc::max {*}$positions]) + $width}]
    return [dict create width $width height $height low $low high $high marks $marks]
}

# Build the gnuplot commands of the trip plot
proc elver::datasheet::trip_commands {inputs processes} {
    variable colours
    variable fall_row
    set quote elver::plot::quote
    set unit [dict get $inputs unit]
    set temps [lsort -real -unique [lmap corner [dict get $inputs corners] {dict get $corner temp}]]
    set tics [join [lmap temp $temps {string cat "\"$temp\" " $temp}] ", "]

    # Draw one curve a process in each panel
    set rising {}
    set falling {}
    set index 0
    foreach process $processes {
        set style "with linespoints pointtype 7 pointsize 1.2"
        if {[dict exists $colours $process]} {
            append style " lc rgb \"[dict get $colours $process]\""
        }
        lappend rising "'trips.dat' index $index using 1:2 $style title [$quote $process]"
        lappend falling "'trips.dat' index $index using 1:3 $style notitle"
        incr index
    }

    # Show the falling trip's limit inside its panel
    set fallRange "\[*:*\]"
    foreach row [dict get $inputs rows] {
        if {[dict get $row name] eq $fall_row && [dict exists $row limits max]} {
            set limit [dict get $row limits max]
            lappend falling "$limit with lines dashtype 2 linewidth 1.5 lc rgb \"#606060\" title [$quote "limit, at most $limit $unit"]"
            set values [dict values [dict get $inputs fall]]
            set low [expr {floor([tcl::mathfunc::min {*}$values] - 0.5)}]
            set high [expr {ceil(max($limit, [tcl::mathfunc::max {*}$values]) + 0.5)}]
            set fallRange "\[$low:$high\]"
        }
    }

    return [join [list \
        "set multiplot layout 2,1 title [$quote "[dict get $inputs name] trips without mismatch, commit [dict get $inputs commit]"] noenhanced" \
        "set lmargin 12" \
        "set rmargin 4" \
        "set xrange \[[expr {[lindex $temps 0] - 15}]:[expr {[lindex $temps end] + 15}]\]" \
        "set xtics ($tics)" \
        "set format x \"\"" \
        "unset xlabel" \
        "set ylabel [$quote "rising trip ($unit)"]" \
        "set key top left" \
        "plot [join $rising {, }]" \
        "set format x \"%g\"" \
        "set xlabel [$quote "temperature (\u00b0C)"]" \
        "set ylabel [$quote "falling trip ($unit)"]" \
        "set yrange $fallRange" \
        "set key center right" \
        "plot [join $falling {, }]" \
        "unset multiplot"] \n]
}

# Build the gnuplot commands of the histogram
proc elver::datasheet::sample_commands {inputs range} {
    set quote elver::plot::quote
    set unit [dict get $inputs unit]
    set count [llength [dict get $inputs samples]]
    set mean [dict get $inputs mean]
    set sigma [dict get $inputs sigma]
    set width [dict get $range width]
    set styles {
        "mean"           {linewidth 2 lc rgb "#000000"}
        "mean + 3 sigma" {linewidth 2 dashtype 2 lc rgb "#c0392b"}
        "mean - 3 sigma" {linewidth 2 dashtype 2 lc rgb "#c0392b"}
        "limit"          {linewidth 2 dashtype 3 lc rgb "#606060"}
    }

    # Draw the bars, a normal curve and one bar a mark
    set curves [list \
        "'samples.dat' using 1:2 with boxes lc rgb \"#4a78b5\" title [$quote "$count samples, bins of [format %g $width] $unit"]" \
        "normal(x) with lines linewidth 1.5 lc rgb \"#303030\" title [$quote "normal, same mean and \u03c3"]"]
    set index 0
    foreach {about value} [dict get $range marks] {
        set label "[string map [list "3 sigma" "3\u03c3"] $about], [format %.5g $value] $unit"
        lappend curves "'marks.dat' index $index using 1:2 with impulses [dict get $styles $about] title [$quote $label]"
        incr index
    }

    return [join [list \
        "set lmargin 12" \
        "set rmargin 4" \
        "set title [$quote "[dict get $inputs name] [dict get $inputs spread_row] at [dict get $inputs corner], commit [dict get $inputs commit]"] noenhanced" \
        "set xrange \[[dict get $range low]:[dict get $range high]\]" \
        "set yrange \[0:[dict get $range height]\]" \
        "set xtics autofreq" \
        "set ytics [expr {max(1, int(ceil([dict get $range height] / 10.0)))}]" \
        "set format x \"%g\"" \
        "set xlabel [$quote "falling trip, V_{SW} - V_{RECT} ($unit)"]" \
        "set ylabel [$quote "samples"]" \
        "set boxwidth $width absolute" \
        "set style fill solid 0.5 border lc rgb \"#2a4f80\"" \
        "set samples 400" \
        "normal(x) = $count * $width / ($sigma * sqrt(2 * pi)) * exp(-(x - $mean) ** 2 / (2 * $sigma ** 2))" \
        "set key top left" \
        "plot [join $curves {, }]"] \n]
}

# Build the generated part of the document
proc elver::datasheet::section {inputs trips mismatch doc} {
    set unit [dict get $inputs unit]

    # Lay out one line a row
    set cells {}
    foreach row [dict get $inputs rows] {
        set rowUnit [dict get $row unit]
        set margin [margin [dict get $row limits] [dict get $row worst]]
        lappend cells [list "``[dict get $row name]``" \
            [rst [with_unit [dict get $row limit] $rowUnit]] \
            [rst [with_unit [dict get $row worst] $rowUnit]] \
            [rst [dict get $row where]] \
            [rst [with_unit $margin $rowUnit]] \
            [rst [dict get $row status]]]
    }
    set table [simple_table {Row Limit Worst Where Margin Status} $cells]

    set count [llength [dict get $inputs samples]]
    set corner [dict get $inputs corner]
    set marks [dict get $inputs marks]
    set spreadText [join [lmap {about value} [lrange $marks 2 end] {format "%s (%.5g %s)" $about $value $unit}] " and "]
    set folder [file dirname $doc]

    set paragraphs [list \
        "The table lists every row of the signoff run in the run's order. The\nmargin is taken from the worst value to the nearer limit and is positive\nwhen the row is met. A row that the run did not measure has no margin." \
        $table \
        [wrap "Generated by ``elver-size sheet comp -from [dict get $inputs shown]`` from the signoff run of commit [dict get $inputs commit] on [dict get $inputs date]."] \
        ".. figure:: [link $folder $trips]\n\n[indent [wrap "Rising and falling trips without mismatch against temperature, one curve for each process corner. The tt corner is run at 27 C only."]]" \
        ".. figure:: [link $folder $mismatch]\n\n[indent [wrap "Falling trip of the $count fixed-seed mismatch samples at $corner, the corner of the worst ``[dict get $inputs spread_row]``, with the sample mean ([format %.5g [dict get $marks mean]] $unit) and $spreadText. Sigma is the sample standard deviation."]]"]
    return [join $paragraphs \n\n]
}

# Fill lines of text up to 76 characters
proc elver::datasheet::wrap {text {width 76}} {
    set lines {}
    set line ""
    foreach word [split $text " "] {
        if {$line ne "" && [string length "$line $word"] > $width} {
            lappend lines $line
            set line $word
        } else {
            set line [string trimleft "$line $word"]
        }
    }
    lappend lines $line
    return [join $lines \n]
}

proc elver::datasheet::indent {text} {
    return [join [lmap line [split $text \n] {string cat "   " $line}] \n]
}

# Write the datasheet part of a document and its two plots from a signoff run
#
# Every input is read and checked before anything is written. Returns the
# paths of the pictures and the document.
proc elver::datasheet::view {folder doc images {commit ""}} {
    set inputs [Inputs $folder $doc $images $commit]
    set name [dict get $inputs name]
    set trips [file normalize [file join $images ${name}_trips.png]]
    set mismatch [file normalize [file join $images ${name}_mismatch.png]]

    # Draw both plots in one gnuplot run
    set run [elver::ngspice::folder datasheet_$name]
    set processes [trip_data $inputs [file join $run trips.dat]]
    set range [sample_data $inputs $run]
    set written [elver::plot::draw $run [list \
        [list $trips [trip_commands $inputs $processes]] \
        [list $mismatch [sample_commands $inputs $range]]]]

    # Replace the lines between the markers
    set lines [dict get $inputs lines]
    set begin [dict get $inputs begin]
    set end [dict get $inputs end]
    set text [join [concat \
        [lrange $lines 0 $begin] [list "" [section $inputs $trips $mismatch $doc] ""] \
        [lrange $lines $end end]] \n]
    elver::cli::write_with $doc [list apply {{text channel} {
        fconfigure $channel -encoding utf-8
        puts -nonewline $channel $text
    }} $text]
    lappend written [file normalize $doc]
    return $written
}
