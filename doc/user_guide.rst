elver-size user guide
=====================

elver-size sizes the capacitor-free switched-inductor power receiver on the
thick-oxide devices of IHP SG13G2. Every sizing step reads those devices
through device tables, which ``elver-size lut`` makes from the kit's PSP
models with ngspice. The power-stage and comparator steps look up drain
current, transconductance and gate charge in these tables instead of using
square-law formulas, so the tables set the accuracy of the tool.

Device tables
-------------

You make the tables of one device with one command. Several lengths can be
given at once, separated by commas::

    bin/elver-size lut -dev sg13_hv_pmos -l 0.45u
    bin/elver-size lut -dev sg13_hv_nmos -l 0.45u,2u,8u -plot

Each length gives one file, ``build/lut/DEVICE_L.lut`` (for example
``build/lut/sg13_hv_pmos_0.45u.lut``), which holds every corner and
temperature. One ngspice process runs each corner, so the models load once a
corner, and the command prints a line as each corner ends. A file is written
under a temporary name and renamed when it is complete, so a run that fails
or is stopped leaves no partial table and keeps the old one.

=============  ===================  ===============================================
Option         Default              Meaning
=============  ===================  ===============================================
``-dev``       (required)           ``sg13_hv_nmos`` or ``sg13_hv_pmos``
``-l``         (required)           drawn lengths, at least 0.45u each
``-corners``   ``tt,ss,ff,sf,fs``   process corners of the MOS models
``-temps``     ``-40,27,85``        temperatures in °C
``-grid``      ``full``             ``full``, or ``coarse`` for quick tests
``-jobs``      number of cores      ngspice processes at once
``-o``         ``build/lut``        output folder
``-plot``      off                  also draw the two PNG plots of each table
=============  ===================  ===============================================

The command exits with status 2, and writes nothing, on a missing or
garbled value, an unknown option, corner or grid, a device that the kit does
not have, a length below 0.45 um, or a ``PDK_ROOT`` without ``ihp-sg13g2``.
It exits with status 1 when a run fails and names the run folder under
``build/runs/pPID/``, PID being the command's process ID, where the deck, the
kit's ``.spiceinit`` and ``ngspice.out`` can be read. Two commands at once,
even for the same device and corner, run in folders of their own.

What a table holds
~~~~~~~~~~~~~~~~~~

Every value is simulated for one device of W = 10 um with one finger and
scales with W. If you draw a different finger width, the scaling holds only
as far as the narrow-width effects of the model allow. Note that the gate
charge and C_gg of the hv NMOS do not scale with the number of fingers. The
kit divides the NMOS outer fringe capacitance by ng, so a device of 198
fingers of 10 um holds 13% less gate charge at 1.8 V than 198 times the
table's single finger (``tests/test_lut_fingers.tcl``, a listed miss). The hv
PMOS has no fringe term and scales exactly, and g_ds scales exactly for both.

=======  ================================================  ===================
Axis     Full grid                                          Coarse grid
=======  ================================================  ===================
V_GS     0 to 1.8 V in 10 mV steps                          50 mV steps
V_DS     0 to 0.15 V in 10 mV steps, then 0.2 to 1.8 V     0, 50 mV, then
         in 50 mV steps                                     0.3 V steps
V_SB     −0.3 to −0.15 V in 50 mV steps, −0.1 to 0.1 V      nine values from
         in 10 mV steps, 0.2 to 0.6 V in 0.1 V steps        −0.3 to 0.6 V
=======  ================================================  ===================

A negative V_SB forward-biases the source junction. The pair of the
comparator needs it, because MP1's source sits a few tens of millivolts above
the shared n-well at the trip. For the PMOS, the table holds V_SG, V_SD and
V_BS in the V_GS, V_DS and V_SB columns, so both devices read the same way
and every current of normal operation is positive.

========  =====  ==================================================================
Column    Unit   Meaning
========  =====  ==================================================================
``id``    A      drain current of the channel
``gm``    S      transconductance
``gds``   S      output conductance
``cgg``   F      gate capacitance, with both overlap capacitances
``vth``   V      threshold voltage (not scaled with W)
``ijs``   A      source junction current at V_GS = 0, positive when forward biased
``ijd``   A      drain junction current at V_GS = 0, positive when forward biased
``qg``    C      gate charge Q_G(V_GS) at V_DS = 0
========  =====  ==================================================================

Note that the ``cgg`` opvar of the kit's PSP model leaves the gate overlap
out. At 1.8 V that is a third of the total, so the table adds ``cgsol`` and
``cgdol`` back. Q_G is the integral of that C_gg over V_GS, which is the
charge that a gate driver draws. Gate-drive energy is Q_G·V, not C_gg·V².

Looking up values
~~~~~~~~~~~~~~~~~

The sizing commands read tables through ``lib/elver/lut.tcl``. A point is a
dict of ``corner``, ``temp``, ``vgs``, ``vds`` and ``vsb``, with an optional
width ``w`` (default 10 um)::

    set table [elver::lut::load build/lut/sg13_hv_pmos_0.45u.lut]
    elver::lut::value $table id {corner tt temp 27 vgs 0.65 vds 0.9 vsb -0.025 w 16u}

