.. ------------------------------------------------------------------
.. design_review.rst   findings of the plan's design reviews
.. ------------------------------------------------------------------

=============
Design review
=============

The plan of the front end went through a design review before any design
work began, and through further reviews as it was revised and as the first
cells were built. Every finding is kept here with its fix and with the test
or run that covers it.

The primitives (the transmission-gate switch, the guard rings, the
differential pair, the cascoded mirror, the unit-capacitor array and the
Ns cell) are built and signed off with their benches. The sizing code with
the integrator's equations and its hand-calculation tests
(tests/test_sizing.py) is written, and the OTA exists as a schematic with
its loop, step and noise benches run on it, and the low-power integrator
exists as a schematic with its step, noise and start-up benches (Low-power
integrator on the schematic, sections 2 and 3). Every other cell, bench, script and fault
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
found the same fault, it is listed once. Findings 1, 3, 6 and 8 are given
with their fixes as revised by the later reviews.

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
     - The search is chosen from the comparator's measured offset (findings
       16 and 22). A sign-only search is used with a step near 3 mV, at
       most 3.5 mV at any corner, and leaves up to one step. Where the
       offset needs more range, the nearer of the last two codes is kept,
       with a step of up to 5.5 mV.
     - Sizing assertions on range and residual at both biases and every
       locked corner, the calibration's codes against a sweep of all 16
       codes, and the ``trim_lsb_halved`` fault. Planned with the
       comparator and the calibration script, open as
       ``plan:cell:comparator``, ``plan:study:calibration``,
       ``plan:row:residual_offset`` and ``plan:fault:trim_lsb_halved``.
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
       ground and an ideal common-mode loop on the control input set the
       operating point, and the bench fails when its output common mode
       lies more than 20 mV from the transient's.
     - The loop bench on the OTA schematic covers the operating point and
       the probe. The step bench holds the loop bench's DC network around
       a second OTA and prints cm_gap_mv, the distance between its output
       common mode and the transient's mean, held under 20 mV by the own
       row cm_gap (0.85 to 1.52 mV on the schematic). The loop gain after
       extraction is open as ``plan:row:loop_gain``.
   * - 3
     - The 14 comparators cannot be searched side by side on the shared
       quantizer input.
     - The thresholds lie 114 mV apart, so the input sits on one of them at
       a time and the other 13 searches end silently at code 0 or 15. One
       comparator at a time costs 196 transients a sample.
     - Overruns the CI budget and hides a dead comparator.
     - In calibration mode each comparator's signal pair is switched from
       the quantizer input to its own ladder taps, while its reference
       pair stays on them (findings 11 and 15). Every comparator then sits
       at the bias of its own threshold, and all 14 decide together in one
       run per search step. A comparator whose decision never changes in
       the residual's bisection is a failed measurement.
     - Calibration test with a comparator whose decision never changes,
       which must fail. Planned with the comparator and the calibration
       script, open as ``quantizer:spec:trim_mode_offset`` and
       ``plan:study:calibration``.
   * - 4
     - Opening a phase-2 series switch does not fail the settling row.
     - One side then moves no charge and the output settles cleanly to half
       the step. A settling time measured against the output's final value
       passes.
     - A planted fault goes uncaught.
     - Where the settled step misses 0.5 V by more than the 5 % tolerance
       of the gain row, ``settle_ns`` is reported as the end of the phase.
     - The step bench reports 175 ns for a step that misses 0.5 V by over
       5 %, tested on a stand-in that moves half the charge
       (tests/test_integrator_benches.py). The ``open_series_switch``
       fault on LVS and on the settling row waits for the integrator's
       layout, open as ``plan:fault:open_series_switch``.
   * - 5
     - An input pair at half width does not fail the settling row.
     - At the least-current point the pair loses only 16 to 19 % of gm
       while its input capacitance halves. Half-circuit models at 85 C gave
       -6 to +10 % change in settling, and the faulted OTA still settles in
       about 135 ns.
     - A planted fault goes uncaught.
     - None to the design (finding 32). The sizing code predicts settling
       for both widths at slow-hot, and the settling entry is listed as a
       miss where the prediction stays under 150 ns. A second entry on the
       noise row is added only where the faulted noise is predicted at
       least 10 % above 25 uV.
     - The sizing code's settling prediction for the full-width and the
       half-width pair, 123.7 and 128.1 ns at slow-hot against 108.9 and
       113.5 ns on the OTA schematic at 1.05 uA, so the settling entry
       will be a miss.
       The fault entries wait for
       ``plan:fault:half_width_pair``.
   * - 6
     - The noise figure does not repeat from run to run.
     - The trnoise source of ngspice does not repeat under a fixed seed. A
       margin of 7.5 % at the hot corner against about 9 % scatter from a
       4,096-cycle record fails the row in about one run in five.
     - A binding row changes verdict between landings.
     - The noise bench keeps the trnoise sources that the specification
       names, with their points aligned to the sampling instants (finding
       18). The white part is the per-cycle variance over at least 4,000
       cycles, about 1 % scatter, and the design keeps 10 % margin under
       the row at every corner. The scatter is measured once from three
       runs and stated in the datasheet.
     - Three runs of the noise bench at typical agreed within 0.63 %
       (19.56 to 19.68 uVrms), and the design keeps at least 17.4 % under the row
       at slow-hot (Low-power integrator on the schematic, section 3.4).
       The row after extraction is open as ``plan:row:noise``.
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
     - The sizing code's prediction of 2.44 is tested against the hand
       calculation in tests/test_sizing.py, beside 4 without the next
       stage's load. The measured ratio waits for the
       ratio bench, open as ``plan:row:current_ratio``.
   * - 8
     - The CI budget has no figure for each run.
     - Two cores for 60 minutes give 7,200 core-seconds. The residual row
       and its fault needed 400 trim transients of 14 extracted
       comparators, and a noise transient that resolved 20 Hz would need
       128,000 clock periods a corner.
     - CI may run past its 60 minutes.
     - The residual is measured by decisions, with a difference on each
       signal pair bisected to 0.25 mV from the search's last bracket, for
       all 14 comparators at once in one session per sample (findings 20,
       21 and 34). The row is held at all three locked corners (finding
       13). The white noise comes from at least 4,000 cycles. Each bench's
       run time is held to a per-run budget, and all runs of CI are summed
       on two cores (the plan, section 6).
     - Run time of each bench kept in the datasheet and the README, and
       the CI log of each landing. Planned with each bench, open as
       ``quantizer:spec:residual_offset_corners`` and
       ``plan:view:datasheet``.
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
     - A fixed base capacitance on the integrating nodes brings one code
       step to the chosen LSB, sized per comparator position (finding 16).
       The decision time must still meet 20 ns at slow-hot with that load.
     - Decision bench at all three corners, at the inner and the outer
       bias. Planned with the comparator, open as
       ``plan:row:decision_time``.


