* diode comparator trip ramp
Vrect vrect 0 {vdd}
Ven en 0 {vdd}
Vdelta vsw vrect pwl(0 -80m 20u -80m 320u 80m 620u -80m)
Xdut vrect vsw en gate 0 diode_comparator
Xswitch vsw gate vrect vrect sg13_hv_pmos w={switch_p_w} l={switch_p_l} ng={switch_p_ng}

* guide the operating point as the trip bench does, so only the stimulus differs
.nodeset v(xdut.pg)=0.9 v(xdut.nb)=0.7 v(xdut.x)=0.75 v(xdut.e)=0.75 v(xdut.g)=1.1 v(xdut.su)=0.3

* Guide the mirror input M and COMP as well. Without them, four mismatch
* samples of the block sized by comp (at ss, sf and ff, -40 C) started the
* upward walk from a nonphysical point.
.nodeset v(xdut.m)=1.0 v(xdut.comp)=0
.option noopiter

.control
set num_threads=1

* hold 20 us, then ramp 300 us up and 300 us down
tran 50n 620u 0 50n
let delta = v(vsw) - v(vrect)
let half = v(vrect)[0] / 2

* find GATE at half the supply on each ramp, starting from out-of-range readings
let rise_at = 1
let fall_at = 1
meas tran rise_at find delta when v(gate)=$&half fall=1 from=20u to=320u
meas tran fall_at find delta when v(gate)=$&half rise=1 from=320u to=620u

* fail on a missing crossing
if rise_at gt 0.5
  echo "Error: GATE never falls through VRECT/2 on the upward ramp"
  quit 1
end
if fall_at gt 0.5
  echo "Error: GATE never rises through VRECT/2 on the downward ramp"
  quit 1
end

let trip_rise_mv = rise_at * 1000
let trip_fall_mv = fall_at * 1000
print trip_rise_mv
print trip_fall_mv
.endc
.end
