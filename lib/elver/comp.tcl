# Diode-switch comparator netlist
namespace eval elver::comp {
    variable ports {VRECT VSW EN GATE VSS}

    # Device, model, pins in the model's order, sizing keys
    variable devices {
        XENP   sg13_hv_pmos {ENB EN VRECT VRECT}    {w l ng}
        XENN   sg13_hv_nmos {ENB EN VSS VSS}        {w l ng}
        XMR    sg13_hv_pmos {X PG VRECT VRECT}      {w l ng}
        XMQ    sg13_hv_pmos {E PG VRECT VRECT}      {w l ng}
        XMPN   sg13_hv_pmos {NB PG VRECT VRECT}     {w l ng}
        XMPB   sg13_hv_pmos {M PG VRECT VRECT}      {w l ng}
        XMNB   sg13_hv_nmos {NB NB VSS VSS}         {w l ng}
        XRCTAT rppd         {X VSS VSS}             {w l n}
        XQCTAT pnpMPA       {VSS VSS E}             {a p}
        XMIN1  sg13_hv_nmos {A1 X T VSS}            {w l ng}
        XMIN2  sg13_hv_nmos {PG E T VSS}            {w l ng}
        XMM1   sg13_hv_pmos {A1 A1 VRECT VRECT}     {w l ng}
        XMM2   sg13_hv_pmos {PG A1 VRECT VRECT}     {w l ng}
        XMTAIL sg13_hv_nmos {T NB VSS VSS}          {w l ng}
        XCC    cap_cmim     {PG CR}                 {w l}
        XRC    rppd         {CR X VSS}              {w l n}
        XMSU1  sg13_hv_pmos {SU SU VRECT VRECT}     {w l ng}
        XMSU2  sg13_hv_nmos {SU NB VSS VSS}         {w l ng}
        XMSU3  sg13_hv_nmos {PG SU SUX VSS}         {w l ng}
        XMSU4  sg13_hv_nmos {SUX EN VSS VSS}        {w l ng}
        XMDPG  sg13_hv_pmos {PG EN VRECT VRECT}     {w l ng}
        XMDNB  sg13_hv_nmos {NB ENB VSS VSS}        {w l ng}
        XMP2   sg13_hv_pmos {G G VRECT VRECT}       {w l ng}
        XMP1   sg13_hv_pmos {COMP G VSW VRECT}      {w l ng}
        XMB    sg13_hv_nmos {G NB VSS VSS}          {w l ng}
        XMN2   sg13_hv_nmos {M M VSS VSS}           {w l ng}
        XMN1   sg13_hv_nmos {COMP M VSS VSS}        {w l ng}
        XMHY   sg13_hv_nmos {M NB HS VSS}           {w l ng}
        XMH    sg13_hv_nmos {HS N2 VSS VSS}         {w l ng}
        XCK    cap_cmim     {M N1}                  {w l}
        XMDG   sg13_hv_pmos {G EN VRECT VRECT}      {w l ng}
        XMDC   sg13_hv_nmos {COMP ENB VSS VSS}      {w l ng}
        XI1P   sg13_hv_pmos {N1 COMP VRECT VRECT}   {w l ng}
        XI1N   sg13_hv_nmos {N1 COMP VSS VSS}       {w l ng}
        XI2P   sg13_hv_pmos {N2 N1 VRECT VRECT}     {w l ng}
        XI2N   sg13_hv_nmos {N2 N1 VSS VSS}         {w l ng}
        XI3P   sg13_hv_pmos {GATE N2 VRECT VRECT}   {w l ng}
        XI3N   sg13_hv_nmos {GATE N2 VSS VSS}       {w l ng}
    }
}

# Sizing keys that the netlist needs, by device
proc elver::comp::needs {} {
    variable devices
    set needs [dict create]
    foreach {name model pins keys} $devices {
        dict set needs [string range $name 1 end] $keys
    }
    return $needs
}

# Expand series resistors into their segments
proc elver::comp::instances {sizing} {
    variable devices
    set result {}
    foreach {name model pins keys} $devices {
        set size [dict get $sizing device [string range $name 1 end]]
        if {$model ne "rppd"} {
            set params {}
            foreach key $keys {
                lappend params $key [dict get $size $key]
            }
            lappend result $name $model $pins $params
            continue
        }

        # Chain n equal segments between the two ends
        set count [elver::units::parse [dict get $size n]]
        if {$count < 1 || $count != int($count)} {
            error "$name: segment count must be a positive integer"
        }
        lassign $pins first last body
        set from $first
        for {set index 1} {$index <= $count} {incr index} {
            set to [expr {$index == $count ? $last : "[string range $name 1 end]_$index"}]
            lappend result ${name}_$index rppd [list $from $to $body] \
                [list w [dict get $size w] l [dict get $size l]]
            set from $to
        }
    }
    return $result
}

# Write the block as a SPICE subcircuit
proc elver::comp::spice {sizing {cell diode_comparator}} {
    variable ports
    set lines [list ".subckt $cell $ports" {*}[instance_lines $sizing] ".ends $cell"]
    return [join $lines \n]\n
}

# Write one SPICE line for each instance, with nets renamed by a map
proc elver::comp::instance_lines {sizing {nets {}}} {
    set lines {}
    foreach {name model pins params} [instances $sizing] {
        set words [list $name {*}[string map $nets $pins] $model]
        foreach {key value} $params {
            lappend words $key=$value
        }
        lappend lines [join $words " "]
    }
    return $lines
}

namespace eval elver::comp {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # Corners of the sign-off table: process, temperature and the extreme
    # of the resistor, capacitor and HBT models
    variable corners {
        tt      {tt 27 typ}
        ss_cold {ss -40 wcs}
        ss_hot  {ss 85 wcs}
        ff_cold {ff -40 bcs}
        ff_hot  {ff 85 bcs}
        sf_cold {sf -40 typ}
        sf_hot  {sf 85 typ}
        fs_cold {fs -40 typ}
        fs_hot  {fs 85 typ}
    }

    # Bias branches as multiples of the CTAT current I_0 in MR. MPB feeds
    # the mirror input and MB sinks i_P2, both 0.75 I_0.
    variable branch {MQ 0.5 MPN 0.5 MPB 0.75 MB 0.75 MTAIL 0.25 MSU2 1.0}

    # Current for each metre of width of the long bias devices at 8 um
    variable density_p 0.1
    variable density_n 0.1
    variable bias_l 8e-6

    # Lengths of the NMOS bias group on NB tried for the falling trip's window
    variable nb_lengths {8e-6 10e-6 12e-6 14e-6 16e-6}

    # Pair fingers, mirror fingers and drain voltage of MP1 at a trip
    variable pair_fingers 4
    variable mirror_fingers {MN2 2 MN1 4}
    variable comp_level 0.9

    # Resistor segments and the pnp of the reference
    variable ctat_segment {w 0.5e-6 l 60e-6}
    variable nulling_segment {w 0.5e-6 l 50e-6}
    variable pnp {a 2e-12 p 6e-6}

    # MIM capacitance for each square metre of mirror gate on M, and the
    # kit's MIM capacitance by area and by perimeter
    variable kick_density 0.47e-3
    variable mim_area 1.5e-3
    variable mim_perimeter 40e-12

    # Aims of the falling trip and hysteresis at every corner
    variable fall_aim -3e-3
    variable hysteresis_aim 37e-3

    # Limit of the trip check, in mV
    variable check_tolerance 10.0