2. Cases filed against the plan
===============================

Four further cases were filed against the plan after the first landing.
They were found by reading the plan and were not simulated, because none
of the blocks concerned existed. Each one changed the plan, and the locked
residual_offset row now names all three corners, as the specification
binds them.

The four cases are listed below with the fix and the pending row that
holds each.

.. list-table:: Cases filed against the plan
   :header-rows: 1
   :widths: 4 14 24 12 24 22

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 11
     - A trim made with the reference inputs tied together does not hold
       at the outer thresholds.
     - At the outer threshold the comparator works at another operating
       point than in a tied calibration mode, and the offset moves by
       about 3.8 mV sigma between the two (section 2.1).
     - Misses a binding row at the outer comparators.
     - Each signal input is paired with its same-side reference tap, and
       the reference pair stays on its taps in calibration. With the
       own-tap mode of finding 15, every comparator is trimmed and
       measured at the bias of its own threshold.
     - Residual measured by decisions at each comparator's own bias, and
       the thresholds row in normal mode. Open as
       ``quantizer:spec:trim_mode_offset`` and
       ``quantizer:spec:thresholds``.
   * - 12
     - No bench runs the quantizer in its normal conversion mode.
     - Swapped or reversed ladder taps or a wrong end resistor pass LVS,
       because the layout copies the schematic. They also pass the
       residual and decision-time rows, which never use the ladder in
       conversion.
     - Wrong thresholds pass every check.
     - After trim, the project's own thresholds row steps the extracted
       quantizer through all 14 thresholds in normal mode, without
       mismatch, at the three corners. It fails on a threshold out of
       order or more than 6 mV from its ideal value (4 mV of residual and
       2 mV for the ladder).
     - The thresholds row, and a test case with two taps swapped that
       must fail it. Planned with the quantizer, open as
       ``quantizer:spec:thresholds``.
   * - 13
     - The residual offset is held only at the typical corner, with a sign
       search that leaves one LSB.
     - A 3.5 mV LSB that rises 15 % at a corner leaves 4.03 mV before the
       bank's error (section 2.3).
     - A locked corner misses 4 mV while CI stays green.
     - The row holds 40 samples at each of the three locked corners. The
       half-LSB offset on the calibration pair first proposed here was
       replaced by the nearer-code search (findings 16 and 17), and the
       search is now chosen from the comparator's measured offset
       (finding 22).
     - The residual row at three corners, the sizing assertions on range
       and residual per corner, and the ``trim_lsb_halved`` fault. Open as
       ``quantizer:spec:residual_offset_corners``,
       ``plan:row:residual_offset`` and ``plan:fault:trim_lsb_halved``.
   * - 14
     - The step, ratio and noise benches lack the next-stage load.
     - Without Cnext the low-power OTA settles 0.2 pF instead of 0.45 pF,
       so an OTA sized for the least current passes 150 ns and fails once
       the second stage is connected (section 2.4).
     - Settling and the ratio are judged on half the real load.
     - Every step, ratio and noise transient loads each output of both
       integrators with Cnext = 0.25 pF during phase 2.
     - The OTA benches carry Cnext = 0.25 pF on each output, and the
       integrator's step, noise and start-up transients switch it onto
       each output during phase 2. The measured ratio against the
       predicted 2.44 waits for ``plan:row:current_ratio``.

