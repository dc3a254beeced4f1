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

* Distance walked after i sweep points: c steps of 4 mV, m of 1 mV, f of
* 0.1 mV, then 4 mV steps again. Every max takes 0 first, because the first
* Newton step starts from all nodes at 0, where each max is a tie, and
* ngspice takes the slope of the first argument there. With the other order
* that step saw the whole walk, and a block that is bistable at -80 mV
* started asserted.
.func walk(i, c, m, f) {4m * min(i, c) + 1m * min(max(0, i - c), m) + 0.1m * min(max(0, i - c - m), f) + 4m * max(0, i - c - m - f)}

* Walk VSW - VRECT up from -80 mV to +80 mV or past it, then down from
* +80 mV, in one DC sweep. The upward walk ends at index turn. Walking both
* ways in one sweep spares an operating point at +80 mV, which needed gmin
* stepping from scratch and at tt about 340 Newton steps, as many as the
* whole walk down in 1 mV steps.
Vstep step 0 dc 0
Vturn turn 0 dc 40
Vup_coarse up_coarse 0 dc 1000
Vup_mid up_mid 0 dc 0
Vup_fine up_fine 0 dc 0
Vdown_coarse down_coarse 0 dc 1000
Vdown_mid down_mid 0 dc 0
Vdown_fine down_fine 0 dc 0
Bdelta vsw vrect v = v(step) < v(turn) + 0.5 ? walk(v(step), v(up_coarse), v(up_mid), v(up_fine)) - 0.08 : 0.08 - walk(v(step) - v(turn) - 1, v(down_coarse), v(down_mid), v(down_fine))

.control
set num_threads=1

* Bracket both trips within 4 mV. Positions are in mV along each walk, the
* upward one from -80 mV and the downward one from +80 mV.
dc Vstep 0 81 1
set turn = 40

* Walk again in 1 mV steps where the 4 mV walk left the supply. At a flip
* the 4 mV step is too large for Newton, and one mismatch sample of the
* extracted block at sf, -40 C fell back to stepping from scratch and
* reached GATE at 4.2 V.
if vecmax(v(gate)) gt v(vrect)[0] + 0.3 or vecmin(v(gate)) lt -0.3
  alter Vup_coarse dc = 0
  alter Vup_mid dc = 1000
  alter Vdown_coarse dc = 0
  alter Vdown_mid dc = 1000
  alter Vturn dc = 160
  set turn = 160
  dc Vstep 0 321 1
  if vecmax(v(gate)) gt v(vrect)[0] + 0.3 or vecmin(v(gate)) lt -0.3
    echo "Error: GATE outside the supply in the 4 mV and the 1 mV walk"
    quit 1
  end
end
let upward = v(step) lt $turn + 0.5
let asserted = v(gate) lt v(vrect)[0] / 2
let flip_up = asserted * upward
let flip_down = (1 - asserted) * (1 - upward)
let delta = (v(vsw) - v(vrect)) * 1000
let up_at = floor(vecmin((delta + 80) * flip_up + 1000 * (1 - flip_up)) + 0.5)
let down_at = floor(vecmin((80 - delta) * flip_down + 1000 * (1 - flip_down)) + 0.5)
set up_at = "$&up_at"
set down_at = "$&down_at"

* A block that never asserts reads one step past the sweep end, and its
* upward walk stays at 4 mV steps. One that never releases prints the
* sweep's upper end as its falling trip, so that the falling-trip rows fail,
* and the rising trip minus the sweep's lower end as a bound on the
* hysteresis. Its downward walk is left out.
set up_open = 1
set down_open = 1
if $up_at gt 500
  set up_open = 0
  set up_at = 160
end
if $down_at gt 500
  set down_open = 0
  set down_at = 0
end

