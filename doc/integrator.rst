.. ------------------------------------------------------------------
.. integrator.rst   datasheet of the low-power integrator
.. ------------------------------------------------------------------

========================================
Low-power integrator on the schematic
========================================

The first integrator is the low-power switched-capacitor integrator of
"Low-Power Switched-Capacitor Integrator for Delta-Sigma ADCs" (Wang and
Temes, section II) with Ns = 2. Its sizing is code: frontend/equations.py
holds the paper's feedback factor and load expressions with the OTA's own
capacitance and the next stage's load added, and frontend/ota_model.py
predicts the OTA's currents, settling and noise from its sizes and a
measured table of the kit's hv devices. The OTA (xschem/ota.sch) and the
integrator around it (xschem/integrator.sch) exist as schematics, with
their sizes read from frontend/sizing.py. Neither has a layout yet.

Every figure below names the run that made it. ``make study-ota`` prints
the sizing report, runs benches/loop.sp, benches/ota_step.sp and
benches/ota_noise.sp on the schematic at the three corners in plain
ngspice, and runs the step and noise benches again with the input pair at
half width. ``signoff run signoff/integrator.toml`` runs the same three
benches on the same netlist and gave the same figures to all printed
digits.


1. Sizing equations
===================

The functions take Ns, k, Cs, the next stage's Cnext and the OTA's input,
virtual-ground and output capacitance. Ns = 1 is the conventional
integrator. They refuse an Ns that is not a whole number of at least 1, a
k or Cs that is not above 0, and a negative capacitance.

The table below gives the figures that the tests in tests/test_sizing.py
hold against values worked by hand, with Cs = 1 pF and k = 0.5.

.. list-table:: Hand figures of the sizing equations
   :header-rows: 1
   :widths: 40 14 14 32

   * - Figure
     - Ns = 2
     - Ns = 1
     - Expression without parasitics
   * - Integration capacitance CI
     - 1.000 pF
     - 2.000 pF
     - Cs / (k Ns)
   * - Feedback factor
     - 0.800
     - 0.667
     - Ns / (Ns + k)
   * - Load on phase 2
     - 0.200 pF
     - 0.667 pF
     - Cs / (Ns (Ns + k))
   * - Linear-settling current ratio, no next stage
     - 4.000
     -
     - Ns^2
   * - Linear-settling current ratio, Cnext = 0.25 pF
     - 2.444
     -
     - (0.25 + 0.667) / 0.667 over (0.25 + 0.2) / 0.8

The kT/C part of the in-band noise is sqrt(4 kT / (OSR Cs)), 16.09 uVrms
at 27 C and 17.58 uVrms at 85 C. The design keeps 10 % under the
specification's 25 uVrms, so 22.5 uVrms in all, which leaves 14.04 uVrms
for the OTA at 85 C.

The OTA's own noise is referred to the integrator input divided by Ns,
because it charges the stack as vn Cs / Ns^2 while the signal charges it
as Ns (Vin - Vdac) Cs / Ns^2. Its white part is sampled: the virtual
ground follows it through the closed loop, whose noise bandwidth is
beta gm / (4 CL), and the white samples keep 1 / OSR of their power in
band.

With the OTA's estimated capacitances (section 2.3) the feedback factors
become 0.734 and 0.642, the loads 0.552 pF and 1.000 pF, and the
predicted current ratio 2.070. The stretch row of 3 is therefore not
expected to be met, as the plan says (section 1.1). The measured ratio
waits for the conventional integrator.


2. Folded-cascode OTA
=====================

The OTA is fully differential. An NMOS input pair (40/1 um a side, 8
fingers) on a cascoded NMOS tail feeds two summing nodes, each fed from
VDD by a PMOS source and folded by a PMOS cascode to its output. Cascoded
NMOS sinks carry each output branch to VSS. The common-mode control input
cmc drives the PMOS sources' gates, so raising cmc lowers the output
common mode. The switched-capacitor CMFB that drives cmc belongs to the
integrator and adds no static current.

Every current is a multiple of the one bias input. The ports are listed
below.

