* diode comparator supply bench
Vrect vrect 0 {vdd}
Ven en 0 {vdd}
Vsw vsw 0 {vdd}
Xdut vrect vsw en gate 0 diode_comparator

* Guide every operating point to the biased state of the CTAT reference, and
* start it with gmin stepping. Without both, a few mismatch samples of the
* extracted netlist at the cold corners converged to nonphysical points
* (X near 300 V, GATE near 6 V) in the trip bench.
.nodeset v(xdut.pg)=0.9 v(xdut.nb)=0.7 v(xdut.x)=0.75 v(xdut.e)=0.75 v(xdut.g)=1.1 v(xdut.su)=0.3
.option noopiter
Xswitch vsw gate vrect vrect sg13_hv_pmos w={switch_p_w} l={switch_p_l} ng={switch_p_ng}
.options abstol=1e-15

.control
set num_threads=1

* find VRECT
op
let supply = v(vrect)
set vdd = "$&supply"

* enabled, VSW 100 mV below and above VRECT
alter Vsw dc = $vdd - 0.1
op
let current = -i(Vrect) - i(Vsw)
set below = "$&current"
alter Vsw dc = $vdd + 0.1
op
let current = -i(Vrect) - i(Vsw)
set above = "$&current"

* disabled, VSW at ground and at VRECT
alter Ven dc = 0
alter Vsw dc = 0
op
let current = -i(Vrect) - i(Vsw)
set grounded = "$&current"
alter Vsw dc = $vdd
op
let current = -i(Vrect) - i(Vsw)
set raised = "$&current"

* report the larger of each pair
let iq_enabled_ua = $below * 1e6
if $above gt $below
  let iq_enabled_ua = $above * 1e6
end
let iq_disabled_na = $grounded * 1e9
if $raised gt $grounded
  let iq_disabled_na = $raised * 1e9
end
print iq_enabled_ua
print iq_disabled_na
.endc
.end
