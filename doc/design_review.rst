Design review
=============

This table keeps the ten findings of *Design review of the plan*, and the
section after it the four findings on the plan's Revision 2. The plan was
fixed for each finding before the work that it concerns started, and no
requirement was eased on the way. The status column says which findings a
test or run covers today and which are still open.

Today the dual return-to-zero cells ``rtz_c`` and ``rtz_b``, the bias tile
and the array ``dacarray`` are drawn with the degenerated unit and signed off
in DRC, LVS and extraction by ``signoff``, the cells have benches of their
own, the digital side writes its element stream, and ``array_mc`` and
``array_dc`` measure the array after extraction. What needs ``array_tran``
is still open.

.. list-table::
   :header-rows: 1
   :widths: 3 22 6 22 20 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - The kit's latch-up rules ask for a ptap within 20 µm of every N+ active
       (LU.b) and an ntap within 20 µm of every P+ active (LU.a). With the
       isolated p-well tied only by its ring, tiles 90 µm away from the ring
       and each cell on its own would fail DRC on a clean build.
     - high
     - Every unit tile, dummy tile and latch strip carries its own tap strips.
       They are placed symmetrically, so no centroid moves.
     - ``signoff`` DRC on ``rtz_c``, ``rtz_b`` and ``dacarray``
     - Covered. ``signoff`` DRC on ``rtz_c``, ``rtz_b`` and ``dacarray``
       checks LU.b, and all three pass it, the array with its isolated p-well
       inside the NWell ring over nBuLay. The kit deck that it runs has no
       LU.a, so our own check (``make latchup``) finds every P+ active in
       NWell farther than 20 µm from an NWell tie, and all three pass it.
       It grows the ties by a 32-sided polygon inside a 20 µm circle, which
       reaches 19.90 to 20 µm in every direction, and it fails a layout with
       no Activ, NWell or pSD.
   * - 2
     - On the plan's own figures CI needed 64.5 minutes on two cores. The
       per-run times came from a netlist smaller than the array, and the
       swapper fault repeated all 200 Monte Carlo runs.
     - high
     - ``array_mc`` is kept lean (a walk of 48 steps), compliance and gain are
       measured in the 10 plain runs only, and the transient lasts five
       periods. Every run has a time budget, the measured bench times are
       recorded, and CI logs its wall time.
     - The CI wall-time log, and bench timings on the extracted array at ss
     - Partly covered. CI prints its wall time on every run, and the design
       notes keep each bench's time. ``array_mc`` and ``array_dc`` run on a
       trimmed, collapsed copy of the extracted array (see the array notes),
       compliance and gain in the 10 plain runs only. ``array_tran`` is
       open.
   * - 3
     - A 1 kHz tone makes 10.67 cycles in 2^16 clocks and is not coherent. An
       ideal modulator then reads 43.5 dB through a Hann window, and no sample
       can pass ``snr_yield``.
     - high
     - The tone makes exactly 43 cycles in 2^18 clocks, after 4,096 clocks of
       settling. The record is weighted with a periodic Hann window, and the
       noise is taken from bins 2 to 853.
     - The SNR script against the closed-form 133.3 dB of an ideal modulator,
       within 1 dB
     - Covered. In ``tests/test_snr.py``,
       ``test_verilog_stream_meets_closed_form`` writes the -1 dBFS stream
       with Icarus as ``make stream`` does and runs ``benches/snr.py`` on it
       with the ideal currents of ``tests/cases/snr_currents.txt`` (6 µA in
       every B subcell, 1.5 µA in every C subcell). It read 133.16 dB, 0.15 dB
       under the closed form of 133.31 dB.
       ``test_ideal_modulator_meets_closed_form`` holds the model's own
       stream to the same 1 dB, and
       ``test_sine_fit_agrees_with_the_signal_bins`` finds a sine fit within
       0.1 dB of the signal power.
   * - 4
     - A stuck swapper was not certain to fail ``snr_yield``. In three
       independent models a stuck swapper in scrambler C still let 37 to 40 of
       40 samples pass, and one in scrambler B let 30 to 40 of 40 pass when
       harmonics were not counted as noise.
     - high
     - The SNR counts every in-band bin except the tone, harmonics included.
       The fault sits in a last-stage swapper of scrambler B and is planted
       only after the model shows fewer than 36 of 40 samples passing. A
       scrambler C case, if one is written, is kept as a listed miss.
     - The ``[[fault]]`` entry for ``spec:snr_yield``, and the model run that
       comes before it
     - Partly covered. The patches ``swapper_stuck_b`` and
       ``swapper_stuck_c`` exist and the Icarus comparison catches both.
       At 0.3% unit mismatch the model leaves 11 of 40 samples passing with
       the B swapper stuck and 39 of 40 with the C swapper stuck, which the
       yield row misses (``python -m model.study stuck``). The B case cannot
       fail ``snr_yield`` yet, because device noise already keeps every
       sample of the clean design under 100 dB. So in CI its ``[[fault]]``
       (``swapper_stuck_b``) is caught by the Icarus comparison with the
       model (``make rtl-check``), and its entry on ``spec:snr_yield``
       (``swapper_stuck_b_snr``) runs with ``--release``, which needs the row
       met first. The C case is a listed miss.
   * - 5
     - With the switch gates driven to VDD, the switch stays in triode at
       1.32 V and the cascode drain tracks OUTA. A schematic check put the
       current change at 0.10 to 0.11% at every corner, and a second one with
       the series-stack source at 0.075 to 0.086%, against a limit of 0.1%.
     - high
     - The switch gates are driven from a rail VSWH of about 1.0 V, made from
       IREF in the bias tile, so the output impedance no longer depends on
       VDD.
     - Compliance at 1.32 V in ``array_dc``, and the cascode fault checked
       again on the final cell
     - Covered. ``array_dc`` reads at most 0.0031% on the trimmed
       extracted array at every corner and at 1.32 V as well as 1.08 V, with
       the drivers' VSWH load that it computes from the extraction drawn
       from the bias tile. The planted cascode of 0.13 µm
       (``cascode_min_l``) is caught: under it ``array_dc`` reads 0.060 to
       0.260% (ss, 1.08 V), over the limit in 6 of its 10 runs (the fault
       run inside the CI run of 35c3e8a).
   * - 6
     - The unit source was 17 to 34 µm long, while the kit's model and PCells
       hold only up to 10 µm. The mismatch budget also left out the kit's
       4 nm width error per device, which is 0.12% at W = 3.4 µm.
     - medium
     - The source is drawn and netlisted as a series stack of segments no
       longer than 10 µm. The budget includes the width term and comes to
       about 0.31% with the reference branch.
     - A unit test that no netlist writer emits L or W over 10 µm, and
       ``unit_mismatch``
     - Covered. The size limit is covered by the netlist-writer tests, and
       ``unit_mismatch`` reads 0.341 to 0.345% over the 40 samples of
       ``array_mc`` at each corner, against 0.5%.
   * - 7
     - L2 opens on the same rising edge that sends subcell 2 to DUMP. When the
       bit changes, the new value steers subcell 2 to OUTA until the DUMP
       switch takes the current, so the charge depends on the previous bit.
       L1 has the same race on the falling edge.
     - medium
     - Each latch is clocked by a copy of CLK that is delayed until its
       subcell's DUMP switch has turned on.
     - The wrong-output charge printed by ``array_tran`` at ss and ff, and the
       ``isi`` row
     - Covered for the cells, open for the array. Each latch is clocked from
       the cell's own delay chain, and ``cell_tran`` reads at least 0.54 ns
       from a DUMP gate rising to its latch moving, at every corner and both
       supplies. The ``isi`` row of the array is open.
   * - 8
     - Charge windows that start at the CLK pin count the clock-to-switch
       delay d as intersymbol interference (isi = d / T). A perfect cell with
       d = 1 ns would read 0.6%.
     - medium
     - The windows start at the switching edge measured at the switch gates
       in the same run.
     - ``array_tran`` reading 0% on an ideal cell delayed by 1 ns, and well
       above the limit on a non-return-to-zero variant
     - Covered for the cell bench. ``benches/cell_tran.py`` starts its windows
       at the DUMP gates, and ``tests/test_cell_tran.py`` reads 0% on an ideal
       cell delayed by 1 ns (0.61% with windows at CLK) and 32% on a
       non-return-to-zero copy of ``rtz_c``. ``array_tran`` is open.
   * - 9
     - A B subcell sends 6 µA through a switch sized for a C subcell. The
       0.20 V drop takes the cascode drain below the source's drain at an
       output of 0.5 V and the ss corner, and the B cell falls out of
       saturation.
     - medium
     - B switches are four times as wide as C switches. The stack is checked
       per segment with the on-chip VCAS at ss and ff and at both supplies.
     - Compliance of the B cell in ``array_dc`` at ss
     - Covered. The B switches are four times as wide, and ``cell_dc``
       reads at least 56 mV of VDS above VDSAT for the source and the cascode
       at ss, at both supplies, with VCAS from the bias stand-in. ``array_dc``
       reads a B cell compliance of 0.0030% at 1.08 V and 0.0031% at 1.32 V at ss. The switch itself is in
       triode at 0.5 V by design.
   * - 10
     - The measured subcell always takes its bit from a latch that is holding.
       A second ``.dc`` starts from fresh junction voltages and leaves the
       latches in arbitrary states, and a signed isi below zero would slip
       under the row's single maximum.
     - medium
     - Each DC bench is one continuation, with OUTA stepped by the same
       source. At every measured step the latch outputs and the range of the
       OUTA current are checked, and a wrong value voids the run. ``isi`` is
       printed as a magnitude.
     - Tests of the benches' checks on a log with a wrong latch state, and
       ``array_dc`` itself
     - Covered. A DC sweep that walks CLK loses the latch states, because
       the phase generator folds at each edge, so ``cell_dc`` walks the
       latches in a slow transient from states set by ``.ic``. Its post
       script voids a run when a latch does not hold its 1 or a current has
       not settled (``tests/test_cell_dc.py``). The array benches keep no
       latches: the trimmer ties each switch gate by the pattern, and
       ``array_mc`` voids a run when a subcell's current is more than 20%
       from its weight (``tests/test_trimmer.py``). ``array_dc`` steps OUTA
       in one continuation.

