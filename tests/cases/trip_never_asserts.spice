* Trip stand-in, rising trip 90 mV, above the sweep
.subckt diode_comparator VRECT VSW EN GATE VSS
* hold the state on ASSERTED, so a zero first guess starts released
Bstate ASSERTED VSS v = 0.5 * (1 + tanh((v(VSW, VRECT) - 90e-3 + 5e-3 * v(ASSERTED, VSS)) / 1e-6))
Bgate GATE VSS v = v(VRECT, VSS) * (1 - v(ASSERTED, VSS))
.ends
