# Device table tests

set tool [file join $::root bin elver-size]
set cases [file join $::root tests cases lut]
set scratch [file join $::root build tests lut]
file delete -force $scratch
file mkdir $scratch

proc lut_command {args} {
    return [run_command [list $::tool lut {*}$args]]
}

# List the run folders of every command with their times, which change when
# a run remakes one
proc run_folders {} {
    set result {}
    foreach path [lsort [glob -nocomplain -directory [file join $::root build runs] p*/*]] {
        lappend result [file tail $path] [file mtime $path]
    }
    return $result
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    fconfigure $channel -translation lf
    puts -nonewline $channel $text
    close $channel
}

# Grid of the full table
check lut_grid_full {
    set axes [elver::lut::axes [elver::lut::grid full]]
    set vgs [dict get $axes vgs]
    set vds [dict get $axes vds]
    set vsb [dict get $axes vsb]
    expect {[llength $vgs] == 181 && [lindex $vgs 0] == 0 && [lindex $vgs end] == 1.8}
    expect_equal [lrange $vds 14 17] {0.14 0.15 0.2 0.25}
    expect {[llength $vds] == 49 && [lindex $vds 5] == 0.05 && [lindex $vds end] == 1.8}
    expect_equal [lrange $vsb 0 5] {-0.3 -0.25 -0.2 -0.15 -0.1 -0.09}
    expect_equal [lrange $vsb end-6 end] {0.09 0.1 0.2 0.3 0.4 0.5 0.6}
    expect {[llength $vsb] == 30}
    expect {[lsearch -exact $vsb -0.02] >= 0 && [lsearch -exact $vsb -0.03] >= 0}
}

check_error lut_grid_unknown {
    elver::lut::grid fine
} "unknown grid 'fine'*"

check lut_file_name {
    expect_equal [elver::lut::file_name sg13_hv_pmos 0.45e-6] sg13_hv_pmos_0.45u.lut
    expect_equal [elver::lut::file_name sg13_hv_nmos 8e-6] sg13_hv_nmos_8u.lut
    expect_equal [elver::lut::file_name sg13_hv_nmos 1.5e-6] sg13_hv_nmos_1.5u.lut
}

# Decks of both polarities
check lut_deck_nmos {
    set deck [elver::lut::deck sg13_hv_nmos 0.45e-6 ss {-40 85} [elver::lut::grid coarse]]
    expect {[string match "*mos_ss*" $deck]}
    expect {[regexp -line {^Vd d 0 0$} $deck] && [regexp -line {^Vb0 0 b0 -0.3$} $deck]}
    expect {[regexp -all -line {^XM[0-9]+ d g 0 b[0-9]+ sg13_hv_nmos w=1e-05 l=4.5e-07 ng=1$} $deck] == 9}
    expect {[regexp -all -line {^option temp=} $deck] == 2}
    expect {[regexp -line {^dc Vg 0 1.8 0.05 Vd 0 0.05 0.05$} $deck]}
}

check lut_deck_pmos {
    set deck [elver::lut::deck sg13_hv_pmos 2e-6 tt 27 [elver::lut::grid coarse]]
    expect {[regexp -line {^Vd 0 d 0$} $deck] && [regexp -line {^Vg 0 g 0$} $deck]}
    expect {[regexp -line {^Vb8 b8 0 0.6$} $deck]}
    expect {[regexp -line {^let cgg_0 = @n.xm0.nsg13_hv_pmos\[cgg\] \+ @n.xm0.nsg13_hv_pmos\[cgsol\] \+ @n.xm0.nsg13_hv_pmos\[cgdol\]$} $deck]}
}

# Steps and blends of the lookup
check lut_bracket_inside {
    lassign [elver::lut::Bracket {0 0.01 0.02 0.05} 0.035 vds] low high fraction
    expect {$low == 2 && $high == 3}
    expect_near $fraction 0.5
}

check lut_bracket_on_grid {
    expect_equal [elver::lut::Bracket {0 0.01 0.02 0.05} 0.02 vds] {2 2 0.0}
    expect_equal [elver::lut::Bracket {0 0.01 0.02 0.05} 0.05 vds] {3 3 0.0}
    expect_equal [elver::lut::Bracket {0 0.01 0.02 0.05} 0 vds] {0 0 0.0}
}

check_error lut_bracket_below {
    elver::lut::Bracket {-0.3 -0.2 -0.1} -0.3001 vsb
} "vsb = -0.3001 is outside the table (-0.3 to -0.1)"

check_error lut_bracket_above {
    elver::lut::Bracket {0 0.9 1.8} 1.8001 vgs
} "vgs = 1.8001 is outside the table (0 to 1.8)"

check_error lut_bracket_garbled {
    elver::lut::Bracket {0 0.9 1.8} 0.9x vgs
} "vgs = 0.9x is outside the table*"

check lut_mix {
    expect_near [elver::lut::Mix 1.0 4.0 0.5 0] 2.5
    expect_near [elver::lut::Mix 1.0 4.0 0.5 1] 2.0
    expect_near [elver::lut::Mix -1.0 -4.0 0.5 1] -2.0
    expect_near [elver::lut::Mix -1.0 3.0 0.25 1] 0.0
    expect_near [elver::lut::Mix 0.0 3.0 0.5 1] 1.5
}

# Refuse bad input with exit 2 and write nothing
set refused [file join $scratch refused]
file mkdir [file join $::root build tests nokit]
foreach {label arguments pattern} {
    device   {-dev sg13_hv_nfet -l 0.45u}                 "*the kit has no device 'sg13_hv_nfet'*"
    short    {-dev sg13_hv_pmos -l 0.44u}                 "*below its minimum of 0.45u*"
    short2   {-dev sg13_hv_nmos -l 0.45u,0.4u}            "*below its minimum of 0.45u*"
    garbled  {-dev sg13_hv_nmos -l 0.45x}                 "*garbled number '0.45x'*"
    no_l     {-dev sg13_hv_nmos}                          "*option -l is required*"
    no_value {-dev sg13_hv_nmos -l}                       "*option -l needs a value*"
    twice    {-dev sg13_hv_nmos -l 0.45u,450n}            "*names one length twice*"
    corner   {-dev sg13_hv_nmos -l 0.45u -corners tt,tf}  "*unknown corner 'tf'*"
    temp     {-dev sg13_hv_nmos -l 0.45u -temps 27,hot}   "*garbled number 'hot'*"
    cold     {-dev sg13_hv_nmos -l 0.45u -temps -55.1}    "*outside -55 to 150 C*"
    hot      {-dev sg13_hv_nmos -l 0.45u -temps 27,150.1} "*outside -55 to 150 C*"
    grid     {-dev sg13_hv_nmos -l 0.45u -grid fine}      "*unknown grid 'fine'*"
    jobs     {-dev sg13_hv_nmos -l 0.45u -jobs 0}         "*must be a positive integer*"
    option   {-dev sg13_hv_nmos -l 0.45u -vsb 0.1}        "*unknown option '-vsb'*"
} {
    check lut_refuse_$label {
        set before [run_folders]
        set result [lut_command {*}$arguments -o $refused]
        expect_failure $result 2 $pattern
        expect_equal [lindex $result 1] ""
        expect {![file exists $refused]}
        expect {[run_folders] eq $before} "a run folder was made"
    }
}

check lut_refuse_nokit {
    expect_failure [run_command env PDK_ROOT=[file join $::root build tests nokit] $tool lut \
        -dev sg13_hv_nmos -l 0.45u -o $refused] 2 "*PDK_ROOT '*nokit' has no ihp-sg13g2 folder*"
    expect {![file exists $refused]}
}

# Rebuild the committed small tables
foreach device {sg13_hv_nmos sg13_hv_pmos} {
    check lut_case_rebuilt_$device {
        set folder [file join $scratch rebuilt]
        set committed [file join $cases ${device}_0.45u.lut]
        set first [lindex [split [slurp $committed] \n] 0]
        regexp {generated by '([^']+)'} $first -> command
        expect {[string match "elver-size lut *-o*" $command] == 0}
        lassign [run_command [list $tool {*}[lrange $command 1 end] -o $folder]] code stdout stderr
        expect {$code == 0} "lut failed: $stderr"
        expect {[slurp [file join $folder ${device}_0.45u.lut]] eq [slurp $committed]} \
            "the rebuilt table differs from $committed"
    }
}

# Write one table for each length of one call
check lut_two_lengths {
    set folder [file join $scratch lengths]
    lassign [lut_command -dev sg13_hv_nmos -l 0.45u,2u -grid coarse -corners ss -temps 27 -o $folder] code stdout stderr
    expect {$code == 0} "lut failed: $stderr"
    set point {corner ss temp 27 vgs 1.2 vds 0.9 vsb 0}
    set short [elver::lut::load [file join $folder sg13_hv_nmos_0.45u.lut]]
    set long [elver::lut::load [file join $folder sg13_hv_nmos_2u.lut]]
    expect_near [elver::lut::field $short l] 0.45e-6
    expect_near [elver::lut::field $long l] 2e-6
    expect {[string match "*-l 2u -corners ss -temps 27 -grid coarse'*" [lindex [split [slurp [file join $folder sg13_hv_nmos_2u.lut]] \n] 0]]}
    set ratio [expr {[elver::lut::value $short id $point] / [elver::lut::value $long id $point]}]
    expect {$ratio > 2 && $ratio < 8} "I_D of 0.45 um over I_D of 2 um is $ratio"
}

# Read the committed table
set small [file join $cases sg13_hv_nmos_0.45u.lut]

check lut_load_small {
    set table [elver::lut::load $small]
    expect_equal [elver::lut::field $table device] sg13_hv_nmos
    expect_equal [elver::lut::field $table corners] tt
    expect_equal [elver::lut::field $table temps] {-40 27 85}
    expect_near [elver::lut::field $table w] 10e-6
}

# Read values on grid points straight from the rows
check lut_value_on_grid {
    set table [elver::lut::load $small]
    set text [slurp $small]
    set start [string first "block tt 27 0\n" $text]
    set rows [split [string range $text $start [expr {$start + 40000}]] \n]
    set points [lsearch -exact $rows "points vgs id gm gds cgg vth"]
    set vgs [elver::lut::field $table vgs]
    set vds [elver::lut::field $table vds]

    # Row of V_GS = 0.9 V at V_DS = 0.9 V
    set row [lindex $rows [expr {$points + 1 + [lsearch -exact $vds 0.9] * [llength $vgs] + [lsearch -exact $vgs 0.9]}]]
    set point {corner tt temp 27 vgs 0.9 vds 0.9 vsb 0}
    expect_near [lindex $row 0] 0.9
    foreach column {id gm gds cgg vth} position {1 2 3 4 5} {
        expect_near [elver::lut::value $table $column $point] [lindex $row $position] 1e-12
    }
    expect_near [elver::lut::value $table id [dict replace $point w 40e-6]] [expr {4 * [lindex $row 1]}] 1e-12
    expect_near [elver::lut::value $table vth [dict replace $point w 40e-6]] [lindex $row 5] 1e-12
}

# Integrate the gate charge from C_gg
check lut_charge_from_cgg {
    set table [elver::lut::load $small]
    set sum 0.0
    set previous ""
    foreach vgs [elver::lut::field $table vgs] {
        set cgg [elver::lut::value $table cgg [dict create corner tt temp 85 vgs $vgs vds 0 vsb 0.1]]
        if {$previous ne ""} {
            set sum [expr {$sum + 0.5 * ($cgg + [lindex $previous 1]) * ($vgs - [lindex $previous 0])}]
        }
        set previous [list $vgs $cgg]
    }
    expect_near [elver::lut::gate_charge $table {corner tt temp 85 vgs 1.8 vsb 0.1}] $sum 1e-4
}

# Read a table rewritten within the same second at the same size
#
# The id of one on-grid row is replaced by a number of the same length, so
# that the size stays the same, and the modification time is set back to
# the second before the rewrite, as a rewrite within the same second leaves
# it. The load must read the new value, and a load of the unchanged file
# must keep its handle.
check lut_cache_rewritten {
    set path [file join $scratch rewritten.lut]
    file delete -force $path
    file copy $small $path
    set point {corner tt temp 27 vgs 0.9 vds 0.9 vsb 0}
    set handle [elver::lut::load $path]
    set before [elver::lut::value $handle id $point]
    expect_equal [elver::lut::load $path] $handle
    set text [slurp $path]
    set start [string first "block tt 27 0\n" $text]
    set table $handle
    set vgs [elver::lut::field $table vgs]
    set vds [elver::lut::field $table vds]
    set rows [split [string range $text $start end] \n]
    set points [lsearch -exact $rows "points vgs id gm gds cgg vth"]
    set row [lindex $rows [expr {$points + 1 + [lsearch -exact $vds 0.9] * [llength $vgs] + [lsearch -exact $vgs 0.9]}]]
    set old [lindex $row 1]
    expect_near $old $before 1e-12
    set new [format %.4e [expr {$old * 1.5}]]
    expect {[string length $new] == [string length $old]} "test setup: $new and $old differ in length"
    set at [string first $row $text $start]
    set changed [string replace $row [string first $old $row] [expr {[string first $old $row] + [string length $old] - 1}] $new]
    set size [file size $path]
    set second [file mtime $path]
    write_text $path [string replace $text $at [expr {$at + [string length $row] - 1}] $changed]
    file mtime $path $second
    expect {[file size $path] == $size && [file mtime $path] == $second}
    set reread [elver::lut::load $path]
    expect {$reread ne $handle} "the rewritten table kept the handle $handle"
    expect_near [elver::lut::value $reread id $point] $new 1e-12
}

# Run two lut commands at once for the same device, length and corner
#
# Each must write its own table, read right against the committed coarse
# table, from its own run folder: both folders are left, because neither
# command had ended when the other made its folder.
check lut_two_at_once {
    set channels {}
    set pids {}
    foreach temp {27 85} {
        set output [file join $scratch at_once_$temp]
        file delete -force $output
        set channel [open |[list $tool lut -dev sg13_hv_nmos -l 0.45u -grid coarse -corners tt -temps $temp \
            -jobs 1 -o $output 2>@1] r]
        lappend channels $channel
        lappend pids [pid $channel]
    }
    foreach channel $channels temp {27 85} {
        set text [read $channel]
        if {[catch {close $channel} message]} {
            error "lut at $temp C failed: $message\n$text"
        }
    }
    set reference [elver::lut::load $small]
    foreach temp {27 85} {
        set table [elver::lut::load [file join $scratch at_once_$temp sg13_hv_nmos_0.45u.lut]]
        expect_equal [elver::lut::field $table temps] $temp
        foreach point {
            {corner tt vgs 0.9 vds 0.9 vsb 0}
            {corner tt vgs 0.45 vds 1.8 vsb 0.3}
            {corner tt vgs 1.8 vds 0.05 vsb -0.3}
        } {
            dict set point temp $temp
            foreach column {id gm gds cgg} {
                expect_near [elver::lut::value $table $column $point] [elver::lut::value $reference $column $point] 1e-6
            }
        }
    }
    foreach process $pids {
        expect {[file isdirectory [file join $::root build runs p$process lut_sg13_hv_nmos_0.45u_tt]]} \
            "no run folder of process $process"
    }
}

# Refuse points outside the table
foreach {label column point pattern} {
    vgs    id  {corner tt temp 27 vgs 1.85 vds 0.9 vsb 0}  "vgs = 1.85 is outside the table*"
    vds    id  {corner tt temp 27 vgs 0.9 vds -0.1 vsb 0}  "vds = -0.1 is outside the table*"
    vsb    gm  {corner tt temp 27 vgs 0.9 vds 0.9 vsb -0.35} "vsb = -0.35 is outside the table*"
    temp   id  {corner tt temp 50 vgs 0.9 vds 0.9 vsb 0}   "the table has no temperature 50 C*"
    corner id  {corner ss temp 27 vgs 0.9 vds 0.9 vsb 0}   "the table has no corner 'ss'*"
    column idd {corner tt temp 27 vgs 0.9 vds 0.9 vsb 0}   "unknown column 'idd'"
    lacks  id  {corner tt temp 27 vgs 0.9 vsb 0}           "the point lacks vds"
    width  id  {corner tt temp 27 vgs 0.9 vds 0.9 vsb 0 w -1u} "width -1u must be a positive number"
} {
    check_error lut_outside_$label {
        elver::lut::value [elver::lut::load $small] $column $point
    } $pattern
}

check_error lut_outside_current {
    elver::lut::vgs [elver::lut::load $small] {corner tt temp 27 id 1 vds 0.9 vsb 0}
} "drain current 1 A is outside the table*"

check_error lut_current_at_zero_vds {
    elver::lut::vgs [elver::lut::load $small] {corner tt temp 27 id 1e-6 vds 0 vsb 0}
} "no drain current flows at V_DS = 0"

# Refuse missing and garbled tables
check_error lut_load_missing {
    elver::lut::load [file join $scratch none.lut]
} "table '*none.lut' not found"

# Garble a copy of the small table with a string map on its text
proc garbled_copy {name map {count 1}} {
    set text [slurp $::small]
    foreach {from to} $map {
        set at [string first $from $text]
        if {$at < 0} {
            error "test setup: '$from' is not in the table"
        }
        set text [string replace $text $at [expr {$at + [string length $from] - 1}] $to]
    }
    set path [file join $::scratch $name.lut]
    write_text $path $text
    return $path
}

foreach {label map pattern} {
    first     {"# elver-size lut table" "# some table"}     "*is not an elver-size table"
    format    {"format elver-lut 1" "format elver-lut 2"}   "*has format 'elver-lut 2'*"
    key       {"polarity n\n" "polarity n\ncolour blue\n"}  "*unknown key 'colour'"
    no_key    {"polarity n\n" ""}                           "*has no polarity line"
    checksum  {"checksums " "checksums 00000000 "}         "*was made from other models*"
    axis      {"\nvds 0 0.05 0.3" "\nvds 0 0.3 0.05"}       "*the vds values must rise"
    number    {"\nl 4.5e-07" "\nl 4.5q-07"}                 "*l holds '4.5q-07', which is not a number"
    block     {"block tt 27 0 " "block tt 27 0.01 "}        "*has no block for tt, 27 C, V_SB = 0"
    kit       {"kit ihp-sg13g2" "kit nokit"}                "kit 'nokit' is not supported*"
    no_data   {"\ndata\n" "\ndatum\n"}                      "*unknown key 'datum'"
} {
    check_error lut_garbled_$label {
        elver::lut::load [garbled_copy garbled_$label $map]
    } $pattern
}

# Garble rows inside a block, which load reads only when a lookup needs it
foreach {label map pattern} {
    nan       {" 1.2000e+00 " " nan        "}              "*a row holds 'n', which is no part of a number"
    digits    {" 1.2000e+00 " " 1.200e+00  "}              "*cut short or garbled"
    axis      {" 1.2000e+00 " " 1.2500e+00 "}              "*does not step through*"
    section   {"points vgs id gm gds cgg vth" "points vgs id gm gds cgg vtx"} "*expected 'points vgs id gm gds cgg vth'*"
} {
    check_error lut_garbled_block_$label {
        set path [garbled_copy block_$label [list "block tt -40 -0.3\n" "block tt -40 -0.3\n"]]
        set text [slurp $path]
        set start [string first "block tt -40 -0.3\n" $text]
        lassign $map from to
        set at [string first $from $text $start]
        write_text $path [string replace $text $at [expr {$at + [string length $from] - 1}] $to]
        elver::lut::value [elver::lut::load $path] id {corner tt temp -40 vgs 1.2 vds 0.3 vsb -0.3}
    } $pattern
}

# Stretch one block's size over the next block's first line
check_error lut_garbled_block_extra_line {
    set text [slurp $small]
    regexp -line {^block tt -40 -0.3 0 ([0-9]+)$} $text line size
    set longer "block tt -40 -0.3 0 [expr {$size + [string length "block tt -40 -0.1\n"]}]"
    set path [file join $scratch extra_line.lut]
    write_text $path [string map [list $line $longer] $text]
    elver::lut::value [elver::lut::load $path] id {corner tt temp -40 vgs 1.2 vds 0.3 vsb -0.3}
} "*block tt -40 C V_SB = -0.3: extra lines after the last section"

check_error lut_garbled_cut_short {
    set path [file join $scratch cut_short.lut]
    set text [slurp $small]
    write_text $path [string range $text 0 end-5000]
    elver::lut::load $path
} "*the block for tt, 85 C, V_SB = 0.6 lies outside the file"

# Fail a run whose ngspice fails, and write nothing
set fakes [file join $scratch fakes]
proc fake_ngspice {name script} {
    return [fake_command [file join $::fakes $name] ngspice $script]
}

foreach {label script pattern} {
    status  {echo "ngspice stand-in"; exit 3}
        "*ngspice exited with status 3 in run *build/runs/p*/lut_sg13_hv_nmos_0.45u_tt*"
    error   {echo "Error: no such vector"; exit 0}
        "*ngspice reported 'Error: no such vector' in run *build/runs/p*/lut_sg13_hv_nmos_0.45u_tt*"
    silent  {exit 0}
        "*ngspice wrote no block_0_0.txt in run *build/runs/p*/lut_sg13_hv_nmos_0.45u_tt*"
    short   {echo "block tt 27 -0.3" > block_0_0.txt}
        "*block_0_0.txt holds 1 lines, expected 345 behind 'block tt 27 -0.3', in run *build/runs/p*/lut_sg13_hv_nmos_0.45u_tt*"
    heading {{ echo "block tt 27 -0.3"; echo "points vgs id gm gds cgg"; yes " 0.0000e+00" | head -n 343; } > block_0_0.txt}
        "*block_0_0.txt line 2 is 'points vgs id gm gds cgg', expected 'points vgs id gm gds cgg vth', in run *"
    nan     {{ echo "block tt 27 -0.3"; echo "points vgs id gm gds cgg vth"; yes " nan" | head -n 296; echo "sweep vds ijs ijd"; yes " 0.0000e+00" | head -n 8; echo "charge vgs qg"; yes " 0.0000e+00" | head -n 37; } > block_0_0.txt}
        "*block_0_0.txt holds 'n' among its numbers in run *build/runs/p*/lut_sg13_hv_nmos_0.45u_tt*"
} {
    check lut_run_fails_$label {
        set folder [fake_ngspice $label $script]
        set output [file join $scratch failed_$label]
        expect_failure [run_command env PATH=$folder:$::env(PATH) $tool lut -dev sg13_hv_nmos -l 0.45u \
            -grid coarse -corners tt -temps 27 -o $output] 1 $pattern
        expect_equal [glob -nocomplain -directory $output *] ""
    }
}

# Leave no table behind when a run is stopped midway
check lut_interrupted {
    set output [file join $scratch interrupted]
    set channel [open |[list $tool lut -dev sg13_hv_pmos -l 0.45u -grid coarse \
        -corners tt,ss,ff,sf,fs -jobs 1 -o $output 2>@1] r]
    set process [pid $channel]
    set seen ""
    while {[gets $channel line] >= 0} {
        append seen $line \n
        if {[string match "*done (1 of 5 runs)*" $line]} {
            break
        }
    }
    catch {exec pkill -KILL -P $process}
    catch {exec kill -KILL $process}
    catch {close $channel}
    expect {[string match "*done (1 of 5 runs)*" $seen]} "no progress line: $seen"
    expect {![string match "*wrote*" $seen]} "the run ended before it was stopped"
    expect_equal [glob -nocomplain -directory $output *] ""
}

# Compare the table with direct operating points
#
# Each point lies between grid lines in every axis, and each is read at
# every corner and temperature of both devices. Drain currents are read at
# the drain source and g_m and g_ds are taken from them by differences of
# 1 mV, so the table's opvars are checked by another route. The edge point
# lies off centre between the tenth and eleventh grid lines of V_DS and
# V_SB, where a string sort of the line numbers once swapped the two
# neighbours. Six points lie between the coarse V_SB lines of the full grid
# (0.1 V apart above 0.1 V and below -0.1 V), in weak, moderate and strong
# inversion and in the linear region, where the table once read I_D and g_m
# of the hv PMOS up to 4% low. Four points lie between the V_DS lines at
# 0.05 and 0.1 V within about 0.1 V of V_th, where the current still
# bends along V_DS.
set points {
    weak      {vgs 0.3537 vds 1.234  vsb 0.0437}
    forward   {vgs 0.655  vds 0.925  vsb -0.025}
    edge      {vgs 0.713  vds 0.262  vsb -0.0215}
    hot       {vgs 1.237  vds 0.333  vsb 0.25}
    weak_mid  {vgs 0.4537 vds 1.234  vsb 0.153}
    mod_mid   {vgs 0.7513 vds 0.925  vsb 0.1537}
    mod_mid2  {vgs 0.9013 vds 0.425  vsb 0.1763}
    strong_hi {vgs 1.2371 vds 0.333  vsb 0.4463}
    weak_neg  {vgs 0.5237 vds 0.6125 vsb -0.2537}
    mod_neg   {vgs 0.8237 vds 1.5125 vsb -0.1437}
    linear    {vgs 1.0137 vds 0.0437 vsb 0.2637}
    lin_th    {vgs 0.7037 vds 0.0737 vsb 0.3}
    lin_th2   {vgs 0.7613 vds 0.0613 vsb 0.3437}
    lin_th3   {vgs 0.6537 vds 0.0863 vsb 0.3263}
    lin_th4   {vgs 0.8237 vds 0.0837 vsb 0.4563}
    lin_th5   {vgs 0.7137 vds 0.1737 vsb 0.3263}
}
set fine [file join $scratch fine]

# Bounds of the comparison: relative, or absolute in volts where a unit is given
set bounds {
    id    {0.02}
    vgs   {1e-3 V}
    gm    {0.02}
    gds   {0.05}
    cgg   {0.02}
    vth   {1e-3 V}
    ijs   {0.05}
    ijd   {0.05}
    gm/id {0.03}
    qg    {0.02}
}

# Return how far a table value lies from the direct one, and raise if past
# the bound of its kind
#
# A bound with a unit is absolute, one without is relative.
proc deviation {what table direct} {
    lassign [dict get $::bounds $what] bound unit
    if {![string is double -strict $table] || ![string is double -strict $direct]} {
        error "$what is '$table' against '$direct' directly, not two numbers"
    }
    if {$unit ne ""} {
        set off [expr {$table - $direct}]
        set text [format "%s %+.3f m%s" $what [expr {$off * 1e3}] $unit]
    } else {
        if {$direct == 0} {
            error "$what is $table against 0 directly, so no relative deviation"
        }
        set off [expr {($table - $direct) / abs($direct)}]
        set text [format "%s %+.2f%%" $what [expr {$off * 100}]]
    }
    if {abs($off) > $bound} {
        error "$text is past its bound ($table against $direct directly)"
    }
    return $text
}

# Hold the comparison to each bound just past it, in both senses
foreach {what direct inside past} {
    id    1e-6  1.0199e-6 1.0201e-6
    vgs   0.5   0.50099   0.50101
    gm    1e-5  0.9801e-5 0.9799e-5
    gds   1e-7  1.0499e-7 1.0501e-7
    cgg   1e-14 0.9801e-14 0.9799e-14
    vth   0.7   0.69901   0.69899
    ijs   1e-12 1.0499e-12 1.0501e-12
    ijd   -1e-12 -1.0499e-12 -1.0501e-12
    gm/id 20    20.59     20.61
} {
    check lut_bound_inside_$what {
        deviation $what $inside $direct
    }
    check_error lut_bound_past_$what {
        deviation $what $past $direct
    } "*past its bound*"
}

check_error lut_bound_garbled {
    deviation id 1.0e-6x 1e-6
} "*not two numbers"

check_error lut_bound_zero {
    deviation id 1e-9 0
} "*no relative deviation"

proc measured {direct name what} {
    return [dict get $direct ${name}_$what]
}

# Run every point at one corner and temperature and return the figures
proc direct_points {device corner temp} {
    set polarity [dict get [elver::kit::device $device] polarity]
    set lines [list "* direct points of $device at $corner, $temp C"]
    lappend lines {*}[elver::kit::includes $corner] ".temp $temp"
    set prints {}
    set index 0
    foreach {name point} $::points {
        foreach {step dgs dds} {0 0 0 gp 0.001 0 gm -0.001 0 dp 0 0.001 dm 0 -0.001} {
            incr index
            set vgs [expr {[dict get $point vgs] + $dgs}]
            set vds [expr {[dict get $point vds] + $dds}]
            set vsb [dict get $point vsb]
            lappend lines "XM$index d$index g$index 0 b$index $device w=10u l=0.45u ng=1"
            if {$polarity eq "n"} {
                lappend lines "Vd$index d$index 0 $vds" "Vg$index g$index 0 $vgs" "Vb$index 0 b$index $vsb"
            } else {
                lappend lines "Vd$index 0 d$index $vds" "Vg$index 0 g$index $vgs" "Vb$index b$index 0 $vsb"
            }
            lappend prints "let ${name}_id_$step = -i(Vd$index)" "print ${name}_id_$step"
            if {$step == 0} {
                set device_vector "@n.xm$index.n$device"
                foreach opvar {cgg cgsol cgdol vth ijs ijd} {
                    lappend prints "let ${name}_$opvar = $device_vector\[$opvar\]" "print ${name}_$opvar"
                }
            }
        }
    }
    lappend lines .control op {*}$prints .endc .end
    set folder [elver::ngspice::folder test_lut_direct_${device}_${corner}_$temp]
    write_text [file join $folder direct.sp] "[join $lines \n]\n"
    return [elver::ngspice::values [elver::ngspice::run $folder direct.sp] {} $folder]
}

# Compare every figure of one point, and raise with all that are past
# their bounds
proc compare_point {table direct name point} {
    set lines {}
    set faults {}
    set pairs [list \
        id [elver::lut::value $table id $point] [measured $direct $name id_0] \
        vgs [elver::lut::vgs $table [dict replace $point id [measured $direct $name id_0]]] [dict get $point vgs] \
        gm [elver::lut::value $table gm $point] \
            [expr {([measured $direct $name id_gp] - [measured $direct $name id_gm]) / 0.002}] \
        gds [elver::lut::value $table gds $point] \
            [expr {([measured $direct $name id_dp] - [measured $direct $name id_dm]) / 0.002}] \
        cgg [elver::lut::value $table cgg $point] \
            [expr {[measured $direct $name cgg] + [measured $direct $name cgsol] + [measured $direct $name cgdol]}] \
        vth [elver::lut::value $table vth $point] [measured $direct $name vth] \
        ijs [elver::lut::value $table ijs $point] [measured $direct $name ijs] \
        ijd [elver::lut::value $table ijd $point] [measured $direct $name ijd] \
        gm/id [elver::lut::gm_id $table $point] \
            [expr {([measured $direct $name id_gp] - [measured $direct $name id_gm]) / 0.002 / [measured $direct $name id_0]}]]
    foreach {what found expected} $pairs {
        if {[catch {deviation $what $found $expected} text]} {
            lappend faults $text
        } else {
            lappend lines $text
        }
    }
    puts "     [join [concat $lines $faults] {, }]"
    if {[llength $faults]} {
        error [join $faults {; }]
    }
}

foreach device {sg13_hv_nmos sg13_hv_pmos} {
    check lut_fine_table_$device {
        lassign [lut_command -dev $device -l 0.45u -o $fine] code stdout stderr
        expect {$code == 0} "lut failed: $stderr"
        expect {[string match "*lut: wrote *${device}_0.45u.lut*" $stdout]}
    }
    foreach corner {tt ss ff sf fs} {
        foreach temp {-40 27 85} {
            set direct {}
            set table {}
            check lut_direct_run_${device}_${corner}_$temp {
                set direct [direct_points $device $corner $temp]
                set table [elver::lut::load [file join $fine ${device}_0.45u.lut]]
            }
            foreach {name point} $points {
                check lut_direct_${device}_${corner}_${temp}_$name {
                    expect {$direct ne "" && $table ne ""} "the direct run or the table's load failed"
                    compare_point $table $direct $name [dict merge $point [list corner $corner temp $temp]]
                }
            }
        }
    }
}

# Compare the gate charge with a transient of the gate current
#
# The gate is ramped from 0 to 1.8 V in 1 us with drain, source and bulk
# grounded, so the integral of the gate current is Q_G(V_GS) at V_DS = 0.
foreach device {sg13_hv_nmos sg13_hv_pmos} {
    check lut_gate_charge_$device {
        set sign [expr {[dict get [elver::kit::device $device] polarity] eq "n" ? 1 : -1}]
        set lines [list "* gate charge of $device"]
        lappend lines {*}[elver::kit::includes tt] ".temp 27"
        lappend lines "XM1 0 g 0 0 $device w=10u l=0.45u ng=1" \
            "Vg g 0 pwl(0 0 1u [expr {$sign * 1.8}])" \
            .control "tran 1n 1u" "let ig = -i(Vg) * $sign" \
            "meas tran half integ ig from=0 to=0.5u" "meas tran full integ ig from=0 to=1u" .endc .end
        set folder [elver::ngspice::folder test_lut_charge_$device]
        write_text [file join $folder charge.sp] "[join $lines \n]\n"
        set values [elver::ngspice::values [elver::ngspice::run $folder charge.sp] {half full} $folder]
        set table [elver::lut::load [file join $fine ${device}_0.45u.lut]]
        puts "     [deviation qg [elver::lut::gate_charge $table {corner tt temp 27 vgs 0.9 vsb 0}] [dict get $values half]]"
        puts "     [deviation qg [elver::lut::gate_charge $table {corner tt temp 27 vgs 1.8 vsb 0}] [dict get $values full]]"
        puts "     $device: Q_G(1.8 V)/(1.8 V * W) = [format %.3f [expr {[dict get $values full] / 1.8 / 10e-6 * 1e9}]] fF/um by transient"
    }
}
