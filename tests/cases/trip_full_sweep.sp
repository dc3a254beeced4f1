* diode comparator trip reference, full 0.1 mV sweeps
Vrect vrect 0 {vdd}
Ven en 0 {vdd}
Vdelta vsw vrect dc 0
Xdut vrect vsw en gate 0 diode_comparator
Xswitch vsw gate vrect vrect sg13_hv_pmos w={switch_p_w} l={switch_p_l} ng={switch_p_ng}

* guide the operating point as the trip bench does, so only the stepping and
* the start of the downward sweep differ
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

.control
set num_threads=1

* sweep upward, first step with GATE low is the rising trip
dc Vdelta -80m 80m 0.1m
let half = v(vrect)[0] / 2
let asserted = v(gate) lt half
let rise_at = (v(vsw) - v(vrect)) * asserted + 0.0801 * (1 - asserted)
let trip_rise_mv = vecmin(rise_at) * 1000
print trip_rise_mv
set rise_mv = "$&trip_rise_mv"

* sweep downward from the asserted state
dc Vdelta 80m -80m -0.1m
let half = v(vrect)[0] / 2
let released = v(gate) gt half
let fall_at = (v(vsw) - v(vrect)) * released - 0.08 * (1 - released)
let trip_fall_mv = vecmax(fall_at) * 1000
let hysteresis_mv = $rise_mv - trip_fall_mv
print trip_fall_mv
print hysteresis_mv
.endc
.end
