# Helpers for diode_comparator.tcl: geometry, device items, straps.
# An item is a dict: name row x1 x2 y1 y2 insts terms kind [extra]
#   terms: list of {net x y kind xs}; kind m2 (Metal2 already there), g (gate bar, via1
#   added), v1 (Metal1 there, via1 added), v1p (via1 and a Metal1 pad added), m4 (Metal4
#   there).  xs is the x of the vertical strap (a Metal2 jog joins x to xs).

proc um {v} { expr {round($v * 1e6 / 0.005) * 0.005} }
proc g {v} { expr {round($v / 0.005) * 0.005} }
proc f {v} { format %.3f [g $v] }

proc rect {layer x1 y1 x2 y2} {
    box [f $x1]um [f $y1]um [f $x2]um [f $y2]um
    paint $layer
}
proc via {type x y {s 0.2}} {
    set h [expr {$s / 2.0}]
    rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}
proc additem {it} { lappend ::items $it }

# Create a kit device at lower-left (x, y); returns {celldef originx originy width height}
array set ::ownbb {}
proc gen {cell inst x y params} {
    box [f $x]um [f $y]um [f $x]um [f $y]um
    magic::gencell sg13g2::$cell $inst {*}$params
    set def [instance list celldef $inst]
    if {![info exists ::ownbb($def)]} {
        load $def
        select top cell
        set ::ownbb($def) [box values]
        load diode_comparator
    }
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

# ------------------------------------------------------------------ MOS
# strips: nf+1 nets left to right; gates: nf nets.  Row P has its gate contacts at the
# bottom (towards the channel), row N at the top.
proc mos {row inst model wf l strips gates x {y 0}} {
    set nf [llength $gates]
    set tc [expr {$row eq "N"}]
    set bc [expr {$row eq "P"}]
    lassign [gen $model $inst $x $y [list w $wf l $l nf $nf m 1 topc $tc botc $bc \
        viagate 0 doports 0 guard 0]] def ox oy w h
    set pitch [expr {$l + 0.38}]
    set terms {}
    for {set i 0} {$i <= $nf} {incr i} {
        set xs [g [expr {$ox + ($i - $nf / 2.0) * $pitch}]]
        lappend terms [list [lindex $strips $i] $xs [g $oy] m2 $xs]
    }
    set yg [expr {$row eq "P" ? $oy - ($wf / 2.0 + 0.22) : $oy + ($wf / 2.0 + 0.22)}]
    for {set i 0} {$i < $nf} {incr i} {
        set xs [g [expr {$ox + ($i + 0.5 - $nf / 2.0) * $pitch}]]
        lappend terms [list [lindex $gates $i] $xs [g $yg] g $xs]
    }
    return [dict create name $inst row $row x1 $x x2 [expr {$x + $w}] y1 $y \
        y2 [expr {$y + $h}] insts [list $inst] terms $terms kind mos]
}

# ------------------------------------------------------------------ resistor chain
# n rppd bars in one kit cell (nx = n), joined in series by Metal1 at alternating ends.
# End a at the bottom of bar 0; end b at the free end of the last bar.
proc rchain {row inst w l n a b x} {
    lassign [gen rppd $inst $x 0 [list w $w l $l m 1 nx $n guard 0 vias 0 bar 0 \
        doports 0 snake 0]] def ox oy W H
    set fw [expr {($W - 0.48 * ($n - 1)) / double($n)}]
    set dx [expr {$fw + 0.48}]
    set yh [expr {$l / 2.0 + 0.24}]
    set x0 [expr {$x + $fw / 2.0}]
    set links {}
    for {set k 0} {$k < $n - 1} {incr k} {
        set y [expr {$k % 2 == 0 ? $oy + $yh : $oy - $yh}]
        lappend links [list [expr {$x0 + $k * $dx}] [expr {$x0 + ($k + 1) * $dx}] $y]
    }
    set xl [g [expr {$x0 + ($n - 1) * $dx}]]
    set terms [list [list $a [g $x0] [g [expr {$oy - $yh}]] v1 [g $x0]]]
    set x2 [expr {$x + $W}]
    if {$n % 2 == 0} {
        lappend terms [list $b $xl [g [expr {$oy - $yh}]] v1 $xl]
    } else {
        set xj [g [expr {$xl + $fw / 2.0 + 0.55}]]
        lappend terms [list $b $xl [g [expr {$oy + $yh}]] v1 $xj]
        set x2 [expr {$xj + 0.3}]
    }
    return [dict create name $inst row $row x1 $x x2 $x2 y1 0 y2 $H insts [list $inst] \
        terms $terms kind res links $links extra rchain_links]
}
proc rchain_links {it yTapN} {
    set dy [dict get $it dy]
    foreach lk [dict get $it links] {
        lassign $lk xa xb y
        set y [expr {$y + $dy}]
        rect metal1 [expr {$xa - 0.23}] [expr {$y - 0.145}] [expr {$xb + 0.23}] [expr {$y + 0.145}]
    }
}

# ------------------------------------------------------------------ pnpMPA
proc pnp {row inst a p x} {
    set a [expr {$a * 1e12}]
    set p [expr {$p * 1e6}]
    set s [expr {$p / 2.0}]
    set w [expr {($s + sqrt(max(0.0, $s * $s - 4.0 * $a))) / 2.0}]
    set l [expr {$a / $w}]
    lassign [gen pnpMPA $inst $x 0 [list w [f $w] l [f $l] doports 0]] def ox oy W H
    set yC [expr {$H - 0.485}]
    set yB [expr {$yC - 1.335}]
    set terms [list \
        [list E [g $ox] [g $oy] m2 [g $ox]] \
        [list VSS [g [expr {$ox - $w / 2.0 - 0.25}]] [g $yB] v1p [g [expr {$ox - $w / 2.0 - 0.25}]]] \
        [list VSS [g [expr {$ox + $w / 2.0 + 1.0}]] [g $yC] v1 [g [expr {$ox + $w / 2.0 + 1.0}]]]]
    return [dict create name $inst row $row x1 $x x2 [expr {$x + $W}] y1 0 y2 $H \
        insts [list $inst] terms $terms kind pnp]
}

# ------------------------------------------------------------------ MIM capacitor
# PLUS is the top plate (TopMetal1), brought down through TopVia1 and Via4 to a Metal4
# strap; MINUS is the Metal5 bottom plate, tab and Via4 to a Metal4 strap.
proc cmim {row inst w l plus minus x} {
    lassign [gen cap_cmim $inst $x 0 [list w $w l $l doports 0]] def ox oy W H
    set xm [g [expr {$x + 1.0}]]
    set xp [g [expr {$x + $W - 1.6}]]
    set terms [list [list $minus $xm [g [expr {$H + 0.7}]] m4 $xm] \
                    [list $plus $xp [g [expr {$H + 2.2}]] m4 $xp]]
    return [dict create name $inst row $row x1 $x x2 [expr {$x + $W}] y1 0 y2 $H \
        insts [list $inst] terms $terms kind cap xm $xm xp $xp extra cmim_tabs]
}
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

# ------------------------------------------------------------------ taps
proc tapstrip {type a b y} {
    if {$type eq "n"} { set d hvnsd; set c hvnsc } else { set d hvpsd; set c hvpsc }
    rect $d $a [expr {$y - 0.18}] $b [expr {$y + 0.18}]
    rect $c [expr {$a + 0.1}] [expr {$y - 0.08}] [expr {$b - 0.1}] [expr {$y + 0.08}]
    rect metal1 [expr {$a + 0.05}] [expr {$y - 0.13}] [expr {$b - 0.05}] [expr {$y + 0.13}]
}
proc tapside {type x y1 y2} {
    if {$type eq "n"} { set d hvnsd; set c hvnsc } else { set d hvpsd; set c hvpsc }
    rect $d [expr {$x - 0.18}] $y1 [expr {$x + 0.18}] $y2
    rect $c [expr {$x - 0.08}] [expr {$y1 + 0.1}] [expr {$x + 0.08}] [expr {$y2 - 0.1}]
    rect metal1 [expr {$x - 0.13}] [expr {$y1 + 0.05}] [expr {$x + 0.13}] [expr {$y2 - 0.05}]
}

# ------------------------------------------------------------------ MN1/MN2 mirror
# One multi-finger device with shared sources: dummy, pairs of fingers sharing a drain
# (A = MN1, B = MN2, A pairs split around the B pairs), dummy; inside a p-tap ring whose
# top side is the row's tap strip.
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
    set it [mos $row XMN12 sg13_hv_nmos $wf $l $strips $gates [expr {$x + 1.2}] 1.2]
    dict set it x1 $x
    dict set it x2 [expr {[dict get $it x2] + 1.2}]
    dict set it y1 0
    dict set it kind mirror
    dict set it extra mirror_ring
    return $it
}
proc mirror_ring {it yTapN} {
    set x1 [expr {[dict get $it x1] + 0.45}]
    set x2 [expr {[dict get $it x2] - 0.45}]
    set yb [expr {[dict get $it y1] + 0.45}]
    tapside p $x1 [expr {$yb - 0.18}] [expr {$yTapN + 0.18}]
    tapside p $x2 [expr {$yb - 0.18}] [expr {$yTapN + 0.18}]
    tapstrip p [expr {$x1 - 0.18}] [expr {$x2 + 0.18}] $yb
}