2.1 Trim mode and conversion mode
---------------------------------

The top threshold is 6.5 LSB, or 0.74 V differential. There each side of the
comparator has one gate near 2.02 V and one near 1.28 V, and the decision
rests mostly on one signal device and one reference device. With the
reference inputs tied, all four gates sit near 1.65 V and share the
decision equally. If the 5.4 mV offset sigma comes equally from four
devices (2.7 mV each), the offset moves by about 3.8 mV sigma between the
two modes. This adds to the trim residual. Where each pair has a separate
tail, both pairs are nearly fully steered at the outer thresholds and the
gain collapses as well. A residual measured in the tied mode would pass the
4 mV row while the outer comparators miss it in conversion.

2.2 Normal conversion mode
--------------------------

A swapped pair of ladder taps, a reversed tap pair or a wrong end resistor
in the schematic would be copied into the layout. It would then pass LVS,
the residual-offset row and the decision-time row, and the behavioural SNR
bench does not model the ladder. The thresholds row also shows the
ladder's disturbance from 14 comparators clocking together, which no
other bench sees.

2.3 Residual offset at the corners
----------------------------------

With the sign-only search the residual reaches one step. A 3.5 mV step
that rises 15 % with process and temperature gives 4.03 mV before the
bank's error. A step that falls 15 % narrows the trim range of +/-7.5 steps
to about +/-22 mV from 3.5 mV, and to about +/-19 mV from 3.0 mV. Neither
search widens the range, so a comparator whose offset lies outside it
keeps the excess as residual, which the same row measures at each corner.

The two searches that fit the 4 mV row are compared in the following
table. The comparator's measured offset decides between them.

.. list-table:: Trim searches
   :header-rows: 1
   :widths: 20 14 20 28 18

   * - Search
     - Residual
     - Step
     - Range
     - Halved bit 0
   * - Sign only, where the binary search ends
     - 0 to 1 step
     - about 3.0 mV, at most 3.5 mV at any corner
     - 7.5 steps cover 5 sigma and the systematic offset only for a sigma
       under about 4 mV and a systematic offset near zero
     - up to 1.5 steps (about 4.5 mV), caught
   * - Nearer of the last two codes, by one more decision with half a step
       added
     - within +/-0.5 step
     - up to about 5.5 mV
     - fits a sigma up to about 6 mV
     - up to 0.75 step, caught only where the step exceeds 5.3 mV at some
       corner

2.4 Next-stage load
-------------------

Without Cnext the OTA of the low-power integrator sees 0.2 pF per side
instead of 0.45 pF. Its linear time constant is then under half the real
one, and the linear current ratio becomes 4 instead of 2.44. The stretch
row of 3 could be met falsely, which is the case that finding 7 rules out.


3. Review of the revision
=========================

One reviewer read the plan as revised for findings 11 to 14, timed a
schematic of 14 strongARM comparators in ngspice, ran a Monte Carlo of the
trim search in Python and read the kit's MIM, rppd and Magic generator
files. The five findings are listed below. The readout of the residual
from the integrating nodes, first part of the fix of finding 15, was
replaced by finding 20.

