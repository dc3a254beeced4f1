* Supply stand-in, larger current enabled at VSW below VRECT and disabled at VSW grounded
.subckt diode_comparator VRECT VSW EN GATE VSS
* tie GATE to VRECT, so the switch currents cancel in the bench sum
Rgate VRECT GATE 1

Rleak VRECT VSS 36meg
Benabled VRECT VSS i = v(EN, VSS) > 0.9 ? 1.95e-6 + 10e-6 * v(VRECT, VSW) : 0
Bdisabled VRECT VSS i = v(EN, VSS) < 0.9 ? 20e-9 * (1 - v(VSW, VSS) / v(VRECT, VSS)) : 0
.ends