====================================  ===============================================
Command                               Returns
====================================  ===============================================
``elver::lut::load PATH``             a handle of the table
``elver::lut::field TABLE KEY``       a header field (``device``, ``l``, ``vgs`` ...)
``elver::lut::value TABLE COL PT``    one column at the point
``elver::lut::vgs TABLE PT``          V_GS at which the drain current is ``id`` of PT
``elver::lut::gm_id TABLE PT``        g_m/I_D
``elver::lut::gate_charge TABLE PT``  Q_G at V_GS of PT, with no ``vds``
====================================  ===============================================

Values are interpolated linearly in V_GS, V_DS and V_SB. Drain current,
g_m and g_ds are interpolated in the log of their magnitude along V_GS and
V_SB, and g_ds and the junction currents along V_DS as well, because they
change by decades there. Between two V_SB lines, the columns of the points
section (I_D, g_m, g_ds and C_gg) are blended at the same V_GS − V_th, not at
the same V_GS: V_th is blended linearly between the lines, and each line is
read at the point's V_GS moved by its own V_th less that blend. Where a moved
V_GS would leave the table, both lines are read at the point's V_GS.
``vgs`` solves for V_GS on each V_SB line, with the current blended along
V_DS as ``value`` blends it, and blends the V_GS of the two lines linearly. Corners and temperatures are never interpolated. A
point outside the grid, a corner or temperature that the table lacks, or a
current beyond the table stops the lookup with an error. ``load`` keeps a
table's handle and the blocks read so far while the file's size and the CRC-32
of its bytes are the same, so a table rewritten within the same second is
read again. It refuses a
table made from other model files than the kit's in use, because the header
records the CRC-32 of ``cornerMOShv.lib``, ``sg13g2_moshv_mod.lib``,
``sg13g2_moshv_parm.lib`` and ``psp103.osdi``.

Accuracy
~~~~~~~~

``tests/test_lut.tcl`` compares full tables of both devices with direct
ngspice operating points at sixteen points that lie between grid lines on
every axis, each at all five corners and all three temperatures (480
comparisons). Six of the points lie between the V_SB lines that are 0.1 V or
50 mV apart, in weak, moderate and strong inversion and in the linear
region. Four lie between the V_DS lines at 50 and 100 mV within about 0.1 V
of V_th, at V_SB from 0.3 to 0.46 V, and one at V_DS = 0.174 V, between
the 0.15 and 0.2 V lines. The table below gives the largest deviation over
all of them, from ``tclsh tests/run.tcl lut`` on the working tree of the
commit that added those five points. Drain currents were read at
the drain source, and g_m and g_ds were taken from them by differences of
1 mV. Each bound is held by a test just inside it and one just past it.

===============  =========================================  ===========  ======
Figure           Where the largest deviation lies           Largest      Bound
===============  =========================================  ===========  ======
I_D              PMOS, ss, −40 °C, V_SB = 0.153 V, weak     +0.84%       2%
V_GS for I_D     NMOS, ff, 85 °C, V_SB = 0.25 V, strong     +0.67 mV     1 mV
g_m              PMOS, ss, −40 °C, V_SB = 0.153 V, weak     +0.81%       2%
g_ds             PMOS, sf, 27 °C, V_DS = 0.174 V            +4.6%        5%
C_gg             NMOS, ff, 85 °C, V_DS = 0.174 V            +0.19%       2%
V_th             PMOS, fs, 85 °C, V_SB = 0.154 V            −0.21 mV     1 mV
I_JS, I_JD       PMOS, tt, −40 °C, V_SB = 0.153 V (I_JS)    +4.7%        5%
g_m/I_D          NMOS, ff, 85 °C, V_DS = 0.174 V            −0.27%       3%
Q_G              0.9 and 1.8 V, tt at 27 °C                 −0.89%       2%
===============  =========================================  ===========  ======

Before this comparison was widened, the table blended every line at the same
V_GS and stepped V_SB by 0.1 V below −0.1 V. A probe of seven of these points
outside CI (on the tables of commit eabaa4c) read the hv PMOS I_D up to 3.1%,
g_m up to 4.3% and g_ds up to 3.9% low, at −40 °C, V_SB = −0.254 V and at
0.154 V. Blending at the same V_GS − V_th brought those within 1.2%, but the
source junction current at V_SB = −0.254 V still read up to 7.3% high at
27 and 85 °C. The lines at −0.25 and −0.15 V mend it.

The V_DS lines were 50 mV apart above 50 mV until the four points near V_th
were added. There the current still bends along V_DS, because the factor
1 − exp(−V_DS/U_T) is far from saturated at 50 mV, and the same run on
that grid read I_D up to 4.2% low, g_m up to 4.6% low, V_GS up to 4.2 mV
high and g_ds up to 57% high, at every corner and temperature (hv PMOS,
ff, 85 °C for I_D). MP1 works there while GATE is asserted. The lines at
10 mV steps up to 0.15 V mend I_D, g_m and V_GS. g_ds then still read
10.5% high between the 0.15 and 0.2 V lines, which blending g_ds in the log
of its magnitude along V_DS mends.

