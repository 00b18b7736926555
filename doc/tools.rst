.. ------------------------------------------------------------------
.. tools.rst   behaviour of the tools as run for this project
.. ------------------------------------------------------------------

==============
Tool behaviour
==============

These are facts about the tools as they behave on this machine, with
Magic 8.3.629, KLayout 0.30.8, xschem 3.4.7 and ngspice 45 on the IHP
SG13G2 open PDK. Each was found, or checked against the tool notes, by
running the command given beside it, mostly on a small test cell. The
status column says whether the tool notes were confirmed or wrong, or
whether the fact is new to them.


1. Magic device generators
==========================

Magic was run in batch as shown below. The commands in the tables are lines
of ``script.tcl``, which starts with ``load top -silent`` and, except in
1.5, ``cellname delete (UNNAMED)``. Magic prints ``Using technology
"ihp-sg13g2", version 1.0.0`` and runs Tcl 8.6.16.

.. code-block:: sh

   magic -dnull -noconsole \
     -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc script.tcl

The facts found on the hv NMOS generator are listed in the following table.

.. list-table:: Magic facts
   :header-rows: 1
   :widths: 4 46 10 40

   * - No.
     - Fact
     - Status
     - Command
   * - 1.1
     - The MOS w is per finger. With w 1.0 and nf 2 the cell holds two
       hvnmos gates of 0.5 um by 1.0 um each, so W is 2 um in the
       schematic.
     - confirmed
     - ``magic::gencell sg13g2::sg13_hv_nmos x1 w 1.0 l 0.5 nf 2``, then
       ``writeall force`` and the ``<< hvnmos >>`` rectangles of the .mag
   * - 1.2
     - Generating one device took 14 to 34 ms in three runs of six
       devices each, which is more than the 12 to 23 ms in the tool notes.
       The figure varied from run to run.
     - wrong
     - ``puts [time {magic::gencell sg13g2::sg13_hv_nmos x1 w 1.0 l 0.5 nf 2}]``,
       which printed ``32506 microseconds per iteration`` on one run
   * - 1.3
     - A new device is placed with the lower-left corner of its bounding
       box at the lower-left corner of the box. It is not centred on the
       box. The device of 1.1, generated with the box at (5, 3) um, reads
       ``5 3 7.06 4.74``.
     - new
     - ``box 5um 3um 5um 3um``, the gencell of 1.1, then
       ``select cell x1`` and ``box values``
   * - 1.4
     - The generated cell name depends only on the parameters. The device
       of 1.1 was named ``sg13_hv_nmos_PW6TYR`` in four runs in different
       folders, whether it was generated first or after other devices. A
       second instance with the same parameters in one run uses the same
       cell, and w 2.0 nf 1 gives ``sg13_hv_nmos_PWKSYR``.
     - new
     - ``puts [instance list celldef x1]``
   * - 1.5
     - After ``load NAME -silent``, ``writeall force`` also tries to write
       a cell ``(UNNAMED)``. It prints ``Must specify name for cell
       (UNNAMED).`` on stdout and ``Can't write file named '(UNNAMED)'`` on
       stderr. The message does not appear when ``cellname delete
       (UNNAMED)`` follows the load.
     - new
     - ``load top -silent``, the gencell of 1.1, ``writeall force``
   * - 1.6
     - A layer name that does not exist prints ``Unrecognized layer:
       nolayer`` and the list of layer names on stderr. Magic still exits
       with 0.
     - new
     - ``box 0 0 1um 1um``, ``paint nolayer``, then ``echo $?`` in the
       shell
   * - 1.7
     - A MOS width under the minimum prints ``Mos width must be >= 0.15
       um`` on stderr and Magic exits with 0. The device is drawn anyway,
       with ``w 0.15`` in the parameters stored in its .mag.
     - new
     - ``magic::gencell sg13g2::sg13_hv_nmos x2 w 0.1 l 0.5 nf 1``
   * - 1.8
     - Magic's Tcl has no ``clock`` command. The Tcl command ``time`` is
       present and serves for timing.
     - confirmed
     - ``puts "[info commands clock]|[info commands time]"`` prints
       ``|time``
   * - 1.9
     - A Tcl error in the script stops it at that line. Magic prints
       ``Error parsing "script.tcl": invalid command name "clock"`` on
       stderr, writes nothing that follows and exits with 0.
     - new
     - ``clock milliseconds`` in the script, then ``echo $?``

With ``botc 0`` the generator keeps the cell's bounding box centred on the
origin of the cell, but the diffusion moves down by 0.095 um. The table
below gives the coordinates read from the .mag files written by ``writeall
force`` for ``w 1.0 l 0.5 nf 2``, with and without ``botc 0``.