.. list-table:: Ports of the OTA
   :header-rows: 1
   :widths: 14 12 74

   * - Port
     - Direction
     - Function
   * - inp, inn
     - in
     - Input pair gates. outp rises when inp rises above inn.
   * - outp, outn
     - out
     - Outputs. The integration capacitors run from outn to inp and
       from outp to inn.
   * - cmc
     - in
     - Common-mode control on the PMOS sources' gates
   * - cmbias
     - out
     - Gate voltage of the PMOS reference, the value that cmc takes at
       the design's currents. The CMFB's capacitors are charged to it.
   * - ibias
     - in
     - Bias current sunk into the NMOS reference, 1.05 uA at every
       corner. Below it, settling at slow-hot is not shown to hold.
   * - VDD, VSS
     - supply
     - 3.3 V and ground

2.1 Bias and sizes
------------------

ibias enters a low-voltage cascode NMOS reference (2/4 um under a 1/1 um
cascode). The tail is 8 times the reference, each sink 4 times, and an
equal leg draws 1.05 uA from a PMOS reference (3/4 um under 0.75/1 um)
whose gate voltage is cmbias. Each PMOS source is 8 times that reference,
so it carries the tail's half and one sink. The cascode gates come from
two long diodes (0.5/16 um) fed at half the reference current. The long
diodes were set so that every device lies at least 0.1 V in saturation
(Vds less the model's Vdsat) at the three corners with the outputs at
1.65 V.
These margins were checked at the first bias of 0.9 uA. ibias was
raised to 1.05 uA once the integrator was built (section 3.4), and the
margins have not been read again at that bias.

The bias loop through M16, M15, M17 and M20 can also rest with no
current, and a start-up bench from 0 V found the bias waking only
through leakage, up to 8 cycles after the supply reached 3.3 V at
fast-cold. M23 (0.5/2 um) starts it. With no current in the reference
the ibias node rises towards VDD, and M23 pulls cmbias towards vbnc,
which turns M16 on. Running, its gate lies 0.38 to 0.47 V below its
source at the three corners, so it is off.

The sources and sinks are 4 um long. At 2 um they added nearly twice
the input pair's flicker power each, because their gm is close to the
pair's while their gate area is smaller. The lengths that the sizing
code reads are listed below, with widths as totals.

.. list-table:: Device sizes of the OTA
   :header-rows: 1
   :widths: 30 18 14 14 24

   * - Devices
     - W / L (um)
     - Fingers
     - Current
     - Size keys
   * - Input pair M1, M2
     - 40 / 1
     - 8
     - 4.2 uA
     - ota_in
   * - Tail M3, cascode M4
     - 16 / 4, 8 / 1
     - 2, 1
     - 8.4 uA
     - ota_tail, ota_tailc
   * - PMOS sources M5, M6
     - 24 / 4
     - 4
     - 8.4 uA
     - ota_src
   * - PMOS cascodes M7, M8
     - 6 / 1
     - 1
     - 4.2 uA
     - ota_srcc
   * - NMOS cascodes M9, M10, sinks M11, M12
     - 4 / 1, 8 / 4
     - 1
     - 4.2 uA
     - ota_sinkc, ota_sink
   * - Reference M13, M14
     - 1 / 1, 2 / 4
     - 1
     - 1.05 uA
     - ota_refc, ota_ref
   * - vbnc diode M15 and its feed M16
     - 0.5 / 16, 1.5 / 4
     - 1
     - 0.525 uA
     - ota_vbnc, ota_pfeed
   * - PMOS reference leg M17, M18 and M19, M20
     - 1 / 1, 2 / 4 and 0.75 / 1, 3 / 4
     - 1
     - 1.05 uA
     - ota_nlegc, ota_nleg, ota_prefc, ota_pref
   * - vbpc diode M21 and its feed M22
     - 0.5 / 16, 1 / 4
     - 1
     - 0.525 uA
     - ota_vbpc, ota_nfeed
   * - Start-up M23
     - 0.5 / 2
     - 1
     - off
     - ota_start

The currents are the design's. At 0.9 uA of ibias the schematic's tail
carried 7.54 uA at typical, 4.7 % above the design's 7.2 uA, because the model gives the wider
devices slightly more current per micrometre than the 2 um reference
(8.38 times it for the two 8 um tail fingers).

2.2 Benches
-----------

Each bench places the OTA in the phase-2 network of one side per output:
CI = 1 pF back to the opposite input, the stack Cs / Ns^2 = 0.25 pF from
the virtual ground to Vcm, 20 fF of wiring on each virtual ground, and
Cnext = 0.25 pF with 30 fF of wiring on each output. The operating point
comes from bench elements only: a 1e12 H inductor from each output to its
virtual ground, and a common-mode loop that sets cmc to cmbias plus 1000
times the output common mode's error through a 1 s low-pass.

.. list-table:: OTA benches
   :header-rows: 1
   :widths: 16 56 28

   * - Bench
     - Method
     - Figures
   * - loop
     - Middlebrook's voltage and current injection at the OTA inputs,
       differential mode, at 10 Hz
     - gain_db, gain_v_db (voltage injection alone), ocm_v
   * - ota_step
     - The stack's far plates step by 1.0 V in opposite senses over 1 ns
       at phase-2 start, the charge of a 0.5 V differential output step.
       settle_ns runs until the output stays within 0.5 mV of its value
       at the phase's end (175 ns), and is 175 where the step misses
       0.5 V by more than 5 %.
     - settle_ns, step_v, supply_ua
   * - ota_noise
     - .noise of the network with the input source in series with the
       OTA's inputs. The white floor is read at 1 MHz less the flicker
       fitted through 100 Hz, 1 kHz and 1 MHz, and the flicker is the
       rest, integrated from 20 Hz to 20 kHz.
     - ota_density_nv, ota_flicker_uv, and both divided by Ns as
       density_nv, flicker_uv

The benches run in 0.25 s (loop), 0.5 s (ota_step) and 0.2 s (ota_noise)
on one core. tests/test_ota_benches.py runs them on an ideal stand-in
against hand figures.

2.3 Figures on the schematic
----------------------------

The figures below come from ``make study-ota`` with ibias at 1.05 uA and
M23 in place.

.. list-table:: OTA figures on the schematic
   :header-rows: 1
   :widths: 34 12 12 12 30

   * - Figure
     - Typical
     - Slow-hot
     - Fast-cold
     - Row or budget
   * - loop.gain_db
     - 85.68
     - 85.06
     - 86.29
     - 60 min (loop_gain)
   * - loop.ocm_v
     - 1.650
     - 1.650
     - 1.650
     -
   * - ota_step.settle_ns
     - 102.3
     - 108.9
     - 95.8
     - 150 max (own row ota_settling)
   * - ota_step.supply_ua
     - 20.77
     - 20.72
     - 20.83
     - 80 max (own row ota_supply)
   * - ota_noise.ota_density_nv
     - 22.68
     - 27.28
     - 17.82
     -
   * - ota_noise.flicker_uv
     - 6.94
     - 8.09
     - 5.66
     - 14.0 max (own row ota_flicker)

The loop gain is 25.1 dB above its row at slow-hot. The OTA alone
settles in 108.9 ns at slow-hot, 27 % under the row, which is more
margin than the design aims for, because the bias was set by the
integrator's own step bench, which settles about 20 ns slower (section
3.3). At 0.9 uA the OTA bench settled in 125.8 ns at slow-hot. The
flicker part at the integrator input is 8.09 uVrms at slow-hot, 5.9 uVrms
under the OTA's 14.04 uVrms.

