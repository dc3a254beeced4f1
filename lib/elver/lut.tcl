# Device tables
package require Tcl 8.6

namespace eval elver::lut {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # Every table is simulated at this width with one finger, and values scale with W
    #
    # The hv NMOS gate charge and C_gg do not: the kit divides the NMOS outer
    # fringe capacitance by ng, so a device of many 10 um fingers holds up to
    # 13% less charge than the table scaled by width.
    variable width 10e-6
    variable fingers 1

    variable corners {tt ss ff sf fs}
    variable temps {-40 27 85}

    # Columns of each section, its axis first
    variable sections {
        points {vgs id gm gds cgg vth}
        sweep  {vds ijs ijd}
        charge {vgs qg}
    }

    # Opvars of the kit's PSP model behind each column
    #
    # PSP's cgg leaves out the gate overlap, which is a third of the total
    # at 1.8 V, so C_gg adds both overlap capacitances back.
    variable opvars {id ids gm gm gds gds cgg {cgg cgsol cgdol} vth vth ijs ijs ijd ijd}

    # Columns interpolated in log of their magnitude along each axis
    variable geometric {
        vgs {id gm gds}
        vds {gds ijs ijd}
        vsb {id gm gds ijs ijd}
    }

    # Loaded tables by handle
    variable tables
    array set tables {}
    variable count 0
}

# Raise an error that names a table
proc elver::lut::table_error {message} {
    return -code error -errorcode {ELVER LUT} $message
}

# Expand a sweep {start stop step} into its values
proc elver::lut::Expand {start stop step} {
    set steps [expr {round(($stop - $start) / $step)}]
    set values {}
    for {set index 0} {$index <= $steps} {incr index} {
        lappend values [format %.6g [expr {$start + $index * $step}]]
    }
    return $values
}

# Return a named grid: the V_GS sweep, the V_DS sweeps and the V_SB values
#
# V_DS is run as separate uniform sweeps because a DC sweep cannot step
# unevenly. The first V_DS value must be 0, where the gate charge is taken.
# Below V_SB = -0.1 V the full grid steps by 50 mV: at steps of 0.1 V the
# forward-biased source junction current of the hv PMOS read up to 7.3%
# high between the lines. V_DS steps by 10 mV up to 0.15 V because near V_th
# the current still bends there, and 50 mV steps read I_D and g_m up to 4.6%
# low between 0.05 and 0.1 V.
proc elver::lut::grid {name} {
    switch -- $name {
        full {
            return [dict create \
                vgs {0 1.8 0.01} \
                vds {{0 0.15 0.01} {0.2 1.8 0.05}} \
                vsb [concat {-0.3 -0.25 -0.2 -0.15} [Expand -0.1 0.1 0.01] [Expand 0.2 0.6 0.1]]]
        }
        coarse {
            return [dict create \
                vgs {0 1.8 0.05} \
                vds {{0 0.05 0.05} {0.3 1.8 0.3}} \
                vsb {-0.3 -0.1 -0.05 -0.025 0 0.05 0.1 0.3 0.6}]
        }
        default {
            elver::cli::usage_error "unknown grid '$name' (known: full, coarse)"
        }
    }
}

# List the values of each axis of a grid
proc elver::lut::axes {grid} {
    set vds {}
    foreach sweep [dict get $grid vds] {
        lappend vds {*}[Expand {*}$sweep]
    }
    return [dict create vgs [Expand {*}[dict get $grid vgs]] vds $vds vsb [dict get $grid vsb]]
}

# Write a length as the file name part, 0.45u for 0.45e-6
proc elver::lut::length_name {length} {
    return "[format %.6g [expr {$length * 1e6}]]u"
}

proc elver::lut::file_name {device length} {
    return "${device}_[length_name $length].lut"
}

# Split a list option given with commas or spaces
proc elver::lut::Words {option text} {
    set words [regexp -all -inline {[^\s,]+} $text]
    if {![llength $words]} {
        elver::cli::usage_error "option $option needs a value"
    }
    if {[llength [lsort -unique $words]] != [llength $words]} {
        elver::cli::usage_error "option $option names a value twice: $text"
    }
    return $words
}

# Count the cores that this process may use
proc elver::lut::cores {} {
    if {![catch {exec nproc} count] && [string is digit -strict $count] && $count > 0} {
        return $count
    }
    return 1
}

# Model files whose checksums a table records
proc elver::lut::model_files {} {
    set models [elver::kit::path models]
    set osdi [elver::kit::path osdi]
    set result {}
    foreach name {cornerMOShv.lib sg13g2_moshv_mod.lib sg13g2_moshv_parm.lib} {
        lappend result [file join $models $name]
    }
    lappend result [file join $osdi psp103.osdi]
    foreach path $result {
        if {![file readable $path]} {
            elver::cli::usage_error "kit file '$path' is missing"
        }
    }
    return $result
}

