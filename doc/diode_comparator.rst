Diode-switch comparator
=======================

The diode-switch comparator turns the receiver's PMOS switch M_P into a diode with
a small forward drop. It senses the switching node VSW against the rectified
output VRECT and pulls GATE low when VSW rises above VRECT by the rising trip. It
releases GATE once VSW has fallen below VRECT by a few millivolts, so M_P opens
with almost no forward current left in the coil. The block contains a CTAT current
reference, the gate-coupled comparator core of Fig. 7 of "180-nm CMOS Wideband
Capacitor-free Inductively Coupled Power Receiver and Charger" and a tapered gate
driver. EN gates all three.

This first cut is sized by hand in ``designs/diode_comparator/sizing.tcl``. The
``comp`` command will replace the hand sizing once the device tables exist.

Ports
-----

=======  =========  ===========================================================
Port     Direction  Function
=======  =========  ===========================================================
VRECT    supply     rectified output (1.8 V), supply and reference input
VSW      input      switching node, the sensed input
EN       input      1.8 V logic, high enables the block
GATE     output     gate of M_P, low turns the switch on
VSS      ground     ground and substrate
=======  =========  ===========================================================

When EN is low, GATE is held at VRECT and the block draws leakage only.

Design point
------------

==========================  ==========================================
Quantity                    Value
==========================  ==========================================
V_RECT                      1.8 V
Rising trip                 25 mV
Hysteresis                  30 mV (falling trip near -5 mV)
Switch load                 sg13_hv_pmos, 830 um x 0.45 um in 83 fingers
Enabled current             under 5 uA at ff, -40 C, best-case rppd
==========================  ==========================================

The hysteresis is 30 mV and not 20 mV because the falling trip must lie below
VRECT at every corner. A falling trip above VRECT would release M_P while the
coil current still flows forward, and the body diode would then lift VSW past
the rising trip again.

CTAT reference
--------------

A two-stage amplifier (NMOS pair MIN1 and MIN2 with PMOS mirror load MM1 and
MM2, tail MTAIL) drives the gate line PG of the PMOS output device MR. It forces
the emitter-base voltage of the diode-connected pnpMPA QCTAT across the rppd
resistor RCTAT, so MR carries V_EB/R_CTAT. CC and RC form the Miller
compensation around MR.

* R_CTAT is 59 segments of 0.5 um x 60 um rppd in series. One segment
  simulates at 30.6 kOhm, so R_CTAT = 1.81 MOhm. Long segments keep the number
  of inner nodes low. With 175 short segments the bar-to-bar coupling of the
  extracted netlist slowed every ngspice run about tenfold.
* QCTAT is biased at 0.2 uA by MQ (half of MR) and drops V_EB = 0.695 V at
  27 C, so I_CTAT = 0.695 V / 1.81 MOhm = 0.385 uA.
* RC is four segments of 0.5 um x 50 um (102 kOhm), close to 1/g_m of MR at
  0.39 uA in moderate inversion (about 95 kOhm). CC is a 15 um x 15 um MIM
  capacitor of 0.34 pF.
* MPN feeds the diode MNB, which sets the NMOS bias line NB for MTAIL, MB,
  MHY and the start-up sink MSU2.

The loop has a second stable state with no current. The start-up branch
leaves it: the long PMOS diode MSU1 pulls SU high while MSU2 carries no current,
and MSU3 (in series with MSU4, gated by EN) then pulls PG low. Once the bias
line is up, MSU2 holds SU near 0.4 V and MSU3 is off. The hv devices are
limited to lengths below 10 um, so MSU1 (0.45 um x 9.5 um) still passes
0.41 uA in that state, and MSU2 must be wide enough (4 um) to hold SU low
against it. This start-up current is the largest single branch of the
reference and the first thing to cut in the next revision.

Comparator core
---------------

MP2 is diode connected from VRECT and carries i_P2, which MB sinks. MP1 has its
source at VSW and shares the gate node G. MPB sources i_P2 into the diode MN2,
and MN1, twice MN2, sinks 2 i_P2 from the output node COMP. The rising trip is
reached when MP1's current exceeds 2 i_P2:

  v_SW - V_RECT = V_SG1(2 i_P2) - V_SG2(i_P2)

