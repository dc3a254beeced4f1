Design review findings
======================

The diode-switch comparator senses the receiver's switching node VSW against
VRECT and pulls GATE low to turn on the PMOS diode switch M_P. The signed-off
block is sized for a rising trip of 25 mV and a hysteresis of 30 mV
(``-trip 25m -hyst 30m``), which puts the falling trip near −5 mV, below
V_RECT. This page lists the findings of *Design review of the architecture*,
each with its fix as carried into *elver-size architecture*, and the check
that measures it in this project.

Checks of the sized block
-------------------------

The comparator is sized by ``elver-size comp`` into
``designs/diode_comparator/sizing.tcl``. The xschem schematic and symbol are
written from that sizing and the layout is drawn by a Magic Tcl script.
``signoff run signoff/diode_comparator.toml`` runs seven testbenches:

* supply, with ``abstol=1e-15`` and ``iq_disabled_na`` listed in ``as_printed``
* delay, with GATE loaded by the receiver's PMOS switch at the stage design
  point (830 um in 83 fingers)
* trip, two DC sweeps of VSW, up and then down, in 0.1 mV steps
* release, the falling trip found by the downward sweep and then VSW falling
  through it at 0.1 mV/ns
* wake, the rising trip found by the upward sweep and then a bisection on the
  delay from EN to a VSW step
* receiver and receiver_low, the coil and switches of the stage design point
  with two blocks and a timed ideal controller, at 261 and at 127 mV

Where GATE never releases on the downward sweep, the trip testbench prints the
rising trip minus the lower end of the sweep as a bound on the hysteresis. It
also prints the falling trip as ``trip_fall_mv``.

The following parts are not built yet. Each of them stands in
``signoff/pending`` with its reason:

* the command ``sheet``
* the threshold testbench
* the two layout faults and the project's layout check
* the Verilog-A model and the datasheet

When one of these parts is built, you move its entry in the tables below from
"not built yet" to the check that now runs.

Findings DR-1 to DR-10
----------------------

Numbers are from hand calculation and short ngspice runs on the kit's models
at tt, unless a corner is given.