.. list-table:: Findings of the review of the revision
   :header-rows: 1
   :widths: 4 14 24 12 24 22

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 15
     - The trim bench costs 10 to 20 times the CI budget.
     - 14 comparators with trim and mux (686 devices) took about 0.97 s
       per clock cycle and 5.7 s to start on one core. Visiting the 14
       thresholds over ten transients costs 6 to 8 minutes a sample, or 24
       to 33 core-hours for the row and its fault, against 2 core-hours
       for all of CI.
     - CI misses 60 minutes.
     - In calibration mode each comparator's signal pair goes to its own
       taps, so all 14 decide in one cycle per search step. One session
       per sample pays the start-up once. One sample must stay under 15 s
       on the extracted quantizer at slow-hot.
     - Recorded run time of the trim bench, and the CI total in the
       README. Open as ``plan:row:residual_offset`` and
       ``plan:view:datasheet``.
   * - 16
     - The trim LSB grows at the outer thresholds.
     - The step referred to the input scales as the trim current over the
       signal path's transconductance, and at an outer threshold each side
       is steered to one device. A Monte Carlo of the centred search gave
       a worst residual of 4.14 to 4.71 mV at slow-hot.
     - Outer comparators miss 4 mV.
     - Base capacitance sized per comparator position for the same LSB
       within 10 %. The nearer of the last two codes replaces the fixed
       half-LSB offset, with a code step of 4.5 to 5.5 mV that applies to
       this search only.
     - Residual row at three corners, sizing assertions at the inner and
       the outer bias, and the decision bench at both biases. Open as
       ``quantizer:spec:residual_offset_corners`` and
       ``plan:row:decision_time``.
   * - 17
     - The halved unit cannot be drawn, and the kit's generator clamps
       small MIM units.
     - A halved 1.14 um unit is under MIM.a. The kit's Magic generator
       clamps any cap_cmim under 2.00 um to 2.00 um (6.3 fF) and reports
       it only on stderr, so the fault run would keep a full bit 0 and
       pass, and the nominal unit would be three times too large.
     - The fault cannot be planted.
     - The library passes the generator's minimum sizes and checks the
       drawn size. The LSB is the shift of one code step, which moves two
       units of imbalance, and the fault draws bit 0 as two minimum units
       in series. The least square unit is 1.15 um, because MIM.f asks
       for 1.30 um^2.
     - ``test_unit_under_mim_a_is_refused`` and
       ``test_unit_at_mim_a_breaks_mim_f`` hold the least side, and the
       array compares each drawn unit with its record. A test that draws
       the least unit alone and reads its size back is not written yet.
       The fault is open as ``plan:fault:trim_lsb_halved``.
   * - 18
     - The noise estimator reads kT/C low with interpolated trnoise.
     - trnoise interpolates linearly between its points. With one point
       per cycle and the sampling instant half-way between points, kT/C
       reads 11.4 uV instead of 16.1 uV at 27 C. The OTA's noise also had
       no node in a flat extracted cell, and the .noise integral counted
       its thermal floor twice.
     - A design at 27 uV could read 23.6 uV and pass.
     - trnoise points aligned with the sampling instants, one per phase at
       the phase edges. kT/C sources are placed in series with the
       sampling switches, the OTA's thermal noise enters as a differential
       current across the labelled OTA outputs, and the flicker part is
       taken without the thermal floor.
     - The noise bench with the OTA's source off read 15.63 and 15.84 uVrms
       against 16.10 uVrms of kT/C by hand at typical, a bias of about
       2 % that is not yet explained, and a stand-in run with the
       clock moved by a quarter period reads low by the square root of 2
       (tests/test_noise_startup_benches.py). The row after extraction is
       open as ``plan:row:noise``.
   * - 19
     - The calibration target and the residual's reference differ.
     - Calibration aimed at the ideal threshold makes the trim absorb the
       ladder's error, about 1.0 mV differential sigma at the middle taps
       with 5 um^2 rppd units, and about 1.4 % of the middle comparators
       would exceed 4 mV.
     - The ladder's error enters the residual row.
     - Calibration in the own-tap mode, with the residual taken against
       the tap voltages read in the same run. Ladder units of about
       20 um^2 hold the tap sigma under 0.5 mV, and the thresholds row
       runs without mismatch.
     - The thresholds row, and the ladder's tap sigma computed in the
       sizing code. Open as ``quantizer:spec:thresholds`` and
       ``plan:cell:quantizer``.


4. Probe of the trim bench
==========================

Before the comparator was designed, a probe built the calibration of the
plan on a schematic of 14 comparators (686 hv devices, ideal tap sources,
no ladders, no extraction) and measured it. Four of its results changed
the plan again. Findings 16 and 19 stand, and the 4.5 to 5.5 mV step of
finding 16 applies only to the nearer-code search.

The four findings are listed below.

.. list-table:: Findings of the probe of the trim bench
   :header-rows: 1
   :widths: 4 14 24 12 24 22

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 20
     - A residual read from the integrating nodes misses the latch's
       offset.
     - The readout was linear within 6 uV over +/-8 mV, but the
       integrating nodes do not see the latch's mismatch, which dominates.
       The offset extrapolated from them missed a bisection by 17.6 to
       38 mV, depending on the read time.
     - The residual row would be measured wrongly.
     - The residual is measured by decisions. A difference is added at
       each comparator's signal pair at its own bias and bisected to
       0.25 mV, for all 14 at once, one run per step. A comparator whose
       decision never changes across the range is a failed measurement.
     - The trim bench, and a test case with a comparator whose decision
       never changes, which must fail. Open as ``plan:study:calibration``
       and ``plan:row:residual_offset``.
   * - 21
     - The method as written costs about 190 s a sample.
     - Whole clock cycles with alterparam and reset took 34 to 42 s a run.
       Runs of the 20 ns evaluate window from the reset state, with codes
       changed by alter on the bit sources and tmax of 0.5 ns, took about
       2.2 s a run and 12.4 s a sample.
     - CI misses 60 minutes.
     - The bench runs the evaluate window only. One sample stays under
       15 s on the extracted quantizer at slow-hot, and the README keeps
       each configuration's time.
     - Recorded run times. Open as ``plan:row:residual_offset`` and
       ``plan:view:datasheet``.
   * - 22
     - The comparator's offset sigma is 9.5 mV, set by the latch, with a
       systematic offset of -10 to +25 mV.
     - Over 110 samples the sigma was 9.5 mV with 8/1 input devices and
       9.4 mV with four times their area, so the 2/0.45 latch devices
       dominate. Without mismatch the offset was about -10 mV inner and
       +21 to +25 mV outer, beyond 7.5 steps of 4.75 mV. The outer step
       was 1.26 to 1.28 times the inner one.
     - The trim range is exceeded.
     - Latch devices sized for a total sigma near 4 mV, a symmetric latch
       and an SR latch that loads both sides equally. The systematic
       offset is measured at both biases and for both previous decisions,
       and the search is chosen from the measured offset (sign only with a
       step near 3 mV, or the nearer of the last two codes with up to
       5.5 mV).
     - Sizing assertions on range and residual, and the comparator's
       Monte Carlo bench. Planned with the comparator, open as
       ``plan:cell:comparator`` and ``plan:row:residual_offset``.
   * - 23
     - A 5 mV step with MIM units needs about 2 pF per integrating node.
     - A 37 um MIM square per node gave 4.9 mV per code, about
       0.038 mm^2 for 28 nodes.
     - The base capacitance alone fills the quantizer's area budget of
       0.04 mm^2.
     - MOS-gate or series units are weighed against MIM units, and the
       sizing code records the quantizer's area against its budget.
     - The area row and the sizing report. Open as ``plan:row:area``.


