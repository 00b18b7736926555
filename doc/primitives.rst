.. ------------------------------------------------------------------
.. primitives.rst   datasheet of the layout primitives
.. ------------------------------------------------------------------

===========================
Layout primitives of sg13hv
===========================

The primitives are Python functions of their sizes that return a flat
cell. Devices come from the kit's Magic generators (sg13_hv_nmos,
sg13_hv_pmos) with gate contacts on top only. The library joins the gate
contacts on Metal1 and brings each source and drain strip to a Metal2
track of its own net, down on Metal1 or, for a net that must stay apart,
up through a via and a Metal2 riser. The terminal labels that the
generator leaves inside each device cell are erased before the GDS is
written. Every port is a label on metal in the top cell.

1. Device wrappers
==================

A device is held as a record of its model, finger width, channel length
and finger count, with the sizes in whole nanometres. The record checks
itself when it is made, so every device that reaches a cell has passed
the limits below, whether it came from ``mos()`` in micrometres or from
``Mos`` in nanometres. A value outside them is refused with a DeviceError
that names the parameter.

.. list-table:: Device parameter checks
   :header-rows: 1

   * - Parameter
     - Accepted
   * - Model
     - sg13_hv_nmos, sg13_hv_pmos
   * - Channel length
     - 0.45 um (NMOS) or 0.40 um (PMOS) to 100 um, on the 10 nm grid
   * - Finger width
     - 0.30 um to 100 um, on the 10 nm grid
   * - Finger count
     - a whole number from 1 to 100
   * - Kit
     - ihp-sg13g2 (checked by ``mos()``)

The upper bounds lie under 300 um and 400 um, which the smallest legal
width and length become when they are written in nanometres and passed to
``mos()``. Such a slip is refused instead of drawn (1000 for a 1 um finger
would be a 1 mm finger). The finger count bound likewise refuses a finger
width in nanometres given as the count. A larger device must be drawn as
several.

``Mos`` takes integers only. ``mos()`` takes real numbers and refuses a
size that is not a whole number of nanometres (0.3004 um). Strings, None,
bool, infinity and NaN are refused on both paths.

The router reads each device's shapes back from the generator once (one
Magic run per size), so the strips and gate contacts that it joins are
the ones that Magic draws.

2. Transmission-gate switch
===========================

The switch passes a to b when clk is high and clkb low. A half-size dummy
NMOS and PMOS sit on b, with source and drain both on b and the gate on
the opposite clock, so each takes up about half the channel charge that
its main device releases at turn-off. The NMOS pair is ringed by a p-tap
ring and the PMOS pair by an n-tap ring in its n-well.

The a strips leave each main device upwards. A via at the top of each
strip and a Metal2 riser across the gate strap reach the a track above the
devices. The b strips run down on Metal1 to the b track below them. A
Metal2 shield tied to each ring lies between the b track and the devices,
because Magic couples parallel Metal2 edges up to 8 um apart and the two
tracks would otherwise face each other across the rows. The a line leaves
the cell on the left and the b line on the right, and neither passes the
other's port. The gates are taken up on Metal3 through stacked vias over a
b strip, where no a riser passes, and the clock lines run on Metal3 above
the rings.

The ports are listed below in the order of the subcircuit.

.. list-table:: Switch ports
   :header-rows: 1

   * - Port
     - Layer
     - Function
   * - a
     - Metal2, left
     - input (sampled side)
   * - b
     - Metal2, right
     - output, with the dummies
   * - clk
     - Metal3
     - NMOS gate and PMOS dummy gate
   * - clkb
     - Metal3
     - PMOS gate and NMOS dummy gate
   * - VDD
     - Metal1
     - n-well ring
   * - VSS
     - Metal1
     - p-tap ring

The test cell has the size of the integrator's sampling switch, which is
given below from frontend/sizing.py. The widths are a compromise between
the spread of the hold step, which grows faster than the width, and the
on-resistance at the slow-hot corner. At 1.4 um and 2.8 um the spread
reached 0.40 mV at the fast-cold corner on the schematic, against 0.22 mV
at the widths below.

.. list-table:: Switch test cell sizes
   :header-rows: 1

   * - Device
     - W (um)
     - L (um)
     - Fingers
   * - NMOS
     - 1.04
     - 0.45
     - 2
   * - PMOS
     - 2.08
     - 0.40
     - 2
   * - NMOS dummy
     - 0.52
     - 0.45
     - 1
   * - PMOS dummy
     - 1.04
     - 0.40
     - 1

2.1 Switch bench
----------------

benches/switch.sp holds two copies of the switch. The first is closed
with Vdrop across it, and its input is swept from 1.25 V to 2.05 V in
10 mV steps for the largest on-resistance (ron_ohm). The second has 0.5 pF on b
and is run once for each of nine input levels from 1.25 V to 2.05 V. It is
closed from the start and opens at 40 ns, with clk falling and clkb rising
in 1 ns. The hold step is v(b) - v(a) 15 ns later, and injection_mv is the
spread of the nine steps (largest less smallest). At 60 ns a steps up by
1 V on the open switch, and feedthrough_pct is the largest change of b over
the next 35 ns, as a share of the step. The bench runs with reltol 1e-5.
On the extracted switch at the typical corner, reltol 1e-6 with a four
times smaller time step moved injection_mv by 0.6 % (0.1366 to 0.1374 mV)
and feedthrough_pct by under 0.01 %.

The sources of the bench are given in the following table, with their DC
values. The sweep and the nine levels replace the values of Vron and
Vlevel.

.. list-table:: Switch bench bias
   :header-rows: 1

   * - Source
     - Value
     - Function
   * - Vdd
     - vdd
     - supply of the corner
   * - Vss
     - 0 V
     - ground and p-tap rings
   * - Vclk
     - vdd
     - clk, falls when the switch opens
   * - Vclkb
     - 0 V
     - clkb, rises when the switch opens
   * - Vron
     - 1.25 V
     - input of the first copy, swept
   * - Vdrop
     - 1 mV
     - drop across the first copy, reads its current
   * - Vlevel
     - 1.25 V
     - input level of the second copy
   * - Vstep
     - 0 V
     - step on the input of the second copy

The bench prints nothing unless all 81 sweep points converged and every
measure of the nine runs replaced its placeholder. tests/test_benches.py
runs it in plain ngspice on an ideal stand-in (tests/cases/switch_standin.sp)
whose on-resistance peaks inside the sweep, whose coupling from a peaks at
one level and whose injected charge grows with the square of the distance
from 1.65 V. The three figures must match the hand values computed from the
stand-in's parameters (on-resistance within 0.5 %, feedthrough within 2 %,
hold-step spread within 5 %), so a moved sweep or a mean taken for the
worst fails.

The project holds the switch to the rows in the following table.

.. list-table:: Switch rows
   :header-rows: 1
   :widths: 22 14 64

   * - Row
     - Limit
     - Reason
   * - switch_resistance
     - 5000 ohm max
     - locked row of the primitives
   * - switch_feedthrough
     - 0.1 % max
     - Vdac steps every cycle, so coupling from a reaches the sampling
       capacitors
   * - switch_injection
     - 0.25 mV max
     - a hold step that follows the signal is gain error and distortion

The figures below are from ``signoff run signoff/primitives.toml`` on the
extracted switch with wire resistance.

.. list-table:: Switch figures after extraction
   :header-rows: 1

   * - Corner
     - ron_ohm
     - feedthrough_pct
     - injection_mv
   * - typical (tt, 27 C)
     - 3045
     - 0.0525
     - 0.137
   * - slow-hot (ss, 85 C)
     - 4287
     - 0.0525
     - 0.093
   * - fast-cold (ff, -40 C)
     - 2017
     - 0.0525
     - 0.211
   * - limit
     - 5000 max
     - 0.1 max
     - 0.25 max

The worst on-resistance lies at 2.05 V at every corner, where the NMOS is
close to its threshold with body effect. The on-resistance leaves 14 % of
margin at slow-hot and the hold step 16 % at fast-cold. The coupling from a
to b in the extraction is 0.27 fF, most of it between the a and b strips
inside the devices. Before the tracks were separated they ran side by side
across the cell, with 2.8 fF between them and 0.55 % of feedthrough.

The effect of the dummies was measured by ``make study-dummies``
(studies/switch_dummies.py), which runs the bench through ``signoff sim``
on the schematic and on the extracted netlist, then again in plain ngspice
on copies of both netlists with the two dummies removed. The hold-step
spreads in mV are given in the following table.

.. list-table:: Hold-step spread with and without dummies (mV)
   :header-rows: 1

   * - Corner
     - Schematic, with
     - Schematic, without
     - Extracted, with
     - Extracted, without
   * - typical
     - 0.146
     - 4.50
     - 0.137
     - 3.60
   * - slow-hot
     - 0.101
     - 4.21
     - 0.093
     - 3.39
   * - fast-cold
     - 0.219
     - 4.78
     - 0.211
     - 3.80

The dummies cut the spread by 18 to 42 times. The extracted switch without
dummies reads lower than the schematic because the shield and wiring add
about 4 fF to b. On the schematic the feedthrough is under 0.00001 % with
the dummies and under 0.00005 % without them, so the open devices add
little beside the wiring.

2.2 Hand estimate of the on-resistance
--------------------------------------

A first-order estimate of the on-resistance,
``R = 1 / (k'n (W/L)n (Vgs - Vtn) + k'p (W/L)p (Vsg - |Vtp|))``, is made at
the bench's worst point in the typical corner. The input is at 2.05 V and
the other side 1 mV lower. The NMOS has its gate at 3.3 V and its bulk at
0 V, and its source is the lower side, so its Vgs is 1.251 V. The PMOS has
its gate at 0 V and its bulk at 3.3 V. Each device is biased alone at its
test-cell size. The values below are from an .op of
studies/switch_hand.sp, run by ``make study-switch`` in plain ngspice on
section mos_tt of cornerMOShv.lib at 27 C. Each k' is
gds / ((W/L) (Vgs - Vth)), with the drawn W/L and the model's own vth from
the .op, which includes the body effect.