    # Ramp of the release bench, in V/s, and the limit of the turn-off
    # check, as a share of the simulated delay
    variable release_slope 1e5
    variable release_tolerance 0.3
}

# Read and check the options
proc elver::comp::Inputs {arguments} {
    variable root
    set options [elver::cli::options [list \
        -vrect  {kind number required 1} \
        -iq     {kind number required 1} \
        -trip   {kind number required 1} \
        -hyst   {kind number required 1} \
        -lpair  {kind text default 2u} \
        -tedge  {kind number default 4n} \
        -lut    [list kind text default [file join $root build lut]] \
        -stage  [list kind text default [file join $root designs receiver stage.tcl]] \
        -o      [list kind text default [file join $root designs diode_comparator sizing.tcl]] \
        -xschem [list kind text default [file join $root designs diode_comparator xschem]] \
        -jobs   [list kind count default [elver::lut::cores]] \
        -check  {kind flag}] $arguments]

    foreach {key name} {vrect V_RECT iq "enabled current" trip "rising trip" hyst hysteresis tedge "GATE edge"} {
        if {[dict get $options $key] <= 0} {
            elver::cli::usage_error "option -$key: the $name must be positive, not [dict get $options $key]"
        }
    }
    if {[dict get $options vrect] > 1.8 + 1e-9} {
        elver::cli::usage_error "option -vrect: the device tables end at 1.8 V, so V_RECT must be at most 1.8 V"
    }
    if {[dict get $options trip] >= 80e-3} {
        elver::cli::usage_error "option -trip: [elver::units::format [dict get $options trip]]V is outside the trip bench's sweep of 80 mV"
    }
    dict set options pair_length [elver::kit::check_length sg13_hv_pmos [dict get $options lpair]]
    return $options
}

# Load the tables that comp reads
proc elver::comp::Tables {folder pair_length} {
    set result [dict create]
    foreach {key device length} [list pair sg13_hv_pmos $pair_length n sg13_hv_nmos 0.45e-6 p sg13_hv_pmos 0.45e-6] {
        set path [file join $folder [elver::lut::file_name $device $length]]
        if {![file exists $path]} {
            elver::cli::usage_error "no table '$path' (elver-size lut -dev $device -l [elver::lut::length_name $length] writes it)"
        }
        if {[catch {elver::lut::load $path} table]} {
            elver::cli::usage_error $table
        }
        dict set result $key $table
    }
    return $result
}

# Read the gate charge of M_P and its drawn switch from the stage design point
proc elver::comp::Switch {path} {
    if {![file exists $path]} {
        elver::cli::usage_error "no stage design point '$path' (elver-size stage writes it)"
    }
    if {[catch {
        set sizing [elver::sizing::read $path]
        set result [dict create qg [elver::sizing::point $sizing qg_p] \
            w [elver::sizing::value $sizing MP w] l [elver::sizing::value $sizing MP l]]
    } message]} {
        elver::cli::usage_error "stage design point: $message"
    }
    if {[dict get $result qg] <= 0 || [dict get $result w] <= 0} {
        elver::cli::usage_error "stage design point '$path' has no positive qg_p or MP width"
    }
    return $result
}

# Read the kit's mismatch coefficients of both hv devices
proc elver::comp::Mismatch {} {
    set path [file join [elver::kit::path models] sg13g2_moshv_mismatch.lib]
    if {![file readable $path]} {
        elver::cli::usage_error "no mismatch parameters '$path' in the kit"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set result [dict create]
    foreach {device key} {sg13g2_hv_nmos n sg13g2_hv_pmos p} {
        foreach {name field} {delvto_mm vt factuo_mm beta} {
            if {![regexp -line "^\\.param\\s+${device}_$name\\s*=\\s*(\\S+)" $text -> value]
                || ![string is double -strict $value]} {
                elver::cli::usage_error "'$path' has no number for ${device}_$name"
            }
            dict set result $key $field $value
        }
    }
    return $result
}

# Return the sigma of V_th and of the current factor of one device
proc elver::comp::sigmas {mismatch polarity w l} {
    set area [expr {$w * $l * 1e12}]
    return [list [expr {[dict get $mismatch $polarity vt] / sqrt($area)}] \
        [expr {[dict get $mismatch $polarity beta] / sqrt($area)}]]
}

# Return V_SG of a pair device at a current
#
# The point is corner and temp. A diode-connected device has V_SD = V_SG,
# found by a few substitutions.
proc elver::comp::Vsg {table point width current vsb vsd} {
    set lookup [dict merge $point [dict create w $width id $current vsb $vsb]]
    if {$vsd ne "diode"} {
        return [elver::lut::vgs $table [dict set lookup vds $vsd]]
    }
    set vgs 0.6
    for {set step 0} {$step < 20} {incr step} {
        set next [elver::lut::vgs $table [dict set lookup vds $vgs]]
        if {abs($next - $vgs) < 1e-7} {
            return $next
        }
        set vgs $next
    }
    error "V_SG of the diode-connected pair device did not settle in 20 steps"
}

# Solve a trip of the gate-coupled pair on the table
#
# MP1 carries current1 at V_SD = level with its source the trip above the
# shared well, and MP2 carries current2 as a diode with its source on the
# well. The trip is V_SG1 - V_SG2, and MP1's forward V_SB depends on it.
# Substitution swings about the answer, so the trip is bisected between
# -120 and +120 mV, which holds the trip bench's sweep of 80 mV.
proc elver::comp::trip {table point width current1 current2 {level 0.9}} {
    set vsg2 [Vsg $table $point $width $current2 0 diode]
    set low -0.12
    set high 0.12
    foreach end {low high} sign {1 -1} {
        set value [set $end]
        if {$sign * ([Vsg $table $point $width $current1 [expr {-$value}] $level] - $vsg2 - $value) <= 0} {
            error "the trip lies outside -120 to +120 mV"
        }
    }
    for {set step 0} {$step < 40} {incr step} {
        set middle [expr {($low + $high) / 2}]
        if {[Vsg $table $point $width $current1 [expr {-$middle}] $level] - $vsg2 > $middle} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2}]
}

# Round a width to the 5 nm grid
proc elver::comp::Grid {width} {
    return [expr {max(0.15e-6, round($width / 5e-9) * 5e-9)}]
}

# Write a length or width in micrometres
proc elver::comp::Um {value} {
    return "[format %.6g [expr {$value * 1e6}]]u"
}

# Branch currents of a sizing, from the CTAT current and the drawn ratios
proc elver::comp::currents {devices i0} {
    set width [lmap name {MR MQ MPN MPB MNB MB MTAIL MSU2 MHY} {dict get $devices $name w}]
    lassign $width mr mq mpn mpb mnb mb mtail msu2 mhy
    set result [dict create i0 $i0]
    dict set result imq [expr {$i0 * $mq / $mr}]
    dict set result impn [expr {$i0 * $mpn / $mr}]
    dict set result impb [expr {$i0 * $mpb / $mr}]
    set imnb [dict get $result impn]
    dict set result ip2 [expr {$imnb * $mb / $mnb}]
    dict set result itail [expr {$imnb * $mtail / $mnb}]
    dict set result istart [expr {$imnb * $msu2 / $mnb}]
    dict set result ihyst [expr {$imnb * $mhy / $mnb}]
    dict with result {
        set released [expr {$i0 + $imq + $impn + $impb + $ip2 + $itail + $istart}]
        set release [expr {2 * ($impb - $ihyst)}]
    }
    dict set result irelease $release
    dict set result iq_released $released
    dict set result iq [expr {$released + $release}]
    return $result
}