.. list-table:: Effect of botc 0 on the generated cell
   :header-rows: 1
   :widths: 24 26 26 24

   * - Parameters
     - Bounding box (um)
     - Gate and diffusion, y (um)
     - Diffusion centre, y (um)
   * - ``w 1.0 l 0.5 nf 2``
     - x -1.03 to 1.03, y -0.87 to 0.87
     - -0.50 to 0.50
     - 0
   * - ``w 1.0 l 0.5 nf 2 botc 0``
     - x -1.03 to 1.03, y -0.775 to 0.775
     - -0.595 to 0.405
     - -0.095

The coordinates come from the ``box`` line of each ``use`` in the top cell
and from the ``<< hvnmos >>`` and ``<< hvndiff >>`` rectangles of the device
cell, which is written at ``magscale 1 2`` (5 nm a unit). A device made with
``botc 0`` and placed by its bounding box therefore has its channel 0.095 um
lower than one made without it.


2. KLayout SG13_dev PCells
==========================

KLayout was run as shown below. The script makes a ``pya.Layout()``, sets
its ``technology_name`` to ``"sg13g2"`` and creates the cells with
string parameters.

.. code-block:: sh

   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r pcell.py

The facts found on the nmosHV PCell are listed in the following table.

.. list-table:: KLayout facts
   :header-rows: 1
   :widths: 4 46 10 40

   * - No.
     - Fact
     - Status
     - Command
   * - 2.1
     - The call works and returns a cell named ``nmosHV``. The whole run,
       which made two cells, took about 2.3 s.
     - confirmed
     - ``layout.create_cell("nmosHV", "SG13_dev", {"w": "2u", "l": "0.5u",
       "ng": "2"})``
   * - 2.2
     - The PCell w is the total width. For w 2u and ng 2 the Activ is
       2.06 um by 1.0 um, crossed by two GatPoly strips of 0.5 um by
       1.36 um.
     - confirmed
     - ``pya.Region(cell.begin_shapes_rec(layout.layer(1, 0))).bbox()``
   * - 2.3
     - The m parameter is accepted and ignored. The cells for m 1 and m 2
       have the same shapes on every layer, and the XOR of the two holds
       0 shapes. The second cell is named ``nmosHV$1`` and reads back
       ``'m': '2'``.
     - confirmed
     - the call of 2.1 with ``"m": "1"`` and with ``"m": "2"``, then
       ``(pya.Region(a) ^ pya.Region(b)).count()`` on each layer


3. xschem
=========

The test schematic ``lib/switch.sch`` holds one kit ``sg13_hv_nmos`` with
pins a and b, and ``lib/switch.sym`` is its symbol. It was netlisted as shown
below, where ``LIBPATH`` stands for the library path setting named in the
table and ``sizes.tcl`` holds ``array set ::size {sw_w 2.0}``.

.. code-block:: sh

   HOME=$DIR xschem -n -s -q -x \
     --rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc \
     --tcl 'set undo_type memory; set top_is_subckt 1; source sizes.tcl; LIBPATH' \
     -o out --netlist_filename switch.spice lib/switch.sch

The facts found on the netlister are listed in the following table.

.. list-table:: xschem facts
   :header-rows: 1
   :widths: 4 46 10 40

   * - No.
     - Fact
     - Status
     - Command
   * - 3.1
     - A cell named switch takes its ports from xschem's own
       ``devices/switch.sym`` when the project folder is appended at the
       end of the library path. The netlist then starts with ``.subckt
       switch P M CP CM TABLE``.
     - new
     - ``append XSCHEM_LIBRARY_PATH :[file normalize lib]``
   * - 3.2
     - With the project folder first in the library path, the same
       schematic gives ``.subckt switch a b``.
     - new
     - ``set XSCHEM_LIBRARY_PATH [file normalize lib]:$XSCHEM_LIBRARY_PATH``
   * - 3.3
     - A Tcl error inside a tcleval attribute, here an unknown key, gives
       ``XM1 b a a a sg13_hv_nmos w=?`` and a broken next line ``Xl=0.5u
       ng=1 m=1``. xschem prints nothing and exits with 0.
     - new
     - ``w="tcleval([set ::size(sw_nokey)]u)"`` on the device, then
       ``echo $?``
   * - 3.4
     - A value from the Tcl array sourced in --tcl reaches the netlist as
       ``XM1 b a a a sg13_hv_nmos w=2.0u l=0.5u ng=1 m=1``.
     - confirmed
     - ``w="tcleval([set ::size(sw_w)]u)"`` on the device
   * - 3.5
     - Without ``set top_is_subckt 1`` in --tcl the subcircuit line comes
       out commented, as ``**.subckt switch a b``.
     - confirmed
     - the command above without ``set top_is_subckt 1``
   * - 3.6
     - Netlisting the test cell took 0.04 s.
     - confirmed
     - ``time`` in the shell around the command above


