# Table plot tests

set tool [file join $::root bin elver-size]
set scratch [file join $::root build tests plot]
set table [file join $scratch sg13_hv_nmos_0.45u.lut]
set pictures [list [file join $scratch sg13_hv_nmos_0.45u_gmid.png] [file join $scratch sg13_hv_nmos_0.45u_idvgs.png]]
file delete -force $scratch
file mkdir $scratch

# Write a fake gnuplot script into its own folder
proc fake_gnuplot {folder body} {
    file delete -force $folder
    fake_command $folder gnuplot $body
}

# Run a script with another PATH and restore it
proc with_path {path script} {
    set saved $::env(PATH)
    set ::env(PATH) $path
    unset -nocomplain ::auto_execs
    try {
        uplevel 1 $script
    } finally {
        set ::env(PATH) $saved
        unset -nocomplain ::auto_execs
    }
}

# Check that no picture or temporary picture is left in a folder
proc expect_no_pictures {folder} {
    set left [glob -nocomplain -directory $folder *.png *.png.tmp*]
    if {[llength $left]} {
        error "pictures left behind: [join $left {, }]"
    }
}

# Check that no temporary file is left in a folder
proc expect_no_temporary {folder} {
    set left [glob -nocomplain -directory $folder *.tmp*]
    if {[llength $left]} {
        error "temporary files left behind: [join $left {, }]"
    }
}

# Make a small table and plot it with the tool
check plot_cli_writes {
    puts "plot: making a coarse tt table in $scratch"
    lassign [run_command $tool lut -dev sg13_hv_nmos -l 0.45u -grid coarse -corners tt -o $scratch -plot] code stdout stderr
    expect {$code == 0} "exit $code, stderr '[string trim $stderr]'"
    foreach picture $pictures {
        expect {[string match "*lut: wrote $picture\n*" $stdout]} "stdout does not name $picture"
    }
    expect_no_temporary $scratch
}

foreach picture $pictures {
    set kind [lindex [split [file rootname [file tail $picture]] _] end]
    check plot_png_$kind {
        expect {[file exists $picture]} "no [file tail $picture]"
        expect {[file size $picture] > 1000} "[file tail $picture] holds [file size $picture] bytes"
        expect_equal [string range [slurp $picture] 0 7] "\x89PNG\r\n\x1a\n"
    }
}

# Compare the run's data file with one written from the table
set handle ""
check plot_data_file {
    set handle [elver::lut::load $table]
    set data [elver::plot::lut_data $handle tt [file join $scratch lut.dat]]
    expect_equal [slurp $data] [slurp [file join [ended_run plot_sg13_hv_nmos_0.45u] lut.dat]]
    expect {[string match "# elver-size plot data of sg13_hv_nmos_0.45u, generated*" [slurp $data]]}
}

