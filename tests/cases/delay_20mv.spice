* Delay stand-in, GATE falls when VSW is 20 mV above VRECT
.subckt diode_comparator VRECT VSW EN GATE VSS
Bgate GATE VSS v = v(VRECT, VSS) * 0.5 * (1 - tanh((v(VSW, VRECT) - 20e-3) / 1e-3))
.ends
