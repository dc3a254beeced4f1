# Diode comparator layout helpers

# Convert metres to microns on the 5 nm grid
proc um {v} { expr {round($v * 1e6 / 0.005) * 0.005} }

# Snap microns to the 5 nm grid
proc g {v} { expr {round($v / 0.005) * 0.005} }

# Format a snapped coordinate
proc f {v} { format %.3f [g $v] }

# Paint a rectangle
proc rect {layer x1 y1 x2 y2} {
    box [f $x1]um [f $y1]um [f $x2]um [f $y2]um
    paint $layer
}

# Paint a square cut around a point
proc via {type x y {s 0.2}} {
    set h [expr {$s / 2.0}]
    rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Add an item to the placement
# An item is a dict with the keys name, strip, row, x1, x2, y1, y2, insts, terms and kind,
# and optionally extra, a command that draws more shapes once the item is in its row.
proc additem {it} { lappend ::items $it }

# Generate a kit device with its lower left at (x, y)
array set ::ownbb {}
proc gen {cell inst x y params} {
    box [f $x]um [f $y]um [f $x]um [f $y]um
    magic::gencell sg13g2::$cell $inst {*}$params
    set def [instance list celldef $inst]
    if {$def eq ""} { error "gen: Magic placed no $inst at ($x, $y)" }

    # Move the bounding box onto (x, y)
    select clear
    select cell $inst
    move_selection $x $y

    # Cache the cell's own bounding box
    if {![info exists ::ownbb($def)]} {
        load $def
        select top cell
        set ::ownbb($def) [box values]
        load diode_comparator
    }

    # Return the cell, its origin and its size
    lassign $::ownbb($def) a b c d
    return [list $def [expr {$x - $a}] [expr {$y - $b}] [expr {$c - $a}] [expr {$d - $b}]]
}

# Move an item vertically
proc shift_item {it dy} {
    set dy [g $dy]
    foreach inst [dict get $it insts] {
        select clear
        select cell $inst
        if {$dy > 0} { move n [f $dy]um } elseif {$dy < 0} { move s [f [expr {-$dy}]]um }
    }
    select clear
    foreach k {y1 y2} { dict set it $k [expr {[dict get $it $k] + $dy}] }
    set terms {}
    foreach t [dict get $it terms] {
        lset t 2 [g [expr {[lindex $t 2] + $dy}]]
        lappend terms $t
    }
    dict set it terms $terms
    set d0 [expr {[dict exists $it dy] ? [dict get $it dy] : 0.0}]
    dict set it dy [expr {$d0 + $dy}]
    return $it
}

# Generate a MOS with its terminals
# The strips are the nf + 1 diffusion nets from left to right and the gates the nf gate
# nets. Gate contacts face the channel (bottom in row P, top in row N).
proc mos {row inst model wf l strips gates x {y 0}} {
    set nf [llength $gates]
    set tc [expr {$row eq "N"}]
    set bc [expr {$row eq "P"}]
    lassign [gen $model $inst $x $y [list w $wf l $l nf $nf m 1 topc $tc botc $bc \
        viagate 0 doports 0 guard 0]] def ox oy w h
    # The kit cell puts the channel 0.095 off its centre, away from the gate contact,
    # and the gate contact row 0.22 beyond the channel edge. Strips are at l + 0.38 pitch.
    set pitch [expr {$l + 0.38}]
    set yc [expr {$row eq "P" ? $oy + 0.095 : $oy - 0.095}]
    set terms {}

    # Add the diffusion terminals
    # Narrow fingers are given a Metal1 pad (kind m2p), because their dog-bone contact
    # has less Metal1 than the minimum area (M1.d).
    set sk [expr {$wf < 0.45 ? "m2p" : "m2"}]
    for {set i 0} {$i <= $nf} {incr i} {
        set xs [g [expr {$ox + ($i - $nf / 2.0) * $pitch}]]
        lappend terms [list [lindex $strips $i] $xs [g $yc] $sk $xs]
    }

    # Add the gate terminals 0.1 outside the contact centre
    set yg [expr {$row eq "P" ? $yc - ($wf / 2.0 + 0.22) - 0.1 : $yc + ($wf / 2.0 + 0.22) + 0.1}]
    for {set i 0} {$i < $nf} {incr i} {
        set xs [g [expr {$ox + ($i + 0.5 - $nf / 2.0) * $pitch}]]
        lappend terms [list [lindex $gates $i] $xs [g $yg] g $xs]
    }
    return [dict create name $inst row $row x1 $x x2 [expr {$x + $w}] y1 $y \
        y2 [expr {$y + $h}] insts [list $inst] terms $terms kind mos]
}

# Move the selection's lower left corner onto (x, y)
proc move_selection {x y} {
    lassign [select bbox] bx by
    set mx [g [expr {$x - $bx}]]
    set my [g [expr {$y - $by}]]
    if {$mx > 0} { move e [f $mx]um } elseif {$mx < 0} { move w [f [expr {-$mx}]]um }
    if {$my > 0} { move n [f $my]um } elseif {$my < 0} { move s [f [expr {-$my}]]um }
    select clear
}

# Copy a cell to (x, y), turned a quarter if asked
proc putcell {def inst x y {rot 0}} {
    box [f $x]um [f $y]um [f $x]um [f $y]um
    select clear
    getcell $def
    identify $inst
    select clear
    select cell $inst
    if {$rot} { clockwise 90 }
    move_selection $x $y
}

# Build the chain with its bars lying down
# Bar 0 lies nearest the channel. End a is at its left head and end b at the free head
# of the last bar.
proc rchain_h {row inst w l n a b x} {
    # Generate one bar for its cell and remove the instance
    lassign [gen rppd ${inst}_tmp $x 0 [list w $w l $l m 1 nx 1 guard 0 vias 0 bar 0 \
        doports 0 snake 0]] def ox oy W H
    select clear
    select cell ${inst}_tmp
    delete
    select clear

    # Place the bars turned, bar 0 nearest the channel
    set dx [g [expr {$w + 0.48}]]
    set Ht [expr {($n - 1) * $dx + $W}]
    set insts {}
    set yc {}
    for {set k 0} {$k < $n} {incr k} {
        set yk [expr {$row eq "N" ? $Ht - $W - $k * $dx : $k * $dx}]
        putcell $def ${inst}_[expr {$k + 1}] [expr {$x + 0.9}] $yk 1
        lappend insts ${inst}_[expr {$k + 1}]
        lappend yc [g [expr {$yk + $W / 2.0}]]
    }

    # Link the bars at alternating heads
    set xc [expr {$x + 0.9 + $H / 2.0}]
    set hx [expr {$l / 2.0 + 0.28}]
    set xL [g [expr {$xc - $hx}]]
    set xR [g [expr {$xc + $hx}]]
    set vlinks {}
    for {set k 0} {$k < $n - 1} {incr k} {
        lappend vlinks [list [expr {$k % 2 == 0 ? $xR : $xL}] [lindex $yc $k] [lindex $yc $k+1]]
    }

    # Bring out both ends
    set terms [list [list $a $xL [lindex $yc 0] v1 $xL]]
    set yb [lindex $yc end]
    if {$n == 1} {
        lappend terms [list $b $xR $yb v1 $xR]
    } elseif {$n % 2 == 0} {
        lappend terms [list $b $xL $yb v1 [g [expr {$xL - 0.7}]]]
    } else {
        lappend terms [list $b $xR $yb v1 [g [expr {$xR + 0.7}]]]
    }

    # Record the EXTBlock box
    set ymin [tcl::mathfunc::min {*}$yc]
    set ymax [tcl::mathfunc::max {*}$yc]
    set ext [list [expr {$xc - $l / 2.0 - 0.61}] [expr {$ymin - $w / 2.0 - 0.18}] \
                  [expr {$xc + $l / 2.0 + 0.61}] [expr {$ymax + $w / 2.0 + 0.18}]]
    return [dict create name $inst row $row x1 $x x2 [expr {$x + $H + 1.8}] y1 0 y2 $Ht \
        insts $insts terms $terms kind res links {} vlinks $vlinks ext $ext extra rchain_links]
}

# Draw a chain's links and queue its EXTBlock box
proc rchain_links {it yTapN} {
    set dy [dict get $it dy]
    lassign [dict get $it ext] a b c d
    lappend ::extblock [list $a [expr {$b + $dy}] $c [expr {$d + $dy}]]
    foreach lk [dict get $it links] {
        lassign $lk xa xb y
        set y [expr {$y + $dy}]
        rect metal1 [expr {$xa - 0.23}] [expr {$y - 0.145}] [expr {$xb + 0.23}] [expr {$y + 0.145}]
    }
    if {[dict exists $it vlinks]} {
        foreach lk [dict get $it vlinks] {
            lassign $lk x ya yb
            rect metal1 [expr {$x - 0.145}] [expr {min($ya, $yb) + $dy - 0.23}] \
                        [expr {$x + 0.145}] [expr {max($ya, $yb) + $dy + 0.23}]
        }
    }
}

# Generate one rppd bar cell and remove the instance
# Returns the cell, the bar centre from its lower left corner and the cell size.
proc rbar {inst w l} {
    lassign [gen rppd ${inst}_tmp 0 0 [list w $w l $l m 1 nx 1 guard 0 vias 0 bar 0 \
        doports 0 snake 0]] def ox oy W H
    select clear
    select cell ${inst}_tmp
    delete
    select clear
    return [list $def $ox $oy $W $H]
}

# Share n bars among t tiers
# Every tier but the last has the same count, which is odd when the tier has tiers on both
# sides, so the link to the next tier always leaves from a top head.
proc tier_counts {n t} {
    set m [expr {($n + $t - 1) / $t}]
    if {$t > 2 && $m % 2 == 0} { incr m }
    set last [expr {$n - ($t - 1) * $m}]
    if {$last < 1} { return {} }
    return [concat [lrepeat [expr {$t - 1}] $m] $last]
}

# Build a chain of standing rppd bars in tiers
# The tiers run left to right and right to left in turn, so every bar stands between its
# neighbours in the chain. Tiers are spaced by halo to keep bars of one tier from coupling
# to the other. End a leaves bar 0 at the left of the bottom tier and end b the last bar.
# Each end is a Metal1 stub 0.75 out from its head, and the ends are returned as a list of
# net, x and y.
proc rcolumn {bar inst w l a b x counts halo} {
    lassign $bar def ox oy
    set H [lindex $bar 4]
    set dx [g [expr {$w + 0.48}]]
    set yh [expr {$l / 2.0 + 0.28}]
    set pitch [g [expr {$H + $halo}]]

    # Place the bars tier by tier
    set bars {}
    set pos 0
    set dir 1
    set k 0
    set tier 0
    foreach m $counts {
        set y0 [expr {$tier * $pitch}]
        for {set j 0} {$j < $m} {incr j} {
            incr k
            set xk [expr {$x + $pos * $dx}]
            putcell $def ${inst}_$k $xk $y0
            lappend bars [list $tier [g [expr {$xk + $ox}]] [g [expr {$y0 + $oy - $yh}]] \
                [g [expr {$y0 + $oy + $yh}]] [g [expr {$y0 + $oy}]]]
            if {$j < $m - 1} { incr pos $dir }
        }
        set dir [expr {-$dir}]
        incr tier
    }

    # Choose the entry head of bar 0 so every tier is exited at its top head
    set head [expr {[lindex $counts 0] % 2 ? 0 : 1}]
    set entry [list $head]
    for {set k 0} {$k < [llength $bars] - 1} {incr k} {
        lassign [lindex $bars $k] tier xk yb yt
        lassign [lindex $bars $k+1] tier2 xn yb2 yt2
        if {$tier == $tier2} {
            # Link at the exit head
            set y [expr {$head ? $yb : $yt}]
            rect metal1 [expr {min($xk, $xn) - 0.23}] [expr {$y - 0.145}] \
                        [expr {max($xk, $xn) + 0.23}] [expr {$y + 0.145}]
            set head [expr {1 - $head}]
        } else {
            # Climb to the next tier
            rect metal1 [expr {$xk - 0.145}] [expr {$yt - 0.23}] [expr {$xk + 0.145}] [expr {$yb2 + 0.23}]
            set head 0
        }
        lappend entry $head
    }

    # Bring both ends 0.75 out of their heads
    set ends {}
    foreach net [list $a $b] k [list 0 end] exit {0 1} {
        lassign [lindex $bars $k] tier xk yb yt
        set h [expr {$exit ? 1 - [lindex $entry $k] : [lindex $entry $k]}]
        set yhd [expr {$h ? $yt : $yb}]
        set yo [g [expr {$h ? $yt + 0.75 : $yb - 0.75}]]
        rect metal1 [expr {$xk - 0.145}] [expr {min($yhd, $yo) - 0.145}] \
                    [expr {$xk + 0.145}] [expr {max($yhd, $yo) + 0.145}]
        lappend ends [list $net $xk $yo]
    }

    # Queue one EXTBlock box for each tier
    for {set i 0} {$i < [llength $counts]} {incr i} {
        set xs {}
        foreach bb $bars {
            if {[lindex $bb 0] == $i} { lappend xs [lindex $bb 1]; set yc [lindex $bb 4] }
        }
        lappend ::extblock [list [expr {[tcl::mathfunc::min {*}$xs] - $w / 2.0 - 0.18}] \
            [expr {$yc - $l / 2.0 - 0.61}] [expr {[tcl::mathfunc::max {*}$xs] + $w / 2.0 + 0.18}] \
            [expr {$yc + $l / 2.0 + 0.61}]]
    }
    return $ends
}

# Generate a pnpMPA from its area and perimeter
proc pnp {row inst a p emitter ground x} {
    # Solve the emitter sides from a and p
    set a [expr {$a * 1e12}]
    set p [expr {$p * 1e6}]
    set s [expr {$p / 2.0}]
    set disc [expr {$s * $s - 4.0 * $a}]
    if {$disc < 0.0} {
        error [format "%s: perimeter %.4g um is below 4 sqrt(area) for area %.4g um2, so no\
            rectangle fits" $inst $p $a]
    }
    set w [expr {($s + sqrt($disc)) / 2.0}]
    set l [expr {$a / $w}]
    lassign [gen pnpMPA $inst $x 0 [list w [f $w] l [f $l] doports 0]] def ox oy W H

    # Add the emitter terminal and the joined base and collector
    set yC [expr {$H - 0.485}]
    set yB [expr {$yC - 1.335}]
    set terms [list \
        [list $emitter [g $ox] [g $oy] m2 [g $ox]] \
        [list $ground [g [expr {$ox - $w / 2.0 - 0.25}]] [g $yB] v1p [g [expr {$ox - $w / 2.0 - 0.25}]]] \
        [list $ground [g [expr {$ox + $w / 2.0 + 1.0}]] [g $yC] v1 [g [expr {$ox + $w / 2.0 + 1.0}]]]]
    return [dict create name $inst row $row x1 $x x2 [expr {$x + $W}] y1 0 y2 $H \
        insts [list $inst] terms $terms kind pnp]
}

# Generate a MIM capacitor
proc cmim {row inst w l plus minus x} {
    lassign [gen cap_cmim $inst $x 0 [list w $w l $l doports 0]] def ox oy W H
    set xm [g [expr {$x + 1.0}]]
    set xp [g [expr {$x + $W - 1.6}]]
    set terms [list [list $minus $xm [g [expr {$H + 0.7}]] m4 $xm] \
                    [list $plus $xp [g [expr {$H + 2.2}]] m4 $xp]]
    return [dict create name $inst row $row x1 $x x2 [expr {$x + $W}] y1 0 y2 $H \
        insts [list $inst] terms $terms kind cap xm $xm xp $xp extra cmim_tabs]
}

# Bring both plates down to Metal4
# The top plate (plus, TopMetal1) goes down through TopVia1 and Via4, and the Metal5
# bottom plate (minus) through a tab and Via4.
proc cmim_tabs {it yTapN} {
    set y2 [dict get $it y2]
    set xm [dict get $it xm]
    set xp [dict get $it xp]
    rect metal5 [expr {$xm - 0.3}] [expr {$y2 - 0.3}] [expr {$xm + 0.3}] [expr {$y2 + 1.0}]
    via via4 $xm [expr {$y2 + 0.7}]
    rect metal6 [expr {$xp - 0.82}] [expr {$y2 - 2.4}] [expr {$xp + 0.82}] [expr {$y2 + 1.95}]
    rect metal5 [expr {$xp - 0.5}] [expr {$y2 + 0.8}] [expr {$xp + 0.5}] [expr {$y2 + 2.5}]
    via via5 $xp [expr {$y2 + 1.2}] 0.62
    via via4 $xp [expr {$y2 + 2.2}]
}

# Draw a horizontal tap strip
proc tapstrip {type a b y} {
    if {$type eq "n"} { set d hvnsd; set c hvnsc } else { set d hvpsd; set c hvpsc }
    rect $d $a [expr {$y - 0.18}] $b [expr {$y + 0.18}]
    rect $c [expr {$a + 0.1}] [expr {$y - 0.08}] [expr {$b - 0.1}] [expr {$y + 0.08}]
    rect metal1 [expr {$a + 0.05}] [expr {$y - 0.13}] [expr {$b - 0.05}] [expr {$y + 0.13}]
}

# Draw a vertical tap strip
proc tapside {type x y1 y2} {
    if {$type eq "n"} { set d hvnsd; set c hvnsc } else { set d hvpsd; set c hvpsc }
    rect $d [expr {$x - 0.18}] $y1 [expr {$x + 0.18}] $y2
    rect $c [expr {$x - 0.08}] [expr {$y1 + 0.1}] [expr {$x + 0.08}] [expr {$y2 - 0.1}]
    rect metal1 [expr {$x - 0.13}] [expr {$y1 + 0.05}] [expr {$x + 0.13}] [expr {$y2 - 0.05}]
}

# Build the MN1/MN2 mirror as one device
# The fingers share sources and form drain-sharing pairs, with the MN1 pairs (A) split
# around the MN2 pairs (B) and a dummy at each end. A p-tap ring surrounds the device,
# with the row's tap strip as its top side.
proc mirror {row x} {
    global S topo
    lassign [lindex [dict get $topo MN1] 1] dA gA sA
    lassign [lindex [dict get $topo MN2] 1] dB gB sB
    set ngA [expr {int([elver::sizing::value $S MN1 ng])}]
    set ngB [expr {int([elver::sizing::value $S MN2 ng])}]
    set wf [um [expr {[elver::sizing::value $S MN1 w] / $ngA}]]
    set wfB [um [expr {[elver::sizing::value $S MN2 w] / $ngB}]]
    set l [um [elver::sizing::value $S MN1 l]]
    if {abs($wf - $wfB) > 0.001 || $ngA % 2 || $ngB % 2 || $sA ne $sB} {
        error "mirror: MN1/MN2 need equal finger widths, even ng and a common source"
    }

    # Order the finger pairs
    set nA [expr {$ngA / 2}]
    set nB [expr {$ngB / 2}]
    set pairs [concat [lrepeat [expr {($nA + 1) / 2}] $dA] [lrepeat $nB $dB] \
                      [lrepeat [expr {$nA / 2}] $dA]]
    set strips [list $sA $sA]
    set gates [list $sA]
    foreach d $pairs {
        lappend strips $d $sA
        lappend gates [expr {$d eq $dA ? $gA : $gB}] [expr {$d eq $dA ? $gA : $gB}]
    }
    lappend strips $sA
    lappend gates $sA

    # Generate the device inside its ring margin
    set it [mos $row XMN12 sg13_hv_nmos $wf $l $strips $gates [expr {$x + 1.2}] 1.2]
    dict set it x1 $x
    dict set it x2 [expr {[dict get $it x2] + 1.2}]
    dict set it y1 0
    dict set it kind mirror
    dict set it extra mirror_ring
    return $it
}

# Draw the mirror's p-tap ring
proc mirror_ring {it yTapN} {
    set x1 [expr {[dict get $it x1] + 0.45}]
    set x2 [expr {[dict get $it x2] - 0.45}]
    set yb [expr {[dict get $it y1] + 0.45}]
    tapside p $x1 [expr {$yb - 0.18}] [expr {$yTapN + 0.18}]
    tapside p $x2 [expr {$yb - 0.18}] [expr {$yTapN + 0.18}]
    tapstrip p [expr {$x1 - 0.18}] [expr {$x2 + 0.18}] $yb
}

# Build the MP1/MP2 pair in both rows
# Single fingers run ABBA in row P and BAAB in row N, with a dummy at each row end. One
# n-well with an n-tap ring holds both rows and the channel between them.
proc pair_rows {strip x} {
    global S topo
    lassign [lindex [dict get $topo MP1] 1] dA gA sA bA
    lassign [lindex [dict get $topo MP2] 1] dB gB sB bB
    set ng [expr {int([elver::sizing::value $S MP1 ng])}]
    if {$ng != int([elver::sizing::value $S MP2 ng])} { error "pair: MP1 and MP2 differ in ng" }
    set wf [um [expr {[elver::sizing::value $S MP1 w] / $ng}]]
    set l [um [elver::sizing::value $S MP1 l]]

    # Interleave the fingers
    set seq1 {}
    for {set i 0} {$i < $ng} {incr i} {
        lappend seq1 [expr {($i % 4 == 0 || $i % 4 == 3) ? "A" : "B"}]
    }
    set seq2 [string map {A B B A} $seq1]
    set net(A) [list $dA $gA $sA]
    set net(B) [list $dB $gB $sB]
    set net(D) [list $bA $bA $bA]

    # Place each row of fingers
    foreach row {P N} seq [list $seq1 $seq2] {
        set xf [expr {$x + 1.4}]
        set terms {}
        set insts {}
        set y0 [expr {$row eq "P" ? 0.0 : 1.4}]
        set k 0
        foreach c [concat D $seq D] {
            lassign $net($c) d gg s
            set it [mos $row XMP${row}_$k sg13_hv_pmos $wf $l [list $d $s] [list $gg] $xf $y0]
            set terms [concat $terms [dict get $it terms]]
            lappend insts XMP${row}_$k
            set h [expr {[dict get $it y2] - $y0}]
            set xf [dict get $it x2]
            incr k
        }
        set x1 [expr {$xf + 1.4}]
        additem [dict create name pair$row strip $strip row $row x1 $x x2 $x1 y1 0 \
            y2 [expr {$h + 1.4}] insts $insts terms $terms kind pair]
    }
    return $x1
}

# Draw the pair's n-well and n-tap ring
proc pair_ring {placed yVRECT} {
    foreach it $placed {
        if {[dict get $it name] eq "pairP"} { set P $it }
        if {[dict get $it name] eq "pairN"} { set N $it }
    }
    set xa [dict get $P x1]
    set xb [dict get $P x2]
    set ya [dict get $N y1]
    set yb [dict get $P y2]
    rect nwell $xa $ya $xb $yb
    set xl [expr {$xa + 0.85}]
    set xr [expr {$xb - 0.85}]
    set yl [expr {$ya + 0.85}]
    set yh [expr {$yb - 0.85}]
    tapside n $xl [expr {$yl - 0.18}] [expr {$yh + 0.18}]
    tapside n $xr [expr {$yl - 0.18}] [expr {$yh + 0.18}]
    tapstrip n [expr {$xl - 0.18}] [expr {$xr + 0.18}] $yl
    tapstrip n [expr {$xl - 0.18}] [expr {$xr + 0.18}] $yh

    # Tie the ring sides to the VRECT rail
    foreach xx [list $xl $xr] {
        via via1 $xx [expr {$yVRECT - 0.15}]
        rect metal2 [expr {$xx - 0.13}] [expr {$yVRECT - 0.3}] [expr {$xx + 0.13}] [expr {$yVRECT + 0.4}]
        via via2 $xx [expr {$yVRECT + 0.25}]
    }
}

# Strap a terminal to its track
# A terminal is a list of net, x, y, kind and xs, the x of its vertical strap. The kind
# tells what is at (x, y): Metal2 (m2), Metal2 on a small Metal1 (m2p), a gate (g),
# Metal1 (v1, v1p) or Metal4 (m4). Row P reaches its Metal3 track in Metal2 and via2.
# Row N rises in Metal2 to a via2/via3 stack at yS0, then in Metal4 to via3 on the track.
proc strap {row net x y kind xs yt} {
    global yS0

    # Add the Metal1 pads and via1
    set vpad [expr {$kind in {g v1 v1p}}]
    if {$kind in {v1 v1p}} {
        rect metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
    if {$kind eq "m2p"} {
        # Grow the pad away from the gate contact
        if {$row eq "P"} { set a -0.1; set b 0.3 } else { set a -0.3; set b 0.1 }
        rect metal1 [expr {$x - 0.15}] [expr {$y + $a}] [expr {$x + 0.15}] [expr {$y + $b}]
    }
    if {$kind eq "g"} {
        rect metal1 [expr {$x - 0.15}] [expr {$y - 0.18}] [expr {$x + 0.15}] [expr {$y + 0.18}]
    }
    if {$vpad} { via via1 $x $y }

    # Jog in Metal2 to the strap
    set jog [expr {abs($xs - $x) > 0.001}]
    if {$jog} {
        rect metal2 [expr {min($x, $xs) - 0.15}] [expr {$y - 0.15}] \
                    [expr {max($x, $xs) + 0.15}] [expr {$y + 0.15}]
    }

    # Run row P down to its track
    set ext [expr {($vpad || $jog) ? 0.145 : 0.0}]
    if {$row eq "P"} {
        rect metal2 [expr {$xs - 0.1}] [expr {$yt - 0.145}] [expr {$xs + 0.1}] [expr {$y + $ext}]
        via via2 $xs $yt
        return
    }

    # Run row N up through the via stack
    if {$kind eq "m4"} {
        rect metal4 [expr {$xs - 0.1}] [expr {$y - 0.145}] [expr {$xs + 0.1}] [expr {$yt + 0.145}]
    } else {
        rect metal2 [expr {$xs - 0.1}] [expr {$y - $ext}] [expr {$xs + 0.1}] [expr {$yS0 + 0.295}]
        via via2 $xs [expr {$yS0 + 0.15}]
        rect metal3 [expr {$xs - 0.1}] $yS0 [expr {$xs + 0.1}] [expr {$yS0 + 0.75}]
        via via3 $xs [expr {$yS0 + 0.6}]
        rect metal4 [expr {$xs - 0.1}] [expr {$yS0 + 0.455}] [expr {$xs + 0.1}] [expr {$yt + 0.145}]
    }
    via via3 $xs $yt
}

# Pack a GDS record
proc gds_rec {type {data ""}} {
    return [binary format SS [expr {[string length $data] + 4}] $type]$data
}

# Encode a GDS eight-byte real
proc gds_real8 {v} {
    if {$v == 0} { return [binary format W 0] }
    set e 64
    set m [expr {double($v)}]
    while {$m >= 1.0} { set m [expr {$m / 16.0}]; incr e }
    while {$m < 0.0625} { set m [expr {$m * 16.0}]; incr e -1 }
    set mant [expr {wide($m * (2**56))}]
    return [binary format W [expr {($e << 56) | $mant}]]
}

# Pad a GDS string to even length
proc gds_str {s} {
    if {[string length $s] % 2} { append s \0 }
    return $s
}

# Write the EXTBlock shapes as a GDS cell
# Magic writes no EXTBlock (111/0) for rppd, so the shapes go into a small GDS cell of
# their own. Read back read-only, the cell is streamed out unchanged.
proc write_extblock {path cell rects} {
    set date [binary format S12 {2025 1 1 0 0 0 2025 1 1 0 0 0}]
    set d [gds_rec 0x0002 [binary format S 600]]
    append d [gds_rec 0x0102 $date] [gds_rec 0x0206 [gds_str EXTB]]
    append d [gds_rec 0x0305 [gds_real8 0.001][gds_real8 1e-9]]
    append d [gds_rec 0x0502 $date] [gds_rec 0x0606 [gds_str $cell]]
    foreach r $rects {
        lassign [lmap v $r {expr {round($v * 1000)}}] a b c e
        append d [gds_rec 0x0800] [gds_rec 0x0D02 [binary format S 111]] \
            [gds_rec 0x0E02 [binary format S 0]] \
            [gds_rec 0x1003 [binary format I10 [list $a $b $c $b $c $e $a $e $a $b]]] \
            [gds_rec 0x1100]
    }
    append d [gds_rec 0x0700] [gds_rec 0x0400]
    set ch [open $path wb]
    puts -nonewline $ch $d
    close $ch
}
