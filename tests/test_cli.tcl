# Command line, kit and ngspice tests

set tool [file join $::root bin elver-size]

proc stderr_lines {text} {
    return [llength [split [string trimright $text \n] \n]]
}

# Print usage on -help
foreach word {-help help} {
    check cli_help_$word {
        lassign [run_command $tool $word] code stdout stderr
        expect {$code == 0}
        expect {[string match "usage: elver-size*" $stdout]} "no usage text"
        expect_equal $stderr ""
        foreach command {lut stage comp sheet} {
            expect {[string match "*  $command *" $stdout]} "usage lacks $command"
        }
    }
}

# Refuse an unknown command
check cli_unknown_command {
    lassign [run_command $tool bogus] code stdout stderr
    expect {$code == 2}
    expect_equal $stdout ""
    expect {[stderr_lines $stderr] == 1}
    expect {[string match "elver-size: unknown command 'bogus'*" $stderr]} "wrong message"
}

check cli_no_command {
    lassign [run_command $tool] code stdout stderr
    expect {$code == 2}
    expect_equal $stdout ""
    expect {[stderr_lines $stderr] == 1}
}

# Parse options against a table
set table {
    -dev   {kind text required 1}
    -l     {kind number default 0.45u}
    -jobs  {kind count default 2}
    -check {kind flag}
}

check cli_options_defaults {
    set options [elver::cli::options $table {-dev sg13_hv_nmos}]
    expect_equal [dict get $options dev] sg13_hv_nmos
    expect_near [dict get $options l] 0.45e-6
    expect_equal [dict get $options jobs] 2
    expect_equal [dict get $options check] 0
}

check cli_options_given {
    set options [elver::cli::options $table {-check -l 2u -dev sg13_hv_pmos -jobs 8}]
    expect_near [dict get $options l] 2e-6
    expect_equal [dict get $options jobs] 8
    expect_equal [dict get $options check] 1
}

check cli_options_negative_number {
    set options [elver::cli::options {-vsb {kind number required 1}} {-vsb -0.3}]
    expect_near [dict get $options vsb] -0.3
}

check_error cli_options_unknown {
    elver::cli::options $table {-dev sg13_hv_nmos -width 2u}
} "unknown option '-width'"

check_error cli_options_missing_value_at_end {
    elver::cli::options $table {-dev sg13_hv_nmos -l}
} "option -l needs a value"

check_error cli_options_missing_value_before_option {
    elver::cli::options $table {-dev -l 2u}
} "option -dev needs a value"

check_error cli_options_garbled_number {
    elver::cli::options $table {-dev sg13_hv_nmos -l 2uu}
} "option -l: garbled number*"

check_error cli_options_required {
    elver::cli::options $table {-l 2u}
} "option -dev is required"

check_error cli_options_twice {
    elver::cli::options $table {-dev sg13_hv_nmos -dev sg13_hv_pmos}
} "option -dev given twice"

check_error cli_options_jobs_zero {
    elver::cli::options $table {-dev sg13_hv_nmos -jobs 0}
} "option -jobs must be a positive integer*"

check cli_options_jobs_one {
    expect_equal [dict get [elver::cli::options $table {-dev x -jobs 1}] jobs] 1
}

check cli_usage_error_code {
    catch {elver::cli::options $table {-bogus 1}} message options
    expect_equal [dict get $options -errorcode] {ELVER USAGE}
}

# Find the kit through PDK_ROOT
check kit_root {
    set folder [elver::kit::root]
    expect_equal [file tail $folder] ihp-sg13g2
}

foreach what {models spiceinit osdi magicrc} {
    check kit_path_$what {
        expect {[file exists [elver::kit::path $what]]}
    }
}

file mkdir [file join $::root build tests nokit]

check_error kit_root_nokit {
    elver::kit::root [file join $::root build tests nokit]
} "PDK_ROOT '*nokit' has no ihp-sg13g2 folder"

check_error kit_root_nokit_from_environment {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join $::root build tests nokit]
    try {
        elver::kit::path models
    } finally {
        set ::env(PDK_ROOT) $saved
    }
} "PDK_ROOT '*nokit' has no ihp-sg13g2 folder"

