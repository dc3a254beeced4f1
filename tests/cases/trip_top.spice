* Trip stand-in, rising trip 79.05 mV and falling trip 78.95 mV
.subckt diode_comparator VRECT VSW EN GATE VSS
* hold the state on ASSERTED, so a zero first guess starts released
Bstate ASSERTED VSS v = 0.5 * (1 + tanh((v(VSW, VRECT) - 79.05e-3 + 0.1e-3 * v(ASSERTED, VSS)) / 1e-6))
Bgate GATE VSS v = v(VRECT, VSS) * (1 - v(ASSERTED, VSS))
.ends
