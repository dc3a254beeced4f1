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
    set lines [list ".subckt $cell $ports"]
    foreach {name model pins params} [instances $sizing] {
        set words [list $name {*}$pins $model]
        foreach {key value} $params {
            lappend words $key=$value
        }
        lappend lines [join $words " "]
    }
    lappend lines ".ends $cell"
    return [join $lines \n]\n
}
