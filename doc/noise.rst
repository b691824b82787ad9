Noise budget
============

The in-band SNR of the array is the sum, as powers, of four parts: the
modulator's quantization noise, the element mismatch that the scramblers
leave, the device noise of the 72 active units folded into the band by the
return-to-zero switching, and the noise of the gate line, which every unit
sees at once and which therefore scales with the signal. The specification's
SNR row asks for 100 dB, so each part has a target that leaves the sum about
1.5 dB above the row at every corner.

.. list-table:: Parts of the budget (dB against the -1 dBFS signal, 47 Hz to 20 kHz)
   :header-rows: 1
   :widths: 26 12 30 32

   * - Part
     - Target
     - Measured
     - Run
   * - Quantization, ideal modulator
     - 133
     - 133.16 (closed form 133.31)
     - ``benches/snr.py`` on the ideal stream of ``make stream``
       (``tests/test_snr.py``)
   * - Element mismatch after scrambling, worst of 40 samples
     - 112 or more
     - 123.99 (ff) to 124.11 (ss), worst sample at each corner
     - ``snr_mismatch_db`` of ``array_mc`` (the SNR with the sample's currents
       and no device noise), CI run of 35c3e8a
   * - Units, folded
     - 103 or more
     - 99.75 (ss) to 99.79 (ff), mean of the 40 samples at each corner
     - ``units_snr_db`` of ``array_mc``, CI run of 35c3e8a; ``unit_fold`` on
       the extracted cells reads 99.81 to 99.83
   * - Common to every unit (gate line and VCAS)
     - 110 or more
     - 101.10 (ff) to 101.39 (fs), mean at each corner
     - ``gate_snr_db`` of ``array_mc``, CI run of 35c3e8a; the bias bench's
       VBN alone reads 104.37 (ff, 1.08 V) to 105.47 (ss) on the extracted tile
   * - Sum
     - 101.5 or more
     - 97.35 (ff) to 97.53 (fs), every sample of every corner
     - ``snr_db`` of ``array_mc``, CI run of 35c3e8a

``snr_db`` of the array counts both noise parts at every corner, and no
sample reaches the row's 100 dB. The units set the sum, and the common part
takes 2.3 dB more. Both stay on the pending list under
``tanlay:study:noise_budget``, and the row under ``dacarray:spec:snr_yield``.

The unit source
---------------

A unit is an rppd resistor to VSS, a source transistor in weak inversion
above it, and the cascode. The resistor's current noise is 4kT/R, which is
what a transistor would make at gm/Id = 1/(γ V_R), so for the few tens of
millivolts that the headroom leaves, a resistor is quieter per microampere
than any transistor. The source transistor's own noise is cut by
(1 + (gm + gmb) R)², which is about 11 here.

.. list-table:: Unit as drawn
   :header-rows: 1

   * - Device
     - Size
     - Note
   * - Resistor
     - rppd, 1 µm wide, 30 segments of 4.79 µm (29 bends)
     - 46.4 kΩ at res_typ, 41.8 kΩ at res_bcs and 51.0 kΩ at res_wcs, so
       0.070 V at 1.5 µA. The bends keep the tile as wide as the source
   * - Source
     - 80 x 4 µm, thick oxide (``sg13_hv_nmos``), one device of eight 10 µm
       fingers
     - gm/Id 22.4, (gm + gmb) R = 2.1 at tt. Thin oxide (attempt 1 below)
       ran at 29.6 and 2.3, but its gate current rules out a filtered gate
       line (see Gate line)
   * - Cascode
     - 10 x 4 µm
     - gate VCAS
   * - VCAS replica (bias tile)
     - two 4 x 10 µm diodes in series on a copy of the unit resistor, fed
       with Iu
     - VCAS is one resistor drop and one diode VGS above VSS, so it follows
       the resistor corner and the process. The study used one 2.15 x 10 µm
       diode, which gives the same VCAS within 1 mV at tt

The stack was sized with ``benches/unit_stack.py`` (schematic, all five
process corners, the three resistor corners and both supplies) and then
measured on the extracted cells by ``cell_dc`` and ``unit_fold``. The study's
worst figures, with VSWH at its nominal 1.0 V, for the thick-oxide source
(``benches/unit_stack.py --source hv``) and, for comparison, the thin-oxide
source of attempt 1:

.. list-table::
   :header-rows: 1

   * - Figure
     - Thick oxide, worst
     - Thin oxide, worst
     - Where
     - Aim
   * - Source VDS - VDSAT at OUTA = 0.5 V
     - 52.0 mV
     - 53.7 mV
     - ss, res_wcs
     - 50 mV
   * - Cascode VDS - VDSAT at OUTA = 0.5 V
     - 56.0 mV
     - 56.0 mV
     - ss, res_wcs
     - 50 mV
   * - Compliance, 0.5 to 0.7 V
     - 0.0075% (B subcell)
     - 0.042% (B subcell)
     - ff, res_bcs
     - 0.05%
   * - σ of one unit, 200 samples of the kit's mismatch
     - 0.311% (0.322% from the Pelgrom coefficients)
     - 0.217% (0.228%)
     - res_bcs, ff
     - 0.25%
   * - Units SNR, folded
     - 99.70 dB
     - 99.85 dB
     - ss, res_bcs
     - 103 dB

Note that res_wcs is the high-resistance corner of rppd (286 Ω/sq against
260 typical), so it sets the margins, and res_bcs the noise. The signoff
corners leave the resistor typical. The margins need VSWH above about
0.99 V at ss, where the C switch's drop sets the cascode's headroom.

Folding
-------

A subcell reaches an output for half of every period, so its in-band noise is
a quarter of its spectrum near DC plus 2/(πk)² of its spectrum at each odd
harmonic k of 6.144 MHz. ``unit_fold`` runs ``.noise`` of a subcell's output
current on the extracted ``rtz_c`` and ``rtz_b`` with the capacitances kept,
at 15 points from 47 Hz to 30 kHz and at the first five odd harmonics, and
counts the harmonics past the ninth at the ninth's density. VBN and VCAS are
ideal sources there, so only the unit's own devices count.

The short source keeps the degeneration working well into the clock band.
With the thin-oxide source of attempt 1 the density at 6.1, 18.4 and 30.7 MHz
was 1.04, 1.53 and 1.97 times its value at 10 kHz (tt, extracted), and the
folded power 1.04 times the plain in-band power, so folding cost 0.2 dB. The
thick-oxide source folds about as much (1.03 times at tt, extracted). The
probe of the plan (a 40 x 8 µm source on 90 kΩ) rose 1.7, 3.7 and 4.6 times
and lost 1.9 dB to folding.

.. list-table:: ``unit_fold`` on the extracted cells with the thick-oxide source, 1.08 V (``signoff run``)
   :header-rows: 1

   * - Corner
     - Folded noise per unit, C / B (pA)
     - ``units_snr_db``
     - Thin oxide, attempt 1
   * - tt
     - 51.42 / 51.48
     - 99.820
     - 99.976
   * - ss
     - 51.49 / 51.55
     - 99.806
     - 99.958
   * - ff
     - 51.37 / 51.42
     - 99.829
     - 99.986
   * - sf
     - 51.45 / 51.50
     - 99.815
     - 99.969
   * - fs
     - 51.40 / 51.45
     - 99.823
     - 99.980

The weights were checked once by a second method that does not use them.
``benches/unit_fold_check.py`` clocks the written ``rtz_c`` with its own
drivers at tt, injects small tones at k x 6.144 MHz ± f into the tail and
across each device of the unit, and measures how much of each reaches OUTA in
band. These measured transfer ratios take the place of 1/4 and 2/(πk)², and
fold the same static noise densities.

.. code-block:: sh

   PYTHONPATH=. .venv/bin/python benches/unit_fold_check.py --out /tmp/fold/check_new

It read 50.535 pA per unit against 50.479 pA from the weights, a difference
of 0.010 dB (8.4 CPU minutes). Up to the ninth harmonic every injection point
folds within 0.8% of an ideal square wave, the cascode's in-band ratio
excepted (1.7%). A transient with device noise was not used: ngspice has
device noise only in ``.noise``, and fitting trnoise sources to every device's
white and flicker noise would have cost far more than this.

The resistor-noise floor
------------------------

A resistor that drops V_R at Iu has a current noise of 4kT Iu / V_R, and in
a degenerated stack (gm + gmb) R / (1 + (gm + gmb) R) of it reaches the
drain. Only more voltage across the resistor or more current moves this
floor. Our C switch leaves the cascode drain at 0.418 V at ss with OUTA at
0.5 V, both devices need about 0.12 V of VDSAT even in weak inversion, and
each keeps its 50 mV, which leaves about 0.07 V for the resistor. The study's
trade map (``benches/unit_stack.py --set ...``, worst corner each):