Q_G is compared with the integral of the gate current of a 1 us
ramp (drain, source and bulk grounded), which gives Q_G/V at 1.8 V of 1.99 fF/um for the hv NMOS and
1.73 fF/um for the hv PMOS at L = 0.45 um.

The g_m/I_D plot below is drawn by ``-plot`` from the full table of the hv
NMOS. The weak-inversion plateau at 27 °C lies near 28 1/V, a slope factor
of about 1.4.

.. figure:: images/sg13_hv_nmos_0.45u_gmid.png

   g_m/I_D against I_D/W of sg13_hv_nmos at L = 0.45 um, tt, V_DS = 0.9 V,
   V_SB = 0, from ``elver-size lut -dev sg13_hv_nmos -l 0.45u`` at commit
   c9237e5.

Time and size
~~~~~~~~~~~~~

A full table of one device at one length holds 4.0 million points (181 by
49 by 30 by three temperatures by five corners) and is 294,251,099 bytes
(280.6 MiB), against 246,551,026 bytes with the 41 V_DS lines of commit
9202d54. The times below are whole-process wall times of
``bin/elver-size lut -dev DEVICE -l 0.45u`` with ``taskset -c 6,7`` on two
cores of the 8-core machine of the project, the median of three runs on
2026-12-21. The runs of commit 9202d54 and of the working tree with the new
V_DS lines were interleaved, while a review's ngspice runs shared the
machine. On these two cores both took nearly twice as long as an earlier
measurement on cores 0 and 1 (40.9 s for sg13_hv_nmos at commit eabaa4c),
so the ratio is the figure to compare.

================  ==============  ==============  =========
Device            41 V_DS lines   49 V_DS lines   Ratio
================  ==============  ==============  =========
sg13_hv_nmos      80.5 s          92.0 s          1.14
sg13_hv_pmos      78.4 s          93.5 s          1.19
================  ==============  ==============  =========

ngspice takes most of the time, about 11 to 15 s for each corner on an idle
core, and five corner runs on two cores take three rounds. The aim of 30 s
on two cores is not met, and the ``signoff/pending`` row ``elver:lut:time``
holds it open. Runs of the same deck varied by up to 30% on this machine.

File format
~~~~~~~~~~~

A table is plain text. Its first line names the command that wrote it. The
header gives the kit, the model files and their checksums, the device, L, W,
the number of fingers, the corners, the temperatures, the values of each
axis and the columns of each section. One ``block`` line for each corner,
temperature and V_SB gives the block's byte offset after the ``data`` line
and its size, so a lookup reads only the blocks that it needs. Each block
starts with ``block CORNER TEMP VSB`` and holds three sections:

* ``points``, one row for each V_DS and V_GS, V_GS running fastest
* ``sweep``, one row for each V_DS
* ``charge``, one row for each V_GS

Every number is written with five significant digits as ngspice's
``wrdata`` writes it. A lookup checks each block that it reads, row by row,
and stops on a row that is cut short or garbled.

Power stage
-----------

The receiver has two energizing NMOS switches M_N+ and M_N− and two PMOS diode
switches M_P+ and M_P− into VRECT. ``elver-size stage`` sizes them from the
coil, the EMF and the device tables, and writes the design point that the
comparator and its testbenches take their switch load from::

    bin/elver-size stage -f0 125k -q 29 -rs 9.66 -vemf 261m -vrect 1.8

The coil inductance follows from Q and ESR, L_S = Q·R_S/(2π·f0). Eqs. (6) and
(8) of the capacitor-free receiver paper give the peak energizing current
Δi_L and the EMF power P_EMF, and the coil then drains into VRECT in
τ_DE = L_S·Δi_L/V_RECT. The RMS currents are taken from half-sine energizing
parts that fill the period (i²_EN = 3/8·Δi_L²) and two linear ramps of τ_DE a
period (i²_DE = Δi_L²·2·τ_DE·f0/3). The conduction loss of eq. (10) uses R·W
of each device, read from the tables as 1/g_ds at V_GS = V_RECT, V_DS = 0 and
V_SB = 0, and the gate-drive loss of eq. (11) uses the table's gate charge
Q_G(V_RECT) per width in place of C_ox·W·L·V_RECT. Each loss then has the
form a/W + b·W, so each pair of switches is least lossy at W = sqrt(a/b),
where conduction and gate drive are equal. The widths are drawn in whole
fingers of 10 um, the finger of the tables.

The threshold EMF is given three ways. Eq. (9) counts gate drive and bias
only. The second figure adds the conduction losses, which scale with the
square of the EMF, and the third adds the body diodes, which carry Δi_L
during the comparator's turn-on delay twice a period. Each is the lowest EMF
at which the net output power is positive. The bias power is that of two
comparators, each enabled for the wake-up time and its de-energizing time
once a period, at the enabled current ``iq`` of the comparator design point.

