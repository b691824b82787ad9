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
     - 117.68 at an element σ of 0.25%, the nearest row of the study
       table; the unit's own σ of 0.20 to 0.22% gives a B element about
       0.07% and a C element about 0.15%
     - ``python -m model.study mismatch`` (the modulator and mismatch study)
   * - Units, folded
     - 103 or more
     - 99.96 to 99.99 at the five corners, extracted cells
     - ``unit_fold`` in ``signoff run signoff/dacarray.toml``
   * - Gate line, four degenerated reference tiles
     - 110 or more
     - 92.56 at tt, written unit tile, reference in band and unfolded
     - ``benches/unit_noise.sp`` and ``benches/unit_noise.py``
   * - Sum
     - 101.5 or more
     - about 91.8 at tt, set by the gate line
     - the three rows above, added as powers

The units are this note's subject. The gate line belongs to the next piece of
work (a quiet reference or a filtered gate line), and ``snr_db`` of the array
counts neither part until ``array_mc`` exists. Both stay on the pending list
under ``tanlay:study:noise_budget``.

The unit source
---------------

A unit is an rppd resistor to VSS, a source transistor in weak inversion
above it, and the cascode. The resistor's current noise is 4kT/R, which is
what a transistor would make at gm/Id = 1/(γ V_R), so for the few tens of
millivolts that the headroom leaves, a resistor is quieter per microampere
than any transistor. The source transistor's own noise is cut by
(1 + (gm + gmb) R)², which is about 11 here.

.. list-table:: Unit, attempt 1 (the drawn design)
   :header-rows: 1

   * - Device
     - Size
     - Note
   * - Resistor
     - rppd, 1 µm wide, 30 segments of 4.79 µm (29 bends)
     - 46.4 kΩ at res_typ, 41.8 kΩ at res_bcs and 51.0 kΩ at res_wcs, so
       0.070 V at 1.5 µA. The bends keep the tile as wide as the source
   * - Source
     - 80 x 4 µm, one device of eight 10 µm fingers
     - gm/Id 29.6, (gm + gmb) R = 2.3
   * - Cascode
     - 10 x 4 µm
     - gate VCAS
   * - VCAS replica (bias tile)
     - a 2.15 x 10 µm diode on a copy of the unit resistor, fed with Iu
     - VCAS is one resistor drop and one diode VGS above VSS, so it follows
       the resistor corner and the process

The stack was sized with ``benches/unit_stack.py`` (schematic, all five
process corners, the three resistor corners and both supplies) and then
measured on the extracted cells by ``cell_dc`` and ``unit_fold``. The study's
worst figures, with VSWH at its nominal 1.0 V:

.. list-table::
   :header-rows: 1

   * - Figure
     - Worst
     - Where
     - Aim
   * - Source VDS - VDSAT at OUTA = 0.5 V
     - 53.7 mV
     - ss, res_wcs
     - 50 mV
   * - Cascode VDS - VDSAT at OUTA = 0.5 V
     - 56.0 mV
     - ss, res_wcs
     - 50 mV
   * - Compliance, 0.5 to 0.7 V
     - 0.042% (B subcell)
     - ff, res_bcs
     - 0.05%
   * - σ of one unit, 200 samples of the kit's mismatch
     - 0.217% (0.228% from the Pelgrom coefficients)
     - res_bcs, every process corner
     - 0.25%
   * - Units SNR, folded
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

The short source keeps the degeneration working well into the clock band. The
density at 6.1, 18.4 and 30.7 MHz is 1.04, 1.53 and 1.97 times its value at
10 kHz (tt, extracted), and the folded power is 1.04 times the plain in-band
power, so folding costs 0.2 dB. The probe of the plan (a 40 x 8 µm source on
90 kΩ) rose 1.7, 3.7 and 4.6 times and lost 1.9 dB to folding.

.. list-table:: ``unit_fold`` on the extracted cells, 1.08 V (``signoff sim``, per corner)
   :header-rows: 1

   * - Corner
     - Folded noise per unit, C / B (pA)
     - ``units_snr_db``
   * - tt
     - 50.52 / 50.55
     - 99.976
   * - ss
     - 50.61 / 50.66
     - 99.958
   * - ff
     - 50.46 / 50.50
     - 99.986
   * - sf
     - 50.56 / 50.60
     - 99.969
   * - fs
     - 50.49 / 50.53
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

Attempt 1 is the drawn design above: 99.96 dB on the extracted cells against
the 103 dB part, and the gate line at 92.6 dB still dominates the sum. The
sizing study's own runs (``benches/unit_stack.py`` with ``--set``) are the
stepping stones to it:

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

Cost of one Monte Carlo sample
------------------------------

The noise pair of ``array_mc`` was timed on a trimmed copy of an extracted
array (see the array notes). One sample took more than an hour against its
8 s, set by the VSS mesh and the repeated operating points, not by the number
of noise points, so ``array_mc`` needs a smaller netlist before it can count
the noise in ``snr_db``.