# Write the deck that finds I_0 at one corner
#
# The amplifier is replaced by a controlled source that holds the resistor
# at V_EB, and the pnp gets the MQ share of the resistor current. The loop
# also holds at zero current, so it is solved by substitution from 0.1 uA,
# which settles because V_EB moves only by U_T for each factor e of current.
proc elver::comp::ctat_deck {name corner segments ratio} {
    variable ctat_segment
    variable pnp
    lassign $corner process temp extreme
    set lines [list "* CTAT current at $name"]
    lappend lines {*}[elver::kit::includes $process -res $extreme -cap $extreme -hbt $extreme]
    lappend lines ".temp $temp"
    set from x
    for {set index 1} {$index <= $segments} {incr index} {
        set to [expr {$index == $segments ? 0 : "r$index"}]
        lappend lines "XR$index $from $to 0 rppd w=[Um [dict get $ctat_segment w]] l=[Um [dict get $ctat_segment l]]"
        set from $to
    }
    lappend lines "XQ 0 0 e pnpMPA a=[dict get $pnp a] p=[dict get $pnp p]" \
        "Iq 0 e dc 0.1u" "Ehold hold 0 e 0 1" "Vsense hold x 0" \
        ".control" "set num_threads=1" "let share = $ratio" "let current = 0.1u"
    lappend lines "repeat 12" "alter Iq dc = \$&current" "op" \
        "let current = share * i(vsense)" "end" \
        "let ctat_i0 = i(vsense)" "let ctat_veb = v(e)" "let ctat_step = current / share / i(vsense) - 1" \
        "print ctat_i0" "print ctat_veb" "print ctat_step" ".endc" ".end"
    return "[join $lines \n]\n"
}

# Find I_0 at every corner for a resistor of some segments
proc elver::comp::ctat_currents {segments ratio jobs} {
    variable corners
    set runs {}
    dict for {name corner} $corners {
        set folder [elver::ngspice::folder comp_ctat_$name]
        elver::cli::write_file [file join $folder ctat.sp] [ctat_deck $name $corner $segments $ratio]
        lappend runs [list $folder ctat.sp]
    }
    set outputs [elver::ngspice::run_all $runs $jobs]
    set result [dict create]
    foreach name [dict keys $corners] run $runs output $outputs {
        set values [elver::ngspice::values $output {ctat_i0 ctat_veb ctat_step} [lindex $run 0]]
        if {[dict get $values ctat_i0] <= 0} {
            elver::ngspice::run_error "the CTAT loop found no current in run [lindex $run 0]"
        }
        if {abs([dict get $values ctat_step]) > 1e-6} {
            elver::ngspice::run_error "the CTAT loop did not settle in 12 steps in run [lindex $run 0]"
        }
        dict set result $name $values
    }
    return $result
}

# Pick the corner with the greatest value of a key, or with min the least
#
# Ties go to the first corner given.
proc elver::comp::worst {values key {sense max}} {
    if {$sense ni {max min}} {
        error "sense must be max or min, not '$sense'"
    }
    set best ""
    dict for {name figures} $values {
        if {![dict exists $figures $key]} {
            error "corner $name has no $key"
        }
        set value [dict get $figures $key]
        if {![string is double -strict $value]} {
            error "corner $name has a garbled $key '$value'"
        }
        if {$best eq "" || ($sense eq "max" ? $value > $top : $value < $top)} {
            set best $name
            set top $value
        }
    }
    if {$best eq ""} {
        error "no corners to pick from"
    }
    return $best
}

# Size the bias devices for a CTAT current and a mirror length
proc elver::comp::bias_devices {i0 nb_length} {
    variable branch
    variable density_p
    variable density_n
    variable bias_l
    variable mirror_fingers
    set devices [dict create]

    # PMOS branches off PG
    set unit [expr {$i0 / $density_p}]
    dict set devices MR [dict create w [Grid $unit] l $bias_l ng 1]
    foreach name {MQ MPN MPB} {
        dict set devices $name [dict create w [Grid [expr {$unit * [dict get $branch $name]}]] l $bias_l ng 1]
    }

    # NMOS branches off NB, scaled with their length to keep W/L
    set scale [expr {$nb_length / $bias_l}]
    set imnb [expr {$i0 * [dict get $branch MPN]}]
    set unit [expr {$imnb / $density_n * $scale}]
    dict set devices MNB [dict create w [Grid $unit] l $nb_length ng 1]
    foreach name {MB MTAIL MSU2} {
        set ratio [expr {[dict get $branch $name] / [dict get $branch MPN]}]
        dict set devices $name [dict create w [Grid [expr {$unit * $ratio}]] l $nb_length ng 1]
    }

    # Mirror in equal fingers, MN1 twice MN2, at the bias length
    #
    # MN1 is held short because the channel that forms as M rises at enable
    # draws its charge from COMP, which nothing holds then. At 16 um the
    # mirror lifted COMP past the driver's threshold for 40 ns.
    set impb [expr {$i0 * [dict get $branch MPB]}]
    set finger [Grid [expr {$impb / $density_n / [dict get $mirror_fingers MN2]}]]
    foreach {name count} $mirror_fingers {
        dict set devices $name [dict create w [expr {$finger * $count}] l $bias_l ng $count]
    }
    return $devices
}

# Size M_HYST for a hysteresis current
proc elver::comp::hysteresis_device {devices ihyst imnb} {
    set mnb [dict get $devices MNB]
    set width [Grid [expr {[dict get $mnb w] * $ihyst / $imnb}]]
    dict set devices MHY [dict create w $width l [dict get $mnb l] ng 1]
    return $devices
}

# Size the kick capacitor from N1 to the mirror input M
#
# When COMP rises, the drains of MN1 lift M through their gate-drain
# capacitance, and MN1 then sinks more than MP1 gives at the small overdrive
# that the conducting switch leaves. N1 falls at the same moment, and C_K
# pulls M down by more than COMP lifts it. Both charges scale with the
# mirror's gate area. In the receiver at 127 mV, 25 fF on this mirror let
# GATE rise again at the cold corners and 40 fF held, so the density gives
# about 1.5 times 40 fF.
proc elver::comp::kick_capacitor {devices} {
    variable kick_density
    variable mim_area
    variable mim_perimeter
    set area 0
    foreach name {MN1 MN2} {
        set area [expr {$area + [dict get $devices $name w] * [dict get $devices $name l]}]
    }
    set capacitance [expr {$kick_density * $area}]
    set side [expr {(-4 * $mim_perimeter + sqrt(16 * $mim_perimeter ** 2 + 4 * $mim_area * $capacitance)) / (2 * $mim_area)}]
    set side [expr {max(2e-6, [Grid $side])}]
    return [dict create w $side l $side capacitance [expr {$mim_area * $side ** 2 + 4 * $mim_perimeter * $side}]]
}