4. ngspice
==========

Each deck was run as ``ngspice -b DECK.sp`` with ``set num_threads=1`` in the
.spiceinit beside it. The random sources were tested with the deck below,
where the seed line is the one named in the results.

.. code-block:: spice

   * trrandom and trnoise under a fixed seed
   .option seed=5
   vr r 0 dc 0 trrandom(2 1n 0 1 0)
   vn n 0 dc 0 trnoise(1 1n 0 0)
   rr r 0 1k
   rn n 0 1k
   .tran 1n 10u
   .meas tran rms_r rms v(r)
   .meas tran rms_n rms v(n)
   .end

The printed rms values of the two sources are given in the following table.

.. list-table:: rms of the random sources in repeated runs
   :header-rows: 1
   :widths: 34 8 26 32

   * - Seed setting
     - Runs
     - rms_r, trrandom (V)
     - rms_n, trnoise (V)
   * - ``.option seed=5``
     - 5
     - 0.994097 in every run
     - 0.832831, 0.845674, 0.834393, 0.847546, 0.849994
   * - ``.option seed=6``
     - 1
     - 0.999608
     - 0.841174
   * - ``set rndseed=5`` in .control
     - 2
     - 1.00991, 0.996216
     - 0.837616, 0.838159
   * - ``set rndseed=5`` in .spiceinit
     - 2
     - 1.00373, 1.00798
     - 0.846582, 0.848764

The facts drawn from these runs, from a run with the kit's models and from
the runs named in the last rows are listed in the following table. The kit
deck is an ``op`` of one ``sg13_hv_nmos`` with w 2u, l 0.5u and ng 2 at
3.3 V on gate and drain, with ``.lib cornerMOShv.lib mos_tt``.

.. list-table:: ngspice facts
   :header-rows: 1
   :widths: 4 46 10 40

   * - No.
     - Fact
     - Status
     - Command
   * - 4.1
     - trrandom repeats exactly under ``.option seed`` and changes with
       another seed.
     - confirmed
     - the deck above, run twice with seed 5 and once with seed 6
   * - 4.2
     - trnoise does not repeat under a fixed seed. Its rms differed by up
       to 2 % over five runs, where the tool notes give about 1 %.
     - confirmed
     - the deck above, run five times with seed 5
   * - 4.3
     - ``set rndseed=5`` does not make trrandom repeat, whether it is set
       in .control before ``tran`` or in .spiceinit. Only ``.option seed``
       does.
     - new
     - the deck with ``set rndseed=5`` in place of ``.option seed=5``
   * - 4.4
     - With the kit's .spiceinit beside the deck and PDK=ihp-sg13g2, the
       OSDI models load and the deck runs. It printed ``-i(vd) =
       9.859310e-04``.
     - confirmed
     - ``cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit .`` and
       ``PDK=ihp-sg13g2 ngspice -b nmos.sp``
   * - 4.5
     - With PDK left at the shell's default of sky130A, the kit's
       .spiceinit fails with ``Error opening osdi lib
       "$PDK_ROOT/sky130A/libs.tech/ngspice/osdi/psp103.osdi": No such file
       or directory!`` for each of its four OSDI files. The model search
       path is wrong as well, so the deck stops at ``Could not find library
       file cornerMOShv.lib`` and ngspice exits with 1.
     - confirmed
     - ``ngspice -b nmos.sp; echo $?``
   * - 4.6
     - A B source's ``ddt()`` reads zero in every ``tran`` after the first
       one of a session, unless ``reset`` comes between. The current of a
       capacitor, read through a 0 V source in series with it, is right in
       every run.
     - new
     - ``I = -1e-12 * ddt(v(in))`` into 1 kohm with a 1 V ramp on in, and
       three ``tran`` in one ``while`` loop. The peak of v(out) read 1 V,
       0 and 0, and 1 V in all three with ``reset`` before each ``tran``.
   * - 4.7
     - A failed measure in a .control section prints an ``Error:`` line,
       and so does each ``let`` that uses it, which leaves its vector
       unchanged. The script runs on and ngspice exits with 0.
     - new
     - benches/switch.sp with ``at=150n`` for after_step, past the end of
       the run, on tests/cases/switch_standin.sp. It printed
       ``feedthrough_pct = 8.000000e+02``, from the initial values of
       moves.
   * - 4.8
     - ngspice 45 has no ``vecmean``. The call prints ``Error: no such
       function as vecmean,`` and the mean of a vector is ``mean()``.
     - new
     - benches/switch.sp with ``vecmean(ron)`` for ``vecmax(ron)``
   * - 4.9
     - A vector of one element is a scalar and cannot be indexed. It
       prints ``Error: indexing a scalar (levels)``.
     - new
     - benches/switch.sp with ``let count = 1``
   * - 4.10
     - ``meas ... when`` does not find a crossing in the first step of a
       dc sweep and prints ``Error: measure first when(WHEN) : out of
       interval``. Crossings in the second and the last step are found.
     - new
     - ``dc V1 0 1 0.1`` on 1 kohm, then ``when v(a) = 0.05``, ``0.15``
       and ``0.95``. The pair bench missed a balance at -24.99 mV in a
       sweep from -25 mV, and found one at +24.99 mV.
   * - 4.11
     - At the default reltol of 1e-3 a dc sweep can leave a B source's
       output current 0.04 % off its expression. With ``reltol=1e-7``
       it matched to seven digits.
     - new
     - tests/cases/mirror_standin.sp with a peak at 2.005 V under
       benches/mirror.sp, with and without the .option line
   * - 4.12
     - ``meas tran ... integ`` with ``to=`` past the end of the run
       integrates to the end and prints no error. Its result line gives
       the end of the run as ``to=``. ``find ... at=`` past the end fails
       with ``out of interval``.
     - new
     - ``integ v(a) from=50n to=150n`` and ``find v(a) at=150n`` after
       ``tran 1n 100n``
   * - 4.13
     - At the default chgtol of 1e-14 C, the charge that the Ns cell
       moves into its virtual ground (about 250 fC) came out 0.11 %
       lower than at 1e-17 C, with reltol 1e-4 and a 100 ps step on both.
       At 1e-17 C, reltol 1e-5 and steps of 50 ps and 20 ps moved it by
       under 0.01 %, and reltol 1e-3 by 0.26 %.
     - new
     - ``python3 studies/capacitor_benches.py`` on the schematic
       netlists, as ``make study-capacitors`` runs it
   * - 4.14
     - With every switch of the Ns cell open at the start of a
       transient, the operating point failed gmin and source stepping
       and was found by ngspice's transient op, with the floating nodes
       at 0.2 V to 0.31 V. With phase 1 high at the start it converged
       at once.
     - new
     - benches/nscell.sp with all clocks low at 0 s, on the ns_cap
       schematic netlist at mos_tt
   * - 4.15
     - ngspice prints the deck's title line as ``Circuit: TITLE``, so a
       title that holds the word error is taken for an error line by the
       scans of tests/test_benches.py and studies/ngspice_run.py.
     - new
     - benches/array.sp titled ``... capacitance ratio error`` under
       tests/test_benches.py