.. list-table::
   :header-rows: 1

   * - Iu
     - V_R at res_typ
     - Margin sum at ss, res_wcs (aim 100 mV)
     - Units SNR
     - Cell current of the array
   * - 1.5 µA
     - 0.070 V
     - 109.7 mV
     - 99.85 dB
     - 216 µA
   * - 1.5 µA
     - 0.095 V
     - 81.4 mV
     - 100.55 dB
     - 216 µA
   * - 1.5 µA
     - 0.137 V
     - 35.0 mV
     - 101.41 dB
     - 216 µA
   * - 2.0 µA
     - 0.070 V
     - 93.3 mV
     - 101.09 dB
     - 288 µA
   * - 3.0 µA
     - 0.070 V
     - 65.5 mV
     - 102.80 dB
     - 432 µA

Each 25 mV more across the resistor buys 0.5 to 0.7 dB and costs about
28 mV of margin. More current buys 10 log of the ratio, but the switches then
drop more, and the supply row leaves room for about 1.57 µA a unit. Within
the margins, the supply row and today's switches, 103 dB is out of reach.

The lever that is left is the switch. A C switch of 2 µm (B 8 µm) lifted the
C cascode drain at ss from 0.418 to 0.450 V in a schematic run, and 4 µm to
0.474 V. Handed to the resistor, that headroom is worth about 0.6 to 1.5 dB,
at the cost of switch charge, driver load and the wrong-output charge, which
already misses its aim.

Attempts
--------

Attempt 1 was the unit above with a thin-oxide source: 99.96 dB on the
extracted cells against the 103 dB part, with the gate line at 92.6 dB
dominating the sum. The thick-oxide source that the filtered gate line needs
reads 99.81 to 99.83 dB. The sizing study's own runs (``benches/unit_stack.py``
with ``--set``) are the stepping stones to attempt 1:

.. list-table::
   :header-rows: 1

   * - Run
     - Change
     - Source / cascode margin (mV)
     - Units SNR (dB)
   * - Plan's probe
     - rppd 1 x 350 µm, source 40 x 8 µm, cascode 10 x 2 µm
     - 54.0 / -15.9
     - 100.53 to 100.88
   * - Probe resistor only
     - rppd 1 x 350 µm
     - 52.0 / -15.1
     - 101.38 to 101.87
   * - Shorter cascode
     - rppd 1 x 200 µm, cascode 10 x 2 µm
     - 70.0 / 38.5
     - 100.17 to 100.69
   * - Attempt 1
     - rppd 46 kΩ, source 80 x 4 µm, cascode 10 x 4 µm
     - 53.7 / 56.0
     - 99.85 to 100.33

The next attempts named by the study are the wider switch, and a supply
budget that frees current for the units once the logic is cut to its share
(issue "array_tran and the logic's share of the supply").

Gate line
---------

The reference tiles set the gate voltage of every unit at once, so their
relative current noise multiplies the signal. With four degenerated tiles on
thin oxide it came to about 92 dB, the largest part of the budget. We tried the
two ways of the plan.

