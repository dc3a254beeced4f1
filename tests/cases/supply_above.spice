* Supply stand-in, larger current enabled at VSW above VRECT and disabled at VSW raised
.subckt diode_comparator VRECT VSW EN GATE VSS
* tie GATE to VRECT, so the switch currents cancel in the bench sum
Rgate VRECT GATE 1

Rleak VRECT VSS 36meg
Benabled VSW VSS i = v(EN, VSS) > 0.9 ? 1.95e-6 + 10e-6 * v(VSW, VRECT) : 0
Bdisabled VSW VSS i = v(EN, VSS) < 0.9 ? 20e-9 * v(VSW, VSS) / v(VRECT, VSS) : 0
.ends