.. list-table::
   :header-rows: 1
   :widths: 6 7 13 28 24 22

   * - ID
     - Severity
     - Title
     - Failing case
     - Fix
     - Checked by
   * - DR-1
     - major
     - Device tables without forward V_SB
     - The pair shares one n-well at VRECT, so at the rising trip MP1's source
       is 25 mV above its well (V_SB = −25 mV), while the tables started at
       V_SB = 0. A lookup snapped to V_SB = 0 predicts the separate-well trip,
       37.9 mV against 25.3 mV simulated at 27 °C (31.2 against 21.2 mV at
       −40 °C, 44.1 against 28.9 mV at 85 °C), and fails the 10 mV trip check
       on a correct circuit.
     - The tables run V_SB from −0.3 V to 0.6 V, in 10 mV steps within
       ±0.1 V, and interpolate in V_SB.
     - ``elver-size lut`` writes tables with this V_SB grid. The cases
       ``lut_direct_*_forward`` of ``tests/test_lut.tcl`` compare the table
       at V_SB = −25 mV, between grid lines in V_GS and V_DS, with direct
       operating points of both devices (I_D within 2%, V_GS for a given
       current within 1 mV). The case ``lut_direct_*_edge`` does the same at
       V_SB = −21.5 mV, off centre between grid lines, where a string sort
       of the line numbers once blended the two neighbours the wrong way.
       ``comp`` solves both trips with MP1's forward V_SB, and ``comp
       -check`` in ``make comp`` compares the rising trip with the trip
       testbench on the schematic at tt: 24.99 mV predicted against
       24.30 mV simulated at ``-hyst 30m``, and 25.02 against 24.30 mV at
       ``-hyst 20m`` (commit da8a398). The cases ``comp_trip_floor_*`` hold
       the solver to U_T·ln 2 deep in weak inversion within 1 mV.
   * - DR-2
     - major
     - Ideal gate sources hide the gate-drive loss
     - A 0 to 1.8 V pulse source on a 1000 um hv NMOS delivers 3.46 pJ on
       the rising edge and takes back 3.21 pJ on the falling edge, 0.25 pJ
       net a period, while a real driver draws Q·V = 5.7 pJ from its rail.
       The width sweep then moves the loss minimum to 5.5 times the predicted
       width, and the efficiency reads 1 to 2 points high at 261 mV and 4 to
       7 points high at 127 mV.
     - Each switch gate in a testbench is driven by a CMOS inverter of kit
       devices from its own 1.8 V DC source, and the gate-drive power is the
       average power of that source. ``stage`` uses the gate charge
       Q_G(V_RECT) from the tables (1.77 fF/um at 1.8 V for the hv NMOS)
       instead of C_gg·V².
     - The tables hold Q_G(V_GS), integrated from C_gg at V_DS = 0. The
       kit's PSP model leaves the gate overlap out of its ``cgg`` opvar, so
       the table adds ``cgsol`` and ``cgdol`` back. The cases
       ``lut_gate_charge_*`` compare Q_G with the integral of the gate
       current of a 1 us ramp at tt and 27 °C (within 2%). At L = 0.45 um
       that ramp gives Q_G/V = 1.99 fF/um for the hv NMOS and 1.73 fF/um for
       the hv PMOS at 1.8 V, so the NMOS figure above is about 12% low.
       ``tests/test_gate_drive.tcl`` drives one switch alone from an
       inverter at 125 kHz and compares the rail's power with Q_G·V·f from
       the tables within 12%: the 840 um PMOS reads 1.044 of it and the
       2000 um NMOS 0.924, while an ideal pulse source on the NMOS gate
       reads 0.154. The NMOS reads low because the kit divides its outer
       fringe capacitance by the number of fingers, so a 198-finger switch
       holds 13% less gate charge than the single-finger table scaled by
       width (``lut_fingers_charge_nmos``, a listed miss). The width sweep
       of ``stage -check`` drives every gate from an inverter. The receiver
       testbenches stand in ``signoff/pending``.
   * - DR-3
     - major
     - A falling trip above V_RECT releases the switch with forward current
     - At ``-trip 25m -hyst 20m`` the falling trip is +4.2, +5.0 and +5.7 mV
       at −40, 27 and 85 °C. A fast release opens M_P with 0.2 to 0.4 mA
       still flowing forward, the body diode lifts v_SW past the rising trip
       and the comparator fires again. With the slow release of the planned
       core (0.35 uA into 5 to 20 fF), M_P instead opens 130 to 260 ns late
       at −0.4 to −0.8 mA, a recirculating current that no row limits.
     - The block is sized at ``-trip 25m -hyst 30m`` for a falling trip near
       −5 mV. The paper "180-nm CMOS Wideband Capacitor-free Inductively
       Coupled Power Receiver and Charger" (Sec. IV-C) avoids the same
       oscillation with a negative offset. ``comp`` reports the falling trip and the release current at
       each corner and warns when the falling trip is positive. A turn-off
       delay row of the project (at most 100 ns on a 0.1 mV/ns falling ramp)
       keeps the release fast.
     - The trip testbench in the signoff run prints ``trip_fall_mv``, held
       below 0 mV by the rows described under the second table. ``comp``
       warns at ``-hyst 20m`` that the falling trip is positive (+5.64 mV at
       ff, 85 °C, in ``make comp``), and the case
       ``comp_warns_positive_fall`` tests the warning. The release testbench
       measures ``delay_off_ns`` at 342 to 513 ns after extraction (signoff
       run at commit da8a398), so the turn-off row is unmet and stands in
       ``signoff/pending``. Not built yet: the receiver study of efficiency
       against hysteresis.
   * - DR-4
     - major
     - A ramped trip testbench is not quasi-static
     - v_COMP carries about 19 MΩ and 15 fF, a time constant of 0.3 to
       0.5 us. DC sweeps give 25.9 mV rising and 5.9 mV falling, but a 40 us
       ramp gives 27.7 and 3.2 mV, which is 4.5 mV too much hysteresis.
       Halving the ramp rate still moves the falling trip by 1.1 mV. A ramp
       settles only at about 300 us each way, which would put the mismatch
       runs over the CI budget.
     - The trip testbench is two DC sweeps of VSW, up and then down, with
       0.1 mV resolution. Each direction is swept first in 1 mV steps and
       then again with 0.1 mV steps over the last 3 mV before the coarse
       trip. That reads the same trips as a plain 0.1 mV sweep with about
       580 points instead of 3200, which keeps the 729 trip runs of the
       mismatch rows inside the CI budget.
     - The trip testbench in the signoff run. ``bench_trip_schematic_seed1``
       to ``seed3`` compare it with a plain 0.1 mV sweep at tt (equal to
       0.0 mV). ``trip_ramp_tt`` compares it with one 300 us ramp each way
       at tt on the schematic. The ramp reads the rising trip 0.46 mV high
       and the falling trip 0.80 mV low, so the case is a listed miss and
       the row stands in ``signoff/pending``. On the hand-sized first cut
       the falling-trip gap fell to 0.64, 0.36 and 0.19 mV with ramps of
       600, 1200 and 2400 us each way, so 300 us is not yet quasi-static
       for the falling trip.
   * - DR-5
     - major
     - Mismatch rows were sampled only at tt
     - The locked 3-sigma row named no corners. At ss and −40 °C the trip
       mean is 20.9 mV with σ = 3.4 mV from the pair and mirror alone,
       against 25.3 mV at tt with the same σ. With the mismatch of the bias
       devices added, mean − 3σ at the cold edge approaches the 5 mV limit,
       and that corner would not have been judged.
     - The locked 3-sigma rows for the rising trip and the hysteresis list
       all nine corners.
     - The signoff run, with 40 fixed-seed samples of the trip testbench at
       each of the nine corners. The note that closes either row names the
       corners at which samples ran, as read from the run's ``report.json``.
   * - DR-6
     - major
     - The power-stage budget was worked at widths that ``stage`` never
       writes
     - With the budget's own inputs, W = sqrt(a/b) gives W_N = 1870 um and
       W_P = 730 um. With the kit's gate charge (1.77 fF/um rather than
       C_gg = 2.3 fF/um at 1.8 V) it gives 2170 and 815 um, not 1000 and
       400 um. The old split of 9 uW conduction against 2.6 uW gate drive
       cannot be a minimum, where both parts are equal. The M_P gate is
       1.5 pF, not 0.9 pF, and the gate drive is 4.2 uW.
     - The budgets are redone at the stage optimum with the kit's gate
       charge. Every testbench loads GATE with M_P of the stage design
       point.
     - ``tests/test_stage_hand.tcl`` checks L_S, Δi_L, P_EMF, τ_DE and both
       widths against a hand calculation from the table rows. At the
       default point ``stage`` gives W_N = 1981 um and W_P = 829 um, drawn
       as 1980 and 830 um, with 3.16 uW of conduction and 3.16 uW of gate
       drive in the NMOS pair and 1.16 uW of each in the PMOS pair. The
       width sweep of ``stage -check`` finds the minima at 0.923 and 1.061
       of these widths (``make stage`` at commit c4e3248).
   * - DR-7
     - minor
     - The wake-up row could be met at 30% of the bias
     - Scaling every bias current, the rising trip is 25.9 mV at full bias,
       22.7 mV at 50% and 21.2 mV at 30%, because it cannot fall below
       U_T·ln 2. A trip within 5 mV of its settled value is therefore reached
       at 30% bias, when the release current is a third of its final value.
     - Wake-up is the shortest delay from EN to a VSW step at which a step to
       the settled rising trip + 5 mV pulls GATE low within 60 ns and a step
       to the settled rising trip − 5 mV does not. The limit is 1 us.
     - The wake testbench (``wake_ns``) in the signoff run. It reads its
       8 us bound at every corner, because a step 5 mV above the settled
       trip takes 255 to 372 ns to pull GATE low on the schematic even with
       the bias settled, far past the 60 ns window. The row stands in
       ``signoff/pending``.
   * - DR-8
     - minor
     - The disabled current reads femtoamps at the cold corners
     - A disabled block draws 4.1 fA at ss and −40 °C, so ``iq_disabled_na``
       prints about 4e-6. That is below the default ngspice abstol of 1 pA
       and can trip the signoff rules on figures that seem to lack their
       unit's prefix.
     - The supply testbench sets ``abstol=1e-15`` and lists
       ``iq_disabled_na`` in ``as_printed``.
     - The supply testbench in the signoff run, at the cold corners.
   * - DR-9
     - minor
     - The doubled hysteresis device can void the trip run instead of
       failing it
     - At the 30 mV design point i_HYST is about 0.57·i_P2, so a doubled
       M_HYST takes more than i_P2 out of the input of MN2. GATE never
       releases, the falling-trip measure fails and signoff voids the run
       instead of failing a row.
     - Where GATE has not released by the end of the downward sweep, the
       trip testbench prints the rising trip minus the lower end of the sweep
       as a bound on the hysteresis. The bound exceeds 80 mV and fails the
       40 mV limit.
     - The trip testbench in the signoff run prints the bound. The planted
       fault ``hysteresis_doubled`` writes M_HYST at twice its width into
       the sizing, and signoff catches it by ``spec:hysteresis`` with a
       bound of 100.4 to 107.2 mV at the nine corners (signoff run at
       commit da8a398).
   * - DR-10
     - minor
     - The 50 mV threshold stretch row is out of reach as planned
     - Gate drive at the 261 mV widths is 4.2 uW and two EN-gated
       comparators take about 1.7 uW, so eq. (9) alone gives 50.8 mV. Adding
       conduction loss (which scales with v²) and body-diode loss, the net
       output crosses zero at 53.7 mV with no delay, 56.2 mV at 10 ns and
       70.4 mV at 60 ns. Reaching 50 mV would leave the comparators 0.8 uW,
       an enable window of 0.5 us, which is half the wake-up time.
     - No fix in the block. ``stage`` reports the threshold with the v² and
       delay terms as well as eq. (9). The receiver study tries narrower
       switches sized for low EMF. If none reaches 50 mV, the row is recorded
       as out of reach with this analysis and the three attempts. It is a
       stretch row and gates nothing.
     - ``stage`` reports 52.05 mV by eq. (9), 55.02 mV with conduction and
       57.28 mV with body diodes for 10 ns at the default point, with
       1.83 uW of bias from the enabled current of 3.793 uA that ``comp``
       predicts at tt (``stage`` at commit da8a398). The threshold testbench
       (tt only) is not built yet and stands in ``signoff/pending``.