.. list-table:: Device values at the estimate's bias
   :header-rows: 1

   * - Device
     - Vgs or Vsg (V)
     - Vtn or abs(Vtp) (V)
     - W/L
     - gds (uS)
     - k' (uA/V^2)
   * - NMOS
     - 1.251
     - 0.961
     - 2.31
     - 109.0
     - 162.5
   * - PMOS
     - 2.050
     - 1.061
     - 5.20
     - 221.0
     - 43.0

The estimate gives 3030 ohm, 0.1 % above the 3027 ohm of the bench on the
schematic at the typical corner (``make study-dummies``). Because each k'
is taken from gds at the estimate's own bias, the estimate returns the
.op's 1 / (gds_n + gds_p) by construction. The agreement therefore shows
that the bench's worst point is this bias and that the dummies add almost
nothing there. It is not a test of the square-law model. The PMOS carries
two thirds of the conductance at this point.

3. Guard rings
==============

A ring is drawn around a given inner box and grows with it. Its diffusion
is 0.36 um wide with a 0.20 um contact strip along its middle and
0.30 um of Metal1 over it, closed on all three layers. The p-tap ring is
plain p+ diffusion in the substrate (port VSS). The n-tap ring is n+
diffusion in an n-well that extends 0.40 um past its outer edge and fills
its inside (port VDD). Taps carry no thick-oxide marker of their own.
Signals leave a ring on Metal2.

The test cells guard_ptap and guard_nwell hold one hv NMOS and one hv PMOS
(W = 4 um, L = 1 um, 4 fingers) inside their rings, with ports d, g, s and
the ring's net.

3.1 Ring check
--------------

The rings of a cell are declared in CELL.rings.json beside its GDS, each
with a name, its kind and the instance names of the devices that it
guards, as in the example below.

.. code-block:: json

   {"cell": "guard_ptap",
    "rings": [{"name": "ring", "kind": "ptap", "guards": ["x1"]}]}

``python3 -m sg13hv.ringcheck build/gds/CELL.gds`` reads the GDS with
klayout.db and prints one line per declared ring. It exits with 1 when a
ring fails, or when a GDS or its declaration is missing or cannot be read.
The p-tap diffusion is Activ under pSD outside NWell, and the n-tap
diffusion is Activ in NWell and not under pSD. Devices are found by the
instance name that Magic writes as GDS property 61. Every declared ring
must meet the requirements in the following table.

.. list-table:: Guard-ring rule
   :header-rows: 1
   :widths: 8 92

   * - No.
     - Requirement
   * - R.1
     - Every guarded device is an instance in the top cell.
   * - R.2
     - The merged tap diffusion of the ring's kind holds exactly one
       polygon with exactly one hole that contains the Activ and GatPoly of
       every guarded device. A ring that is cut has no hole.
   * - R.3
     - That polygon is a rectangular frame.
   * - R.4
     - The Metal1 on the frame is one closed loop around the hole.
   * - R.5
     - Along each of the four sides, no stretch longer than 1.0 um is
       without a contact on both the frame and its Metal1. The ends of a
       side count, and each corner square belongs to both of its sides.

Magic's contact arrays on the three test cells leave 0.18 um between cuts
and at most 0.36 um beside a corner cut (doc/tools.rst, 7.2). The 1.0 um
limit lets two missing cuts in a row pass (0.86 um) and fails three
(1.20 um). The intact switch, guard_ptap and guard_nwell pass. The tests in
tests/test_ringcheck.py fail copies of them with a 2 um gap cut through one
side, a side without contacts or a gap 10 nm past the limit, and the switch
with a device moved out of its ring.

4. Differential pair
====================

``pair(model, w, l, fingers, pattern_name, guard)`` draws two devices, a
and b, each of total width w in the given number of fingers, in one row
of diffusion with a shared source s. A unit is two fingers around one
drain strip with a source strip on either side, so each device has an
even finger count. The units follow one of the patterns in the table
below. A dummy finger at each end of the row gives the end units the same
neighbours as the inner ones. Its gate and its outer strip are tied to s,
so the dummy is off.

.. list-table:: Pair patterns
   :header-rows: 1

   * - Pattern
     - Order of units
     - Fingers per device
   * - interdigitated
     - abab...
     - a multiple of 2
   * - centroid
     - abbabaab, repeated, led by ababbbaaabab where the units a side are
       not a multiple of 4
     - a multiple of 4, at least 8

In the centroid order both devices have the same sum of unit positions
and the same sum of their squares, so their first and second moments
about the row's middle are equal, and each device holds one of the two
end units beside the dummies. The kit's models have no diffusion-length
parameters, so an edge effect on the end units cannot be simulated and is
balanced by the order instead. An order with these properties exists for
an even number of units a side from four up, and for no other count. The
repeated abba used before gave both end units to device a and second
moments of 48.1 against 32.9 um^2 in the test cell.

The gate pads of each unit are joined over its drain strip and rise on
Metal1 to two Metal2 gate tracks above the row, ga nearest. The source and
drain strips run down on Metal1 to four Metal2 tracks below the row, in
the order s, da, db, s from the devices. Every strip runs past all four
tracks and lands with a via on each track of its own net, and every gate
riser runs past both gate tracks. Each side therefore has the same length
of Metal1 on its drain and gate, crosses the same tracks, and has its
drain track between the other drain and a source track. The tracks leave
the cell on the left, out past the guard ring. The outer source track
runs out beside db's lead as the inner one does beside da's, so both
drain leads have the same neighbours. Without that run the extracted db
carried 0.24 fF less than da.

The generator refuses an unknown pattern, a finger count that is odd or
under 2, for centroid one that is not a multiple of 4 or is under 8, and
any device that the core refuses. The row is one device of 2 fingers + 2 per side, so a side
can have at most 49 fingers. A guard ring must be a p-tap ring around
NMOS or an n-well ring around PMOS, and the ring's net becomes the body
port. Without a ring the parent cell must tap the body.

.. list-table:: Pair ports
   :header-rows: 1

   * - Port
     - Layer
     - Function
   * - ga, gb
     - Metal2, left
     - gates of a and b
   * - da, db
     - Metal2, left
     - drains of a and b
   * - s
     - Metal2, left
     - shared source, the track nearest the devices
   * - VSS or VDD
     - Metal1
     - guard ring and body

The test cell diffpair has the size expected for the OTA's input pair. It
is drawn in hv NMOS with the centroid pattern in a p-tap ring, and its
sizes are given below from frontend/sizing.py. W is the width of all
fingers together, and the schematic draws the two end dummies as one
device of two fingers.

.. list-table:: Pair test cell sizes
   :header-rows: 1

   * - Device
     - W (um)
     - L (um)
     - Fingers
   * - a, b (each)
     - 40
     - 1.0
     - 8
   * - end dummies
     - 10
     - 1.0
     - 2

4.1 Pair bench
--------------

benches/pair.sp sinks an ideal tail current from s and holds both drains
through two identical sources, which read the drain currents. The gates
sit at the common mode plus and minus half the input difference. The
difference is swept from -25.025 mV to +25 mV in 25 uV steps, and
offset_mv is the magnitude of the difference at which the two drain
currents are equal, interpolated by ``meas``. offset_signed_mv gives its
sign for information. The first step lies below -25 mV because ``meas``
skips a crossing in the first step of a sweep (Tool behaviour, 4.10), so
a balance is found from -25 mV to +25 mV. The bench prints nothing when
the balance lies outside that span or the sweep stops short. It runs with
reltol 1e-7, because 1 uV of offset moves the 5 uA drain currents by only
about 1e-4 uA.

The sources of the bench are given in the following table.

.. list-table:: Pair bench bias
   :header-rows: 1

   * - Source
     - Value
     - Function
   * - Vdd
     - vdd
     - supply of the corner
   * - Vss
     - 0 V
     - ground and p-tap ring
   * - Itail
     - 10 uA
     - tail, from s to vss
   * - Vcm
     - 1.65 V
     - input common mode
   * - Vdiff
     - 0 V
     - input difference, swept
   * - Vda, Vdb
     - vdd - 2.5 V
     - drain bias, read the drain currents

The same bench measures each drain's capacitance to all other nets, with
the pair at its operating point. A 1 F capacitor holds s for the AC runs
and is open in the DC sweep. In two AC runs at 1 MHz, 1 V of drive on
Vda and then on Vdb moves one drain while every other net is held, and
the imaginary part of the drawn current over 2 pi f is the capacitance
(drain_da_ff, drain_db_ff). drain_balance_ff is the magnitude of their
difference and is held by the own row pair_drain_balance at 0.5 fF. The
comparator's integrating nodes will hang on such drains, where a
femtofarad of imbalance is worth tens of millivolts. Nothing is printed
unless both capacitances are positive and under 1 nF.

tests/test_benches.py runs the bench in plain ngspice on an ideal stand-in
(tests/cases/pair_standin.sp) of two square-law sources with a built-in
offset and the same channel-length modulation on both drains. Offsets of
+0.30, -0.30, +0.45 and -0.45 mV must read their magnitude within 0.1 uV,
and +/-24.99 mV must read 24.99 mV. At +/-25.01 mV the bench must print
no offset. The offset without its magnitude, a drain source 0.1 V apart and
a sweep one step short are caught by the same tests. The stand-in also
carries a capacitor from each drain to ground and one between the drains.
Both drains must read their own capacitor plus the coupling within
1e-4 fF, with either drain the larger by 0.4 fF and by 10 %, a balance of
0.01 fF either side of the limit must be judged on the right side, a
dropped sign must print no capacitance, and a first drain left driven in
the second run must be seen in the second figure.

