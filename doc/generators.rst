Layout generators
=================

Every layout in tanlay is drawn from one description of the circuit: a list of
devices with their nets. The same list gives the SPICE netlist, so a primitive
can't draw one thing and netlist another. The primitives are small classes
(``CascodeMirror``, ``SteeringPair``, ``RetimingLatch``, ``ClockDelay``,
``PhaseGenerator``, ``SwitchDriver`` and ``RtzCell``) whose ``devices()``, ``netlist()`` and
``layout()`` read the same parameters.

Devices and templates
---------------------

The transistors and well ties are the kit's SG13_dev PCells (``nmos``,
``pmos``, ``ptap1``, ``ntap1``). ``tanlay/tech/gen_templates.py`` runs in
``klayout -zz``, draws every size that a cell needs, and records each variant's
bounding box, active area and pins (source and drain strips, gate) as a laygo2
template. The drawn variants go into a GDS library of device cells beside the
templates. The committed ``tanlay/tech/templates.yaml`` and ``grids.yaml``
cover the two default cells, and ``signoff run`` compares them with the ones
that ``make templates`` rebuilds.

A MOS can be drawn as one device with fingers (``ng`` of the PCell), and its
template then lists every source, drain and gate strip, each of which the
engine routes like a single device's. The rppd resistor comes from the same
PCell library, with an odd number of bends so that both contacts land at the
bottom, and its template lists the two contacts (PLUS and MINUS) and takes
the poly body as its outline. The netlist writes it as the kit's ``rppd``
with the PCell's w, l (one segment) and b, which is also what Magic extracts.

Sizes the kit's models and PCells do not cover are refused before anything is
drawn: a finger or a length over 10 µm, a finger under 0.3 µm (the PCells draw
no contacts on narrower fingers), L under 0.13 µm, an rppd narrower or shorter
than 0.5 µm or with more than 100 bends, or anything off the 10 nm grid. A
longer unit source is split into equal series segments of 10 µm or less.

Thick-oxide MOS (``nmoshv`` and ``pmoshv``, the PCells ``nmosHV`` and
``pmosHV``) come from the same generator, which checks that the PCell drew one
ThickGateOx box around the active. They share the bands of their type and need
L of 0.45 µm or more, the stricter floor of the two PCells. Their
ThickGateOx reaches 0.27 µm past the active (TGO.a), so they sit 0.54 µm from
thin-oxide actives (TGO.a and TGO.b) and at the thin-oxide gap from each
other, where their ThickGateOx merges. A PMOS row with a thick-oxide device
gets 0.62 µm of NWell around its actives (NW.c1).

Note that Magic extracts each finger of a MOS as a device of its own, so a
source of eight fingers is eight instances in the extracted netlist, whatever
the drawing.

Rows and channels
-----------------

A cell is a stack of bands, and each band is a row of devices of one type.
Every row begins and ends with a well tie, and further ties are inserted so
that no active area is more than 15 µm from one, which keeps LU.a and LU.b at
20 µm with room to spare. A resistor has no active area and asks for no tie
of its own. Each PMOS row has one NWell, tied to the band's tie net, which
need not be VDD. Unit tiles put their resistors in a band of their own below
the MOS band, so a tile is about as wide as its source and cascode. A band
can ask for extra room above and below (``clearance``) and start further
right (``indent``), which the bias tile uses to keep its IREF well clear of the
array's nBuLay. A band with ``align_gates`` is placed after the others, and
each of its devices moves right until it sits at the median x of its gate
net's other terminals, with a tie beside it when the jump leaves the last tie
out of reach. The array uses it to put each cell's switches under their own
drivers. ``Drawn.wells`` lists every NWell with its net.

Each band has a channel below it for sources and drains and a channel above it
for gates. Every terminal rises on a Metal2 stub to its net's Metal3 track in
that channel. Source and drain stubs start from a Metal1 pad below the active
area, and gate stubs from a poly contact head above it. Tracks are packed with
the left-edge algorithm at a 0.42 µm pitch, and a net that lives in more than
one channel is joined by a Metal4 spine placed near the middle of its
terminals. Port names are written on Metal3 in the top cell.

Placement and routing are done in a laygo2 ``Design`` on a 5 nm placement grid
and three routing grids (Metal1 to Metal2, Metal2 to Metal3, Metal3 to
Metal4). laygo2 has no shape for the source and drain pads, the poly heads and
the NWell, so ``layout.py`` adds them as plain rectangles (step 6 of ``draw``,
in ``_draw_devices`` and ``_draw_pads``), and the same goes for the via stacks
and straps of step 8.

``draw`` works in nine steps, each a function of its own that fills in a
``Plan``: the rows, the terminals, the spines, the tracks and the band
baselines, then the devices and their pads, the routes, the straps and the
labels. Three options serve the array. ``edges`` runs a net's Metal4 spine
past the band stack to the bottom or the top edge and labels the port there.
``buses`` places the spines of a group of nets side by side at the track
pitch over the same channels, as the array does for OUTA, OUTB and DUMP.
``straps`` lifts every Metal3 track of a net through Via3 and Via4 stacks,
one every 5 µm where no spine is near, to a Metal5 strap across the whole
width, and ``top_straps`` crosses those with TopMetal1 straps 30 µm apart. ``gds.py`` streams the design with ``klayout.db`` and merges in the
device cells.

The style is generous with area. It was chosen because it is correct by
construction (every wire is a straight stub, track or spine), which let both
cells pass DRC and LVS from the first build. Denser placement is left to the
array work.

The DAC cell
------------

``RtzCell(weight)`` contains ``2 x weight`` unit tiles, interleaved 1 2 2 1 so
that both subcells share a centroid, two steering pairs, the clock inverter, a
four-stage clock delay, the two retiming latches, the phase generator and two
switch drivers. The phase generator makes each subcell's enable and dump
phases with cross-coupled NAND gates, so the phase that rises always leads the
one that falls, and every switch gate goes through a NAND and an inverter that
runs from VSWH. At least one switch of a subcell is therefore on across every
clock edge. The
bands from the bottom are the tile rows (two tiles each), the switches, the
NMOS logic and the PMOS logic.

.. list-table:: Default cells (``make cells``)
   :header-rows: 1

   * - Cell
     - Weight
     - Devices
     - Size (µm)
     - Area (µm²)
   * - ``rtz_c``
     - 1
     - 94
     - 59.32 x 35.70
     - 2138.8
   * - ``rtz_b``
     - 4
     - 112
     - 59.32 x 79.77
     - 4767.4

The device counts and sizes are printed by ``make cells``, and the areas are
the ``area_um2`` figures of ``signoff run signoff/dacarray.toml``.

.. list-table:: Ports of ``RtzCell``
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - D
     - in
     - element bit, taken by the first latch while the delayed clock is low
   * - CLK
     - in
     - clock; subcell 1 steers while it is high, subcell 2 while it is low
   * - VBN
     - in
     - gate of the unit sources, from the bias tile
   * - VCAS
     - in
     - cascode gate, from the bias tile (absent with ``--no-cascode``)
   * - VSWH
     - in
     - high level of the switch drivers, about 1.0 V, from the bias tile
   * - OUTA, OUTB
     - out
     - current outputs
   * - DUMP
     - out
     - throwaway node
   * - VDD, VSS
     - supply
     - 1.2 V and ground; VSS also ties the substrate

Each latch is clocked by a copy of CLK delayed by four inverters, so a latch
opens only after its own subcell's DUMP switch has taken the current. The
sizes and the margins that the cell benches read are in the cell design
notes.