# Width of the pair for a rising trip at tt
#
# The trip falls as the pair widens toward weak inversion, so the width is
# found by bisection in log W between 1 um and 1 mm.
proc elver::comp::pair_width {table point current1 current2 target level} {
    set narrow 1e-6
    set wide 1e-3
    set floor [trip $table $point $wide $current1 $current2 $level]
    if {$target <= $floor} {
        elver::cli::usage_error "a rising trip of [elver::units::format $target]V is below the weak-inversion floor of [format %.1f [expr {$floor * 1e3}]] mV at [dict get $point corner], [dict get $point temp] C"
    }
    set strong [trip $table $point $narrow $current1 $current2 $level]
    if {$target >= $strong} {
        elver::cli::usage_error "a rising trip of [elver::units::format $target]V needs a pair narrower than 1 um ([format %.1f [expr {$strong * 1e3}]] mV there)"
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {sqrt($narrow * $wide)}]
        if {[trip $table $point $middle $current1 $current2 $level] > $target} {
            set narrow $middle
        } else {
            set wide $middle
        }
    }
    return [expr {sqrt($narrow * $wide)}]
}

# MP1 current at which the falling trip is reached
#
# The current is bisected in log I between a thousandth and four times
# i_P2. A current so small that the trip falls below the solver's range, or
# below the table's currents, counts as below the target.
proc elver::comp::fall_current {table point width current2 target level} {
    set low [expr {$current2 * 1e-3}]
    set high [expr {$current2 * 4}]
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[catch {trip $table $point $width $middle $current2 $level} found]} {
            if {![string match "the trip lies outside*" $found] && ![string match "drain current * is outside the table*" $found]} {
                error $found
            }
            set found -1.0
        }
        if {$found > $target} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [expr {sqrt($low * $high)}]
}

# Hysteresis current that leaves MP1 a current at the falling trip
proc elver::comp::hysteresis_current {inputs impb ip2 current1} {
    set ihyst [expr {$impb - $current1 / 2}]
    if {$ihyst >= $ip2} {
        elver::cli::usage_error "a hysteresis of [elver::units::format [dict get $inputs hyst]]V needs i_HYST = [elver::units::format $ihyst]A, at or above i_P2 = [elver::units::format $ip2]A"
    }
    if {$ihyst <= 0} {
        elver::cli::usage_error "a hysteresis of [elver::units::format [dict get $inputs hyst]]V needs no hysteresis current at this trip"
    }
    return $ihyst
}

# Largest g_m/I_D of a device at a corner, its weak-inversion limit
proc elver::comp::gm_id_limit {table point} {
    set best 0
    foreach vgs [elver::lut::field $table vgs] {
        set lookup [dict merge $point [dict create vgs $vgs vds 0.9 vsb 0]]
        if {[elver::lut::value $table id $lookup] <= 0} {
            continue
        }
        set best [expr {max($best, [elver::lut::gm_id $table $lookup])}]
    }
    return $best
}

# g_m/I_D of a long bias device at its current
#
# The table's width is scaled by the ratio of lengths, so the device is
# looked up at its own current per square. This holds for long devices,
# whose g_m/I_D follows the inversion level, and it is the only route for
# the NMOS, whose table is at 0.45 um.
proc elver::comp::bias_gm_id {table point size current} {
    set width [expr {[dict get $size w] * [elver::lut::field $table l] / [dict get $size l]}]
    set lookup [dict merge $point [dict create w $width id $current vds 0.9 vsb 0]]
    dict set lookup vgs [elver::lut::vgs $table $lookup]
    return [elver::lut::gm_id $table $lookup]
}

# Trips and their sigmas at one corner
#
# Each mirror device adds a current error of g_m/I_D times its sigma of
# V_th, plus its current-factor sigma. The trips are solved again with each
# error alone to find their weights. The pair adds its V_th sigmas directly.
proc elver::comp::corner_trips {tables point devices flow mismatch width level} {
    set pair [dict get $tables pair]
    dict with flow {}
    set errors {MN1 0 MN2 0 MPB 0 MPN 0 MB 0 MNB 0 MHY 0}

    set solve {{errors asserted} {
        upvar 1 flow flow pair pair point point width width level level
        dict with flow {}
        set scale [expr {1 + [dict get $errors MPN]}]
        set supply [expr {$impb * (1 + [dict get $errors MPB])}]
        set sink [expr {$ip2 * $scale * (1 + [dict get $errors MB] - [dict get $errors MNB])}]
        set taken [expr {$ihyst * $scale * (1 + [dict get $errors MHY] - [dict get $errors MNB]) * $asserted}]
        set current1 [expr {2 * (1 + [dict get $errors MN1] - [dict get $errors MN2]) * ($supply - $taken)}]
        if {$current1 <= 0} {
            error "the hysteresis current exceeds the mirror input"
        }
        return [elver::comp::trip $pair $point $width $current1 $sink $level]
    }}
    set rise [apply $solve $errors 0]
    set fall [apply $solve $errors 1]

    # Weigh each current error
    set step 0.01
    set variance_rise 0
    set variance_fall 0
    foreach name [dict keys $errors] {
        set size [dict get $devices $name]
        set polarity [expr {$name in {MPB MPN} ? "p" : "n"}]
        lassign [sigmas $mismatch $polarity [dict get $size w] [dict get $size l]] sigma_vt sigma_beta
        set table [dict get $tables [expr {$polarity eq "p" ? "pair" : "n"}]]
        set current [dict get $flow [dict get {MN1 impb MN2 impb MPB impb MPN impn MB ip2 MNB impn MHY ihyst} $name]]
        set ratio [bias_gm_id $table $point $size $current]
        set sigma [expr {hypot($ratio * $sigma_vt, $sigma_beta)}]
        set moved [dict replace $errors $name $step]
        set weight_rise [expr {([apply $solve $moved 0] - $rise) / $step}]
        set weight_fall [expr {([apply $solve $moved 1] - $fall) / $step}]
        set variance_rise [expr {$variance_rise + ($weight_rise * $sigma) ** 2}]
        set variance_fall [expr {$variance_fall + ($weight_fall * $sigma) ** 2}]
    }

    # Add the pair, V_th directly and the current factor through MP1's g_m/I_D
    lassign [sigmas $mismatch p $width [elver::lut::field $pair l]] sigma_vt sigma_beta
    foreach {name trip} [list rise $rise fall $fall] {
        set current [expr {2 * ($impb - ($name eq "fall" ? $ihyst : 0))}]
        set lookup [dict merge $point [dict create w $width id $current vds $level vsb [expr {-$trip}]]]
        dict set lookup vgs [elver::lut::vgs $pair $lookup]
        set ratio [elver::lut::gm_id $pair $lookup]
        set pair_variance [expr {2 * ($sigma_vt ** 2 + ($sigma_beta / $ratio) ** 2)}]
        set variance_$name [expr {[set variance_$name] + $pair_variance}]
    }
    return [dict create rise $rise fall $fall sigma_rise [expr {sqrt($variance_rise)}] \
        sigma_fall [expr {sqrt($variance_fall)}] hysteresis [expr {$rise - $fall}]]
}

# Size the gate driver for M_P's gate charge
#
# The last inverter moves Q_G in the GATE edge time with its current at
# V_DS = V_RECT/2. The first is held small because COMP carries only the
# release current, and the middle one is their geometric mean.
proc elver::comp::driver_devices {tables qg vrect edge} {
    set point [dict create corner tt temp 27 vgs $vrect vds [expr {$vrect / 2}] vsb 0]
    set current_n [expr {[elver::lut::value [dict get $tables n] id $point] / [elver::lut::field [dict get $tables n] w]}]
    set current_p [expr {[elver::lut::value [dict get $tables p] id $point] / [elver::lut::field [dict get $tables p] w]}]
    set last [expr {$qg / ($edge * $current_n)}]
    set first 0.5e-6
    set middle [expr {sqrt($first * $last)}]
    set devices [dict create]
    foreach {stage width} [list I1 $first I2 $middle I3 $last] {
        foreach {kind scale} [list N 1.0 P [expr {$current_n / $current_p}]] {
            set total [expr {$width * $scale}]
            set fingers [expr {max(1, int(ceil($total / 10e-6 - 1e-9)))}]
            set total [expr {$fingers * [Grid [expr {$total / $fingers}]]}]
            dict set devices $stage$kind [dict create w $total l 0.45e-6 ng $fingers]
        }
    }
    return [dict create devices $devices current_n $current_n current_p $current_p]
}

