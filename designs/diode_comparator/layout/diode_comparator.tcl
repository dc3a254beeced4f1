# Layout of the diode-switch comparator, IHP SG13G2, Magic batch script.
#
# Run from the repository root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#         designs/diode_comparator/layout/diode_comparator.tcl
# Writes build/gds/diode_comparator.gds and designs/diode_comparator/lef/diode_comparator.lef.
#
# Floorplan (all sizes from designs/diode_comparator/sizing.tcl, nothing size-dependent is fixed):
#
#   row P  | RCTAT serpentine | RC | CTAT pmos (well) |  MP1/MP2 row 1 | driver pmos (well)
#   -------+------------------------------------------+  (own well,    +---------------------
#   channel: VRECT rail (M3), packed M3 signal tracks,|   n-tap ring   |  VSS rail (M3)
#   -------+------------------------------------------+  across the    +---------------------
#   row N  | QCTAT | CC | CTAT nmos | MN1/MN2 (ring)  |   channel) r.2 | driver nmos
#
# Every device terminal is brought to the channel by a vertical strap: Metal2 from row P
# (via2 onto its net's Metal3 track), Metal2 + via2/via3 stack + Metal4 from row N (via3
# onto the track).  Tracks are packed left-edge first.  Port nets run to the block edge.

set t_start [clock milliseconds]
source lib/elver/units.tcl
source lib/elver/sizing.tcl
source lib/elver/comp.tcl
source designs/diode_comparator/layout/helpers.tcl

set S [elver::sizing::read designs/diode_comparator/sizing.tcl]
elver::sizing::require $S [elver::comp::needs]

# Topology: instance name (without X) -> model, pins
set topo [dict create]
foreach {name model pins keys} $elver::comp::devices {
    dict set topo [string range $name 1 end] [list $model $pins]
}

file mkdir build/gds build/layout designs/diode_comparator/lef
drc off
snap internal
load diode_comparator -quiet
cellname rename diode_comparator diode_comparator
box 0 0 0 0

# ---------------------------------------------------------------- placement
set GAP 0.6          ;# between neighbouring items in a row
set TAPCOL 1.2       ;# width of a column that only carries a tap strap

set ::items {}
set cur(P) 0.0
set cur(N) 0.0

proc tapcol {row net} {
    global cur TAPCOL
    set x $cur($row)
    additem [dict create name tap_${row}_[format %.0f [expr {$x*1000}]] row $row \
        x1 $x x2 [expr {$x + $TAPCOL}] y1 0 y2 0.6 insts {} \
        terms [list [list $net [expr {$x + $TAPCOL/2.0}] tap v1 [expr {$x + $TAPCOL/2.0}]]] kind tap]
    set cur($row) [expr {$x + $TAPCOL + $::GAP}]
}

proc place {row item} {
    global cur GAP
    set cur($row) [expr {[dict get $item x2] + $GAP}]
    additem $item
}

# A plain MOS from the sizing file, ng fingers sharing diffusion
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

# --- row P, left: RCTAT serpentine and RC
set RW [um [elver::sizing::value $S RCTAT w]]
set RL [um [elver::sizing::value $S RCTAT l]]
set RN [expr {int([elver::sizing::value $S RCTAT n])}]
place P [rchain P XRCTAT $RW $RL $RN X VSS $cur(P)]
set cur(P) [expr {$cur(P) + 0.4}]
set CW [um [elver::sizing::value $S RC w]]
set CL [um [elver::sizing::value $S RC l]]
set CN [expr {int([elver::sizing::value $S RC n])}]
place P [rchain P XRC $CW $CL $CN CR X $cur(P)]
set cur(P) [expr {$cur(P) + 1.4}]

# --- row P: CTAT pmos well
set wellP1_x0 $cur(P)
tapcol P VRECT
foreach n {MR MQ MPN MPB MM1 MM2 MSU1 MDPG ENP} { plain_mos P $n }
set wellP1_x1 [expr {$cur(P) - $GAP}]

# --- row N, left: QCTAT, CC, CTAT nmos, mirror, core nmos
set stripN1_x0 $cur(N)
tapcol N VSS
place N [pnp N XQCTAT [elver::sizing::value $S QCTAT a] [elver::sizing::value $S QCTAT p] $cur(N)]
place N [cmim N XCC [um [elver::sizing::value $S CC w]] [um [elver::sizing::value $S CC l]] PG CR $cur(N)]
foreach n {MNB MIN1 MIN2 MTAIL MSU2 MSU3 MSU4 MDNB ENN} { plain_mos N $n }
set cur(N) [expr {$cur(N) + 0.6}]
place N [mirror N $cur(N)]
set cur(N) [expr {$cur(N) + 0.6}]
foreach n {MHY MH MB MDC} { plain_mos N $n }
tapcol N VSS
set stripN1_x1 [expr {$cur(N) - $GAP}]

# --- pair column, spanning both rows
set pair_x0 [expr {max($cur(P), $cur(N)) + 1.4}]
set pair_x1 [pair_rows $pair_x0]
set cur(P) [expr {$pair_x1 + 1.4}]
set cur(N) $cur(P)

