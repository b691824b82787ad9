Cell design
===========

A DAC cell (``RtzCell``) contains two equal subcells. Each subcell is a unit
current source under a cascode, followed by three switches that steer its
current to OUTA, OUTB or the throwaway node DUMP. Subcell 1 steers while CLK
is high and subcell 2 while CLK is low, each from a latch that holds the bit
for its whole working half period, and each returns to DUMP for the other
half. ``rtz_c`` has one unit tile per subcell (1.5 µA), ``rtz_b`` four
(6 µA). This page gives the sizes we chose, why, and what the cell benches
read on the extracted cells.

Sizes
-----

.. list-table::
   :header-rows: 1

   * - Device
     - Size (W x L, µm)
     - Note
   * - Unit resistor
     - rppd, 1 wide, 30 segments of 4.79 (29 bends)
     - 46.4 kΩ at res_typ, from VSS to the source's source (DEG)
   * - Unit source
     - 80 x 4, one device of eight 10 µm fingers
     - one per unit tile, gate VBN, gm/Id about 29.6
   * - Cascode
     - 10 x 4
     - one per unit tile, gate VCAS
   * - Switches, ``rtz_c``
     - 1 x 0.13
     - three per subcell, gates from the drivers at VSWH
   * - Switches, ``rtz_b``
     - 4 x 0.13
     - four times the C switch, for four times the current
   * - Logic and latches
     - NMOS 0.5 x 0.13, PMOS 1 x 0.13
     - the second of the four clock-delay stages is 2 µm long
   * - Switch drivers
     - NMOS 0.5, PMOS 1 (``rtz_c``); NMOS 1, PMOS 2 (``rtz_b``), L 0.13
     - inverters that run from VSWH

The cell expects three bias voltages from the bias tile. The cell benches
make them the way the bias tile does, from ``benches/bias_standin.sp``:

.. list-table::
   :header-rows: 1

   * - Net
     - Made in the benches by
     - Value at tt
   * - VBN
     - the gate voltage at which four unit tiles with their drains at 0.6 V
       sink 4 Iu (6 µA), found by a DC search
     - 0.212 V
   * - VCAS
     - Iu into the bias tile's replica, a 2.15 x 10 µm diode on a copy of
       the unit resistor, decoupled by 50 pF
     - 0.475 V
   * - VSWH
     - a 1.0 V source
     - 1.0 V

VCAS needs its decoupling. Without it, every 0.1 V step of OUTA kicks VCAS
by about 1.5 mV through the cascodes, and it takes some 200 ns to recover,
which showed up as a slow drift in the held currents of the first bench runs.

Why these sizes
---------------

The unit is sized for noise per microampere. Device noise counts in the SNR
row, and the supply row caps the current, so the unit is degenerated: a
resistor's noise current is 4kT/R, which at the 70 mV that the headroom
leaves is lower than any transistor's at the same current, and the source's
own noise is divided by (1 + (gm + gmb) R)², about 11. The noise budget notes
give the study, its trade map and the noise figures.

The headroom sets the rest. At OUTA = 0.5 V and ss, the C switch leaves the
cascode drain at 0.418 V, both devices need about 0.12 V of VDSAT even in weak
inversion, and each keeps 50 mV, so about 0.07 V is left for the resistor. A
short, wide source (80 x 4 µm) runs at gm/Id of about 30 and keeps the
degeneration working into the clock band, where a longer one loses it to its
own gate capacitance and folds more noise into the band. VCAS comes from a
replica of the stack in the bias tile, so it follows the resistor's corner as
well as the process, and the source margin stays within 2 mV of 54 mV over
the five process and three resistor corners.

All three devices can't be saturated at 0.5 V. The switch is in triode at
0.5 V and saturates towards 0.7 V, and its row (``cell_switch_margin``) is
printed as unmet.

Matching comes out better than with the old series stack. The study's Monte
Carlo of 200 units with the kit's MOS and resistor mismatch reads σ = 0.196
to 0.217% of one unit (0.206 to 0.228% from the Pelgrom coefficients),
against the 0.36% estimated for the old 10 x 20 µm stack, and under the 0.25% aim. The
reference and the replica are not in that figure.

Bench readings
--------------