# Return the CRC-32 of each model file
proc elver::lut::checksums {} {
    set result {}
    foreach path [model_files] {
        set channel [open $path rb]
        set data [read $channel]
        close $channel
        lappend result [format %08x [zlib crc32 $data]]
    }
    return $result
}

# Opvar vectors of one device instance
proc elver::lut::Opvars {device index names} {
    return [lmap name $names {string cat "@n.xm$index.n$device\[$name\]"}]
}

# Vectors that wrdata writes for the columns of one device instance
#
# A column of several opvars is their sum, a vector that the deck makes
# with let after each sweep.
proc elver::lut::Vectors {device index columns} {
    variable opvars
    set result {}
    foreach column $columns {
        if {[llength [dict get $opvars $column]] > 1} {
            lappend result ${column}_$index
        } else {
            lappend result {*}[Opvars $device $index [dict get $opvars $column]]
        }
    }
    return $result
}

# Saved opvars of the columns of every device instance
proc elver::lut::Saves {device count columns} {
    variable opvars
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        foreach column $columns {
            lappend result {*}[Opvars $device $index [dict get $opvars $column]]
        }
    }
    return "save [join $result]"
}

# Make the summed columns of one device instance
proc elver::lut::Sums {device index columns} {
    variable opvars
    set result {}
    foreach column $columns {
        set names [dict get $opvars $column]
        if {[llength $names] > 1} {
            lappend result "let ${column}_$index = [join [Opvars $device $index $names] { + }]"
        }
    }
    return $result
}

# Write the deck of one corner
#
# One instance for each V_SB value shares the gate and drain sources, so a
# single DC sweep fills every V_SB block of a temperature. The PMOS sources
# are turned round, so the table holds V_SG, V_SD and V_BS as positive
# numbers in the same columns as the NMOS. Each block goes to a file of its
# own, block_T_V.txt, section by section as the sweeps end.
proc elver::lut::deck {device length corner temps grid} {
    variable width
    variable fingers
    variable sections
    variable opvars
    set polarity [dict get [elver::kit::device $device] polarity]
    set axes [axes $grid]
    set vsbs [dict get $axes vsb]
    set count [llength $vsbs]

    set lines [list "* lut $device L=[length_name $length] at $corner"]
    lappend lines {*}[elver::kit::includes $corner]

    # Place the sources and one device for each V_SB
    if {$polarity eq "n"} {
        lappend lines "Vd d 0 0" "Vg g 0 0"
    } else {
        lappend lines "Vd 0 d 0" "Vg 0 g 0"
    }
    set index 0
    foreach vsb $vsbs {
        lappend lines "XM$index d g 0 b$index $device w=[format %.6g $width] l=[format %.6g $length] ng=$fingers"
        if {$polarity eq "n"} {
            lappend lines "Vb$index 0 b$index $vsb"
        } else {
            lappend lines "Vb$index b$index 0 $vsb"
        }
        incr index
    }

    # Write rows of the numbers only, with five significant digits
    lappend lines .control "set wr_singlescale" "set appendwrite" "set numdgt=4"
    set points [lrange [dict get $sections points] 1 end]
    set sweep [lrange [dict get $sections sweep] 1 end]
    set vgs [dict get $grid vgs]
    set tempIndex 0
    foreach temp $temps {
        lappend lines "echo lut: $corner at $temp C" "option temp=$temp"
        set files {}
        for {set index 0} {$index < $count} {incr index} {
            lappend files block_${tempIndex}_$index.txt
        }

        # Sweep V_GS inside each V_DS sweep
        #
        # The save list is set anew for each kind of sweep, because every
        # saved opvar costs time at each point.
        lappend lines "delete all" [Saves $device $count $points] "alter Vg dc=0" "alter Vd dc=0"
        foreach file $files vsb $vsbs {
            lappend lines "echo block $corner $temp $vsb > $file" "echo points [join [dict get $sections points]] >> $file"
        }
        foreach vds [dict get $grid vds] {
            lappend lines "dc Vg [join $vgs] Vd [join $vds]"
            for {set index 0} {$index < $count} {incr index} {
                lappend lines {*}[Sums $device $index $points]
                lappend lines "wrdata [lindex $files $index] [join [Vectors $device $index $points]]"
            }
        }

        # Sweep V_DS at V_GS = 0 for the junction currents
        lappend lines "delete all" [Saves $device $count $sweep] "alter Vg dc=0"
        foreach file $files {
            lappend lines "echo sweep [join [dict get $sections sweep]] >> $file"
        }
        foreach vds [dict get $grid vds] {
            lappend lines "dc Vd [join $vds]"
            for {set index 0} {$index < $count} {incr index} {
                lappend lines "wrdata [lindex $files $index] [join [Vectors $device $index $sweep]]"
            }
        }

        # Integrate C_gg over V_GS at V_DS = 0 for the gate charge
        lappend lines "delete all" [Saves $device $count cgg] "alter Vd dc=0"
        lappend lines "dc Vg [join $vgs]"
        for {set index 0} {$index < $count} {incr index} {
            set file [lindex $files $index]
            set terms [lmap vector [Opvars $device $index [dict get $opvars cgg]] {string cat "integ($vector)"}]
            lappend lines "echo charge [join [dict get $sections charge]] >> $file"
            lappend lines "let qg_$index = [join $terms { + }]" "wrdata $file qg_$index"
        }
        lappend lines "destroy all"
        incr tempIndex
    }
    lappend lines .endc .end
    return "[join $lines \n]\n"
}

