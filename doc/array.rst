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
the second and the third row of cells. The bias tile's PMOS wider than 2 µm
are drawn as parallel fingers of 2 µm or less, which LVS merges again,
because a taller PMOS row makes the DRC deck grow nBuLay under its NWell, and
that meets the ntaps' own nBuLay in slivers narrower than NBL.a allows.

Drawing the array flat rather than from cell blocks lets the engine route
every net in the same channels. The price is that the cells' own layouts are
not reused, so the array is signed off on its own.

Rings
-----

Three rings close around the bands, each 1 µm clear of the one inside it:

.. list-table::
   :header-rows: 1

   * - Ring
     - Drawn as
     - Tied to
   * - inner ptap ring
     - P+ active 0.78 µm wide in pSD, 1 µm outside the bands
     - VSS, through the isolated p-well and the TopMetal1 straps
   * - NWell ring over nBuLay
     - an N+ tie 1 µm wide in an NWell ring 2 µm wide, over an nBuLay box that
       covers everything inside and ends 0.4 µm inside the ring's outer edge
     - VDD, through a via stack from the VDD pin's Metal4 line
   * - outer ptap ring
     - as the inner ring
     - VSS, through the TopMetal1 straps

The NWell ring and the nBuLay under it make the inside an isolated p-well. The
PMOS wells of the logic rows touch the nBuLay, so they and the ring are one
VDD net, as Magic extracts them. The NWell ring is 2 µm wide, under the 3 µm
at which the DRC deck grows nBuLay of its own under an NWell, so no slivers
form at its edges. ``GuardRing(region, kind="nwell")`` draws the NWell ring
and its nBuLay box, and ``DacArray.rings()`` nests the three.

Pins
----

Every port but VSS is a Metal4 line that runs from its net's channels to an
edge of the block and is labelled at its end. OUTA, OUTB, DUMP, IREF and VDD
leave at the bottom edge, and DB0 to DB15, DC0 to DC7 and CLK at the top. The
engine places OUTA, OUTB and DUMP as one bus, three lines at the 0.42 µm track
pitch over the same channels, so that the three outputs see the same wiring.
VSS is labelled on the middle TopMetal1 strap at the bottom edge.

CLK is not yet fed from a matched spine. It runs as one Metal4 line from the
top edge past the four clock buffers, so the buffer of the top row sees the
shortest wire and that of the bottom row the longest. A hand estimate with
0.44 Ω/µm and about 0.1 fF/µm for a 0.2 µm Metal4 line and four buffer
inputs of about 2 fF gives an Elmore delay of about 7 ps to the far buffer
over some 500 µm, so the rows see their clock up to about 6 ps apart. This
is a fixed offset of each row's return-to-zero pulses, which moves no charge
between periods. A spine of matched length would remove it, and until it is
drawn the item stays open.

VSS mesh
--------

Every unit source returns its current through VSS, so VSS is a mesh over the
whole array. Each VSS track on Metal3 rises through Via3 and Via4 stacks, one
every 5 µm where no Metal4 spine of the same or a neighbouring channel is
near, to a Metal5 strap 1 µm wide across the whole width. Straps closer than
0.6 µm merge. Fourteen TopMetal1 straps, 5 µm wide and 30.3 µm apart, cross the
Metal5 straps with a TopVia1 at every crossing and run down over the rings,
where via stacks tie them to the inner and the outer ptap ring.

.. list-table:: VSS mesh with the degenerated unit (``signoff run signoff/dacarray.toml``)
   :header-rows: 1

   * - Figure
     - Value
   * - Via3 and Via4 stacks, Metal5 straps
     - 8,520 and 80
   * - Worst VSS offset of a cell's unit against a reference unit
     - 42.3 (ss) to 42.9 µV (ff), against 100 µV
   * - Reference unit's VSS above the VSS pin, tt
     - 150.5 µV
   * - Current into VSS at the operating point, tt
     - 241.7 µA

