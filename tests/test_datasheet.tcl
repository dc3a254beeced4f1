# Datasheet of a signoff run
package require json

set fixture [file join $::root tests fixtures datasheet]

# Read the signoff configuration of the fixture's run, which predates the
# rows added since
set elver::datasheet::root $fixture
set cases [file join $::root tests cases datasheet]
set work [file join $::root build tests datasheet]
file delete -force $work
file mkdir $work

# Date of report.json in the real run, 2026-12-21 08:58:26 UTC
set runTime 1797843506
set names [list {*}{
    iq_enabled iq_disabled delay_on trip_rise trip_rise_3sigma hysteresis
    hysteresis_3sigma efficiency threshold_emf area efficiency_127mv trip_fall
    trip_fall_3sigma gate_falls gate_falls_127mv delay_off enable_charge wake
}]

# Copy the fixture run into a case folder with a document and old pictures
#
# Git keeps no modification time, so the report's is set to the real run's.
# The samples' run logs are written from the fixture's table of their
# figures, with signoff's figure lines.
proc setup {name} {
    global fixture cases work runTime
    set folder [file join $work $name]
    file delete -force $folder
    file mkdir $folder
    file mkdir [file join $folder run spec]
    file copy [file join $fixture report.json] [file join $folder run report.json]
    foreach file {table.md values.csv} {
        file copy [file join $fixture spec $file] [file join $folder run spec $file]
    }
    write_sample_logs [file join $fixture ss_cold_samples.csv] [file join $folder run spec trip]
    file mtime [file join $folder run report.json] $runTime
    file copy [file join $cases doc.rst] [file join $folder doc.rst]
    file mkdir [file join $folder images]
    foreach picture {trips mismatch} {
        set channel [open [file join $folder images diode_comparator_$picture.png] wb]
        puts -nonewline $channel "old $picture picture"
        close $channel
    }
    return $folder
}

# Write the run log of each sample from a table of its figures
proc write_sample_logs {table folder} {
    set lines [lrange [split [string trim [slurp $table]] \n] 1 end]
    set names [lrange [split [lindex $lines 0] ,] 1 end]
    foreach line [lrange $lines 1 end] {
        set values [lassign [split $line ,] sample]
        set text "Circuit: * run at ss, 1.8 v, -40 c, res wcs, cap wcs, hbt wcs\n"
        foreach name $names value $values {
            append text "$name = $value\n"
        }
        append text "Note: Simulation executed from .control section\n"
        file mkdir [file join $folder ss_cold_sample_$sample]
        set channel [open [file join $folder ss_cold_sample_$sample run.log] w]
        puts -nonewline $channel $text
        close $channel
    }
}

# Replace one line of a copied file that matches a glob pattern
#
# Fails unless exactly one line matches, so a case never tests an input
# that it did not change.
proc edit {path pattern replacement} {
    set lines [split [slurp $path] \n]
    set found [lsearch -all -glob $lines $pattern]
    if {[llength $found] != 1} {
        error "[llength $found] lines of $path match '$pattern'"
    }
    if {$replacement eq ""} {
        set lines [lreplace $lines [lindex $found 0] [lindex $found 0]]
    } else {
        lset lines [lindex $found 0] $replacement
    }
    set channel [open $path wb]
    puts -nonewline $channel [join $lines \n]
    close $channel
}

proc view {folder {commit eabaa4c}} {
    return [elver::datasheet::view [file join $folder run] [file join $folder doc.rst] [file join $folder images] $commit]
}