=============  ==========================================  ===============================================
Option         Default                                     Meaning
=============  ==========================================  ===============================================
``-f0``        (required)                                  EMF frequency
``-q``         (required)                                  coil quality factor at f0
``-rs``        (required)                                  coil ESR in ohm
``-vemf``      (required)                                  peak EMF
``-vrect``     (required)                                  rectified output, at most 1.8 V (the tables' end)
``-l``         ``0.45u``                                   length of all four switches
``-corner``    ``tt``                                      corner of the table values
``-temp``      ``27``                                      temperature of the table values in °C
``-lut``       ``build/lut``                               folder of the device tables
``-sizing``    ``designs/diode_comparator/sizing.tcl``     comparator design point, for ``iq``
``-pbias``     from ``-sizing``                            bias power of both comparators, in place of ``iq``
``-twake``     ``1u``                                      enabled time before each de-energizing period
``-tdelay``    ``10n``                                     comparator delay for the body-diode loss
``-vdiode``    ``0.5``                                     body-diode drop during that delay
``-trip``      ``25m``                                     rising trip of the behavioural comparators
``-o``         ``designs/receiver/stage.tcl``              design point file
``-jobs``      number of cores                             ngspice processes at once for ``-check``
``-check``     off                                         also run the width sweep
=============  ==========================================  ===============================================

The default ``-vdiode`` is the forward drop of the body diode of an 840 um hv
PMOS at tt, 27 °C, which an operating point puts at 0.45 V at 0.36 mA and
0.55 V at 1.86 mA. The command exits with status 2, and writes nothing, on a
missing or garbled value, a frequency, Q, ESR, EMF or V_RECT that is zero or
negative, a V_RECT above 1.8 V, a missing table or a comparator design point
without ``iq`` when ``-pbias`` is not given.

The report at the default point, from ``make stage`` on the full tables, is
below. The rows up to E_GD are from commit c4e3248. The last four are from
commit da8a398, where the comparator sized by ``comp`` predicts an enabled
current of 3.793 uA at tt.

==============  ==============  ================================================
Figure          Value           Basis
==============  ==============  ================================================
L_S             356.7 uH        Q·R_S/(2π·f0)
Δi_L            1.863 mA        eq. (6)
P_EMF           154.8 uW        eq. (8)
τ_DE            369.2 ns        L_S·Δi_L/V_RECT
i_L,EN RMS      1.141 mA        half-sine energizing parts
i_L,DE RMS      326.9 uA        de-energizing ramps
R_N·W           2.312 kΩ·um     1/g_ds at V_GS = 1.8 V, V_DS = 0
R_P·W           9.003 kΩ·um     1/g_ds at V_SG = 1.8 V, V_SD = 0
Q_G/W NMOS      3.549 fC/um     gate charge at 1.8 V (1.97 fF/um)
Q_G/W PMOS      3.109 fC/um     gate charge at 1.8 V (1.73 fF/um)
W_N             1980.9 um       drawn 1980 um in 198 fingers
W_P             829.2 um        drawn 830 um in 83 fingers
P_C NMOS        3.164 uW        both switches at W_N
P_GD NMOS       3.164 uW        both switches at W_N
P_C PMOS        1.16 uW         both switches at W_P
P_GD PMOS       1.16 uW         both switches at W_P
P_RS            13.61 uW        coil ESR
E_GD            34.59 pJ        four drawn gates a period
P_BIAS          1.833 uW        2 × 3.793 uA for 1 us + τ_DE, at the eq. (9) threshold
v_EMF(MIN)      52.05 mV        eq. (9)
v_EMF(MIN)      55.02 mV        with conduction
v_EMF(MIN)      57.28 mV        and body diodes for 10 ns at 0.5 V
==============  ==============  ================================================

The design point file holds the inputs, the coil figures, the optimum widths
and losses, the drawn switches as ``device MN`` and ``device MP`` lines and
the gate charge of each drawn switch (``qg_n``, ``qg_p``). It is read like a
sizing file, and its first line names the command that wrote it. ``make
stage`` writes the same point to ``build/receiver/stage.tcl``, and the
signoff run compares it with the committed file, so you run the command
without ``-o`` to renew the committed point after a change. ``make netlist`` turns its switches into the parameters
``switch_p_w``, ``switch_p_l`` and ``switch_p_ng`` (and the same for
``switch_n``) in ``build/netlist/stage.spice``, which the signoff
configuration includes, so GATE is loaded in every bench by M_P at the stage
design point.

Width check
~~~~~~~~~~~

``-check`` simulates the receiver at tt, 27 °C. The coil and its EMF drive
the four kit switches, each gate from a CMOS inverter of kit devices (W/20
PMOS, W/40 NMOS) with its own 1.8 V DC source, and the gate-drive power is
that source's average power. An ideal pulse source on a gate would give back
most of the charge on the falling edge and hide the gate-drive loss. The
comparators are behavioural. Each asserts at VSW = VRECT + ``-trip`` within
1 ns, releases at VRECT, where the coil current is zero as eq. (8) assumes,
and takes 20 ns to release, so the dip that M_P's own gate edge couples into
VSW at turn-on does not release it. An ideal controller opens M_N+ at the
falling zero crossing of the EMF (M_N− at the rising one) and closes it again
once the comparator has released and VSW has fallen below VRECT/2. A latch
lets M_P engage only once a period, because the gate's kick through C_gd at
release lifts VSW past the rising trip again.

W_N is swept over 0.25 to 4 times its prediction with W_P at its prediction,
and then the other way round, nine points each on a log scale, 17 runs in
all. Each run lasts four periods, and every power is averaged over the last
two. The loss of a pair is the conduction (v·i of both switches, body diodes
included) plus the gate drive of both. A parabola in log W through the lowest
point and its neighbours gives the minimum, and a lowest point at either end
is reported as not bracketed. The check passes when both minima lie within
30% of the predicted widths, the simulated P_EMF lies within 10% of eq. (8),
and every gate falls exactly once a period. It exits with status 1 otherwise.

The 17 runs take 24 s on two cores (``taskset -c 0,1``, ``-jobs 2``) at
commit d7e3416, about 2.5 s each. The sweep from ``make stage`` at commit
c4e3248:

==========  =========  ==========  ==========  =========  =========  ==========  ==========
W_N (um)    P_C (uW)   P_GD (uW)   sum (uW)    W_P (um)   P_C (uW)   P_GD (uW)   sum (uW)
==========  =========  ==========  ==========  =========  =========  ==========  ==========
495.2       11.379     0.795       12.173      207.3      4.353      0.213       4.567
700.4       8.498      1.121       9.619       293.2      3.236      0.295       3.531
990.5       5.914      1.636       7.550       414.6      2.420      0.411       2.831
1400.7      4.307      2.370       6.677       586.3      1.851      0.794       2.644
1980.9      3.179      3.239       6.417       829.2      1.382      0.927       2.310
2801.5      2.350      4.778       7.128       1172.6     1.038      1.437       2.475
3961.9      1.755      6.902       8.657       1658.4     0.930      2.132       3.062
5602.9      1.386      9.860       11.246      2345.3     0.896      3.262       4.159
7923.7      1.172      14.709      15.881      3316.7     1.306      4.068       5.374
==========  =========  ==========  ==========  =========  =========  ==========  ==========

The W_N minimum lies at 1827.7 um, 0.923 of the prediction, and the W_P
minimum at 879.5 um, 1.061 of it. The simulated P_EMF is 154.27 uW, 0.3%
below eq. (8), and 136.2 uW reaches VRECT at the predicted widths. At the
predicted widths the NMOS gate drive reads 2% above eq. (11) and the PMOS
gate drive 20% below it, because the PMOS gate moves while VSW swings, so
its charge differs from Q_G at V_DS = 0. The PMOS conduction includes the
body diodes during the turn-on, which is why it rises again at the widest
point.

``tests/test_gate_drive.tcl`` drives one switch alone from an inverter at
125 kHz and compares the rail's power with Q_G·V·f from the tables. The
840 um PMOS reads 1.044 of it. The 2000 um NMOS reads 0.924, because of the
finger effect described under the tables, and an ideal pulse source on the
same gate reads 0.154.
Comparator
----------

The diode-switch comparator senses VSW against VRECT and pulls GATE low to
turn on the receiver's PMOS switch M_P. ``elver-size comp`` sizes every device
of the block from the device tables, the kit's mismatch parameters and the
stage design point, and writes the sizing, the xschem schematic and the
symbol::

    bin/elver-size comp -vrect 1.8 -iq 5u -trip 25m -hyst 30m

The input pair MP1 and MP2 shares one n-well at VRECT and has its gates
joined at G. MP2 is diode connected and carries i_P2 from the sink MB. MPB
feeds the same current into the diode MN2, and MN1, twice MN2, sinks 2·i_P2
from COMP. The asserted output switches M_HYST onto MN2's input, so MN1 then
sinks 2·(i_P2 − i_HYST) and COMP falls back only at a lower VSW. Both trips
follow eq. (12) of the capacitor-free receiver paper in its general form,
and ``comp`` solves them on the ``sg13_hv_pmos`` table at the pair's length,
with MP1's source above the shared well (a forward V_SB of a few tens of
millivolts) and MP1's drain at COMP = 0.9 V. Deep in weak inversion the
rising trip falls to U_T·ln 2 (17.9 mV at 27 °C) whatever the size, so a
25 mV trip needs moderate inversion.