The AC figure was compared once with a second method, studies/drain_charge.sp,
which raises da by 10 mV in 1 ns and integrates the charge that it draws,
less the step of current through the output conductance. ``make
study-drains`` ran both at the typical corner. The charge method read
15.317 fF on the schematic against 15.332 fF by AC, and 25.973 fF on the
extracted cell of the sign-off run against 25.980 fF, both within 0.1 %.
Of the extracted 26 fF, about 10.6 fF is wiring, mostly to s (6.3 fF)
and to the other drain (4.3 fF).

The figures below were run by ``make study-benches``
(studies/primitive_benches.py) on the schematic netlist in plain ngspice
with the kit's corner sections of cornerMOShv.lib. The times are wall
times of one ngspice run on one thread.

.. list-table:: Pair figures on the schematic
   :header-rows: 1

   * - Corner
     - offset_mv
     - Run time (s)
   * - typical (tt, 27 C)
     - 4.1e-10
     - 0.24
   * - slow-hot (ss, 85 C)
     - 3.0e-10
     - 0.21
   * - fast-cold (ff, -40 C)
     - 5.9e-10
     - 0.22
   * - limit
     - 0.5 max
     -

The schematic is symmetric, so its offset is nil. The rows pair_offset
and pair_drain_balance are judged on the extracted cell, whose figures
are in section 8. The
same study places a voltage source in series with the gate of device a
on a copy of the netlist. At the typical corner the bench read back
+20 mV, -20 mV and +5 uV as 20, -20 and 0.005 mV to six digits.

5. Cascoded mirror
==================

``cascoded_mirror(model, w, l, cascode_w, cascode_l, ratio, guard)`` draws
a low-voltage cascode mirror of ratio 1:N. The mirror devices' gates are
tied to ref, which is the drain of the reference cascode, and the cascode
gates to casc, which is biased from outside. w and l size the reference
mirror device, cascode_w and cascode_l its cascode, and the output
devices are N times as wide.

.. list-table:: Mirror devices
   :header-rows: 1

   * - Device
     - Drain
     - Gate
     - Source
     - Width
   * - Reference mirror
     - mr
     - ref
     - VSS
     - w
   * - Output mirror
     - mo
     - ref
     - VSS
     - N w
   * - Reference cascode
     - ref
     - casc
     - mr
     - cascode_w
   * - Output cascode
     - out
     - casc
     - mo
     - N cascode_w

Both rows are built of two-finger units. A row is symmetric about its
middle only if at most one device has an odd unit count, so the reference
takes one unit for an even ratio and two for an odd one. The units lie in
a symmetric order with the reference in the middle (bbabb for 1:4) or near
the quarter points (bbabbabb for 1:3), and the end units are always output
units. The mirror row is one device with its sources on VSS and a dummy
finger at each end, tied to VSS. The cascode row above repeats the order.
Its reference and output units have different sources, so each run of
equal units is a device of its own, 0.8 um from the next, with a dummy
finger at each end of the row tied to mo.

The mirror row's strips run down to three Metal2 tracks below it (VSS,
mr, mo). Four tracks lie between the rows, out, mo, mr and ref from the
cascode row down, and the cascode strips run down to them. The ref track
is the lowest, so the mirror's gate strap rises to it on Metal2 without a
crossing. mr is joined between the two groups of tracks on Metal3 at the
left, and mo at the right. The VSS track is tied to the guard ring on both
sides. ref and out leave on the left on Metal2, and casc at the top.

The generator refuses a ratio that is not a whole number (2.5) or lies
outside 1 to 8 (9), any device that the core refuses, and a guard ring of
the wrong kind.

.. list-table:: Mirror ports
   :header-rows: 1

   * - Port
     - Layer
     - Function
   * - ref
     - Metal2, left
     - reference current input, mirror gates
   * - out
     - Metal2, left
     - output
   * - casc
     - Metal2, top
     - cascode gate bias
   * - VSS or VDD
     - Metal1
     - sources, guard ring and body

The test cell mirror is an hv NMOS mirror 1:4 in a p-tap ring. Its
devices are given below from frontend/sizing.py, with W the width of all
fingers together.

.. list-table:: Mirror test cell devices
   :header-rows: 1

   * - Device
     - Drain, gate, source
     - W (um)
     - L (um)
     - Fingers
   * - XM1 mirror reference
     - mr, ref, VSS
     - 4
     - 2.0
     - 2
   * - XM2 mirror output
     - mo, ref, VSS
     - 16
     - 2.0
     - 8
   * - XM3 cascode reference
     - ref, casc, mr
     - 4
     - 1.0
     - 2
   * - XM4 cascode output
     - out, casc, mo
     - 16
     - 1.0
     - 8
   * - XM5 mirror-row dummies
     - VSS, VSS, VSS
     - 4
     - 2.0
     - 2
   * - XM6 cascode-row dummies
     - mo, mo, mo
     - 4
     - 1.0
     - 2

5.1 Mirror bench
----------------

benches/mirror.sp feeds an ideal reference current from vdd into ref,
holds casc at a fixed bias and sweeps out from 0.8 V to 3.3 V in 10 mV
steps. error_pct is the worst of abs(I(out) - 4 I(ref)) / (4 I(ref)) over
the sweep, in percent. The bench prints nothing unless all 251 points converged. It
runs with reltol 1e-7, because at the default of 1e-3 a B source's
current settled 0.04 % off (Tool behaviour, 4.11).

The sources of the bench are given in the following table.

.. list-table:: Mirror bench bias
   :header-rows: 1

   * - Source
     - Value
     - Function
   * - Vdd
     - vdd
     - supply of the corner
   * - Vss
     - 0 V
     - ground and p-tap ring
   * - Iref
     - 5 uA
     - reference current, from vdd into ref
   * - Vref
     - 0 V
     - reads the reference current
   * - Vcasc
     - 1.32 V
     - cascode gate bias (casc)
   * - Vout
     - 0.8 V
     - output, swept

The bias and the range were chosen from studies/mirror_window.sp, which
sweeps casc and out on the schematic at each corner and reads the
saturation margins (Vds - Vdsat) of the PSP model. The values are given
in the following table, with Vgs, Vth and Vdsat at casc = 1.32 V and
out = 0.8 V.

.. list-table:: Mirror saturation window (V)
   :header-rows: 1

   * - Quantity
     - typical
     - slow-hot
     - fast-cold
   * - casc, lowest with XM1 saturated
     - 1.028
     - 1.086
     - 0.969
   * - casc, highest with XM3 saturated
     - 1.574
     - 1.596
     - 1.548
   * - Vgs, Vth, Vdsat of XM1
     - 0.821, 0.589, 0.216
     - 0.841, 0.587, 0.244
     - 0.799, 0.585, 0.188
   * - Vgs, Vth, Vdsat of XM3
     - 0.871, 0.733, 0.166
     - 0.891, 0.739, 0.192
     - 0.847, 0.721, 0.139
   * - margin of XM1, XM3
     - 0.233, 0.206
     - 0.185, 0.221
     - 0.285, 0.187
   * - out, lowest with XM4 saturated
     - 0.612
     - 0.617
     - 0.609
   * - out, lowest with XM2 saturated
     - 0.235
     - 0.275
     - 0.200
   * - margin of XM2, XM4 at 0.8 V
     - 0.233, 0.185
     - 0.185, 0.180
     - 0.285, 0.188

The window common to the three corners runs from 1.09 V to 1.55 V, and
1.32 V is its middle. The cascode's Vgs plus the mirror device's Vdsat,
and the two Vgs less the cascode's Vdsat, estimate its edges within
0.07 V. The range starts about one Vdsat above the output cascode's edge
and ends at the supply.

tests/test_benches.py runs the bench on an ideal stand-in
(tests/cases/mirror_standin.sp) whose output is 4 I(ref) times a factor
that is linear in the output voltage, with an optional gaussian peak. The
figure must match the hand value within 0.01 % of itself with the worst
at the low end, at the high end and of either sign, and with a peak
inside the range. A narrow peak one step (10 mV) below or above the
range must not count. A range moved by one step, a mean for the worst, a
signed error and a range one step short are caught. For both benches a missing, cut, empty or
unbalanced stand-in must fail the run with no figure.

The figures below were run by ``make study-benches`` on the schematic
netlist in plain ngspice, as for the pair.

.. list-table:: Mirror figures on the schematic
   :header-rows: 1

   * - Corner
     - error_pct
     - Run time (s)
   * - typical (tt, 27 C)
     - 0.561
     - 0.17
   * - slow-hot (ss, 85 C)
     - 0.565
     - 0.14
   * - fast-cold (ff, -40 C)
     - 0.574
     - 0.17
   * - limit
     - 2 max
     -

The worst lies at 3.3 V at every corner, and the error is under 0.01 %
at 0.8 V. At 3.3 V and the typical corner the output cascode's
impact-ionisation current to the bulk (iavl of the model, 74 nA) makes
up 0.37 % of the 0.56 %. ``signoff sim signoff/primitives.toml pair
--schematic`` and ``mirror --schematic`` give the same figures.

5.2 Schematic against extraction
--------------------------------

The same bench was run on the schematic netlist and on the extracted
netlist (with wire resistance) at the typical corner, by ``signoff sim
signoff/primitives.toml mirror --corner typical`` with and without
``--schematic``. The results are given in the following table.

.. list-table:: Mirror error, schematic and extracted, typical corner
   :header-rows: 1

   * - Netlist
     - error_pct
   * - schematic
     - 0.561
   * - extracted
     - 0.576
   * - difference
     - 0.015

