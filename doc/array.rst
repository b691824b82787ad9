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

The switch band of each row aligns its gates (``align_gates``), so each cell's
six switches sit under that cell's own drivers. Packed at the left end of the
row, as they were at first, the switches' gate tracks ran side by side for up
to 290 µm and coupled 50 to 60 fF into each neighbour, and the 144 gate nets
carried 10.6 pF of wiring instead of 0.8 pF. The price is that the OUTA, OUTB
and DUMP tracks of each switch band now run about 300 µm along the row.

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
     - an N+ tie 1 µm wide in an NWell ring 2 µm wide, over nBuLay that
       covers everything inside but one opening and ends 0.4 µm inside the
       ring's outer edge
     - VDD, through a via stack from the VDD pin's Metal4 line
   * - outer ptap ring
     - as the inner ring
     - VSS, through the TopMetal1 straps

The NWell ring and the nBuLay under it make the inside an isolated p-well. The
PMOS wells of the logic rows touch the nBuLay, so they and the ring are one
VDD net, as Magic extracts them. The NWell ring is 2 µm wide, under the 3 µm
at which the DRC deck grows nBuLay of its own under an NWell, so no slivers
form at its edges. ``GuardRing(region, kind="nwell")`` draws the NWell ring
and its nBuLay, and ``DacArray.rings()`` nests the three.

The bias tile's filter well sits at IREF, not VDD, so it must not touch the
nBuLay. The engine reports every NWell it draws with its net, and the array
leaves an opening in the nBuLay 3.5 µm around each well that is not at VDD.
NBL.d asks 2.2 µm of p-well between the nBuLay and the well, and NBL.c 3.2 µm
to the nBuLay under the well, which the ntap PCell draws. With 2.5 µm the DRC
found NBL.c errors, with 3.5 µm none. The p-well in the opening
joins the substrate, so the isolation has one hole of about 35 x 10 µm, where
both sides are VSS anyway. Our layout rule check accepts an opening only
around an NWell island. LVS saw IREF and VDD shorted through the nBuLay
before the opening was drawn.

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
  right, below and above it, within its own band of tiles.

The device instances carry their names as a GDS property for the last check.
From each active segment the check follows the nearest segment on each side
until it meets a dummy. A gap wider than the segment's longer side (35.9 µm)
ends the walk, because the dummies past it belong to another row of cells.
In the array that ``make array`` draws, the widest gap inside a row of cells
is 14.3 µm and the rows are 55.8 µm apart, so
deleting the dummy band between two rows is reported. A segment whose name
is neither an active tile, a dummy nor a device of the bias tile fails the
check, and so does a layout with no active tile. The bias tile's reference
devices R0 to R3 have the unit's size but no dummies around them, and they
are not checked. Their mismatch and any edge effect move every unit alike,
which is a gain error that ``gain_error`` counts, not a mismatch between
elements.
``tanlay check build/dacarray`` runs the same check and then ``signoff run
--only drc,lvs`` on the folder's configuration.
``tests/faults/ring_deleted.patch`` leaves the inner ptap ring out, and the
rule check reports "no ptap ring around the tiles".

Array benches
-------------

``array_mc`` and ``array_dc`` measure the specification's DC rows on a
trimmed copy of the extracted array. Both are ``command`` benches on
``dacarray`` that read ``$SIGNOFF_NETLIST`` through ``benches/trimmer.py``,
which keeps the unit stacks, the cascodes, the output switches and the bias
tile, ties each switch gate to VSWH or VSS by the bench's pattern and puts a
0 V source at each switch drain. It drops the logic and the dummy tiles, and
it refuses a netlist with a missing subcell or switch, a subcell whose unit
tiles do not add up to its weight, a garbled line, a device it does not know
or an empty file. Every subcell must end up with the unit tiles of its
weight, so a unit whose resistor, source or cascode the trimmer failed to
keep stops the run rather than vanishing from it.

The trimmer collapses every net to one node. The wiring resistance goes, the
parallel fingers of each device become one device of as many fingers (the
source of a unit is eight devices in the extraction), and the capacitors are
summed between nets, with those to the dropped logic taken to ground. That
is what makes a sample cheap: the deck holds 766 devices instead of 1,799,
and ngspice spends about 3 ms expanding each of the kit's device
subcircuits. It is also the bench's largest approximation, and the
cross-check below measures it. The kit draws a width and a length offset
once per instance (3 nm each), so a merged source draws one length error
where its eight fingers drew eight. Through the degeneration that term is
about 0.02% of a unit's current, beside a measured σ of 0.34%.

