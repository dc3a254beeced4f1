* Garbled stand-in, the GATE source has an unbalanced expression
.subckt diode_comparator VRECT VSW EN GATE VSS
Bgate GATE VSS v = v(VRECT, VSS) * (1 - tanh((v(VSW, VRECT) - 20e-3) / 1e-6)
.ends