# Check that a case wrote nothing
proc expect_untouched {folder} {
    global cases
    expect_equal [slurp [file join $folder doc.rst]] [slurp [file join $cases doc.rst]]
    foreach picture {trips mismatch} {
        expect_equal [slurp [file join $folder images diode_comparator_$picture.png]] "old $picture picture"
    }
    set left [glob -nocomplain -directory $folder -tails * images/*]
    expect_equal [lsort $left] {doc.rst images images/diode_comparator_mismatch.png images/diode_comparator_trips.png run}
}

# Expect a usage error that matches a pattern and no file written
proc expect_refused {folder pattern {commit eabaa4c}} {
    set status [catch {view $folder $commit} message options]
    if {$status != 1} {
        error "no error raised"
    }
    puts "datasheet: [file tail $folder] refused with '$message'"
    expect_equal [dict get $options -errorcode] {ELVER USAGE}
    if {![string match $pattern $message]} {
        error "error '$message' does not match '$pattern'"
    }
    expect_untouched $folder
}

# Split the rows of the first simple table in a text at the rule's columns
proc table_rows {text} {
    set lines [split $text \n]
    set rules [lsearch -all -regexp $lines {^=+(  +=+)*$}]
    if {[llength $rules] < 3} {
        error "no simple table in the text"
    }
    set starts [lmap range [regexp -all -inline -indices {=+} [lindex $lines [lindex $rules 0]]] {lindex $range 0}]
    set rows {}
    foreach line [lrange $lines [lindex $rules 1]+1 [lindex $rules 2]-1] {
        set cells {}
        set index 0
        foreach start $starts {
            set next [lindex $starts [incr index]]
            set end [expr {$next eq "" ? "end" : $next - 1}]
            lappend cells [string trim [string range $line $start $end]]
        }
        lappend rows $cells
    }
    return $rows
}

proc row_of {rows name} {
    foreach row $rows {
        if {[lindex $row 0] eq "``$name``"} {
            return $row
        }
    }
    error "no row $name in the table"
}

# Return the generated lines between the markers of a document
proc generated {path} {
    set text [slurp $path]
    regexp {\n\.\. datasheet begin[^\n]*\n(.*)\n\.\. datasheet end\n} $text -> inside
    return $inside
}

# Read one figure from each run.log of the samples at a corner
proc sample_figures {folder corner figure} {
    set values {}
    for {set index 1} {$index <= 40} {incr index} {
        set text [slurp [file join $folder spec trip ${corner}_sample_$index run.log]]
        if {![regexp -line "^$figure = (\\S+)\$" $text -> value]} {
            error "sample $index holds no $figure"
        }
        lappend values $value
    }
    return $values
}

# The real run
set real [setup real]
set written {}
set marks ""
check datasheet_real_writes {
    puts "datasheet: writing the section of the fixture run into $real"
    set written [view $real]
    set images [file join $real images]
    expect_equal $written [list [file join $images diode_comparator_trips.png] \
        [file join $images diode_comparator_mismatch.png] [file join $real doc.rst]]
    set marks [slurp [file join [elver::ngspice::folder_path datasheet_diode_comparator] marks.dat]]
    expect {![llength [glob -nocomplain -directory $real -tails */*.tmp* *.tmp*]]} "temporary files left behind"
}

foreach picture {trips mismatch} {
    check datasheet_real_png_$picture {
        set path [file join $real images diode_comparator_$picture.png]
        expect {[file size $path] > 1000} "[file tail $path] holds [file size $path] bytes"
        expect_equal [string range [slurp $path] 0 7] "\x89PNG\r\n\x1a\n"
    }
}