These rows are held on the schematic only, through their ROW/schematic
items, and stay pending until the OTA is laid out and extracted.

2.4 Predictions against the schematic
-------------------------------------

The sizing code predicts the OTA's figures from the hv device table of
``make study-devices`` (studies/hv_devices.csv): gm, gate capacitance and
flicker at each device's current density, and settling from a half-circuit
of the phase-2 network with a tanh-limited input pair, solved in time.
The table below compares its predictions at slow-hot with the schematic
benches of ``make study-ota``.

.. list-table:: Predictions at slow-hot against the schematic
   :header-rows: 1
   :widths: 40 16 16 14

   * - Figure
     - Predicted
     - Schematic
     - Difference
   * - Settling, full-width pair
     - 123.7 ns
     - 108.9 ns
     - +13.5 %
   * - Settling, half-width pair
     - 128.1 ns
     - 113.5 ns
     - +12.9 %
   * - Supply current
     - 19.95 uA
     - 20.72 uA
     - -3.7 %
   * - Thermal density at the OTA input
     - 25.3 nV/rtHz
     - 27.3 nV/rtHz
     - -7.3 %
   * - Flicker at the OTA input
     - 15.7 uVrms
     - 16.2 uVrms
     - -2.8 %
   * - Flicker at the OTA input, half-width pair
     - 21.3 uVrms
     - 21.5 uVrms
     - -0.9 %