The sizing runs in this order:

1. The CTAT current I_0 = V_EB/R_CTAT is found at each of the nine sign-off
   corners by a short ngspice run of the pnpMPA and the rppd resistor, with
   the amplifier replaced by a source that holds the resistor at V_EB. The
   resistor gets the fewest 0.5 um × 60 um segments for which the predicted
   enabled current stays at or below ``-iq`` at every corner.
2. The bias branches are fixed shares of I_0 (below), each drawn at 0.8 uA
   for each square of W/L (0.1 uA for each micrometre of width at 8 um).
3. The pair's width is found by bisection for the rising trip at tt, 27 °C,
   and drawn in four equal fingers each.
4. M_HYST is sized for a falling trip ``-hyst`` below the rising one at tt.
5. The trips' sigmas are predicted at every corner from the kit's mismatch
   parameters. Each mirror device adds g_m/I_D times its V_th sigma plus its
   current-factor sigma, weighted by the change of each trip with that
   current, and the pair adds its V_th sigmas directly. g_m/I_D of each
   long device is read at its own current for each square of W/L, the
   NMOS from the 0.45 um table. The NMOS devices on
   NB are lengthened from 8 um to 16 um, at constant W/L, until the falling
   trip's mean + 3 sigma is −3 mV or lower at every corner, or the longest
   is reached.