The layout adds 0.015 % (absolute) of systematic error, far under the
1 % that would point to a layout fault such as a lopsided source
connection. The difference was not broken down further.

6. Unit-capacitor array
=======================

``cap_array(unit, capacitors, pitch)`` places square cap_cmim units of one
size for several capacitors, each a whole number of units, and rings them
with one row and one column of dummy units. The units of every capacitor
come in pairs mirrored through the centre of the array, so every
capacitor's centroid is the array's centre. A capacitor of an odd unit
count takes the centre unit, and spare cells of the grid become inner
dummies. The grid has the shortest long side that holds all units, then
the fewest cells. The integrator's capacitors of one side are placed as
shown below (row 0 at the top, the dummy ring not shown).

.. list-table:: Placement of the cap_array test cell
   :header-rows: 0

   * - cs1
     - cs2
     - ci
     - cs1
   * - ci
     - ci
     - ci
     - cs2
   * - cs2
     - ci
     - ci
     - ci
   * - cs1
     - ci
     - cs2
     - cs1

No line runs over or under a unit. Between every two rows of units lies
a channel, which holds the TopMetal2 lines of the row below and the
Metal4 lines of the row above, one of each per capacitor. Every line has
a shield track on VSS on both sides, so the line next to a row passes
its units behind a shield, and no two capacitors' lines face each other.
A line ends at the last unit of its capacitor in the row, or at the
dummy ring when the row holds none. A unit's top plate leaves it through
a TopMetal1 stub, passes under the lines nearer the row in a 0.62 um
Metal5 jumper and rises through a TopVia1 and a TopVia2 to its line. Its
bottom plate leaves through a Metal5 stub, passes over the nearer lines
in a 1.64 um TopMetal1 jumper and drops through a TopVia1 and a Via4
array to its line. Every unit is joined by the same pieces, and the
lines move on by one place from row to row, so that each capacitor takes
each place in turn.

The channels have no shield planes. A plane of TopMetal1 under the
TopMetal2 lines and of Metal5 over the Metal4 lines held the coupling to
0.04 %, but it raised every plate's stray to VSS to 96 to 156 fF. Without
the planes the jumpers cross other capacitors' lines unshielded, and
like plates of two capacitors couple by 0.14 to 0.45 fF. Local TopMetal1
and Metal5 shields over the jumpers halved that coupling and added 3 to
7 fF to each plate, so they are not drawn. The Metal4 lines are 1 um
from their shields rather than 0.5 um, which lowers each bottom plate's
stray by about 22 fF for 3.5 um more channel.

A TopMetal1 and a Metal5 shield track also stand between every two
units of a row, because side by side at the least pitch the plates of
two capacitors coupled by 0.9 fF and their contacts by 0.55 fF for each
pair of neighbours. Each is tied by a via to the nearest shield of the
channel above or below. The top lines end on Metal5 side lines left of
the array and the bottom lines on Metal2 side lines to its right. The
side lines lie under planes of TopMetal1 and Metal3, with a shield track
between every two, so a line that passes another capacitor's side line
crosses it over a shield. Drawn without these two planes, their shield
tracks left open, the array coupled by 2 %. The dummies' TopMetal1 and Metal5 are joined around the ring, with
a TopVia1 in each joint, and tied to a p-tap ring around the array. The
ring holds the shield tracks.

The bottom plate is the Metal5 plate, which faces the substrate, and it
belongs on the low-impedance node. Its strays are given in section 6.2.

.. list-table:: Array ports
   :header-rows: 1

   * - Port
     - Layer
     - Function
   * - NAME_top
     - TopMetal1, left, at the foot of the side line
     - top plate of capacitor NAME (PLUS of cap_cmim)
   * - NAME_bot
     - Metal3, right, at the foot of the side line
     - bottom plate of capacitor NAME (MINUS, Metal5)
   * - VSS
     - Metal1
     - p-tap ring and both plates of every dummy

The unit and the array refuse the values in the following table.

.. list-table:: Array parameter checks
   :header-rows: 1

   * - Parameter
     - Refused
   * - Unit side
     - under 1.14 um (MIM.a), an area under 1.30 um^2 (MIM.f), over 30 um
       (the generator's limit), off the 10 nm grid
   * - Pitch
     - under the bottom plate plus 0.6 um (M5.f) for a plate over 10 um,
       or plus 0.24 um (M5.e) for a narrower one, or under the pitch
       that the shield tracks between two columns need
   * - Capacitors
     - none, a capacitor of zero units or of a count that is not a whole
       number, a name listed twice, two or more capacitors of odd unit
       counts (only one can take the centre), more than four capacitors
       (the TopMetal1 side plane, 6.82 um a capacitor, would exceed the
       30 um of Slt.c.TM1)

A 1.14 um square holds 1.2996 um^2, under the 1.30 um^2 of MIM.f, so the
least square unit is 1.15 um. The kit's deck reported MIM.f on a 1.14 um
square unit in a scratch ``signoff run --only drc``. The kit's generator
draws the unit from its centre, so a side must be a whole number of
10 nm steps (9.075 um is drawn as 9.08 um).

The column pitch is the unit's contact plus a 1.64 um TopMetal1 shield
track with 1.64 um on either side (TM1.a, TM1.b), 13.6 um for a 9.08 um
unit. The row pitch is the bottom plate plus the channel. For n lines a
row (the capacitors, and one more when the array has inner dummies) the
channel is 11.24 n + 10.2 um high: 3.37 um from the plate to the first
TopMetal2 track, 2 n + 1 TopMetal2 tracks at 4 um (TM2.a, TM2.b), 1.64 um
between the two halves, 2.57 um under the upper row's plate to the
first Metal4 track, and 2 n + 1 Metal4 tracks of 0.62 um at 1.62 um.
Three lines give a row pitch of 54.2 um. The channel grows with the
number of capacitors, and the side plane sets their limit. Four 2-unit
capacitors of 5 um units passed DRC and LVS in a scratch run
(``build/scratch/four_scratch.toml``), and eight are refused.

The test cell cap_array holds one side of the integrator: cs1 and cs2 of
4 units and ci of 8 units, from 0.125 pF units. The unit side of 9.08 um
gives 125.13 fF at cap_typ with the model's perimeter term. The
integrator's CMFB capacitors are 50 fF units (cmfb_cap_w in
frontend/sizing.py), which do not fit an array of 125 fF units, so they
are not in the test cell.

6.1 Array bench
---------------

The units are given below from frontend/sizing.py. Each is a square
cap_cmim with m = 1, and the schematic holds one instance per unit.

.. list-table:: Array test cell units
   :header-rows: 1

   * - Capacitor
     - Units
     - Side (um)
     - C at cap_typ (fF)
   * - cs1
     - 4
     - 9.08
     - 500.5
   * - cs2
     - 4
     - 9.08
     - 500.5
   * - ci
     - 8
     - 9.08
     - 1001.0
   * - dummies
     - 20
     - 9.08
     -

The unit counts cannot reach xschem through tcleval, so
xschem/cap_array.sch is written by ``python3 -m frontend.array_schematic``
from the counts in the sizing code. tests/test_netlist.py fails when the
committed schematic differs from the one that the script writes, and
compares the units and sizes of each capacitor in the netlist with the
sizing code. Schematics written with one unit more or fewer in ci, cs1
or the dummies are reported as mismatches.

benches/array.sp holds every plate at the common mode through a source
of its own, and runs two AC points at 1 MHz for each capacitor in turn.
In the first, the source on its top plate carries 1 V of drive, and the
source on its bottom plate reads the current that reaches it. The
capacitance is the imaginary part of that current over 2 pi f, so strays
to VSS and coupling from another capacitor's top plate do not count.
In the second, both of its plates carry 1 V, so its own capacitance
carries nothing, and the current into the two sources of each other
capacitor, over 2 pi f, is the coupling between the two. error_pct is
the worst over all pairs of abs((Ci/ni) / (Cj/nj) - 1) in percent, with
the drawn unit counts ni of 4, 4 and 8, and cs1_ff, cs2_ff and ci_ff are
printed beside it. coupling_pct is the largest coupling of a pair over
the smaller capacitance of the pair, in percent, with each pair read in
both directions and the larger reading kept. Nothing is printed unless
all three capacitances are positive.

The sources of the bench are given in the following table.

.. list-table:: Array bench bias
   :header-rows: 1

   * - Source
     - Value
     - Function
   * - Vdd
     - vdd
     - supply of the corner
   * - Vss
     - 0 V
     - ground, dummies and p-tap ring
   * - Vcs1_top, Vcs2_top, Vci_top
     - 1.65 V
     - top plates, AC drive in their own runs, else read the current
   * - Vcs1_bot, Vcs2_bot, Vci_bot
     - 1.65 V
     - bottom plates, AC drive in their own coupling run, else read the
       current

tests/test_benches.py runs the bench on an ideal stand-in
(tests/cases/array_standin.sp) with an error on the units of each
capacitor, 20 fF from every plate to VSS and 5 fF from each top plate to
another capacitor's bottom plate. The figure must match the hand value
within 0.01 % of itself with the worst pair in the first and in the last
capacitor, high and low. Worst pairs of 1.01 % and 0.99 % must lie on
the same side of the 1 % limit as their hand values. A bench that leaves
each top plate driven after its own run reads the coupling into ci and
is caught. A missing, cut, empty or unbalanced stand-in, or one without
.ends, must fail with no figure.

The stand-in also holds a coupling of its own between each pair of
capacitors, from one plate to another, as .param values.
tests/test_array_coupling.py sets them and requires coupling_pct to
match the hand value within 0.01 % of itself. Couplings of 2 fF and
0.5 fF on two pairs must give 0.4 % in both orders, 1.5 fF between cs2
and a ci made 1.2 pF must be taken over cs2's 500 fF, and couplings of
0.505 % and 0.495 % must lie on the same side of the 0.5 % limit as
their hand values. A missing or garbled stand-in must print no
coupling_pct.