5. signoff
==========

The following table gives what the help text of signoff says about the
layouts that the project hands to it. Nothing was run for this section
beyond the help command.

.. list-table:: signoff facts
   :header-rows: 1
   :widths: 4 46 10 40

   * - No.
     - Fact
     - Status
     - Command
   * - 5.1
     - A .mag is judged as the GDS that Magic writes, in which the implants
       and the thick-oxide marker grow back. The project hands signoff the
       GDS written by Magic's ``gds write``, so the judged layout and the
       written one are the same.
     - confirmed
     - ``signoff help drawn``
   * - 5.2
     - Magic writes rppd without EXTBlock (111/0), which must be added to
       the GDS, and its resistors need ``bar 0`` for CntB.h1.
     - confirmed
     - ``signoff help drawn``
   * - 5.3
     - In a bench, trrandom repeats and trnoise does not, as found in
       section 4.
     - confirmed
     - ``signoff help spec``


6. Found while drawing the primitives
=====================================

The facts below were found while the switch and guard-ring test cells were
drawn and run through ``signoff run signoff/primitives.toml``.

.. list-table:: Facts from the primitive test cells
   :header-rows: 1
   :widths: 4 46 10 40

   * - No.
     - Fact
     - Status
     - Command
   * - 6.1
     - A tap 0.5 um from the edge of an hv device (poly and diffusion, not
       the PMOS well) fails TGO.b, the 0.27 um space from ThickGateOx to
       Activ outside it. At 0.6 um the deck is clean.
     - new
     - ``DEVICE_CLEARANCE = 500`` in sg13hv/guard.py,
       ``python3 -m frontend.layout`` and the run above
   * - 6.2
     - A plain p+ tap ring (psd, psc and Metal1 painted in Magic) around an
       hv NMOS, and an n+ ring in an n-well around an hv PMOS, pass the
       kit's DRC deck and LVS. The substrate and the well take the ring's
       net.
     - confirmed
     - ``signoff run signoff/primitives.toml``
   * - 6.3
     - A pending row NAME:* is reported as covering nothing by itself.
       Each failing item needs its own row, such as
       ``primitives:spec:pair_offset``.
     - new
     - ``signoff run signoff/primitives.toml`` with ``primitives:*`` in
       signoff/pending
   * - 6.4
     - With ``parasitics = "rc"`` for the switch, the extracted on-resistance
       rose by 14 to 17 ohm over the capacitance-only extraction, which is
       the wire resistance.
     - new
     - a ``[[cell]]`` entry with ``parasitics = "rc"`` in
       signoff/primitives.toml
   * - 6.5
     - The generator's cell box includes the n-well that it draws around a
       PMOS, 0.62 um past the diffusion. Placing PMOS devices by that box
       spaces them further than one shared well needs.
     - new
     - ``select cell x1`` and ``box values`` after generating an
       sg13_hv_pmos

   * - 6.6
     - A shorted dummy (source and drain on one net) gets wrong junction
       areas in the capacitance-only extraction. The switch's one-finger
       NMOS dummy, drawn with 0.1768 um^2 on each side, read
       ``as=3.0048p ps=26.16u`` on one terminal, and the PMOS dummy read
       ``as=0 ps=0``. The extraction with wire resistance gives both
       dummies ``as=0 ps=0`` and the drawn ad. The kit's sg13_hv_nmos and
       sg13_hv_pmos subcircuits recompute as and ad from w and ng whenever
       as is 0 (0.52 um by 0.34 um here), which equals the drawn area of a
       one-finger device from the generator. Every cell with shorted
       dummies is therefore extracted with ``parasitics = "rc"``.
     - new
     - ``grep ^X`` on build/signoff/primitives/cells/switch/flat.spice
       (capacitance only) and build/signoff/primitives/netlists/switch.spice
       (wire resistance), and the ``.if (as <= 1e-50)`` branch of
       sg13g2_moshv_mod.lib
   * - 6.7
     - A via1 and via2 stacked on a gate strap leave a Metal2 pad of
       0.3 um by 0.3 um, which fails M2.d (0.144 um^2). The switch widens
       that pad to 0.5 um. The stacked vias themselves pass the deck.
     - new
     - ``signoff run signoff/primitives.toml``, drc
   * - 6.8
     - Magic's extraction couples parallel edges on one metal up to its
       sidehalo of 8 um. With the switch's a and b Metal2 tracks on
       opposite sides of the device rows, about 2.5 um apart, a to b was
       still 0.53 fF. A Metal2 line tied to each ring between them, with
       each track stopped at its last strip, brought it to 0.27 fF.
     - new
     - ``sidehalo 8`` in ihp-sg13g2-extract.tech, and the C lines between
       a and b in build/signoff/primitives/cells/switch/flat.spice before
       and after the shield
   * - 6.9
     - ``erase labels`` in each child of the top cell, after
       ``load CHILD`` and ``select top cell``, removes the generator's
       terminal labels (D0, S1, G0, G1) from the device cells. The GDS then
       holds only the top cell's port texts.
     - new
     - ``foreach child [cellname list children TOP] {...}`` after gencell,
       then the texts of every cell of the GDS read with klayout.db
   * - 6.10
     - In a .control section, ``meas`` keeps six significant digits, so a
       hold step of 0.1 mV measured as v(b) near 2 V loses everything
       under 1 uV. The switch bench measures v(b) - v(a) instead, as a
       vector made by ``let``, because ``meas ... find v(b2,a2)`` fails
       with ``no such vector as v(b2,a2)``.
     - new
     - ``meas tran held find v(b2) at=55n`` against the same measure of
       ``let across = v(b2) - v(a2)``
   * - 6.11
     - A vector made by ``let`` before the first analysis lives in the
       constants plot and stays reachable from every later plot. One made
       after an analysis lives in that analysis's plot, and a loop of
       transients can no longer find it (``vector index is not
       available``).
     - new
     - a ``while`` loop over ``tran`` with its index made after a ``dc``

