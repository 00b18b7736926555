.. ------------------------------------------------------------------
.. integrator.rst   datasheet of the integrator's sizing and OTA
.. ------------------------------------------------------------------

=======================================
Integrator sizing and the OTA schematic
=======================================

The first integrator is the low-power switched-capacitor integrator of
"Low-Power Switched-Capacitor Integrator for Delta-Sigma ADCs" (Wang and
Temes, section II) with Ns = 2. Its sizing is code: frontend/equations.py
holds the paper's feedback factor and load expressions with the OTA's own
capacitance and the next stage's load added, and frontend/ota_model.py
predicts the OTA's currents, settling and noise from its sizes and a
measured table of the kit's hv devices. The OTA exists as a schematic,
xschem/ota.sch, with its sizes read from frontend/sizing.py. It has no
layout yet.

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
     - Bias current, 0.9 uA sunk into the NMOS reference
   * - VDD, VSS
     - supply
     - 3.3 V and ground

2.1 Bias and sizes
------------------

ibias enters a low-voltage cascode NMOS reference (2/4 um under a 1/1 um
cascode). The tail is 8 times the reference, each sink 4 times, and an
equal leg draws 0.9 uA from a PMOS reference (3/4 um under 0.75/1 um)
whose gate voltage is cmbias. Each PMOS source is 8 times that reference,
so it carries the tail's half and one sink. The cascode gates come from
two long diodes (0.5/16 um) fed at half the reference current. The long
diodes were set so that every device lies at least 0.1 V in saturation
(Vds less the model's Vdsat) at the three corners with the outputs at
1.65 V.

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
     - 3.6 uA
     - ota_in
   * - Tail M3, cascode M4
     - 16 / 4, 8 / 1
     - 2, 1
     - 7.2 uA
     - ota_tail, ota_tailc
   * - PMOS sources M5, M6
     - 24 / 4
     - 4
     - 7.2 uA
     - ota_src
   * - PMOS cascodes M7, M8
     - 6 / 1
     - 1
     - 3.6 uA
     - ota_srcc
   * - NMOS cascodes M9, M10, sinks M11, M12
     - 4 / 1, 8 / 4
     - 1
     - 3.6 uA
     - ota_sinkc, ota_sink
   * - Reference M13, M14
     - 1 / 1, 2 / 4
     - 1
     - 0.9 uA
     - ota_refc, ota_ref
   * - vbnc diode M15 and its feed M16
     - 0.5 / 16, 1.5 / 4
     - 1
     - 0.45 uA
     - ota_vbnc, ota_pfeed
   * - PMOS reference leg M17, M18 and M19, M20
     - 1 / 1, 2 / 4 and 0.75 / 1, 3 / 4
     - 1
     - 0.9 uA
     - ota_nlegc, ota_nleg, ota_prefc, ota_pref
   * - vbpc diode M21 and its feed M22
     - 0.5 / 16, 1 / 4
     - 1
     - 0.45 uA
     - ota_vbpc, ota_nfeed

The currents are the design's. In the schematic the tail carries 7.54 uA
at typical, 4.7 % above 7.2 uA, because the model gives the wider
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

The figures below come from ``make study-ota`` and from
``signoff run signoff/integrator.toml`` (build/signoff/integrator/spec/values.csv),
which agreed.

.. list-table:: OTA figures on the schematic
   :header-rows: 1
   :widths: 34 12 12 12 30

   * - Figure
     - Typical
     - Slow-hot
     - Fast-cold
     - Row or budget
   * - loop.gain_db
     - 85.90
     - 85.36
     - 86.45
     - 60 min (loop_gain)
   * - loop.ocm_v
     - 1.650
     - 1.650
     - 1.650
     -
   * - ota_step.settle_ns
     - 118.2
     - 125.8
     - 110.5
     - 150 max (own row ota_settling)
   * - ota_step.supply_ua
     - 17.82
     - 17.77
     - 17.88
     - 80 max (own row ota_supply)
   * - ota_noise.ota_density_nv
     - 24.20
     - 29.18
     - 18.91
     -
   * - ota_noise.flicker_uv
     - 6.95
     - 8.10
     - 5.65
     - 14.0 max (own row ota_flicker)

The margins are as follows. The loop gain is 25.4 dB above its row at the
worst corner, slow-hot. Settling at slow-hot takes 125.8 ns, a margin of
16.2 % of the 150 ns row, inside the 10 to 20 % that the design aims
for. Scratch runs of an earlier hand-written deck of the same circuit
(one finger per device) settled in 139.5 ns at 0.8 uA of ibias and in
113.6 ns at 1.0 uA, both outside that window. The supply current is
17.8 uA against 80 uA, well under the plan's 25 to 40 uA. The flicker part
at the integrator input is 8.10 uVrms at slow-hot, 5.9 uVrms under the
OTA's 14.04 uVrms. With the sampled thermal part that the sizing code
predicts from the bench's density (8.8 uVrms at slow-hot) and kT/C, the
in-band noise would be about 21.3 uVrms, 15 % under the 25 uVrms row. The
integrator's noise bench is still to measure that figure.

These rows are held on the schematic only, through their ROW/schematic
items, and stay pending until the OTA is laid out and extracted. The
output common mode is printed so that the integrator's step bench can be
checked against it once it exists.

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
     - 142.0 ns
     - 125.8 ns
     - +12.9 %
   * - Settling, half-width pair
     - 146.1 ns
     - 130.2 ns
     - +12.1 %
   * - Supply current
     - 17.10 uA
     - 17.77 uA
     - -3.7 %
   * - Thermal density at the OTA input
     - 27.2 nV/rtHz
     - 29.2 nV/rtHz
     - -6.7 %
   * - Flicker at the OTA input
     - 15.8 uVrms
     - 16.2 uVrms
     - -2.3 %
   * - Flicker at the OTA input, half-width pair
     - 21.3 uVrms
     - 21.4 uVrms
     - -0.4 %

Every prediction lies within 25 % of the schematic. The settling model
reads long by about 13 % because it takes the input capacitance as the
whole gate capacitance of the table (93 fF a side), where an AC voltage
on one input of the schematic with the other held drew the current of
72 fF at slow-hot. The
supply prediction uses the design's currents, which the schematic
exceeds by the width effect of section 2.1. The settling model leaves out
the summing node's pole and the output conductance, and neither moved the
figures past 25 %.

The sizing code also gives the least ibias for 150 ns at slow-hot as
0.844 uA and for a 15 % margin as 1.015 uA. Its prediction is long, so
the design's 0.9 uA was set by the step bench.

2.5 Half-width input pair
-------------------------

The plan's fault half_width_pair halves the input pair in the sizing
code. At slow-hot the half-width pair still settles in 130.2 ns on the
schematic (146.1 ns predicted), under 150 ns, because its input
capacitance halves while its gm falls by 13 % in the model. The fault's settling entry
will therefore be listed as a miss, as the plan foresees (section 5.3).
Its flicker at the integrator input rises from 8.10 to 10.70 uVrms. The
sizing code predicts 22.37 uVrms in all for the half-width pair at
slow-hot, under 25 uVrms, so the fault's noise entry is not added, because
the plan adds it only where the prediction lies at least 10 % above
25 uVrms. Both stay open under ``plan:fault:half_width_pair``.


3. Not yet covered
==================

The OTA has no layout, so no row is held after extraction. The
integrator around it, its switched-capacitor CMFB, its step and noise
benches and the conventional integrator are still to be built, as are the
check of the loop bench's output common mode against the transient's and
the measured current ratio. Each is open in signoff/pending. Neither the
OTA's common-mode loop nor its start-up has been simulated with a real
CMFB.