Both pair devices sit in one n-well at VRECT. A source step then acts on the
channel through the bulk-referenced potential, so in weak inversion the rising
trip is U_T ln 2 = 17.9 mV at 27 C whatever the size. A trip of 25 mV needs
moderate inversion. A W/L = 40/1 pair at 2 uA (50 nA for each square) gave
26.0 mV. The pair here is W/L = 16/2 at i_P2 = 0.31 uA, which is 38 nA for
each square, so the trip is expected a little below 25 mV. The larger pair
(64 um2 for each device) holds the pair's part of the trip spread near 1.4 mV
(one sigma).

Once GATE is asserted, N2 turns on MH, and MHY takes i_HYST out of MN2's input.
MN1 then sinks 2 (i_P2 - i_HYST) and the comparator releases at

  v_SW - V_RECT = V_SG1(2 i_P2 - 2 i_HYST) - V_SG2(i_P2)

MHY is 1.8/3 of MB, so i_HYST = 0.6 i_P2 and MN1 sinks 0.8 i_P2 after the
trip (0.24 uA simulated at tt). In weak inversion that gives a falling trip of
U_T ln 0.8 = -5.8 mV. The simulated falling trip is near -8.4 mV at tt.

The falling trip is set near -8 mV rather than -5 mV because mismatch spreads
it by about 2.3 mV (one sigma) at every corner, more than the rising trip,
since the hysteresis current is the difference of two mirrored currents. At
-8 mV the mean + 3 sigma of the falling trip stays below VRECT.

Mirror devices are long (L = 8 um) and biased in moderate to strong inversion
to keep their current mismatch low. The pair is drawn as a common centroid.

Gate driver
-----------

COMP drives three inverters (I1, I2, I3) with a taper of about six. I3N is
20 um x 0.45 um, enough to pull the 1.4 pF gate of M_P (830 um at 1.73 fF/um)
down in about 1 ns. The switch is that of the stage design point
``designs/receiver/stage.tcl``, which every testbench takes its GATE load from. N2, the output of the second inverter, has the polarity of
COMP and switches MH.

When EN is low, MDPG pulls PG to VRECT and MDNB pulls NB to ground, which turns
off every current source. MDG pulls G to VRECT, which turns off MP1, and MDC
pulls COMP to ground, so GATE sits at VRECT.

Supply current
--------------

==============================  ===========  ==========================
Branch                          Devices      Current at tt, 27 C
==============================  ===========  ==========================
R_CTAT                          MR           0.39 uA
pnpMPA                          MQ           0.20 uA
Bias line                       MPN, MNB     0.20 uA
Amplifier tail                  MTAIL        0.09 uA
Start-up                        MSU1, MSU2   0.41 uA
MP2                             MB           0.31 uA
MN2                             MPB          0.29 uA
MN1 (COMP high only)            MN1          0.24 uA
==============================  ===========  ==========================

With COMP low these branches add up to 1.9 uA. The bias currents rise by
about a third at ff, -40 C with best-case rppd, which stays well under the
5 uA that the sizing holds at its worst corner.

Measured after extraction
-------------------------

The table gives each row's worst figure over the nine corners, from
``signoff run signoff/diode_comparator.toml`` at commit 6c29487 on the
extracted layout (parasitics "rc"). The 3-sigma rows use 40 fixed-seed
mismatch samples at every corner.

==============================  ==============  ==========  ============
Row                             Limit           Worst       Corner
==============================  ==============  ==========  ============
Supply current, enabled         at most 6 uA    2.81 uA     ff, -40 C
Supply current, disabled        at most 100 nA  0.29 nA     ff, 85 C
Turn-on delay                   at most 60 ns   14.9 ns     ss, 85 C
Rising trip                     5 to 50 mV      19.0 mV     ss, -40 C
Rising trip, mean - 3 sigma     5 to 50 mV      15.8 mV     ss, -40 C
Hysteresis                      10 to 40 mV     36.3 mV     ff, 85 C
Falling trip                    at most 0 mV    -7.7 mV     ss, -40 C
Falling trip, mean + 3 sigma    at most 0 mV    -0.59 mV    ss, -40 C
Hysteresis, mean + 3 sigma      10 to 40 mV     40.04 mV    ff, 85 C
Area (bounding box)             20000 um2       14680 um2
==============================  ==============  ==========  ============

The hysteresis mean + 3 sigma row is a stretch row and is missed by 0.04 mV
at ff, 85 C. The margin of the falling trip's mean + 3 sigma is thin at
the cold corners. Both follow from the rising trip, which climbs from 19 mV
at -40 C to 26.5 mV at 85 C while the falling trip stays between -7.7 and
-9.9 mV. A steeper CTAT current would flatten the rising trip and widen
both margins.