``cell_dc`` walks the latches in a slow transient: both latches are set to 1
through ``.ic``, subcell 1 is read while CLK is high and subcell 2 after CLK
falls, each at OUTA = 0.5, 0.6 and 0.7 V with every level held 200 ns. The
tolerances (``reltol`` 1e-5, Gear integration) make the held values as exact
as a DC solution, and ``benches/cell_dc.py`` refuses a current that moves by
more than 0.002% in its last 100 ns, or a latch that does not hold its 1.
Headroom is VDS minus the model's VDSAT of the first tile's devices, read from
replica devices that copy their terminal voltages. A DC sweep that walks CLK
was tried first and given up: the cross-coupled phase generator folds at each
clock edge, and ngspice then restarts from a fresh operating point with
arbitrary latch states. The array benches will meet the same problem.

All figures below are from ``signoff sim signoff/dacarray.toml cell_dc`` on the
extracted cells (``parasitics = "rc"``), five corners, 27 °C. The two supplies
read the same to within 0.0001 percentage points, because the stack sees only
VBN, VCAS and VSWH, so one column stands for both.

.. list-table:: Stack headroom at OUTA = 0.5 V (VDS - VDSAT, mV; target 50 or more)
   :header-rows: 1

   * - Corner
     - ``rtz_c`` source and cascode
     - ``rtz_c`` switch
     - ``rtz_b`` source and cascode
     - ``rtz_b`` switch
   * - tt
     - 68.9
     - -97.1
     - 69.3
     - -110.3
   * - ss
     - 56.2
     - -45.7
     - 64.1
     - -65.6
   * - ff
     - 72.7
     - -133.0
     - 72.9
     - -141.3
   * - sf
     - 66.2
     - -72.5
     - 66.8
     - -89.3
   * - fs
     - 70.9
     - -116.1
     - 71.1
     - -126.4

.. list-table:: Compliance, largest subcell current change from 0.5 to 0.7 V (%; target 0.05 or less)
   :header-rows: 1

   * - Corner
     - ``rtz_c``
     - ``rtz_b``
   * - tt
     - 0.020
     - 0.025
   * - ss
     - 0.013
     - 0.015
   * - ff
     - 0.034
     - 0.041
   * - sf
     - 0.016
     - 0.019
   * - fs
     - 0.026
     - 0.033

The subcell currents read 1.4966 to 1.4975 µA (``rtz_c``) and 5.984 to
5.987 µA (``rtz_b``) against 1.5 and 6 µA, and gm/Id of the stack reads 12.8
(ss) to 13.1 (ff).

Cascode fault
-------------

``tests/faults/cascode_min_l.patch`` cuts every cascode to 0.13 µm. In a copy
of the project with the patch applied and the cells rebuilt, ``cell_dc`` read
the following compliance (the headroom figures of that copy mean nothing,
because the replicas keep the 2 µm cascode):

