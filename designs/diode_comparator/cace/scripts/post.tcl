# Post script of a bench inside a CACE run
package require Tcl 8.6

# Report a failure as ngspice reports its own, so that the plain runner
# stops on it, and write no data file, so that CACE does too
proc fail {message} {
    puts "Error: post script: [lindex [split $message \n] 0]"
    exit 1
}

# Split the figures from the command
set split [lsearch -exact $argv --]
set command [lrange $argv $split+1 end]
set wanted [lrange $argv 2 $split-1]
if {$split < 2 || ![llength $command] || [llength $wanted] % 3} {
    fail "usage: tclsh post.tcl ROOT PREFIX {FIGURE VARIABLE SCALE}... -- COMMAND..."
}
lassign $argv root prefix
set folder [pwd]

# Run the command from the repository root, as signoff does
cd $root
set env(SIGNOFF_DIR) $folder
if {[catch {exec {*}$command 2>@ stderr} output]} {
    fail "'$command' failed: $output"
}

# Write each figure's values in SI units, one a line
foreach {figure variable scale} $wanted {
    set values {}
    foreach line [split $output \n] {
        if {[regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name text] && $name eq $figure} {
            if {![string is double -strict $text]} {
                fail "'$command' printed $figure = $text"
            }
            lappend values [format %.6g [expr {$text * $scale}]]
        }
    }
    if {![llength $values]} {
        fail "'$command' printed no $figure"
    }
    set channel [open [file join $folder ${prefix}_$variable.data] w]
    puts $channel [join $values \n]
    close $channel
}
