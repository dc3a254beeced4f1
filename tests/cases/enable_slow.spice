* Enable-charge stand-in that draws nothing for 2 us after EN rises and then a steady 1 uA, rising trip 20.05 mV
.subckt diode_comparator VRECT VSW EN GATE VSS
* delay EN on a matched line, which is a plain wire at DC
Tsettle EN VSS READY VSS z0=1k td=2u
Rsettle READY VSS 1k
Bsteady VRECT VSS i = 1u * v(READY, VSS) / v(VRECT, VSS)
Bgate GATE VSS v = v(VRECT, VSS) * 0.5 * (1 - tanh((v(VSW, VRECT) - 20.05e-3) / 1e-5))
.ends