7. klayout.db on Magic's GDS
============================

The facts below were read from the GDS of the three test cells, as written
by ``python3 -m frontend.layout``, with the klayout.db Python module 0.30.12
while the guard-ring check was written.

.. list-table:: Facts from Magic's GDS
   :header-rows: 1
   :widths: 4 46 10 40

   * - No.
     - Fact
     - Status
     - Command
   * - 7.1
     - Magic writes the instance name of each generated device (x1, x2)
       as GDS property 61 on its cell reference. KLayout reads it back as a
       string and keeps it when it writes the layout again.
     - new
     - ``inst.property(61)`` for every ``inst`` of
       ``layout.top_cell().each_inst()`` in build/gds/switch.gds
   * - 7.2
     - The contacts of a ring are 0.16 um cuts, 0.18 um apart along each
       side. Each corner square holds one cut of its own, and the space
       beside it is larger, 0.28 to 0.36 um on the three cells. The first
       cut lies 0.10 um inside the outer edge of the diffusion.
     - new
     - Cont (6/0) boxes of the top cell, sorted along each side of the
       ring
   * - 7.3
     - ``Layout.read`` raises RuntimeError with ``Stream has unknown
       format`` on a text or empty file and ``Unexpected end-of-file`` on a
       GDS cut in half. It also reads formats other than GDS, so the ring
       check tests the GDS header record itself.
     - new
     - ``db.Layout().read(path)`` on each of those files, and on an
       OASIS file renamed to guard_ptap.gds, which it read without error