# Predict every corner of a sizing
proc elver::comp::predict {tables devices currents mismatch width level} {
    variable corners
    set result [dict create]
    dict for {name corner} $corners {
        lassign $corner process temp
        set point [dict create corner $process temp $temp]
        set flow [elver::comp::currents $devices [dict get $currents $name ctat_i0]]
        set trips [corner_trips $tables $point $devices $flow $mismatch $width $level]
        dict set result $name [dict merge $flow $trips]
    }
    return $result
}

# Size the core for a CTAT resistor of some segments
#
# The pair is sized for the rising trip and M_HYST for the hysteresis, both
# at tt, and the enabled current is predicted at every corner.
proc elver::comp::size_core {inputs tables segments level} {
    variable branch
    variable nb_lengths
    variable pair_fingers
    variable ctat_cache
    set point {corner tt temp 27}
    set pair [dict get $tables pair]

    # Find I_0 at every corner, once for each resistor
    if {![info exists ctat_cache] || ![dict exists $ctat_cache $segments]} {
        dict set ctat_cache $segments [ctat_currents $segments [dict get $branch MQ] [dict get $inputs jobs]]
    }
    set currents [dict get $ctat_cache $segments]
    set i0 [dict get $currents tt ctat_i0]

    # Size the pair for the rising trip
    set devices [bias_devices $i0 [lindex $nb_lengths 0]]
    set flow [currents [dict set devices MHY {w 1e-6 l 8e-6 ng 1}] $i0]
    set current1 [expr {2 * [dict get $flow impb]}]
    set width [pair_width $pair $point $current1 [dict get $flow ip2] [dict get $inputs trip] $level]
    set width [expr {[Grid [expr {$width / $pair_fingers}]] * $pair_fingers}]
    set rise [trip $pair $point $width $current1 [dict get $flow ip2] $level]

    # Size M_HYST for the falling trip
    set fall [expr {$rise - [dict get $inputs hyst]}]
    if {$fall < -80e-3} {
        elver::cli::usage_error "a hysteresis of [elver::units::format [dict get $inputs hyst]]V puts the falling trip at [format %.1f [expr {$fall * 1e3}]] mV, below the trip bench's sweep of -80 mV"
    }
    set current1 [fall_current $pair $point $width [dict get $flow ip2] $fall $level]
    set ihyst [hysteresis_current $inputs [dict get $flow impb] [dict get $flow ip2] $current1]
    set devices [hysteresis_device $devices $ihyst [dict get $flow impn]]

    # Predict the enabled current at every corner
    set worst 0
    dict for {name values} $currents {
        set worst [expr {max($worst, [dict get [currents $devices [dict get $values ctat_i0]] iq])}]
    }
    return [dict create segments $segments currents $currents i0 $i0 width $width \
        ihyst $ihyst impn [dict get $flow impn] worst $worst]
}

# Size the whole block
proc elver::comp::design {inputs tables switch mismatch} {
    variable branch
    variable ctat_segment
    variable nulling_segment
    variable nb_lengths
    variable pair_fingers
    variable comp_level
    variable fall_aim
    set level [expr {$comp_level * [dict get $inputs vrect] / 1.8}]
    set point {corner tt temp 27}
    set pair [dict get $tables pair]
    set target [dict get $inputs iq]

    # Guess the resistor from the branch ratios, a hysteresis share of 0.4,
    # V_EB near 0.7 V, rppd at 260 ohm a square and the worst corner at 1.35
    # times tt
    set ratio [expr {1 + [dict get $branch MQ] + [dict get $branch MPN] + [dict get $branch MPB] \
        + [dict get $branch MB] + [dict get $branch MTAIL] + [dict get $branch MSU2] \
        + 2 * ([dict get $branch MPB] - 0.4)}]
    set unit [expr {260.0 * [dict get $ctat_segment l] / [dict get $ctat_segment w]}]
    set segments [expr {max(1, int(round(0.7 * $ratio * 1.35 / $target / $unit)))}]

    # Jump once by the current ratio, then step to the least whole segments
    set core [size_core $inputs $tables $segments $level]
    set jump [expr {max(1, int(ceil($segments * [dict get $core worst] / $target)))}]
    if {$jump != $segments} {
        set segments $jump
        set core [size_core $inputs $tables $segments $level]
    }
    for {set step 0} {$step < 40 && [dict get $core worst] > $target} {incr step} {
        incr segments
        set core [size_core $inputs $tables $segments $level]
    }
    if {[dict get $core worst] > $target} {
        error "no resistor of up to $segments segments holds the enabled current at [elver::units::format $target]A"
    }
    for {set step 0} {$step < 40 && $segments > 1} {incr step} {
        set trial [size_core $inputs $tables [expr {$segments - 1}] $level]
        if {[dict get $trial worst] > $target} {
            break
        }
        incr segments -1
        set core $trial
    }
    dict with core {}

    # Lengthen the NB group until the falling trip's window meets its aim,
    # or take the longest
    foreach length $nb_lengths {
        set trial [hysteresis_device [bias_devices $i0 $length] $ihyst $impn]
        set corners_predicted [predict $tables $trial $currents $mismatch $width $level]
        set highest [dict create]
        dict for {name values} $corners_predicted {
            dict set highest $name edge [expr {[dict get $values fall] + 3 * [dict get $values sigma_fall]}]
        }
        set edge [dict get $highest [worst $highest edge] edge]
        if {$edge <= $fall_aim} {
            break
        }
    }
    set devices $trial
    dict set devices MP1 [dict create w $width l [elver::lut::field $pair l] ng $pair_fingers]
    dict set devices MP2 [dict get $devices MP1]

    # Size the driver, and the nulling resistor for g_m of MR at its
    # weak-inversion limit
    set driver [driver_devices $tables [dict get $switch qg] [dict get $inputs vrect] [dict get $inputs tedge]]
    set devices [dict merge $devices [dict get $driver devices]]
    dict set devices CK [kick_capacitor $devices]
    set rseg [expr {[dict get $currents tt ctat_veb] / $i0 / $segments \
        * ([dict get $nulling_segment l] / [dict get $nulling_segment w]) / ([dict get $ctat_segment l] / [dict get $ctat_segment w])}]
    set gm [expr {$i0 * [gm_id_limit $pair $point]}]
    set nulling [expr {max(1, int(round(1.0 / $gm / $rseg)))}]

    return [dict create devices $devices segments $segments nulling $nulling i0 $i0 \
        width $width corners $corners_predicted currents $currents ihyst $ihyst \
        nb_length [dict get $devices MNB l] edge $edge level $level driver $driver]
}

