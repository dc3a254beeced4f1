* Wake stand-in, rising trip 10.05 mV until EN has been high for 1200 ns, then 20.05 mV
.subckt diode_comparator VRECT VSW EN GATE VSS
* delay EN on a matched line, which is a plain wire at DC
Tsettle EN VSS READY VSS z0=1k td=1200n
Rsettle READY VSS 1k
Bgate GATE VSS v = v(VRECT, VSS) * 0.5 * (1 - tanh((v(VSW, VRECT) - 10.05e-3 - (v(READY, VSS) > 0.9 ? 10e-3 : 0)) / 1e-5))
.ends