Findings DR-11 to DR-15
-----------------------

These findings come from the review of "The block in the receiver", which was
added to the plan after a schematic run of the receiver with two real blocks
let GATE rise again 17 to 26 ns after it fell.

.. list-table::
   :header-rows: 1
   :widths: 6 7 13 28 24 22

   * - ID
     - Severity
     - Title
     - Failing case
     - Fix
     - Checked by
   * - DR-11
     - major
     - The release-current window fails at the design point
     - A window of −25% to +10% of Δi_L on the coil current at release is
       missed before any delay, because the falling trip of −5 mV is
       −463 uA with R_P = 10.8 Ω, −24.9% of Δi_L.
     - The window is withdrawn. The turn-off delay and falling-trip rows
       stand, and every receiver testbench prints the coil current at
       release.
     - The rows trip_fall and trip_fall_3sigma on the trip testbench, and
       ``release_ma_min`` and ``release_ma_max``, which
       ``scripts/receiver_events.tcl`` prints for every run of the receiver
       and receiver_low testbenches.
   * - DR-12
     - major
     - Mismatch against a narrow window
     - With a falling-trip σ of 2.4 mV, about a quarter of parts would
       release outside a 7 mV window or fire twice, and the receiver
       testbench runs without mismatch.
     - With the window withdrawn, the falling trip at mean + 3σ below V_RECT
       keeps the release at or after the zero crossing.
     - The row trip_fall_3sigma, 40 fixed-seed samples at each of the nine
       corners.
   * - DR-13
     - major
     - Reverse current at release is not lost
     - After a release with reverse current i_r, the current flows on in the
       direction of the next energizing half cycle, so P_EMF rises by about
       2 i_r/Δi_L of eq. (8) and the cost is extra conduction. Booking
       L_S i_r²/2 as lost contradicts the first run, where 1.37 mA doubled
       P_EMF at 75% efficiency.
     - The loss line is replaced by the enable charge, and every receiver
       testbench prints P_EMF and the release current beside the
       efficiency.
     - ``p_emf_uw`` and the release currents in both receiver testbenches.
       The case ``receiver_pemf_release`` of ``tests/test_receiver.tcl``
       holds P_EMF of a schematic run at tt to eq. (8) (1 + 2 i_r/Δi_L)
       within 25%. The case ``receiver_esr_rms`` holds the ESR loss to
       R_S i_L(RMS)² of the same run within 1%.
   * - DR-14
     - major
     - One fall per period checked where it is easiest
     - Just after M_P conducts, v_SW − V_RECT is 20 mV at 261 mV and 9.8 mV
       at 127 mV against a 24 mV rising trip, so a block that holds at
       261 mV can fire twice at 127 mV.
     - The falling-edge row is held at both EMFs.
     - The rows gate_falls (receiver) and gate_falls_127mv (receiver_low)
       at every corner, on every de-energizing period of the measured
       periods.
   * - DR-15
     - major
     - Enable charge outside the budget, and charge through EN counted
       nowhere
     - 17 pC for each enable, twice a period, is 7.7 uW, 5% of P_EMF at
       261 mV and 21% at 127 mV. The efficiency also left the EN source
       out.
     - A row of the project's own (at most 5 pC from V_RECT for each
       enable, on the wake testbench). In every receiver testbench, EN is
       driven by a kit inverter from the source that feeds the NMOS gate
       inverters, whose power is subtracted.
     - Both receiver testbenches drive EN this way. The row enable_charge
       on the wake testbench reads 13.5 to 17.7 pC after extraction (commit
       de06c80) and stands in ``signoff/pending``.