Two things stall Newton on this deck, and the bench works around both
without changing the circuit. VBN hangs on the reference through a
pseudo-resistor of tens of GΩ once the bypass has opened, so its DC level is
left to junction leakage. A copy of the IREF node drives VBN through a
1e12 H choke, which holds it in DC as it is just after the bypass opens and
is 3e14 Ω at 47 Hz, so the filter and its noise stay as drawn. The bias tile
itself (its mirror, the VSWH loop and the timer) does not converge from zero
either, so a short run of the tile alone seeds the array's operating point
with ``.nodeset``, and each unit's two inner nets start at the reference
tile's values. From there Newton converges directly at every corner, and
the operating point runs on KLU.

``array_mc`` sets the mid-scale pattern: subcell 1 of every cell on an
output, the cells of each kind alternating between OUTA and OUTB, and
subcell 2 dumped. One operating point gives all 48 subcell currents, and
two ``.noise`` sweeps give the device noise. The difference of the OUTA and
OUTB currents carries the 72 active units alone. It is swept from 47 Hz to
111 MHz at five points a decade, and its densities at the odd harmonics 1 to
9 of 6.144 MHz are read between points on a power law, which agreed with
points on the harmonics within 0.02 dB. The sum of the two currents adds the
noise that moves every unit alike, and it is swept in band at two points a
decade. The units' part is folded as in ``unit_fold`` (a quarter of the
band, 2/(πk)² of each harmonic's density, the rest at the ninth's) and
doubled for the two subcells. The common part, divided by the square of the 72 units' current,
is a relative noise that multiplies the signal. ``benches/snr.py`` weights
the Verilog's element stream with the currents, takes each cell's weight as
the mean of its two subcells, and adds both noise parts to the noise bins.
The bench prints the 48 currents, ``snr_db``, ``snr_pass``, ``snr_off_db``,
``unit_current`` (subcell 1 of C cell 0), and for reading
``snr_mismatch_db`` (no device noise), ``units_snr_db`` and
``gate_snr_db`` (the common part).

``array_dc`` sets full scale: subcell 1 on OUTA and subcell 2 dumped, as in
the half period with CLK high. It steps OUTA through 0.5, 0.6 and 0.7 V in
one DC continuation and prints ``gain_error_pct`` (the OUTA current at
0.6 V against 72 x IREF / 4), ``compliance_pct`` (the largest current change
from 0.5 to 0.7 V of any cell on OUTA and of full scale, as a magnitude) and
the worst B and C cell apart. It draws the drivers' VSWH load as a resistor,
because their charge is C x VSWH a period. The load comes from the
extraction: at each clock edge, every switch-gate net that ends high takes
from VSWH the charge of each of its capacitors across the voltage step
between the capacitor's two ends (C x VSWH to a quiet net, twice that to a
gate net that falls, none to one that rises with it), and the devices on a
rising net add the charge that a short transient of one copy of each kind of
gate net draws from 0 V to VSWH. In a period each subcell's OUTA and DUMP
gates rise once at full scale.

Cross-checks
~~~~~~~~~~~~

Each figure that ``signoff`` takes from these benches was compared once with
a second calculation or simulation. All were run at tt and 1.08 V from the
shell (``SIGNOFF_VDD=1.08 .venv/bin/python benches/array_mc.py NETLIST
HEADER FOLDER``, and the same for ``array_dc``) on the extraction named in
each row, with the kit's nominal models unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 24 38 38

   * - Figure
     - This bench
     - Second calculation or simulation
   * - The 48 subcell currents
     - trimmed and collapsed deck, extraction of b3274ed
     - the whole extracted array (5,357 MOS, every wire and the VSS mesh,
       logic included, the timer held at power-up so that the bypass ties
       VBN to the reference), 209 s: the trimmed currents are −61 to
       +438 ppm off (mean +162 ppm). The whole array spreads its subcells by
       163 ppm (σ) through its wiring, which the collapsed deck leaves out.
       Our aim of 10 ppm is missed.
   * - Gain error
     - −0.0165% at full scale (``array_dc`` without the VSWH load)
     - the subcell 1 currents of ``array_mc``'s mid-scale run, summed,
       107.982 µA against 72 x 1.5 µA: −0.0165%. The whole extracted array
       gives −0.032%.
   * - Compliance
     - 0.0035% (B) and 0.0030% (C) without the VSWH load
     - ``cell_dc`` on the extracted cells, run of 7c16e16: 0.0046% (B) and
       0.0037% (C)
   * - Units' folded noise
     - ``units_snr_db`` 99.80 dB (mismatch seed 1), extraction of b3274ed
     - ``unit_fold`` on the extracted cells: 99.81 to 99.83 dB
   * - SNR without device noise
     - ``snr_mismatch_db`` 133.16 dB with the nominal currents
     - the closed form of an ideal modulator, 133.31 dB, and the Verilog
       stream through ``benches/snr.py`` with equal currents, 133.16 dB
       (``tests/test_snr.py``)
   * - Harmonic densities read between points
     - 99.81 dB and 101.35 dB (units, common part), seed 1
     - sweeps with a point on each harmonic: 99.80 dB and 101.37 dB
   * - VSWH load
     - the same calculation on the extracted ``rtz_b`` and ``rtz_c`` alone
       (their nets renamed as in the array): 84.4 and 63.6 fC a period at
       VSWH = 0.976 V
     - a transient of the same two extracted cells at full scale,
       6.144 MHz, charge from an ideal VSWH over one period: 81.5 and
       61.9 fC, so the calculation reads 3.5% and 2.7% high. ``array_tran``
       measures the array's own current later.