.. list-table:: Compliance with the cascode at 0.13 µm (%; the spec's limit is 0.1)
   :header-rows: 1

   * - Corner
     - ``rtz_c``
     - ``rtz_b``
   * - tt
     - 0.210
     - 0.252
   * - ss
     - 0.252
     - 0.276
   * - ff
     - 0.187
     - 0.218
   * - sf
     - 0.227
     - 0.264
   * - fs
     - 0.200
     - 0.240

The fault fails the 0.1% limit at every corner, by at least 1.8 times. Its
``[[fault]]`` entry comes with the array's compliance row.

Switching
---------

``cell_tran`` clocks both cells at 6.144 MHz with a lead-in and the bits 1,
0, 1, 1 and 0, and ``benches/cell_tran.py`` integrates the output currents in
windows that start where subcell 1's DUMP gate falls through half of VSWH
after each rising CLK edge. Windows taken at the CLK pin would count the
clock-to-switch delay (about 1.1 ns at 1.08 V after extraction) as ISI.

.. list-table:: Switching figures on the extracted cells (``signoff run signoff/dacarray.toml``)
   :header-rows: 1

   * - Corner, supply
     - ISI C / B (%; target 0.5 or less)
     - Wrong-output charge C / B (%; target 0.1 or less)
     - Latch margin C / B (ns)
     - Lowest cascode drain C / B (V)
   * - tt, 1.08 V
     - 0.164 / 0.116
     - 0.131 / 0.135
     - 0.86 / 0.88
     - 0.468 / 0.489
   * - tt, 1.32 V
     - 0.263 / 0.203
     - 0.134 / 0.162
     - 0.60 / 0.62
     - 0.467 / 0.487
   * - ss, 1.08 V
     - 0.114 / 0.072
     - 0.128 / 0.118
     - 1.00 / 1.02
     - 0.419 / 0.442
   * - ss, 1.32 V
     - 0.249 / 0.186
     - 0.134 / 0.161
     - 0.67 / 0.69
     - 0.417 / 0.445
   * - ff, 1.08 V
     - 0.206 / 0.153
     - 0.134 / 0.148
     - 0.75 / 0.76
     - 0.515 / 0.529
   * - ff, 1.32 V
     - 0.277 / 0.218
     - 0.132 / 0.162
     - 0.54 / 0.56
     - 0.499 / 0.516
   * - sf, 1.08 V
     - 0.148 / 0.104
     - 0.122 / 0.123
     - 0.88 / 0.89
     - 0.445 / 0.467
   * - sf, 1.32 V
     - 0.251 / 0.190
     - 0.124 / 0.162
     - 0.62 / 0.63
     - 0.444 / 0.469
   * - fs, 1.08 V
     - 0.184 / 0.129
     - 0.136 / 0.147
     - 0.85 / 0.87
     - 0.491 / 0.510
   * - fs, 1.32 V
     - 0.270 / 0.216
     - 0.141 / 0.158
     - 0.59 / 0.61
     - 0.489 / 0.511

ISI compares period 3 (a 1 after a 0) with period 4 (a 1 after a 1). The
latch margin is the least time from a subcell's DUMP gate rising to its latch
output moving, over every bit change. With the clock-delay stage at 0.5 µm it
read 0.14 to 0.39 ns, so we lengthened that stage to 2 µm, which gives at
least 0.54 ns at every corner and supply.

The wrong-output charge misses its target at every corner, at 0.118 to
0.168%. It is the charge into the output that the bit does not select, read
in the isolated bits of the pattern (0 1 0 and 1 0 1), as a share of a
bit-1 period's charge (244 fC for ``rtz_c``). Most of it is feedthrough from
the switch gates: a gate edge of the C switch couples about 0.37 fC into its
output, which is 0.15% of the period's charge, and the window edge falls
within a gate delay of the edges of both subcells. The falling gate of the
outgoing subcell and the rising gate of the incoming one nearly cancel over
two windows, but not inside one, so the figure is an upper bound on the
charge that the tail current steers wrongly. Shrinking it needs a cell
change: dummy switches driven in antiphase to cancel the feedthrough, or a
smaller gate swing. We leave that to the array work, where the glitch figure
of the specification measures the same charge.

Cross-checks
------------

``tests/test_cell_tran.py`` runs ``benches/cell_tran.py`` on two decks of its
own. An ideal cell whose switches follow CLK by 1 ns reads 0.000% ISI (windows
at the CLK pin would read 0.61% on the same data), and a copy of the
``rtz_c`` netlist whose subcells never return to DUMP reads 32.1% (schematic
netlist, tt, 1.08 V, the deck that the test builds). The test asks for more
than 1%. Note that this variant's ISI comes mostly from its latch timing,
because subcell 1 then follows its latch, which changes half a period into
the window, so the figure says that the measurement sees a previous-bit
dependence, not how large an ordinary non-return-to-zero cell's would be.

The DC and transient benches agree on the current. At tt and 1.08 V the mean
OUTA current over a bit-1 period is 1.49899 µA (``rtz_c``) and 5.99186 µA
(``rtz_b``), against 1.49726 and 5.98618 µA from ``cell_dc`` (the mean of the
two subcells), so the transient reads 0.12% and 0.09% higher. That is about
one switch-gate edge of feedthrough, and far from a factor of 2 or a swapped
output.

Run times
---------

On this machine (8 cores), one ``cell_dc`` run takes 35 to 60 s and one
``cell_tran`` run about 30 s, depending on the load. The whole
``signoff run signoff/dacarray.toml`` took 119 s of wall time and 12.2 CPU
minutes, of which the 20 bench runs are 105 s of wall time.