The same file draws the test cell and holds it to the generator's own
pitches. The drawn units must form the grid of one dummy ring at the
column and row pitch of pitches(), and in every active row each
capacitor's TopMetal2 line must move on by one place from the row
above, so that over three rows each capacitor takes each place once.
Two planted faults, tests/cases/array_extra_dummy_ring.patch (the ring
drawn two units deep) and tests/cases/array_lines_not_rotated.patch
(the lines kept in their places), are drawn from a copy of the project
and must fail these checks.

The figures below were run by ``python3 studies/capacitor_benches.py``
(``make study-capacitors``) on the schematic netlist in plain ngspice
with the kit's corner sections. The times are wall times of one ngspice
run on one thread.

.. list-table:: Array figures on the schematic
   :header-rows: 1

   * - Corner
     - error_pct
     - cs1_ff
     - cs2_ff
     - ci_ff
     - Run time (s)
   * - typical (tt, 27 C)
     - 0
     - 500.49
     - 500.49
     - 1000.98
     - 0.05
   * - slow-hot (ss, 85 C)
     - 0
     - 550.08
     - 550.08
     - 1100.15
     - 0.05
   * - fast-cold (ff, -40 C)
     - 2.2e-14
     - 450.92
     - 450.92
     - 901.83
     - 0.05
   * - limit
     - 1 max
     -
     -
     -
     -

The schematic's units are identical, so its error is nil and the
capacitances are the model's at each corner. The row array_error is
judged on the extracted cell, with its wiring and the coupling to the
dummy ring. ``signoff sim signoff/primitives.toml array --schematic``,
with cap_array added to [library] in a copy that was not committed, gave
the same figures.

6.2 Extracted array
-------------------

The array rows were measured on the extracted cell (capacitance only, the
default for a cell without MOS) by ``signoff run
build/scratch/array_scratch.toml --only drc,lvs,pex,spec``, a scratch
configuration of cap_array with the array bench and the array_coupling
row, in which DRC, LVS and extraction passed. The figures are given
below, with array_error held to 1 % max and array_coupling to 0.5 % max.
The cell's area is 30,951 um^2.

.. list-table:: Array figures after extraction
   :header-rows: 1

   * - Corner
     - error_pct
     - coupling_pct
     - cs1_ff
     - cs2_ff
     - ci_ff
   * - typical
     - 0.00082
     - 0.153
     - 504.21
     - 504.21
     - 1008.43
   * - slow-hot
     - 0.00075
     - 0.139
     - 553.79
     - 553.80
     - 1107.60
   * - fast-cold
     - 0.00091
     - 0.170
     - 454.64
     - 454.64
     - 909.28

In the extraction at the typical corner the largest coupling was 0.45 fF,
between the bottom plates of cs2 and ci, and a top plate coupled to
another capacitor's bottom plate by 0.03 fF at most. The wiring between a
capacitor's own plates was 3.72 fF for each 4-unit capacitor and 7.45 fF
for ci, the same 0.93 fF for every unit, so the ratios hold to 0.001 %.
The first array, with its lines over and under the units and its units
side by side, coupled its bottom plates by 19 to 26 fF and its top plates
by 20 to 24 fF, and its coupling_pct was 9.3 to 11.3 % on the same
bench.

The strays to VSS of three layouts are given in the following table,
summed over the C elements of each extracted netlist at the typical
corner. The first array was measured by ``make signoff`` before the
channels, and the version with shield planes by the same scratch
configuration.

.. list-table:: Array strays to VSS after extraction, typical corner (fF)
   :header-rows: 1

   * - Capacitor
     - Top, first array
     - Bottom, first array
     - Top, planes
     - Bottom, planes
     - Top
     - Bottom
   * - cs1 (4 units)
     - 12.1
     - 21.4
     - 96.3
     - 132.6
     - 64.4
     - 73.3
   * - cs2 (4 units)
     - 8.6
     - 18.2
     - 101.6
     - 142.8
     - 72.4
     - 86.3
   * - ci (8 units)
     - 11.1
     - 22.6
     - 126.5
     - 157.1
     - 95.3
     - 99.6

The first array's cell was 5,881 um^2 and the one with planes
29,317 um^2. By the kit's extraction coefficients most of the remaining
stray lies between the lines and their shield tracks, about 117 aF/um
for a TopMetal2 line with shields 2 um away and 99 aF/um for a Metal4
line with shields 1 um away, and the rest in the side lines under their
planes and in the shield tracks between the columns. The top plates,
which face the integrator's virtual ground, carry a stray of 12.8 % of
their capacitance for cs1, 14.4 % for cs2 and 9.5 % for ci.

7. Ns capacitor cell
====================

``ns_cell(order, unit, switch)`` draws Ns = order capacitors of one unit
each with the switches of the low-power integrator's input branch. On
phase 1 every capacitor is charged between vin and vdac, all in parallel.
On phase 2 they are stacked in series from vcm to out. The capacitor
plates are named x (the vin side) and y (the vdac side), and the switches
are given below. Every switch is the transmission gate of section 2, with
its half-size dummies on b.

.. list-table:: Switches of the Ns cell
   :header-rows: 1

   * - Switch
     - a
     - b
     - Clock (NMOS, PMOS)
   * - cm
     - vcm
     - x1
     - p2d, p2db
   * - in k
     - vin
     - x k
     - p1, p1b
   * - dac k
     - vdac
     - y k
     - p1d, p1db
   * - series k
     - y k
     - x k+1
     - p2d, p2db
   * - out
     - y Ns
     - out
     - p2, p2b

The vin switches open first, at the end of p1, and the vdac switches
follow on the delayed p1d. The order was chosen by measurement of the
input path's third harmonic (section 7.3.2). With the vdac switches
first, as the cell was drawn before, every capacitor's charge is fixed
once the y plates float, but the channel charge of the vin switches,
which depends on the input, still lands on the x nodes, and the third
harmonic came out 1.6 to 3.2 dB higher at -4.2 dBFS. On
phase 2 the out switch opens first (p2), so the charge delivered into
out is fixed before the vcm and series switches open on p2d. Their
channel charge, which follows the signal on the stack's middle nodes,
can then reach no capacitor that still delivers charge.

The first capacitor's x node goes to vcm on phase 2, so the charge that
its vin switch leaves there is lost to a driven node. The x node of every
later capacitor joins a floating middle node on phase 2, and about half
of that switch's charge still reaches out for Ns = 2 in either order.
Only the switch's half-size dummies keep it small.

Every bottom plate is on the x side, so out sees the last capacitor's top
plate and every middle node one bottom and one top plate. A parasitic on
the last y node is charged from vdac to vcm out of the virtual ground,
and all of that charge counts, while about half of a middle node's
parasitic charge reaches out. With the last capacitor's bottom plate on
y2 the extracted transfer error was 2.28 % at the typical corner, against
1.89 % with it on x2, both with the earlier signal lines (section 7.2).

The switches sit in one row, three for each capacitor (the capacitor's
link to vcm or to the capacitor before it, its vin and its vdac switch)
and the out switch at the end. The clock lines run on Metal3 above the
switches, and the signal lines of vin, vdac, the x nodes, vcm and out on
Metal4 between the clock lines and the capacitors. The out line is the
top one and runs only from the out switch to the right edge, so no line
of a node that moves on phase 2 runs beside it. Each switch terminal of
those nets rises on Metal2 to its line, and each bottom plate comes down
on Metal5 to its x line.

The y nodes have no line. A vdac switch's b and the a of the switch to
its right (the series or the out switch) both belong to the same y node
and face each other across a 2 um gap, where they are joined on Metal2.
A via stack in the gap rises to Metal5, which runs straight up to the
capacitor's top lead (TopMetal1 and a TopVia1 clear of the bottom plate),
so each capacitor is placed with its top lead over its joint. The y
nodes' strays count in full in the DAC path's gain (section 7.2), and
this cut their wiring from 15.7 to 12.7 fF. VSS runs on Metal1 and VDD on Metal2
below the row, joined to every switch's p-tap and n-well ring.

.. list-table:: Ns cell ports
   :header-rows: 1

   * - Port
     - Layer
     - Function
   * - vin, vdac
     - Metal4, left
     - input and DAC level, sampled on phase 1
   * - vcm
     - Metal4, left
     - common mode, the stack's far end on phase 2
   * - out
     - Metal4, right
     - to the OTA's virtual ground on phase 2
   * - p1, p1d, p2, p2d
     - Metal3, left
     - phases and their delayed copies (NMOS gates)
   * - p1b, p1db, p2b, p2db
     - Metal3, left
     - complements (PMOS gates)
   * - VDD, VSS
     - Metal2, Metal1
     - n-well and p-tap rings of the switches

Ns = 1 is refused, because it has no series stack and is the conventional
integrator's branch. The test cell ns_cap has Ns = 2 and units of
18.2 um, 499.8 fF at cap_typ. The Ns = 3 cell of the README's example,
with the same units and the four-finger switch, passed the kit's DRC deck
and LVS in one scratch ``signoff run --only drc,lvs`` against a netlist
written from ``switches()`` and ``plates()``, with the earlier y lines.
It has not been run again since the y joints and the new switch order,
has no schematic or bench and is not signed off.

7.1 Ns cell bench
-----------------

The devices are given in the following table. Both capacitors are
cap_cmim units with a side of ns_unit_w from frontend/sizing.py (18.2 um,
499.8 fF at cap_typ). Every switch is the transmission gate of section 2
at its test-cell size, with clk on the NMOS and clkb on the PMOS, and its
dummies on b.