# Check rows of numbers and return their count
#
# Every row must hold the given count of numbers, written as "% .4e" as
# wrdata writes them with numdgt=4, and the first column must step through
# the axis values in turn. Each number is mapped to one letter and the
# shape of the whole text is compared, which is far faster in Tcl than a
# regular expression for each row.
proc elver::lut::CheckRows {text columns values} {
    if {[regexp {[^-+0-9.e \n]} $text bad]} {
        error "a row holds '$bad', which is no part of a number"
    }
    set lines [split [string trimright $text \n] \n]
    if {[string trim $text] eq ""} {
        set lines {}
    }
    set rows [llength $lines]
    set shape [string map {0 d 1 d 2 d 3 d 4 d 5 d 6 d 7 d 8 d 9 d} $text]
    set shape [string map {d.dddde-ddd N d.dddde+ddd N d.dddde-dd N d.dddde+dd N} $shape]
    set shape [string map {-N N " " ""} [string trimright $shape \n]]
    if {$shape ne [join [lrepeat $rows [string repeat N $columns]] \n]} {
        error "rows of $columns numbers are cut short or garbled"
    }
    set expected [lmap value $values {format "% .4e" $value}]
    set repeats [expr {[llength $values] ? $rows / [llength $values] : 0}]
    set first [lmap line $lines {string range $line 0 10}]
    if {$repeats * [llength $values] != $rows || $first ne [concat {*}[lrepeat $repeats $expected]]} {
        error "the first column of $rows rows does not step through the [llength $values] grid values"
    }
    return $rows
}

# Count the rows of each section for axes of the given lengths
proc elver::lut::RowCounts {vgsCount vdsCount} {
    return [dict create points [expr {$vgsCount * $vdsCount}] sweep $vdsCount charge $vgsCount]
}

# Check the layout of a block and return its text
#
# Every section must stand at its place with the row count of the grid.
# The rows themselves are checked in full only when a lookup reads the
# block, and here only for characters that no number holds, which is
# enough to stop a run that printed nan.
proc elver::lut::BlockText {path corner temp vsb axes} {
    variable sections
    set folder [file dirname $path]
    if {![file readable $path]} {
        elver::ngspice::run_error "ngspice wrote no [file tail $path] in run $folder"
    }
    set channel [open $path r]
    fconfigure $channel -translation lf
    set text [read $channel]
    close $channel

    set rows [RowCounts [llength [dict get $axes vgs]] [llength [dict get $axes vds]]]
    set lines [split [string trimright $text \n] \n]
    set expected [list "block $corner $temp $vsb"]
    set line 1
    dict for {section columns} $sections {
        lappend expected $line "$section [join $columns]"
        incr line [expr {1 + [dict get $rows $section]}]
    }
    if {[lindex $lines 0] ne [lindex $expected 0] || [llength $lines] != $line} {
        elver::ngspice::run_error "[file tail $path] holds [llength $lines] lines, expected $line behind '[lindex $expected 0]', in run $folder"
    }
    set numbers $text
    foreach {at heading} [lrange $expected 1 end] {
        if {[lindex $lines $at] ne $heading} {
            elver::ngspice::run_error "[file tail $path] line [expr {$at + 1}] is '[lindex $lines $at]', expected '$heading', in run $folder"
        }
        set numbers [string map [list $heading\n ""] $numbers]
    }
    if {[regexp {[^-+0-9.e \n]} [string map [list [lindex $expected 0]\n ""] $numbers] bad]} {
        elver::ngspice::run_error "[file tail $path] holds '$bad' among its numbers in run $folder"
    }
    return $text
}

# Gather the blocks of one corner run
#
# The blocks go to blocks.txt in the run folder, and the index of each,
# {corner temp vsb offset size}, is returned.
proc elver::lut::assemble {folder device corner temps grid} {
    set axes [axes $grid]
    set output [open [file join $folder blocks.txt] w]
    fconfigure $output -translation lf
    set offset 0
    set index {}
    try {
        set tempIndex 0
        foreach temp $temps {
            set vsbIndex 0
            foreach vsb [dict get $axes vsb] {
                set text [BlockText [file join $folder block_${tempIndex}_$vsbIndex.txt] $corner $temp $vsb $axes]
                puts -nonewline $output $text
                set size [string length $text]
                lappend index [list $corner $temp $vsb $offset $size]
                incr offset $size
                incr vsbIndex
            }
            incr tempIndex
        }
    } finally {
        close $output
    }
    return $index
}

