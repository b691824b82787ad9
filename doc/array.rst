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
inverters) that drives the CLK of its six cells. A ptap ring closes around
everything.

Drawing the array flat rather than from cell blocks lets the engine route
every net in the same channels, and it passed DRC, LVS and extraction from
the first build. The price is that the cells' own layouts are not reused, so
the array is signed off on its own.

.. list-table:: ``dacarray`` (``signoff run signoff/dacarray.toml``)
   :header-rows: 1

   * - Figure
     - Value
   * - Size, ring included
     - 402.2 x 510.5 µm (205,380 µm²)
   * - Devices
     - 3136, of which 192 x 3 are dummy-tile devices
   * - Extracted netlist
     - 33,091 resistors and 50,517 capacitors
   * - DRC, LVS and extraction of the three cells together
     - 43 s, 36 s and 236 s of wall time (8 cores)

The area is 2.6 times the plan's estimate of 0.08 mm², because the engine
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

* the bias tile, so VBN, VCAS and VSWH are still ports of the array;
* the NWell ring over nBuLay and the outer ptap ring;
* a VSS mesh sized to keep every unit source within 100 µV of the reference
  (VSS runs on the engine's 0.2 µm tracks today);
* pins on the array's edges (the labels sit on the nets' first tracks inside).

Simulation cost
---------------

The plan budgets 8 s for one Monte Carlo run of ``array_mc``. We timed
``benches/array_timing.sp`` (one operating point and a 50-point DC sweep of
OUTA, ss with mismatch, VDD 1.08 V, every other element bit set, one ngspice
thread) on this machine:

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