# Hold the section to values checked by hand against the run's table
check datasheet_real_values {
    set rows [table_rows [generated [file join $real doc.rst]]]
    expect_equal [lmap row $rows {string trim [lindex $row 0] `}] $names
    expect_equal [row_of $rows trip_fall] {``trip_fall`` {at most 0 mV} {-4.4 mV} ss_cold {4.4 mV} met}
    expect_equal [row_of $rows iq_enabled] {``iq_enabled`` {at most 6 uA} {5.0524 uA} ff_cold {0.9476 uA} met}
    expect_equal [row_of $rows delay_off] {``delay_off`` {at most 100 ns} {564.61 ns} ss_hot {-464.61 ns} missed}
    expect_equal [row_of $rows threshold_emf] {``threshold_emf`` {at most 50 mV} {} {} {} {not measured (stretch)}}
    expect_equal [row_of $rows trip_rise_3sigma] {``trip_rise_3sigma`` {at least 5, at most 50 mV} {17.601 mV} {ss_cold, 3sigma of 40 samples} {12.601 mV} met}
    expect_equal [row_of $rows hysteresis_3sigma] {``hysteresis_3sigma`` {at least 10, at most 40 mV} {34.703 mV} {ff_hot, 3sigma of 40 samples} {5.297 mV} {met (stretch)}}
    expect_equal [row_of $rows efficiency_127mv] {``efficiency_127mv`` {at least 55%} 22.854% ss_hot -32.146% {missed (stretch)}}
    expect_equal [row_of $rows gate_falls] {``gate_falls`` {at least 1, at most 1} 1 tt 0 met}
    puts "datasheet: [llength $rows] rows, trip_fall -4.4 mV at ss_cold, iq_enabled margin 0.9476 uA, delay_off -464.61 ns"
}

check datasheet_real_lines {
    set text [regsub -all {\s+} [generated [file join $real doc.rst]] " "]
    set line "Generated by ``elver-size sheet comp -from build/tests/datasheet/real/run`` from the signoff run of commit eabaa4c on 2026-12-21."
    expect {[string first $line $text] >= 0} "no line '$line'"
    foreach picture {trips mismatch} {
        expect {[string first ".. figure:: images/diode_comparator_$picture.png" $text] >= 0} "no figure of $picture"
    }
}

# Keep every byte outside the markers
check datasheet_real_outside {
    set before [split [slurp [file join $cases doc.rst]] \n]
    set after [split [slurp [file join $real doc.rst]] \n]
    set begin [lsearch -regexp $before {^\.\. datasheet begin}]
    set end [lsearch -exact $before ".. datasheet end"]
    expect_equal [lrange $after 0 $begin] [lrange $before 0 $begin]
    expect_equal [lrange $after end-[expr {[llength $before] - $end - 1}] end] [lrange $before $end end]
    expect {[string first "\u221240 \u00b0C" [encoding convertfrom utf-8 [slurp [file join $real doc.rst]]]] >= 0} "the UTF-8 text outside the markers changed"
}

# Work out mean + 3 sigma of the falling trip at ss_cold by hand
#
# Signoff's sigma divides by n - 1: that gives -0.909172 mV as the run does,
# and dividing by n would give -0.956103 mV.
check datasheet_real_spread {
    set samples [sample_figures [file join $real run] ss_cold trip_fall_mv]
    set sum 0.0
    foreach sample $samples {
        set sum [expr {$sum + $sample}]
    }
    set mean [expr {$sum / 40}]
    set squares 0.0
    foreach sample $samples {
        set squares [expr {$squares + ($sample - $mean) * ($sample - $mean)}]
    }
    set high [expr {$mean + 3 * sqrt($squares / 39)}]
    set population [expr {$mean + 3 * sqrt($squares / 40)}]
    puts "datasheet: 40 samples at ss_cold, mean [format %.5f $mean] mV, mean + 3 sigma [format %.5f $high] mV (n - 1), [format %.5f $population] mV (n)"

    if {![regexp {# mean \+ 3 sigma\n(\S+) } $marks -> marked] || ![regexp {# mean\n(\S+) } $marks -> markedMean]} {
        error "marks.dat holds no mean or no mean + 3 sigma: '$marks'"
    }
    expect_near $markedMean $mean 1e-9
    expect {abs($marked - $high) < 0.001} "the histogram marks $marked mV"
    expect {abs($high - -0.90917) < 0.001} "hand arithmetic gives $high mV"
    expect {abs($population - -0.90917) > 0.001} "dividing by n also gives -0.90917 mV"
    set figure [dict get [json::json2dict [slurp [file join $real run report.json]]] figures spec.trip_fall_3sigma]
    expect {abs($marked - $figure) < 0.001} "the run's figure is $figure mV"
}

# Check the plotted trips against values.csv
check datasheet_real_trips {
    set data [slurp [file join [elver::ngspice::folder_path datasheet_diode_comparator] trips.dat]]
    foreach {process block} {
        tt "27 24.1 -5.1"
        ss "-40 20.4 -4.4\n85 26.6 -5.3"
        ff "-40 21.0 -5.1\n85 27.2 -5.8"
        sf "-40 20.6 -4.7\n85 26.8 -5.5"
        fs "-40 20.8 -4.6\n85 26.9 -5.6"
    } {
        expect {[string first "# process $process\n# temp rise fall\n$block\n" $data] >= 0} "no block of $process"
    }
}

# Rows come out in the order of the table, whatever it is
check datasheet_reordered {
    set folder [setup reordered]
    set path [file join $folder run spec table.md]
    set lines [split [string trimright [slurp $path] \n] \n]
    set channel [open $path wb]
    puts $channel [join [concat [lrange $lines 0 1] [lreverse [lrange $lines 2 end]]] \n]
    close $channel
    view $folder
    set rows [table_rows [generated [file join $folder doc.rst]]]
    expect_equal [lmap row $rows {string trim [lindex $row 0] `}] [lreverse $names]
    expect_equal [row_of $rows trip_rise_3sigma] [row_of [table_rows [generated [file join $real doc.rst]]] trip_rise_3sigma]
    expect_equal [row_of $rows hysteresis_3sigma] [row_of [table_rows [generated [file join $real doc.rst]]] hysteresis_3sigma]
}

