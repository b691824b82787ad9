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
     - 80 x 4, thick oxide, one device of eight 10 µm fingers
     - one per unit tile, gate VBN, gm/Id about 22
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
     - 0.640 V
   * - VCAS
     - Iu into the bias tile's replica, two 4 x 10 µm diodes in series on a
       copy of the unit resistor, decoupled by 50 pF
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
short, wide source (80 x 4 µm) runs at gm/Id of about 22 and keeps the
degeneration working into the clock band, where a longer one loses it to its
own gate capacitance and folds more noise into the band. The source has thick
oxide (``sg13_hv_nmos``), because a thin-oxide gate draws enough current to
stop the bias tile from filtering VBN through tens of GΩ. The noise notes give
the gate line's study. VCAS comes from a
replica of the stack in the bias tile, so it follows the resistor's corner as
well as the process, and the source margin stays within 2 mV of 54 mV over
the five process and three resistor corners.

All three devices can't be saturated at 0.5 V. The switch is in triode at
0.5 V and saturates towards 0.7 V, and its row (``cell_switch_margin``) is
printed as unmet.

Thick oxide costs matching. Its threshold mismatch is 7 mV·µm against
3.9 mV·µm for thin oxide, and the study's Monte Carlo of 200 units with the
kit's MOS and resistor mismatch reads σ = 0.273 to 0.311% of one unit (0.282
to 0.322% from the Pelgrom coefficients), against 0.196 to 0.217% with a
thin-oxide source of the same size. That misses our 0.25% aim and stays well
inside the specification's 0.5%. The reference and the replica are not in
that figure.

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

All figures below are from ``signoff run signoff/dacarray.toml`` on the
extracted cells (``parasitics = "rc"``), five corners, 27 °C, with the
degenerated unit (commit "Unit sized against its folded noise"). The two
supplies read the same to within 0.0001 percentage points, because the stack
sees only VBN, VCAS and VSWH, so one column stands for both.

.. list-table:: Stack headroom at OUTA = 0.5 V (VDS - VDSAT, mV; target 50 or more)
   :header-rows: 1

   * - Corner
     - ``rtz_c`` source and cascode
     - ``rtz_c`` switch
     - ``rtz_b`` source and cascode
     - ``rtz_b`` switch
   * - tt
     - 55.1
     - -97.1
     - 55.4
     - -110.3
   * - ss
     - 53.8
     - -45.7
     - 54.4
     - -65.6
   * - ff
     - 55.4
     - -133.0
     - 55.6
     - -141.2
   * - sf
     - 54.5
     - -72.5
     - 55.0
     - -89.2
   * - fs
     - 55.3
     - -116.1
     - 55.5
     - -126.4

The source sets the stack's figure at every corner. With the replica's VCAS
the cascode keeps 99 mV (``rtz_c``) and 111 mV (``rtz_b``) at tt.

.. list-table:: Compliance, largest subcell current change from 0.5 to 0.7 V (%; target 0.05 or less)
   :header-rows: 1

   * - Corner
     - ``rtz_c``
     - ``rtz_b``
   * - tt
     - 0.021
     - 0.026
   * - ss
     - 0.014
     - 0.016
   * - ff
     - 0.035
     - 0.041
   * - sf
     - 0.017
     - 0.020
   * - fs
     - 0.027
     - 0.033

The subcell currents read 1.498 to 1.500 µA (``rtz_c``) and 5.986 to
5.995 µA (``rtz_b``) in ``cell_tran``, and the stack's gm/Id, read from a
1 mV step of VBN, is 8.65 (ss) to 8.70 (ff), the degenerated source's gm/Id
of about 30 divided by 1 + (gm + gmb) R.

Cascode fault
-------------

``tests/faults/cascode_min_l.patch`` cuts every cascode to 0.13 µm. In a copy
of the project with the patch applied and the cells rebuilt,
``signoff sim`` of ``cell_dc`` on the extracted cells read the following
compliance at both supplies (the headroom figures of that copy mean nothing,
because the replicas keep the 4 µm cascode):