# Write the header of a table
proc elver::lut::header {command device length corners temps gridName checksums index} {
    variable width
    variable fingers
    variable sections
    set grid [grid $gridName]
    set axes [axes $grid]
    set lines [list "# elver-size lut table, generated by '$command', do not edit"]
    lappend lines "format elver-lut 1" "kit $elver::kit::name"
    lappend lines "models [lmap path [model_files] {file tail $path}]"
    lappend lines "checksums $checksums"
    lappend lines "device $device" "polarity [dict get [elver::kit::device $device] polarity]"
    lappend lines "l [format %.6g $length]" "w [format %.6g $width]" "ng $fingers"
    lappend lines "grid $gridName" "corners $corners" "temps $temps"
    foreach axis {vgs vds vsb} {
        lappend lines "$axis [dict get $axes $axis]"
    }
    dict for {section columns} $sections {
        lappend lines "section $section $columns"
    }
    foreach entry $index {
        lappend lines "block [join $entry]"
    }
    lappend lines data
    return "[join $lines \n]\n"
}

# Write a table from the blocks of its corner runs
proc elver::lut::write_table {path header folders} {
    return [elver::cli::write_with $path [list elver::lut::WriteBlocks $header $folders]]
}

proc elver::lut::WriteBlocks {header folders channel} {
    puts -nonewline $channel $header
    foreach folder $folders {
        set input [open [file join $folder blocks.txt] r]
        fconfigure $input -translation lf
        try {
            fcopy $input $channel
        } finally {
            close $input
        }
    }
}

# Run lut
proc elver::lut::main {args} {
    variable root
    variable corners
    variable temps
    set options [elver::cli::options [list \
        -dev     {kind text required 1} \
        -l       {kind text required 1} \
        -corners [list kind text default [join $corners ,]] \
        -temps   [list kind text default [join $temps ,]] \
        -grid    {kind text default full} \
        -jobs    [list kind count default [cores]] \
        -o       [list kind text default [file join $root build lut]] \
        -plot    {kind flag}] $args]

    # Check every input before anything is written
    set device [dict get $options dev]
    elver::kit::device $device
    set lengths {}
    foreach word [Words -l [dict get $options l]] {
        lappend lengths [elver::kit::check_length $device $word]
    }
    set names [lmap length $lengths {length_name $length}]
    if {[llength [lsort -unique $names]] != [llength $names]} {
        elver::cli::usage_error "option -l names one length twice: [dict get $options l]"
    }
    set chosen [Words -corners [dict get $options corners]]
    foreach corner $chosen {
        if {$corner ni $corners} {
            elver::cli::usage_error "unknown corner '$corner' (known: [join $corners {, }])"
        }
    }
    set chosen [lmap corner $corners {expr {$corner in $chosen ? $corner : [continue]}}]
    set temperatures {}
    foreach word [Words -temps [dict get $options temps]] {
        if {[catch {elver::units::parse $word} value]} {
            elver::cli::usage_error "option -temps: $value"
        }
        if {$value < -55 || $value > 150} {
            elver::cli::usage_error "temperature $word is outside -55 to 150 C"
        }
        lappend temperatures [format %.6g $value]
    }
    set temperatures [lsort -real -unique $temperatures]
    set gridName [dict get $options grid]
    set grid [grid $gridName]
    set sums [checksums]
    elver::kit::path spiceinit
    if {[auto_execok ngspice] eq ""} {
        elver::ngspice::run_error "ngspice is not on PATH"
    }
    if {[dict get $options plot] && [auto_execok gnuplot] eq ""} {
        elver::ngspice::run_error "gnuplot is not on PATH, so -plot cannot run (make deps installs it)"
    }
    set outputFolder [file normalize [dict get $options o]]

    # Write one deck for each length and corner
    set runs {}
    set work [dict create]
    foreach length $lengths {
        set key [length_name $length]
        foreach corner $chosen {
            set folder [elver::ngspice::folder lut_${device}_${key}_$corner]
            set channel [open [file join $folder lut.sp] w]
            puts -nonewline $channel [deck $device $length $corner $temperatures $grid]
            close $channel
            lappend runs [list $folder lut.sp]
            dict set work $folder [list $length $corner]
        }
    }

    # Assemble each corner as its run ends
    variable progress [dict create done 0 total [llength $runs] index {}]
    elver::ngspice::run_all $runs [dict get $options jobs] \
        [list elver::lut::Finished $device $temperatures $grid $work]

    # Write one table for each length, naming the command that rebuilds it
    set written {}
    foreach length $lengths {
        set command [list elver-size lut -dev $device -l [length_name $length] \
            -corners [join $chosen ,] -temps [join $temperatures ,] -grid $gridName]
        set folders {}
        set index {}
        set offset 0
        foreach corner $chosen {
            set folder [elver::ngspice::folder_path lut_${device}_[length_name $length]_$corner]
            lappend folders $folder
            foreach entry [dict get $progress index $folder] {
                lassign $entry corner temp vsb start size
                lappend index [list $corner $temp $vsb [expr {$offset + $start}] $size]
            }
            incr offset [file size [file join $folder blocks.txt]]
        }
        set header [header $command $device $length $chosen $temperatures $gridName $sums $index]
        set path [write_table [file join $outputFolder [file_name $device $length]] $header $folders]
        puts "lut: wrote $path ([format %.1f [expr {[file size $path] / 1048576.0}]] MiB)"
        lappend written $path
    }

    # Plot once every table is written, so a failed plot loses no table
    if {[dict get $options plot]} {
        foreach path $written {
            foreach picture [elver::plot::lut $path $outputFolder] {
                puts "lut: wrote $picture"
            }
        }
    }
}