# Margins just inside and just outside each kind of limit
foreach {name limits worst expected} {
    min_met       {min 55}        55.01   0.01
    min_missed    {min 55}        54.99   -0.01
    max_met       {max 6}         5.9999  0.0001
    max_missed    {max 6}         6.0001  -0.0001
    both_low_met  {min 5 max 50}  5.01    0.01
    both_low_miss {min 5 max 50}  4.99    -0.01
    both_high_met {min 5 max 50}  49.99   0.01
    both_high_miss {min 5 max 50} 50.01   -0.01
    on_limit      {max 0}         0       0
    exponent      {max 100}       2.1e-05 99.999979
    unmeasured    {max 50}        ""      ""
} {
    check datasheet_margin_$name {
        expect_equal [elver::datasheet::margin $limits $worst] $expected
    }
}

# Margins in a whole section, for a lone min, a lone max and both
check datasheet_margin_section {
    set folder [setup margins]
    set path [file join $folder run spec table.md]
    edit $path "| current drawn from VRECT and VSW together, EN high,*" \
        "| current drawn from VRECT and VSW together, EN high, VSW at VRECT - 100 mV and at VRECT + 100 mV, the larger | at most 6 | 6.0001 | uA | ff_cold | 2.8977 | 6.0001 | missed |"
    edit $path "| receiver at 261 mV peak EMF*" \
        "| receiver at 261 mV peak EMF and 125 kHz, coil Q 29 and ESR 9.66 ohm, power switches at the stage design point, two extracted comparators and a timed ideal controller; net power into VRECT less the controller's gate-drive power, over EMF power | at least 55 | 55.001 | % | ss_hot | 55.001 | 65.299 | met |"
    edit $path "| VSW - VRECT at which GATE falls*" \
        "| VSW - VRECT at which GATE falls, VSW swept upward quasi-statically (a DC sweep) | at least 5, at most 50 | 49.99 | mV | ss_cold | 20.4 | 49.99 | met |"
    view $folder
    set rows [table_rows [generated [file join $folder doc.rst]]]
    expect_equal [lindex [row_of $rows iq_enabled] 4] "-0.0001 uA"
    expect_equal [lindex [row_of $rows efficiency] 4] "0.001%"
    expect_equal [lindex [row_of $rows trip_rise] 4] "0.01 mV"
}

# Pick the worst value of a row whichever order the values come in
proc values_of {pairs} {
    set number 0
    return [lmap {where value} $pairs {
        dict create line [incr number] row spread where $where value $value unit mV
    }]
}
set corners {tt ss_cold ff_hot}
foreach {name limits pairs corner value} {
    max            {max 0}         {{ss_cold, 3sigma} -0.9 {ff_hot, 3sigma} -1.8} ss_cold -0.9
    pair           {max 0}         {{tt, 3sigma} -9.2 {tt, 3sigma} -1.3 {ss_cold, 3sigma} -8.3 {ss_cold, 3sigma} -1.4} tt -1.3
    min            {min 5}         {tt 17.6 ss_cold 18.1}                         tt 17.6
    both_low       {min 10 max 40} {tt 11.0 ff_hot 34.8}                          tt 11.0
    both_high      {min 10 max 40} {tt 23.3 ff_hot 39.6}                          ff_hot 39.6
} {
    foreach order {forward reverse} {
        check datasheet_worst_${name}_$order {
            if {$order eq "reverse"} {
                set pairs [concat {*}[lreverse [lmap {where number} $pairs {list $where $number}]]]
            }
            set worst [elver::datasheet::worst_corner [values_of $pairs] spread $limits $corners values.csv]
            expect_equal [dict get $worst corner] $corner
            expect_equal [dict get $worst value] $value
        }
    }
}

