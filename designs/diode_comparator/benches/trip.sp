* diode comparator trip bench
Vrect vrect 0 {vdd}
Ven en 0 {vdd}
Xdut vrect vsw en gate 0 diode_comparator
Xswitch vsw gate vrect vrect sg13_hv_pmos w={switch_p_w} l={switch_p_l} ng={switch_p_ng}

* Guide every operating point to the biased state of the CTAT reference, and
* start it with gmin stepping. Without both, a few mismatch samples of the
* extracted netlist at the cold corners converged to nonphysical points
* (X near 300 V, GATE near 6 V).
.nodeset v(xdut.pg)=0.9 v(xdut.nb)=0.7 v(xdut.x)=0.75 v(xdut.e)=0.75 v(xdut.g)=1.1 v(xdut.su)=0.3

* Guide the mirror input M and COMP as well. Without them, four mismatch
* samples of the block sized by comp (at ss, sf and ff, -40 C) started the
* upward walk from a nonphysical point.
.nodeset v(xdut.m)=1.0 v(xdut.comp)=0
.option noopiter

* Allow 200 Newton steps at each DC sweep point before ngspice falls back to
* stepping from scratch. With the default 50, one mismatch sample of the
* extracted block at ff, -40 C left the walk for a nonphysical point.
.option itl2=200

* map the sweep index to VSW - VRECT, 1 mV steps up to the knee and 0.1 mV steps after it
Vstep step 0 dc 0
Vorigin origin 0 dc -0.08
Vsign sign 0 dc 1
Vknee knee 0 dc 1000
Vstart start 0 dc 0
Bdelta vsw vrect v = v(step) <= v(knee) ? v(origin) + v(sign) * v(step) * 1m : v(start) + v(sign) * (v(step) - v(knee)) * 0.1m

.control
set num_threads=1

* sweep upward in 1 mV steps, first asserted step bounds the rising trip
dc Vstep 0 160 1
let half = v(vrect)[0] / 2
let asserted = v(gate) lt half
let rise_at = (v(vsw) - v(vrect)) * asserted + 0.0801 * (1 - asserted)
let coarse = vecmin(rise_at)
set rise_coarse = "$&coarse"
if vecmax(v(gate)) gt v(vrect)[0] + 0.3 or vecmin(v(gate)) lt -0.3
  echo "Error: GATE outside the supply in the upward 1 mV sweep"
  quit 1
end

* sweep upward again, in 0.1 mV steps over the last three millivolts
let knee = floor((coarse + 0.08) / 1m + 0.5) - 3
if knee lt 0
  let knee = 0
end
let start = -0.08 + knee * 1m
let last = knee + 31
alter Vknee dc = $&knee
alter Vstart dc = $&start
dc Vstep 0 $&last 1
let half = v(vrect)[0] / 2
let asserted = v(gate) lt half
let rise_at = (v(vsw) - v(vrect)) * asserted + $rise_coarse * (1 - asserted)
let trip_rise_mv = vecmin(rise_at) * 1000
if vecmax(v(gate)) gt v(vrect)[0] + 0.3 or vecmin(v(gate)) lt -0.3
  echo "Error: GATE outside the supply in the upward 0.1 mV sweep"
  quit 1
end
print trip_rise_mv
set rise_mv = "$&trip_rise_mv"

* sweep downward from the asserted state in 1 mV steps
alter Vorigin dc = 0.08
alter Vsign dc = -1
alter Vknee dc = 1000
dc Vstep 0 160 1
let half = v(vrect)[0] / 2
let released = v(gate) gt half
let fall_at = (v(vsw) - v(vrect)) * released - 0.08 * (1 - released)
let coarse = vecmax(fall_at)
let release_seen = vecmax(released)
set fall_coarse = "$&coarse"
if vecmax(v(gate)) gt v(vrect)[0] + 0.3 or vecmin(v(gate)) lt -0.3
  echo "Error: GATE outside the supply in the downward 1 mV sweep"
  quit 1
end

* A block that never releases has no falling trip. It prints the sweep's
* upper end as its falling trip, so that the falling-trip rows fail, and the
* rising trip minus the sweep's lower end as a bound on the hysteresis.
if release_seen lt 0.5
  let trip_fall_mv = 80
  let hysteresis_mv = $rise_mv + 80
  print trip_fall_mv
  print hysteresis_mv
  quit
end

* sweep downward again, in 0.1 mV steps over the last three millivolts
let knee = floor((0.08 - coarse) / 1m + 0.5) - 3
if knee lt 0
  let knee = 0
end
let start = 0.08 - knee * 1m
let last = knee + 31
alter Vknee dc = $&knee
alter Vstart dc = $&start
dc Vstep 0 $&last 1
let half = v(vrect)[0] / 2
let released = v(gate) gt half
let fall_at = (v(vsw) - v(vrect)) * released + $fall_coarse * (1 - released)
let trip_fall_mv = vecmax(fall_at) * 1000
let hysteresis_mv = $rise_mv - trip_fall_mv
if vecmax(v(gate)) gt v(vrect)[0] + 0.3 or vecmin(v(gate)) lt -0.3
  echo "Error: GATE outside the supply in the downward 0.1 mV sweep"
  quit 1
end

print trip_fall_mv
print hysteresis_mv
.endc
.end