# Fixed devices of the enable logic, amplifier, start-up and disable switches
proc elver::comp::fixed_devices {} {
    return {
        ENP   {w 1e-6 l 0.45e-6 ng 1}
        ENN   {w 0.5e-6 l 0.45e-6 ng 1}
        MIN1  {w 4e-6 l 2e-6 ng 1}
        MIN2  {w 4e-6 l 2e-6 ng 1}
        MM1   {w 1e-6 l 4e-6 ng 1}
        MM2   {w 1e-6 l 4e-6 ng 1}
        MSU1  {w 0.45e-6 l 9.5e-6 ng 1}
        MSU3  {w 1e-6 l 0.45e-6 ng 1}
        MSU4  {w 1e-6 l 0.45e-6 ng 1}
        MDPG  {w 0.5e-6 l 0.45e-6 ng 1}
        MDNB  {w 0.5e-6 l 0.45e-6 ng 1}
        MDG   {w 0.5e-6 l 0.45e-6 ng 1}
        MDC   {w 0.5e-6 l 0.45e-6 ng 1}
        MH    {w 0.5e-6 l 0.45e-6 ng 1}
    }
}

# Resistance of the R_CTAT segments at tt, from the CTAT run
proc elver::comp::segment_resistance {design} {
    dict with design {}
    return [expr {[dict get $currents tt ctat_veb] / $i0 / $segments}]
}

# Write a value with the nearest engineering suffix and a unit
proc elver::comp::Show {value unit {digits 4}} {
    regexp {^([-+0-9.e]+)(.*)$} [elver::units::format $value $digits] -> number prefix
    return "$number $prefix$unit"
}

# Lay out the report
proc elver::comp::report {inputs design switch} {
    variable kick_density
    variable ctat_segment
    variable nulling_segment
    dict with design {}
    set lines {}
    set resistance [expr {[segment_resistance $design] * $segments}]
    set squares [expr {([dict get $nulling_segment l] / [dict get $nulling_segment w]) \
        / ([dict get $ctat_segment l] / [dict get $ctat_segment w])}]
    lappend lines [format "%-12s %-18s %s" Figure Value Basis]
    foreach {name value basis} [list \
        I_0 [Show $i0 A] "V_EB / R_CTAT at tt, 27 C" \
        R_CTAT [Show $resistance ohm] "$segments rppd segments, least that holds [elver::units::format [dict get $inputs iq]]A at every corner" \
        i_P2 [Show [dict get $corners tt ip2] A] "MB, 0.75 I_0" \
        i_HYST [Show $ihyst A] "M_HYST, for [elver::units::format [dict get $inputs hyst]]V of hysteresis at tt" \
        "W_pair" [format "%.6g um" [expr {$width * 1e6}]] "MP1 and MP2 each, L = [elver::units::format [dict get $devices MP1 l]]m, for a [elver::units::format [dict get $inputs trip]]V rising trip at tt" \
        "L_NB" [format "%.6g um" [expr {$nb_length * 1e6}]] "MNB, MB, M_HYST, MTAIL and MSU2, for the falling trip's 3-sigma window" \
        R_C [Show [expr {$nulling * [segment_resistance $design] * $squares}] ohm] "$nulling rppd segments, 1 / g_m of MR" \
        "GATE load" [Show [dict get $switch qg] C] "Q_G of M_P at the stage design point" \
        C_K [Show [dict get $devices CK capacitance] F] "N1 to M, [format %.3g [expr {$kick_density * 1e3}]] fF for each um2 of MN1 and MN2 gate" \
        "I3N, I3P" [format "%.4g um, %.4g um" [expr {[dict get $devices I3N w] * 1e6}] [expr {[dict get $devices I3P w] * 1e6}]] "GATE edge of [elver::units::format [dict get $inputs tedge]]s at tt"] {
        lappend lines [format "%-12s %-18s %s" $name $value $basis]
    }

    lappend lines "" [format "%-8s %7s %7s %8s %8s %8s %8s %8s %8s %9s %9s" \
        Corner "I_0/uA" "iq/uA" "rise/mV" "sig/mV" "fall/mV" "sig/mV" "hyst/mV" "fall+3s" "i_COMP/nA" "i_L/mA"]
    dict for {name values} $corners {
        dict with values {}
        lappend lines [format "%-8s %7.3f %7.3f %8.2f %8.2f %8.2f %8.2f %8.2f %8.2f %9.1f %9.3f" \
            $name [expr {$i0 * 1e6}] [expr {$iq * 1e6}] [expr {$rise * 1e3}] [expr {$sigma_rise * 1e3}] \
            [expr {$fall * 1e3}] [expr {$sigma_fall * 1e3}] [expr {$hysteresis * 1e3}] \
            [expr {($fall + 3 * $sigma_fall) * 1e3}] [expr {$irelease * 1e9}] [expr {$release_coil * 1e3}]]
    }
    return [join $lines \n]
}

# Warnings on the predicted corners
proc elver::comp::warnings {design} {
    variable fall_aim
    variable hysteresis_aim
    set result {}
    set corners [dict get $design corners]
    set name [worst $corners fall]
    set fall [dict get $corners $name fall]
    if {$fall > 0} {
        lappend result [format "the falling trip is positive (%+.2f mV at %s), so M_P is released with forward current" [expr {$fall * 1e3}] $name]
    }
    set edges [dict create]
    dict for {corner values} $corners {
        dict set edges $corner edge [expr {[dict get $values fall] + 3 * [dict get $values sigma_fall]}]
    }
    set name [worst $edges edge]
    set edge [dict get $edges $name edge]
    if {$edge > $fall_aim} {
        lappend result [format "the falling trip's mean + 3 sigma is %+.2f mV at %s, above the aim of %+.0f mV" [expr {$edge * 1e3}] $name [expr {$fall_aim * 1e3}]]
    }
    set name [worst $corners hysteresis]
    set hysteresis [dict get $corners $name hysteresis]
    if {$hysteresis > $hysteresis_aim} {
        lappend result [format "the hysteresis is %.2f mV at %s, above the aim of %.0f mV" [expr {$hysteresis * 1e3}] $name [expr {$hysteresis_aim * 1e3}]]
    }
    return $result
}

# Return the sizing file text
proc elver::comp::sizing_text {command inputs design} {
    variable ctat_segment
    variable nulling_segment
    variable pnp
    dict with design {}
    set tt [dict get $corners tt]
    set worst [dict get $corners [worst $corners iq] iq]
    set f [list elver::units::format]
    set lines [list "# elver-size comp sizing, generated by '$command', do not edit" "" \
        "# Design point" \
        "point vrect [{*}$f [dict get $inputs vrect]]" \
        "point trip [{*}$f [dict get $inputs trip]]" \
        "point hyst [{*}$f [dict get $inputs hyst]]" "" \
        "# Predicted at tt, 27 C, and the enabled current at the worst corner" \
        "point iq [{*}$f [dict get $tt iq]]" \
        "point iq_worst [{*}$f $worst]" \
        "point i0 [{*}$f $i0]" \
        "point ip2 [{*}$f [dict get $tt ip2]]" \
        "point ihyst [{*}$f [dict get $tt ihyst]]" \
        "point trip_rise [{*}$f [dict get $tt rise]]" \
        "point trip_fall [{*}$f [dict get $tt fall]]"]

    set groups {
        "Enable inverter" {ENP ENN}
        "CTAT reference" {MR MQ MPN MNB RCTAT QCTAT MIN1 MIN2 MM1 MM2 MTAIL CC RC}
        "Start-up" {MSU1 MSU2 MSU3 MSU4}
        "Disable switches" {MDPG MDNB MDG MDC}
        "Comparator core" {MP1 MP2 MB MPB MN2 MN1 MHY MH CK}
        "Gate driver" {I1P I1N I2P I2N I3P I3N}
    }
    set passive [dict create \
        RCTAT "w [Um [dict get $ctat_segment w]] l [Um [dict get $ctat_segment l]] n $segments" \
        RC "w [Um [dict get $nulling_segment w]] l [Um [dict get $nulling_segment l]] n $nulling" \
        QCTAT "a [{*}$f [dict get $pnp a]] p [{*}$f [dict get $pnp p]]" \
        CC "w 15u l 15u" \
        CK "w [Um [dict get $devices CK w]] l [Um [dict get $devices CK l]]"]
    foreach {title names} $groups {
        lappend lines "" "# $title"
        foreach name $names {
            if {[dict exists $passive $name]} {
                lappend lines "device $name [dict get $passive $name]"
                continue
            }
            set size [dict get $devices $name]
            lappend lines "device $name w [Um [dict get $size w]] l [Um [dict get $size l]] ng [dict get $size ng]"
        }
    }
    return "[join $lines \n]\n"
}