# Take the first of two equal values, as the run does
check datasheet_worst_tie {
    set worst [elver::datasheet::worst_corner [values_of {ff_hot -1.0 tt -1.0}] spread {max 0} $corners values.csv]
    expect_equal [dict get $worst corner] ff_hot
}

check datasheet_statistics {
    lassign [elver::sheet::statistics {1 2 3 4}] mean sigma
    expect_near $mean 2.5
    expect_near $sigma [expr {sqrt(5 / 3.0)}]
}

# Read the TOML subset
check datasheet_toml_reader {
    set sections [elver::datasheet::toml [file join $cases reader.toml]]
    expect_equal [lmap section $sections {lindex $section 0}] {{} spec spice spec}
    expect_equal [lindex $sections 0 1] {include signoff/none.toml}
    set first [lindex $sections 1 1]
    expect_equal [dict get $first about] "a \"quoted\" word, a back\\slash and a \u00b0 sign"
    expect_equal [dict get $first min] -1.5e-3
    expect_equal [dict get $first max] 1000
    expect_equal [dict get $first stretch] true
    expect_equal [dict get $first corners] {tt ss_cold ff_hot}
    expect_equal [lindex $sections 2 1] {include {}}
    expect_equal [lindex $sections 3 1] {name second max 0}
}

check_error datasheet_toml_value {
    elver::datasheet::toml [file join $cases reader_bad.toml]
} "*reader_bad.toml line 3: unexpected 'x10' after the value of max"

check_error datasheet_toml_array {
    elver::datasheet::toml [file join $cases reader_array.toml]
} "*reader_array.toml line 3: an array must end on the line that opens it"

# Refuse bad inputs and write nothing
check datasheet_no_table {
    set folder [setup no_table]
    file delete [file join $folder run spec table.md]
    expect_refused $folder "no spec/table.md in */no_table/run"
}

check datasheet_no_values {
    set folder [setup no_values]
    file delete [file join $folder run spec values.csv]
    expect_refused $folder "no spec/values.csv in */no_values/run"
}

check datasheet_no_report {
    set folder [setup no_report]
    file delete [file join $folder run report.json]
    expect_refused $folder "no report.json in */no_report/run"
}

check datasheet_row_missing {
    set folder [setup row_missing]
    edit [file join $folder run spec table.md] "| VSW falling at 0.1 mV/ns*" ""
    expect_refused $folder "*table.md has no row for spec delay_off of signoff/diode_comparator.toml"
}

check datasheet_row_columns {
    set folder [setup row_columns]
    edit [file join $folder run spec table.md] "| VSW falling at 0.1 mV/ns*" \
        "| VSW falling at 0.1 mV/ns through the falling trip, to GATE rising through VRECT/2 | at most 100 | 564.61 | ss_hot | 375.25 | 564.61 | missed |"
    expect_refused $folder "*table.md line 18: the row has 7 columns, not 8"
}

check datasheet_row_not_number {
    set folder [setup row_not_number]
    edit [file join $folder run spec table.md] "| current drawn from VRECT and VSW together, EN high,*" \
        "| current drawn from VRECT and VSW together, EN high, VSW at VRECT - 100 mV and at VRECT + 100 mV, the larger | at most 6 | 5.05x24 | uA | ff_cold | 2.8977 | 5.0524 | met |"
    expect_refused $folder "*table.md line 3: Worst '5.05x24' is not a number"
}

check datasheet_row_limit {
    set folder [setup row_limit]
    edit [file join $folder run spec table.md] "| current drawn from VRECT and VSW together, EN high,*" \
        "| current drawn from VRECT and VSW together, EN high, VSW at VRECT - 100 mV and at VRECT + 100 mV, the larger | below 6 | 5.0524 | uA | ff_cold | 2.8977 | 5.0524 | met |"
    expect_refused $folder "*table.md line 3: limit 'below 6' is not 'at least A', 'at most B' or both"
}

check datasheet_row_other_limit {
    set folder [setup row_other_limit]
    edit [file join $folder run spec table.md] "| current drawn from VRECT and VSW together, EN high,*" \
        "| current drawn from VRECT and VSW together, EN high, VSW at VRECT - 100 mV and at VRECT + 100 mV, the larger | at most 5 | 5.0524 | uA | ff_cold | 2.8977 | 5.0524 | missed |"
    expect_refused $folder "*table.md line 3: iq_enabled has limit 'at most 5' in the run but at most 6 in signoff/diode_comparator.toml"
}