5. Review of the primitives after extraction
============================================

With the seven primitive test cells signed off, their layouts were read in
KLayout, their figures were checked by second simulations and by hand, 63
cells of other sizes were drawn and run through DRC and LVS, and 24 code
faults were drawn at random and run through the tests and sign-off. Eight
findings changed the plan or ask for repairs. The repairs of the pair and
of the benches (findings 28, 30 and 31) are made, with the own row
pair_drain_balance beside them. The own rows of the Ns cell and the
array (the two-path ratio, the third harmonic and the array coupling) are
not yet part of the sign-off.

The eight findings are listed below.

.. list-table:: Findings of the review of the primitives
   :header-rows: 1
   :widths: 4 14 24 12 24 22

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 24
     - The Ns cell's input and DAC paths differ in gain by 7 %, and the
       bench's single point shows their average.
     - Sweeping vin and then vdac on the extracted cell, each with the
       other at Vcm, gave 0.980 and 1.057 unit capacitances, a ratio of
       0.927 (0.933 slow-hot, 0.920 fast-cold).
       The last y node's stray (12.9 fF) reaches the virtual ground from
       vdac, and the last x node's (17.8 fF) shares its charge with the
       floating middle node.
     - The gain row could pass on one path and fail on the other.
     - The Ns cell bench prints the gain of each path and their ratio, the
       step bench prints the integrator's gain on each path, and the
       y-node strays are reduced. The ratio is an own stretch row within
       2 %, and both paths must lie within 3 % at every corner (finding
       33).
     - The Ns cell bench prints both paths' gains, errors and ratio at
       three corners, and the stretch row nscell_path_ratio holds the
       ratio (6.4 to 7.6 %, unmet). The DAC path is 4.5 to 5.3 % after
       extraction and is not yet held by ns_transfer_error (section 8).
       The step bench's two gains are open as ``plan:row:gain``.
   * - 25
     - The phase-1 switch order does not make the sampled charge
       signal-independent.
     - A static sweep of the extracted cell at full scale gave a third
       harmonic of -76.8 dB on the input path with the vdac switches
       opening first and -84.5 dB with the vin switches first. The vin
       switch of the second capacitor leaves its charge on x2, which joins
       the floating middle node in either order.
     - Third harmonic near -85 dB at -4.2 dBFS.
     - The order is chosen by this measurement. The input path's third
       harmonic at -4.2 dBFS is an own stretch row of at least 90 dB below
       the fundamental, and the DAC path is judged at the two references
       (finding 36).
     - benches/nscell_linearity.sp on the extracted cell, with a sine
       and DFT as second method, and the stretch row nscell_hd3. The vin
       switches now open first. The figure is 83.1 to 88.5 dB, short of
       90 dB (section 8).
   * - 26
     - The array's capacitors couple to each other by 19 to 26 fF.
     - TopMetal2 and Metal4 lines of one capacitor run over other
       capacitors' units. An integrator with ideal switches and an ideal
       OTA on the extracted array moved by -0.17 % and -0.12 % as a
       conventional integrator, but by -5.4 % (input) and +8.3 % (DAC)
       with two array capacitors as the Ns = 2 stack.
     - Wrong path gains if the array holds the stacked pair.
     - No line runs over another capacitor's units without a shield (the
       channels of finding 35). The array bench prints the largest
       coupling as a share of the smaller capacitor, held to 0.5 % as an
       own row.
     - The own row array_coupling on the redrawn array, 0.14 to 0.17 %
       at three corners (section 8).
   * - 27
     - Generators draw open or illegal cells at some accepted sizes.
     - An Ns cell with units under about 4.8 um left its plates open and
       failed LVS and DRC with no error. Arrays of 2.04 to 2.29 um units
       broke TM1.b, and under 2.04 um the array refused with an internal
       message. A switch with fingers under 0.45 um failed inside the
       router, and a pair or mirror without a ring had no tie and failed
       LU.a and LU.b.
     - A reused generator fails LVS or DRC with no error.
     - Each generator draws or refuses with the parameter, value and limit
       named, and a ring is the default.
     - A test per limit, just under and at it. Such tests exist for the
       device finger widths, lengths and counts, the MIM unit and the
       array pitch. The limits of the Ns cell's unit, the array's unit,
       the switch fingers and the default ring are not yet tested.
   * - 28
     - Both end units of the pair belong to one device.
     - Both end units beside the dummies belong to device a (two of its
       eight fingers, none of b's), and the second moments differ
       (48.1 against 32.9 um^2). The kit's models have no diffusion-length
       parameters, so the effect cannot be simulated.
     - An edge-effect offset that no model shows.
     - The order abbabaab, with equal end positions and moments.
     - tests/test_pair_placement.py reads the unit positions of each
       device from the drawn pair at 8, 12 and 16 fingers a side and
       holds both moments and one end unit each. The diffpair test cell
       draws abbabaab and passes sign-off (Layout primitives of sg13hv,
       sections 4 and 8).
   * - 29
     - The plan's reason for the NMOS input pair (half the flicker) is
       wrong.
     - .noise of 40/1 um pairs at 5 uA a side gave equal densities at
       20 Hz, and 11.5 uVrms (NMOS) against 9.6 uVrms (PMOS) over 20 Hz to
       20 kHz. The kit's flicker parameters are nearly equal, and the PMOS
       exponent is 1.15.
     - A noise budget built on it would be short.
     - The NMOS pair stays for its gm/ID (23 against 16), and the flicker
       budget uses the measured density.
     - The project's noise figures come from the kit's models, never
       from the plan's ratio. The sizing code takes each device's flicker
       density at 100 Hz and its exponent from the hv device table of
       ``make study-devices`` (.noise of single devices at their current
       density). The OTA's noise bench (ota_noise) and the integrator's
       noise bench measure the schematic with .noise and a transient,
       and the in-band figure is held on the schematic until the
       integrator is extracted (``plan:row:noise``).
   * - 30
     - 10 of 20 drawn code faults survive.
     - 24 faults drawn with a fixed seed from 195 sites gave 4 without
       effect, 10 caught and 10 survivors. Seven matter, among them a
       clock order of the Ns cell bench that contradicts the cell, a
       doubled tail current in the pair bench, an extra dummy row in the
       array and array lines no longer rotated between rows.
     - A wrong bench or layout passes CI.
     - A test for each survivor that matters, named in the repair issue.
     - Each of the five survivors outside the array is a patch in
       tests/cases/ that a test applies to a copy of the project
       (section 5.1). The array's extra dummy row and unrotated lines go
       to the array's redraw. The next draw, with a new seed, is not run.
   * - 31
     - The Ns cell bench prints a negative error for a negative step.
     - error_pct divides by the signed ideal charge.
     - A wrong figure, which sign-off fails only because it is negative.
     - Divide by the magnitude of the ideal charge.
     - Stand-in cases of a negative step in tests/test_benches.py, for
       matched and unequal units, and a case that the signed division
       fails.

The pair's offset sigma with the kit's mismatch was 1.6 mV (600 samples,
1.58 mV by Pelgrom), and the 1:4 mirror's 2.1 %, both for the design of
the OTA and the comparator. The bench sign and scale were checked with
known shifts. A 2 mV gate shift on either side moved pair.offset_mv by
+2.000 and -2.000 mV, and a 1 % wider output mirror moved mirror.error_pct
by 0.96 points.

5.1 Planted faults of the repairs
---------------------------------

The five faults of finding 30 that lie outside the array are kept as
patches in tests/cases/, each starting with a line that calls it a
deliberate test bug. The table below lists each with the check that
catches it. Every one was caught when the tests and sign-off were run on
this revision.

.. list-table:: Planted faults of the repairs
   :header-rows: 1
   :widths: 26 34 40

   * - Patch
     - Fault
     - Caught by
   * - nscell_p2_late
     - p2 falls 5 ns after p2d in the Ns cell bench
     - tests/test_nscell_clocks.py, which holds the bench's clock order
       against the cell's
   * - mirror_length_halved
     - the mirror's length halved in the sizing source
     - tests/test_datasheet.py, which holds the datasheet's size tables
       to the sizing source
   * - pair_tail_doubled
     - the pair bench's tail current doubled
     - tests/test_datasheet.py, which holds the datasheet's bias tables
       to the benches
   * - pair_outer_source_deleted
     - the pair's outer source track left out
     - the [[fault]] entry of signoff/primitives.toml, failing
       pair_drain_balance at every corner, and the track-order test of
       tests/test_pair_placement.py
   * - array_schematic_raw_sizes
     - the array's schematic generator, run as a program, crashes on the
       sizes without the dummy count
     - tests/test_netlist.py, which runs the program into a temporary
       folder and compares its output with xschem/cap_array.sch

The generator itself ran as a program without error on this revision;
the KeyError of the draw came from its planted fault. No fault of the
five passed, so none is listed as a miss.


6. Review of that revision
==========================

One reviewer read the revision of section 5 and the four work orders drawn
from it, and found five faults. Four changed the plan or the orders, and
one was answered without a change.

The five findings are listed below with the decision on each.

.. list-table:: Findings of the review of that revision
   :header-rows: 1
   :widths: 4 16 26 30 24

   * - No.
     - Finding
     - Case
     - Decision
     - Test or run
   * - 32
     - The plan lets the half-width and halved-LSB faults stand as
       misses.
     - A half-width pair changes settling at slow-hot by -6 to +10 %, and
       its flicker gives about 23.2 uVrms, under 25. A pair at gm/ID of 12
       to 14 would catch it at about 45 uA. A step of 5.8 to 6.3 mV with
       the nearer-code search would meet 4 mV (about 3.6 mV worst) and
       catch the halved bit (at least 4.35 mV).
     - Kept. Spending current to catch a fault weakens the design, so the
       sizing code predicts both faults at every corner, and a fault that
       the prediction shows uncaught stays listed as a miss with that
       analysis. The 5.8 to 6.3 mV step is chosen only where the
       comparator's measured offset needs its range.
     - The sizing code's predictions and the fault entries, open as
       ``plan:fault:half_width_pair`` and ``plan:fault:trim_lsb_halved``.
   * - 33
     - A DAC path left pending at 5.7 % would carry a failing gain row
       into the integrator.
     - A DAC path 5.7 % high gives an integrator gain near 0.529 on DAC
       steps, over the row's 0.525.
     - Fallback removed. The Ns cell must hold both paths within 3 % at
       every corner. Where three recorded attempts fail, a run must show
       how the integrator's gain row still holds on both paths, and the
       integrator's layout waits for it.
     - The Ns cell's two-path figures, not yet written, and the step
       bench's two gains, open as ``plan:row:gain``.
   * - 34
     - CI's simulation on two cores adds up to about 79 minutes on the
       plan's own figures.
     - A trim sample of ten runs was counted at about 23 s, and the
       integrator's step and noise runs with their faults at about 66
       core-minutes.
     - The residual is bisected from the search's last bracket, about
       eight runs a sample. The noise fault entry stays conditional on a
       clear predicted catch. All runs are summed on two cores (section
       6.1), and the extracted comparator's sample time is measured before
       the quantizer is laid out.
     - The budget table and each bench's recorded time. Open as
       ``plan:cell:comparator`` and ``plan:view:datasheet``.
   * - 35
     - A shield cannot lie between an array line and the unit it passes.
     - No layer lies between a TopMetal2 line and a unit's TopMetal1
       contact, or between a Metal4 line and the Metal5 plate.
     - Lines run in channels between units with grounded tracks beside
       them. The outline and rotation tests are written against the
       redrawn array, in the same work order.
     - array_coupling, and the outline and rotation tests of
       tests/test_array_coupling.py with their planted faults.
   * - 36
     - The two-reference argument for the DAC path does not fit a cell
       with one vdac switch.
     - With one vdac switch per capacitor fed as a voltage, that switch
       sees all 15 levels.
     - The DAC topology is stated. The next release's DAC splits each
       capacitor's y side into 14 units switched to Vrefp or Vrefn, as in
       Low-Power Switched-Capacitor Integrator for Delta-Sigma ADCs,
       section IV and Fig. 8. This release's figures at 15 levels are
       printed and labelled as information about the single-switch cell.
     - info_dac_level_pct of the Ns cell bench, printed at the 15
       levels. The split cell is open as ``plan:next:dac_cell``.

6.1 CI budget
-------------

On the probe's figures the simulation of CI sums to 121 core-minutes,
about 61 minutes on two cores. The trim row and its fault take 76 of them
(240 samples at about 19 s). The trim sample must therefore reach 15 s on
the extracted quantizer, which gives 105 core-minutes or about 53 minutes,
and the step run 40 s.
Where the projected total on two cores exceeds 50 minutes, the solver is
cut first (KLU, the evaluate window's time step), never the samples or
corners. The measured time of each bench replaces its figure as it is
written.


7. Findings of the integrator on the schematic
==============================================

Building the low-power integrator on the schematic and running its step,
noise and start-up benches at the three corners found five faults in the
design or its plan. Each was fixed or is stated below, with the run that
covers it (Low-power integrator on the schematic, section 3).

.. list-table:: Findings of the integrator on the schematic
   :header-rows: 1
   :widths: 4 16 26 30 24

   * - No.
     - Finding
     - Case
     - Decision
     - Test or run
   * - 37
     - The CMFB's switch at cmc moved the output common mode 58 mV low.
     - The switch that opens first leaves its channel charge on cmc, and
       the loop, which holds cmc, passes it to the 50 fF coupling
       capacitors. A 200 fF refresh capacitor still left 39 mV.
     - The switch is turned round so that its half-size dummies sit on
       cmc. The mean output common mode then lies within 1.5 mV of
       1.65 V.
     - The step bench's ocm_v and the own row cm_gap, and the start-up
       bench's 10 mV band.
   * - 38
     - The integrator settles about 20 ns slower than the OTA bench.
     - At 0.9 uA the OTA bench settled in 125.8 ns at slow-hot, the
       integrator in 145.9 ns, a 2.7 % margin. The stack's three series
       switches and the CMFB's coupling capacitors are not in the OTA's
       network or in the sizing code's model.
     - ibias raised to 1.05 uA, which settles the integrator in 130.5 ns
       at slow-hot (13.0 % margin).
     - The step bench at the three corners.
   * - 39
     - The OTA's bias can rest with no current.
     - M16 feeds vbnc from cmbias, and M17, on vbnc, feeds cmbias. From
       0 V the bias woke only through leakage, up to 8 cycles after the
       supply at fast-cold, with the outputs near VSS for a while.
     - M23, gated by ibias, pulls cmbias towards vbnc while the bias is
       off. Running, its gate lies 0.38 to 0.47 V below its source, so it
       is off.
     - The start-up bench: 34 cycles at the three corners against the
       own row's 40.
   * - 40
     - The noise transient takes four to six times its planned time.
     - 4,030 cycles of the 132-device netlist take 20 to 29 minutes on
       one core, against 5 minutes planned. Looser solver settings than
       reltol 1e-3 and trtol 20 gave under 15 % more.
     - Kept, because the record length sets the scatter. The quantizer's
       trim budget on two cores must be found again with this figure.
     - The recorded run time, and CI's total in the README.
   * - 41
     - Referring the OTA's whole-band noise through its input source
       overstates the sampled variance.
     - Above the loop's bandwidth the input source drives the virtual
       grounds through the input capacitance, a flat floor that read 3.5
       times the variance when integrated to 10 GHz.
     - The noise bench integrates the virtual grounds' own spectrum and
       takes off the flicker below 1 MHz.
     - The implied noise bandwidth of 37.6 MHz against about 37 MHz by
       hand, and the stand-in tests of the OTA amplitude.


8. Findings of the Ns cell's two paths and the array's channels
===============================================================

Measuring the Ns cell's two paths, its linearity and the redrawn array
after extraction found three faults in the plan's estimates. They are
listed below with the run that covers each (Layout primitives of sg13hv,
sections 6.2, 7.2 and 7.3).

.. list-table:: Findings of the Ns cell and array repairs
   :header-rows: 1
   :widths: 4 16 26 30 24

   * - No.
     - Finding
     - Case
     - Decision
     - Test or run
   * - 42
     - The switch's own terminal lines keep the DAC path over 3 %.
     - With the y lines replaced by joints in the gaps between switches,
       each y node still carries 12.7 fF of wiring, 7.0 fF of it the
       switch's terminal lines across both rings. The DAC path's error is
       4.5 to 5.3 %. The schematic's junctions alone give 1.8 to 2.2 %.
     - The combined step stays held by ns_transfer_error, and each
       path's error is printed without a row. Two attempts are recorded.
       A switch with short terminal lines on the y side, or the split DAC,
       is needed to meet 3 %. The integrator's gain row holds on both
       paths at every corner with this cell if CI is placed between the
       path gains (18.31 um units, 1.23 % more).
     - Ns cell bench at three corners in ``make signoff``, and ``make
       study-integrator-ns``: the drawn CI misses the row at fast-cold by
       0.00013 on the DAC path, the larger CI holds it.
   * - 43
     - The input path's third harmonic at -4.2 dBFS is about 85 dB, not
       93 dB.
     - With the vin switches first the fifth-order term opposes the
       cubic near full scale, so the full-scale figure does not scale
       down as a cubic. 85.2 dB (typical), 88.5 dB (slow-hot) and
       83.1 dB (fast-cold).
     - The vin switches open first, the better order at every corner.
       nscell_hd3 stays a stretch row, unmet.
     - benches/nscell_linearity.sp, studies/nscell_switch_order.py and
       the sine of studies/nscell_sine.py.
   * - 44
     - Channels with shield tracks cost the array area and plate strays.
     - The redrawn test cell is 30,951 um^2 against 5,881 um^2, and its
       top plates carry 64 to 95 fF to VSS against 9 to 12 fF. Shield
       planes over the lines had cut the coupling to 0.04 % but raised
       the strays to 96 to 157 fF.
     - The planes are left out. Coupling is 0.14 to 0.17 % against the
       0.5 % row. The area and the strays stay open for the array's next
       revision.
     - array_coupling and the strays table of section 6.2.


9. Outside the reviews
======================

The first review did not check CMFB start-up by simulation, comparator
kickback, or whether the guard-ring rule recognises the input pair.
Kickback on the ladder is raised by finding 12 and falls within the
thresholds row, where all 14 comparators clock together. The fault on
the opened series switch relies on signoff writing a netlist from a layout
that fails LVS. This was read afterwards in the source of signoff, which
writes the netlist as long as all ports are present.

The review of the primitives ran findings 25 and 26 at the typical corner
only, with ideal switches and an ideal OTA in the array integrator. It
read Magic's capacitances without a second extractor and ran no Monte
Carlo on extracted netlists. No requirement was eased by any review.
