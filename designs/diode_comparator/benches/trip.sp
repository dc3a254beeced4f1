* diode comparator trip bench
Vrect vrect 0 {vdd}
Ven en 0 {vdd}
Xdut vrect vsw en gate 0 diode_comparator

* Guide the operating point to the biased state of the CTAT reference.
* Without it, three mismatch samples of the extracted netlist at fs, -40 C
* converged to nonphysical points (X at 185 V, GATE at 4 V).
.nodeset v(xdut.pg)=0.9 v(xdut.nb)=0.7 v(xdut.x)=0.75 v(xdut.e)=0.75 v(xdut.g)=1.1 v(xdut.su)=0.3
Xswitch vsw gate vrect vrect sg13_hv_pmos w=815u l=0.45u ng=80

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
print trip_rise_mv
set rise_mv = "$&trip_rise_mv"

* sweep downward from the asserted state in 1 mV steps
* A block that never releases reads the sweep's lower end, so the
* hysteresis printed is then a bound and not a measure.
alter Vorigin dc = 0.08
alter Vsign dc = -1
alter Vknee dc = 1000
dc Vstep 0 160 1
let half = v(vrect)[0] / 2
let released = v(gate) gt half
let fall_at = (v(vsw) - v(vrect)) * released - 0.08 * (1 - released)
let coarse = vecmax(fall_at)
set fall_coarse = "$&coarse"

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

print trip_fall_mv
print hysteresis_mv
.endc
.end