# Assemble one finished corner and report progress
proc elver::lut::Finished {device temps grid work folder output} {
    variable progress
    lassign [dict get $work $folder] length corner
    dict set progress index $folder [assemble $folder $device $corner $temps $grid]
    dict incr progress done
    puts "lut: $device L=[length_name $length] $corner done ([dict get $progress done] of [dict get $progress total] runs)"
    flush stdout
}

# Return a stamp of a file's content: its size and the CRC-32 of its bytes
#
# A rewrite that changes the content changes the stamp, except for a chance
# of about one in 4e9 that two contents of one size share their CRC-32.
# The modification time is not used, because it has a resolution of 1 s, so
# a table rewritten within the same second at the same size was not read
# again.
proc elver::lut::Stamp {path} {
    set channel [open $path rb]
    try {
        set sum 0
        while {1} {
            set chunk [read $channel 4194304]
            if {$chunk eq ""} {
                break
            }
            set sum [zlib crc32 $chunk $sum]
        }
    } finally {
        close $channel
    }
    return [list [file size $path] $sum]
}

# Load a table and return its handle
#
# A table loaded before keeps its handle and the blocks read so far while
# its stamp is the same. Reading a 230 MB table for the stamp takes about
# 0.5 s.
proc elver::lut::load {path} {
    variable tables
    variable count
    variable sections
    if {![file readable $path]} {
        table_error "table '$path' not found"
    }
    set path [file normalize $path]
    set stamp [Stamp $path]
    foreach handle [array names tables] {
        if {[dict get $tables($handle) path] eq $path && [dict get $tables($handle) stamp] eq $stamp} {
            return $handle
        }
    }
    set channel [open $path r]
    fconfigure $channel -translation lf
    set header [dict create]
    set index [dict create]
    set number 0
    try {
        while {[gets $channel line] >= 0} {
            incr number
            if {$number == 1} {
                if {![string match "# elver-size lut table*" $line]} {
                    table_error "'$path' is not an elver-size table"
                }
                continue
            }
            if {$line eq "data"} {
                set start [tell $channel]
                break
            }
            set words [regexp -all -inline {\S+} $line]
            set key [lindex $words 0]
            if {$key eq "block"} {
                if {[llength $words] != 6} {
                    table_error "'$path' line $number: a block line needs corner, temperature, V_SB, offset and size"
                }
                lassign $words - corner temp vsb offset size
                dict set index [list $corner [format %.6g $temp] [format %.6g $vsb]] [list $offset $size]
                continue
            }
            if {$key in {format kit models checksums device polarity l w ng grid corners temps vgs vds vsb section}} {
                if {$key eq "section"} {
                    dict set header section [lindex $words 1] [lrange $words 2 end]
                } else {
                    if {[dict exists $header $key]} {
                        table_error "'$path' line $number: $key given twice"
                    }
                    dict set header $key [lrange $words 1 end]
                }
                continue
            }
            table_error "'$path' line $number: unknown key '$key'"
        }
    } finally {
        close $channel
    }
    if {![info exists start]} {
        table_error "'$path' has no data line"
    }

    # Check the header
    foreach key {format kit models checksums device polarity l w ng grid corners temps vgs vds vsb section} {
        if {![dict exists $header $key]} {
            table_error "'$path' has no $key line"
        }
    }
    if {[dict get $header format] ne "elver-lut 1"} {
        table_error "'$path' has format '[dict get $header format]', expected elver-lut 1"
    }
    if {[dict get $header section] ne [list {*}$sections]} {
        table_error "'$path' has other columns than this version of elver-size reads"
    }
    elver::kit::require [dict get $header kit]
    foreach key {l w vgs vds vsb temps} {
        foreach value [dict get $header $key] {
            if {![string is double -strict $value]} {
                table_error "'$path': $key holds '$value', which is not a number"
            }
        }
    }
    foreach axis {vgs vds vsb} {
        set values [dict get $header $axis]
        if {[llength $values] < 2 || [lsort -real -unique $values] ne $values} {
            table_error "'$path': the $axis values must rise"
        }
    }
    if {[lindex [dict get $header vds] 0] != 0} {
        table_error "'$path': the first V_DS value must be 0"
    }

    # Check that the table was made from the kit's models in use
    if {[dict get $header checksums] ne [checksums]} {
        table_error "'$path' was made from other models than the kit's ([dict get $header checksums] against [checksums]), so run lut again"
    }

    # Check that every block is there and inside the file
    set data [expr {[file size $path] - $start}]
    set blocks [dict create]
    foreach corner [dict get $header corners] {
        foreach temp [dict get $header temps] {
            foreach vsb [dict get $header vsb] {
                set key [list $corner [format %.6g $temp] [format %.6g $vsb]]
                if {![dict exists $index $key]} {
                    table_error "'$path' has no block for $corner, $temp C, V_SB = $vsb"
                }
                lassign [dict get $index $key] offset size
                if {![string is digit -strict $offset] || ![string is digit -strict $size] || $offset + $size > $data} {
                    table_error "'$path': the block for $corner, $temp C, V_SB = $vsb lies outside the file"
                }
                dict set blocks $key [list [expr {$start + $offset}] $size]
            }
        }
    }
    if {[dict size $index] != [dict size $blocks]} {
        table_error "'$path' has blocks that its grid does not name"
    }

    set handle lut[incr count]
    set tables($handle) [dict create path $path stamp $stamp header $header blocks $blocks cache {}]
    return $handle
}

