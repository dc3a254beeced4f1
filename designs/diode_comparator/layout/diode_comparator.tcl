# Diode comparator layout

# Start Magic from the repository root, because every path here is relative.
# Every error ends Magic with status 1 to keep a batch run from stopping at the prompt.
if {[catch {
    # Load the libraries and helpers
    source lib/elver/units.tcl
    source lib/elver/sizing.tcl
    source lib/elver/comp.tcl
    source designs/diode_comparator/layout/helpers.tcl

    # Choose the sizing and output files
    set sizing_file designs/diode_comparator/sizing.tcl
    set gds_file build/gds/diode_comparator.gds
    set lef_file build/lef/diode_comparator.lef
    foreach {var name} {ELVER_SIZING sizing_file ELVER_GDS gds_file ELVER_LEF lef_file} {
        if {[info exists ::env($var)] && $::env($var) ne ""} { set $name $::env($var) }
    }

    # Read the sizing
    set S [elver::sizing::read $sizing_file]
    elver::sizing::require $S [elver::comp::needs]

    # Map each device to its model and pins
    set topo [dict create]
    foreach {name model pins keys} $elver::comp::devices {
        dict set topo [string range $name 1 end] [list $model $pins]
    }

    # Open the top cell
    file mkdir build/layout [file dirname $gds_file] [file dirname $lef_file]
    drc off
    snap internal
    load diode_comparator -quiet
    box 0 0 0 0

    # Set the row spacing
    set GAP 0.6          ;# space between items in a row
    set TAPCOL 1.2       ;# width of a tap-only column

    # Start both rows at x = 0
    set ::items {}
    set cur(P) 0.0
    set cur(N) 0.0

    # Add a tap-only column to a row
    proc tapcol {row net} {
        global cur TAPCOL
        set x $cur($row)
        additem [dict create name tap_${row}_[format %.0f [expr {$x*1000}]] row $row \
            x1 $x x2 [expr {$x + $TAPCOL}] y1 0 y2 0.6 insts {} \
            terms [list [list $net [expr {$x + $TAPCOL/2.0}] 0.3 v1 [expr {$x + $TAPCOL/2.0}]]] kind tap]
        set cur($row) [expr {$x + $TAPCOL + $::GAP}]
    }

    # Add an item and advance its row
    proc place {row item} {
        global cur GAP
        set cur($row) [expr {[dict get $item x2] + $GAP}]
        additem $item
    }

    # Place a MOS from the sizing with shared-diffusion fingers
    proc plain_mos {row name} {
        global S topo cur
        lassign [dict get $topo $name] model pins
        lassign $pins d g s b
        set w [um [elver::sizing::value $S $name w]]
        set l [um [elver::sizing::value $S $name l]]
        set ng [expr {int([elver::sizing::value $S $name ng])}]
        set wf [um [expr {$w / $ng * 1e-6}]]
        set strips {}
        for {set i 0} {$i <= $ng} {incr i} {lappend strips [expr {$i % 2 ? $s : $d}]}
        set gates [lrepeat $ng $g]
        place $row [mos $row X$name $model $wf $l $strips $gates $cur($row)]
    }

    # Place the CTAT pmos well in row P
    set wellP1_x0 $cur(P)
    tapcol P VRECT
    foreach n {MR MQ MPN MPB MM1 MM2 MSU1 MDPG ENP} { plain_mos P $n }
    set wellP1_x1 [expr {$cur(P) - $GAP}]

    # Place QCTAT, CC and RC in row N
    set stripN1_x0 $cur(N)
    tapcol N VSS
    place N [pnp N XQCTAT [elver::sizing::value $S QCTAT a] [elver::sizing::value $S QCTAT p] $cur(N)]
    place N [cmim N XCC [um [elver::sizing::value $S CC w]] [um [elver::sizing::value $S CC l]] PG CR $cur(N)]
    set CW [um [elver::sizing::value $S RC w]]
    set CL [um [elver::sizing::value $S RC l]]
    set CN [expr {int([elver::sizing::value $S RC n])}]
    place N [rchain_h N XRC $CW $CL $CN CR X $cur(N)]

    # Place the CTAT nmos
    foreach n {MNB MIN1 MIN2 MTAIL MSU2 MSU3 MSU4 MDNB ENN} { plain_mos N $n }

    # Place the MN1/MN2 mirror
    set cur(N) [expr {$cur(N) + 0.6}]
    place N [mirror N $cur(N)]
    set cur(N) [expr {$cur(N) + 0.6}]

    # Place the core nmos
    foreach n {MHY MH MB MDC} { plain_mos N $n }
    tapcol N VSS
    set stripN1_x1 [expr {$cur(N) - $GAP}]

    # Split RCTAT between the ends of rows P and N to make both rows end at about the same x.
    # Part a runs from X in row P, part b to VSS in row N, and they meet at node RCTAT_<n1>.
    set RW [um [elver::sizing::value $S RCTAT w]]
    set RL [um [elver::sizing::value $S RCTAT l]]
    set RN [expr {int([elver::sizing::value $S RCTAT n])}]
    set rdx [g [expr {$RW + 0.48}]]
    set cur(P) [expr {$cur(P) + 1.4}]
    set n1 [expr {int(round(($cur(N) - $cur(P) + $RN * $rdx) / (2.0 * $rdx)))}]
    set n1 [expr {max(1, min($RN, $n1))}]

    # Keep RCTAT whole unless the area saved by splitting outweighs the growth of row N,
    # which the standing bars can make taller than its devices.
    set hN 0.0
    set hP 0.0
    foreach it $::items {
        set h [expr {[dict get $it y2] - [dict get $it y1]}]
        if {[dict get $it row] eq "N"} { set hN [expr {max($hN, $h)}] } else { set hP [expr {max($hP, $h)}] }
    }
    set hR [expr {$RL + 1.2}]
    set wKeep [expr {max($cur(P) + $RN * $rdx, $cur(N))}]
    set wSplit [expr {max($cur(P) + $n1 * $rdx, $cur(N) + 0.6 + ($RN - $n1) * $rdx)}]
    set hKeep [expr {max($hP, $hR) + $hN + 14.0}]
    set gain [expr {($wKeep - $wSplit) * $hKeep}]
    set loss [expr {max(0.0, $hR - $hN) * ($wSplit + 45.0)}]
    if {$gain <= $loss} { set n1 $RN }

    # Place RCTAT whole or in two parts
    if {$n1 == $RN} {
        place P [rchain P XRCTATa $RW $RL $RN X VSS $cur(P)]
    } else {
        place P [rchain P XRCTATa $RW $RL $n1 X RCTAT_$n1 $cur(P)]
        place N [rchain N XRCTATb $RW $RL [expr {$RN - $n1}] RCTAT_$n1 VSS $cur(N)]
    }

    # Place the MP1/MP2 pair across both rows
    set pair_x0 [expr {max($cur(P), $cur(N)) + 2.6}]
    set pair_x1 [pair_rows $pair_x0]
    set cur(P) [expr {$pair_x1 + 2.6}]
    set cur(N) $cur(P)

    # Place the driver column
    set x [expr {max($cur(P), $cur(N))}]
    set cur(P) $x
    set cur(N) $x
    set wellP2_x0 $cur(P)
    set stripN2_x0 $cur(N)
    tapcol P VRECT
    tapcol N VSS
    foreach n {MDG I1P I2P I3P} { plain_mos P $n }
    foreach n {I1N I2N I3N} { plain_mos N $n }
    set wellP2_x1 [expr {$cur(P) - $GAP}]
    set stripN2_x1 [expr {$cur(N) - $GAP}]

    # Find the tallest item in each row
    set HN 0.0
    set HP 0.0
    foreach it $::items {
        set h [expr {[dict get $it y2] - [dict get $it y1]}]
        if {[dict get $it row] eq "N"} { set HN [expr {max($HN, $h)}] } \
        else { set HP [expr {max($HP, $h)}] }
    }

    # Stack the row N taps, strap vias (yS0) and channel (yC0)
    set yTapN [g [expr {$HN + 0.75}]]
    set yS0   [g [expr {$yTapN + 0.55}]]
    set yC0   [g [expr {$yS0 + 0.75 + 0.4}]]

    # Set the block's x extent
    set X0 -1.0
    set X1 [expr {max($cur(P), $cur(N)) + 0.4}]

    # Collect the strap x of every net
    set ports {VRECT VSW EN GATE VSS}
    set nets [dict create]
    foreach it $::items {
        foreach t [dict get $it terms] {
            lassign $t net x y kind xs
            dict lappend nets $net $xs
        }
    }

    # Span each signal net over its straps
    set intervals {}
    dict for {net xs} $nets {
        if {$net in {VRECT VSS}} continue
        set a [expr {[tcl::mathfunc::min {*}$xs] - 0.35}]
        set b [expr {[tcl::mathfunc::max {*}$xs] + 0.35}]
        if {$net in $ports} {
            # Run a port's track to the nearer edge
            if {($X1 - $b) < ($a - $X0)} { set b $X1 } else { set a $X0 }
        }
        lappend intervals [list $net $a $b]
    }

    # Pack the tracks left edge first
    set intervals [lsort -real -index 1 $intervals]
    set trackEnd {}
    set trackOf [dict create]
    foreach iv $intervals {
        lassign $iv net a b
        set k 0
        while {$k < [llength $trackEnd] && [lindex $trackEnd $k] + 0.35 > $a} { incr k }
        if {$k == [llength $trackEnd]} { lappend trackEnd $b } else { lset trackEnd $k $b }
        dict set trackOf $net $k
        dict set span $net [list $a $b]
    }

    # Stack the VSS rail, tracks and VRECT rail
    set NT [llength $trackEnd]
    set PITCH 0.56
    set RAIL 1.0
    set yVSS [g [expr {$yC0 + $RAIL/2.0}]]
    set yT0  [g [expr {$yC0 + $RAIL + 0.35 + 0.13}]]
    set yVRECT [g [expr {$yT0 + ($NT - 1) * $PITCH + 0.13 + 0.35 + $RAIL/2.0}]]

    # Stack the row P taps and devices
    set yC1 [g [expr {$yVRECT + $RAIL/2.0}]]
    set yTapP [g [expr {$yC1 + 0.55}]]
    set yP0 [g [expr {$yTapP + 0.75}]]

    # Return the y of a net's track
    proc ytrack {net} {
        global trackOf yT0 PITCH NT yVSS yVRECT
        if {$net eq "VSS"} { return $yVSS }
        if {$net eq "VRECT"} { return $yVRECT }
        # Count the tracks from the top
        return [g [expr {$yT0 + ($NT - 1 - [dict get $trackOf $net]) * $PITCH}]]
    }

    # Move the items into their rows
    set placed {}
    foreach it $::items {
        set row [dict get $it row]
        if {$row eq "N"} {
            set dy [expr {$HN - [dict get $it y2]}]
            if {[dict get $it kind] eq "tap"} { set dy [expr {$yTapN - 0.3}] }
        } else {
            set dy [expr {$yP0 - [dict get $it y1]}]
            if {[dict get $it kind] eq "tap"} { set dy [expr {$yTapP - 0.3}] }
        }
        lappend placed [shift_item $it $dy]
    }

    # Measure the placed height
    set top 0.0
    set bot 0.0
    foreach it $placed {
        set top [expr {max($top, [dict get $it y2])}]
        set bot [expr {min($bot, [dict get $it y1])}]
    }

    # Draw the row P n-wells and n-taps
    foreach {a b} [list $wellP1_x0 $wellP1_x1 $wellP2_x0 $wellP2_x1] {
        set ht 0.0
        foreach it $placed {
            if {[dict get $it row] eq "P" && [dict get $it x1] >= $a - 0.01 && [dict get $it x2] <= $b + 0.01} {
                set ht [expr {max($ht, [dict get $it y2])}]
            }
        }
        rect nwell [expr {$a - 0.7}] [expr {$yTapP - 0.9}] [expr {$b + 0.7}] [expr {$ht + 0.1}]
        tapstrip n $a $b $yTapP
    }

    # Draw the row N p-taps
    foreach {a b} [list $stripN1_x0 $stripN1_x1 $stripN2_x0 $stripN2_x1] {
        tapstrip p $a $b $yTapN
    }

    # Draw the extras of each item
    foreach it $placed {
        if {[dict exists $it extra]} { {*}[dict get $it extra] $it $yTapN }
    }

    # Ring the MP1/MP2 pair
    pair_ring $placed $yVRECT

    # Add the EXTBlock cell that Magic omits
    if {[info exists ::extblock] && [llength $::extblock]} {
        write_extblock build/layout/diode_comparator_extb.gds diode_comparator_extb $::extblock
        gds readonly true
        gds read build/layout/diode_comparator_extb.gds
        load diode_comparator
        box 0 0 0 0
        getcell diode_comparator_extb child 0 0 parent 0 0
        select clear
    }

    # Draw the straps
    foreach it $placed {
        set row [dict get $it row]
        foreach t [dict get $it terms] {
            lassign $t net x y kind xs
            strap $row $net $x $y $kind $xs [ytrack $net]
        }
    }

    # Draw the tracks and rails
    dict for {net sp} $span {
        lassign $sp a b
        set y [ytrack $net]
        rect metal3 $a [expr {$y - 0.13}] $b [expr {$y + 0.13}]
    }
    rect metal3 $X0 [expr {$yVSS - $RAIL/2.0}] $X1 [expr {$yVSS + $RAIL/2.0}]
    rect metal3 $X0 [expr {$yVRECT - $RAIL/2.0}] $X1 [expr {$yVRECT + $RAIL/2.0}]

    # Label the ports at the block edge
    set idx 0
    foreach p $ports {
        incr idx
        set y [ytrack $p]
        if {$p in {VRECT VSS}} {
            set a $X0; set b [expr {$X0 + 2.0}]; set hh 0.45
        } else {
            lassign [dict get $span $p] a b
            if {$a <= $X0 + 0.001} { set b [expr {$a + 1.0}] } else { set a [expr {$b - 1.0}] }
            set hh 0.1
        }
        box [f $a]um [f [expr {$y - $hh}]]um [f $b]um [f [expr {$y + $hh}]]um
        label $p FreeSans 0.4 0 0 0 c metal3
        port make $idx
        if {$p eq "VRECT"} { port use power; port class inout } \
        elseif {$p eq "VSS"} { port use ground; port class inout } \
        elseif {$p eq "GATE"} { port use signal; port class output } \
        else { port use signal; port class input }
    }

    # Report the size and write GDS and LEF
    select top cell
    set bb [box values]
    puts "diode_comparator: bbox $bb  ([format %.1f [expr {([lindex $bb 2]-[lindex $bb 0])*([lindex $bb 3]-[lindex $bb 1])}]] um2), $NT tracks"
    gds write $gds_file
    lef write $lef_file -pinonly
} err]} {
    puts stderr "diode_comparator.tcl: $::errorInfo"
    exit 1
}
quit -noprompt