Review of the kick capacitor
----------------------------

C_K changes the block's topology, so one fresh reviewer read the
specification, the plan and the changed netlist, sizing and receiver
testbench, and hunted faults. It ran short ngspice probes of the schematic
with VSW stepped as in the receiver (to VRECT + 0.5 V for 22 ns, then to
VRECT + Δi_L R_P and down at 0.054 mV/ns, GATE loaded by the 830 um switch),
and reasoned the rest. It ran no receiver, extraction or mismatch.

.. list-table::
   :header-rows: 1
   :widths: 5 8 14 29 22 22

   * - ID
     - Kind
     - Title
     - Failing case
     - Fix
     - Status
   * - K-1
     - risk
     - M is not back when the coil current crosses zero near the threshold EMF
     - At assertion M fell from 0.689 to 0.418 V at tt and from 0.661 to
       0.336 V at ss, 85 C, and came within 10 mV of its asserted level
       after about 350 and 550 ns. From a start of 3.9 mV (a 50 mV EMF), GATE
       released 356 ns after the zero crossing at tt against 307 ns from a
       settled M, and 509 against 347 ns at ss, 85 C. At 127 mV M had
       recovered before the release.
     - Cancel the kick after a fixed hold shorter than 70 ns, or take the
       least C_K that holds.
     - Open. Only the threshold row (a stretch row at tt) is exposed, and
       its testbench is not built yet.
   * - K-2
     - fault
     - The release in the receiver comes long after the zero crossing
     - With C_K, the schematic at 127 mV released 209 ns (ff, -40 C) to
       449 ns (ss, 85 C) after the crossing, and at 261 mV 216 to 371 ns
       after it. This is the slow COMP slew of the turn-off delay row, not
       an effect of C_K.
     - More release current or a second gain stage after COMP.
     - Open, in ``signoff/pending`` under delay_off and efficiency. The
       receiver testbenches print the release currents.
   * - K-3
     - no fault
     - DC trip, delay and release testbenches
     - The DC testbenches see C_K as open. On a release ramp at tt the
       regeneration through C_K moved the release by 3 ns.
     - None.
     - The trip rows of the signoff run.
   * - K-4
     - no fault
     - EN rising and falling
     - At enable COMP is low and N1 high, so C_K only adds 59 fF to M
       (about 8% slower settling and about 41 fC for each enable). EN falls
       only after GATE is high and M_N has closed.
     - None.
     - The row enable_charge.
   * - K-5
     - no fault
     - The release edge kicks M up
     - M rose from 0.625 to 0.787 V at tt and returned within about 150 ns.
       COMP cannot go below VSS through this path.
     - None.
     - The receiver testbenches.
   * - K-6
     - no fault
     - M_P's gate edge coupled onto VSW
     - About 0.3 pF times 1.8 V in 4 ns is about 135 uA, 1.5 mV through
       R_P, while the coil current holds VSW.
     - None.
     - The receiver testbenches.
   * - K-7
     - no fault
     - The hold at the corners
     - On the probe at 127 mV, tt and every -40 C corner, plus ss and ff at
       85 C, gave one fall and no release before the zero crossing.
     - None.
     - The rows gate_falls and gate_falls_127mv after extraction at every
       corner.
   * - K-8
     - risk
     - Mismatch and the hold
     - The DC rows cannot see C_K. Its dynamic effect moves the falling trip
       down, the safe direction, but the margin over 40 fF was found without
       mismatch or extraction.
     - Run receiver_low on mismatch samples at ff, fs and sf, -40 C.
     - Not run. Listed in ``signoff/pending``.
   * - K-9
     - risk
     - Sizing by gate area is a one-point fit
     - COMP's lift of M scales with MN1's width, not its area. The dip that
       is needed depends on the trip, Δi_L R_P and VRECT, and the kick is
       proportional to VRECT, which ``-vrect`` lets you lower. Nothing
       checks C_K of the ``-hyst 20m`` block that ``comp -check`` builds.
     - Size C_K from the dip that it must give,
       (ΔV_M C_M + C_gd,MN1 ΔV_COMP)/V_RECT, with both capacitances from the
       tables.
     - Open. Listed in ``signoff/pending``.
   * - K-10
     - risk
     - N1 is routed across the block
     - C_K sits beside the mirror, far from the driver, so the full-swing N1
       crosses the block.
     - Check the coupling of N1 in the extracted netlist and keep its route
       off M, G, COMP and PG.
     - Checked in the extracted netlist of a ``signoff sim`` run of the
       receiver testbench at tt, on the tree of commit d6d8abb: N1 couples
       0.7 fF to M, 0.2 fF to G and under 0.01 fF to PG, but 22.3 fF to COMP, and
       M couples 12.1 fF to COMP and 19.3 fF to NB. The COMP couplings slow
       the release and stand under delay_off.
   * - K-11
     - risk
     - Two flaws of the receiver testbench
     - The EN lead of 2 us is fixed and comes from no measured figure, and
       each microsecond costs about 1.7 uW at tt. The measured window
       started at exactly one period, where the N-side opening pulse starts
       1 ns earlier, and the efficiency is defined after the first two
       periods.
     - Derive the lead from the measured wake-up. Start the window at an
       EMF peak, where no switch moves, after the first two periods.
     - The window now runs from 2.25 to 4.25 periods (commit 98322e1). The
       lead is 3 us, the shortest of 1, 2, 2.5 and 3 us at which the
       efficiency row held at every corner (commit de06c80).