* Read each trip with 0.1 mV steps from 6 mV below its 4 mV reading, reached
* by at least 6 mV of 1 mV steps. An approach in 4 mV steps to 4 mV before
* the trip reads some falling trips of the extracted block 0.2 mV away from a
* plain 0.1 mV sweep. A window that ends short of its trip widens by 3 mV.
* Where the walk flips before its window, the window moves 6 mV down and the
* walk leaves the origin in 1 mV steps, and so do both walks where GATE leaves
* the supply.
let up_start = ($up_at - 6) * ($up_at gt 6)
let down_start = ($down_at - 6) * ($down_at gt 6)
set up_start = "$&up_start"
set down_start = "$&down_start"
let up_coarse = floor(($up_start - 6) / 4)
let down_coarse = floor(($down_start - 6) / 4)
let up_coarse = up_coarse * (up_coarse gt 0) + 1000 * (1 - $up_open)
let down_coarse = down_coarse * (down_coarse gt 0) + 1000 * (1 - $down_open)
set up_coarse = "$&up_coarse"
set down_coarse = "$&down_coarse"
set up_fine = 61
set down_fine = 61
set tries = 0
set done = 0
while $done = 0

  * lay out both walks
  let up_mid = ($up_start - 4 * $up_coarse) * $up_open
  let down_mid = ($down_start - 4 * $down_coarse) * $down_open
  let up_steps = $up_fine * $up_open
  let down_steps = $down_fine * $down_open
  let up_reach = 4 * $up_coarse + up_mid + 0.1 * up_steps
  let turn = $up_coarse + up_mid + up_steps + ceil((160 - up_reach) / 4) * (up_reach lt 160)
  let turn = turn * $up_open + 40 * (1 - $up_open)
  let last = turn + 1 + $down_coarse + down_mid + down_steps
  let last = last * $down_open + turn * (1 - $down_open)
  alter Vup_coarse dc = $up_coarse
  alter Vup_mid dc = $&up_mid
  alter Vup_fine dc = $&up_steps
  alter Vdown_coarse dc = $down_coarse
  alter Vdown_mid dc = $&down_mid
  alter Vdown_fine dc = $&down_steps
  alter Vturn dc = $&turn
  set turn = "$&turn"

  * walk and read the first flip of each way
  dc Vstep 0 $&last 1
  let upward = v(step) lt $turn + 0.5
  let asserted = v(gate) lt v(vrect)[0] / 2
  let flip_up = asserted * upward
  let flip_down = (1 - asserted) * (1 - upward)
  let delta = (v(vsw) - v(vrect)) * 1000
  let rise = vecmin(delta * flip_up + 1000 * (1 - flip_up))
  let fall = vecmax(delta * flip_down - 1000 * (1 - flip_down))
  set done = 1

  * walk both ways from the origin in 1 mV steps after a nonphysical point
  if vecmax(v(gate)) gt v(vrect)[0] + 0.3 or vecmin(v(gate)) lt -0.3
    if $up_coarse = 0 and $down_coarse = 0
      echo "Error: GATE outside the supply in the 0.1 mV walk"
      quit 1
    end
    set done = 0
    set up_coarse = 0
    set down_coarse = 0
  else

    * widen a window that ends short of its trip
    if $up_open and rise + 80 gt $up_start + 0.1 * $up_fine + 0.01
      set done = 0
      let up_fine = $up_fine + 30
      set up_fine = "$&up_fine"
    end
    if $down_open and 80 - fall gt $down_start + 0.1 * $down_fine + 0.01
      set done = 0
      let down_fine = $down_fine + 30
      set down_fine = "$&down_fine"
    end

    * move a window down where its walk flipped before it
    if $up_open and rise + 80 lt $up_start - 0.01
      set done = 0
      let up_start = ($up_start - 6) * ($up_start gt 6)
      set up_start = "$&up_start"
      set up_coarse = 0
    end
    if $down_open and 80 - fall lt $down_start - 0.01
      set done = 0
      let down_start = ($down_start - 6) * ($down_start gt 6)
      set down_start = "$&down_start"
      set down_coarse = 0
    end
  end

  let tries = $tries + 1
  set tries = "$&tries"
  if $done = 0 and $tries ge 10
    echo "Error: no trip inside the 0.1 mV windows after 10 walks"
    quit 1
  end
end

let trip_rise_mv = rise * $up_open + 80.1 * (1 - $up_open)
let trip_fall_mv = fall * $down_open + 80 * (1 - $down_open)
let hysteresis_mv = trip_rise_mv - trip_fall_mv
if $down_open = 0
  let hysteresis_mv = trip_rise_mv + 80
end
print trip_rise_mv
print trip_fall_mv
print hysteresis_mv
.endc
.end