8. Found while drawing the pair and the mirror
==============================================

The facts below were found while the diffpair and mirror test cells were
drawn and run through ``signoff run`` on a scratch configuration of the
two cells and then on signoff/primitives.toml.

.. list-table:: Facts from the pair and mirror test cells
   :header-rows: 1
   :widths: 4 46 10 40

   * - No.
     - Fact
     - Status
     - Command
   * - 8.1
     - The hv generators default to conn_gates 0, so each finger gets its
       own poly contact and Metal1 pad (0.16 um tall, 0.96 um wide at
       L = 1 um, 0.42 um apart over the strips). The fingers of one
       generated device can therefore belong to different schematic
       devices, and one row of diffusion holds both sides of a pair.
     - new
     - ``probe(mos("sg13_hv_nmos", 5.0, 1.0, 18))`` in sg13hv/devices.py
   * - 8.2
     - signoff's LVS drops a device whose drain, gate and source are one
       net, on both sides, and does not compare its size. A dummy with
       its gate on another net is kept and compared. A schematic dummy of
       4 um where the layout had 10 um passed LVS, and a dummy gate moved
       from s to VSS in the schematic failed it. tests/test_sizes.py
       therefore compares the two views finger by finger.
     - new
     - ``signoff run build/scratch.toml --only lvs`` with the pair's
       schematic netlist in build/netlist changed in place (dummy gate, dummy width)
   * - 8.3
     - A Metal1 strap over a row's gate pads, 0.30 um tall from the pads'
       lower edge, clears the source and drain strips below it by
       0.21 um, over the 0.18 um of M1.b. The same strap crosses the
       0.8 um gap between two generated devices without a DRC error.
     - new
     - ``signoff run build/scratch.toml --only drc`` on diffpair and
       mirror

9. Found while drawing the capacitor array and the Ns cell
==========================================================

The facts below were found while the cap_array and ns_cap test cells were
drawn and run through ``signoff run --only drc,lvs,pex`` on scratch
configurations of each cell, with netlists placed in build/netlist.

.. list-table:: Facts from the capacitor test cells
   :header-rows: 1
   :widths: 4 46 10 40

   * - No.
     - Fact
     - Status
     - Command
   * - 9.1
     - The cap_cmim generator writes its .mag without a magscale line, so
       its units are lambda (10 nm), where the MOS generators write
       magscale 1 2 (5 nm). sg13hv reads both.
     - new
     - ``magic::gencell sg13g2::cap_cmim x1 w 9.075 l 9.075 wmin 1.14 lmin 1.14``
       in a Magic batch run, .mag read back
   * - 9.2
     - The generator draws the MIM from its centre, so a side of an odd
       number of 5 nm steps is rounded (9.075 um came out as 9.08 um). A
       side must be a whole number of 10 nm steps.
     - new
     - as 9.1
   * - 9.3
     - A 1.14 um square unit breaks MIM.f (1.2996 um^2 under 1.30 um^2),
       and with it MIM.h. The least square unit is 1.15 um.
     - new
     - ``signoff run --only drc`` on a cell of three units
   * - 9.4
     - The generator's TopMetal1 covers exactly the top-plate contact,
       0.2 um inside the MIM. TopMetal1 that runs on from it across the
       MIM's edge passed MIM.e. A separate TopMetal1 shape 0.15 um from a
       MIM failed MIM.e.
     - new
     - as 9.3
   * - 9.5
     - Magic cuts one via only from a contact box of at least 0.2 um for
       via1 to via4 (0.19 um cut), 0.62 um for via5, which is TopVia1
       (0.42 um cut, 0.1 um border), and 1.9 um for via6, which is
       TopVia2 (0.9 um cut, 0.5 um border). A TopVia2 on the unit's
       TopMetal1 over the MIM and a TopVia1 in the 1.8 um gap between two
       MIMs passed the deck.
     - new
     - the cut sizes from ihp-sg13g2-cifout.tech; the vias by
       ``signoff run --only drc`` on cap_array
   * - 9.6
     - A line that ends at the edge of a via's contact fails the endcap
       rules (V3.c1, M4.c1, M5.c1, 0.05 um). Ending it 0.1 um past the
       contact passes. A lone 0.3 um pad in a via stack is under the
       0.144 um^2 of Mx.d; a 0.4 um pad passes.
     - new
     - ``signoff run --only drc`` on cap_array and ns_cap
   * - 9.7
     - Magic extracts each unit as one cap_cmim of w and l, and LVS
       matched 36 units, 20 of them dummies with both plates on VSS,
       against a netlist holding the dummies too. The wiring capacitance
       between a capacitor's top and bottom was 0.68 to 0.83 fF per unit,
       under the 2.3 fF that the extraction's TopMetal1-to-Metal5 fringe
       value (65.9 aF/um) would give around one unit's contact. Magic
       therefore counts no fringe from a unit's own TopMetal1 to its
       bottom plate, and the wiring part comes from the lines.
     - new
     - ``signoff extract`` on cap_array, capacitors read from
       build/extracted/cap_array.spice
   * - 9.8
     - Two builds of the same Tcl gave extracted netlists of ns_cap with
       the same capacitors but a different wire-resistance network (75
       resistor lines differ in their nodes or values, for example the
       out and vcm lines). The Ns cell's transfer error moved by up to
       0.024 % (absolute) at one corner between three builds, where the
       array, extracted with capacitance only, repeated to all digits.
       The MIM cells kept their names between builds.
     - new
     - ``make signoff`` twice and .ci/run on a clean clone, values.csv
       and build/signoff/primitives/netlists/ns_cap.spice compared