Review of the COMP clamp
------------------------

A clamp of two diode-connected NMOS on COMP was tried for the turn-off
delay, and the wake testbench gained the enable-charge measurement. One fresh
reviewer read the changed netlist, ``comp`` and both testbenches, and ran the
supply, trip, release and wake testbenches and plain DC sweeps on the
schematic with and without the clamp. The clamp was dropped, and the
findings that still bear on the block are kept here.

.. list-table::
   :header-rows: 1
   :widths: 5 8 14 29 22 22

   * - ID
     - Kind
     - Title
     - Failing case
     - Fix
     - Status
   * - C-1
     - fault
     - The clamp breaks the enabled supply current
     - With VSW at VRECT + 100 mV the clamp holds COMP low, so MP1 stays
       saturated and draws its whole current from VSW: 7.93 uA at ff, -40 C
       and 6.83 uA at fs, -40 C against 6 uA (5.05 uA without the clamp).
     - Limit the clamp's current with an NMOS on NB (about 0.25 I_0).
     - The clamp is not in the block. The signoff run of the working tree
       with it read 7.92 uA at ff, -40 C.
   * - C-2
     - fault
     - A jump of the trip testbench reads as a trip
     - With the clamp, the trip testbench read 18.2 mV at ss, -40 C, where a
       plain 0.1 mV sweep stays released up to 20.5 mV. The walk jumped from
       COMP = 0.118 V straight to the asserted state.
     - Reject a flip whose previous step has COMP far below the inverter's
       threshold, and walk that span again in smaller steps.
     - Open. Without the clamp the testbench reads 20.5 mV there. Listed in
       ``signoff/pending``.
   * - C-3
     - risk
     - The clamp leaks at the threshold
     - 6 to 15 nA at ff, 85 C, which moved the falling trip from -5.2 to
       -4.6 mV.
     - Run trip_fall_3sigma at the hot corners before any clamp is signed
       off.
     - Closed with the clamp dropped.
   * - C-4
     - risk
     - COMP's asserted level depends on the overdrive
     - With the clamp, COMP sat at 1.44 V at tt and 1.66 V at ss, -40 C with
       VSW 10 mV above the falling trip, and at 1.67 and 1.79 V 30 mV above
       it.
     - Reference the clamp to the inverter's threshold.
     - Closed with the clamp dropped.
   * - C-5
     - fault
     - The turn-off prediction is checked where it cannot fail
     - ``comp`` takes COMP's capacitance from the schematic (about 24 fF),
       while the extracted COMP has about 75 fF, 22.3 fF of it to N1, which
       swings against COMP. The check runs at tt on the schematic only, so it
       passes while the extracted delays are 2 to 2.6 times longer.
     - Take COMP's capacitance from the extracted netlist, with the
       couplings weighted by their swing, and judge one hot and one cold
       corner as well.
     - Open. Listed in ``signoff/pending``.
   * - C-6
     - risk
     - The enable charge could go negative
     - A start-up that settles from below read -7 pC over 8 us and would
       have passed the row although it failed in the receiver.
     - Count only current above the steady one.
     - Fixed: the testbench integrates only the current above the steady
       current. The case ``bench_timing_enable_slow`` reads 0 pC for a
       stand-in that draws 2 pC less than steady.
   * - C-7
     - fault
     - The enable charge is far over its row
     - 14.1 pC at tt, 13.3 pC at ff, -40 C and 15.3 pC at ss, 85 C on the
       schematic, against 5 pC. The current peaks at 69 uA at tt and 96 uA
       at ff, -40 C, and 11 of the 14 pC arrive in the first 0.5 us.
     - Limit PG's pull-down current to about 10 uA, about 3 pC expected.
     - Open. Listed in ``signoff/pending`` with three attempts.
   * - C-8
     - suggestion
     - A path to a 100 ns turn-off delay
     - On the 0.1 mV/ns ramp the delay goes as sqrt(2 Q n U_T / (I_rel s)).
       From about 300 ns to 100 ns, Q/I_rel must shrink nine times, and
       I_rel alone would need about 1.4 uA, which the 6 uA row cannot hold.
     - Place I1 beside the drains of MP1 and MN1, shield N1 and N2 from
       COMP (about 25 fF on COMP and under 3 fF to N1), and add the
       current-limited clamp of C-1 about 0.15 V above I1's threshold. About
       4 fC and 80 ns at tt, for about 0.2 uA.
     - Open. Listed in ``signoff/pending`` under delay_off.
   * - C-9
     - no fault
     - The hold in the receiver and EN falling with GATE asserted
     - None found. MDC discharges COMP when EN falls whatever the clamp
       does, and the clamp is off at enable.
     - None.
     - The rows gate_falls and gate_falls_127mv.

