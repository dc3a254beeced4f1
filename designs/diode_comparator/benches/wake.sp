* diode comparator wake bench
Vrect vrect 0 {vdd}
Ven en 0 pwl(0 {vdd} 1n {vdd})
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

* map the sweep index to VSW - VRECT, upward from -80 mV, plus the transient step
Vstep step 0 dc 0
Vorigin origin 0 dc -0.08
Vsign sign 0 dc 1
Vknee knee 0 dc 1000
Vstart start 0 dc 0
Vjump jump 0 pwl(0 0 1n 0)
Bdelta vsw vrect v = (v(step) <= v(knee) ? v(origin) + v(sign) * v(step) * 1m : v(start) + v(sign) * (v(step) - v(knee)) * 0.1m) + v(jump)

.control
set num_threads=1

* sweep upward in 1 mV steps, first asserted step bounds the rising trip
dc Vstep 0 160 1
let supply = v(vrect)[0]
set vdd = "$&supply"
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
let trip_rise = vecmin(rise_at)
let wake_trip_mv = trip_rise * 1000
set rise = "$&trip_rise"
if vecmax(v(gate)) gt v(vrect)[0] + 0.3 or vecmin(v(gate)) lt -0.3
  echo "Error: GATE outside the supply in the upward 0.1 mV sweep"
  quit 1
end
print wake_trip_mv

* A block that never asserts in the sweep cannot wake. It prints the top of
* the delay range, so that the row fails.
if trip_rise gt 0.08
  echo "note: GATE never asserted in the upward sweep"
  let wake_ns = 8000
  print wake_ns
  quit
end

* hold the sweep at zero, so that VSW - VRECT follows the step alone
alter Vorigin dc = 0
alter Vknee dc = 1000
alter Vstep dc = 0

* Measure the charge that one enable draws from VRECT beyond the steady
* current, with VSW held 80 mV below VRECT. EN rises at 10 ns, and the
* steady current is the mean of the last microsecond of 8 us. Only current
* above the steady one counts, because a block that starts slowly would
* otherwise be credited with what it did not draw. A current that still
* moves by more than 1% between the last two microseconds has not settled,
* so the bench prints 1000 pC, which fails the row.
alter @Ven[pwl] = [ 0 0 10n 0 11n $vdd ]
alter @Vjump[pwl] = [ 0 -0.08 1n -0.08 ]
tran 2n 8010n
let supply = -i(vrect)
meas tran steady avg supply from=7010n to=8010n
meas tran before avg supply from=6010n to=7010n
let above = (supply - steady) * (supply gt steady) * (time gt 10n)
meas tran excess integ above from=10n to=8010n
let enable_charge_pc = excess * 1e12
if abs(before - steady) gt 0.01 * abs(steady) + 1e-12
  echo "note: the supply current has not settled 8 us after EN rose"
  let enable_charge_pc = 1000
end
print enable_charge_pc
destroy

* Test the top of the range, 8 us, and then halve the bracket nine times,
* down to 15.6 ns. The bisection assumes that a block woken at one delay is
* woken at every longer one, that is, the bias settles without an overshoot
* that takes the trip back out of the 5 mV band or the response past 60 ns.
set low = 0
set high = 8000
set delay = 8000
repeat 10

  * Start disabled, raise EN at 10 ns in 1 ns, and step VSW up from -80 mV
  * in 1 ns after the delay. GATE must fall within 60 ns for the step to
  * 5 mV above the trip and must not for the step to 5 mV below it. A GATE
  * that the start-up itself pulls low in the window counts as fallen, so it
  * fails the step below. The step below is skipped once the step above has
  * failed.
  set woken = 1
  foreach offset 5m -5m
    if $woken
      let level = $rise + $offset
      let begin = 10n + $delay * 1n
      let edge = begin + 1n
      let finish = begin + 60n
      set begin = "$&begin"
      set finish = "$&finish"
      alter @Ven[pwl] = [ 0 0 10n 0 11n $vdd ]
      alter @Vjump[pwl] = [ 0 -0.08 $&begin -0.08 $&edge $&level ]
      tran 1n $finish 0 2n
      let half = v(vrect)[0] / 2
      let lowest = vecmin(v(gate) + 10 * (time lt $begin))
      let fired = lowest lt half
      if $offset gt 0
        let outcome = fired
      else
        let outcome = 1 - fired
      end
      set woken = "$&outcome"
      destroy
    end
  end
  echo "note: delay $delay ns, woken $woken"

  * narrow the bracket, or stop at a top that never wakes
  if $woken
    set high = "$delay"
  else
    set low = "$delay"
  end
  if $low gt 7999
    echo "note: not woken at the top of the delay range"
    let wake_ns = 8000
    print wake_ns
    quit
  end
  let middle = ($low + $high) / 2
  set delay = "$&middle"
end

let wake_ns = $high
print wake_ns
.endc
.end
