* receiver with two diode comparators

* Timing of the ideal controller. The EN lead is the shortest of 1, 2, 2.5
* and 3 us at which the efficiency row held at every corner after extraction,
* because the reference is still settling 2 us after EN.
.param period={1/coil_f0} lead=3u guard=20n periods=2

* Measure whole periods after the first two, from an EMF peak, where no
* switch moves
.param measure_from={2.25*period} measure_to={measure_from+periods*period}
.csparam measure_from={measure_from} measure_to={measure_to} vdd={vdd} coil_rs={coil_rs} coil_ls={coil_ls}

* Coil and EMF
Vemf emf swn sin(0 {vemf} {coil_f0})
Rs emf coil {coil_rs}
Ls coil sense {coil_ls}
Vcoil sense swp 0
Vrect vrect 0 {vdd}

* Switch, drivers and comparator of the P side
Vsnp swp dnp 0
XMnp dnp gnp 0 0 sg13_hv_nmos w={switch_n_w} l={switch_n_l} ng={switch_n_ng}
Vdnp rnp 0 {vdd}
XDPnp gnp inp rnp rnp sg13_hv_pmos w={switch_n_w/20} l={switch_n_l} ng=10
XDNnp gnp inp 0 0 sg13_hv_nmos w={switch_n_w/40} l={switch_n_l} ng=5
Vspp swp dpp 0
XMpp dpp gmpp vrect vrect sg13_hv_pmos w={switch_p_w} l={switch_p_l} ng={switch_p_ng}
Vgpp gatep gmpp 0
Vbp vrect vrp 0
Xcp vrp swp enp gatep 0 diode_comparator
XEPp enp enbp rnp rnp sg13_hv_pmos w=1u l=0.45u ng=1
XENp enp enbp 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1

* Switch, drivers and comparator of the N side
Vsnn swn dnn 0
XMnn dnn gnn 0 0 sg13_hv_nmos w={switch_n_w} l={switch_n_l} ng={switch_n_ng}
Vdnn rnn 0 {vdd}
XDPnn gnn inn rnn rnn sg13_hv_pmos w={switch_n_w/20} l={switch_n_l} ng=10
XDNnn gnn inn 0 0 sg13_hv_nmos w={switch_n_w/40} l={switch_n_l} ng=5
Vspn swn dpn 0
XMpn dpn gmpn vrect vrect sg13_hv_pmos w={switch_p_w} l={switch_p_l} ng={switch_p_ng}
Vgpn gaten gmpn 0
Vbn vrect vrn 0
Xcn vrn swn enn gaten 0 diode_comparator
XEPn enn enbn rnn rnn sg13_hv_pmos w=1u l=0.45u ng=1
XENn enn enbn 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1

* Ideal controller, logic levels 0 and 1 V with 1 ns edges
.func hi(x) {0.5*(1+tanh((x-0.5)/0.05))}
Vwp wp 0 pulse(0 1 {period/2} 1n 1n {guard} {period})
Vwn wn 0 pulse(0 1 {period-1n} 1n 1n {guard} {period})
Vlp lp 0 pulse(0 1 {period/2-lead} 1n 1n {lead+guard} {period})
Vln ln 0 pulse(0 1 {period-1n-lead} 1n 1n {lead+guard} {period})

* Note that a side has fired while its GATE is low
Bfp fp 0 v = hi(1 - v(gatep)/{vdd})
Bfn fn 0 v = hi(1 - v(gaten)/{vdd})

* Set seen on the first fire, clear it at the opening pulse
Bsp xsp 0 v = (1-hi(v(wp))) * (1-(1-v(fp))*(1-hi(v(seenp))))
Rsp xsp seenp 1k
Csp seenp 0 1p
Bsn xsn 0 v = (1-hi(v(wn))) * (1-(1-v(fn))*(1-hi(v(seenn))))
Rsn xsn seenn 1k
Csn seenn 0 1p

* Arm at the opening pulse, disarm once the side has fired and released
Bap xap 0 v = 1-(1-hi(v(wp)))*(1-hi(v(armp))*(1-hi(v(seenp))*(1-v(fp))))
Rap xap armp 1k
Cap armp 0 1p
Ban xan 0 v = 1-(1-hi(v(wn)))*(1-hi(v(armn))*(1-hi(v(seenn))*(1-v(fn))))
Ran xan armn 1k
Can armn 0 1p

* Hold the NMOS switch open while armed or while its node is above VRECT/2
Bop xop 0 v = {vdd}*(1-(1-hi(v(armp)))*(1-hi(v(swp)/{vdd})))
Rop xop inp 1k
Cop inp 0 1p
Bon xon 0 v = {vdd}*(1-(1-hi(v(armn)))*(1-hi(v(swn)/{vdd})))
Ron xon inn 1k
Con inn 0 1p