# Read a header field of a loaded table
proc elver::lut::field {table key} {
    variable tables
    if {![info exists tables($table)]} {
        table_error "no table '$table' is loaded"
    }
    return [dict get $tables($table) header $key]
}

# Read and check one block, keeping it for later lookups
proc elver::lut::Block {table corner temp vsb} {
    variable tables
    variable sections
    set key [list $corner [format %.6g $temp] [format %.6g $vsb]]
    if {[dict exists $tables($table) cache $key]} {
        return [dict get $tables($table) cache $key]
    }
    set path [dict get $tables($table) path]
    lassign [dict get $tables($table) blocks $key] offset size
    set channel [open $path r]
    fconfigure $channel -translation lf
    seek $channel $offset
    set text [read $channel $size]
    close $channel

    set where "'$path', block $corner $temp C V_SB = $vsb"
    set lines [split [string trimright $text \n] \n]
    set first [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $first] != 4 || [lindex $first 0] ne "block" || [lindex $first 1] ne $corner
            || [lindex $first 2] != $temp || [lindex $first 3] != $vsb} {
        table_error "$where: the block starts with '[lindex $lines 0]'"
    }
    set header [dict get $tables($table) header]
    set counts [RowCounts [llength [dict get $header vgs]] [llength [dict get $header vds]]]
    set block [dict create]
    set line 1
    dict for {section columns} $sections {
        if {[lindex $lines $line] ne "$section $columns"} {
            table_error "$where: expected '$section $columns', found '[lindex $lines $line]'"
        }
        set rows [lrange $lines $line+1 [expr {$line + [dict get $counts $section]}]]
        if {[catch {CheckRows "[join $rows \n]\n" [llength $columns] [dict get $header [lindex $columns 0]]} found]} {
            table_error "$where: $section rows: $found"
        }
        if {$found != [dict get $counts $section]} {
            table_error "$where: $found $section rows, expected [dict get $counts $section]"
        }
        dict set block $section $rows
        set line [expr {$line + 1 + [dict get $counts $section]}]
    }
    if {$line != [llength $lines]} {
        table_error "$where: extra lines after the last section"
    }
    dict set tables($table) cache $key $block
    return $block
}

# Find the grid step around a value: {lower upper fraction}
proc elver::lut::Bracket {values value name} {
    set first [lindex $values 0]
    set last [lindex $values end]
    set slack [expr {1e-9 * max(1.0, abs($last - $first))}]
    if {![string is double -strict $value] || $value < $first - $slack || $value > $last + $slack} {
        table_error "$name = $value is outside the table ($first to $last)"
    }
    set lower [lsearch -real -sorted -bisect $values [expr {$value + $slack}]]
    if {$lower < 0} {
        set lower 0
    }
    if {abs($value - [lindex $values $lower]) <= $slack || $lower == [llength $values] - 1} {
        return [list $lower $lower 0.0]
    }
    set upper [expr {$lower + 1}]
    set fraction [expr {($value - [lindex $values $lower]) / double([lindex $values $upper] - [lindex $values $lower])}]
    return [list $lower $upper $fraction]
}