6. The driver's last inverter moves Q_G of M_P (``qg_p`` of the stage
   design point) in ``-tedge`` with its current at V_DS = V_RECT/2, the
   first inverter is held at 0.5 um because COMP carries only the release
   current, and the middle one is their geometric mean. Each PMOS is wider
   than its NMOS by their ratio of currents.
7. The nulling resistor R_C is 1/g_m of MR, with g_m/I_D at its
   weak-inversion limit.
8. The kick capacitor C_K, a MIM capacitor from N1 to M, is 0.47 fF for
   each um2 of MN1 and MN2 gate. It pulls M down as COMP rises, so that the
   lift of M through MN1's drain cannot undo the assertion in the receiver
   (see *Diode-switch comparator*, "Kick capacitor").

=========  ============  =====================================================
Branch     Share of I_0  Device
=========  ============  =====================================================
MR         1             the CTAT current through R_CTAT
MQ         0.5           the pnp, whose V_EB sets I_0
MPN, MNB   0.5           the NB reference
MPB        0.75          the mirror input MN2
MB         0.75          i_P2 through MP2
MTAIL      0.25          the amplifier's tail
MSU2       1             the start-up branch
MN1        1.5           COMP's sink, which MP1 feeds only once asserted
=========  ============  =====================================================

MN1 and MN2 are kept at 8 um. The channel that forms in MN1 as M rises at
enable draws its charge from COMP, which nothing holds at that moment. A
16 um mirror lifted COMP past the driver's threshold and pulled GATE low for
about 40 ns after EN rose, and at 8 um COMP peaks at 0.55 V at tt.

The enable logic, the amplifier pair and its load, the start-up devices
other than MSU2, the disable switches, the hysteresis switch M_H, C_C and the
pnp are fixed sizes, which the command writes unchanged.

=============  ========================================  ==============================================
Option         Default                                   Meaning
=============  ========================================  ==============================================
``-vrect``     (required)                                supply and reference, at most 1.8 V
``-iq``        (required)                                enabled current to hold at every corner
``-trip``      (required)                                rising trip at tt, 27 °C, below 80 mV
``-hyst``      (required)                                hysteresis at tt, 27 °C
``-lpair``     ``2u``                                    length of the pair, which needs its table
``-tedge``     ``4n``                                    GATE edge at tt with M_P as its load
``-lut``       ``build/lut``                             folder of the device tables
``-stage``     ``designs/receiver/stage.tcl``            stage design point, for the GATE load
``-o``         ``designs/diode_comparator/sizing.tcl``   sizing file
``-xschem``    ``designs/diode_comparator/xschem``       folder of the schematic and symbol
``-jobs``      number of cores                           ngspice processes at once
``-check``     off                                       also run the trip and release benches on the schematic
=============  ========================================  ==============================================

The command exits with status 2, and writes nothing, on a missing or garbled
value, a V_RECT above 1.8 V, a trip outside the trip bench's sweep of 80 mV,
a pair length with no table, a missing stage design point, a rising trip
below the weak-inversion floor, a hysteresis that puts the falling trip below
−80 mV, and a hysteresis that needs i_HYST at or above i_P2. It warns when
the predicted falling trip is positive at any corner, because M_P is then
released while the coil current still flows forward, when the falling trip's
mean + 3 sigma is above −3 mV, and when the hysteresis exceeds 37 mV.

The report at the signed-off point, from ``make comp`` at commit d6d8abb, is
below. ``sig`` is the predicted sigma of each trip from mismatch,
``fall+3s`` the falling trip's mean + 3 sigma, ``i_COMP`` the release
current 2·(i_P2 − i_HYST) that slews COMP, and ``i_L`` the coil current at
which M_P is released, the falling trip over R_P of the drawn switch.

==========  ============  ====================================================
Figure      Value         Basis
==========  ============  ====================================================
I_0         702.9 nA      V_EB / R_CTAT at tt, 27 °C
R_CTAT      1.01 MΩ       33 rppd segments
i_P2        527.2 nA      MB, 0.75 I_0
i_HYST      299.9 nA      M_HYST, for 30 mV of hysteresis at tt
W_pair      26.22 um      MP1 and MP2 each, L = 2 um, four fingers
L_NB        16 um         the NMOS devices on NB
R_C         51.01 kΩ      two segments, 1/g_m of MR
GATE load   2.58 pC       Q_G of M_P at the stage design point
C_K         59.4 fF       N1 to M, 0.47 fF for each um2 of MN1 and MN2 gate
I3N, I3P    4.045, 14.44  um, for a 4 ns GATE edge at tt
==========  ============  ====================================================

========  ======  =====  =======  ======  =======  ======  =======  =======  ========  ======
Corner    I_0     iq     rise     sig     fall     sig     hyst     fall+3s  i_COMP    i_L
          uA      uA     mV       mV      mV       mV      mV       mV       nA        mA
