* diode comparator turn-on delay bench
Vrect vrect 0 {vdd}
Ven en 0 {vdd}
Vdelta vsw vrect pwl(0 -0.3 10n -0.3 16n 0.3 100n 0.3)
Xdut vrect vsw en gate 0 diode_comparator

* Guide every operating point to the biased state of the CTAT reference, and
* start it with gmin stepping. Without both, a few mismatch samples of the
* extracted netlist at the cold corners converged to nonphysical points
* (X near 300 V, GATE near 6 V) in the trip bench.
.nodeset v(xdut.pg)=0.9 v(xdut.nb)=0.7 v(xdut.x)=0.75 v(xdut.e)=0.75 v(xdut.g)=1.1 v(xdut.su)=0.3
.option noopiter
Xswitch vsw gate vrect vrect sg13_hv_pmos w={switch_p_w} l={switch_p_l} ng={switch_p_ng}

.control
set num_threads=1
tran 50p 80n
let delta = v(vsw) - v(vrect)
let half = v(vrect)[0] / 2
meas tran crossing when delta=0 rise=1
meas tran falling when v(gate)=$&half fall=1
let delay_on_ns = (falling - crossing) * 1e9
print delay_on_ns
.endc
.end