``benches/vss_mesh.py`` is a command bench on ``dacarray`` that measures the
offset on the extracted netlist at every corner. It keeps the devices whose
gate is a bias net (the unit stacks, the cascodes and the bias tile) and the
rppd under every kept source, holds each cell cascode's drain at 0.6 V through
its own source, and finds each device's current into VSS at the operating
point with VSS as one node. These currents then drive the extracted VSS
wiring alone, which is linear and solves in one step. A unit is traced from
its resistor's VSS end through the parallel fingers that Magic writes for the
source, and its VSS node is that resistor end. A stack that ends on a cell
tail is a cell tile, one that ends on IREF a reference tile, and the bias
tile's other legs stay in the run without being counted. The bench fails if
it finds other than 144 cell tiles and 4 reference tiles, or a tile current
more than 20% from IREF / 4. On the extraction of an earlier build with a
four-finger source, the two steps took 6.4 s and 30.0 s at tt, the second
almost all matrix reordering of the VSS net (134,475 resistors on 6,143
nodes). The mesh step now runs with KLU: on the extraction of the drawn array
at tt it printed the same 148 voltages as the default solver of the sign-off
run, and the whole bench took 19 s. With the degenerated unit a VSS offset of ΔV moves a unit by about
ΔV x 9 V⁻¹ (gm/Id of 29.6 over 1 + (gm + gmb) R of 3.3, worked out from the study) rather than
ΔV x 13 V⁻¹, so the mesh matters a little less than before. As a second simulation of the same figure,
one ngspice run of the whole kept netlist with its VSS wiring at tt read
38.61 µV where the bench read 38.55 µV on the same netlist (the extraction of
an earlier build with 3,917 stacks), and took 298 s.

The offset is set by the VSS pin, a single point at the bottom edge in the
extraction, towards which the current of every row flows along the TopMetal1
straps. At tt the tiles of the top row sit at up to 138.6 µV and the
reference sources at 139.7 to 141.7 µV, raised a little by the 21 µA of the
bias tile's other branches, which return to VSS beside them, while the bottom-row tiles next to the pin sit at 103.2 µV.

Figures
-------

.. list-table:: ``dacarray`` with the degenerated unit (``signoff run signoff/dacarray.toml``)
   :header-rows: 1

   * - Figure
     - Value
   * - Size, rings included
     - 629.6 x 818.1 µm (515,352 µm² in ``signoff``'s area figure)
   * - Devices
     - 3269 drawn, of which 192 x 3 are dummy-tile devices and 133 the bias
       tile's (its PMOS counted as fingers); every unit source is one device
       of eight fingers
   * - Extracted netlist
     - 5,320 MOS and 343 rppd instances (Magic writes each finger as a
       device), 137,944 resistors, 70,936 capacitors
   * - DRC, LVS and extraction of the four cells together
     - 247 s, 417 s and 1,328 s of wall time, on 8 cores shared with other
       simulations, so these are upper figures

The area is 6.4 times the first estimate of 0.08 mm², which assumed unit
tiles of about 13 x 16 µm and B cells of about 50 x 50 µm. The engine routes
every terminal through channels beside its band, and the unit grew to a
resistor band under a source of 80 x 4 µm and its cascode (see the cell
design notes). The old unit of two 10 x 10 µm segments gave 411.8 x 568.1 µm.

Checks of our own
-----------------

``make rules`` (``python -m tanlay.check rules``) reads the GDS and reports:

* no closed NWell ring around the array, or one without a closed N+ tie;
* no ptap ring around the tiles inside the NWell ring, or one that is open or
  does not enclose every device;
* no nBuLay, nBuLay that leaves part of the inside of the NWell ring
  uncovered, or nBuLay that reaches past the ring;
* no outer ptap ring around the NWell ring;
* any active unit-source segment without a dummy segment to its left, to its
  right, below and above it.

The device instances carry their names as a GDS property for the last check.
``tanlay check build/dacarray`` runs the same check and then ``signoff run
--only drc,lvs`` on the folder's configuration.
``tests/faults/ring_deleted.patch`` leaves the inner ptap ring out, and the
rule check reports "no ptap ring around the tiles".

Cost of one Monte Carlo sample
------------------------------

The plan's ``array_mc`` reads a trimmed copy of the extracted array: the unit
stacks, the cascodes, the output switches, the bias tile and every resistor
network that touches them, with the switch gates tied to VSWH or VSS by the
element pattern and a 0 V source at each switch drain. One sample is an
operating point with the kit's mismatch and the noise pair (``.noise`` of the
difference and of the sum of the OUTA and OUTB currents, in band and at the
first five odd harmonics). Its budget is 8 s on one core.
``benches/mc_sample.py`` writes that deck and times it. It was run on the
extraction of an intermediate build whose source had four fingers of
10 x 8 µm (3,955 MOS and 343 rppd in the extraction), at tt with mismatch
seed 1, one thread, on a machine shared with up to eight other simulations:

.. list-table::
   :header-rows: 1

   * - Run
     - Trimmed deck
     - Operating point
     - Noise
   * - As the plan says
     - 1,011 MOS, 151 rppd, 142,536 R (134,475 of them on VSS), 31,046 C;
       read in 8.7 s
     - 1,756 s
     - 1,887 s for the band and 2,025 s for the harmonics of the difference;
       ended before the sum
   * - Exact series and parallel merging of the resistors
     - 141,063 R (1% fewer, because Magic puts a capacitor on almost every
       wire node)
     - 2,287 s
     - 2,547 s for the band; ended
   * - KLU for the operating point (timing only)
     - as above
     - 51 s
     - refused: ngspice has no ``.noise`` with KLU
   * - Every VSS piece joined, and a ``.nodeset`` of the 510 net names from a
       nominal run (timing only, not exact)
     - 7,804 R
     - 10.2 s
     - 17.3 s (band, 6 points) and 13.9 s (harmonics) for one output

The runs that were ended were stopped from outside after more than an hour,
to free the machine. The sample is over its budget by more than two orders
of magnitude. Four things set the cost, in this order: the VSS mesh, whose
reordering the default solver pays at every operating point and in every
noise sweep; 180 to 260 Newton iterations with gmin stepping from a cold
start; the repeat of that operating point inside each ``.noise`` sweep; and
reading a 308,000-line deck with mismatch (8.7 s alone). The number of noise
points matters least. The drawn unit has eight fingers, so its extraction
holds 5,320 MOS against the 3,955 of the timed build, and it was not timed
again. Taking the VSS mesh out of the sample (``vss_mesh`` measures its
offsets, which the mismatch moves by a fraction of a percent), seeding the
operating point, and running the noise pair once per corner rather than once
per sample are the candidates for ``array_mc``, and none of them was tried as
an attempt here.

What is missing
---------------

These parts of the array are not drawn yet and stand in ``signoff/pending``:

* CLK from a matched spine (see Pins).

Bias tile
---------