10. Found while sizing the OTA
==============================

The facts below were found while the OTA was sized in plain ngspice and
its benches were run through ``signoff run signoff/integrator.toml``.

.. list-table:: Facts from the OTA schematic
   :header-rows: 1
   :widths: 6 60 10 24

   * - No.
     - Fact
     - Status
     - Found by
   * - 10.1
     - In a hand-written deck, ``w={win}u`` with ``.param win=40`` is
       not 40 um. The suffix after the braces is dropped, so the kit's
       subcircuit got a 40 m wide device, and its virtual ground looked
       like 36 ohm to an AC current. ``w={win*1e-6}`` is right. xschem's
       netlists are unaffected, because tcleval writes ``w=40u``.
     - new
     - an AC current into the virtual ground of a hand-written OTA deck
   * - 10.2
     - The OSDI PSP model of sg13_hv_nmos and sg13_hv_pmos gives the
       saturation margin as the operating-point value ``vsat`` (Vds less
       ``vdss``), reached as ``@n.xo.xm10.nsg13_hv_nmos[vsat]`` for
       device XM10 of instance xo. It was used to set the cascode bias
       diodes, with every device at least 0.1 V in saturation at the three
       corners.
     - new
     - ``show`` on one device after ``op``
   * - 10.3
     - A transient of the phase-2 network with a 1e12 H inductor from
       each output to its virtual ground ran cleanly once the stack was
       driven through a series resistance. Driven straight from a PWL
       voltage source, the first time point failed with "Timestep too
       small" at that source's branch. That deck still held the 40 m
       devices of 10.1, and the committed benches drive the stack with
       no resistance and run, so the failure was not isolated further.
     - new
     - the first hand-written step deck
   * - 10.4
     - signoff's row ``integrator:*`` in the pending list is refused as
       covering nothing by itself. Each failing row needs its own key
       (``integrator:spec:loop_gain`` and so on), and a bench that no row
       uses is not run, so the OTA's step and noise benches need rows of
       their own to be run at all.
     - new
     - ``signoff run signoff/integrator.toml``
   * - 10.5
     - Until the OTA has a layout, each row on it fails as "ota has no
       layout yet; met on the schematic", while its item ROW/schematic
       carries the schematic's figure and passes. values.csv marks those
       figures with the netlist ``schematic``.
     - new
     - ``signoff run signoff/integrator.toml -v``


11. Found while writing the start-up bench
==========================================

The facts below were found while benches/startup.sp was written and run
in plain ngspice through studies/ngspice_run.py. They are listed in the
following table.

