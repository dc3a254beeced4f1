* Wake stand-in, GATE held high until EN has been high for 600 ns, then a rising trip of 20.05 mV
.subckt diode_comparator VRECT VSW EN GATE VSS
* delay EN on a matched line, which is a plain wire at DC
Tsettle EN VSS READY VSS z0=1k td=600n
Rsettle READY VSS 1k
Bgate GATE VSS v = v(VRECT, VSS) * (1 - (v(READY, VSS) > 0.9 ? 1 : 0) * 0.5 * (1 + tanh((v(VSW, VRECT) - 20.05e-3) / 1e-5)))
.ends
