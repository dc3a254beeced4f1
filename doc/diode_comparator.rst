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

Every device is sized by ``elver-size comp -vrect 1.8 -iq 5u -trip 25m -hyst 30m``,
which writes ``designs/diode_comparator/sizing.tcl``, the schematic and the
symbol. The user guide describes how the command sizes each part. The figures
on this page are from that sizing at commit da8a398.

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
Keep EN low until VRECT has settled at 1.8 V. If EN is high while VRECT is
still rising, GATE can fall before the reference has started, and M_P then
turns on.

Design point
------------

==========================  ==========================================
Quantity                    Value
==========================  ==========================================
V_RECT                      1.8 V
Rising trip                 25 mV at tt, 27 C
Hysteresis                  30 mV at tt, 27 C (falling trip -5 mV)
Switch load                 sg13_hv_pmos, 830 um x 0.45 um in 83 fingers
Enabled current             at most 5 uA at every corner, predicted
==========================  ==========================================

The hysteresis is 30 mV and not 20 mV because the falling trip must lie below
VRECT at every corner. A falling trip above VRECT would release M_P while the
coil current still flows forward, and the body diode would then lift VSW past
the rising trip again. At ``-hyst 20m`` the falling trip would be +5 mV.

CTAT reference
--------------

A two-stage amplifier (NMOS pair MIN1 and MIN2 with PMOS mirror load MM1 and
MM2, tail MTAIL) drives the gate line PG of the PMOS output device MR. It forces
the emitter-base voltage of the diode-connected pnpMPA QCTAT across the rppd
resistor RCTAT, so MR carries I_0 = V_EB/R_CTAT. CC and RC form the Miller
compensation around MR.

* R_CTAT is 33 segments of 0.5 um x 60 um rppd in series, 1.01 MOhm at tt.
  ``comp`` takes the fewest segments for which the predicted enabled current
  stays at or below 5 uA at every corner. The highest current is at ff,
  -40 C with best-case rppd, where I_0 is 0.919 uA against 0.703 uA at tt.
* QCTAT is biased by MQ (half of MR) and drops V_EB = 0.710 V at 27 C.
* RC is two segments of 0.5 um x 50 um (51 kOhm), 1/g_m of MR. CC is a
  15 um x 15 um MIM capacitor of 0.34 pF.
* MPN feeds the diode MNB, which sets the NMOS bias line NB for MTAIL, MB,
  MHY and the start-up sink MSU2. The PMOS branches are 8 um long and the
  NMOS branches on NB 16 um, both at 0.8 uA for each square of W/L.

The loop has a second stable state with no current. The start-up branch
leaves it: the long PMOS diode MSU1 pulls SU high while MSU2 carries no current,
and MSU3 (in series with MSU4, gated by EN) then pulls PG low. Once the bias
line is up, MSU2 holds SU at 0.15 V and MSU3 is off. The start-up branch
still passes 0.71 uA in that state, a fifth of the enabled current, and a
start-up that turns itself off is the first thing to cut in the next revision.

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
moderate inversion. The pair is 26.22 um x 2 um in four fingers for each
device, at i_P2 = 0.527 uA, which ``comp`` solves on the 2 um PMOS table with
MP1's forward V_SB.

Once GATE is asserted, N2 turns on MH, and MHY takes i_HYST = 0.30 uA out of
MN2's input. MN1 then sinks 2 (i_P2 - i_HYST) and the comparator releases at

  v_SW - V_RECT = V_SG1(2 i_P2 - 2 i_HYST) - V_SG2(i_P2)

which is -5.0 mV at tt. The NB group is 16 um long, the longest that
``comp`` tries, because the falling trip's spread comes mostly from the
mirrored currents that set i_HYST. MN1 and MN2 stay at 8 um. The channel
that forms in MN1 as M rises at enable draws its charge from COMP, which
nothing holds at that moment, and a 16 um mirror lifted COMP high enough to
pull GATE low for about 40 ns after EN rose. At 8 um COMP peaks at 0.55 V at
tt and GATE stays high.

Revision B of the core
~~~~~~~~~~~~~~~~~~~~~~

The block above is not built this way yet. Revision B keeps the pair, the
2:1 mirror and the hysteresis current, and changes what hangs on COMP so that
COMP moves only a few femtocoulombs between its two states.

After extraction COMP carries about 75 fF and swings about 0.9 V between its
asserted level and the first inverter's threshold, so the release takes
sqrt(2 Q / (g_m1 s)) with Q near 68 fC. The turn-off row leaves about 20 ns
for the stage and the driver, so the core must release within 80 ns at ss,
85 C, where g_m1 is about 8 uS at the release current and the release
testbench's slope s is 0.1 mV/ns. That sets Q below about 2.5 fC. The wake
row's 60 ns response to a 5 mV overdrive sets the same charge, because 8 uS
times 5 mV is 41 nA.

The devices of revision B are listed below with the first cut that was run
on the schematic outside CI (prototype B1, sized by hand from the tables,
all other devices as in the block above). ``comp`` is to size each of them
from the tables before the revision is built.