.. list-table:: Facts from the start-up bench
   :header-rows: 1
   :widths: 6 60 10 24

   * - No.
     - Fact
     - Status
     - Command
   * - 11.1
     - ``$&name`` in a .control line substitutes the vector with six
       significant digits. 22.65625 us became ``2.26562E-05``, and a
       measure at 374 ns past it read at 23.0302 us. The error is at
       most 0.05 ns in a 23 us run, but past 100 us it can reach 0.5 ns,
       which is half the 1 ns that the benches leave before a clock edge.
     - new
     - ``let x = 22.65625e-6`` and ``echo $&x``
   * - 11.2
     - A leading minus in the argument list of ``wrdata`` or ``print``
       joins the argument to the one before it. ``wrdata w.txt v(a)
       -i(V1)`` writes a single column of v(a) - i(V1) and no warning.
       ``(-i(V1))`` in parentheses gives its own column.
     - new
     - ``wrdata`` on an ``op`` of one source and resistor, columns
       counted in the file
   * - 11.3
     - ``meas tran NAME avg`` over a window that lies past the end of the
       data sets NAME to 0 and prints no error, so a placeholder made
       before the run is lost. ``find ... at=`` in the same place fails
       and keeps the placeholder. A bench that reads a mean after an
       aborted run must therefore check the value as well.
     - new
     - ``meas tran m avg v(a) from=2u to=3u`` after ``tran 1n 1u``


12. Found while writing the integrator's benches
================================================

The facts below were found while benches/step.sp and benches/noise.sp
were written and run in plain ngspice through studies/ngspice_run.py.
They are listed in the following table.

.. list-table:: Facts from the integrator's benches
   :header-rows: 1
   :widths: 6 60 10 24

   * - No.
     - Fact
     - Status
     - Command
   * - 12.1
     - A vector made by ``let`` belongs to the plot that was current, and
       the next analysis makes a new current plot in which it is
       unknown. A value that must pass from an ``op`` or ``noise`` run to
       a later one is kept as a variable (``set name = $&vector``, read
       back as ``$name``).
     - new
     - ``let x = 1``, ``ac ...``, ``print x`` fails
   * - 12.2
     - An ``op`` of a deck that holds the integrator fails gmin and source
       stepping, because its virtual grounds and cmc have no DC path, and
       ngspice falls back to a transient operating point. That fallback
       left the 1 s common-mode loop of a second, separate OTA network
       unsettled, and its .noise read 15 uV/rtHz. The noise bench keeps
       the integrator's supply, clocks and bias at 0 V until its
       transient.
     - new
     - ``op`` of benches/noise.sp with ``on = 1``
   * - 12.3
     - ``.option klu`` stops a ``noise`` analysis with "Noise simulation
       is not (yet) supported with 'option KLU'".
     - new
     - ``noise`` with ``.option klu``
   * - 12.4
     - ``meas tran ... max`` and ``min`` over a window see only the
       stored time points, so a window whose ends fall between points
       misses the values there. The step bench adds the values found at
       both ends of its 10 ns window.
     - new
     - stand-in case ``leak`` of tests/test_integrator_benches.py
   * - 12.5
     - ``linearize`` puts the saved vectors on a grid of the ``tran``
       command's step from 0. With a step of an eighth of the clock
       period, one grid point of each cycle falls at the same place in
       phase 1, and a mask built from ``time`` with ``floor``, ``gt``,
       ``lt`` and ``and`` picks them without a loop.
     - new
     - benches/noise.sp


13. Found while repairing the pair and the benches
==================================================

The facts below were found while the pair bench got its drain
capacitance, the Ns cell bench its two paths and the planted faults were
written as patches. They are listed in the following table.

.. list-table:: Facts from the repairs
   :header-rows: 1
   :widths: 6 60 10 24

   * - No.
     - Fact
     - Status
     - Command
   * - 13.1
     - ``alter @Vname[acmag] = 1`` gives a DC source its AC drive between
       two ``ac`` runs of one deck, and ``= 0`` takes it off again, so one
       deck can drive each drain in turn while the other stays held.
     - new
     - benches/pair.sp
   * - 13.2
     - A 1 F capacitor from a node to ground is open in a DC sweep and
       holds the node at 1 MHz to well under a microvolt, so an AC run
       can hold the pair's source without moving its bias.
     - new
     - benches/pair.sp
   * - 13.3
     - ``git apply`` works in a folder that is not a repository, and
       skips text above the first ``diff`` line, so a planted fault's
       patch can open with its own description.
     - new
     - tests/faults.py
   * - 13.4
     - A vector made by ``let`` before the first analysis lives in the
       const plot, which every later plot sees. ``let name[i] = ...`` in
       a later plot writes into it, so one vector can collect a figure
       from each run of a loop. A vector made after an analysis does not
       survive the next one, so a loop index is kept as a variable
       (``set index = $&next``) and used as ``$index``.
     - new
     - benches/nscell.sp
   * - 13.5
     - ``alter @Vin[dc] = value`` inside a ``while`` loop sets a source
       for the next ``tran``, and the run's operating point follows it.
     - new
     - benches/nscell.sp
   * - 13.6
     - In a B source, ``x^3`` and ``pow(x, 3)`` return the magnitude
       cubed for a negative x (``(-2)^3`` reads 8). An odd power is
       written as a product.
     - new
     - tests/cases/nscell_cubic_standin.sp