# --- driver column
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

# ---------------------------------------------------------------- vertical plan
set HN 0.0
set HP 0.0
foreach it $::items {
    set h [expr {[dict get $it y2] - [dict get $it y1]}]
    if {[dict get $it row] eq "N"} { set HN [expr {max($HN, $h)}] } \
    else { set HP [expr {max($HP, $h)}] }
}

set yTapN [g [expr {$HN + 0.75}]]
set yS0   [g [expr {$yTapN + 0.55}]]
set yC0   [g [expr {$yS0 + 0.75 + 0.4}]]

# Block extent in x
set X0 -1.0
set X1 [expr {max($cur(P), $cur(N)) + 0.4}]

# Straps per net -> tracks
set ports {VRECT VSW EN GATE VSS}
set nets [dict create]
foreach it $::items {
    foreach t [dict get $it terms] {
        lassign $t net x y kind xs
        dict lappend nets $net $xs
    }
}
set intervals {}
dict for {net xs} $nets {
    if {$net in {VRECT VSS}} continue
    set a [expr {[tcl::mathfunc::min {*}$xs] - 0.35}]
    set b [expr {[tcl::mathfunc::max {*}$xs] + 0.35}]
    if {$net in $ports} {
        # run the port's track to the nearer block edge
        if {($X1 - $b) < ($a - $X0)} { set b $X1 } else { set a $X0 }
    }
    lappend intervals [list $net $a $b]
}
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
set NT [llength $trackEnd]
set PITCH 0.56
set RAIL 1.0
# VSS rail at the bottom of the channel, tracks, VRECT rail on top
set yVSS [g [expr {$yC0 + $RAIL/2.0}]]
set yT0  [g [expr {$yC0 + $RAIL + 0.35 + 0.13}]]
set yVRECT [g [expr {$yT0 + ($NT - 1) * $PITCH + 0.13 + 0.35 + $RAIL/2.0}]]
set yC1 [g [expr {$yVRECT + $RAIL/2.0}]]
set yTapP [g [expr {$yC1 + 0.55}]]
set yP0 [g [expr {$yTapP + 0.75}]]
proc ytrack {net} {
    global trackOf yT0 PITCH NT yVSS yVRECT
    if {$net eq "VSS"} { return $yVSS }
    if {$net eq "VRECT"} { return $yVRECT }
    # track 0 is the top one
    return [g [expr {$yT0 + ($NT - 1 - [dict get $trackOf $net]) * $PITCH}]]
}

# ---------------------------------------------------------------- move items into rows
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

set top 0.0
set bot 0.0
foreach it $placed {
    set top [expr {max($top, [dict get $it y2])}]
    set bot [expr {min($bot, [dict get $it y1])}]
}

# ---------------------------------------------------------------- wells, taps, extras
# n-wells over the pmos regions of row P, with an n-tap strip along their bottom
foreach {a b} [list $wellP1_x0 $wellP1_x1 $wellP2_x0 $wellP2_x1] {
    set ht 0.0
    foreach it $placed {
        if {[dict get $it row] eq "P" && [dict get $it x1] >= $a - 0.01 && [dict get $it x2] <= $b + 0.01} {
            set ht [expr {max($ht, [dict get $it y2])}]
        }
    }
    rect nwell [expr {$a - 0.4}] [expr {$yTapP - 0.6}] [expr {$b + 0.4}] [expr {$ht + 0.1}]
    tapstrip n $a $b $yTapP
}
# p-tap strips along the top of row N
foreach {a b} [list $stripN1_x0 $stripN1_x1 $stripN2_x0 $stripN2_x1] {
    tapstrip p $a $b $yTapN
}
foreach it $placed {
    if {[dict exists $it extra]} { {*}[dict get $it extra] $it $yTapN }
}
pair_ring $placed $yVRECT

# ---------------------------------------------------------------- straps and tracks
foreach it $placed {
    set row [dict get $it row]
    foreach t [dict get $it terms] {
        lassign $t net x y kind xs
        strap $row $net $x $y $kind $xs [ytrack $net]
    }
}
dict for {net sp} $span {
    lassign $sp a b
    set y [ytrack $net]
    rect metal3 $a [expr {$y - 0.13}] $b [expr {$y + 0.13}]
}
rect metal3 $X0 [expr {$yVSS - $RAIL/2.0}] $X1 [expr {$yVSS + $RAIL/2.0}]
rect metal3 $X0 [expr {$yVRECT - $RAIL/2.0}] $X1 [expr {$yVRECT + $RAIL/2.0}]

# ---------------------------------------------------------------- ports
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

# ---------------------------------------------------------------- write
select top cell
set bb [box values]
puts "diode_comparator: bbox $bb  ([format %.1f [expr {([lindex $bb 2]-[lindex $bb 0])*([lindex $bb 3]-[lindex $bb 1])}]] um2), $NT tracks"
gds write build/gds/diode_comparator.gds
lef write designs/diode_comparator/lef/diode_comparator.lef
puts "diode_comparator: layout done in [expr {([clock milliseconds] - $t_start) / 1000.0}] s"
quit -noprompt