==========  ========================================  =======================  ======================
Device      Connection                                Purpose                  Prototype B1
==========  ========================================  =======================  ======================
MPC         PMOS cascode, D1 (MP1's drain) to COMP    keeps MP1's drain off    1 um x 0.45 um
                                                      COMP
MNC         NMOS cascode, D2 (MN1's drain) to COMP    keeps MN1's drain off    1 um x 0.45 um
                                                      COMP
MCP         diode-connected PMOS, sets VCP            D1 near VRECT - 0.3 V    0.5 um x 20 um
MCN         diode-connected NMOS, sets VCN            D2 near 0.17 V           0.5 um x 20 um
MCPS, MCNS  their currents, from NB and PG            about 0.08 uA each       1.5 x 16, 0.75 x 8 um
MS          NMOS, gate on COMP, drain S2              second gain stage        2 um x 0.45 um
MSP         PMOS on PG into S2                        I_S, about 0.25 uA       0.6 um x 2 um
MCU         NMOS diode on COMP, in series with MCUL   upper clamp              0.3 um x 3 um
MCUL        NMOS on NB                                limit I_lim of MCU       4.35 um x 4 um
MCL         NMOS follower from VRECT into COMP        lower clamp              0.3 um x 3 um
MR0, MR1    diode-connected replica of MS and MCL     gate level VL of MCL     0.5 um x 0.45 um
MRS         PMOS on PG into MR1 and MR0               I_R, about 0.06 uA       0.625 um x 8 um
MN1A        MN1's share 2 (i_P2 - i_HYST)             always on                4.54 um x 8 um, 2 f.
MN1B        MN1's share 2 i_HYST, through MNS         off while asserted       6.0 um x 8 um, 2 f.
MNS         NMOS switch on S2, MN1B to D2             hysteresis               0.5 um x 0.45 um
MDS         PMOS on EN, pulls S2 to VRECT             disabled state           0.5 um x 0.45 um
==========  ========================================  =======================  ======================

M_HYST, M_H and C_K are removed. C_K was needed only while COMP's 2 V swing
lifted M through MN1's gate-drain capacitance, and D2 now stays within tens
of millivolts.

The cascodes leave COMP with their two drains, the gate of MS, the clamps,
MDC and a short wire. An AC run of prototype B1 at tt, 27 C, outside CI,
read 4 to 5 fF on COMP at its lower clamp and near V_S, wire not included.
D1 and D2 are each the source of a cascode, so MP1's and MN1's drain
capacitances and their coupling to G and M no longer move with COMP. MCN is
diode connected, so D2 = V_GS(MCN) - V_GS(MNC), and D1 = V_RECT - (V_SG(MCP)
- V_SG(MPC)). Both are differences of one kind of device at two current
densities, so they hold across the process corners. In the prototype at
tt, D1 sat at 1.46 to 1.55 V near the trips (MP1's V_SD above 0.2 V) and D2
at 0.17 V.

MS switches where its current equals I_S, at V_S = V_GS(MS at I_S). Both
clamps are NMOS, like MS, and are tied to MS by density. MCU has 1/K of MS's
W/L, with K near 44, so it sinks (I_S/K) e^((v_COMP - V_S)/(n U_T)). MCL is
a follower whose gate VL is held by the replica MR0 and MR1 at V_S plus one
V_GS of MR1, and it sources about I_R/K at V_S. At v_COMP = V_S the two
clamps carry about 6 nA, one into COMP and one out of it, so they cancel to
first order. Their mismatch is what moves the trips. The first prototype,
with K near 10 (MCU and MCL at 0.5 um x 1.1 um), read a falling-trip sigma
of 3.0 mV at ss, 85 C and 3.1 mV at ss, -40 C. At K near 44 the sigmas fell
to 1.5 and 1.2 mV (40 seeds each). ``comp -check`` is to run the trip
testbench with and without the clamps on the schematic, on mismatch samples
as well as nominal, and hold both trips within 1 mV (DR-17).

MCUL limits the upper clamp, because with VSW at VRECT + 100 mV an unlimited
clamp keeps MP1 saturated and draws several microamperes (the first clamp
read 7.92 uA at ff, -40 C). With the limit, COMP runs up to VSW and MP1
starves at 2 (i_P2 - i_HYST) + I_lim, as the block does now. Right after
the rising trip MP1's excess is 2 i_HYST, so I_lim is set near 1.5 times
2 i_HYST at every corner. A smaller limit lets COMP run up to VSW at every
assertion, and the quasi-static trip testbenches then see two states at one
VSW (the first prototype's limit of 0.54 uA made the release testbench read
its trip at +21 mV). COMP still runs up to VSW when VSW jumps about 0.5 V
above VRECT as M_N opens. After the collapse it returns to the clamp at
I_lim + 2 (i_P2 - i_HYST) less MP1's current, which DR-18 asks to be at
least 0.35 uA at ss, 85 C.

The hysteresis is taken at D2 rather than at M. MN1 is split into MN1A,
which sinks 2 (i_P2 - i_HYST), and MN1B, which sinks 2 i_HYST through the
switch MNS whose gate is S2. S2 falls within a few nanoseconds of COMP
crossing V_S, so the falling trip is set before GATE has fallen and well
before VSW collapses to VRECT + i_L R_P. The hold through the collapse no
longer rests on a kick of M. The falling trip's spread comes from MN1A
against MN2, a ratio of one mirror, and from the clamps.

The start-up moves into this revision, because the clamps hold COMP near
V_S in both states and so add MN1's 2 i_P2 while GATE is high, and I_lim
while it is low. MSU1 becomes a mirror of PG, and MSU5 precharges SU to
VRECT while EN is low, so that the start-up acts at enable and then draws
about 0.04 uA instead of 0.71 uA. The bias revision still has to limit its
enable charge.

Budgets of the new row and of the enabled current:

* The release in the receiver (DR-18) takes the falling trip at the
  receiver's slope of about 0.057 mV/ns, 100 to 120 ns for -6 to -7 mV,
  plus the release delay at that slope, about sqrt(0.1/0.057) times the
  release testbench's. That leaves about 30 ns of the 250 ns at ss, 85 C for
  the return of COMP from VSW after the collapse, so the falling trip must
  not move further below V_RECT than -2 mV at mean + 3 sigma requires.
* The enabled current is largest at ff, -40 C with VSW at VRECT + 100 mV.
  Prototype B1, with the present I_0, read 5.92 uA there. ``comp`` scales
  I_0 and i_P2 down together (R_CTAT longer) until that corner holds
  ``-iq`` (5 uA), and carries I_lim from its minimum at ss, 85 C.

Prototype B1 and its predecessor on the schematic, outside CI (``signoff
sim --schematic`` on a hand-written netlist, 40 seeds for the sigmas):

===========  ========  ========  ===========  ===========  =====  ==========  =========
Corner       iq uA     delay     trip rise    trip fall    sigma  efficiency  release
                       off ns    mV           mV           fall   261/127 %   mA
===========  ========  ========  ===========  ===========  =====  ==========  =========
tt           4.45      55.7      23.3         -6.3         1.14   76.6/59.2   -0.92
ss, 85 C     3.33      72.0      23.3         -6.8         1.48   74.9/56.3   -0.91
ss, -40 C    4.80      49.6      19.6         -5.6         1.20   71.2/42.9   -0.80
ff, -40 C    5.92      40.2      20.6         -5.8         1.21   74.8/53.4   -0.96
ff, 85 C     4.14      57.6      26.1         -6.2         1.50   75.7/57.8   -0.97
sf, 85 C     3.70      68.1      24.2         -5.8         (1)    75.2/56.7   -0.92
fs, -40 C    5.30      44.2      20.2         -5.6         1.43   74.3/51.3   -0.82
===========  ========  ========  ===========  ===========  =====  ==========  =========

The row at tt, and the trips, delays and sigmas at ss, 85 C and ss, -40 C,
are of B1 (K near 44). The rest is of the first prototype (K near 10),
which differs only in MCU and MCL. (1) 3 of 40 seeds found no trip in the trip
testbench's walk. The receiver figures are at 261 and 127 mV with the 3 us
EN lead, and the release current is the coil current when GATE rises,
forward positive. Every run gave one GATE fall a period. The present block
on its schematic reads 183 ns of turn-off delay at tt and releases near
-1.4 mA, and after extraction 375 to 565 ns and -3.1 to -3.7 mA.

Revision B as built
~~~~~~~~~~~~~~~~~~~

Revision B was then built through ``comp``, the schematic, the Magic layout
and a whole signoff run, on a working tree outside CI. It is not committed,
because its runs cost too much for CI (see below). ``comp`` sized it with
I_S = 0.6 I_0, MS at 2.5 um x 0.45 um, K = 75 (clamps of 0.3 um x 4.05 um)
and ``-iq 5.2u``, and the layout holds S2 and COMP on tracks with a guard
track on each side. Its figures after extraction, with the present block's
beside them:

.. list-table::
   :header-rows: 1

   * - Corner
     - Turn-off delay (ns)
     - Turn-on delay (ns)
     - Enabled current (uA)
     - Rising trip (mV)
     - Falling trip (mV)
     - Coil current at release (mA)
     - GATE after zero crossing (ns)
     - P_EMF (uW)
     - Efficiency, 261 mV (%)
     - Efficiency, 127 mV (%)
   * - tt
     - 464.1 / 67.1
     - 15.2 / 10.2
     - 3.84 / 3.90
     - 24.1 / 22.8
     - -5.1 / -8.0
     - -3.42 / -1.08
     - 618 / 202
     - 501 / 286
     - 61.5 / 73.2
     - 34.4 / 51.8
   * - ss, -40 C
     - 432.9 / 57.7
     - 13.7 / 10.2
     - 4.09 / 4.18
     - 20.4 / 18.5
     - -4.4 / -7.2
     - -3.09 / -0.88
     - 560 / 165
     - 479 / 262
     - 65.2 / 72.9
     - 40.9 / 48.5
   * - ss, 85 C
     - 564.6 / 83.6
     - 19.4 / 11.7
     - 2.90 / 2.94
     - 26.6 / 24.3
     - -5.3 / -8.2
     - -3.70 / -1.07
     - 671 / 200
     - 518 / 285
     - 56.0 / 72.2
     - 22.9 / 50.8
   * - ff, -40 C
     - 375.3 / 56.1
     - 11.6 / 8.9
     - 5.05 / 5.14
     - 21.0 / 20.3
     - -5.1 / -7.5
     - -3.30 / -1.23
     - (1) / 229
     - 493 / 304
     - 64.8 / 73.6
     - 39.5 / 52.1
   * - ff, 85 C
     - 489.8 / 85.7
     - 16.5 / 10.5
     - 3.60 / 3.64
     - 27.2 / 26.2
     - -5.8 / -8.9
     - -3.71 / -1.34
     - (1) / 249
     - 518 / 317
     - 58.2 / 72.3
     - 28.2 / 51.5
   * - sf, -40 C
     - 393.8 / 58.2
     - 12.9 / 9.4
     - 4.53 / 4.61
     - 20.6 / 19.0
     - -4.7 / -7.7
     - -3.26 / -1.05
     - (1) / 197
     - 491 / 283
     - 64.4 / 72.9
     - 39.4 / 49.4
   * - sf, 85 C
     - 512.7 / 72.3
     - 18.2 / 10.9
     - 3.21 / 3.25
     - 26.8 / 24.9
     - -5.5 / -8.9
     - -3.46 / -1.21
     - (1) / 227
     - 504 / 302
     - 59.5 / 71.9
     - 31.4 / 50.1
   * - fs, -40 C
     - 415.2 / 71.5
     - 12.3 / 9.5
     - 4.51 / 4.62
     - 20.8 / 19.8
     - -4.6 / -6.1
     - -3.15 / -0.99
     - (1) / 185
     - 484 / 276
     - 65.3 / 74.0
     - 41.0 / 51.8
   * - fs, 85 C
     - 541.0 / 88.1
     - 17.4 / 11.1
     - 3.22 / 3.27
     - 26.9 / 25.7
     - -5.6 / -8.4
     - -3.42 / -1.14
     - (1) / 213
     - 502 / 293
     - 59.9 / 73.0
     - 32.1 / 52.4

Each cell gives the present block (revision A), then revision B. Revision A
is from the signoff run at commit eabaa4c, whose figures the datasheet test
keeps, and its coil current at release and P_EMF from the run at commit
de06c80. Revision A's time from the zero crossing to GATE rising was read at
three corners only, and (1) marks the others. Eq. (8) gives P_EMF =
154.8 uW at 261 mV. The turn-off delays of revision B are from the release
testbench with a hold of 5 us before the ramp, those of revision A from the
testbench of this commit, whose hold is 400 ns. The supply and turn-on
figures of revision B are from a second run after the supply and delay
testbenches got their ties to ground (below).

Revision B meets the turn-off delay (56 to 88 ns) and both rows of GATE
after the zero crossing (at most 249.4 and 248.5 ns, at ff, 85 C), and its
efficiency at 261 mV is 71.9 to 74.0%. The falling trip's mean + 3 sigma
reads -2.20 mV at ss, -40 C. The enable charge reads 31.8 to 40.1 pC at four
corners and the testbench's 1000 pC bound at five, where the supply current
has not settled 8 us after EN rose, and the wake testbench still reads its
bound. At 127 mV the efficiency is 48.5 to 52.4%, held back by the two
blocks' own draw (24.8 uW of 96.3 uW of P_EMF at ss, -40 C), which waits on
the bias revision.

The turn-off delay was reached in three steps, each run through extraction
and the release testbench (5 us hold) at tt, ss at 85 C and ff at -40 C:

==============================  ============  =====  ====  ==========  ==========  ==========
Step                            Wiring S2,    I_S    K     tt          ss, 85 C    ff, -40 C
                                COMP (fF)
==============================  ============  =====  ====  ==========  ==========  ==========
First layout                    19.3, 20.1    0.35   44    178.1 ns    227.0 ns    143.9 ns
S2 and COMP on guarded tracks   6.9, 9.0      0.35   44    89.0 ns     105.9 ns    78.2 ns
I_S raised                      7.4, 9.1      0.6    75    67.1 ns     83.6 ns     56.1 ns
==============================  ============  =====  ====  ==========  ==========  ==========

I_S is a share of I_0. In the first layout S2 ran beside N2 and COMP, which
swing against it. K grew with I_S, because at K = 44 the wider MS made the
clamps shorter and they moved the rising trip by 1.1 mV on the schematic.
The area is 16667 um2 in the bounding box, against the aim of 10000 um2,
which needs RCTAT re-tiered.

Building it found four faults in the testbenches and the bias, entered as
B-11 to B-14 in *Design review findings*: the release testbench's hold of
400 ns is too short for COMP to settle, flips of the regenerative core leave
Newton with a singular matrix unless every node is tied to ground through
1 Tohm, the start-up of revision B restarts the reference only when EN
rises, and the asserted DC branch turns unstable about 0.7 mV before the
trip testbench's walk flips.

Its runs after extraction take much longer than revision A's, measured with
at most four runs at once on the eight cores. The present trip testbench took 47 s
and 8720 Newton iterations at tt on revision B, 32 s and 9854 iterations
with the ties, against 3.3 s and 1274 iterations on revision A. The first
8 us of the receiver testbench took 103 s against 51 s, at the same number
of time points. Far from the trips revision B needs 2 to 3 Newton
iterations a DC point, as revision A does. The cost is in a few points where
Newton fails and falls back to gmin stepping: the two flips, and a point near
VRECT + 34.5 mV in the asserted state, where MCUL runs out of current and
COMP leaves the upper clamp for D1. With MCUL four times stronger in a copy
of the extracted deck, the trip run at tt took 3257 iterations instead of
8720 and read the same trips, but that would add about three times I_lim to
the enabled current. Over the 369 trip runs of
a signoff run, the same again on the schematic in ``sheet``, and the 18
receiver runs, an estimate from these times (not a run of ``.ci/run``) adds
roughly an hour on two cores of the same machine. There ``.ci/run`` of the
present block, with no other run beside it, took 68 minutes (the project's
CI took 29 minutes for the same code at commit bd5bf1d). Revision B waits
until its Newton iterations come down, so that CI stays within 60 minutes.

Kick capacitor
--------------

In the receiver, VSW jumps to about VRECT + 0.5 V when M_N opens, and falls to
VRECT + i_L R_P once GATE has pulled M_P on. That is only 18 to 20 mV at 261
mV and 6 to 10 mV at 127 mV, below the rising trip, so GATE stays low only
through the hysteresis. The hysteresis acts through the mirror input M, and M
is also lifted when COMP rises. COMP swings from 0 to about 2.1 V (above
VRECT, because VSW is), and the gate-drain capacitance of MN1 lifts M by 60 to
70 mV. MN1 then sinks several times 2 i_P2, and COMP falls back through the
first inverter's threshold within about 20 ns. A schematic run of the receiver
testbench at tt and 261 mV, on the block of commit 70549d2 without C_K, showed
M rising from 0.676 to 0.749 V as COMP rose, COMP falling from 2.11 to 0.77 V
over the next 18 ns while VSW - VRECT sat at 18 mV, and GATE rising again
about 20 ns after it fell.

C_K, a MIM capacitor from N1 to M, pulls M down as COMP rises, because N1
falls at the same moment. Its top plate is on M and its bottom plate, which
carries the larger parasitic capacitance, on N1. ``comp`` sizes it at 0.47 fF
for each um2 of MN1 and MN2 gate, which gives 6.24 um x 6.24 um (59 fF) for
this block. In schematic runs of the receiver testbench at 127 mV outside CI,
with the capacitor added by hand to the netlist of commit 70549d2, 25 fF let
GATE rise again at ff, fs and sf at -40 C and 40 fF held at the six corners
tried, so 59 fF is about 1.5 times the smallest that held. M then dips by 160
to 330 mV at assertion. In the probes of the design review (*Design review
findings*, "Review of the kick capacitor"), with VSW stepped as in the
receiver near the 50 mV threshold EMF, M came within 10 mV of its level after
about 350 ns at tt and 550 ns at ss, 85 C. C_K carries no DC current, so the
trips and the supply current do not change.

Two other mends were tried in the same kind of runs and dropped. Splitting MN1
so that N1 switches off 2 i_HYST of its sink at COMP let GATE rise again at
ff, -40 C, because the lift of M remained. A capacitor of 0.6 to 1.35 pF from
M to VSS held only at 1.35 pF, which also slows M's settling after EN by about
1.7 us.

Turn-off delay
--------------

Once VSW falls through the falling trip, MP1's current falls below the
release current I_rel = 2 (i_P2 - i_HYST) that MN1 sinks, and the difference
pulls COMP from its asserted level (about 1.76 V at tt, near VSW) down to the
first inverter's threshold (0.85 to 0.95 V). On the release testbench's ramp
of 0.1 mV/ns the difference grows only as fast as the overdrive, so the delay
goes as the square root of COMP's charge over I_rel. ``comp`` predicts it at
every corner (``comp -check`` holds it within 30% of the schematic at tt, see
the user guide). Schematic runs outside CI read 152 ns at ff, -40 C, 183 ns
at tt and 219 ns at ss, 85 C. After extraction COMP carries about 50 fF more, 22 fF of it
coupled to N1, which swings against COMP, and 12 fF to M, and the signoff run
reads 375 to 565 ns against the row's 100 ns.

Three mends were tried outside CI, and none stays in the block.

1. A clamp of two diode-connected NMOS (0.5 um x 1 um each) from COMP to
   VSS held COMP near 1.4 V at tt. After extraction the turn-off delay fell
   to 246 to 398 ns and the receiver's efficiency at 2 us of lead rose by 8
   to 12 points. While GATE is asserted, though, MP1 then conducts its whole
   current into the clamp, so the enabled supply current read 7.92 uA at
   ff, -40 C against 6 uA, and the trip testbench misread the rising trip at
   ss, -40 C by 2 mV (a signoff run of the working tree with the clamp).
2. The same clamp at 1 um x 0.5 um gave 164 to 362 ns, but it leaked at the
   inverter's threshold and moved the falling trip at ff, 85 C from -5.8 to
   -3.5 mV.
3. The Metal2 lanes were reordered to keep COMP away from N1 and M. The
   turn-off delay at ss, 85 C only fell from 564.6 to 556.6 ns, because most
   of the coupling is in the strips' tracks and the mirror's own straps.

The design review (*Design review findings*, "Review of the COMP clamp")
estimates about 80 ns at tt for a clamp whose current is limited by an NMOS
on NB (about 0.25 I_0), with I1 drawn beside the drains of MP1 and MN1 and N1
and N2 shielded from COMP.

Enable charge
-------------

The wake testbench measures the charge that one enable draws from VRECT (and
from VSW, which rides on VRECT there) above the steady current. VSW sits
80 mV below VRECT, EN rises, and the current above the mean of the eighth
microsecond is integrated over 8 us. A current that still moves by more than
1% between the last two microseconds prints 1000 pC.

At enable the start-up (MSU3) pulls PG to ground, so every PMOS mirror turns
fully on until the loop takes over. On the schematic at tt the block draws up
to 69 uA for about 0.3 us, and 11 of its 14 pC arrive in the first 0.5 us.
After extraction the wake testbench reads 13.5 pC at fs, -40 C to 17.7 pC
at sf, 85 C (signoff run at commit de06c80), against the row's 5 pC. In the
receiver at tt and 261 mV, each block draws 51.6 pJ a period from VRECT
beyond M_P's gate charge. About 30.7 pJ is its steady current (3.84 uA) over
the 4.4 us for which it is enabled (3 us of lead and 1.4 us with M_N open),
and the other 21 pJ, about 12 pC, is the enable charge. At ss, 85 C the
figures are 44.8, 23.6 and 21.2 pJ.

Three weaker start-ups were tried on the schematic outside CI, with MSU3 at
0.5 um x 4, 8 and 16 um. They drew 11.2 pC, 2.6 to 6.1 pC and at most 0.7 pC.
The weaker two slowed the reference so much that it had not settled when the
receiver's switch opened: with 16 um the block at tt never fired in the
measured periods, and with 8 um neither did the block at ss, -40 C. The
start-up is unchanged. Limiting PG's pull-down current rather than the
start-up device (about 10 uA) is expected to give about 3 pC.

Wake-up
-------

The wake row asks for a GATE that falls within 60 ns of a step to the settled
rising trip + 5 mV. A 5 mV overdrive moves only about 70 to 80 nA into COMP,
and in 60 ns that is 4.8 fC: 0.2 V on the schematic's COMP of about 24 fF,
and 64 mV on the extracted one of about 75 fF. Neither reaches the first
inverter's threshold, so no sizing of the present core meets the row. It
needs COMP's swing held to some tens of millivolts, and a second gain stage
on a small node (the secondary stage in ``signoff/pending``).

Three attempts were run outside CI, and none stays in the block.

1. The clamp on COMP of the turn-off delay's first attempt: the wake
   testbench still read its 8 us bound at every corner.
2. The weaker start-ups of "Enable charge": they only slowed the reference.
3. I1 at a threshold of about 0.55 V (I1P 0.5 um, I1N 3 um, both 0.45 um
   long), on the schematic of commit eabaa4c. With the bias settled (EN
   raised 7 us before the step), a step to the rising trip + 5 mV pulled
   GATE low after 259 ns at tt, 235 ns at ss, -40 C and 277 ns at ff, 85 C,
   against 302, 260 and 347 ns with the I1 of the block. The wake testbench
   still read its 8 us bound at all three corners, because I1N's larger
   gate adds to COMP what the lower threshold saves. The turn-off delay rose
   from 183 to 230 ns at tt on the schematic, because COMP must now fall
   further before GATE rises.

Gate driver
-----------

COMP drives three inverters (I1, I2, I3). I3N is 4.045 um x 0.45 um, sized to
move the 2.58 pC gate charge of M_P (830 um, the switch of the stage design
point ``designs/receiver/stage.tcl``) in 4 ns at tt, and I3P is 14.44 um for
the same edge. I1N is 0.5 um and I2N their geometric mean, each with its PMOS
wider by the ratio of currents. N2, the output of the second inverter, has
the polarity of COMP and switches MH.

When EN is low, MDPG pulls PG to VRECT and MDNB pulls NB to ground, which turns
off every current source. MDG pulls G to VRECT, which turns off MP1, and MDC
pulls COMP to ground, so GATE sits at VRECT.

The block has no secondary stage between COMP and the driver. The three
inverters alone give a turn-on delay of 19.4 ns at the slowest corner after
extraction, well inside its 60 ns row, because the delay testbench drives VSW
300 mV past VRECT. The same stage is what the turn-off delay and wake rows
lack, and those are unmet: both move COMP by a small current over its whole
swing ("Turn-off delay" and "Wake-up"). A gain stage on a small node, with
COMP's swing held to some tens of millivolts, is the next change of the core,
and until it is drawn the row ``elver:driver:secondary_stage`` stays in
``signoff/pending``.

Revision B of the driver
~~~~~~~~~~~~~~~~~~~~~~~~

In revision B, S2 takes N1's place and I1 is removed. S2 has N1's polarity,
so S2, I2 and I3 keep two inversions from S2 to GATE. MS pulls S2 down
within a few nanoseconds when COMP rises, but only I_S pulls it up, so the
release edge of S2 takes about C_S2 V_T2 / I_S, where V_T2 is I2's
threshold. I2 is therefore small and has a low threshold (a 1 um NMOS and a
0.5 um PMOS in prototype B1), and MSP is short, so that S2 stays under
10 fF. With I2 of the block above (0.5 um and 1.785 um) and MSP at 2.5 um x
8 um, the first prototype read 107 ns at ss, 85 C, 52 ns of it in S2's rise
from 0.3 to 0.9 V. With the smaller S2 it read 76 ns.

MDC still pulls COMP to ground while EN is low, and MDS pulls S2 to VRECT,
so that a disabled block holds GATE at VRECT.

Supply current
--------------

The branch currents below are from an operating point of the schematic at tt,
27 C, with VSW at VRECT - 100 mV, where COMP is low. MN1's current with COMP
high is 2 (i_P2 - i_HYST).

==============================  ===========  ==========================
Branch                          Devices      Current at tt, 27 C
==============================  ===========  ==========================
R_CTAT                          MR           0.70 uA
pnpMPA                          MQ           0.36 uA
Bias line                       MPN, MNB     0.36 uA
Amplifier tail                  MTAIL        0.16 uA
Start-up                        MSU1, MSU2   0.71 uA
MP2                             MB           0.54 uA
MN2                             MPB          0.53 uA
MN1 (COMP high only)            MN1          0.46 uA
==============================  ===========  ==========================

With COMP low the block draws 3.36 uA, and the supply testbench reads
3.84 uA with COMP high. ``comp`` predicts 3.79 uA at tt and 4.96 uA at
ff, -40 C.

Layout
------

``designs/diode_comparator/layout/diode_comparator.tcl`` draws the block in
Magic from the sizing, 15424 um2 in its bounding box. MP1 and MP2 are drawn as
single fingers of 6.56 um x 2 um, ABBA in one row and BAAB in the other, with
a dummy at each row end, in one n-well inside an n-tap ring tied to VRECT.
MN1 and MN2 form one row of 2.64 um x 8 um fingers, interdigitated by drain
strip (AA BB AA) with a dummy at each end, inside a p-tap ring on VSS. The
kit's generator rounds the finger widths to its grid, 6.56 um against
6.555 um in the sizing, which LVS accepts.

``make check-layout`` runs ``scripts/check_layout.py`` on the GDS with
KLayout's Python. It finds the devices and their nets in the drawing itself,
through KLayout's net tracing and the top cell's port labels, and prints one
line a rule. It exits with status 1 when a rule fails and 2 when it cannot
read the GDS, a layer, a port label or a device.

=========================  ====================================================
Rule                       Passes when
=========================  ====================================================
pair_ring                  one n-tap shape with a hole encloses every finger
                           of MP1 and MP2 and the end dummies, and its
                           contacts are all on VRECT
pair_fingers               MP1 and MP2 have as many fingers, each of the same
                           W and L within 0.001 um
pair_centroid              the centroids of MP1's and MP2's fingers lie
                           within 0.01 um in x and in y
pair_dummies               beyond each end of each row the next hv PMOS is a
                           dummy with its gate on VRECT and the row's W and L
mirror_ring                as pair_ring, a p-tap ring on VSS around MN1 and
                           MN2
mirror_fingers             every finger of MN1 and MN2 has the same W and L
mirror_dummies             as pair_dummies, with the gate on VSS
mirror_interdigitation     fingers on one drain strip count as one unit, and
                           units of one device sit side by side no more often
                           than the ratio of their counts forces
=========================  ====================================================

On the GDS built from the sizing of commit eabaa4c every rule passes, with
the two centroids 0 um apart. The planted fault that leaves the pair's ring
out fails ``pair_ring``, and the one that shorts the drains of MP1 and MP2
with Metal1 fails LVS, in every signoff run.

Datasheet
---------

.. datasheet begin: the text up to the end line is generated by elver-size sheet comp -from, do not edit

The table lists every row of the signoff run in the run's order. The
margin is taken from the worst value to the nearer limit and is positive
when the row is met. A row that the run did not measure has no margin.

=====================  ==========================  ===========  ====================================  ===========  ======================
Row                    Limit                       Worst        Where                                 Margin       Status
=====================  ==========================  ===========  ====================================  ===========  ======================
``iq_enabled``         at most 6 uA                5.0524 uA    ff_cold                               0.9476 uA    met
``iq_disabled``        at most 100 nA              0.17203 nA   ff_hot                                99.82797 nA  met
``delay_on``           at most 60 ns               19.409 ns    ss_hot                                40.591 ns    met
``trip_rise``          at least 5, at most 50 mV   20.4 mV      ss_cold                               15.4 mV      met
``trip_rise_3sigma``   at least 5, at most 50 mV   17.601 mV    ss_cold, 3sigma of 40 samples         12.601 mV    met
``hysteresis``         at least 10, at most 40 mV  33 mV        ff_hot                                7 mV         met
``hysteresis_3sigma``  at least 10, at most 40 mV  34.703 mV    ff_hot, 3sigma of 40 samples          5.297 mV     met (stretch)
``efficiency``         at least 55%                56.03%       ss_hot                                1.03%        met
``threshold_emf``      at most 50 mV                                                                               not measured (stretch)
``area``               at most 20000 um2           15424 um2    the bounding box of diode_comparator  4576 um2     met (stretch)
``efficiency_127mv``   at least 55%                22.854%      ss_hot                                -32.146%     missed (stretch)
``trip_fall``          at most 0 mV                -4.4 mV      ss_cold                               4.4 mV       met
``trip_fall_3sigma``   at most 0 mV                -0.90917 mV  ss_cold, 3sigma of 40 samples         0.90917 mV   met
``gate_falls``         at least 1, at most 1       1            tt                                    0            met
``gate_falls_127mv``   at least 1, at most 1       1            tt                                    0            met
``delay_off``          at most 100 ns              564.61 ns    ss_hot                                -464.61 ns   missed
``enable_charge``      at most 5 pC                17.653 pC    sf_hot                                -12.653 pC   missed
``wake``               at most 1000 ns             8000 ns      tt                                    -7000 ns     missed
=====================  ==========================  ===========  ====================================  ===========  ======================

Generated by ``elver-size sheet comp -from build/signoff/diode_comparator``
from the signoff run of commit eabaa4c on 2026-12-21.

.. figure:: images/diode_comparator_trips.png

   Rising and falling trips without mismatch against temperature, one curve for
   each process corner. The tt corner is run at 27 C only.

.. figure:: images/diode_comparator_mismatch.png

   Falling trip of the 40 fixed-seed mismatch samples at ss_cold, the corner of
   the worst ``trip_fall_3sigma``, with the sample mean (-4.64 mV) and mean + 3
   sigma (-0.90917 mV). Sigma is the sample standard deviation.

.. datasheet end

Measured after extraction
-------------------------

The table gives each row's worst figure over the nine corners, from
``signoff run signoff/diode_comparator.toml`` at commit de06c80 on the
extracted layout (parasitics "rc"). The 3-sigma rows use 40 fixed-seed
mismatch samples at every corner.

==============================  ==============  ==========  ============
Row                             Limit           Worst       Corner
==============================  ==============  ==========  ============
Supply current, enabled         at most 6 uA    5.05 uA     ff, -40 C
Supply current, disabled        at most 100 nA  0.17 nA     ff, 85 C
Turn-on delay                   at most 60 ns   19.4 ns     ss, 85 C
Rising trip                     5 to 50 mV      20.4 mV     ss, -40 C
Rising trip, mean - 3 sigma     5 to 50 mV      17.6 mV     ss, -40 C
Hysteresis                      10 to 40 mV     33.0 mV     ff, 85 C
Hysteresis, mean + 3 sigma      10 to 40 mV     34.7 mV     ff, 85 C
Falling trip                    at most 0 mV    -4.4 mV     ss, -40 C
Falling trip, mean + 3 sigma    at most 0 mV    -0.91 mV    ss, -40 C
GATE falls, 261 mV              exactly 1       1           every corner
GATE falls, 127 mV              exactly 1       1           every corner
Turn-off delay                  at most 100 ns  564.6 ns    ss, 85 C
Wake-up time                    at most 1 us    8 us bound  every corner
Enable charge                   at most 5 pC    17.7 pC     sf, 85 C
Efficiency, 261 mV              at least 55%    56.0%       ss, 85 C
Efficiency, 127 mV (stretch)    at least 55%    22.9%       ss, 85 C
Area (bounding box)             20000 um2       15424 um2
==============================  ==============  ==========  ============

The rising trip climbs from 20.4 mV at -40 C to 27.2 mV at 85 C, while the
falling trip stays between -4.4 and -5.8 mV, so the hysteresis grows with
temperature. The falling trip's mean + 3 sigma has 0.91 mV of margin at the
cold corners, less than the 3 mV that ``comp`` aims at. The turn-on delay rose
from 14.1 ns (commit da8a398) to 19.4 ns, because C_K and its bottom plate load
N1.

Three rows of the project's own and the efficiency row at 127 mV are not
met, and all stand in ``signoff/pending``. The turn-off delay is 375 to 565 ns, because
COMP is slewed by the release current 2 (i_P2 - i_HYST), 0.45 uA at tt,
through its own and its wiring's capacitance. The wake-up row asks for a
response within 60 ns to a step 5 mV above the settled trip, and the core
takes 255 to 372 ns for that on the schematic even with its bias settled, so
the wake testbench reads its 8 us bound at every corner ("Wake-up" gives the
analysis and its three attempts). The enable charge
comes from the start-up, as "Enable charge" explains. The efficiency at
127 mV fails through the late release in the receiver, as the receiver
testbench section explains. The turn-on delay meets its row because the delay testbench
drives VSW 300 mV past VRECT.

Receiver testbench
------------------

The receiver and receiver_low testbenches run one deck,
``designs/diode_comparator/benches/receiver_body.sp``, at 261 and at
127 mV peak EMF (``receiver.sp`` and ``receiver_low.sp`` set the EMF and
include it). The deck holds the coil and EMF at 125 kHz, the switches of the
stage design point (``build/netlist/stage.spice``), two instances of the
block fed from VRECT, and a timed ideal controller. Each NMOS switch is driven
by an inverter of kit devices from its own 1.8 V source, and each M_P is
driven by GATE of its block.

=====================================  ==========================================
Controller event                       Time
=====================================  ==========================================
EN of a side rises                     ``lead`` (3 us) before that side opens
M_N of a side opens                    at the EMF's zero crossing
M_N closes                             once the block has fired and GATE is high
                                       again, and VSW is below VRECT/2
EN falls                               when M_N closes
=====================================  ==========================================

The lead is the shortest of those tried at which the efficiency row holds at
every corner after extraction. In runs outside CI on the tree of commit
5f5f77d, the worst corner (ss, 85 C) read 49.5% at 2.5 us against 56.0% at
3 us, and 1 us cost 20 points at tt (44.2% against 64.3% at 2 us), because
the reference is still settling and the block releases later. GATE fell
exactly once at every lead tried.

EN is driven by a kit inverter from the source that feeds the NMOS gate
inverters of its side, so that charge drawn through EN counts as a loss. The
controller itself is ideal and belongs to the testbench only. The figures are
averaged over the two whole periods after the first two, from 2.25 periods
after the start, an EMF peak where no switch moves.

==========================  ====================================================
Figure                      Meaning
==========================  ====================================================
``efficiency_pct``          power into VRECT less the power of the NMOS drivers'
                            sources, over the EMF power
``p_emf_uw``                power that the EMF delivers
``p_esr_uw``                loss in the coil's ESR
``p_switch_n_uw``,          conduction of the NMOS and PMOS channels while their
``p_switch_p_uw``           gates are on
``p_body_uw``               conduction of the four switches while their gates
                            are off, in their body diodes
``p_drive_n_uw``            power of the NMOS drivers' sources, EN inverters
                            included
``p_drive_p_uw``            charge into the M_P gates times VRECT
``p_blocks_uw``             the blocks' draw from VRECT less ``p_drive_p_uw``
``p_coil_uw``               change of the coil's stored energy over the window
``p_rest_uw``               P_EMF less the power into VRECT, the loss parts and
                            the blocks' draw, which is under 1% of P_EMF
``gate_falls``              GATE falling edges in one de-energizing period,
                            one line for each period of either side
``gate_falls_max``          the largest of them
``release_ma_min``,         coil current at the last rise of GATE in each
``release_ma_max``          period, forward positive, the lowest and highest
==========================  ====================================================

The event figures are read by ``scripts/receiver_events.tcl`` from the
waveforms that the deck writes. A de-energizing period of a side is the time
during which its M_N gate is below VRECT/2, and only periods wholly inside the
measured window count. The script fails when a file, a column or a window
value is missing or garbled, or when no whole period lies in the window.

At -40 C the disabled blocks left the matrix so ill-conditioned that each
factorization took four times as long, so the deck ties every node to ground
through 1 Tohm. In runs of the extracted block outside CI, on the tree of
commit d6d8abb, that moved the efficiency by less than 0.1 point at tt and at
ff, -40 C, and cut the run at ff, -40 C from about six minutes to one.

The table gives the receiver's figures after extraction at every corner, from
``signoff run signoff/diode_comparator.toml`` at commit de06c80. GATE falls
exactly once in every de-energizing period at every corner and both EMFs.

.. list-table::
   :header-rows: 1

   * - Corner
     - Efficiency at 261 mV
     - P_EMF
     - Release
     - Efficiency at 127 mV
     - P_EMF
     - Release
   * - tt
     - 61.5%
     - 501 uW
     - -3.42 mA
     - 34.4%
     - 231 uW
     - -3.27 mA
   * - ss, -40 C
     - 65.2%
     - 479 uW
     - -3.09 mA
     - 40.9%
     - 218 uW
     - -2.96 mA
   * - ss, 85 C
     - 56.0%
     - 518 uW
     - -3.70 mA
     - 22.9%
     - 244 uW
     - -3.64 mA
   * - ff, -40 C
     - 64.8%
     - 493 uW
     - -3.30 mA
     - 39.5%
     - 226 uW
     - -3.17 mA
   * - ff, 85 C
     - 58.2%
     - 518 uW
     - -3.71 mA
     - 28.2%
     - 240 uW
     - -3.55 mA
   * - sf, -40 C
     - 64.4%
     - 491 uW
     - -3.26 mA
     - 39.3%
     - 224 uW
     - -3.12 mA
   * - sf, 85 C
     - 59.5%
     - 504 uW
     - -3.46 mA
     - 31.4%
     - 231 uW
     - -3.28 mA
   * - fs, -40 C
     - 65.3%
     - 484 uW
     - -3.15 mA
     - 41.0%
     - 220 uW
     - -3.01 mA
   * - fs, 85 C
     - 59.9%
     - 502 uW
     - -3.42 mA
     - 32.1%
     - 230 uW
     - -3.25 mA

The release column gives the lowest coil current at release, where negative
means that the current has already reversed. With the 3 us lead the
efficiency row (at least 55%) holds at every corner, at 56.0% at ss, 85 C in
the worst case, and the 127 mV row fails everywhere. Both are set by the
release, not by the hold. GATE rises 0.56 to 0.67 us after the coil current
crosses zero (560 ns at ss, -40 C, 618 ns at tt and 671 ns at ss, 85 C at
261 mV), with 3.1 to 3.7 mA flowing backward, against a peak of 1.86 mA by
eq. (6). That current is carried into the next half cycle, so P_EMF reaches
479 to 518 uW at 261 mV against 154.8 uW by eq. (8), and the ESR and switch
losses grow with it. The release is set by COMP's slew, which the turn-off
delay row measures (375 to 565 ns on the release testbench), and at the
slower slope of the receiver it takes longer. The extracted layout adds to
it: COMP's wiring couples 22 fF to N1, which kicks COMP up as N1 rises, and
12 fF to M.

In the same runs outside CI, which simulated 3.25 periods, one run took about
15 s on the schematic at tt, and on the extracted netlist about 55 s at tt and
61 s at ff, -40 C, each on one core. The testbench now simulates 4.25
periods, because the efficiency is measured after the first two.

Trip testbench
--------------

The trip testbench (``designs/diode_comparator/benches/trip.sp``) reads both
trips with DC sweeps, because a ramp slow enough to be quasi-static costs more
than the whole mismatch run. It does so in two sweeps, each of which walks VSW
up from VRECT - 80 mV to VRECT + 80 mV and then back down:

1. The first sweep walks in 4 mV steps and brackets each trip within 4 mV.
2. The second sweep walks in 4 mV steps to at least 12 mV before the first
   point past each trip in the first sweep, in 1 mV steps to 6 mV before it,
   and on in 0.1 mV steps, which therefore start 2 to 6 mV before the trip.
   The first 0.1 mV step at which GATE crosses VRECT/2 is the trip.

Every walk starts at the sweep's origin, because inside the hysteresis band
only the path sets the state. The downward walk continues the upward one, so
no sweep starts from an operating point at VRECT + 80 mV. At tt that point
needed gmin stepping from scratch and about 340 Newton steps, as many as the
rest of the downward walk in 1 mV steps. A window that ends short of its trip widens, and a
walk that flips before its window, or that reaches a point with GATE outside
the supply, is repeated in 1 mV steps from the origin. The first sweep is
repeated in 1 mV steps as well when it reaches such a point, which one
mismatch sample of the extracted block at sf, -40 C needed in the signoff run
of the tree committed as d6d8abb.

Near a trip the DC solution is ill-conditioned, so the reading depends on the
steps of the approach as well as on the trip. The bench is therefore compared
with a plain 0.1 mV sweep of the same netlist (``tests/cases/trip_full_sweep.sp``)
in ``make test``. On the schematic both read the same trips at tt, at ss,
-40 C and at ff, 85 C, each with mismatch samples 1 to 3. On the 369 run
decks of the extracted block from the signoff run at commit ae2c624, run
again outside CI at commit 2bba991, the bench reads 355 runs exactly as the
plain sweep, 12 falling trips 0.1 to 0.3 mV away and 2 rising trips 0.1 mV
away. The bench it replaces read 324 of them exactly, 41 falling trips
0.1 to 0.4 mV away and 5 rising trips 0.1 mV away. The worst rising trip,
falling trip and hysteresis over the 369 runs are the same for all three
decks.

One run on the extracted block at tt, 27 C takes 1.02 s on one core (median
of three) against 2.86 s for the bench it replaces, on the same machine at
commit 2bba991. Over the 369 runs of the trip rows, run seven at a time, it
takes 2.20 s on average against 3.33 s, and 2057 Newton steps against 3192.
The cold corners cost more, because there every sweep start and most flips
fall back to gmin stepping.

On clean clones run at the same time on two cores each (``taskset``),
``.ci/run`` took 688 s at commit a02408a, with 516 s for the signoff run and
484 s for its spec group, against 893 s, 731 s and 690 s at commit ae2c624
with the bench it replaces.