Findings on Revision 2
----------------------

*Design review of the plan*, section Revision 2, holds four findings on the
plan's Revision 2 (noise, supply current and the cost of the extracted array).
The plan was fixed for each, and no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 3 22 6 22 20 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 11
     - A subcell is on an output for half of every period, so noise near the
       odd harmonics of 6.144 MHz folds into the band with weight 2/(πk)².
       The plan's degenerated probe was not white there, so an in-band
       ``.noise`` alone would have read up to 1.9 dB high.
     - high
     - The units' noise is simulated in band and at the odd harmonics up to
       the ninth with the capacitances kept, and weighted 1/4 near DC and
       2/(πk)² at harmonic k. The unit is sized against the folded figure,
       and one independent run checks the weights.
     - ``unit_fold`` at every corner, ``benches/unit_fold_check.py`` once,
       and the noise pair of ``array_mc``
     - Covered for the units. ``unit_fold`` reads 99.81 to 99.83 dB on the
       extracted cells with the thick-oxide source (99.96 to 99.99 dB with
       thin oxide) against our 103 dB aim (a stretch row, unmet and listed),
       and the drawn unit folds only about 0.2 dB because its short source
       keeps the degeneration working up to 30 MHz. The tone-transfer
       check agrees with the weights within 0.010 dB. The noise pair of
       ``array_mc`` counts the units and the common part in ``snr_db`` at
       every corner, and its units' figure agrees with ``unit_fold``
       within 0.03 dB.
   * - 12
     - ``array_dc`` was to draw the drivers' VSWH current as ``array_tran``
       measures it, but ``signoff`` runs every bench on its own, in no fixed
       order, so ``array_dc`` would have failed on every clean run and the
       cascode fault could not be shown as caught.
     - high
     - No bench reads another bench's output. ``array_dc`` works out the VSWH
       load from the extracted capacitances itself, and the result is
       compared once with ``array_tran``'s measured current at tt.
     - ``array_dc`` at every corner, the cascode fault, the one-time
       comparison
     - Covered, but for the comparison with ``array_tran``. ``array_dc``
       computes the load from the extracted capacitances itself, and the
       same calculation on the extracted ``rtz_b`` and ``rtz_c`` reads 3.5%
       and 2.7% above a transient of those cells. No bench reads another's
       output.
   * - 13
     - The logic's supply budget was set against a current measured at
       1.08 V, but switching charge grows with the supply, so the same logic
       would draw about 93 µA at 1.32 V and the total would miss 300 µA.
     - high
     - The logic's budget is set at 1.32 V and the worst corner (50 µA), and
       the bias branches are budgeted from their measured 21 µA plus IREF.
     - ``array_tran``'s ``supply_ua`` at every corner and both supplies
     - Open. ``array_tran`` is not written, and the built array already
       misses the row at tt and 1.08 V, because after extraction its logic
       draws more than its share. The row counts every current into the
       array: VDD, IREF, OUTA, OUTB and DUMP.
   * - 14
     - The CI table divided every minute by two cores, though the build and
       unit tests run on one, gave the faults no time, and took the trimmed
       sample's time from the old unit without the noise pair.
     - medium
     - The table counts the serial steps and every fault, the source is one
       device with fingers, and one sample of the new unit is timed with the
       noise pair before the unit's device count is fixed.
     - The per-sample time recorded with the unit, and CI's printed wall
       time
     - Covered. CI prints its wall time, and a sample of ``array_mc`` takes
       5.68 s on average on one core with the noise pair (3.66 to 8.04 s,
       CI run of 86a5cf3). Magic extracts each finger
       of the source as a device of its own, so the trimmer merges them.