# Release current of the coil at each corner, the falling trip over R_P
proc elver::comp::release_currents {design tables switch vrect} {
    variable corners
    set table [dict get $tables p]
    foreach name [dict keys [dict get $design corners]] {
        lassign [dict get $corners $name] process temp
        set point [dict create corner $process temp $temp vgs $vrect vds 0 vsb 0 w [dict get $switch w]]
        set resistance [expr {1.0 / [elver::lut::value $table gds $point]}]
        dict set design corners $name release_coil [expr {[dict get $design corners $name fall] / $resistance}]
    }
    return $design
}

proc elver::comp::main {args} {
    set inputs [Inputs $args]
    set tables [Tables [dict get $inputs lut] [dict get $inputs pair_length]]
    set switch [Switch [dict get $inputs stage]]
    set mismatch [Mismatch]
    set design [design $inputs $tables $switch $mismatch]
    set design [release_currents $design $tables $switch [dict get $inputs vrect]]
    dict set design devices [dict merge [fixed_devices] [dict get $design devices]]

    puts "comp: tables in [dict get $inputs lut], pair L = [Um [dict get $inputs pair_length]]"
    puts [report $inputs $design $switch]
    foreach warning [warnings $design] {
        puts "comp: warning: $warning"
    }

    # Write the sizing, then the schematic and symbol from it
    set command [elver::cli::command_line comp $args {-o -xschem -jobs -lut -stage}]
    set text [sizing_text $command $inputs $design]
    set path [elver::cli::write_file [dict get $inputs o] $text]
    puts "comp: wrote $path"
    set sizing [elver::sizing::require [elver::sizing::read $path] [needs]]
    foreach written [elver::xschem::write $sizing [dict get $inputs xschem]] {
        puts "comp: wrote $written"
    }

    # Predict the turn-off delay at every corner
    set release [release_delays $inputs $design $tables $sizing]
    puts [release_report $release]
    dict set design release $release

    if {[dict get $inputs check]} {
        check $inputs $design $sizing
    }
}

# Capacitance of COMP at tt, from a small-signal run of the sized block
#
# The block is written flat, so that a source can hold COMP at a level and
# read its charging current. VSW sits at the falling trip, and COMP is held
# midway through its swing. Near the inverter's threshold the inverter's gain
# multiplies its gate-drain capacitance, and near the top MP1 enters triode,
# but the release crosses both quickly.
proc elver::comp::comp_capacitance {inputs sizing fall level} {
    set folder [elver::ngspice::folder comp_capacitance]
    set vrect [dict get $inputs vrect]
    set lines [Flat $sizing "COMP capacitance at tt"]
    lappend lines "Vrect VRECT 0 $vrect" "Ven EN 0 $vrect" "Vsw VSW 0 dc [expr {$vrect + $fall}]" \
        "Vtest COMP 0 dc $level ac 1" \
        ".nodeset v(PG)=0.9 v(NB)=0.7 v(X)=0.75 v(E)=0.75 v(G)=1.1 v(SU)=0.3 v(M)=1.0" \
        ".control" "set num_threads=1" "ac lin 1 1meg 1meg" \
        "let c_comp = -imag(i(vtest)) / (2 * pi * 1e6)" "print c_comp" ".endc" ".end"
    elver::cli::write_file [file join $folder comp.sp] "[join $lines \n]\n"
    set figures [elver::ngspice::values [elver::ngspice::run $folder comp.sp] c_comp $folder]
    set capacitance [dict get $figures c_comp]
    if {$capacitance <= 0} {
        elver::ngspice::run_error "COMP capacitance reads [elver::units::format $capacitance]F in run $folder"
    }
    return $capacitance
}

# Level of COMP at tt with VSW 10 mV above the falling trip and GATE asserted
proc elver::comp::comp_high {inputs sizing fall} {
    set folder [elver::ngspice::folder comp_high]
    set vrect [dict get $inputs vrect]
    set lines [Flat $sizing "COMP level at tt"]
    lappend lines "Vrect VRECT 0 $vrect" "Ven EN 0 $vrect" "Vsw VSW 0 dc [expr {$vrect + $fall + 10e-3}]" \
        ".nodeset v(PG)=0.9 v(NB)=0.7 v(X)=0.75 v(E)=0.75 v(G)=1.1 v(SU)=0.3 v(M)=0.65 v(COMP)=1.5 v(N1)=0 v(N2)=$vrect v(GATE)=0" \
        ".control" "set num_threads=1" "op" "let comp_high = v(COMP)" "let gate_low = v(GATE)" \
        "print comp_high gate_low" ".endc" ".end"
    elver::cli::write_file [file join $folder comp.sp] "[join $lines \n]\n"
    set figures [elver::ngspice::values [elver::ngspice::run $folder comp.sp] {comp_high gate_low} $folder]
    if {[dict get $figures gate_low] > $vrect / 2} {
        elver::ngspice::run_error "GATE is not asserted 10 mV above the falling trip in run $folder"
    }
    return [dict get $figures comp_high]
}

# Write the sized block flat, with VSS as ground
proc elver::comp::Flat {sizing title} {
    set lines [list "* $title"]
    lappend lines {*}[elver::kit::includes tt] ".temp 27" {*}[instance_lines $sizing {VSS 0}]
    return $lines
}