Results
~~~~~~~

The CI run of 7e66fcf (clean clone, two cores) gave these figures. Each
``array_mc`` corner is 40 samples with ``signoff``'s fixed seeds, each
``array_dc`` corner one run at each supply. ``unit_mismatch`` is the figure
that ``signoff`` computes from the 40 values of ``unit_current``.

.. list-table::
   :header-rows: 1
   :widths: 10 14 14 16 16 15 15

   * - Corner
     - ``unit_mismatch`` (σ/mean)
     - ``snr_db``, all samples
     - ``snr_mismatch_db``, worst
     - ``snr_off_db``, worst
     - ``compliance_pct``, worst supply
     - ``gain_error_pct``
   * - tt
     - 0.343%
     - 97.43 to 97.50
     - 124.05
     - 69.74
     - 0.0031%
     - −0.018%
   * - ss
     - 0.341%
     - 97.42 to 97.49
     - 124.11
     - 69.81
     - 0.0031%
     - −0.024 to −0.023%
   * - ff
     - 0.345%
     - 97.35 to 97.42
     - 123.99
     - 69.64
     - 0.0030%
     - −0.013%
   * - sf
     - 0.342%
     - 97.38 to 97.45
     - 124.08
     - 69.77
     - 0.0031%
     - −0.021 to −0.020%
   * - fs
     - 0.344%
     - 97.46 to 97.53
     - 124.02
     - 69.70
     - 0.0031%
     - −0.015%

``unit_mismatch`` (0.5% at most), ``compliance`` (0.1%) and ``gain_error``
(±2%) hold at every corner. No sample reaches 100 dB, so ``snr_yield`` reads
0 of 40 at every corner: the device noise sets ``snr_db`` (see the noise
notes), while the element mismatch alone would allow 124 dB. VSWH sits at
0.90 V (ff) to 1.02 V (ss) under the drivers' load of 6.2 to 6.8 µA.

The first ``array_dc`` on the array of b3274ed computed 29.9 µA of VSWH
load, 4.6 times today's. The band engine then packed the six cells' switches
of each row at the left end of the switch band, so each gate track ran up to
290 µm beside another gate's and coupled 50 to 60 fF into it. The tile's
VSWH fell to 0.35 V under that load and the full-scale current to 16 µA. The
switches now sit under their own drivers (see Drawing).

The planted cascode of 0.13 µm (``cascode_min_l``) fails ``compliance``:
under it ``array_dc`` reads 0.060 to 0.260%, the worst at ss and 1.08 V,
and 6 of its 10 runs are over 0.1% (the fault run inside the same CI run).
The stuck swapper of scrambler B cannot fail ``snr_yield`` while the clean
design misses that row, because the fault must turn a passing item into a
failing one. Its entry on the row (``swapper_stuck_b_snr``) therefore runs
with ``--release``, which needs the row met, and saves CI the 200 samples of
``array_mc`` that it costs. In CI the Icarus comparison with the model
catches the same patch (``swapper_stuck_b``, ``make rtl-check``).

What is missing
---------------

These parts of the array are not drawn yet and stand in ``signoff/pending``:

* CLK from a matched spine (see Pins).

Bias tile
---------

