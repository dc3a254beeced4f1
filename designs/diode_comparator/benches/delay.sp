* diode comparator turn-on delay bench
Vrect vrect 0 {vdd}
Ven en 0 {vdd}
Vdelta vsw vrect pwl(0 -0.3 10n -0.3 16n 0.3 100n 0.3)
Xdut vrect vsw en gate 0 diode_comparator

* Guide the operating point to the biased state of the CTAT reference.
* Without it, three mismatch samples of the extracted netlist at fs, -40 C
* converged to nonphysical points (X at 185 V, GATE at 4 V).
.nodeset v(xdut.pg)=0.9 v(xdut.nb)=0.7 v(xdut.x)=0.75 v(xdut.e)=0.75 v(xdut.g)=1.1 v(xdut.su)=0.3
Xswitch vsw gate vrect vrect sg13_hv_pmos w=815u l=0.45u ng=80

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
