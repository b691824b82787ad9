The current-cell array
======================

The array holds 16 ``rtz_b`` cells (weight 4) and 8 ``rtz_c`` cells (weight
1) in four rows. ``CentroidArray`` places them so that each segment's
centroid lies at the array centre, and every row reads B C B B C B, which is
the same read backwards:

.. code-block:: text

   B C B B C B
   B C B B C B
   B C B B C B
   B C B B C B

The cells are numbered per segment from the bottom left, so DB0 to DB15 and
DC0 to DC7 follow the rows. ``tanlay array dac --segment B:16x4 --segment
C:8x1 --place centroid --dummies 1 --ring ptap --out build/dacarray`` builds
it, and ``make`` does the same in CI.

Drawing
-------

The array is drawn flat by the band engine that draws the cells, from the
same devices. Each row of cells becomes a stack of bands: the unit tiles of
its cells (a B cell fills four tile bands with two tiles each, a C cell one),
then all the switches, then the NMOS and the PMOS logic. A C cell's places in
the tile bands it does not use are filled with dummy tiles, so the cells keep
their columns. Every tile band starts and ends with a dummy tile, and every
row's tile bands have a band of dummy tiles below and above them, so that each
active tile has a dummy tile beyond it on all four sides. A dummy tile is a
unit tile with every terminal on VSS. Each row has its own clock buffer (two
inverters) that drives the CLK of its six cells. The bias tile sits between
the second and the third row of cells, and a ptap ring closes around
everything. The bias tile's PMOS wider than 2 µm are drawn as parallel
fingers of 2 µm or less, which LVS merges again, because a taller PMOS row
makes the DRC deck grow nBuLay under its NWell, and that meets the ntaps' own
nBuLay in slivers narrower than NBL.a allows.

Drawing the array flat rather than from cell blocks lets the engine route
every net in the same channels, and it passed DRC, LVS and extraction from
the first build. The price is that the cells' own layouts are not reused, so
the array is signed off on its own.

.. list-table:: ``dacarray`` (``signoff run signoff/dacarray.toml``)
   :header-rows: 1

   * - Figure
     - Value
   * - Size, ring included
     - 402.2 x 558.5 µm (224,640 µm²)
   * - Devices
     - 3269, of which 192 x 3 are dummy-tile devices and 133 the bias tile's
       (its PMOS counted as fingers)
   * - DRC, LVS and extraction of the three cells together
     - 65 s, 52 s and 287 s of wall time (8 cores)

The area is 2.8 times the plan's estimate of 0.08 mm², because the engine
routes every terminal through channels beside its band and the unit is
wider than planned (see the cell design notes).

Checks of our own
-----------------

``make rules`` (``python -m tanlay.check rules``) reads the GDS and reports a
missing or open ptap ring, a ring that does not enclose every device, and any
active unit-source segment without a dummy segment to its left, to its right,
below and above it. The device instances carry their names as a GDS property
for this. ``tanlay check build/dacarray`` runs the same check and then
``signoff run --only drc,lvs`` on the folder's configuration.
``tests/faults/ring_deleted.patch`` leaves the ring out, and the rule check
reports "no ptap ring".

What is missing
---------------

These parts of the plan are not drawn yet and stand in ``signoff/pending``:

* the NWell ring over nBuLay and the outer ptap ring;
* a VSS mesh sized to keep every unit source within 100 µV of the reference
  (VSS runs on the engine's 0.2 µm tracks today);
* pins on the array's edges (the labels sit on the nets' first tracks inside).

Bias tile
---------