Every prediction lies within 25 % of the schematic. The settling model
reads long by about 13 % because it takes the input capacitance as the
whole gate capacitance of the table (93 fF a side at 0.9 uA), where an AC
voltage on one input of the schematic with the other held drew the
current of 72 fF at slow-hot. The supply prediction uses the design's
currents, which the schematic exceeds by the width effect of section 2.1.
The settling model leaves out the summing node's pole, the output
conductance and the integrator's switches.

2.5 Half-width input pair
-------------------------

The plan's fault half_width_pair halves the input pair in the sizing
code. At slow-hot the half-width pair still settles the OTA bench in
113.5 ns (128.1 ns predicted), under 150 ns, because its input
capacitance halves while its gm falls by 13 % in the model. The fault's
settling entry will therefore be listed as a miss, as the plan foresees
(section 5.3). Its flicker at the integrator input rises from 8.09 to
10.73 uVrms. The sizing code predicts 22.33 uVrms in all for the
half-width pair at slow-hot, under 25 uVrms, so the fault's noise entry
is not added, because the plan adds it only where the prediction lies at
least 10 % above 25 uVrms. Both stay open under
``plan:fault:half_width_pair``.


3. Low-power integrator
=======================

Each side holds one Ns cell (the primitive ns_cap, two 0.5 pF units),
CI from its virtual ground to its output, and the shared OTA. CI is two
units of the Ns cell's size (18.2 um squares) in parallel, so the gain
Cs/(Ns CI) is a ratio of equal units. The Ns cell on the p side draws
Ns(vinp - vdacp) Cs/Ns^2 from vgp on phase 2, so outp rises, and vgp
drives the OTA's inn.

The switched-capacitor CMFB uses the switch primitive and MIM units of
5.72 um (50 fF). A coupling capacitor runs from each output to cmc. A
refresh capacitor on each side is charged to vcm - cmbias on phase 2 and
placed between its output and cmc on phase 1, so the mean of the outputs
settles where cmc equals the OTA's own cmbias. It draws no static
current. The ports are listed below.

.. list-table:: Ports of the integrator
   :header-rows: 1
   :widths: 22 12 66

   * - Port
     - Direction
     - Function
   * - vinp, vinn
     - inout
     - Input, sampled on phase 1 through the delayed switches
   * - vdacp, vdacn
     - inout
     - DAC level, sampled on phase 1
   * - vcm
     - inout
     - Common mode, 1.65 V, the stack's near end and the CMFB's target
   * - outp, outn
     - out
     - Outputs. outp - outn rises by k = 0.5 times the sampled
       differential vin - vdac.
   * - p1, p1b, p1d, p1db, p2, p2b, p2d, p2db
     - in
     - The two phases, their delayed copies and the complements
   * - ibias
     - inout
     - 1.05 uA sunk into the OTA's reference at every corner. Below
       it, settling at slow-hot is not shown to hold.
   * - VDD, VSS
     - supply
     - 3.3 V and ground

The nets that the benches probe are vgp, vgn and cmc.

3.1 Common-mode feedback
------------------------

The refresh capacitor's switch at cmc opens first at the end of phase 1.
In the first draw its dummies sat on the capacitor's side, and the
channel charge that it left on cmc moved the mean output common mode
58 mV below vcm at typical. The loop holds cmc where the OTA's currents
balance, so such charge ends on the 50 fF coupling capacitors and moves
the outputs by its own amount over 100 fF. With the switch turned round, so that its dummies
sit on cmc, the mean output common mode lies within 2 mV of 1.65 V at
the three corners. A refresh capacitor of 200 fF with the first
orientation still left 39 mV, and 100 fF coupling capacitors slowed
settling by 7 ns. The output common mode still moves by about 20 mV over
a cycle, highest early in phase 1 and lowest at the end of phase 2
(1.635 V at fast-cold, measured at the first bias).

3.2 Benches
-----------

Every transient runs the 2.56 MHz clock with 1 ns edges and loads each
output with Cnext = 0.25 pF through an ideal switch during phase 2, the
next stage returning it to vcm during phase 1. The benches are listed
below.

