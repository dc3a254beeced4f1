* Enable-charge stand-in, 5.1 pC drawn from VRECT when EN rises, rising trip 20.05 mV once EN is high
.subckt diode_comparator VRECT VSW EN GATE VSS
* charge 2.833333 pF to VRECT through 100 kohm while EN is high, so one enable draws 5.1 pC
Bcharge VRECT STORE i = (v(EN, VSS) > 0.9 ? 10u : 0) * v(VRECT, STORE)
Cstore STORE VSS 2.833333p
Rleak STORE VSS 1e15
Bgate GATE VSS v = v(VRECT, VSS) * 0.5 * (1 - tanh((v(VSW, VRECT) - 20.05e-3) / 1e-5))
.ends