.. list-table:: Compliance with the cascode at 0.13 µm (%; the spec's limit is 0.1)
   :header-rows: 1

   * - Corner
     - ``rtz_c``
     - ``rtz_b``
   * - tt
     - 0.171
     - 0.205
   * - ss
     - 0.213
     - 0.231
   * - ff
     - 0.167
     - 0.196
   * - sf
     - 0.184
     - 0.213
   * - fs
     - 0.169
     - 0.203

The fault fails the 0.1% limit at every corner and both supplies, by at
least 1.67 times, so the degenerated source's own output resistance does not
hide it. Its ``[[fault]]`` entry comes with the array's compliance row.

Switching
---------

``cell_tran`` clocks both cells at 6.144 MHz with a lead-in and the bits 1,
0, 1, 1 and 0, and ``benches/cell_tran.py`` integrates the output currents in
windows that start where subcell 1's DUMP gate falls through half of VSWH
after each rising CLK edge. Windows taken at the CLK pin would count the
clock-to-switch delay (about 1.1 ns at 1.08 V after extraction) as ISI.

.. list-table:: Switching figures on the extracted cells with the degenerated unit (``signoff run signoff/dacarray.toml``)
   :header-rows: 1

   * - Corner, supply
     - ISI C / B (%; target 0.5 or less)
     - Wrong-output charge C / B (%; target 0.1 or less)
     - Latch margin C / B (ns)
     - Lowest cascode drain C / B (V)
   * - tt, 1.08 V
     - 0.185 / 0.107
     - 0.129 / 0.131
     - 0.86 / 0.88
     - 0.471 / 0.492
   * - tt, 1.32 V
     - 0.281 / 0.201
     - 0.129 / 0.162
     - 0.60 / 0.62
     - 0.470 / 0.492
   * - ss, 1.08 V
     - 0.146 / 0.062
     - 0.126 / 0.113
     - 1.00 / 1.02
     - 0.423 / 0.446
   * - ss, 1.32 V
     - 0.278 / 0.183
     - 0.127 / 0.161
     - 0.67 / 0.69
     - 0.420 / 0.447
   * - ff, 1.08 V
     - 0.215 / 0.147
     - 0.132 / 0.145
     - 0.75 / 0.76
     - 0.517 / 0.533
   * - ff, 1.32 V
     - 0.286 / 0.216
     - 0.129 / 0.162
     - 0.54 / 0.56
     - 0.501 / 0.518
   * - sf, 1.08 V
     - 0.166 / 0.096
     - 0.119 / 0.118
     - 0.88 / 0.89
     - 0.448 / 0.470
   * - sf, 1.32 V
     - 0.271 / 0.188
     - 0.115 / 0.162
     - 0.62 / 0.64
     - 0.447 / 0.471
   * - fs, 1.08 V
     - 0.207 / 0.121
     - 0.135 / 0.143
     - 0.85 / 0.87
     - 0.494 / 0.513
   * - fs, 1.32 V
     - 0.285 / 0.215
     - 0.139 / 0.158
     - 0.59 / 0.61
     - 0.493 / 0.513

ISI compares period 3 (a 1 after a 0) with period 4 (a 1 after a 1). The
latch margin is the least time from a subcell's DUMP gate rising to its latch
output moving, over every bit change. With the clock-delay stage at 0.5 µm it
read 0.14 to 0.39 ns, so we lengthened that stage to 2 µm, which gives at
least 0.54 ns at every corner and supply.

The wrong-output charge misses its target at every corner, at 0.113 to
0.162%. It is the charge into the output that the bit does not select, read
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
``rtz_c`` netlist whose subcells never return to DUMP read 32.1% with the old
unit (schematic netlist, tt, 1.08 V, the deck that the test builds). With the
degenerated unit the test still passes, and the figure was not written down. The test asks for more
than 1%. Note that this variant's ISI comes mostly from its latch timing,
because subcell 1 then follows its latch, which changes half a period into
the window, so the figure says that the measurement sees a previous-bit
dependence, not how large an ordinary non-return-to-zero cell's would be.

The DC and transient benches agree on the current. At tt and 1.08 V, with
the degenerated unit, the mean OUTA current over a bit-1 period is
1.49877 µA (``rtz_c``) and 5.9895 µA (``rtz_b``), against 1.49708 and 5.9845 µA
from ``cell_dc`` (the mean of the two subcells), so the transient reads
0.11% and 0.08% higher. That is about one switch-gate edge of feedthrough,
and far from a factor of 2 or a swapped output.

Run times
---------

On this machine (8 cores, shared with other simulations), one ``cell_dc``
run takes 35 to 60 s, one ``cell_tran`` run about 30 s and one ``unit_fold``
run 35 to 60 s after extraction. The whole ``signoff run
signoff/dacarray.toml`` with the degenerated unit took about 28 minutes of
wall time, most of it the extraction of ``dacarray`` (1,328 s).

CI on two cores
---------------

CI runs ``.ci/run`` on a clean clone with an empty HOME. The run of 86a5cf3,
pinned to two cores (``taskset -c 2,3``, with another CI run on two other
cores for most of it), ended green in 2,798 s, under the 50-minute alarm.
The unit tests (973, 558 s) run beside ``signoff``, whose groups and benches
took the times below. Bench times are the span of each run folder's files,
so they include any wait for the second core.

.. list-table::
   :header-rows: 1

   * - Step
     - Runs
     - Seconds
   * - DRC, LVS and RC extraction of four cells
     - 12
     - 270, 238 and 770
   * - ``array_mc``
     - 200
     - 3 to 8 a run, 1,183 in all (5.68 s a sample inside the script,
       3.66 to 8.04 s)
   * - ``array_dc``
     - 10
     - 3 to 5 a run, 47 in all
   * - ``cell_tran`` (tt)
     - 2
     - 71 to 72 a run, 144 in all
   * - ``vss_mesh`` (tt)
     - 1
     - 31
   * - ``bias`` (tt, 1.08 V)
     - 1
     - 288
   * - Benches together, on two cores
     - 214
     - 1,763 as ``signoff`` counts the group, 988 from the first run's start
       to the last run's end
   * - Faults (cascode, bias short, throwaway via, ring, swapper in Icarus)
     - 5
     - 851, of which the cascode fault 848 (a second extraction of the array
       and ten runs of ``array_dc``) beside the four others

The run of 7e66fcf, before the cascode fault and the ``bias`` run were
moved forward, took 3,515 s: both ran last in their group with the second
core idle, and ``vss_mesh`` ran at five corners (40.5 to 40.9 µV). The bias
bench's rows now come before the cell benches' rows, so that its one run
starts beside them. The stuck swapper's fault on ``snr_yield`` would add
another 200 samples of ``array_mc`` (about ten minutes), and it runs only
with ``--release`` until that row is met.

The test of the -1 dBFS Verilog stream through ``benches/snr.py`` adds about
23 s to the unit tests, nearly all of it Icarus writing 266,240 clocks.