.. list-table:: Ns cell devices
   :header-rows: 1

   * - Instance
     - Device
     - Nets
   * - XC1
     - cap_cmim
     - PLUS y1, MINUS x1
   * - XC2
     - cap_cmim
     - PLUS y2, MINUS x2
   * - XS1, input 1
     - switch
     - a vin, b x1, clk p1d, clkb p1db
   * - XS2, input 2
     - switch
     - a vin, b x2, clk p1d, clkb p1db
   * - XS3, DAC 1
     - switch
     - a vdac, b y1, clk p1, clkb p1b
   * - XS4, DAC 2
     - switch
     - a vdac, b y2, clk p1, clkb p1b
   * - XS5, common mode
     - switch
     - a vcm, b x1, clk p2d, clkb p2db
   * - XS6, series
     - switch
     - a y1, b x2, clk p2d, clkb p2db
   * - XS7, output
     - switch
     - a y2, b out, clk p2, clkb p2b

benches/nscell.sp holds vin and vdac 0.5 V apart about the common mode
vcm. An ideal voltage source holds out at the common mode as the virtual
ground and reads the charge that the stack draws from it. The sources
other than the clocks are given in the following table.

.. list-table:: Ns cell bench bias
   :header-rows: 1

   * - Source
     - Value
     - Function
   * - Vdd
     - vdd
     - supply of the corner
   * - Vss
     - 0 V
     - ground and p-tap rings
   * - Vcm
     - 1.65 V
     - common mode (vcm)
   * - Vin
     - 1.65 V
     - input (vin), set by each run
   * - Vdac
     - 1.65 V
     - DAC level (vdac), set by each run
   * - Vground
     - 1.65 V
     - virtual ground on out, reads the charge
   * - Vunit_top
     - 1.65 V
     - top plate of the reference unit, AC drive
   * - Vunit_bot
     - 1.65 V
     - bottom plate of the reference unit, reads its current

The clocks are ideal pulses at 2.56 MHz with 1 ns edges, and each
complement is the exact inverse of its phase. The edges within each
390.625 ns period are given in the following table.

.. list-table:: Ns cell bench clocks
   :header-rows: 1

   * - Phase
     - Rises (ns)
     - Falls (ns)
   * - p1
     - 5 (high from 0 in the first period)
     - 180
   * - p1d
     - 5 (high from 0 in the first period)
     - 185
   * - p2
     - 200
     - 375
   * - p2d
     - 200
     - 380

The bench makes 18 runs of two periods each, with vin and vdac set by
``alter`` before each run. The levels are given in the following table.

.. list-table:: Ns cell bench runs
   :header-rows: 1

   * - Runs
     - vin (V)
     - vdac (V)
     - Figures
   * - combined step
     - 1.9
     - 1.4
     - q_fc, error_pct
   * - input path
     - 2.05 and 1.25
     - 1.65
     - gain_input, input_error_pct
   * - DAC path
     - 1.65
     - 15 levels from 1.25 to 2.05
     - gain_dac, dac_error_pct, info_dac_level_pct

Each run starts in phase 1, so the operating point has every node of the
cell driven (Tool behaviour, 4.14). After two periods the charge that
leaves the virtual ground is integrated from 10 ns after p1d of the
second period falls until 5 ns after p2d falls. It is positive for vin
above vdac. The window holds both edges of p2 and p2d, so the charge that
the out switch injects when it opens is counted. The swing vin - vdac is
read when p1 opens, and the ideal charge is Ns (vin - vdac) Cs / Ns^2 with
Ns = 2 and Cs = 2 Cunit. A cap_cmim of the cell's unit size is placed in
the bench as a reference, and its capacitance Cunit (cunit_ff) is read
from an AC point at 1 MHz, so the corner's spread of the MIM does not
count as transfer error.

q_fc is the charge of the combined step in fC, and error_pct is its
difference from the ideal over the magnitude of the ideal, in percent,
which is positive for a step of either sign. The combined step moves the
input and the DAC path by 0.25 V each, so its error is near the mean of
the two paths' errors. Each path's gain is the charge moved between the
two references over the ideal (gain_input and gain_dac), so a charge that
does not follow the signal cancels. input_error_pct and dac_error_pct are
the magnitudes of each gain less one, path_ratio is gain_input over
gain_dac, and ratio_pct its magnitude less one. info_dac_level_pct is
printed for each of the 15 DAC levels as information about this cell
only. It is the charge error through the single vdac switch in percent
of the charge at Vrefn. The feedback DAC of the next release switches
each unit only to Vrefp or Vrefn, so its DAC path is judged at the two
references. Nothing is printed unless every measure succeeded.
The bench runs with reltol 1e-4 and chgtol 1e-17 C (Tool behaviour,
4.13).

tests/test_benches.py runs the bench on a stand-in
(tests/cases/nscell_standin.sp) of two ideal capacitors, seven ngspice sw
switches (100 ohm on, 1e12 ohm off) and an ideal cap_cmim with the kit's
model values. Its parameters add strays to VSS on y1, x2 and y2, a gain
ahead of the vin and of the vdac switches, and a pulse of current out of
out in every phase 2. The test computes the charge of each run by
charge conservation on the floating middle node and requires q_fc within
0.01 %, each gain and the ratio within 1e-4, and each error and level
within 0.01 percentage points. The cases are matched units, units 10 %
apart, units of half the size (50 %), units 3.1 % and 2.9 % large (either
side of the 3 % limit), a stray of 12.9 fF on y2 (the DAC path 2.58 %
high), 13.1 fF on y1, 17.8 fF on x2, all three, a DAC or input gain of
0.98 and a fixed charge of 1.1 fC. The ratio must fall below one for the
strays and above one for the low DAC gain. A stand-in with the vin and
vdac switches swapped must read 200 %, and so must a dropped sign. With
the combined step reversed (vin 1.4 V, vdac 1.9 V) error_pct must match
the hand value, and the division by the signed ideal is caught. Signed
errors, a DAC gain from one point and an integration window in phase 1
(100 %) are caught, and a measure past the end of the run prints no
figure. A missing, cut, empty or unbalanced stand-in, or one without
.ends, must fail.

tests/test_nscell_clocks.py reads the eight pulse sources, the run and
the integration window from the deck and holds the clock order. Each of
p1 and p2 must finish falling before its delayed copy starts to fall in
every period, no phase 1 clock may be above VDD/2 while a phase 2 clock
is, and each complement must have its phase's timing with the levels
swapped. The window must hold the falls of p2 and p2d of the second
period and start after p1d of that period has fallen.

By hand, Cunit at cap_typ is 1.5 fF/um^2 x (18.2 um)^2 +
0.04 fF/um x 4 x 18.2 um = 499.77 fF, so Cs is 999.54 fF and the ideal
charge of the combined step is 2 x 0.5 V x 999.54 fF / 4 = 249.89 fC.
tests/test_benches.py computes this value from the step in the deck and
the unit side in the sizing code, runs the bench on the schematic netlist
in plain ngspice at the typical corner and requires q_fc within 3 % of it
and both gains within 0.03 of one. The run read 251.28 fC, 0.56 % above
the hand value.

The figures below were run by ``python3 studies/capacitor_benches.py`` on
the schematic netlist in plain ngspice, as for the array.

.. list-table:: Ns cell figures on the schematic
   :header-rows: 1

   * - Corner
     - q_fc (fC)
     - cunit_ff
     - error_pct
     - Run time (s)
   * - typical (tt, 27 C)
     - 251.28
     - 499.77
     - 0.557
     - 2.39
   * - slow-hot (ss, 85 C)
     - 276.11
     - 549.58
     - 0.482
     - 4.13
   * - fast-cold (ff, -40 C)
     - 226.42
     - 449.98
     - 0.636
     - 2.74
   * - limit
     -
     -
     - 3 max
     -

The schematic moves 0.48 % to 0.64 % more charge than the ideal. The
excess was not broken down further. The figures of this section are from
one run of ``make study-capacitors`` on the schematic with the last
capacitor's bottom plate on x2. The row ns_transfer_error is judged
on the extracted cell. ``signoff sim signoff/primitives.toml nscell
--schematic``, with ns_cap added to [library] in a copy that was not
committed, gave the same figures to five digits.

The same study runs the bench on the schematic at the typical corner
under other solver settings. The charges are given in the following
table.

.. list-table:: Ns cell charge under other solver settings, typical corner
   :header-rows: 1

   * - reltol
     - chgtol (C)
     - Step (ps)
     - q_fc (fC)
     - Run time (s)
   * - 1e-4 (bench)
     - 1e-17
     - 100
     - 251.278
     - 2.39
   * - 1e-3
     - 1e-14 (default)
     - 100
     - 250.965
     - 2.34
   * - 1e-4
     - 1e-14 (default)
     - 100
     - 251.003
     - 2.21
   * - 1e-3
     - 1e-17
     - 100
     - 250.645
     - 2.22
   * - 1e-4
     - 1e-17
     - 200
     - 251.159
     - 1.81
   * - 1e-4
     - 1e-17
     - 50
     - 251.285
     - 6.05
   * - 1e-5
     - 1e-17
     - 100
     - 251.265
     - 2.76
   * - 1e-5
     - 1e-17
     - 20
     - 251.295
     - 11.02

7.2 Schematic against extraction
--------------------------------

The Ns cell row was measured on the extracted cell, with wire
resistance, by ``signoff run signoff/primitives.toml``. The figures of the combined step are given below, with the
limit of ns_transfer_error at 3 % max and the hand value of the charge at
the typical corner of 249.89 fC.