check_error kit_name_nokit {
    elver::kit::require nokit
} "kit 'nokit' is not supported*"

check kit_name_ihp {
    elver::kit::require ihp-sg13g2
}

# Check device names and minimum lengths
check_error kit_device_unknown {
    elver::kit::device sg13_lv_nmos
} "the kit has no device 'sg13_lv_nmos'*"

foreach device {sg13_hv_nmos sg13_hv_pmos} {
    check kit_length_minimum_$device {
        expect_near [elver::kit::check_length $device 0.45u] 0.45e-6
        expect_near [elver::kit::check_length $device 450n] 0.45e-6
    }
    check_error kit_length_below_$device {
        elver::kit::check_length $device 0.449u
    } "length 0.449u of $device is below its minimum of 0.45u"
}

check_error kit_length_garbled {
    elver::kit::check_length sg13_hv_nmos 0.45q
} "length of sg13_hv_nmos: garbled number*"

# Name model sections for each corner
check kit_sections_tt {
    expect_equal [elver::kit::sections tt] \
        {cornerMOShv.lib mos_tt cornerRES.lib res_typ cornerCAP.lib cap_typ cornerHBT.lib hbt_typ}
}

check kit_sections_ss_worst {
    expect_equal [elver::kit::sections ss -res wcs -cap wcs -hbt wcs] \
        {cornerMOShv.lib mos_ss cornerRES.lib res_wcs cornerCAP.lib cap_wcs cornerHBT.lib hbt_wcs}
}

check kit_sections_mismatch {
    expect_equal [elver::kit::sections ff -res bcs -mismatch] \
        {cornerMOShv.lib mos_ff_mismatch cornerRES.lib res_bcs_mismatch cornerCAP.lib cap_typ_mismatch cornerHBT.lib hbt_typ_mismatch}
}

check_error kit_sections_bad_process {
    elver::kit::sections tf
} "unknown process corner 'tf'*"

check_error kit_sections_bad_extreme {
    elver::kit::sections tt -res worst
} "unknown res corner 'worst'*"

# Find every section in the kit's corner files
check kit_sections_in_models {
    set models [elver::kit::path models]
    foreach process {tt ss ff sf fs} {
        foreach extreme {typ bcs wcs} {
            foreach mismatch {{} -mismatch} {
                foreach {file section} [elver::kit::sections $process -res $extreme -cap $extreme -hbt $extreme {*}$mismatch] {
                    set channel [open [file join $models $file] r]
                    set text [read $channel]
                    close $channel
                    if {![regexp -nocase -line "^\\.lib\\s+$section\\s*\$" $text]} {
                        error "$file has no section $section"
                    }
                }
            }
        }
    }
}

check kit_includes {
    set lines [elver::kit::includes sf]
    expect {[llength $lines] == 4}
    foreach line $lines {
        lassign $line keyword path section
        expect_equal $keyword .lib
        expect {[file exists $path]} "missing $path"
    }
}

# Read name = value lines
set output {
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 19
id = 1.732991e-03
vth1                =  5.000000e-01
}

check ngspice_values {
    set values [elver::ngspice::values $output {id vth1}]
    expect_near [dict get $values id] 1.732991e-3
    expect_near [dict get $values vth1] 0.5
    expect {[dict size $values] == 2}
}

check_error ngspice_values_missing {
    elver::ngspice::values $output {id trip}
} "no value of trip"

check_error ngspice_values_garbled {
    elver::ngspice::values "delay = failed\n"
} "value of delay is 'failed'"

check_error ngspice_values_twice {
    elver::ngspice::values "id = 1\nid = 2\n"
} "id is printed twice"

# Run small decks in their folders
check_error ngspice_folder_name {
    elver::ngspice::folder ../escape
} "run name '../escape' must be one plain word"

proc write_deck {folder lines} {
    set channel [open [file join $folder deck.cir] w]
    puts $channel [join $lines \n]
    close $channel
}