check datasheet_unknown_about {
    set folder [setup unknown_about]
    edit [file join $folder run spec table.md] "| current drawn from VRECT and VSW together, EN low,*" \
        "| current drawn from VRECT and VSW together, EN low, VSW at 0 V, the larger | at most 100 | 0.17203 | nA | ff_hot | 2.1372e-05 | 0.17203 | met |"
    expect_refused $folder "*table.md line 4: 'current drawn from VRECT and VSW together, EN low, VSW at 0 V, the larger' matches no spec of signoff/diode_comparator.toml"
}

check datasheet_values_not_number {
    set folder [setup values_not_number]
    edit [file join $folder run spec values.csv] "trip_rise,tt,*" "trip_rise,tt,24.1.0,mV,layout"
    expect_refused $folder "*values.csv line 29: value '24.1.0' of trip_rise is not a number"
}

check datasheet_values_columns {
    set folder [setup values_columns]
    edit [file join $folder run spec values.csv] "trip_fall,ff_hot,*" "trip_fall,ff_hot,-5.8,mV"
    expect_refused $folder "*values.csv line 106: the line has 4 fields, not 5"
}

check datasheet_values_corner_missing {
    set folder [setup values_corner_missing]
    edit [file join $folder run spec values.csv] "trip_rise,ff_hot,*" ""
    expect_refused $folder "*values.csv has no trip_rise at corner ff_hot"
}

# Refuse a values.csv whose worst spread lies at another corner than the table's
check datasheet_values_other_worst {
    set folder [setup values_other_worst]
    edit [file join $folder run spec values.csv] "trip_fall_3sigma,\"ff_hot, 3sigma of 40 samples\",-1.8*" \
        "trip_fall_3sigma,\"ff_hot, 3sigma of 40 samples\",-0.5,mV,layout"
    expect_refused $folder "*values.csv puts the worst trip_fall_3sigma at ff_hot, but *table.md at 'ss_cold, 3sigma of 40 samples'"
}

check datasheet_sample_missing {
    set folder [setup sample_missing]
    file delete [file join $folder run spec trip ss_cold_sample_17 run.log]
    expect_refused $folder "no spec/trip/ss_cold_sample_17/run.log in */sample_missing/run, so the mismatch samples at ss_cold are incomplete"
}

check datasheet_sample_no_figure {
    set folder [setup sample_no_figure]
    edit [file join $folder run spec trip ss_cold_sample_23 run.log] "trip_fall_mv = *" ""
    expect_refused $folder "*ss_cold_sample_23/run.log holds 0 lines of trip_fall_mv, not one"
}

check datasheet_sample_garbled {
    set folder [setup sample_garbled]
    edit [file join $folder run spec trip ss_cold_sample_5 run.log] "trip_fall_mv = *" "trip_fall_mv = -4.1e+00mV"
    expect_refused $folder "*ss_cold_sample_5/run.log: trip_fall_mv '-4.1e+00mV' is not a number"
}

# Refuse samples that do not give the run's own 3-sigma figure
check datasheet_sample_changed {
    set folder [setup sample_changed]
    edit [file join $folder run spec trip ss_cold_sample_5 run.log] "trip_fall_mv = *" "trip_fall_mv = -9.0e+00"
    expect_refused $folder "the 40 samples at ss_cold give mean + 3 sigma *, but *values.csv gives trip_fall_3sigma -0.9091720861078407 there"
}

foreach {name file pattern} {
    unmarked    doc_unmarked.rst    "*doc.rst has no line '.. datasheet begin'"
    begin_twice doc_begin_twice.rst "*doc.rst has the line '.. datasheet begin' 2 times"
    end_twice   doc_end_twice.rst   "*doc.rst has the line '.. datasheet end' 2 times"
    no_end      doc_no_end.rst      "*doc.rst has no line '.. datasheet end'"
    reversed    doc_reversed.rst    "*doc.rst has '.. datasheet end' before '.. datasheet begin'"
} {
    check datasheet_doc_$name {
        set folder [setup doc_$name]
        file copy -force [file join $cases $file] [file join $folder doc.rst]
        set status [catch {view $folder} message options]
        expect {$status == 1} "no error raised"
        puts "datasheet: doc_$name refused with '$message'"
        expect_equal [dict get $options -errorcode] {ELVER USAGE}
        expect {[string match $pattern $message]} "error '$message'"
        expect_equal [slurp [file join $folder doc.rst]] [slurp [file join $cases $file]]
        foreach picture {trips mismatch} {
            expect_equal [slurp [file join $folder images diode_comparator_$picture.png]] "old $picture picture"
        }
    }
}