========  ======  =====  =======  ======  =======  ======  =======  =======  ========  ======
tt        0.703   3.793  24.99    1.28    −5.02    1.54    30.01    −0.39    454.0     −0.463
ss_cold   0.748   4.037  21.28    1.24    −4.20    1.46    25.48    +0.18    483.2     −0.377
ss_hot    0.536   2.892  27.37    1.30    −5.61    1.61    32.99    −0.78    346.1     −0.405
ff_cold   0.919   4.960  22.13    1.25    −4.32    1.46    26.45    +0.06    593.7     −0.525
ff_hot    0.659   3.555  28.08    1.30    −5.79    1.59    33.87    −1.01    425.6     −0.553
sf_cold   0.825   4.454  21.58    1.25    −4.24    1.46    25.82    +0.14    533.1     −0.480
sf_hot    0.592   3.191  27.61    1.29    −5.69    1.60    33.30    −0.90    382.0     −0.509
fs_cold   0.825   4.454  21.75    1.26    −4.28    1.48    26.02    +0.16    533.1     −0.415
fs_hot    0.592   3.191  27.79    1.30    −5.70    1.61    33.48    −0.87    382.0     −0.442
========  ======  =====  =======  ======  =======  ======  =======  =======  ========  ======

At this point the −3 mV aim for the falling trip's window is out of reach.
The falling trip is set by ``-trip`` and ``-hyst`` to −5 mV at tt and moves
to −4.2 mV at the cold corners, and the pair alone spreads it by 0.88 mV
(one sigma), so the command takes the longest NB group and warns. The
sizing file holds the design point, the predicted ``iq`` at tt (which
``stage`` takes for the bias power), the enabled current at the worst
corner, I_0, i_P2, i_HYST and both trips at tt, and then every device. Its
first line names the command that wrote it.

Trip check
~~~~~~~~~~

``-check`` netlists the schematic that was just written with xschem and runs
the signoff trip testbench on it at tt, 27 °C, with GATE loaded by M_P of the
stage design point. It fails, with exit status 1, when the simulated rising
trip is more than 10 mV from the prediction. ``make comp`` runs it at both
hysteresis settings:

==========  ========  ==============  ==============  ===========
``-hyst``   Trip      Predicted (mV)  Simulated (mV)  Difference
==========  ========  ==============  ==============  ===========
30m         rising    24.99           24.30           −0.69 mV
30m         falling   −5.02           −4.80           +0.22 mV
20m         rising    25.02           24.30           −0.72 mV
20m         falling   +5.02           +5.00           −0.02 mV
==========  ========  ==============  ==============  ===========

At ``-hyst 20m`` the falling trip is predicted positive at every corner,
from +4.24 mV at ss, −40 °C to +5.64 mV at ff, 85 °C, and the command warns.

Turn-off prediction
~~~~~~~~~~~~~~~~~~~

After writing the sizing, ``comp`` predicts the turn-off delay of the
release testbench (VSW falling at 0.1 mV/ns through the falling trip) at
every corner. Past the trip, MP1's current falls as exp(−s·t/(n·U_T)) below
the release current I_rel = 2·(i_P2 − i_HYST) that MN1 sinks, and the
delay is the time at which the net current has moved COMP from its asserted
level to the first inverter's threshold. Two short ngspice runs of the flat
sized block at tt give the asserted level of COMP (an operating point with
VSW 10 mV above the falling trip) and COMP's capacitance (a small-signal run
with COMP held midway between that level and the threshold). The threshold
and n·U_T come from the tables. ``-check`` then runs the release testbench
on the schematic at tt and fails when the prediction is more than 30% away.

==========  ==============  ==============  ===========
``-hyst``   Predicted (ns)  Simulated (ns)  Difference
==========  ==============  ==============  ===========
30m         228.7           183.3           +24.8%
20m         208.5           166.4           +25.3%
==========  ==============  ==============  ===========

The prediction is for the schematic. It leaves out the wiring of the
extracted layout, which adds about 50 fF to COMP, so the signoff run reads
the turn-off delay 2 to 2.6 times longer. ``make comp`` takes 30 s on two cores
(``taskset -c 0,1``) for both sizings with their checks, and the 2 um table
that it builds first takes about as long again.

Against the signoff run
~~~~~~~~~~~~~~~~~~~~~~~

The signoff run of commit da8a398 measures the extracted block at every
corner, with 40 mismatch samples at each for the trip rows. Against it:

* The enabled current is 0.2% to 1.9% above the prediction (3.837 against
  3.793 uA at tt, 5.052 against 4.960 uA at ff, −40 °C), so the block draws
  5.05 uA at its worst corner where ``-iq`` asked for 5 uA.
* The rising trip is 0.8 to 1.1 mV below the prediction at every corner
  (24.1 against 24.99 mV at tt, 20.4 against 21.28 mV at ss, −40 °C).
* The falling trip is within 0.7 mV of the prediction (−4.4 against
  −4.20 mV at ss, −40 °C, and −5.0 against −4.32 mV at ff, −40 °C).
