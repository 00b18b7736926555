.. ------------------------------------------------------------------
.. design_review.rst   findings of the plan's design reviews
.. ------------------------------------------------------------------

=============
Design review
=============

The plan of the front end went through a design review before any design
work began. Its findings and the cases of a second review are kept here,
each with the fix and with the test or run that covers it.

So far the sign-off pipe, the transmission-gate switch and the guard
rings are built. Every other cell, bench, script and fault
belongs to a later step of the order of work (the plan, section 7), so the
tests named below for those parts are planned and not yet run. Each one
stays open in the pending list of sign-off under the row given in the
tables.


1. Findings of the first review
===============================

The first review was made by three reviewers who had only the requirements
and the plan. Each looked for one kind of failure across the whole design
(ordinary operation, limits and mode changes, and budgets). Finding 10 came
from device measurement rather than from a reviewer. Where two reviewers
found the same fault, it is listed once.

The ten findings are listed below by severity, with the case that fails,
the fix now in the plan and the test or run that covers each.

.. list-table:: Findings of the first review
   :header-rows: 1
   :widths: 4 14 24 12 24 22

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The trim search reads only the sign of the decision and can leave a
       whole LSB of residual.
     - A +7.4 mV offset with a 5 mV LSB ends on code 8 at 4.9 mV, although
       code 9 would leave 0.1 mV. The planned 5 mV LSB therefore misses the
       4 mV row.
     - Fails a binding row and lets a planted fault pass.
     - The binary search is kept and the LSB is set to 3.0 to 3.5 mV. One
       LSB plus the bank's error then stays under 4 mV, and the range of
       +/-25 mV still covers 4.5 sigma of the 5.4 mV offset.
     - Sizing test of both LSB bounds, calibration test against a sweep of
       all 16 codes, and the ``trim_lsb_halved`` fault. Planned with the
       comparator and the calibration script, open as
       ``plan:row:residual_offset``, ``plan:study:sizing``,
       ``plan:study:calibration`` and ``plan:fault:trim_lsb_halved``.
   * - 2
     - The loop-gain and .noise benches have no operating point and no
       place for the loop probe.
     - With the switches held in phase 2, the virtual grounds and the CMFB
       control node see only capacitors and gates, so the operating point
       is singular or set by leakage. The probe point also lies inside one
       flat extracted cell with no port on the loop.
     - Binding rows cannot be measured.
     - The OTA is made its own cell and placed in a phase-2 network of bench
       capacitors. A very large inductor from each output to its virtual
       ground and an ideal common-mode loop set the operating point, and
       the bench fails when its output common mode lies more than 20 mV
       from the transient's.
     - Loop bench on the extracted OTA with its common-mode check. Planned
       with the OTA, open as ``plan:row:loop_gain`` and
       ``plan:study:noise``.
   * - 3
     - The 14 comparators cannot be searched side by side on the shared
       quantizer input.
     - The thresholds lie 114 mV apart, so the input sits on one of them at
       a time and the other 13 searches end silently at code 0 or 15. One
       comparator at a time costs 196 transients a sample.
     - Overruns the CI budget and hides a dead comparator.
     - A calibration mode switches the signal pairs to a shared
       calibration input, so all 14 are searched in one transient per bit.
       A comparator that does not toggle in the residual staircase is a
       failed measurement. Case 1 of the second review changes how the
       reference pair is held in this mode.
     - Calibration test with one comparator that does not toggle, which
       must fail. Planned with the calibration script, open as
       ``plan:study:calibration``.
   * - 4
     - Opening a phase-2 series switch does not fail the settling row.
     - One side then moves no charge and the output settles cleanly to half
       the step. A settling time measured against the output's final value
       passes.
     - A planted fault goes uncaught.
     - Where the settled step misses 0.5 V by more than the 5 % tolerance
       of the gain row, ``settle_ns`` is reported as the end of the phase.
     - The ``open_series_switch`` fault on LVS and on the settling row.
       Planned with the integrator faults, open as
       ``plan:fault:open_series_switch``.
   * - 5
     - An input pair at half width does not fail the settling row.
     - At the least-current point the pair loses only 16 to 19 % of gm
       while its input capacitance halves. Half-circuit models at 85 C gave
       -6 to +10 % change in settling, and the faulted OTA still settles in
       about 135 ns.
     - A planted fault goes uncaught.
     - None to the design. The sizing code predicts settling for both
       widths at slow-hot, the settling entry is listed as a miss where the
       prediction stays under 150 ns, and a second entry is tried on the
       noise row.
     - Sizing prediction and the two ``half_width_pair`` fault entries.
       Planned with the sizing code and the integrator faults, open as
       ``plan:study:sizing`` and ``plan:fault:half_width_pair``.
   * - 6
     - The noise figure does not repeat from run to run.
     - The trnoise source of ngspice does not repeat under a fixed seed. A
       margin of 7.5 % at the hot corner against about 9 % scatter from a
       4,096-cycle record fails the row in about one run in five.
     - A binding row changes verdict between landings.
     - Gaussian trrandom sources sized from .noise and kT/C. The white part
       is the per-cycle variance over at least 1,000 cycles, and the
       flicker part is the .noise density integrated over the band.
     - The noise bench run twice with the same seed must give the same
       figure. Planned with the integrator benches, open as
       ``plan:study:noise`` and ``plan:row:noise``.
   * - 7
     - The stretch current ratio of 3 cannot be reached.
     - With the 0.25 pF next-stage load the ratio of required gm is 1.375 pF
       over 0.5625 pF, or 2.44, and slewing of the 0.5 V step brings it to
       about 2. The ratio of 4 in Low-Power Switched-Capacitor Integrator
       for Delta-Sigma ADCs, section III and Table I, assumes no next-stage
       load.
     - A stretch row stays unmet.
     - None, because the load sets the ratio. The sizing code prints the
       predicted ratio beside the measured one, and the row stays printed
       as unmet with no bench changed to reach 3.
     - Ratio bench and the sizing prediction. Planned with the conventional
       integrator, open as ``plan:row:current_ratio``.
   * - 8
     - The CI budget has no figure for each run.
     - Two cores for 60 minutes give 7,200 core-seconds. The residual row
       and its fault needed 400 trim transients of 14 extracted
       comparators, and a noise transient that resolved 20 Hz would need
       128,000 clock periods a corner.
     - CI may run past its 60 minutes.
     - The residual is read from one staircase after four search
       transients, the trim row runs at the typical corner only, and the
       white noise comes from 1,000 cycles. Each bench's run time is held
       to a per-run budget (the plan, section 6), and case 3 of the second
       review extends the trim row to three corners.
     - Run time of each bench kept in the datasheet, and the CI log of each
       landing. Planned with each bench, open as ``plan:view:datasheet``.
   * - 9
     - The steps of the order of work are far larger than three hours.
     - The integrator layout step bundled the OTA layout, the CMFB, the Ns
       cells and arrays, assembly, the physical checks, extraction, three
       benches and four faults. That is about five to seven steps of work.
     - Costs schedule time.
     - The order of work is split into fourteen steps of about three hours
       (the plan, section 7).
     - No test. Each step is tracked as one issue with one deliverable.
   * - 10
     - One MIM unit is far larger than the trim LSB needs.
     - The smallest MIM the deck allows is 1.14 um square, about 2 fF,
       while 1 fF on an unloaded integrating node moves the offset by about
       35 mV.
     - The trim cannot be drawn as planned.
     - A fixed base capacitance on the integrating nodes brings one unit to
       the chosen LSB. The decision time must still meet 20 ns at slow-hot
       with that load.
     - Decision bench at all three corners. Planned with the comparator,
       open as ``plan:row:decision_time``.


