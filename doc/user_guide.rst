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
``build/runs/``, where the deck, the kit's ``.spiceinit`` and
``ngspice.out`` can be read.

What a table holds
~~~~~~~~~~~~~~~~~~

Every value is simulated for one device of W = 10 um with one finger and
scales with W. If you draw a different finger width, the scaling holds only
as far as the narrow-width effects of the model allow.

=======  ================================================  ===================
Axis     Full grid                                          Coarse grid
=======  ================================================  ===================
V_GS     0 to 1.8 V in 10 mV steps                          50 mV steps
V_DS     0 to 40 mV in 10 mV steps, then 50 mV to 1.8 V     0, 50 mV, then
         in 50 mV steps                                     0.3 V steps
V_SB     −0.3 and −0.2 V, −0.1 to 0.1 V in 10 mV steps,     nine values from
         0.2 to 0.6 V in 0.1 V steps                        −0.3 to 0.6 V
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

==================================  ==================================================
Command                             Returns
==================================  ==================================================
``elver::lut::load PATH``           a handle of the table
``elver::lut::field TABLE KEY``     a header field (``device``, ``l``, ``vgs`` ...)
``elver::lut::value TABLE COL PT``  one column at the point
``elver::lut::vgs TABLE PT``        V_GS at which the drain current is ``id`` of PT
``elver::lut::gm_id TABLE PT``      g_m/I_D
``elver::lut::gate_charge TABLE PT``  Q_G at V_GS of PT, with no ``vds``
==================================  ==================================================

Values are interpolated linearly in V_GS, V_DS and V_SB. Drain current,
g_m and g_ds are interpolated in the log of their magnitude along V_GS and
V_SB, and the junction currents along V_DS and V_SB as well, because they
change by decades there. Corners and temperatures are never interpolated. A
point outside the grid, a corner or temperature that the table lacks, or a
current beyond the table stops the lookup with an error. ``load`` refuses a
table made from other model files than the kit's in use, because the header
records the CRC-32 of ``cornerMOShv.lib``, ``sg13g2_moshv_mod.lib``,
``sg13g2_moshv_parm.lib`` and ``psp103.osdi``.

Accuracy
~~~~~~~~

``tests/test_lut.tcl`` compares tables of both devices with direct ngspice
operating points at three points that lie between grid lines on every axis.
The table below gives the largest deviation over both devices, from
``tclsh tests/run.tcl lut`` at commit c9237e5. Drain currents were read at
the drain source, and g_m and g_ds were taken from them by differences of
1 mV.

===============  ================================  ===========  ==========
Figure           Points                            Largest      Bound
===============  ================================  ===========  ==========
I_D              tt at 27 °C (V_SB = 44 and        0.28%        2%
                 −25 mV), ss at 85 °C (0.25 V)
V_GS for I_D     same                              0.70 mV      1 mV
g_m              same                              0.35%        2%
g_ds             same                              1.3%         5%
C_gg             same                              0.02%        2%
V_th             same                              0.19 mV      1 mV
I_JS, I_JD       same                              1.9%         5%
Q_G              0.9 and 1.8 V, tt at 27 °C        0.89%        2%
===============  ================================  ===========  ==========

The largest V_GS and V_th errors lie at V_SB = 0.25 V, where the V_SB steps
are 0.1 V. Q_G is compared with the integral of the gate current of a 1 us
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

A full table of one device at one length holds 3.1 million points (181 by
41 by 28 by three temperatures by five corners) and is 230,114,324 bytes
(219.5 MiB). The times below are whole-process wall times of
``bin/elver-size lut -dev DEVICE -l 0.45u``, the median of three runs on
2026-12-20 at commit c9237e5, on the 8-core machine of the project and with
``taskset -c 0,1`` on two of its cores.

================  ==============  ==============
Device            8 cores         2 cores
================  ==============  ==============
sg13_hv_nmos      21.8 s          45.9 s
sg13_hv_pmos      21.3 s          34.3 s
================  ==============  ==============

ngspice takes about 11 to 15 s for the 623,000 device points of one corner,
and five corner runs on two cores take three rounds. The aim of 30 s on two
cores is not met, and the ``signoff/pending`` row ``elver:lut:time`` holds
it open. Runs of the same deck varied by up to 30% on this machine.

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