.. list-table:: Ns cell figures after extraction, combined step
   :header-rows: 1

   * - Corner
     - q_fc (fC)
     - cunit_ff
     - error_pct
     - Schematic error_pct
   * - typical
     - 252.68
     - 499.77
     - 1.117
     - 0.557
   * - slow-hot
     - 277.69
     - 549.58
     - 1.055
     - 0.482
   * - fast-cold
     - 227.62
     - 449.98
     - 1.169
     - 0.636

The two paths are far apart. Their gains are given in the following
table for the schematic, the layout with a Metal4 line for each y node
(the cell signed off before, error_pct of 1.709, 1.565 and 1.852 %), and
the layout with the y joints and the vin switches first of section 7.
With the joints and the old order the gains were within 0.0022 of the
last rows.

.. list-table:: Ns cell path gains
   :header-rows: 1

   * - Netlist
     - Corner
     - gain_input
     - gain_dac
     - ratio_pct
   * - schematic
     - typical
     - 0.9904
     - 1.0194
     - 2.84
   * - schematic
     - slow-hot
     - 0.9913
     - 1.0177
     - 2.59
   * - schematic
     - fast-cold
     - 0.9892
     - 1.0216
     - 3.17
   * - y lines
     - typical
     - 0.9801
     - 1.0572
     - 7.29
   * - y lines
     - slow-hot
     - 0.9819
     - 1.0523
     - 6.69
   * - y lines
     - fast-cold
     - 0.9780
     - 1.0631
     - 8.00
   * - y joints
     - typical
     - 0.9761
     - 1.0487
     - 6.92
   * - y joints
     - slow-hot
     - 0.9785
     - 1.0451
     - 6.37
   * - y joints
     - fast-cold
     - 0.9731
     - 1.0532
     - 7.61

The input path's error (input_error_pct) meets 3 % at every corner, at
2.69 % at worst. The DAC path's (dac_error_pct) is 4.51 to 5.32 % with
the joints, so it does not meet the 3 % of ns_transfer_error, and the
ratio is far from the 2 % of the stretch row nscell_path_ratio. The
bench therefore holds the combined step with ns_transfer_error as
before, and prints the two paths' errors without a row until the DAC
path meets it.