# Blend two values, in log of their magnitude where asked and possible
proc elver::lut::Mix {low high fraction geometric} {
    if {$fraction == 0} {
        return $low
    }
    if {$geometric && $low * $high > 0} {
        set sign [expr {$low > 0 ? 1.0 : -1.0}]
        return [expr {$sign * exp(log(abs($low)) + $fraction * (log(abs($high)) - log(abs($low))))}]
    }
    return [expr {$low + $fraction * ($high - $low)}]
}

# Check a point dict and return the corner and temperature it names
proc elver::lut::Where {table point keys} {
    foreach key [concat {corner temp} $keys] {
        if {![dict exists $point $key]} {
            table_error "the point lacks $key"
        }
    }
    set corner [dict get $point corner]
    if {$corner ni [field $table corners]} {
        table_error "the table has no corner '$corner' (it has [join [field $table corners] {, }])"
    }
    set temp [dict get $point temp]
    foreach value [field $table temps] {
        if {[string is double -strict $temp] && abs($temp - $value) < 1e-9} {
            return [list $corner $value]
        }
    }
    table_error "the table has no temperature $temp C (it has [join [field $table temps] {, }])"
}

# Scale from the table's width to the width of the point
proc elver::lut::Scale {table point} {
    if {![dict exists $point w]} {
        return 1.0
    }
    set w [dict get $point w]
    if {![string is double -strict $w] || $w <= 0} {
        table_error "width $w must be a positive number"
    }
    return [expr {$w / [field $table w]}]
}

# Look up a column at a point
#
# The point is a dict of corner, temp, vgs, vds and vsb, with an optional
# width w (default the table's). Sweep columns need no vgs, the charge
# column no vds. V_th is not scaled with the width.
#
# Between two V_SB lines, the columns of the points section are blended at
# the same V_GS - V_th rather than at the same V_GS: V_th is blended
# linearly between the lines, and each line is read at the point's V_GS
# moved by its own V_th less that blend. Blending at the same V_GS read
# I_D and g_m of the hv PMOS up to 4% low between V_SB = 0.1 and 0.2 V,
# where the lines lie 0.1 V and about 40 mV of V_th apart. Where a moved
# V_GS would leave the table, every line is read at the point's V_GS.
proc elver::lut::value {table column point} {
    variable sections
    variable geometric
    set section ""
    dict for {name columns} $sections {
        set position [lsearch -exact [lrange $columns 1 end] $column]
        if {$position >= 0} {
            set section $name
            incr position
            break
        }
    }
    if {$section eq ""} {
        table_error "unknown column '$column'"
    }
    set needs [dict get {sweep {vds vsb} charge {vgs vsb} points {vgs vds vsb}} $section]
    lassign [Where $table $point $needs] corner temp

    # Blend along V_GS, then V_DS, then V_SB
    foreach axis {vgs vds vsb} {
        if {$axis in $needs} {
            dict set steps $axis [Bracket [field $table $axis] [dict get $point $axis] $axis]
        } else {
            dict set steps $axis {0 0 0.0}
        }
    }
    lassign [dict get $steps vsb] s0 s1 sf
    set lines [lsort -integer -unique [list $s0 $s1]]
    set read [dict create]
    foreach s $lines {
        dict set read $s [dict get $steps vgs]
    }
    if {$section eq "points" && [llength $lines] == 2} {
        set vgs [dict get $point vgs]
        set threshold [dict create]
        set place [lsearch -exact [dict get $sections points] vth]
        foreach s $lines {
            dict set threshold $s [Line $table $corner $temp $s $section $place vth [dict get $steps vgs] [dict get $steps vds]]
        }
        set blended [Mix [dict get $threshold $s0] [dict get $threshold $s1] $sf 0]
        if {$column eq "vth"} {
            return $blended
        }
        set values [field $table vgs]
        set moved [dict create]
        foreach s $lines {
            set shifted [expr {$vgs + [dict get $threshold $s] - $blended}]
            if {[catch {Bracket $values $shifted vgs} step]} {
                set moved {}
                break
            }
            dict set moved $s $step
        }
        if {[dict size $moved]} {
            set read $moved
        }
    }
    set bySource {}
    foreach s $lines {
        lappend bySource [Line $table $corner $temp $s $section $position $column [dict get $read $s] [dict get $steps vds]]
    }
    set result [Mix [lindex $bySource 0] [lindex $bySource end] $sf [expr {$column in [dict get $geometric vsb]}]]
    if {$column eq "vth"} {
        return $result
    }
    return [expr {$result * [Scale $table $point]}]
}

