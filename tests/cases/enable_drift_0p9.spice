* Enable-charge stand-in whose current still rises 0.9% from the sixth to the eighth microsecond after EN, rising trip 20.05 mV
.subckt diode_comparator VRECT VSW EN GATE VSS
Bdrift VRECT VSS i = (v(EN, VSS) > 0.9 ? 1u * (1 + 0.009633 * time / 1e-6) : 0)
Bgate GATE VSS v = v(VRECT, VSS) * 0.5 * (1 - tanh((v(VSW, VRECT) - 20.05e-3) / 1e-5))
.ends