# ------------------------------------------------------------------ MP1/MP2 pair
# Two rows of single fingers, row 1 (in row P) ABBA.., row 2 (in row N) BAAB.., a dummy
# at each row end, all in one n-well with an n-tap ring around both rows and the channel
# between them.
proc pair_rows {x} {
    global S topo
    lassign [lindex [dict get $topo MP1] 1] dA gA sA bA
    lassign [lindex [dict get $topo MP2] 1] dB gB sB bB
    set ng [expr {int([elver::sizing::value $S MP1 ng])}]
    if {$ng != int([elver::sizing::value $S MP2 ng])} { error "pair: MP1 and MP2 differ in ng" }
    set wf [um [expr {[elver::sizing::value $S MP1 w] / $ng}]]
    set l [um [elver::sizing::value $S MP1 l]]
    set seq1 {}
    for {set i 0} {$i < $ng} {incr i} {
        lappend seq1 [expr {($i % 4 == 0 || $i % 4 == 3) ? "A" : "B"}]
    }
    set seq2 [string map {A B B A} $seq1]
    set net(A) [list $dA $gA $sA]
    set net(B) [list $dB $gB $sB]
    set net(D) [list $bA $bA $bA]
    set res {}
    foreach row {P N} seq [list $seq1 $seq2] {
        set xf [expr {$x + 1.0}]
        set terms {}
        set insts {}
        set y0 [expr {$row eq "P" ? 0.0 : 1.0}]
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
        set x1 [expr {$xf + 1.0}]
        additem [dict create name pair$row row $row x1 $x x2 $x1 y1 0 y2 [expr {$h + 1.0}] \
            insts $insts terms $terms kind pair]
    }
    return $x1
}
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
    set xl [expr {$xa + 0.48}]
    set xr [expr {$xb - 0.48}]
    set yl [expr {$ya + 0.48}]
    set yh [expr {$yb - 0.48}]
    tapside n $xl [expr {$yl - 0.18}] [expr {$yh + 0.18}]
    tapside n $xr [expr {$yl - 0.18}] [expr {$yh + 0.18}]
    tapstrip n [expr {$xl - 0.18}] [expr {$xr + 0.18}] $yl
    tapstrip n [expr {$xl - 0.18}] [expr {$xr + 0.18}] $yh
    # tie the ring to the VRECT rail where its sides cross it
    foreach xx [list $xl $xr] {
        via via1 $xx [expr {$yVRECT - 0.15}]
        rect metal2 [expr {$xx - 0.13}] [expr {$yVRECT - 0.3}] [expr {$xx + 0.13}] [expr {$yVRECT + 0.4}]
        via via2 $xx [expr {$yVRECT + 0.25}]
    }
}

# ------------------------------------------------------------------ straps
proc strap {row net x y kind xs yt} {
    global yS0
    set vpad [expr {$kind in {g v1 v1p}}]
    if {$kind eq "v1p"} {
        rect metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
    if {$vpad} { via via1 $x $y }
    set jog [expr {abs($xs - $x) > 0.001}]
    if {$jog} {
        rect metal2 [expr {min($x, $xs) - 0.15}] [expr {$y - 0.15}] \
                    [expr {max($x, $xs) + 0.15}] [expr {$y + 0.15}]
    }
    set ext [expr {($vpad || $jog) ? 0.145 : 0.0}]
    if {$row eq "P"} {
        rect metal2 [expr {$xs - 0.1}] [expr {$yt - 0.145}] [expr {$xs + 0.1}] [expr {$y + $ext}]
        via via2 $xs $yt
        return
    }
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