Cases from a second review of the plan
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 14 32 28 22

   * - Case
     - Title
     - Failing case
     - Handling
     - Checked by
   * - 1
     - No row holds the falling trip below V_RECT
     - An offset in the pair shifts both trips by the same amount. A sample
       with +20 mV offset trips at +45 mV rising and +15 mV falling, which
       passes the rising-trip and hysteresis rows. M_P is then released with
       about 1.3 mA still flowing (R_P is about 11 Ω at 830 um), so the
       comparator fires again.
     - The trip testbench prints the falling trip as ``trip_fall_mv``. Rows
       of the project require it to be below 0 mV at each corner, both
       nominal and at mean + 3σ of the 40 mismatch samples. A sample that
       never releases has no falling trip, so the testbench prints the
       sweep's upper end (+80 mV) for it and the rows fail.
     - The trip testbench in the signoff run.
   * - 2
     - The threshold testbench could leave out the NMOS gate drive
     - The gate drive of the two NMOS switches is
       2 × 2170 um × 1.77 fF/um × (1.8 V)² × 125 kHz = 3.1 uW. If the net
       output power omits it, eq. (9) gives 35 mV instead of 51 mV and the
       stretch row passes falsely.
     - The net output power of the threshold testbench is defined as in the
       efficiency numerator. It is the power into VRECT less the average
       power of the source that feeds the NMOS gate inverters.
     - Not built yet. The threshold testbench stands in
       ``signoff/pending``.

Review of revision B
--------------------