Attempt 2 added reference tiles. ``benches/gate_line_tiles.sp`` holds the
four-tile bias tile with its reference tiles drawn as one tile of multiplicity
``tiles`` and IREF scaled with them, and reads the in-band noise of VBN with
the array's 144 stacks on it, times the slope of a unit's current against its
gate. Written netlist, every corner and both supplies (the supply column is
the tile's current from VDD with IREF):

.. list-table:: Attempt 2, more reference tiles
   :header-rows: 1

   * - Tiles
     - IREF (µA)
     - Gate line (dB)
     - Supply with IREF (µA)
   * - 4 (the design before this attempt)
     - 6
     - 91.68 (ss, 1.32 V) to 92.37 (ff, 1.32 V)
     - 22.8 to 27.8
   * - 16
     - 24
     - 95.17 (ss, 1.32 V) to 96.38 (ff, 1.32 V)
     - 40.8 to 45.8
   * - 24
     - 36
     - 95.77 (ss, 1.32 V) to 97.25 (ff, 1.32 V)
     - 52.8 to 57.8

Four times the tiles bought 3.5 dB rather than 6 dB, because the follower,
the PMOS mirror and the VCAS replica add noise of their own, and 30 µA more
supply puts the array further over the supply row. The same tile ran the bias
bench of that time, written netlist, 1.08 V, five corners, with the settling
band narrowed to 0.1%: the unit current settled in 8.9 to 13.4 µs (16 tiles)
and 8.9 to 13.6 µs (24 tiles, both worst at ss), the tile's own supply besides
IREF was 16.8 to 20.9 µA, and the unit error +0.09 to +0.18%. VBN is the
reference's own gate, so there is no DC shift, and the σ of one unit is that
of the thin-oxide source, 0.196 to 0.217%. The loop was not compensated again
for the larger reference, and its IREF-step overshoot rose to 10.2% (16 tiles,
ss) and 13.9% (24 tiles, ff). Attempt 2 was dropped.

Attempt 3 filters the gate line, which is the design now drawn. The unit
source has thick oxide (``sg13_hv_nmos``, 80 x 4 µm), whose gate draws no
current worth counting, so the array's gate line VBN can hang on the
reference through a resistance of tens of GΩ. The pieces are:

.. list-table:: Attempt 3, the filtered gate line
   :header-rows: 1

   * - Part
     - Drawn as
     - Why
   * - Reference
     - four unit tiles, diode-connected at their cascode drain, gate on IREF
     - with the thick-oxide source the gate sits at 0.59 to 0.69 V, high
       enough for the cascode, so the old follower and its zero are gone
   * - Filter
     - ``sg13_hv_pmos`` 10 x 0.45 µm from IREF to VBN, gate and source on IREF
     - 16 to 275 GΩ over the corners (the device alone at 0.65 V), with the
       array's gate capacitance a corner far below 1 Hz
   * - Bypass
     - ``sg13_hv_pmos`` 20 x 0.45 µm across the filter, gate BYG
     - 4 to 20 kΩ while BYG is low (a 10 µm device alone read 9 to 40 kΩ),
       so VBN follows IREF during power-up
   * - Well of both
     - an NWell tied to IREF, in an opening of the array's nBuLay
     - the drains on VBN see no junction bias once the line has settled
   * - Timer
     - a 0.3 x 10 µm PMOS from the mirror into 16 thick-oxide capacitors of
       10 x 10 µm, two inverters to BYG
     - opens the bypass 90 to 158 µs after a 1 µs ramp of VDD and IREF from
       zero (the bias bench on the written tile), after the line settled. It
       counts from the start of the ramp, so VDD and IREF must reach their
       final values well before it flips. A 1 ms ramp fails, because the
       bypass opens during the ramp and the full scale then stays far off for
       as long as the pseudo-resistor takes to settle VBN, and a 1 µs dropout
       fails, because it does not restart the timer (figures in the array
       notes, section Bias tile)
   * - Quiet VCAS feed
     - a third unit leg into a PMOS mirror of 20 x 8 µm devices, each
       degenerated by an rppd of about 0.2 V to VDD, and the VCAS replica as
       two 4 x 10 µm diodes in series
     - see below

Thin oxide must not touch VBN. A 2 x 0.13 µm thin-oxide PMOS as the bypass,
off with its gate at VDD, drew 0.07 to 1.1 pA of gate current from the line
(the device alone, five corners), which the filter turns into tens of millivolts. A
thick-oxide PMOS with its well at VDD leaked 2 to 4 fA from its drain junction
and, with body effect, made the filter 5 to 270 TΩ, a shift of tens to
hundreds of millivolts. Hence the well at IREF.

The filter alone, with the tile's old mirror, read only 93.2 dB at tt. VCAS
carried 61 µV of in-band noise, mostly flicker of the mirror's 10 x 2 µm PMOS,
and each source's drain overlap couples its drain, which follows VCAS, onto
the floating line, 4.9% of it at L = 4 µm. Steps from there, written netlist,
tt and 1.08 V:

.. list-table::
   :header-rows: 1

   * - Step
     - Gate line (dB)
   * - Filter, old mirror
     - 93.2
   * - Source 80 x 8 µm (coupling halved)
     - 98.8
   * - Source 80 x 4 µm, mirror diode and VCAS feed 20 x 8 µm
     - 100.3
   * - VCAS fed from its own degenerated mirror
     - 104.4
   * - and the VCAS replica as two diodes in series
     - 105.3

The 8 µm source was the better line (106.0 dB with the quiet feed) and the
better σ (0.216% against 0.31%), but it made the array 1077.6 x 845.7 µm
against 629.6 x 830.3 µm, with its source margin 44.1 mV at ss and res_wcs,
and the extraction time would have pushed CI past its hour. A 40 x 8 µm
source of the same area kept the width but its margin sum fell to 87.4 mV in
moderate inversion (``benches/unit_stack.py --source hv``). Both were
dropped.

.. list-table:: Attempt 3 as drawn, 27 °C, least and most of the ten runs
   :header-rows: 1

   * - Figure
     - Written netlist
     - Extracted tile
   * - Gate line, in band (dB)
     - 104.57 (ff, 1.08 V) to 105.50 (ss, 1.32 V)
     - 104.37 (ff, 1.08 V) to 105.47 (ss, 1.32 V)
   * - DC shift of VBN against the reference gate (µV)
     - -43.2 (fs, 1.08 V) to +66.0 (ss, 1.08 V)
     - -26.0 (fs, 1.08 V) to +183.3 (ss, 1.32 V)
   * - Unit current within 0.1% after power-up (µs)
     - 22.9 (sf, 1.08 V) to 48.2 (fs, 1.32 V)
     - 22.8 (sf, 1.08 V) to 45.7 (fs, 1.32 V), and 175.1 at ss and 1.32 V (see below)
   * - Bypass opens (µs)
     - 90.0 (ff, 1.08 V) to 157.5 (ss, 1.32 V)
     - 102.7 (ff, 1.08 V) to 175.4 (ss, 1.32 V)
   * - Tile's own supply, IREF not counted (µA)
     - 14.2 (ss, 1.08 V) to 17.2 (ff, 1.32 V)
     - 14.0 (ss, 1.08 V) to 17.2 (ff, 1.32 V)

The written figures come from ``signoff sim signoff/dacarray.toml bias
--schematic --at vdd=1.08,1.32`` and the extracted ones from ``signoff run
signoff/dacarray.toml``. The σ of one unit with the thick-oxide source is
0.273 to 0.311% over the process and resistor corners (200 fixed-seed
samples of the kit's mismatch, ``benches/unit_stack.py --source hv``),
against 0.196 to 0.217% with thin oxide. The row allows 0.5%, and the element
mismatch part of the budget keeps its margin. The source and cascode margins
of that study are 52.0 and 56.0 mV at ss and res_wcs.

The gate line figure was checked once by a second simulation,
``benches/gate_line_check.sp`` (written tile, tt, 1.08 V). It reads the
in-band current noise of a unit on VBN and of a unit on a quiet source at the
same gate voltage, and takes the difference: 104.59 dB, against the bench's
105.27 dB from the line's voltage times the slope.

At ss and 1.32 V the extracted tile holds VBN 0.18 mV above the reference,
0.13% of the unit current. The bypass keeps the line at the reference until
it opens, so the unit current is more than 0.1% from its operating point
until then, and after 250 µs it is 0.09% from it. The rest of the way takes
the filter's time constant of seconds. The shift depends on the supply
(-4.7 µV at ss and 1.08 V), so it comes from a current of a femtoampere or
so into the line that grows with VDD, most likely through the bypass, whose
gate sits at VDD. A narrower bypass is the first thing to try there.

Attempt 3 is kept: it is about 9 dB better on the line than attempt 2 with
24 tiles and draws 36 to 43 µA less. It still misses 110 dB, its best figure
at the worst corner being 104.37 dB (ff, 1.08 V), and the units' folded
noise now sets the sum. Two levers are left on the line: the 8 µm source, if
the array can afford its area, and a quieter VCAS diode.

In the array
------------

``array_mc`` measures both noise parts on the trimmed extracted array in
every Monte Carlo sample (see the array notes for the bench). Its units'
figure agrees with ``unit_fold`` within 0.1 dB, but the part common to every
unit reads 101.1 to 101.4 dB, 3 to 4 dB worse than the bias bench gives for
VBN alone. The common part there is whatever moves OUTA and OUTB alike at
mid-scale, so it holds VCAS and VSWH as well as the gate line. A run at tt
with VCAS held by a noiseless source at its operating point (mismatch seed
1, extraction of b3274ed, the deck of ``array_mc`` with one line added) read
116.4 dB for the common part against 101.4 dB with the drawn VCAS line. So
in the array it is VCAS, not VBN, that sets the common part, and filtering
VCAS is the first lever for the next attempts. The units still set the sum.