IREF is the array's only bias input. Four unit tiles (``CascodeMirror``, the
cells' own sizes), diode-connected at their cascode drain, sink it, so their
gate sits at the IREF pin, 0.59 V at ff to 0.69 V at ss with the thick-oxide
source. The array's gate line VBN hangs on that node through a thick-oxide
PMOS pseudo-resistor of tens to hundreds of GΩ, which with the 144 sources'
gate capacitance filters the reference's noise out of the band. A second
thick-oxide PMOS bypasses it from power-up until a timer flips: a 0.3 x 10 µm
PMOS of the mirror charges 16 thick-oxide capacitors of 10 x 10 µm by a few
nA, and two inverters drive the bypass gate BYG. Both PMOS sit in an NWell
tied to IREF, so their drains on VBN have no junction bias once the line has
settled, and every device on VBN has thick oxide, so the line draws no gate
current. The noise notes give the study behind these choices.

The timer counts from the start of the supply ramp, not from the moment VDD
reaches its level, because the mirror starts charging the capacitors as soon
as it conducts and the inverters' threshold follows VDD. VDD and IREF must
therefore reach their final values well before the timer flips, as they do in
the bias bench's 1 µs ramp. With a 1 ms ramp the bypass opens during the ramp,
while VBN is still far below IREF, and the full scale then stays far off for
as long as the pseudo-resistor takes to settle VBN. A dropout of 1 µs fails
too. The capacitors keep their charge, so the timer does not restart, and VBN
comes back without the charge it lost while VDD was off. We ran the extracted
tile of 5e79a3a with the 144 unit tiles on VBN and VCAS (the bias bench
without the drivers, drains at 0.6 V) at the five corners and both supplies,
VDD and IREF ramped together, and read the full scale 0.5 ms after VDD was
back, against 144 times IREF / 4. A 1 ms ramp left it 31% (ss) to 88% (fs)
low, and a 1 µs dropout 0.6% (ss) to 16% (sf) low, past the 2% of the gain
row at tt, ff and sf. A 100 µs ramp, and a dropout of 20 µs, after which the
timer restarts, both held at +0.14 to +0.21%.

An uncascoded copy of the unit (its resistor and source, gate on IREF) feeds
a PMOS mirror, which starts the tile from zero, because that leg does not wait
for VCAS. That mirror sends 12 µA into VSWH in seven 10 x 2 µm sources, which
a shunt regulator holds one sense-diode drop above the reference tiles'
cascode source, so VSWH follows the NMOS corner as the switches need and
hardly follows VDD, and it feeds the timer. A third leg feeds a quiet mirror
of 20 x 8 µm PMOS, each degenerated by an rppd of about 0.2 V to VDD, which
sends Iu into the VCAS replica: two 4 x 10 µm diodes in series on a copy of
the unit resistor, so that VCAS follows the resistor's corner as well as the
process. VCAS noise matters because each source's drain follows VCAS and
couples onto the floating VBN through the drain overlap. VCAS and VSWH have 8
and 16 MOS capacitors of 10 x 10 µm.

The tile is drawn on its own from exactly the bands that the array draws for
it. ``BiasTile.bands()`` puts the resistors in one band, the circuit's NMOS
in the next, the capacitors in two bands around the band of the IREF well,
and the mirror's PMOS, as fingers of 2 µm or less, in the top band. The IREF
well's band keeps 3 µm of extra room above and below and starts 5 µm in from
the left edge, so that the opening in the array's nBuLay (see Rings) keeps
every other active 1.24 µm inside the nBuLay (nmosi.b). ``tanlay cell bias
--name bias_tile --out build/bias_tile`` (part of ``make cells``) draws it,
421.0 x 70.2 µm, and ``signoff/dacarray.toml`` signs it off as the cell
``bias_tile`` with ``parasitics = "rc"``.

The bench ``bias`` of ``signoff/dacarray.toml`` runs ``benches/bias_tile.sp``
on the extracted tile, with ``benches/bias_tile.py`` as its post script. The
array's 144 unit stacks (the filter's capacitor), one measured unit tile and
an ``rtz_c`` stack on VSWH hang on the tile's outputs, and an external IREF
source that runs out of headroom near its supply feeds it. From the
operating point it reads the unit error, the DC shift of VBN against IREF,
the tile's supply and the in-band noise of VBN times the slope of a unit's
current against its gate (``gate_snr_db``). A transient from the operating
point clocks the drivers' load on VSWH (321 fC at both clock edges) and
reads the droop and the stack margin on the live VSWH, and a second
transient ramps VDD and IREF from zero over 1 µs and reads when the unit
current stays within 0.1% and when the bypass opens. The shunt current is
read from a replica of the two shunt halves whose gate and drain copy the
tile's SO net and VSWH, because signoff renumbers the devices of an
extracted cell. The post script fails a run whose drivers' load or slope is
out of range, because then the bench is broken, and prints a ``miss:`` line
for each aim that a run misses.