* The sigmas are predicted 15% to 25% high. The rising trip's sigma is
  1.03 to 1.08 mV against 1.24 to 1.30 mV, and the falling trip's 1.31 to
  1.44 mV against 1.46 to 1.61 mV. The pair's own term, 0.88 mV, already
  exceeds the measured rising sigma at some corners, so the prediction is
  kept as a conservative bound.

Datasheet (sheet)
~~~~~~~~~~~~~~~~~

``elver-size sheet comp`` writes the comparator's CACE datasheet,
``designs/diode_comparator/cace/diode_comparator.yaml``, and one xschem
testbench template for each signoff bench under
``designs/diode_comparator/cace/templates/``. It then runs the datasheet on
the schematic netlist and prints the results table, which it also writes to
``build/sheet/results.md`` with every run's value in ``values.csv``::

    make cace                                # CACE 2.13.0 into build/cace-venv
    PATH=$PWD/build/cace-venv/bin:$PATH elver-size sheet comp
    elver-size sheet comp -runner plain -jobs 2 -p trip_rise,hysteresis

The datasheet holds one parameter for each row of
``signoff/diode_comparator.limits.toml`` and ``signoff/diode_comparator.toml``,
binding and stretch alike, in the order of those files. A stretch row carries
``fail: false``. Every parameter has three conditions: ``corner`` (the names
of the limits file, tt at 27 C and the four process corners at -40 and
85 C), ``models`` (``nominal``, or ``mismatch`` for the sampled rows) and
``seed`` (1, or 1 to 40 for the sampled rows). The corners are not a product
of process and temperature, so each template loads a section
``CORNER_MODELS`` of the generated ``templates/corners.lib``, which holds the
kit's sections, ``.temp`` and ``vdd`` of that corner. The 3-sigma rows are
collated over the seeds by ``scripts/three_sigma.py``.

A template is made from its signoff deck, so a stimulus is written once. The
deck's text goes unchanged into a code block of the template, and the
comparator is placed as an instance of its symbol. The template adds the
corner's section, the seed and the DUT netlist as CACE placeholders, and a
line after each judged figure that writes it to CACE's data file. The
receiver's event figures are written by ``scripts/post.tcl``, which runs the
bench's own post script as signoff does. A test checks every template against
its deck line by line.

With ``cace`` on your PATH the command runs CACE on the datasheet, reads each
run's conditions and data file, and checks CACE's own verdicts against the
table. Without it, or with ``-runner plain``, its own runner netlists each
template once with xschem, fills in the conditions, and runs ngspice on
``-jobs`` workers, one run folder a worker and one thread a run. The plain
runner reads only the fields that the writer produces, and refuses any other
field, a missing one or a garbled value with exit status 2. Parameters that
need the same deck share a run, so the whole datasheet is 423 ngspice runs
against CACE's 1197. On 6 cores CACE took 5 min 40 s and the plain runner
2 min 19 s, and both gave the same value for every one of the 1251 results
(runs outside CI on the tree of commit e69d2e1 with the sheet command added).
``threshold_emf`` has no bench yet, and ``area`` needs the layout, so both
are listed without a value.

The schematic figures differ from the signed-off ones after extraction. On
the schematic the turn-on delay reads 9.5 ns (19.4 ns extracted), the
efficiency at 261 mV 73.3% (56.0%), and the turn-off delay 219 ns (565 ns).
The falling trip's mean + 3 sigma reads +0.49 mV at ss, -40 C on the
schematic against -0.93 mV after extraction, both over 40 seeds. The kit
scales each device's threshold mismatch with its whole area, so a
four-finger device split into four instances by the extraction has the same
spread, but the same seeds then draw other values. Sigma differs by about 30%
between the two sets, within the sampling error of 40 samples (about 11%
each), so the row's margin is smaller than the uncertainty of its own
estimate.

Datasheet from a signoff run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

After a whole signoff run, you write the datasheet section of
``doc/diode_comparator.rst`` from its results::

    elver-size sheet comp -from build/signoff/diode_comparator

The command rewrites only the lines between ``.. datasheet begin`` and
``.. datasheet end``, and draws ``doc/images/diode_comparator_trips.png``
and ``doc/images/diode_comparator_mismatch.png`` with gnuplot. The section
lists every row of ``spec/table.md`` in the run's order, with the worst
value, its corner and the margin to the nearer limit, positive when the row
is met. A line below the table names the commit of the run folder's tree,
read with git and marked "with local changes" when a tracked file differs,
and the date of ``report.json``.

Each table row is matched to its spec in ``signoff/diode_comparator.toml``
by its description. The 3-sigma rows of the rising trip and the hysteresis
share one description, so they are told apart by their limits. The
histogram shows the falling trips of the mismatch samples at the corner
where ``trip_fall_3sigma`` is worst, read from their ``run.log`` files.
Sigma is the sample standard deviation (n - 1), as in signoff, and the
command fails when the samples do not give the run's own figure.

The command exits with status 2, and writes nothing, when a file of the run
is missing or garbled, a row matches no spec or a spec has no row, the
limits of the configuration differ from the run's, a sample log lacks its
figure, or the document does not hold each marker once. It exits with
status 1 when gnuplot fails, and names the run folder under
``build/runs/pPID/``.
