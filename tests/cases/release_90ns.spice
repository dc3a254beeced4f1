* Release stand-in, falling trip -5.05 mV, GATE rises 90 ns after it
.subckt diode_comparator VRECT VSW EN GATE VSS
* hold the state on ASSERTED, so a zero first guess starts released
Bstate DRIVE VSS v = 0.5 * (1 + tanh((v(VSW, VRECT) - 20.05e-3 + 25.1e-3 * v(ASSERTED, VSS)) / 1e-6))
* settle the state in 0.1 ns, so that the transient can follow the flip
Rstate DRIVE ASSERTED 100
Cstate ASSERTED VSS 1p
* delay the released state on a matched line, which is a plain wire at DC
Bline LINE VSS v = 1 - v(ASSERTED, VSS)
Trelease LINE VSS RELEASED VSS z0=1k td=90n
Rrelease RELEASED VSS 1k
Bgate GATE VSS v = v(VRECT, VSS) * v(RELEASED, VSS)
.ends