Cases from a second review
--------------------------

A second reading of the plan raised three more cases. We checked two of them
with short schematic runs at tt and 27 °C: one unit tile for the noise, and
one ``rtz_c`` and one ``rtz_b`` for the load on VSWH. The third belongs to the
bias tile, which is not built yet. Both decks include the netlists and the
kit's ``.spiceinit`` (set to one solver thread) that
``benches/write_netlists.py`` writes into ``build/benches``. Every figure below
comes from these commands, run in this order from the repository root:

.. code-block:: sh

   PYTHONPATH=. .venv/bin/python benches/write_netlists.py
   (cd build/benches && ngspice -b ../../benches/unit_noise.sp)
   .venv/bin/python benches/unit_noise.py
   (cd build/benches && ngspice -b ../../benches/cell_vswh_load.sp)

.. list-table::
   :header-rows: 1
   :widths: 24 16 38 22

   * - Case
     - Run
     - Figure
     - Verdict
   * - 1. ``benches/snr.py`` weights the element bits with DC currents, so
       the noise of the current sources never reaches ``snr_db``. The
       estimate, without flicker noise, was 103 dB for 72 active units,
       96 dB for the reference noise that multiplies the signal, and 95 dB
       for both.
     - ``unit_noise.sp``, then ``unit_noise.py``
     - One unit tile of the current sizes (two 10 x 10 µm segments under a
       10 x 2 µm cascode) at 1.5 µA (VBN = 0.293 V from a ``.dc`` search,
       VCAS = 0.48 V, drain at 0.6 V) has gm/Id = 12.9 V⁻¹ for the stack, as
       ``cell_dc`` reads on the extracted cells. Its output noise is
       0.85 pA/√Hz at 1 kHz, 0.52 pA/√Hz at 10 kHz and 88.9 pA rms from
       20 Hz to 20 kHz. Against the -1 dBFS signal of 59.6 µA rms, 72
       independent units give 98.0 dB, a four-tile reference (2.96e-5 rms
       of its current) gives 90.6 dB, and the two together give 89.8 dB.
       The first sizes (three 3.4 x 10 µm segments, gm/Id = 7.0) gave
       100.0, 92.6 and 91.9 dB.
     - Holds, and the wider unit makes it worse. Flicker noise and the
       higher gm/Id take about 5 dB off each estimate, and the
       current-source noise alone keeps the in-band SNR 10 dB short of the
       100 dB that ``snr_yield`` counts. It stays open on the pending list
       with the SNR rows.
   * - 2. The bias tile, whose VCAS branch is fed from IREF through a PMOS
       mirror, may start up with no current.
     - None
     - None
     - Not built yet. The rule goes with the bias tile. The PMOS mirror that
       feeds VCAS must be fed from an NMOS leg without a VCAS cascode, or
       the tile must have a start-up device. A transient at every corner
       must ramp VDD and IREF from zero and check the settled output
       current.
   * - 3. VSWH is treated as an unloaded rail, though the switch drivers
       charge switch gates from it at every clock edge. The estimate was
       0.6 pF of switch gate for the array, or 3.5 µA at 1 V and 6.144 MHz.
     - ``cell_vswh_load.sp``
     - With VDD = 1.08 V, VSWH = 1.0 V, the outputs at 0.6 V and the bits
       1, 0, 1, 1, the mean current out of VSWH over periods 2 to 6 is
       0.073 µA for ``rtz_c`` and 0.210 µA for ``rtz_b``. That is 3.94 µA
       for 16 ``rtz_b`` and 8 ``rtz_c``, or 0.64 pF at 1 V. A period takes
       the same charge with bit 0 and bit 1 (12.0 and 11.9 fC in ``rtz_c``),
       and each rising edge takes 321 fC from the array's VSWH.
     - Holds, at 12% above the estimate. The VSWH branch of the bias tile
       must source about 4 µA, and its decoupling must absorb the charge of
       each edge. The bias tile is not built, so the case stays open with it.