2. Cases of the second review
=============================

The second review found four cases by reading the plan. Each one holds as
reasoning about the plan, but none was simulated, because none of the
blocks concerned exists yet. The rule that answers each case is now part of
the design and stays open as a row of the pending list.

The four cases are listed below with the rule that answers each.

.. list-table:: Cases of the second review
   :header-rows: 1
   :widths: 4 28 14 38 16

   * - No.
     - Case
     - Holds for the plan
     - Rule now in the design
     - Pending row
   * - 1
     - A trim made with the reference inputs tied together does not hold
       at the outer thresholds, where the comparator works in another
       operating point.
     - Yes, by reading the plan. Not simulated.
     - Each signal input is paired with its same-side reference tap. In
       calibration the tap stays connected and the signal inputs are
       driven at the tap voltage plus the calibration difference, and trim
       and residual are measured there.
     - ``quantizer:spec:trim_mode_offset``
   * - 2
     - No row or bench runs the quantizer in its normal conversion mode, so
       a wrong ladder passes every planned check.
     - Yes, by reading the plan. Not simulated.
     - After trim, a normal-mode bench on the extracted quantizer steps the
       input through all 14 thresholds. It fails on any threshold out of
       order or off its ideal value (+/-0.5 to +/-6.5 LSB) by more than a
       stated tolerance.
     - ``quantizer:spec:thresholds``
   * - 3
     - The residual offset is held only at the typical corner, with almost
       no margin at the other locked corners.
     - Yes, by reading the plan. Not simulated.
     - Half an LSB is applied on the calibration pair during the search, so
       the residual is centred at +/-0.5 LSB. The row is held at all three
       locked corners.
     - ``quantizer:spec:residual_offset_corners``
   * - 4
     - The step and ratio benches do not include the next-stage load.
     - Yes, by reading the plan. Not simulated.
     - The step, ratio and noise transients load each output of both
       integrators with Cnext = 0.25 pF during phase 2.
     - ``integrator:spec:next_stage_load``