IREF is the array's only bias input. Four unit tiles (``CascodeMirror``, the
cells' own sizes) sink it, and a source follower from their common cascode
drain drives VBN, so the reference tiles see about the drain voltage of the
cells' tiles. The array hangs about 200 pF of gate on VBN, so the loop gets a
zero from a series branch on IREF: an NMOS in triode whose gate is built up
from VBN, so that its resistance tracks the corner, and 8 MOS capacitors of
10 x 10 µm. An uncascoded copy of the unit (its resistor and source) feeds a
PMOS mirror, which starts the tile from zero, because that leg does not wait
for VCAS. The mirror sends the unit current into the VCAS replica (a
2.15 x 10 µm diode on a copy of the unit resistor, so that VCAS follows the
resistor's corner as well as the process) and 12 µA into VSWH, which a shunt
regulator holds one sense-diode drop above the reference tiles' cascode
source, so VSWH follows the NMOS corner as the switches need and hardly
follows VDD. VCAS and VSWH have 8 and 16 MOS capacitors of 10 x 10 µm.

The degenerated unit changed two sizes of the loop. The follower's load
(FL) went from 10 x 5 to 10 x 1 µm: the unit now needs VBN of about 0.21 V at
tt, below the VGS of the old load at the mirror's current, so the follower
turned off and the reference tiles took IREF in triode with their drain at
0.11 V (written netlist, tt). The PMOS that feeds VCAS is 9.15 µm wide against
10 µm for the mirror's diode, because the uncascoded leg sits at about 0.6 V
of drain and carries 9% more than a unit. On the written netlist the feed is
within -0.1 to +1.7% of Iu at 1.08 V and +4.0 to +5.4% at 1.32 V, where the
mirror's own drain voltages differ more. The replica study allows about 2%,
so at 1.32 V the cascode margin leans on VSWH, which is higher there.

The tile is also drawn on its own, from exactly the bands that the array
draws for it. ``BiasTile.bands()`` puts the circuit's NMOS in one band, the
32 MOS capacitors in two and the PMOS, as fingers of 2 µm or less, in the top
band, and ``DacArray.bias_bands()`` takes the same bands with the devices
renamed under BIAS. On its own the tile straps its VSS tracks to Metal5 and
TopMetal1 as the array's mesh does, and takes VSS on the middle TopMetal1
strap. ``tanlay cell bias --name bias_tile --out build/bias_tile`` (part of
``make cells``) draws it, 302.8 x 60.1 µm, and
``signoff/dacarray.toml`` signs it off as the cell ``bias_tile`` with
``parasitics = "rc"``. On its own (``signoff run`` with ``--only
drc,lvs,pex`` and a configuration that lists only ``bias_tile``) it gave:

.. list-table:: ``bias_tile`` sign-off, 8 cores
   :header-rows: 1

   * - Check
     - Result
     - Wall time
   * - DRC
     - no violation
     - 16 s
   * - LVS
     - 76 devices (the fingers and capacitors merged) and 6 ports match
     - 3 s
   * - Extraction
     - 2,517 resistors and 575 capacitors of wiring, 11,661 µm²
     - 6 s

The bench ``bias`` of ``signoff/dacarray.toml`` runs ``benches/bias_tile.sp``
on the tile, with ``benches/bias_tile.py`` as its post script. It ramps VDD
and IREF from zero over 1 µs with the drivers idle, starts the drivers' load
on VSWH at 14 µs (321 fC at both clock edges, 3.6 to 4.1 µA as the switch
drivers draw), reads VSWH over periods 104 to 134 and steps IREF by 5% at
22 µs. The array's 144 unit tiles, one measured unit tile and an ``rtz_c``
stack hang on the tile's outputs. Because signoff renumbers the devices of an
extracted cell, the shunt current is read from a replica of the two shunt
halves whose gate and drain copy the tile's SO net and VSWH. On the written
netlist the replica agrees with the shunt's own drain current to seven
digits (operating point, tt, 1.08 V). The post script prints the figures and
a ``miss:`` line for each aim that a run misses, and it fails the run when
the drivers' load or the response to the IREF step is out of range, because
then the bench is broken. The aims are the stretch rows ``bias_*``, and the
settling time is printed. The bench also reads the settling and the step on
the unit current through an RC filter of one clock period (the loop rows
below), because after extraction every clock edge puts a short spike on the
unit current.

The table holds the tile with the degenerated unit, after extraction, at the
five corners and both supplies and 27 °C, from ``signoff run
signoff/dacarray.toml`` (commit "Unit sized against its folded noise"). A
run takes about 3 minutes after extraction, with one ngspice thread. The
written netlist was not run again for this unit. With the old unit the same
bench read 40.7 to 43.8 mV of droop and up to 15.7% of overshoot after
extraction.

.. list-table:: Bias tile after extraction, 27 °C, least and most of the ten runs
   :header-rows: 1

   * - Figure
     - Extracted
     - Aim
   * - VBN (V)
     - 0.179 (ff, 1.32 V) to 0.248 (ss, 1.08 V)
     -
   * - VCAS (V)
     - 0.445 (ff, 1.08 V) to 0.519 (ss, 1.32 V)
     -
   * - VSWH, unloaded (V)
     - 0.918 (ff, 1.08 V) to 1.039 (ss, 1.32 V)
     - about 1.0
   * - VSWH droop under the drivers' load (mV)
     - 31.6 (ss, 1.32 V) to 49.3 (sf, 1.32 V)
     - 25 or less
   * - Shunt current under the drivers' load (µA)
     - 4.68 (ss, 1.08 V) to 8.02 (ff, 1.32 V)
     -
   * - Unit current error against IREF / 4 (%)
     - +0.226 (ss, 1.08 V) to +0.325 (ff, 1.32 V)
     - within 0.2
   * - Source and cascode margin of an ``rtz_c`` stack on the live VSWH (mV)
     - 49.7 (ss, 1.08 V) to 57.2 (ff, 1.08 V)
     - 50 or more
   * - Settling of the unit current to 1% after power-up (µs)
     - 7.8 (ss, 1.08 V) to 13.2 (sf, 1.32 V)
     -
   * - Overshoot of a 5% IREF step (%)
     - 13.3 (ff, 1.08 V) to 24.1 (ss, 1.32 V)
     - 15 or less
   * - Loop overshoot of a 5% IREF step, filtered (%)
     - 5.5 to 15.5 (ss, 1.32 V)
     -
   * - Own supply current, IREF not counted (µA)
     - 16.6 to 21.8
     -

With the degenerated unit the extracted tile misses the unit-error aim in all
ten runs, the droop aim in all ten, the overshoot aim in eight and the stack
margin by 0.3 mV at ss and 1.08 V, where the margin is read at the lowest
VSWH of the droop. The filtered loop overshoot, up to 15.5%, says that the
loop itself rings more than with the old unit (5.5%). The follower's new load
may be the cause, and we have not studied it. These are the next issue's work (the quiet gate line
and the bias tile after extraction). With the old unit, the resistance of
the tile's own wiring explained the gap between the written and the
extracted tile, which we checked in separate runs of an earlier extraction
at tt and 1.08 V, before VSS was strapped, with the resistors of one net set
to 1 mΩ:

- VSWH's sources and capacitors sit 80 to 150 Ω of wiring away from the
  VSWH label, where the bench draws the 0.4 mA edge pulses, so most of the
  droop is a drop across the tile's own wiring. With VSWH shorted the droop
  was 20.2 mV.
- The drivers' edge current returns to VSS through the tile, and the spikes
  on the unit current come from it. The raw overshoot reads the spike of
  the edge after the step, not the loop.
- Before VSS was strapped, the tile took VSS at one labelled point 20 to
  50 Ω of wiring from the reference tiles, which set the unit error to
  about +0.2% and the raw settling to 44.8 µs. Strapping brought them to
  the figures in the table.

Inside the array the drivers draw VSWH along its spine rather than at one
pin, so the droop figure does not yet say how the array will see the tile.
The droop and the overshoot stay open until the tile is measured on the
extracted array, or its VSWH is routed wider in the bias bands. We did not
run mismatch, other temperatures or the tile inside the extracted array, and
the bench keeps its own 0.5 pF for the IREF route beyond the tile.

VSWH runs from 0.95 V at ff to 1.07 V at ss, not at the 1.0 V that the cell
benches assume, and the stack keeps at least 69 mV on the live rail on the
written netlist (57 mV after extraction). The tile draws up to 30 µA with
IREF, against a first estimate of 15 µA for these branches, mostly in the
12 µA that feeds the VSWH shunt. At ss and 1.08 V the shunt keeps only
2.0 µA in hand (1.9 µA after extraction), so a load half again as heavy
would pull VSWH out of regulation there. The loop was designed for at most
1 pF on the IREF pin and its wiring.

Simulation cost
---------------

CI can afford about 8 s for one Monte Carlo run of ``array_mc``, because it
runs 200 times for the row and 200 more for the swapper fault. We timed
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

With the rings and the VSS mesh drawn, the extraction holds 83,739 resistors,
71,325 of them on VSS. An operating point of the whole extracted array at
tt with the bias tile in place (IREF from a 6 µA source, every other element
bit set, one thread) had not converged after 7 CPU minutes and was stopped.
The current path alone, as ``benches/vss_mesh.py`` keeps it (565 devices and
the 5,576 resistors of their nets but VSS, VSS as one node, no switches and
no logic), solved in 6.3 s at tt without mismatch, and the same path with
its VSS wiring in 298 s. So the wiring of VSS, not the devices, is what
a Monte Carlo run of the trimmed array must keep out of its nonlinear
solution, for example by merging the VSS network to the tile sources first.
