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
   * - Unit source
     - two series segments of 10 x 10
     - one stack per unit tile, gate VBN
   * - Cascode
     - 10 x 2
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

The cell expects three bias voltages from the bias tile, which is not built
yet. The benches make them the way the bias tile will have to:

.. list-table::
   :header-rows: 1

   * - Net
     - Made in the benches by
     - Value at tt
   * - VBN
     - the gate voltage at which four unit tiles with their drains at 0.6 V
       sink 4 Iu (6 µA), found by a DC search
     - 0.293 V
   * - VCAS
     - Iu into a diode-connected source stack of 2.2 µm width, 4.5 times
       the unit's current density, decoupled by 50 pF
     - 0.48 V
   * - VSWH
     - a 1.0 V source
     - 1.0 V

VCAS needs its decoupling. Without it, every 0.1 V step of OUTA kicks VCAS
by about 1.5 mV through the cascodes, and it takes some 200 ns to recover,
which showed up as a slow drift in the held currents of the first bench runs.

Why these sizes
---------------

We started from a source of three 3.4 x 10 µm segments at gm/Id of about 7,
which matches well. Its saturation voltage is the problem. The
model's VDSAT of such a stack is about 0.29 V at ss, and the cascode needs at
least 0.1 V more for itself, so at OUTA = 0.5 V the two cannot both keep
50 mV in hand at ss. We scanned the source width, the number of segments, the
cascode size, VSWH and the density of the VCAS diode in schematic runs at all
five corners. A wider source (10 µm) runs at gm/Id of about 13 and needs only
about 0.2 V, and a 10 x 2 µm cascode in weak inversion needs little more than
0.1 V. With VCAS from a diode at 4.5 times the unit's current density, both
keep more than 50 mV at every corner.

All three devices can't be saturated at 0.5 V. The switch also needs at least
0.1 V of VDSAT in weak inversion, and 0.2 V (source) + 0.15 V (cascode) +
0.15 V (switch) with margins is already more than the 0.5 V there is. Getting
there would take a source at gm/Id of about 20, which needs some four times
the gate area for the same matching. The switch is therefore in triode at
0.5 V, where we budget 0.05 V of drop across it, and saturates towards
0.7 V. Its
row (``cell_switch_margin``) is printed as unmet.

The price of the wider source is matching. With gm/Id = 13 and 200 µm² of
gate, the kit's coefficients give per unit tile

* threshold term: 3.9 mV·µm x 13 / 14.1 µm = 0.36%
* current-factor term: 0.5%·µm / 14.1 µm = 0.035%
* width term: 4 nm / 10 µm / √2 = 0.028%

or 0.36% in all. The four-tile reference adds half of that in quadrature to
each unit's absolute current, which gives 0.40% against the 0.5% limit of
``unit_mismatch``. That is above the 0.35% that we aim for, because a sigma
estimated from 40 samples scatters by about 11%. If the
Monte Carlo runs of the array read too close to the limit, the next step is
two parallel stacks per unit (W/L of 1, 400 µm²), which a first schematic scan
showed to need a VCAS diode of about 7 times the unit's density.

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
