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
    set extb_file [file rootname $gds_file]_extb.gds

    # Read the sizing
    set S [elver::sizing::read $sizing_file]
    elver::sizing::require $S [elver::comp::needs]

    # Map each device to its model and pins
    set topo [dict create]
    foreach {name model pins keys} $elver::comp::devices {
        dict set topo [string range $name 1 end] [list $model $pins]
    }

    # Open the top cell
    file mkdir [file dirname $gds_file] [file dirname $lef_file]
    drc off
    snap internal
    load diode_comparator -quiet
    box 0 0 0 0

    # Set the spacing
    set GAP 0.6          ;# space between items in a row
    set TAPCOL 1.2       ;# width of a tap-only column
    set STRIPGAP 1.5     ;# space from a strip's n-wells to the next strip
    set LANE 0.6         ;# pitch of the Metal2 lanes right of the strips
    set PITCH 0.56       ;# pitch of the Metal3 tracks in a channel
    set RAIL 1.0         ;# width of the supply rails
    set X0 -1.0          ;# left edge, where the ports are

    # Space the RCTAT tiers by the kit's extraction sidehalo (8 um), so a bar couples to
    # its neighbours in the chain and never to a bar of another tier.
    set HALO 8.0

    # Start every row of every strip at x = 0
    set NS 4
    set ::items {}
    set groups(P) {}
    set groups(N) {}
    for {set s 0} {$s < $NS} {incr s} {
        set cur($s,P) 0.0
        set cur($s,N) 0.0
    }

    # Add a tap-only column to a row
    proc tapcol {s row net} {
        global cur TAPCOL GAP
        set x $cur($s,$row)
        set xc [expr {$x + $TAPCOL / 2.0}]
        additem [dict create name tap_${s}_${row}_[format %.0f [expr {$x * 1000}]] strip $s \
            row $row x1 $x x2 [expr {$x + $TAPCOL}] y1 0 y2 0.6 insts {} \
            terms [list [list $net $xc 0.3 v1 $xc]] kind tap]
        set cur($s,$row) [expr {$x + $TAPCOL + $GAP}]
    }

    # Add an item and advance its row
    proc place {s row item} {
        global cur GAP
        dict set item strip $s
        set cur($s,$row) [expr {[dict get $item x2] + $GAP}]
        additem $item
    }

    # Place a MOS from the sizing with shared-diffusion fingers
    proc plain_mos {s row name} {
        global S topo cur
        lassign [dict get $topo $name] model pins
        lassign $pins d g src b
        set w [um [elver::sizing::value $S $name w]]
        set l [um [elver::sizing::value $S $name l]]
        set ng [expr {int([elver::sizing::value $S $name ng])}]
        set wf [um [expr {$w / $ng * 1e-6}]]
        set strips {}
        for {set i 0} {$i <= $ng} {incr i} { lappend strips [expr {$i % 2 ? $src : $d}] }
        set gates [lrepeat $ng $g]
        place $s $row [mos $row X$name $model $wf $l $strips $gates $cur($s,$row)]
    }

    # Park a finished strip below the block
    # Magic will not place a cell on an identical copy of itself, and every strip is
    # generated at y = 0 from the same x.
    proc park {s} {
        set moved {}
        foreach it $::items {
            if {[dict get $it strip] == $s} { set it [shift_item $it [expr {-400.0 * ($s + 1)}]] }
            lappend moved $it
        }
        set ::items $moved
    }

    # Run a group of items and record its extent for the well and tap strip
    proc group {s row body} {
        global cur GAP groups
        set x0 $cur($s,$row)
        uplevel 1 $body
        lappend groups($row) [list $s $x0 [expr {$cur($s,$row) - $GAP}]]
    }

    # Place strip 0, the CTAT pmos over QCTAT, CC and the CTAT nmos
    group 0 P {
        tapcol 0 P VRECT
        foreach n {MR MQ MPN MPB MM1 MM2 MSU1} { plain_mos 0 P $n }
    }
    group 0 N {
        tapcol 0 N VSS
        lassign [lindex [dict get $topo QCTAT] 1] qC qB qE
        if {$qB ne $qC} { error "XQCTAT: the layout joins base and collector, but the netlist has $qB and $qC" }
        place 0 N [pnp N XQCTAT [elver::sizing::value $S QCTAT a] \
            [elver::sizing::value $S QCTAT p] $qE $qC $cur(0,N)]
        lassign [lindex [dict get $topo CC] 1] cPlus cMinus
        place 0 N [cmim N XCC [um [elver::sizing::value $S CC w]] \
            [um [elver::sizing::value $S CC l]] $cPlus $cMinus $cur(0,N)]
        foreach n {MNB MIN1 MIN2 MTAIL MSU2 MSU3 MSU4 MDNB ENN} { plain_mos 0 N $n }
    }
    park 0

    # Place strip 1, MDPG and ENP over RC, MHY, MH and MDC
    group 1 P {
        tapcol 1 P VRECT
        foreach n {MDPG ENP} { plain_mos 1 P $n }
    }
    group 1 N {
        tapcol 1 N VSS
        set CW [um [elver::sizing::value $S RC w]]
        set CL [um [elver::sizing::value $S RC l]]
        set CN [expr {int([elver::sizing::value $S RC n])}]
        lassign [lindex [dict get $topo RC] 1] rcA rcB
        place 1 N [rchain_h N XRC $CW $CL $CN $rcA $rcB $cur(1,N)]
        foreach n {MHY MH MDC} { plain_mos 1 N $n }
    }
    park 1

    # Place strip 2, the MN1/MN2 mirror and C_K
    group 2 N {
        tapcol 2 N VSS
        set cur(2,N) [expr {$cur(2,N) + 0.6}]
        place 2 N [mirror N $cur(2,N)]
        lassign [lindex [dict get $topo CK] 1] kPlus kMinus
        place 2 N [cmim N XCK [um [elver::sizing::value $S CK w]] \
            [um [elver::sizing::value $S CK l]] $kPlus $kMinus $cur(2,N)]
    }
    park 2

    # Place strip 3, the driver at the GATE port, the MP1/MP2 pair and MB
    group 3 P {
        tapcol 3 P VRECT
        foreach n {MDG I1P I2P I3P} { plain_mos 3 P $n }
    }
    group 3 N {
        tapcol 3 N VSS
        foreach n {I1N I2N I3N} { plain_mos 3 N $n }
    }
    set pair_x1 [pair_rows 3 [expr {max($cur(3,P), $cur(3,N)) + 2.6}]]
    set cur(3,N) [expr {$pair_x1 + 2.6}]
    group 3 N {
        tapcol 3 N VSS
        plain_mos 3 N MB
    }

    # Find the strips of every net
    set stripsOf [dict create]
    foreach it $::items {
        set s [dict get $it strip]
        foreach t [dict get $it terms] {
            set net [lindex $t 0]
            if {![dict exists $stripsOf $net] || $s ni [dict get $stripsOf $net]} {
                dict lappend stripsOf $net $s
            }
        }
    }

    # Give a lane to the supplies, to every net in more than one strip and to RCTAT's end
    # The lanes nearest RCTAT are its own end and VSS, to keep switching nets off the bars.
    set XS 0.0
    foreach it $::items { set XS [expr {max($XS, [dict get $it x2])}] }
    lassign [lindex [dict get $topo RCTAT] 1] rA rB
    set order {}
    dict for {net ss} $stripsOf {
        if {$net in [list VRECT VSS $rA $rB]} continue
        if {[llength $ss] > 1} { lappend order $net }
    }
    foreach net [list $rA $rB] {
        if {$net ni {VRECT VSS}} { lappend order $net }
    }
    set lanes [dict create VRECT [g [expr {$XS + 1.1}]]]
    set xl [expr {$XS + 2.2}]
    foreach net $order {
        dict set lanes $net [g $xl]
        set xl [expr {$xl + $LANE}]
    }
    dict set lanes VSS [g [expr {$xl - $LANE + 1.1}]]
    set XL [expr {[dict get $lanes VSS] + 0.5}]

    # Pack each strip's tracks left edge first
    # A port's track runs to the left edge in the lowest strip that has it, and the track of
    # a net with a lane runs right to that lane.
    set ports $elver::comp::ports
    set span [dict create]
    set geo [dict create]
    for {set s 0} {$s < $NS} {incr s} {
        set nets [dict create]
        foreach it $::items {
            if {[dict get $it strip] != $s} continue
            foreach t [dict get $it terms] { dict lappend nets [lindex $t 0] [lindex $t 4] }
        }
        set intervals {}
        dict for {net xs} $nets {
            if {$net in {VRECT VSS}} continue
            set a [expr {[tcl::mathfunc::min {*}$xs] - 0.35}]
            set b [expr {[tcl::mathfunc::max {*}$xs] + 0.35}]
            if {$net in $ports && [tcl::mathfunc::min {*}[dict get $stripsOf $net]] == $s} {
                set a $X0
            }
            if {[dict exists $lanes $net]} { set b [expr {[dict get $lanes $net] + 0.35}] }
            lappend intervals [list $net $a $b]
        }
        set trackEnd {}
        set trackOf [dict create]
        foreach iv [lsort -real -index 1 $intervals] {
            lassign $iv net a b
            set k 0
            while {$k < [llength $trackEnd] && [lindex $trackEnd $k] + 0.35 > $a} { incr k }
            if {$k == [llength $trackEnd]} { lappend trackEnd $b } else { lset trackEnd $k $b }
            dict set trackOf $net $k
            dict set span $s $net [list $a $b]
        }
        dict set geo $s NT [llength $trackEnd]
        dict set geo $s trackOf $trackOf
    }

    # Return the y of a net's track in a strip
    proc ytrack {s net} {
        global geo PITCH
        if {$net eq "VSS"} { return [dict get $geo $s yVSS] }
        if {$net eq "VRECT"} { return [dict get $geo $s yVRECT] }
        # Count the tracks from the top
        set k [dict get $geo $s trackOf $net]
        return [g [expr {[dict get $geo $s yT0] + ([dict get $geo $s NT] - 1 - $k) * $PITCH}]]
    }

    # Stack the strips from the bottom
    # Each strip holds row N, its taps and strap vias, the channel between the VSS and VRECT
    # rails, and row P with its taps.
    set base 0.0
    set placed {}
    for {set s 0} {$s < $NS} {incr s} {
        # Find the tallest item in each row
        set HN 0.0
        set HP 0.0
        foreach it $::items {
            if {[dict get $it strip] != $s} continue
            set h [expr {[dict get $it y2] - [dict get $it y1]}]
            if {[dict get $it row] eq "N"} { set HN [expr {max($HN, $h)}] } \
            else { set HP [expr {max($HP, $h)}] }
        }

        # Stack the taps, strap vias, rails and tracks
        set NT [dict get $geo $s NT]
        set yTapN [g [expr {$base + $HN + 0.75}]]
        set yS0 [g [expr {$yTapN + 0.55}]]
        set yC0 [g [expr {$yS0 + 0.75 + 0.4}]]
        set yVSS [g [expr {$yC0 + $RAIL / 2.0}]]
        set yT0 [g [expr {$yC0 + $RAIL + 0.35 + 0.13}]]
        set yVRECT [g [expr {$yT0 + (max($NT, 1) - 1) * $PITCH + 0.13 + 0.35 + $RAIL / 2.0}]]
        set yC1 [g [expr {$yVRECT + $RAIL / 2.0}]]
        set yTapP [g [expr {$yC1 + 0.55}]]
        set yP0 [g [expr {$yTapP + 0.75}]]
        foreach k {yTapN yS0 yVSS yT0 yVRECT yTapP} { dict set geo $s $k [set $k] }

        # Move the items into their rows
        set top $yC1
        foreach it $::items {
            if {[dict get $it strip] != $s} continue
            if {[dict get $it row] eq "N"} {
                set dy [expr {$base + $HN - [dict get $it y2]}]
                if {[dict get $it kind] eq "tap"} { set dy [expr {$yTapN - 0.3 - [dict get $it y1]}] }
            } else {
                set dy [expr {$yP0 - [dict get $it y1]}]
                if {[dict get $it kind] eq "tap"} { set dy [expr {$yTapP - 0.3 - [dict get $it y1]}] }
            }
            set it [shift_item $it $dy]
            if {[dict get $it row] eq "P"} { set top [expr {max($top, [dict get $it y2] + 0.1)}] }
            lappend placed $it
        }
        set base [expr {$top + $STRIPGAP}]
    }
    set HS [expr {$base - $STRIPGAP}]

    # Pick the RCTAT tier count that gives the smallest enclosing square
    set RW [um [elver::sizing::value $S RCTAT w]]
    set RL [um [elver::sizing::value $S RCTAT l]]
    set RN [expr {int([elver::sizing::value $S RCTAT n])}]
    set bar [rbar XRCTAT $RW $RL]
    lassign [lrange $bar 3 4] BW BH
    set rdx [g [expr {$RW + 0.48}]]
    set xcol [g [expr {$XL + 1.2}]]
    set best {}
    for {set t 1} {$t <= $RN} {incr t} {
        set counts [tier_counts $RN $t]
        if {![llength $counts]} continue
        set w [expr {$xcol + ([lindex $counts 0] - 1) * $rdx + $BW - $X0}]
        set h [expr {max($HS, $t * $BH + ($t - 1) * $HALO)}]
        set cost [list [expr {max($w, $h)}] [expr {$w * $h}]]
        if {![llength $best] || [lindex $cost 0] < [lindex $best 0 0] - 0.01 ||
            (abs([lindex $cost 0] - [lindex $best 0 0]) <= 0.01 && [lindex $cost 1] < [lindex $best 0 1])} {
            set best [list $cost $counts]
        }
    }
    set tiers [lindex $best 1]

    # Place RCTAT right of the lanes
    set ends [rcolumn $bar XRCTAT $RW $RL $rA $rB $xcol $tiers $HALO]

    # Draw the row P n-wells and n-taps
    foreach grp $groups(P) {
        lassign $grp s a b
        set ht 0.0
        foreach it $placed {
            if {[dict get $it strip] == $s && [dict get $it row] eq "P" &&
                [dict get $it x1] >= $a - 0.01 && [dict get $it x2] <= $b + 0.01} {
                set ht [expr {max($ht, [dict get $it y2])}]
            }
        }
        set yTapP [dict get $geo $s yTapP]
        rect nwell [expr {$a - 0.7}] [expr {$yTapP - 0.9}] [expr {$b + 0.7}] [expr {$ht + 0.1}]
        tapstrip n $a $b $yTapP
    }

    # Draw the row N p-taps
    foreach grp $groups(N) {
        lassign $grp s a b
        tapstrip p $a $b [dict get $geo $s yTapN]
    }

    # Draw the extras of each item
    foreach it $placed {
        if {[dict exists $it extra]} {
            {*}[dict get $it extra] $it [dict get $geo [dict get $it strip] yTapN]
        }
    }

    # Ring the MP1/MP2 pair
    set pairs {}
    foreach it $placed {
        if {[dict get $it kind] eq "pair"} { lappend pairs $it; set ps [dict get $it strip] }
    }
    pair_ring $pairs [dict get $geo $ps yVRECT]

    # Add the EXTBlock cell that Magic omits
    if {[info exists ::extblock] && [llength $::extblock]} {
        write_extblock $extb_file diode_comparator_extb $::extblock
        gds readonly true
        gds read $extb_file
        load diode_comparator
        box 0 0 0 0
        getcell diode_comparator_extb child 0 0 parent 0 0
        select clear
    }

    # Draw the straps
    foreach it $placed {
        set s [dict get $it strip]
        set row [dict get $it row]
        set yS0 [dict get $geo $s yS0]
        foreach t [dict get $it terms] {
            lassign $t net x y kind xs
            strap $row $net $x $y $kind $xs [ytrack $s $net]
        }
    }

    # Draw the tracks and rails
    dict for {s nets} $span {
        dict for {net sp} $nets {
            lassign $sp a b
            set y [ytrack $s $net]
            rect metal3 $a [expr {$y - 0.13}] $b [expr {$y + 0.13}]
        }
    }
    for {set s 0} {$s < $NS} {incr s} {
        foreach net {VSS VRECT} {
            set y [ytrack $s $net]
            rect metal3 $X0 [expr {$y - $RAIL / 2.0}] [expr {[dict get $lanes $net] + 0.5}] \
                [expr {$y + $RAIL / 2.0}]
        }
    }

    # Draw the lanes
    # The supply lanes are 1 um wide and take every strip's rails. RCTAT's ends reach their
    # lanes in Metal1 under the lanes between.
    dict for {net x} $lanes {
        set wide [expr {$net in {VRECT VSS}}]
        set ys {}
        if {$wide} {
            for {set s 0} {$s < $NS} {incr s} { lappend ys [ytrack $s $net] }
        } else {
            foreach s [dict get $stripsOf $net] { lappend ys [ytrack $s $net] }
        }
        foreach y $ys {
            if {$wide} {
                via via2 [expr {$x - 0.25}] $y
                via via2 [expr {$x + 0.25}] $y
            } else {
                via via2 $x $y
            }
        }
        foreach end $ends {
            lassign $end enet ex ey
            if {$enet ne $net} continue
            rect metal1 [expr {$x - 0.15}] [expr {$ey - 0.145}] [expr {$ex + 0.145}] [expr {$ey + 0.145}]
            via via1 $x $ey
            lappend ys $ey
        }
        set hw [expr {$wide ? 0.5 : 0.1}]
        set ext [expr {$wide ? 0.5 : 0.145}]
        rect metal2 [expr {$x - $hw}] [expr {[tcl::mathfunc::min {*}$ys] - $ext}] \
            [expr {$x + $hw}] [expr {[tcl::mathfunc::max {*}$ys] + $ext}]
    }

    # Label the ports at the left edge
    set idx 0
    foreach p $ports {
        incr idx
        set y [ytrack [tcl::mathfunc::min {*}[dict get $stripsOf $p]] $p]
        if {$p in {VRECT VSS}} {
            set b [expr {$X0 + 2.0}]
            set hh 0.45
        } else {
            set b [expr {$X0 + 1.0}]
            set hh 0.1
        }
        box [f $X0]um [f [expr {$y - $hh}]]um [f $b]um [f [expr {$y + $hh}]]um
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
    lassign $bb bx1 by1 bx2 by2
    puts [format "diode_comparator: bbox %s  %.1f x %.1f um (%.1f um2), RCTAT tiers %s, %d lanes" \
        $bb [expr {$bx2 - $bx1}] [expr {$by2 - $by1}] [expr {($bx2 - $bx1) * ($by2 - $by1)}] \
        $tiers [dict size $lanes]]
    gds write $gds_file
    lef write $lef_file -pinonly

    # Name the generator in the LEF's first line
    set channel [open $lef_file r]
    set text [read $channel]
    close $channel
    set channel [open $lef_file.tmp w]
    puts -nonewline $channel "# Generated by `make layout` (Magic) from designs/diode_comparator/layout/diode_comparator.tcl, do not edit\n$text"
    close $channel
    file rename -force $lef_file.tmp $lef_file
} err]} {
    puts stderr "diode_comparator.tcl: $::errorInfo"
    exit 1
}
quit -noprompt