check datasheet_images_file {
    set folder [setup images_file]
    set status [catch {elver::datasheet::view [file join $folder run] [file join $folder doc.rst] [file join $folder doc.rst] eabaa4c} message options]
    expect {$status == 1} "no error raised"
    expect_equal [dict get $options -errorcode] {ELVER USAGE}
    expect {[string match "image folder */doc.rst is a file" $message]} "error '$message'"
    expect_untouched $folder
}

# Read the commit from git, with and without local changes
set repository [file join $work git]
set gitRun [file join $repository build signoff diode_comparator]
proc test_git {args} {
    return [exec git -C $::repository -c user.name=test -c user.email=test@example.invalid {*}$args 2>@1]
}
check datasheet_commit_clean {
    set folder [setup commit]
    file delete -force $repository
    file mkdir [file dirname $gitRun]
    file copy [file join $folder run] $gitRun
    set channel [open [file join $repository notes.txt] w]
    puts $channel "tracked"
    close $channel
    test_git init -q
    test_git add -A
    test_git commit -q -m run
    set hash [test_git rev-parse --short HEAD]
    puts "datasheet: test repository at commit $hash"

    # Leave an untracked file, which is no local change
    close [open [file join $repository untracked.txt] w]
    elver::datasheet::view $gitRun [file join $folder doc.rst] [file join $folder images]
    set text [regsub -all {\s+} [generated [file join $folder doc.rst]] " "]
    set line "Generated by ``elver-size sheet comp -from build/signoff/diode_comparator`` from the signoff run of commit $hash on 2026-12-21."
    expect {[string first $line $text] >= 0} "no line '$line' in '$text'"
}

check datasheet_commit_changed {
    set folder [setup commit_changed]
    set hash [test_git rev-parse --short HEAD]
    set channel [open [file join $repository notes.txt] a]
    puts $channel "changed"
    close $channel
    elver::datasheet::view $gitRun [file join $folder doc.rst] [file join $folder images]
    set text [regsub -all {\s+} [generated [file join $folder doc.rst]] " "]
    expect {[string first "of commit $hash with local changes on 2026-12-21." $text] >= 0} "no local changes in '$text'"
}

# Refuse a folder outside git when no commit is given
check datasheet_commit_no_git {
    set folder [setup commit_no_git]
    set saved [expr {[info exists ::env(GIT_CEILING_DIRECTORIES)] ? $::env(GIT_CEILING_DIRECTORIES) : ""}]
    set ::env(GIT_CEILING_DIRECTORIES) $folder
    try {
        expect_refused $folder "cannot read the commit of */commit_no_git/run with git (*), so it must be given" ""
    } finally {
        if {$saved eq ""} {
            unset ::env(GIT_CEILING_DIRECTORIES)
        } else {
            set ::env(GIT_CEILING_DIRECTORIES) $saved
        }
    }
}

# Fail through gnuplot's error and keep the document
check datasheet_gnuplot_fails {
    set folder [setup gnuplot_fails]
    set bin [fake_command [file join $work fakebin] gnuplot "exit 3"]
    set saved $::env(PATH)
    set ::env(PATH) $bin:$saved
    unset -nocomplain ::auto_execs
    try {
        set status [catch {view $folder} message options]
    } finally {
        set ::env(PATH) $saved
        unset -nocomplain ::auto_execs
    }
    expect {$status == 1} "no error raised"
    puts "datasheet: gnuplot_fails raised '$message'"
    expect_equal [dict get $options -errorcode] {ELVER RUN}
    expect {[string match "gnuplot exited with status 3 in run */build/runs/p*/datasheet_diode_comparator" $message]} "error '$message'"
    expect_equal [slurp [file join $folder doc.rst]] [slurp [file join $cases doc.rst]]
    expect {![llength [glob -nocomplain -directory $folder -tails */*.tmp* *.tmp*]]} "temporary files left behind"
}