Since this table was written, the bias tile has been drawn into the array
and signed off after extraction (see the array notes). It feeds its PMOS
mirrors from uncascoded copies of the unit source, so it starts from zero:
on the extracted tile the unit current comes within 0.1% of its operating
point 22.8 to 45.7 µs after VDD and IREF ramp from zero, and the gate-line
filter's bypass opens 102.7 to 175.4 µs after, at every corner and both
supplies (at ss and 1.32 V the line is still 0.09% off when the bypass
opens). Its VSWH shunt regulator was designed for the drivers' load of about
4 µA with 25 mV of droop allowed, and droops by 40.7 to 44.1 mV after
extraction. Case 3 stays on the pending list until the array's DC benches
draw the drivers' load from VSWH.

Two limits of the noise figures are worth knowing. The 98.0 dB for the units
counts each active unit's noise as if it reached the output unchanged. In the
array every unit is steered by its own element bits, which move part of its
flicker noise out of the band, so that term is a lower bound. The reference
noise is common to all cells and is not moved, and IREF is an ideal source
here, so the bias reference will add its own noise to the 90.6 dB. The
reference that the plan draws (four tiles, diode-connected at the cascode
drain) was simulated in the same deck and gives the same 90.6 dB as four
independent tiles.

The VSWH transient also showed how the cells switch. Both cells follow the
subcell timing of the plan: subcell 1 steers from L1 while CLK is high,
subcell 2 steers from L2 while CLK is low, and each latch output changes only
after its own subcell's DUMP switch is on. The first run found the falling
edge of CLK break-before-make. The gates that turned off followed CLK
directly, while the gates that turned on came through the cell's CLK inverter
one gate delay later, so all three gates of every subcell sat below 0.5 V for
0.10 ns in ``rtz_c`` and 0.12 ns in ``rtz_b``, and the cascode drain fell
from 0.48 V to 0.38 V. We fixed it in the cell. Each subcell's enable and dump
phases now come from a pair of cross-coupled NAND gates (``PhaseGenerator``),
whose rising output always leads the falling one, and the three gate paths
after it are equal. In the rerun of ``cell_vswh_load.sp`` the highest of each
subcell's three gates never falls below 0.93 V (``rtz_b``, subcell 1) across
any edge, and the lowest cascode drain is 0.447 V in ``rtz_c`` and 0.467 V
in ``rtz_b``. The figures of case 3 above come from a later run of the same
deck on the current sizes, in which the highest gate stays above 0.92 V and
the lowest cascode drain is 0.471 V (``rtz_c``) and 0.491 V (``rtz_b``). The
deck's gap measurements find no dip below 0.5 V and end with ngspice's "out
of interval" message.