# Check g_m/I_D in deep weak inversion against 1/(n U_T)
check plot_weak_inversion {
    set text [slurp [file join $scratch lut.dat]]
    set block ""
    foreach part [split [string map [list \n\n\n \x00] $text] \x00] {
        if {[string match "*# temp 27 C,*" $part]} {
            set block $part
        }
    }
    expect {$block ne ""} "no 27 C block in lut.dat"
    set rows [lsearch -all -inline -not -regexp [split [string trim $block] \n] {^#}]
    set lowest [lindex [lsort -real -index 1 $rows] 0]
    lassign $lowest vgs current gmid
    set thermal [expr {1.380649e-23 * (27 + 273.15) / 1.602176634e-19}]
    puts "plot: g_m/I_D = $gmid 1/V at I_D/W = $current A/um (V_GS = $vgs V), 1/U_T = [format %.2f [expr {1 / $thermal}]] 1/V"
    expect {$current > 0 && $current < 1e-10} "the lowest I_D/W is $current A/um"
    expect {$gmid > 1 / (1.6 * $thermal) && $gmid < 1 / $thermal} "g_m/I_D is $gmid 1/V"
}

# Plot the first corner of a table without tt
set cornerFolder [file join $scratch corners]
check plot_first_corner {
    puts "plot: making a coarse ss and ff table in $cornerFolder"
    lassign [run_command $tool lut -dev sg13_hv_nmos -l 0.45u -grid coarse -corners ff,ss -o $cornerFolder -plot] code stdout stderr
    expect {$code == 0} "exit $code, stderr '[string trim $stderr]'"
    set other [elver::lut::load [file join $cornerFolder sg13_hv_nmos_0.45u.lut]]
    expect_equal [elver::lut::field $other corners] {ss ff}
    expect {[string match "*corner ss\"*" [slurp [file join [ended_run plot_sg13_hv_nmos_0.45u] plot.gp]]]} "plot.gp does not name corner ss"
    set data [elver::plot::lut_data $other ss [file join $cornerFolder ss.dat]]
    expect_equal [slurp $data] [slurp [file join [ended_run plot_sg13_hv_nmos_0.45u] lut.dat]]
    foreach picture $pictures {
        expect {[file size [file join $cornerFolder [file tail $picture]]] > 1000}
    }
}

check_error plot_missing_table {
    elver::plot::lut [file join $scratch none.lut] $scratch
} "table '*none.lut' not found"

# Fail when gnuplot is not on PATH
set bare [file join $scratch bare]
check plot_no_gnuplot {
    file mkdir $bare
    foreach name {tclsh ngspice env} {
        file link -symbolic [file join $bare $name] [auto_execok $name]
    }
    set folder [file join $scratch nognuplot]
    expect_failure [run_command env PATH=$bare $tool lut -dev sg13_hv_nmos -l 0.45u -grid coarse -corners tt -o $folder -plot] \
        1 "elver-size: gnuplot is not on PATH*"
    expect {![file exists $folder]} "the failed command wrote $folder"
}

check_error plot_no_gnuplot_direct {
    with_path $bare {
        elver::plot::lut $table [file join $scratch nognuplot_direct]
    }
} "gnuplot is not on PATH (run */build/runs/p*/plot_sg13_hv_nmos_0.45u)"

# Fail when gnuplot exits non-zero, and leave no old picture behind
set fakeBin [file join $scratch fakebin]
check plot_gnuplot_fails {
    fake_gnuplot $fakeBin "exit 3"
    set folder [file join $scratch fails]
    file mkdir $folder
    file copy [lindex $pictures 0] $folder
    expect_failure [run_command env PATH=$fakeBin:$::env(PATH) $tool lut -dev sg13_hv_nmos -l 0.45u -grid coarse -corners tt -o $folder -plot] \
        1 "elver-size: gnuplot exited with status 3 in run */build/runs/p*/plot_sg13_hv_nmos_0.45u"
    expect_no_pictures $folder
}

check_error plot_gnuplot_error_line {
    fake_gnuplot $fakeBin {echo '"plot.gp" line 14: undefined variable: foo'}
    with_path $fakeBin:$::env(PATH) {
        elver::plot::lut $table [file join $scratch errorline]
    }
} "gnuplot reported '\"plot.gp\" line 14: undefined variable: foo' in run */build/runs/p*/plot_sg13_hv_nmos_0.45u"

check_error plot_gnuplot_no_png {
    fake_gnuplot $fakeBin "exit 0"
    with_path $fakeBin:$::env(PATH) {
        elver::plot::lut $table [file join $scratch nopng]
    }
} "gnuplot wrote no sg13_hv_nmos_0.45u_gmid.png in run */build/runs/p*/plot_sg13_hv_nmos_0.45u"

# Leave no temporary file when gnuplot writes an empty picture
check plot_gnuplot_empty_png {
    fake_gnuplot $fakeBin {for name in $(sed -n 's/^set output "\(.*\)"$/\1/p' plot.gp); do : > "$name"; done}
    set folder [file join $scratch empty]
    set status [catch {
        with_path $fakeBin:$::env(PATH) {
            elver::plot::lut $table $folder
        }
    } message]
    expect {$status == 1} "no error raised"
    expect {[string match "gnuplot wrote an empty sg13_hv_nmos_0.45u_gmid.png in run *" $message]} "error '$message'"
    expect_no_pictures $folder
}