IREF is the array's only bias input. Four unit tiles (``CascodeMirror``, the
cells' own sizes) sink it, and a source follower from their common cascode
drain drives VBN, so the reference tiles see about the drain voltage of the
cells' tiles. The array hangs about 200 pF of gate on VBN, so the loop gets a
zero from a series branch on IREF: an NMOS in triode whose gate is built up
from VBN, so that its resistance tracks the corner, and 8 MOS capacitors of
10 x 10 µm. An uncascoded copy of the unit source feeds a PMOS mirror, which
starts the tile from zero, because that leg does not wait for VCAS. The
mirror sends Iu into the VCAS diode (two 2.2 x 10 µm segments) and 12 µA
into VSWH, which a shunt regulator holds one sense-diode drop above the
reference tiles' cascode source, so VSWH follows the NMOS corner as the
switches need and hardly follows VDD. VCAS and VSWH have 8 and 16 MOS
capacitors of 10 x 10 µm.

The tile was designed and measured on its written netlist, not yet after
extraction. ``benches/bias_tile.py`` runs ``benches/bias_tile.sp`` at the
five corners and both supplies. It loads VSWH with 321 fC at both clock
edges (3.6 to 4.1 µA, as the switch drivers draw), ramps VDD and IREF from
zero over 1 µs, and steps IREF by 5%:

.. list-table:: Bias tile, written netlist, 27 °C (``benches/bias_tile.py``)
   :header-rows: 1

   * - Figure
     - Least
     - Most
     - Aim
   * - VBN (V)
     - 0.262 (ff)
     - 0.324 (ss)
     -
   * - VCAS (V)
     - 0.454 (ff, 1.08 V)
     - 0.530 (ss, 1.32 V)
     -
   * - VSWH, unloaded (V)
     - 0.948 (ff, 1.08 V)
     - 1.065 (ss, 1.32 V)
     - about 1.0
   * - VSWH droop under the drivers' load (mV)
     - 17.2
     - 19.3
     - 25 or less
   * - Unit current error against IREF / 4 (%)
     - -0.092 (ff, 1.08 V)
     - -0.032
     - within 0.2
   * - Source and cascode margin of an ``rtz_c`` stack on the live VSWH (mV)
     - 69.2 (ss, 1.08 V)
     - 85.0
     - 50 or more
   * - Settling of the unit current to 1% after power-up (µs)
     - 8.6
     - 11.1
     -
   * - Overshoot of a 5% IREF step (%)
     - 1.3
     - 5.9
     - 15 or less
   * - Own supply current, IREF not counted (µA)
     - 16.8
     - 23.9
     -

VSWH runs from 0.95 V at ff to 1.07 V at ss, not at the 1.0 V that the cell
benches assume, and the stack keeps at least 69 mV on the live rail. The
tile draws up to 30 µA with IREF, against the plan's estimate of 15 µA for
these branches, mostly in the 12 µA that feeds the VSWH shunt. At ss and
1.08 V the shunt keeps only 2.1 µA in hand, so a load half again as heavy
would pull VSWH out of regulation there. The loop was designed for at most
1 pF on the IREF pin and its wiring.

Simulation cost
---------------

The plan budgets 8 s for one Monte Carlo run of ``array_mc``. We timed
``benches/array_timing.sp`` (one operating point and a 50-point DC sweep of
OUTA, ss with mismatch, VDD 1.08 V, every other element bit set, one ngspice
thread) on this machine, on the array as it was before the bias tile was
added (VBN, VCAS and VSWH then came from ideal sources at the values of the
cell benches at ss):

.. list-table::
   :header-rows: 1

   * - Netlist
     - Elements
     - Run time
   * - written netlist (no parasitics)
     - 3136 devices
     - 272 s
   * - extracted with ``parasitics = "rc"``
     - 3136 devices, 33,091 R, 50,517 C
     - stopped after 19 CPU minutes, still in the operating point

Both runs are far over the budget, and the cost is not the DC points. ngspice
spends it finding the first operating point: dynamic and true gmin stepping
both fail on the written netlist before source stepping finds a solution,
because every cell holds two latches and two cross-coupled phase generators
that can settle either way. The extracted netlist adds some 40,000 nodes of
wiring to the same search. Before ``array_mc`` is written, the latch states
must be given to the operating point (``.ic`` in a short transient, as the
cell bench does), and the bench should read an extraction with capacitance
only, or a netlist trimmed to the current sources and switches that the
Monte Carlo figures need.
