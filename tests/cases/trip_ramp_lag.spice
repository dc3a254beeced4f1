* Trip stand-in with a 2 us input lag, rising trip 20.05 mV and falling trip -10.05 mV at DC
.subckt diode_comparator VRECT VSW EN GATE VSS
* lag the input by 2 Mohm and 1 pF
Bsense SENSE VSS v = v(VSW, VRECT)
Rlag SENSE LAGGED 2meg
Clag LAGGED VSS 1p

* hold the state on ASSERTED, so a zero first guess starts released
Bstate ASSERTED VSS v = 0.5 * (1 + tanh((v(LAGGED, VSS) - 20.05e-3 + 30.1e-3 * v(ASSERTED, VSS)) / 1e-6))
Bgate GATE VSS v = v(VRECT, VSS) * (1 - v(ASSERTED, VSS))
.ends