* Enable each comparator from lead before its opening until its NMOS closes
Bep xep 0 v = {vdd}*(1-hi(v(lp)))*(1-hi(v(inp)/{vdd}))
Rep xep enbp 1k
Cep enbp 0 1p
Ben xen 0 v = {vdd}*(1-hi(v(ln)))*(1-hi(v(inn)/{vdd}))
Ren xen enbn 1k
Cen enbn 0 1p

* Tie every node to ground through 1 Tohm. Without it, the disabled blocks'
* nodes at -40 C left the matrix so ill-conditioned that each factorization
* took four times as long, and one run took six minutes instead of one.
.options rshunt=1e12

.ic v(seenp)=0 v(seenn)=0 v(armp)=0 v(armn)=0 v(inp)=0 v(inn)=0

.control
set num_threads=1
tran 1n $&measure_to 0 2n

* Average powers over the measured periods
let span = measure_to - measure_from
let half = vdd / 2

let power_emf = -(v(emf)-v(swn))*i(vemf)
meas tran energy_emf integ power_emf from=$&measure_from to=$&measure_to
let p_emf_uw = energy_emf / span * 1e6
let power_rect = v(vrect)*i(vrect)
meas tran energy_rect integ power_rect from=$&measure_from to=$&measure_to
let power_drive = -v(rnp)*i(vdnp) - v(rnn)*i(vdnn)
meas tran energy_drive integ power_drive from=$&measure_from to=$&measure_to
let p_net_uw = (energy_rect - energy_drive) / span * 1e6
let efficiency_pct = 100 * (energy_rect - energy_drive) / energy_emf
print efficiency_pct p_emf_uw p_net_uw

* Loss parts
let power_esr = coil_rs * i(vcoil) * i(vcoil)
meas tran energy_esr integ power_esr from=$&measure_from to=$&measure_to
let on_np = v(gnp) gt half
let on_nn = v(gnn) gt half
let on_pp = v(gatep) lt half
let on_pn = v(gaten) lt half
let power_n = v(dnp)*i(vsnp)*on_np + v(dnn)*i(vsnn)*on_nn
let power_p = (v(dpp)-v(vrect))*i(vspp)*on_pp + (v(dpn)-v(vrect))*i(vspn)*on_pn
let power_body = v(dnp)*i(vsnp)*(1-on_np) + v(dnn)*i(vsnn)*(1-on_nn) + (v(dpp)-v(vrect))*i(vspp)*(1-on_pp) + (v(dpn)-v(vrect))*i(vspn)*(1-on_pn)
meas tran energy_n integ power_n from=$&measure_from to=$&measure_to
meas tran energy_p integ power_p from=$&measure_from to=$&measure_to
meas tran energy_body integ power_body from=$&measure_from to=$&measure_to
let power_blocks = v(vrect)*(i(vbp) + i(vbn))
meas tran energy_blocks integ power_blocks from=$&measure_from to=$&measure_to
let charge_gate_p = (i(vgpp) gt 0)*i(vgpp) + (i(vgpn) gt 0)*i(vgpn)
meas tran energy_gate_p integ charge_gate_p from=$&measure_from to=$&measure_to
let p_esr_uw = energy_esr / span * 1e6
let p_switch_n_uw = energy_n / span * 1e6
let p_switch_p_uw = energy_p / span * 1e6
let p_body_uw = energy_body / span * 1e6
let p_drive_n_uw = energy_drive / span * 1e6
let p_drive_p_uw = energy_gate_p * vdd / span * 1e6
let p_blocks_uw = energy_blocks / span * 1e6 - p_drive_p_uw
meas tran coil_from find i(vcoil) at=$&measure_from
let coil_to = i(vcoil)[length(time)-1]
let p_coil_uw = 0.5 * coil_ls * (coil_to * coil_to - coil_from * coil_from) / span * 1e6
let p_rest_uw = p_emf_uw - energy_rect / span * 1e6 - p_esr_uw - p_switch_n_uw - p_switch_p_uw - p_body_uw - energy_blocks / span * 1e6 - p_coil_uw
print p_esr_uw p_switch_n_uw p_switch_p_uw p_body_uw p_drive_n_uw p_drive_p_uw p_blocks_uw p_coil_uw p_rest_uw

* Waveforms and the measured window for the event figures
set wr_singlescale
set wr_vecnames
wrdata receiver.txt v(gatep) v(gaten) v(gnp) v(gnn) i(vcoil)
echo "from = $&measure_from" > window.txt
echo "to = $&measure_to" >> window.txt
echo "half = $&half" >> window.txt
.endc