The drivers' pulses last 1 ns, and with a 50 ns step ngspice stepped over
about one pulse in six in the first microseconds, so the load read 3.2
instead of 3.9 µA. The bench now steps at 1 ns at most while the drivers run.
The earlier versions of this bench measured from 17 µs on with 50 ns steps,
and their loads of 3.6 to 4.1 µA suggest that they lost some pulses too.

.. list-table:: Bias tile, 27 °C, least and most of the ten runs
   :header-rows: 1

   * - Figure
     - Written netlist
     - Extracted
     - Aim
   * - VBN (V)
     - 0.593 (ff) to 0.685 (ss)
     - 0.593 (ff) to 0.686 (ss)
     -
   * - VSWH, unloaded (V)
     - 0.918 (ff, 1.08 V) to 1.033 (ss, 1.32 V)
     - 0.919 (ff, 1.08 V) to 1.034 (ss, 1.32 V)
     - about 1.0
   * - Unit current error against IREF / 4 (%)
     - -0.033 (fs, 1.08 V) to +0.039 (ss, 1.08 V)
     - +0.135 (fs, 1.08 V) to +0.272 (ss, 1.32 V)
     - within 0.2
   * - VSWH droop under the drivers' load (mV)
     - 16.8 to 18.0
     - 40.7 (ff, 1.08 V) to 44.1 (ss, 1.32 V)
     - 25 or less
   * - Source and cascode margin of an ``rtz_c`` stack on the live VSWH (mV)
     - 50.7 (ss, 1.08 V) to 54.7
     - 50.7 (ss, 1.08 V) to 54.8 (ff, 1.32 V)
     - 50 or more
   * - Gate line, in band (dB)
     - 104.57 (ff, 1.08 V) to 105.50 (ss, 1.32 V)
     - 104.37 (ff, 1.08 V) to 105.47 (ss, 1.32 V)
     - 110 or more
   * - Unit current within 0.1% after power-up (µs)
     - 22.9 to 48.2
     - 22.8 to 45.7, and 175.1 at ss and 1.32 V
     -
   * - Bypass opens (µs)
     - 90.0 to 157.5
     - 102.7 to 175.4
     -
   * - Tile's own supply, IREF not counted (µA)
     - 14.2 to 17.2
     - 14.0 to 17.2
     - 18 or less

The written figures of the droop and the stack margin in this table were
read before the bench's step was cut to 1 ns; the others come from ``signoff
sim signoff/dacarray.toml bias --schematic --at vdd=1.08,1.32`` and the
extracted ones from ``signoff run signoff/dacarray.toml`` (the commit of the
filtered gate line), which read VSWH over periods 18 to 48 after the drivers
start. The bench now reads periods 8 to 26, which costs a third less and read
0.1 mV less droop on the extracted tile at fs and 1.32 V. We did not run
mismatch, other temperatures or the tile inside the extracted array.

After extraction the tile misses three of its aims. The unit error is
+0.21 and +0.27% at sf and 1.08 V and at ss and 1.32 V, against 0.04% on the
written netlist, so most of it comes from the tile's own wiring, as with the
earlier tiles. The droop is 41 to 44 mV against 25 mV at every corner, as
before the filter (31.6 to 49.3 mV), mostly across the resistance of the
tile's VSWH wiring between its sources and the pin where the bench draws the
drivers' edges. Inside the array the drivers draw VSWH along its spine, so the
figure does not yet say how the array sees the tile. The gate line misses
110 dB by about 5 dB (see the noise notes). At ss and 1.32 V VBN sits
0.18 mV above the reference, so the unit current stays 0.09% from its
operating point after the bypass opens, and the settling figure there is the
moment the bypass opened.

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
wiring to the same search. ``array_mc`` and ``array_dc`` therefore leave
the logic out and collapse the nets of what they keep (see Array benches).

With the rings and the VSS mesh drawn, the extraction holds 83,739 resistors,
71,325 of them on VSS. An operating point of the whole extracted array at
tt with the bias tile in place (IREF from a 6 µA source, every other element
bit set, one thread) had not converged after 7 CPU minutes and was stopped.
The current path alone, as ``benches/vss_mesh.py`` keeps it (565 devices and
the 5,576 resistors of their nets but VSS, VSS as one node, no switches and
no logic), solved in 6.3 s at tt without mismatch, and the same path with
its VSS wiring in 298 s. So the wiring of VSS, not the devices, is what
a Monte Carlo run of the trimmed array must keep out of its nonlinear
solution, and the array benches join VSS into one node. ``vss_mesh`` measures
the offsets that this leaves out.