.. list-table:: Integrator benches
   :header-rows: 1
   :widths: 14 60 26

   * - Bench
     - Method
     - Figures
   * - step
     - 30 cycles of settling-in from an operating point with the virtual
       grounds and cmc set near their working levels, then one cycle of
       1 V differential vin - vdac (0.5 V a side), once on the input
       path and once on the DAC path. settle_ns runs from phase-2 start
       until the output stays within 0.5 mV of its value 1 ns before
       phase 2 ends, and is 175 (the phase's end) where the step misses
       0.5 V by over 5 %. supply_ua is the mean VDD current over the
       step's cycle, ibias included. The bench also holds the loop
       bench's DC network around a second OTA and prints the distance
       between its output common mode and the transient's mean over the
       cycle before the step.
     - settle_ns, gain, gain_input, gain_dac, step_v, supply_ua, ocm_v,
       cm_gap_mv
   * - noise
     - .noise of the OTA's phase-2 network (CI, 0.25 pF stack, Cnext and
       the CMFB's 50 fF on each output) for the OTA's white floor and
       flicker, and for the virtual grounds' thermal variance, then a
       transient of the integrator over 4,000 cycles after 30 of
       settling-in. trnoise sources of sqrt(kT/Cs) sit in series with
       the vin and vdac ports, and the OTA's thermal noise enters as a
       differential current across the outputs during phase 2, sized to
       give the virtual grounds their variance through the measured
       transimpedance. The clock is placed so that p1 and p2 open on the
       trnoise points, every half period. inband_uv is the per-cycle
       variance of the output's change, read in phase 1, over k^2 and
       OSR, with the flicker part over Ns added.
     - inband_uv, white_uv, flicker_uv, ktc_uv, ktc_amp, ota_amp
   * - startup
     - VDD ramps from 0 V to 3.3 V in 1 us with every node at 0 V, and
       the clocks, vcm and ibias follow it. startup_cycles counts the
       cycles until the mean output common mode stays within 10 mV of
       1.65 V and the virtual grounds' common mode within 1 mV of its
       final value. A run that ends outside these bands, or whose last
       cycle draws under 10 uA, prints nothing.
     - startup_cycles, ocm_v, vgcm_v

The virtual grounds' thermal variance is the .noise spectrum of the
virtual grounds integrated from 1 kHz to 10 GHz, less the input's flicker
excess up to 1 MHz. Referring the whole band through the input source
instead counted the input capacitance's feedthrough above the loop's
bandwidth, and read 3.5 times the variance. The noise bandwidth that the
variance implies is 37.6 MHz at typical, against beta gm / (4 CL) of
about 37 MHz by hand.

tests/test_integrator_benches.py and tests/test_noise_startup_benches.py
run the three benches on an ideal stand-in against hand figures,
including a step that settles to half its size (settle_ns reads 175), a
noise run with the clock moved by a quarter period (kT/C reads low by
the square root of 2), and start-up cases just inside and outside each
band.

3.3 Figures on the schematic
----------------------------

The figures below come from plain ngspice runs of the three benches on
build/netlist/integrator.spice through studies/ngspice_run.py, one
thread each, with the design as committed. ``signoff run
signoff/integrator.toml`` runs the same benches in CI. Where a bench
prints a figure for each path, the worse is given.

.. list-table:: Integrator figures on the schematic
   :header-rows: 1
   :widths: 30 12 12 12 34

   * - Figure
     - Typical
     - Slow-hot
     - Fast-cold
     - Row
   * - step.settle_ns, input path
     - 110.4
     - 128.5
     - 94.1
     - 150 max (settling)
   * - step.settle_ns, DAC path
     - 112.4
     - 130.5
     - 96.2
     - 150 max (settling)
   * - step.gain_input
     - 0.4954
     - 0.4958
     - 0.4949
     - 0.475 to 0.525 (gain)
   * - step.gain_dac
     - 0.5095
     - 0.5086
     - 0.5107
     - 0.475 to 0.525 (gain)
   * - step.supply_ua
     - 20.77
     - 20.72
     - 20.82
     - 80 max (supply)
   * - step.ocm_v
     - 1.6508
     - 1.6515
     - 1.6487
     -
   * - step.cm_gap_mv
     - 0.85
     - 1.52
     - 1.26
     - 20 max (own row cm_gap)
   * - noise.inband_uv
     - 19.48
     - 20.41
     - 17.63
     - 25 max (noise)
   * - noise.white_uv
     - 18.20
     - 18.74
     - 16.69
     -
   * - noise.flicker_uv
     - 6.95
     - 8.09
     - 5.66
     -
   * - startup.startup_cycles
     - 34
     - 34
     - 34
     - 40 max (own row startup)

The CI run of ``signoff run signoff/integrator.toml`` on a clean clone
gave the same step, start-up and OTA figures to all printed digits, and
noise.inband_uv of 19.54, 20.64 and 17.66 uVrms, within the scatter of
section 3.4.

Settling at slow-hot takes 130.5 ns on the DAC path, a margin of 13.0 %
under the row, inside the 10 to 20 % that the design aims for. At the
first bias of 0.9 uA the integrator settled in 145.9 ns at slow-hot
(2.7 % margin) although the OTA bench gave 125.8 ns, because the stack's
three series switches and the CMFB's coupling capacitors slow the
integrator by about 20 ns. 1.0 uA gave 133.9 ns and 1.1 uA 123.7 ns, so
1.05 uA was chosen. The integrator's figures at 0.9, 1.0 and 1.1 uA come
from the step bench, which has the schematic Ns cell, no wiring
capacitance on the virtual grounds or outputs and an ideal 100 ohm
switch to the next stage, so they do not give a tolerance on ibias. The
gains lie within 1.0 % (input path) and 2.1 % (DAC path) of k = 0.5,
against 5 %, and the DAC path's gain over the input path's is 1.028 at
typical. The supply current is 20.8 uA against 80 uA. The in-band noise is 20.41 uVrms at slow-hot (20.64 uVrms in CI), at
least 17.4 % under the row. The step bench takes about 50 s a path at a corner, the start-up
bench about 65 s, and the noise bench about 29 minutes with eight runs
sharing the machine's eight cores, against the plan's budget of 5
minutes (section 3.5).

3.4 Noise against the hand figure
---------------------------------

The four runs of ``make study-noise`` at typical are listed below. The
fourth had the OTA's current source set to zero.

.. list-table:: Noise bench at typical, make study-noise
   :header-rows: 1
   :widths: 30 14 14 14 28

   * - Run
     - inband_uv
     - white_uv
     - flicker_uv
     - Hand figure
   * - 1
     - 19.64
     - 18.37
     - 6.95
     -
   * - 2
     - 19.56
     - 18.28
     - 6.95
     -
   * - 3
     - 19.68
     - 18.41
     - 6.95
     -
   * - OTA source off
     - 17.11
     - 15.63
     - 6.95
     - kT/C 16.10 (ktc_uv)

The three runs agree within 0.63 % of each other, against the 1.1 % rms
that 4,000 cycles give. An earlier batch of the same four runs gave
19.44, 19.54 and 19.48 uVrms, and 15.84 uVrms with the OTA's source off.
With the source off the white part reads 2.9 % and 1.6 % under the
16.10 uVrms of kT/C by hand in the two batches, 1.5 to 2.6 standard
deviations of a single run. The integrator's own gains would make it read
about 0.5 % high instead, so a bias of about 2 % is left unexplained. The
solver is not its cause: a 100 uV differential step on vin moved the
output by 49.45 uV at reltol 1e-3 with trtol 20 and by 49.45 uV at
reltol 1e-4, a gain of 0.4945 either way. With the sizing code's OTA
thermal part (7.35 uVrms at typical) the hand figure of the white part
is 17.70 uVrms, and the bench reads 18.28 to 18.41 uVrms, 3.3 to 4.0 %
above it. The total predicted by the sizing code is 18.93 uVrms against
19.56 to 19.68 uVrms.

3.5 Run time
------------

The noise transient of 4,030 cycles of a 132-device netlist (the
integrator and the .noise network's OTA) takes about 0.35 s a cycle, so
a run at one corner takes 20 to 29 minutes on one core, against the
plan's 5 minutes. reltol 1e-3 and trtol 20 already make it three times
faster than reltol 1e-4, and with every noise source off they leave
0.3 nVrms of solver noise in band. KLU does not run .noise in ngspice. A
maximum step of 5 or 20 ns and turning the second OTA's supply off
during the transient changed the time by under 15 %. The three corners cost about 75 core-minutes in CI, which
is more than the plan's whole noise budget of 15, so the trim row's share
of a two-core CI must be found again when the quantizer is built.


4. Not yet covered
==================

Neither the OTA nor the integrator has a layout, so no row is held after
extraction. With the extracted Ns cell and the drawn CI the DAC path's
gain is 0.52513 at fast-cold, over the gain row's 0.525 (Layout
primitives of sg13hv, section 7.2). The conventional integrator, the
current ratio and the planted faults (CI doubled, half-width pair,
opened series switch) are still to be built. Each is open in signoff/pending.