The plan of revision B ("Revision B of the core" and "Revision B of the
driver" in *Diode-switch comparator*) answers DR-16 to DR-19 of *Design
review of the architecture*. One fresh reviewer got only the specification,
the project's own rows and the plan with the netlist that it changes. It
built its own sized deck of the plan (K = 50, MS 15 um wide, I_lim of
0.35 uA at ss, 85 C, R_CTAT of 45 segments, 1 pF on GATE) and ran DC,
AC, trip, release, wake and mismatch runs on it at the worst corners, with
VSW driven by a piecewise-linear source in place of the receiver. It ran no
layout, no receiver testbench and no sf or fs release or wake runs. The
plan was then fixed, and prototype B1 was run on the schematic with
``signoff sim --schematic`` outside CI. Revision B has since been built
through ``comp``, the schematic, the layout and a signoff run on a working
tree outside CI, and it is not committed (*Diode-switch comparator*,
"Revision B as built"). Every entry below is therefore checked only by
runs outside CI. B-11 to B-14 were found while revision B was built.

.. list-table::
   :header-rows: 1
   :widths: 5 8 14 29 22 22

   * - ID
     - Kind
     - Title
     - Failing case
     - Fix
     - Checked by
   * - DR-16
     - major
     - The release charge was set at tt and for the core alone
     - At the release current g_m1 is about 8 uS at ss, 85 C, so 5 fC on
       COMP takes about 110 ns on the release testbench before the stage
       and the driver.
     - The plan sets Q below about 2.5 fC at ss, 85 C, with 20 ns for the
       stage and the driver.
     - Prototype B1: 72.0 ns at ss, 85 C and 55.7 ns at tt on the release
       testbench. The row delay_off after extraction once built.
   * - DR-17
     - major
     - A clamp near the switching point moves both trips
     - A clamp 40 mV above the switching point sinks about 0.29 i_P2 there,
       which lifts the falling trip from -5 to about +5 mV.
     - Both clamps are tied to MS by density and carry about 6 nA each at
       V_S, in opposite senses. ``comp -check`` is to compare the trips with
       and without the clamps, nominal and on mismatch samples.
     - Prototype B1 with and without MCU and MCL, nominal trip testbench
       on the schematic: 23.3 and -6.3 mV against 23.4 and -6.7 mV at tt,
       23.3 and -6.8 mV against 23.7 and -7.7 mV at ss, 85 C, so the clamps
       move the trips by 0.1 to 0.9 mV. Both lie 1.7 mV below the 25.0 and
       -5.0 mV that ``comp`` predicts for the present block, because MN1
       now works at D2 (0.17 V) instead of near 0.9 V. The check in
       ``comp -check`` is not built yet.
   * - DR-18
     - major
     - The release testbench cannot see a clamp overrun by the turn-on jump
     - At 127 mV and ss, 85 C a limit below about 0.35 uA starts the release
       from VSW, 0.6 to 0.75 us after the zero crossing.
     - I_lim near 1.5 times 2 i_HYST, and a new row on both receiver
       testbenches: GATE rises within 250 ns of the coil current's zero
       crossing.
     - Prototype runs of the receiver testbenches released at -0.80 to
       -0.97 mA at seven corners, about 150 to 185 ns after the zero
       crossing at 5.3 mA/us. The row is not built yet.
   * - DR-19
     - major
     - The wake row's 60 ns response needs the same small COMP as the release
     - A 5 mV step gives about 41 nA at ss, 85 C, so Q must stay below
       about 2.5 fC on both sides of the switching point.
     - Both clamps hold COMP within a few n U_T of V_S.
     - The reviewer's deck answered the step in 15 to 17 ns once the bias
       had settled. The wake row itself fails on the bias (B-5).
   * - B-1
     - fault
     - Two inverters in place of I2 invert GATE
     - The plan let I2 become two inverters, which gives three inversions
       from S2 to GATE, so GATE would sit low at rest and while disabled.
     - S2, I2 and I3 keep two inversions.
     - Prototype B1 (GATE at VRECT while released and disabled, in the
       supply and release testbenches).
   * - B-2
     - major
     - K = 50 cannot be built at the stated density of MS
     - At 1 uA/um MS is 0.25 um wide and MCU 5 nm, below the models' 0.3 um.
       A buildable MS of 15 um put 24 to 33 fF on COMP and about 4.5 fC of
       release charge.
     - K is set by W/L with MS at 2 um x 0.45 um and the clamps at 0.3 um x
       3 um (K near 44).
     - AC run of prototype B1 at tt: 4 to 5 fF of devices on COMP.
   * - B-3
     - major
     - COMP runs to VSW at every assertion
     - With I_lim near 2 i_HYST the upper clamp saturates at the rising trip,
       and after the collapse COMP returns from 2.3 V at about 0.3 uA. In
       the reviewer's runs GATE rose 274 to 319 ns after the zero crossing
       at the hot corners.
     - I_lim near 1.5 times 2 i_HYST, so COMP stays on the clamp through
       the hysteresis band and overruns only at the turn-on jump. The
       reviewer's other fix, MCP referred to VSW so that MPC limits MP1,
       is kept as a fallback.
     - Prototype receiver runs (DR-18). The release testbench's trip read
       +21 mV with the first limit of 0.54 uA and -6.3 mV with B1.
   * - B-4
     - major
     - The release is over 100 ns, and S2 takes most of it
     - The reviewer's deck read 100 to 165 ns, with about 90 ns in S2's rise
       at ss, 85 C. The first prototype read 107 ns there, 52 ns of it in
       S2.
     - S2 kept under 10 fF with a short MSP and a small I2 of low
       threshold.
     - Prototype B1: 72.0 ns at ss, 85 C.
   * - B-5
     - major
     - GATE falls 1 to 3 us after EN for a step to the rising trip - 5 mV
     - The bias settles about 3 us after EN, and the fast COMP follows it.
     - The bias revision (precharge of PG, NB, M and G, a start-up that
       stops sooner).
     - Open. The wake row stays in ``signoff/pending``.
   * - B-6
     - major
     - The falling trip leaves too little of the 250 ns row
     - At 0.057 mV/ns, VSW takes 71 to 92 ns after the zero crossing to
       reach a falling trip of -4 to -5 mV, and 143 to 156 ns at mean -
       3 sigma.
     - The plan budgets the row, and ``comp`` holds the falling trip no
       further below VRECT than the -2 mV aim at mean + 3 sigma needs.
     - Not built yet.
   * - B-7
     - minor
     - The current table mixed two scalings and understated I_lim
     - The CTAT branch was scaled by 0.52 and i_P2 by 0.74, and I_lim was
       taken at tt.
     - The plan gives B1's measured enabled current at each corner, and
       ``comp`` is to scale I_0 and i_P2 together and carry I_lim from
       ss, 85 C.
     - Prototype B1 supply testbench: 4.45 uA at tt. The first prototype
       read 5.92 uA at ff, -40 C, before the scaling.
   * - B-8
     - minor
     - MNC is in triode on the lower clamp at ff, 85 C
     - COMP 5 to 6 n U_T below V_S leaves MNC 20 to 30 mV when V_S is low.
     - D2 set by ``comp`` against V_S at every corner.
     - Not built yet. Prototype B1 at tt: COMP 0.295 V on the lower clamp,
       D2 0.17 V.
   * - B-9
     - minor
     - The clamps' mismatch is only checked at nominal
     - A minimum MCU has a sigma of V_th near 19 mV, an uncertainty of about
       e^0.5 in its current at V_S.
     - Larger clamps (0.9 um2) and the check with and without clamps on
       mismatch samples.
     - Prototype sigmas of the falling trip: 3.0 and 3.1 mV with the
       0.55 um2 clamps, 1.5 and 1.2 mV with 0.9 um2 (ss at 85 and -40 C).
   * - B-10
     - minor
     - VSW steps move G
     - The step to VRECT + 0.5 V lifts G by 0.31 V through MP1's gate
       capacitance, and G is 9 mV low for about 150 ns after the collapse.
     - None in the plan. The present block shares MP1 and G.
     - The rows gate_falls and gate_falls_127mv, which held at every corner
       run.
   * - B-11
     - major
     - The release testbench starts its ramp before COMP settles
     - After VSW comes down from +80 mV, COMP of revision B creeps up to its
       clamped level with a time constant of about 0.6 us. After the 400 ns
       hold the ramp started with COMP 45 mV low, and the extracted block at
       ss, -40 C read a turn-off delay of 3.6 ns against 40 ns with COMP
       settled.
     - The release testbench holds VSW 10 mV above the falling trip for
       5 us before the ramp.
     - Release testbench runs outside CI: 3.6 against 40.1 ns at ss, -40 C
       after extraction, and 45.3 against 79.4 ns at tt on the schematic
       with the layout's wiring on COMP and S2. Not committed.
   * - B-12
     - major
     - A flip of the core leaves Newton with a singular matrix
     - At tt on the schematic of revision B the trip testbench's 4 mV walk
       aborted at the rising trip with the CTAT reference's pnp singular.
       The delay testbench's operating point at the four cold corners after
       extraction converged only through the transient fallback, with the
       reference at zero current, and GATE never fell.
     - Tie every node to ground through 1 Tohm in the trip, release and
       delay testbenches (1.8 pA a node at 1.8 V), and through 1e17 ohm in
       the supply testbench, whose disabled operating point converged only
       through the transient fallback and read up to 10 uA of charging
       current.
     - Runs outside CI: the trip at tt read 22.4 and -7.4 mV with the ties,
       the delay testbench 8.9 to 11.7 ns at every corner, the disabled
       current at most 0.14 nA. Not committed. The ties slow the trip
       testbench on revision A from 1274 to 5995 Newton iterations at tt.
   * - B-13
     - major
     - The CTAT reference of revision B has other DC solutions, and its
       start-up cannot leave them while EN is high
     - A plain DC sweep that started from its own operating point at +80 mV
       held the reference at X = 0.07 V at ff, 85 C (mismatch seed 1) and
       0.2 V at tt (seed 3), against 0.6 and 0.7 V biased. At ss, -40 C
       (seed 1) the trip testbench's walk started on a second biased
       solution with X 6 mV low and read the rising trip 0.1 mV early. MSU1
       mirrors PG, so SU floats once the reference is off, and MSU3 cannot
       pull PG down again until EN rises.
     - The bias revision gives SU a pull-up that holds while the reference
       is off, so that the zero-current state is no DC solution.
     - Open. Runs of the schematic outside CI.
   * - B-14
     - major
     - The asserted state turns unstable before the DC walk flips
     - At ff, 85 C (mismatch seed 1) the DC walk of revision B holds GATE
       asserted down to -9.5 mV, but transient runs started from its points
       at -8.9 mV and below rang at about 10 MHz and released within 0.25 us,
       and a 0.0001 mV/ns ramp released at -8.94 mV. At tt a 300 us ramp
       released 0.67 mV above the DC trip. The DC falling trip is therefore
       about 0.7 mV more negative than the release.
     - None yet. The trip testbench should hold the last asserted point of
       its walk in a short transient and walk on only while it holds.
     - Open. Runs of the schematic outside CI.
