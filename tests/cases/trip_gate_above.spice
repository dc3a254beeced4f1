* Trip stand-in, GATE driven above VRECT
.subckt diode_comparator VRECT VSW EN GATE VSS
Bgate GATE VSS v = v(VRECT, VSS) + 1
.ends