# Blend a column along V_GS and V_DS on one V_SB line, from the brackets of both
proc elver::lut::Line {table corner temp s section position column vgsStep vdsStep} {
    variable geometric
    lassign $vgsStep g0 g1 gf
    lassign $vdsStep d0 d1 df
    set count [llength [field $table vgs]]
    set rows [dict get [Block $table $corner $temp [lindex [field $table vsb] $s]] $section]
    set byDrain {}
    foreach d [lsort -integer -unique [list $d0 $d1]] {
        switch -- $section {
            sweep  { set low [lindex $rows $d $position]; set high $low }
            charge { set low [lindex $rows $g0 $position]; set high [lindex $rows $g1 $position] }
            points {
                set low [lindex $rows [expr {$d * $count + $g0}] $position]
                set high [lindex $rows [expr {$d * $count + $g1}] $position]
            }
        }
        lappend byDrain [Mix $low $high $gf [expr {$column in [dict get $geometric vgs]}]]
    }
    return [Mix [lindex $byDrain 0] [lindex $byDrain end] $df [expr {$column in [dict get $geometric vds]}]]
}

# Find V_GS at which the drain current is the point's id
#
# On each V_SB line the current is blended along V_DS as value blends it,
# and V_GS is solved inside the V_GS step that holds the current. Blending
# the V_GS of each V_DS line instead read V_GS 2 to 3 mV high at
# V_DS = 0.044 V, where the current is nearly proportional to V_DS. The
# V_GS of the two V_SB lines are blended linearly, which is what value's
# blend at the same V_GS - V_th gives to first order.
proc elver::lut::vgs {table point} {
    lassign [Where $table $point {id vds vsb}] corner temp
    set current [dict get $point id]
    if {![string is double -strict $current] || $current <= 0} {
        table_error "drain current $current must be a positive number"
    }
    set current [expr {$current / [Scale $table $point]}]
    lassign [Bracket [field $table vds] [dict get $point vds] vds] d0 d1 df
    lassign [Bracket [field $table vsb] [dict get $point vsb] vsb] s0 s1 sf
    if {[dict get $point vds] <= 0} {
        table_error "no drain current flows at V_DS = 0"
    }
    set vgs [field $table vgs]
    set count [llength $vgs]
    set bySource {}
    foreach s [lsort -integer -unique [list $s0 $s1]] {
        set rows [dict get [Block $table $corner $temp [lindex [field $table vsb] $s]] points]

        # Blend the two V_DS rows at one V_GS index
        set drain [list $d0 $d1 $df]
        set found ""
        set previous ""
        for {set g 0} {$g < $count} {incr g} {
            set here [DrainBlend $rows $count $drain $g]
            if {$previous ne "" && $previous <= $current && $current <= $here && $here > $previous} {
                set found [Solve $rows $count $drain [expr {$g - 1}] $current \
                    [lindex $vgs $g-1] [lindex $vgs $g]]
                break
            }
            set previous $here
        }
        if {$found eq ""} {
            table_error "drain current [dict get $point id] A is outside the table at V_DS = [dict get $point vds], V_SB = [lindex [field $table vsb] $s]"
        }
        lappend bySource $found
    }
    return [Mix [lindex $bySource 0] [lindex $bySource end] $sf 0]
}

# Return the current of one V_SB line's rows at V_GS index g, blended along V_DS
proc elver::lut::DrainBlend {rows count drain g} {
    lassign $drain d0 d1 df
    set low [lindex $rows [expr {$d0 * $count + $g}] 1]
    if {$df == 0} {
        return $low
    }
    set high [lindex $rows [expr {$d1 * $count + $g}] 1]
    return [expr {$low + $df * ($high - $low)}]
}

# Solve for V_GS inside the step from index g to g + 1 by bisection
#
# Along V_GS each V_DS row is blended in the log of the current, as value
# does, and the rows are then blended linearly along V_DS.
proc elver::lut::Solve {rows count drain g current lower upper} {
    lassign $drain d0 d1 df
    set ends {}
    foreach d [lsort -integer -unique [list $d0 $d1]] {
        lappend ends [list [lindex $rows [expr {$d * $count + $g}] 1] [lindex $rows [expr {$d * $count + $g + 1}] 1]]
    }
    set low 0.0
    set high 1.0
    for {set step 0} {$step < 40} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        set byDrain {}
        foreach pair $ends {
            lappend byDrain [Mix {*}$pair $middle 1]
        }
        if {[Mix [lindex $byDrain 0] [lindex $byDrain end] $df 0] <= $current} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {$lower + ($low + $high) / 2.0 * ($upper - $lower)}]
}

# Return g_m/I_D at a point
proc elver::lut::gm_id {table point} {
    set current [value $table id $point]
    if {$current <= 0} {
        table_error "no drain current flows at this point, so g_m/I_D is undefined"
    }
    return [expr {[value $table gm $point] / $current}]
}

# Return the gate charge Q_G at V_DS = 0
proc elver::lut::gate_charge {table point} {
    return [value $table qg $point]
}
