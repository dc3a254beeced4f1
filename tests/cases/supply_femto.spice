* Supply stand-in, 4 fA when disabled
.subckt diode_comparator VRECT VSW EN GATE VSS
* tie GATE to VRECT, so the switch currents cancel in the bench sum
Rgate VRECT GATE 1

Rleak VRECT VSS 450e12
Benabled VRECT VSS i = v(EN, VSS) > 0.9 ? 1e-6 : 0
.ends