check ngspice_run_divider {
    set folder [elver::ngspice::folder test_divider]
    write_deck $folder {
        "* divider"
        "V1 in 0 1.8"
        "R1 in out 1k"
        "R2 out 0 2k"
        ".control"
        "op"
        "let vout = v(out)"
        "print vout"
        ".endc"
        ".end"
    }
    set values [elver::ngspice::values [elver::ngspice::run $folder deck.cir] vout $folder]
    expect_near [dict get $values vout] 1.2 1e-6
    expect {[file exists [file join $folder .spiceinit]]}
}

check_error ngspice_run_error_line {
    set folder [elver::ngspice::folder test_error]
    write_deck $folder {
        "* bad measure"
        "V1 in 0 1.8"
        "R1 in 0 1k"
        ".control"
        "dc V1 0 1.8 0.1"
        "meas dc high find v(in) when v(in)=3"
        ".endc"
        ".end"
    }
    elver::ngspice::run $folder deck.cir
} "ngspice reported 'Error*' in run *test_error"

check_error ngspice_run_missing_deck {
    elver::ngspice::run [elver::ngspice::folder test_missing] deck.cir
} "run *test_missing has no deck 'deck.cir'"

check ngspice_run_hv_nmos {
    set folder [elver::ngspice::folder test_hv_nmos]
    write_deck $folder [list \
        "* hv nmos on current" \
        {*}[elver::kit::includes tt] \
        "XM1 d g 0 0 sg13_hv_nmos w=10u l=0.45u ng=1" \
        "Vd d 0 1.8" \
        "Vg g 0 1.8" \
        ".control" \
        "op" \
        "let id = -i(Vd)" \
        "print id" \
        ".endc" \
        ".end"]
    set id [dict get [elver::ngspice::values [elver::ngspice::run $folder deck.cir] id $folder] id]
    expect {$id > 1e-4 && $id < 1e-2} "on current out of range"
}

# Map command errors to exit status
set fake [file join $::root build tests fake_command.tcl]
set channel [open $fake w]
puts $channel [string map [list @ROOT@ $::root] {
    lappend auto_path @ROOT@/lib
    package require elver
    namespace eval elver::lut {}
    proc elver::lut::main {args} {
        set options [elver::cli::options {-dev {kind text required 1} -l {kind number required 1}} $args]
        elver::kit::check_length [dict get $options dev] [dict get $options l]
        if {[dict get $options dev] eq "sg13_hv_pmos"} {
            return -code error -errorcode {ELVER RUN} "ngspice failed\nin run build/runs/x"
        }
        puts "table done"
    }
    exit [elver::cli::main $argv]
}]
close $channel

foreach {label arguments status output} {
    ok              {lut -dev sg13_hv_nmos -l 0.45u} 0 "table done\n"
    unknown_option  {lut -dev sg13_hv_nmos -w 1u}    2 ""
    garbled_number  {lut -dev sg13_hv_nmos -l 0.45x} 2 ""
    short_length    {lut -dev sg13_hv_nmos -l 0.44u} 2 ""
    unknown_device  {lut -dev sg13_lv_nmos -l 0.45u} 2 ""
    run_error       {lut -dev sg13_hv_pmos -l 0.45u} 1 ""
} {
    check cli_dispatch_$label {
        lassign [run_command [info nameofexecutable] $fake {*}$arguments] code stdout stderr
        expect {$code == $status}
        expect_equal $stdout $output
        expect {[stderr_lines $stderr] == ($status == 0 ? 0 : 1)} "not one stderr line: $stderr"
    }
}

# Write files through a temporary name
check cli_write_file {
    set path [file join $::root build tests written folder out.txt]
    file delete -force [file dirname $path]
    elver::cli::write_file $path "line\n"
    set channel [open $path r]
    expect_equal [read $channel] "line\n"
    close $channel
    expect_equal [glob -nocomplain [file join [file dirname $path] *.tmp*]] ""
}

# Rebuild a command line without its flags and file options
check cli_command_line {
    expect_equal [elver::cli::command_line comp {-vrect 1.8 -check -o x.tcl -iq 5u -jobs 2} {-o -jobs}] \
        "elver-size comp -vrect 1.8 -iq 5u"
    expect_equal [elver::cli::command_line stage {} {-o}] "elver-size stage"
}
