* diode comparator release bench
Vrect vrect 0 {vdd}
Ven en 0 {vdd}
Xdut vrect vsw en gate 0 diode_comparator
Xswitch vsw gate vrect vrect sg13_hv_pmos w={switch_p_w} l={switch_p_l} ng={switch_p_ng}

* Guide every operating point to the biased state of the CTAT reference, and
* start it with gmin stepping. Without both, a few mismatch samples of the
* extracted netlist at the cold corners converged to nonphysical points
* (X near 300 V, GATE near 6 V) in the trip bench.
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

* map the sweep index to VSW - VRECT, downward from +80 mV, plus the transient ramp
Vstep step 0 dc 0
Vorigin origin 0 dc 0.08
Vsign sign 0 dc -1
Vknee knee 0 dc 1000
Vstart start 0 dc 0
Vramp ramp 0 pwl(0 0 1n 0)
Bdelta vsw vrect v = (v(step) <= v(knee) ? v(origin) + v(sign) * v(step) * 1m : v(start) + v(sign) * (v(step) - v(knee)) * 0.1m) + v(ramp)

.control
set num_threads=1

* sweep downward from the asserted state in 1 mV steps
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

* A block that never releases has no falling trip to start the ramp from.
* It prints the transient window as its delay, so that the row fails.
if release_seen lt 0.5
  echo "note: GATE never released in the downward sweep"
  let delay_off_ns = 2000
  print delay_off_ns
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
let trip_fall = vecmax(fall_at)
let release_trip_mv = trip_fall * 1000
set fall = "$&trip_fall"
if vecmax(v(gate)) gt v(vrect)[0] + 0.3 or vecmin(v(gate)) lt -0.3
  echo "Error: GATE outside the supply in the downward 0.1 mV sweep"
  quit 1
end
print release_trip_mv

* hold the sweep at zero, so that VSW - VRECT follows the ramp alone
alter Vorigin dc = 0
alter Vknee dc = 1000
alter Vstep dc = 0

* Start asserted at +80 mV, come down to 10 mV above the falling trip in
* 100 ns and hold there for 400 ns, so that the core settles before the
* 0.1 mV/ns ramp. The ramp passes the trip at 600 ns and runs on for the
* 2 us window, long enough to read a slow release instead of a bound. The trip is taken at the last asserted step of the sweep,
* 0.1 mV above the trip as read, so that the delay is an upper bound within
* 1 ns and an instant release never reads negative.
let top = $fall + 10.1m
let bottom = $fall - 199.9m
alter @Vramp[pwl] = [ 0 0.08 100n $&top 500n $&top 2600n $&bottom ]
tran 1n 2600n

* A GATE that was never asserted, or never rises, reads the window as its delay
let half = v(vrect)[0] / 2
if v(gate)[0] gt half
  echo "note: GATE not asserted at the start of the ramp"
  let delay_off_ns = 2000
  print delay_off_ns
  quit
end
if vecmax(v(gate)) lt half
  echo "note: GATE did not rise within 2 us of the falling trip"
  let delay_off_ns = 2000
  print delay_off_ns
  quit
end

* time the release from the crossing
meas tran released when v(gate)=$&half rise=1
let delay_off_ns = (released - 600n) * 1e9
print delay_off_ns
.endc
.end
