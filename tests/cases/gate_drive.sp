* gate drive of one power switch from an inverter
.param edge=2n periods=4 maxstep=20n
.csparam ideal={ideal}
.csparam period={period}
.csparam periods={periods}
.csparam maxstep={maxstep}

* switch with its drain on its source
.if (pmos == 1)
Vrail rail 0 1.8
Xswitch rail g rail rail sg13_hv_pmos w={width} l=0.45u ng={fingers}
.else
Xswitch 0 g 0 0 sg13_hv_nmos w={width} l=0.45u ng={fingers}
.endif

* drive the gate
.if (ideal == 1)
Vdrive g 0 pulse(0 1.8 0 {edge} {edge} {period/2-edge} {period})
.else
Vdrive sup 0 1.8
Vin in 0 pulse(0 1.8 0 {edge} {edge} {period/2-edge} {period})

* The finger counts take 0.001 off before rounding up, because 2000u/200u
* comes out just above 10 in floating point and would give 11 fingers.
Xpull g in sup sup sg13_hv_pmos w={width/20} l=0.45u ng={ceil(width/200u-0.001)}
Xpush g in 0 0 sg13_hv_nmos w={width/40} l=0.45u ng={ceil(width/400u-0.001)}
.endif

.control
let stop = periods * period
tran 1n $&stop 0 $&maxstep

* average the drive power after the first period
if ideal
  let power = -v(g) * i(vdrive)
else
  let power = -v(sup) * i(vdrive)
end
meas tran gate_power_w avg power from=$&period to=$&stop
.endc
.end