By charge conservation on the middle node, with strays Sy1, Sx2 and Sy2
to fixed nets and units of C, the input path's gain is
1 - Sx2 / (2 C + Sy1 + Sx2) and the DAC path's is
1 + Sy1 / (2 C + Sy1 + Sx2) + Sy2 / C, which the stand-in tests hold to
0.01 %. A stray to a fixed net can only lower the input path or raise
the DAC path, so the ratio cannot be balanced by adding strays, and a
stray on y2 counts twice as much as one on y1. On the schematic the
switches' junctions alone give the DAC path 1.8 to 2.2 %, which leaves
under 1 % of wiring at 450 fF (fast-cold), about 2.5 fF on each y node.
The extracted y nodes carry 12.7 fF of wiring each with the joints, of
which 1.5 fF is coupling to the capacitor's own x plate. The switch's
own terminal lines, which cross both of its rings, give 7.0 fF of it
(2.64 fF on a, 4.38 fF on b under its shield, from the switch test
cell's extraction), and the joint, the via stack and the plate lead the
remaining 4.2 fF. With this switch's lines alone the DAC path comes to
2.16 % + 7.0 fF x (1/900 + 1/450) fF^-1, about 4.5 % at fast-cold.
Meeting 3 % needs a switch whose terminal
lines on the y side are short, or the split DAC of the next release,
which redraws the y side. Both attempts are recorded in the table above,
and the work stays open.

The integrator's gain row (0.5 +/- 5 %) was checked with this cell by
``make study-integrator-ns`` (studies/integrator_extracted_ns.py). It
runs the integrator's step bench (benches/step.sp) in plain ngspice on
the integrator's schematic netlist with both Ns cells replaced by the
extracted cell of the last sign-off run at each corner. The gains on the
two paths are given in the following table, with CI of two units of the
drawn 18.2 um and of 18.31 um, 1.23 % more capacitance.

.. list-table:: Integrator gains with the extracted Ns cell
   :header-rows: 1

   * - CI unit (um)
     - Corner
     - gain_input
     - gain_dac
   * - 18.2
     - typical
     - 0.48857
     - 0.52299
   * - 18.2
     - slow-hot
     - 0.48967
     - 0.52117
   * - 18.2
     - fast-cold
     - 0.48718
     - 0.52513
   * - 18.31
     - typical
     - 0.48273
     - 0.51674
   * - 18.31
     - slow-hot
     - 0.48382
     - 0.51495
   * - 18.31
     - fast-cold
     - 0.48136
     - 0.51886
   * - limit
     -
     - 0.475 to 0.525
     - 0.475 to 0.525

With the drawn CI the DAC path misses the row at fast-cold by 0.00013.
With CI placed between the two path gains both paths hold at every
corner, the input path 1.3 % and the DAC path 1.2 % inside the row at
worst. CI is not changed yet, because the cell's DAC path is still to be
lowered, which would move the best CI again.

Three runs of an earlier layout (two of ``make signoff`` and a CI run)
gave error_pct within 0.03 % of each other at each corner. Magic's
resistance extraction gave the same layout a different wire-resistance
network in each build (Tool behaviour, 9.8). The y2 node of that layout
had 12.9 fF of wiring to VSS and VDD, and y2 goes from vdac to the
virtual ground on phase 2, so that stray alone drew 3.2 fC from out on
the combined step. Two layouts before it gave error_pct of 2.28 % at
typical with the last capacitor's bottom plate on y2, and 1.89 % with it
on x2 and the out line beside the x1 line.

7.3 Linearity of the input path
-------------------------------

benches/nscell_linearity.sp measures the charge that the input path
moves at 17 levels of vin with vdac held at the common mode. The levels
run from 1.25 V to 2.05 V in 50 mV steps, which is the full scale of
+/-0.8 V differential, +/-0.4 V per side. Each level is one run of two
clock periods after ``alterparam`` and ``reset``, with the clocks, the
ideal virtual ground and the window of the Ns cell bench (section 7.1).
The current drawn from Vground in the window is integrated on 1 F by a
gated B source (Bcount into Ccount), so the charge is counted by the
solver's own integration. ``meas ... integ`` keeps six digits, and on
the extracted cell it read 2 aC off the counter, against a third
harmonic near 8 aC at -4.2 dBFS. A trapezoid over the stored points
agreed with the counter within 0.03 aC. The deck prints level_count,
then level_vin and level_fc (the charge in fC) for each level, with 15
digits.

The sources other than the clocks are given in the following table.

.. list-table:: Ns cell linearity bench bias
   :header-rows: 1

   * - Source
     - Value
     - Function
   * - Vdd
     - vdd
     - supply of the corner
   * - Vss
     - 0 V
     - ground and p-tap rings
   * - Vcm
     - 1.65 V
     - common mode (vcm)
   * - Vin
     - vin_level, 1.25 V to 2.05 V
     - input (vin), one level a run
   * - Vdac
     - 1.65 V
     - DAC level (vdac), held at the common mode
   * - Vground
     - 1.65 V
     - virtual ground on out, its current counted from 585.625 ns to
       775.625 ns

The post script benches/nscell_linearity.py, which signoff runs after
each run of the deck, reads these lines from run.log. It takes the odd
part q_odd(v) = (q(v) - q(-v)) / 2 at the eight levels above the common
mode, with v = vin - 1.65 V, and fits q_odd = a1 v + a3 v^3 + a5 v^5 by
least squares. The normal equations are solved in exact fractions, so
the fit adds no rounding to the printed charges. The fifth-order term
is fitted whenever more than three levels lie above the common mode,
which holds for every table of nine levels or more. For a sine of
amplitude A per side, the fitted polynomial gives a fundamental of
a1 A + 3/4 a3 A^3 + 5/8 a5 A^5 and a third harmonic of
1/4 a3 A^3 + 5/16 a5 A^5. The printed figures are given in the
following table.

.. list-table:: Ns cell linearity figures
   :header-rows: 1

   * - Figure
     - Unit
     - Meaning
   * - hd3_db
     - dB
     - fundamental over third harmonic at -4.2 dBFS, A = 0.2466 V per
       side
   * - hd3_fs_db
     - dB
     - the same at full scale, A = 0.4 V, for information
   * - gain_ff
     - fF
     - a1, the input path's charge per volt
   * - residual_ppm
     - ppm
     - rms misfit of the odd part, against the fitted odd charge at
       0.4 V

The script exits with status 1 and prints no figure when the log holds
fewer than nine levels, a level without its charge or a charge without
its level, a value that is not a finite number, a level_count that
differs from the levels printed, a level without its mirror about the
common mode, a repeated level, levels that do not reach 0.4 V from the
common mode, or an odd part without a fundamental (a cell that moves no
charge). signoff then fails the row. A third harmonic under 1e-10 of the
fundamental is printed as 200 dB, so a linear table never divides by
zero and reads far above the limit. The own stretch row nscell_hd3 holds
hd3_db to at least 90 dB at every corner.

The bench runs with reltol 1e-5, chgtol 1e-17 C and a largest step of
1 ns. The settings were compared on one extracted netlist at the typical
corner in plain ngspice with signoff's header, at most two runs side by
side on one thread each, as given in the following table. reltol 1e-4 reads the
figure up to 0.4 dB high, and a smaller step changes nothing at
reltol 1e-5.

.. list-table:: Ns cell linearity under other solver settings, typical corner
   :header-rows: 1

   * - reltol
     - Largest step
     - hd3_db
     - hd3_fs_db
     - Run time (s)
   * - 1e-4
     - 100 ps
     - 83.80
     - 76.57
     - 136
   * - 1e-4
     - 400 ps
     - 83.84
     - 76.52
     - 50
   * - 1e-4
     - 1 ns
     - 84.03
     - 76.67
     - 32
   * - 1e-5
     - 100 ps
     - 83.64
     - 76.54
     - 168
   * - 1e-5 (bench)
     - 1 ns
     - 83.64
     - 76.54
     - 62

tests/test_nscell_linearity.py runs the post script as signoff does, on
synthetic tables of 17 levels. A table of q = 500 fF x v +/- 3.3 fC/V^3
x v^3 must read the hand values within 0.5 dB, 79.970 and 79.965 dB at
-4.2 dBFS and 71.575 and 71.561 dB at full scale, and so must nine
levels. An offset and a square term must not move the figure, a
fifth-order term must be fitted, ten times the cubic must read 20 dB
lower, and a linear table must read 200 dB. Each failure of the list
above must exit non-zero with no figure. The whole deck runs in plain
ngspice on tests/cases/nscell_cubic_standin.sp, an ideal cell whose
input passes a B source of v + 0.2 v^2 +/- 0.05 v^3 ahead of the vin
switches, so that the odd part of its charge is Cunit (v +/- 0.05 v^3).
hd3_db must lie within 0.5 dB of the hand value, 62.40 dB for the
positive term, and it read 62.40 dB. The deck's clock sources must be
those of benches/nscell.sp, and the counter's window that of its
measure.

7.3.1 Second method
~~~~~~~~~~~~~~~~~~~

studies/nscell_sine.py runs studies/nscell_sine.sp on the extracted cell
with a sine on vin and vdac at the common mode. The sine makes 3 periods
in 32 clock periods (240 kHz) after 4 settling periods, 36 periods in
all, and one case makes 1 period (80 kHz). The counter is gated to the
same window in every period, so it is flat between windows, and each
cycle's charge is the step between two flat stretches, read as their
mean over the stored points. The DFT of the 32 charges gives the
fundamental at bin 3 and the third harmonic at bin 9. The solver
settings are those of the bench. The study makes the static runs of
both orders and the sine runs in one ``signoff sim`` call at the typical
corner on one extraction, and its figures are given in the following
table. The floor is the largest bin that holds none of the first seven
harmonics.

.. list-table:: Ns cell third harmonic, sine against static fit, typical corner
   :header-rows: 1

   * - Order
     - Signal (kHz)
     - A (V)
     - Fundamental (fC)
     - Third (aC)
     - Floor (aC)
     - Sine (dB)
     - Static fit (dB)
   * - vdac first
     - 240
     - 0.4
     - 195.43
     - 29.54
     - 0.10
     - 76.41
     - 76.47
   * - vdac first
     - 80
     - 0.4
     - 195.43
     - 29.28
     - 0.08
     - 76.49
     - 76.47
   * - vdac first
     - 240
     - 0.2466
     - 120.47
     - 8.51
     - 0.01
     - 83.02
     - 83.54
   * - vin first
     - 240
     - 0.4
     - 195.17
     - 11.62
     - 0.39
     - 84.50
     - 84.57
   * - vin first
     - 240
     - 0.2466
     - 120.36
     - 6.75
     - 0.04
     - 85.03
     - 85.14

The two methods agree within 0.11 dB in four cases and within 0.52 dB
for the vdac-first order at -4.2 dBFS, where the fit's misfit of 2 ppm
is largest against the third harmonic. A factor of two in the third
harmonic would be 6 dB. The sine at 80 kHz and at 240 kHz gives the same
third harmonic within 0.1 dB, so the switches' tracking adds nothing
visible at these frequencies. Each run took 55 to 58 s of one ngspice
thread, with two runs side by side, on the cell as drawn before the
order was changed (vdac switches on p1), whose copy with exchanged
waveforms gave the vin-first figures.

7.3.2 Phase-1 switch order
~~~~~~~~~~~~~~~~~~~~~~~~~~

In the cell p1 and p1b drive only the vin switches and p1d and p1db
only the vdac switches, so the vin switches open first. A copy of the
linearity deck with the waveforms of p1 and p1d, and of p1b and p1db,
exchanged opens the vdac switches first on the same cell.
``python3 studies/nscell_switch_order.py`` writes that copy and runs both
decks at the three corners in one ``signoff sim`` call, so both orders
are simulated on one extraction. The measurement was first made on the
cell as drawn with the vdac switches on p1, and the order was then
changed in the cell and its schematic. The figures are given in the following
table, from ``make study-order`` on the cell as now drawn
(build/gds/ns_cap.gds of sha256 5346964e37f9), with the ngspice run time
of each corner on one thread and two runs side by side. The run on the
cell as drawn before read the same figures within 0.1 dB.

.. list-table:: Ns cell input-path third harmonic by phase-1 order
   :header-rows: 1

   * - Corner
     - Order
     - hd3_db
     - hd3_fs_db
     - gain_ff
     - residual_ppm
     - Run time (s)
   * - typical (tt, 27 C)
     - vin first
     - 85.20
     - 84.65
     - 488.05
     - 0.53
     - 48.2
   * - typical (tt, 27 C)
     - vdac first
     - 83.60
     - 76.52
     - 488.34
     - 2.09
     - 45.8
   * - slow-hot (ss, 85 C)
     - vin first
     - 88.51
     - 94.53
     - 537.87
     - 0.53
     - 46.4
   * - slow-hot (ss, 85 C)
     - vdac first
     - 85.36
     - 77.49
     - 538.08
     - 0.97
     - 45.4
   * - fast-cold (ff, -40 C)
     - vin first
     - 83.14
     - 79.81
     - 438.23
     - 1.23
     - 48.3
   * - fast-cold (ff, -40 C)
     - vdac first
     - 81.47
     - 75.47
     - 438.63
     - 3.40
     - 51.0
   * - limit (stretch)
     -
     - 90 min
     -
     -
     -
     -

The order with the vin switches opening first has the lower third
harmonic at every corner and at both amplitudes, so the cell and its
schematic now open them first. At full scale it gains 4.3 to 17.0 dB,
and at typical it comes within 0.3 dB of the earlier static sweep of the
extracted cell (76.8 and 84.5 dB). At -4.2 dBFS it gains only 1.6 to
3.2 dB. In that order the fifth-order term opposes the
cubic near full scale, so the third harmonic does not fall with the
square of the amplitude, and a full-scale figure cannot be carried to
-4.2 dBFS by the 8.4 dB of a pure cubic, which had given about 93 dB.
Neither order meets the 90 dB of nscell_hd3 at any corner. The sine of
section 7.3.1 confirms both orders' figures at -4.2 dBFS at the typical
corner.

8. Sign-off state
=================

The cells below pass the kit's DRC deck, LVS and extraction, and their
rings pass the ring check, in ``make signoff``. A row of fingers is one
generated device that holds several schematic devices.

.. list-table:: Test cells
   :header-rows: 1

   * - Cell
     - Area (um^2)
     - Schematic devices
     - Generated devices
   * - switch
     - 98.2
     - 4
     - 4
   * - guard_ptap
     - 53.6
     - 1
     - 1
   * - guard_nwell
     - 65.6
     - 1
     - 1
   * - diffpair
     - 316.9
     - 3
     - 1
   * - mirror
     - 431.9
     - 6
     - 4
   * - cap_array
     - 30951
     - 36
     - 36
   * - ns_cap
     - 4528.8
     - 30
     - 30

``signoff run signoff/primitives.toml`` ended in SIGNOFF PASS, with no
pending row left for the primitives. It holds the own rows
pair_drain_balance and array_coupling, and prints the stretch rows
nscell_path_ratio and nscell_hd3, which are unmet (sections 7.2 and 7.3). The cap_array and ns_cap figures are in sections 6.2 and 7.2.
A MIM unit is one generated device, and the ns_cap counts hold its 28 MOS
of the seven switches and its two units.

The pair and mirror rows were measured on the extracted cells (with wire
resistance) by the same ``make signoff`` run. The figures are given in
the following table.

.. list-table:: Pair and mirror rows after extraction
   :header-rows: 1

   * - Row
     - typical
     - slow-hot
     - fast-cold
     - Limit
   * - pair_offset (mV)
     - 0.00031
     - 0.00031
     - 0.00031
     - 0.5 max
   * - pair_drain_balance (fF)
     - 0.0139
     - 0.0139
     - 0.0139
     - 0.5 max
   * - mirror_error (%)
     - 0.576
     - 0.578
     - 0.592
     - 2 max

The interdigitated PMOS pair (8 um / 1 um a side, n-well ring), the
NMOS mirror 1:3 and the array of two capacitors of 5 um units of the
README's example, an array with inner dummies and an odd capacitor (3, 4
and 6 units of 9.08 um, 3 by 5 inside its ring), and the Ns = 3 cell
passed the kit's DRC deck and LVS
in one ``signoff run --only drc,lvs`` on a scratch configuration, against
SPICE netlists of their devices placed in build/netlist for that run.
They are not signed off.

The pair figures are from ``signoff run signoff/primitives.toml`` on the
abbabaab pair with both source tracks led out. The extracted pair's
offset is positive at every corner (offset_signed_mv of 0.00031 mV),
where the schematic's is nil, so the layout adds about 0.3 uV. With the
repeated abba it was -0.0023 mV. The drains carry 25.980 and 25.994 fF at
typical, 26.150 and 26.163 fF at slow-hot and 25.825 and 25.839 fF at
fast-cold. With the outer source track left out (the planted fault
pair_outer_source_deleted) the balance reads about 3.1 fF at every
corner, and the row fails.

Devices are placed by their cores, without the n-well that the PMOS
generator draws 0.62 um past the diffusion, so the two PMOS share one well
at the normal device gap. Every tap keeps 0.6 um from the core of the
nearest device. At 0.5 um the kit's deck reports TGO.b, the 0.27 um space
from the thick-oxide marker to Activ outside it.
