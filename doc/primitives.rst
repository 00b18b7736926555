.. ------------------------------------------------------------------
.. primitives.rst   datasheet of the layout primitives
.. ------------------------------------------------------------------

===========================
Layout primitives of sg13hv
===========================

The primitives are Python functions of their sizes that return a flat
cell. Devices come from the kit's Magic generators (sg13_hv_nmos,
sg13_hv_pmos) with gate contacts on top only. The library joins the gate
contacts on Metal1 and brings each source and drain strip down on Metal1
to a Metal2 track of its own net. Every port is a label on metal in the
top cell.

1. Device wrappers
==================

Every device is checked before it is drawn. The limits below are refused
with an error that names the parameter.

.. list-table:: Device parameter checks
   :header-rows: 1

   * - Parameter
     - Accepted
   * - Model
     - sg13_hv_nmos, sg13_hv_pmos
   * - Channel length
     - at least 0.45 um (NMOS) or 0.40 um (PMOS), on the 10 nm grid
   * - Finger width
     - at least 0.30 um, on the 10 nm grid
   * - Finger count
     - a whole number, at least 1
   * - Kit
     - ihp-sg13g2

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

The ports are listed below in the order of the subcircuit.

.. list-table:: Switch ports
   :header-rows: 1

   * - Port
     - Function
   * - a
     - input (sampled side)
   * - b
     - output, with the dummies
   * - clk
     - NMOS gate and PMOS dummy gate
   * - clkb
     - PMOS gate and NMOS dummy gate
   * - VDD
     - n-well ring
   * - VSS
     - p-tap ring

The test cell has the size of the integrator's sampling switch, which is
given below from frontend/sizing.py.

.. list-table:: Switch test cell sizes
   :header-rows: 1

   * - Device
     - W (um)
     - L (um)
     - Fingers
   * - NMOS
     - 1.4
     - 0.45
     - 2
   * - PMOS
     - 2.8
     - 0.40
     - 2
   * - NMOS dummy
     - 0.7
     - 0.45
     - 1
   * - PMOS dummy
     - 1.4
     - 0.40
     - 1

The on-resistance bench (benches/switch.sp) sweeps the input from 1.25 V
to 2.05 V with 1 mV across the switch and prints the largest resistance.
The worst point lies at 2.05 V at every corner, where the NMOS is close to
its threshold with body effect. The figures below are from
``signoff run signoff/primitives.toml`` on the extracted switch with wire
resistance.

.. list-table:: Switch on-resistance
   :header-rows: 1

   * - Corner
     - ron_ohm
     - Limit
   * - typical (tt, 27 C)
     - 2261
     - 5000 max
   * - slow-hot (ss, 85 C)
     - 3181
     - 5000 max
   * - fast-cold (ff, -40 C)
     - 1497
     - 5000 max

The same bench on the schematic netlist (``signoff sim`` with
``--schematic``) gives 2246, 3164 and 1482 ohm, so the wiring adds about
15 ohm.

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
     - 0.960
     - 3.11
     - 149.4
     - 165.0
   * - PMOS
     - 2.050
     - 1.062
     - 7.00
     - 295.4
     - 42.7

The estimate gives 2248 ohm, 0.1 % above the 2246 ohm of the bench on the
schematic. Because each k' is taken from gds at the estimate's own bias, the
estimate returns the .op's 1 / (gds_n + gds_p) by construction. The
agreement therefore shows that the bench's worst point is this bias and
that the dummies add almost nothing there. It is not a test of the
square-law model. The PMOS carries two thirds of the conductance at this
point.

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

4. Sign-off state
=================

The cells below pass the kit's DRC deck, LVS and extraction in
``signoff run signoff/primitives.toml``.

.. list-table:: Test cells
   :header-rows: 1

   * - Cell
     - Area (um^2)
     - Devices
   * - switch
     - 98.9
     - 4
   * - guard_ptap
     - 53.6
     - 1
   * - guard_nwell
     - 65.6
     - 1

Devices are placed by their cores, without the n-well that the PMOS
generator draws 0.62 um past the diffusion, so the two PMOS share one well
at the normal device gap. Every tap keeps 0.6 um from the core of the
nearest device. At 0.5 um the kit's deck reports TGO.b, the 0.27 um space
from the thick-oxide marker to Activ outside it.
