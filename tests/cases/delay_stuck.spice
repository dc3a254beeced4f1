* Delay stand-in, GATE never falls
.subckt diode_comparator VRECT VSW EN GATE VSS
Bgate GATE VSS v = v(VRECT, VSS)
.ends