2.1 Trim mode and conversion mode
---------------------------------

The top threshold is 6.5 LSB, or 0.74 V differential. There each side of the
comparator has one gate near 2.02 V and one near 1.28 V, and the decision
rests mostly on one signal device and one reference device. In calibration
all four gates sit near 1.65 V and share the decision equally. If the
5.4 mV offset sigma comes equally from four devices (2.7 mV each), the
offset moves by about 3.8 mV sigma between the two modes. This adds to up
to 3.5 mV of trim residual. Where each pair has a separate tail, both pairs
are nearly fully steered at the outer thresholds and the gain collapses as
well. The residual staircase also runs in calibration mode, and the 4 mV
row would pass while the outer comparators miss it in conversion. The rule
of case 1 replaces the tied reference inputs of finding 3.

2.2 Normal conversion mode
--------------------------

A swapped pair of ladder taps, a reversed tap pair or a wrong end resistor
in the schematic would be copied into the layout. It would then pass LVS,
the residual-offset row and the decision-time row, and the behavioural SNR
bench does not model the ladder. Disturbance of the ladder by 14
comparators clocking together is not seen by any planned bench either.

2.3 Residual offset at the corners
----------------------------------

With the one-sided search the residual reaches one LSB. A 3.5 mV LSB that
rises 15 % with process and temperature gives 4.03 mV before the bank's
error. An LSB that falls 15 % narrows the trim range of +/-7.5 LSB to about
+/-22 mV (4 sigma) from 3.5 mV, and to about +/-19 mV (3.5 sigma) from
3.0 mV. Half an LSB on the calibration pair during the search centres the
residual at +/-0.5 LSB, which brings the worst case at the top of the LSB
to about 2 mV before the bank's error. The rule does not widen the range.
A comparator whose offset lies outside it keeps the excess as residual,
which the same row measures at each corner.

The specification table of the plan (section 5.1) names the row as residual
offset from 40 samples at the typical corner, while the locked quantizer
limits bind the typical, slow-hot and fast-cold corners. Holding the row at
all three corners is the stricter of the two readings, and the design
follows it. Note that this triples the trim transients of finding 8. At the
per-run budget of 10 s for a trim transient the row alone may take up to
6,000 core-seconds against the 7,200 available in CI, and the measured run
time of the trim bench decides whether the row and its fault fit.

2.4 Next-stage load
-------------------

Without Cnext the OTA of the low-power integrator sees 0.2 pF per side
instead of 0.45 pF. Its linear time constant is then under half the real
one, and the linear current ratio becomes 4 instead of 2.44. The stretch
row of 3 could be met falsely, which is the case that finding 7 rules out.


3. Outside the reviews
======================

The first review did not check CMFB start-up by simulation, comparator
kickback, or whether the guard-ring rule recognises the input pair.
Kickback on the ladder is raised by case 2 and falls within its
normal-mode bench, where all 14 comparators clock together. The fault on
the opened series switch relies on signoff writing a netlist from a layout
that fails LVS. This was read afterwards in the source of signoff, which
writes the netlist as long as all ports are present. No requirement was
eased by either review.