# Input threshold of the first driver inverter at one corner
proc elver::comp::inverter_threshold {tables point sizing vrect} {
    set width_n [elver::sizing::value $sizing I1N w]
    set width_p [elver::sizing::value $sizing I1P w]
    set low 0.0
    set high $vrect
    for {set step 0} {$step < 40} {incr step} {
        set middle [expr {($low + $high) / 2}]
        set pull_down [elver::lut::value [dict get $tables n] id [dict merge $point \
            [dict create vgs $middle vds [expr {$vrect / 2}] vsb 0 w $width_n]]]
        set pull_up [elver::lut::value [dict get $tables p] id [dict merge $point \
            [dict create vgs [expr {$vrect - $middle}] vds [expr {$vrect / 2}] vsb 0 w $width_p]]]
        if {$pull_down > $pull_up} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [expr {($low + $high) / 2}]
}

# Time for a ramp below the falling trip to pull COMP to the first inverter
#
# Past the trip, MP1's current falls as exp(-s t / (n U_T)) from the release
# current that MN1 sinks, so the net current into COMP rises toward the
# release current. The delay is when its integral has moved COMP from its
# high level down to the inverter's threshold.
proc elver::comp::release_time {charge current slope slope_voltage} {
    if {$charge <= 0} {
        return 0.0
    }
    set step 1e-10
    set time 0.0
    set moved 0.0
    for {set count 0} {$count < 200000} {incr count} {
        set time [expr {$time + $step}]
        set moved [expr {$moved + $step * $current * (1 - exp(-$slope * $time / $slope_voltage))}]
        if {$moved >= $charge} {
            return $time
        }
    }
    error "the release takes longer than [format %.3g [expr {$time * 1e9}]] ns"
}

# Predicted turn-off delay at every corner, for the release bench's 0.1 mV/ns
proc elver::comp::release_delays {inputs design tables sizing} {
    variable corners
    variable release_slope
    set vrect [dict get $inputs vrect]
    set tt [dict get $design corners tt]
    set high_tt [comp_high $inputs $sizing [dict get $tt fall]]
    set level [expr {($high_tt + [inverter_threshold $tables {corner tt temp 27} $sizing $vrect]) / 2}]
    set capacitance [comp_capacitance $inputs $sizing [dict get $tt fall] $level]
    set pair [dict get $tables pair]
    set width [dict get $design width]
    set result [dict create capacitance $capacitance]
    dict for {name values} [dict get $design corners] {
        lassign [dict get $corners $name] process temp
        set point [dict create corner $process temp $temp]
        set current [dict get $values irelease]
        set lookup [dict merge $point [dict create w $width id $current vds 0.9 vsb [expr {-[dict get $values fall]}]]]
        dict set lookup vgs [elver::lut::vgs $pair $lookup]
        set slope_voltage [expr {1.0 / [elver::lut::gm_id $pair $lookup]}]
        set threshold [inverter_threshold $tables $point $sizing $vrect]

        # Move COMP's high level of tt with VSW, which follows the falling trip
        set high [expr {$high_tt + [dict get $values fall] - [dict get $tt fall] - 4 * ([Thermal $temp] - [Thermal 27])}]
        set charge [expr {$capacitance * ($high - $threshold)}]
        dict set result $name [dict create threshold $threshold high $high delay \
            [release_time $charge $current $release_slope $slope_voltage]]
    }
    return $result
}

# Thermal voltage at a temperature in C
proc elver::comp::Thermal {temp} {
    return [expr {1.380649e-23 * ($temp + 273.15) / 1.602176634e-19}]
}

# Lay out the turn-off prediction
proc elver::comp::release_report {release} {
    set lines [list [format "comp: COMP capacitance %s at tt, turn-off delay for a 0.1 mV/ns ramp:" \
        [Show [dict get $release capacitance] F]]]
    dict for {name values} $release {
        if {$name eq "capacitance"} {
            continue
        }
        lappend lines [format "  %-8s COMP high %5.3f V  threshold %5.3f V  t_off %6.1f ns" $name \
            [dict get $values high] [dict get $values threshold] [expr {[dict get $values delay] * 1e9}]]
    }
    return [join $lines \n]
}

# Raise an error that the dispatcher reports with exit status 1
proc elver::comp::check_error {message} {
    return -code error -errorcode {ELVER CHECK} $message
}

# Judge a simulated rising trip against the prediction, both in mV
proc elver::comp::judge {predicted simulated} {
    variable check_tolerance
    foreach value [list $predicted $simulated] {
        if {![string is double -strict $value] || $value ne [string trim $value] || [string match -nocase *n* $value]} {
            error "trip '$value' is not a number"
        }
    }
    set off [expr {$simulated - $predicted}]
    return [dict create off $off pass [expr {abs($off) <= $check_tolerance}]]
}

# Simulate the trip bench on the schematic at tt and compare
proc elver::comp::check {inputs design sizing} {
    variable root
    set folder [elver::ngspice::folder comp_check]

    # Netlist the schematic that was just written
    set schematic [file join [dict get $inputs xschem] diode_comparator.sch]
    set netlist [file join $folder diode_comparator.spice]
    if {[catch {
        elver::xschem::netlist $schematic $netlist [file join $folder xschem.log]
        set channel [open $netlist r]
        set text [read $channel]
        close $channel
        elver::xschem::check $text $sizing
    } message]} {
        elver::ngspice::run_error "comp -check: $message"
    }

    # Run the trip bench with the receiver switch on GATE
    set bench [file join $root designs diode_comparator benches trip.sp]
    set switch [elver::stage::spice_params [dict get $inputs stage]]
    elver::cli::write_file [file join $folder trip.sp] [elver::ngspice::bench_deck $bench $netlist tt 27 "" [list $switch]]
    puts "comp -check: trip bench on the schematic at tt, 27 C"
    flush stdout
    set figures [elver::ngspice::values [elver::ngspice::run $folder trip.sp] {trip_rise_mv trip_fall_mv hysteresis_mv} $folder]

    set tt [dict get $design corners tt]
    set verdict [judge [expr {[dict get $tt rise] * 1e3}] [dict get $figures trip_rise_mv]]
    foreach {name predicted simulated} [list \
        "rising trip" [dict get $tt rise] [dict get $figures trip_rise_mv] \
        "falling trip" [dict get $tt fall] [dict get $figures trip_fall_mv] \
        hysteresis [dict get $tt hysteresis] [dict get $figures hysteresis_mv]] {
        puts [format "comp -check: %-12s predicted %7.2f mV, simulated %7.2f mV, %+6.2f mV" \
            $name [expr {$predicted * 1e3}] $simulated [expr {$simulated - $predicted * 1e3}]]
    }
    if {![dict get $verdict pass]} {
        check_error [format "comp -check failed: the simulated rising trip is %+.2f mV from the prediction, more than 10 mV" [dict get $verdict off]]
    }

    # Run the release bench and compare the turn-off delay
    set bench [file join $root designs diode_comparator benches release.sp]
    elver::cli::write_file [file join $folder release.sp] [elver::ngspice::bench_deck $bench $netlist tt 27 "" [list $switch]]
    puts "comp -check: release bench on the schematic at tt, 27 C"
    flush stdout
    set figures [elver::ngspice::values [elver::ngspice::run $folder release.sp] delay_off_ns $folder]
    set predicted [expr {[dict get $design release tt delay] * 1e9}]
    set verdict [judge_release $predicted [dict get $figures delay_off_ns]]
    puts [format "comp -check: turn-off     predicted %7.1f ns, simulated %7.1f ns, %+5.1f%%" \
        $predicted [dict get $figures delay_off_ns] [expr {[dict get $verdict off] * 100}]]
    if {![dict get $verdict pass]} {
        check_error [format "comp -check failed: the predicted turn-off delay is %+.1f%% from the simulated one, more than 30%%" [expr {[dict get $verdict off] * 100}]]
    }
    puts "comp -check: pass"
}

# Judge a predicted turn-off delay against the simulated one, both in ns
proc elver::comp::judge_release {predicted simulated} {
    variable release_tolerance
    foreach value [list $predicted $simulated] {
        if {![string is double -strict $value] || [string match -nocase *n* $value] || $value <= 0} {
            error "turn-off delay '$value' is not a positive number"
        }
    }
    set off [expr {($predicted - $simulated) / $simulated}]
    return [dict create off $off pass [expr {abs($off) <= $release_tolerance}]]
}
