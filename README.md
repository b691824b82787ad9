# tanlay

tanlay is a Python library of layout primitives for the IHP SG13G2 process, built on
[laygo2](https://pypi.org/project/laygo2/), together with the block that proves it: the
current-cell array of a segmented, scrambled multibit sigma-delta audio DAC that runs from
1.2 V, with dual return-to-zero cells. Every layout is drawn by our own generators from the
kit's SG13_dev PCells and comes with a SPICE netlist written from the same parameters.

Today the two DAC cells are drawn, `rtz_c` (weight 1) and `rtz_b` (weight 4), with two cell
benches (`benches/cell_dc.sp` and `benches/cell_tran.sp`), and the array `dacarray` of 24 cells
with its bias tile, its three guard rings (a ptap ring, an NWell ring over nBuLay and an outer
ptap ring), a VSS mesh and its pins on the edges. Two benches of the specification run on a
trimmed copy of the extracted array: `benches/array_mc.py` (unit mismatch and SNR with device
noise, 40 samples at each corner) and `benches/array_dc.py` (compliance and gain error with the
drivers' VSWH load). The bench `benches/vss_mesh.py` measures the VSS offset of every unit source
after extraction. The digital side is a Python reference model in `model/` and matching Verilog
in `rtl/`, compared bit for bit in Icarus, with the SNR script `benches/snr.py` and a study of
the first reference's figures (`doc/study.rst`). The transient bench of the array follows in a
later issue, and every item that is still open stands in `signoff/pending`. `cell_dc` and
`unit_fold` are design benches outside CI (`make cell_dc`, `make unit_fold`). The design notes
are in `doc/`: the generators, the cell design, the array, the noise budget, the study and the
review table.

## Set-up on a fresh machine

The machine needs the IHP SG13G2 kit under `$PDK_ROOT` (`$PDK_ROOT/ihp-sg13g2`), KLayout,
Magic, Netgen, ngspice and Icarus Verilog on the PATH, Python 3.10 or newer, and the `signoff` command.
`signoff` is the project's sign-off tool. It runs DRC, LVS, RC extraction, the specification's
benches and the planted faults, and only a run whose last line reads `SIGNOFF PASS` is signed
off. While items are open its last line reads `SIGNOFF OPEN`, which is not a sign-off.

Main job (builds both cells and runs their sign-off):

    make setup signoff

Tests (unit tests, then the same sign-off run):

    make setup test

`make setup` makes a virtual environment in `.venv` with the Python packages of
`pyproject.toml`. CI runs `.ci/run`, which does the set-up, runs `make test` and prints the
open items and its wall time.

## Building a cell and the array

    tanlay cell rtz --weight 4 --unit-w 80 --unit-l 4 --oxide thick --fingers 8 --resistor 1,4.79,29 --cascode --name rtz_b --out build/rtz_b

writes `rtz_b.gds`, `rtz_b.spice`, the device templates it used (`tech/`) and `rtz_b.toml`,
a signoff configuration for that folder (`signoff run build/rtz_b/rtz_b.toml --only drc,lvs,pex`
from the project's root). The unit tile is an rppd resistor of `--resistor W,L,BENDS` (L is one
of BENDS + 1 segments, BENDS odd; `none` leaves it out), a source of `--unit-w` by `--unit-l` um
in thick (`sg13_hv_nmos`) or thin (`sg13_lv_nmos`) `--oxide`, and the cascode. The values above
are the defaults. The source is drawn as the fewest equal fingers of 10 um or less, or as
`--fingers N`, and a source longer than 10 um is split into the fewest equal series segments of
10 um or less, or into `--segments N`. A smaller unit needs no more than its size:

    tanlay cell rtz --unit-w 2.0 --unit-l 4.0 --cascode --out build/rtz4x

Sizes outside the kit's models and PCells (a finger or length over 10 um, a
finger under 0.3 um, L under 0.13 um, an rppd under 0.5 um, anything off the 10 nm grid) are
refused. Thick-oxide devices (kinds `nmoshv` and `pmoshv`, the kit's `sg13_hv_nmos` and
`sg13_hv_pmos` drawn by its `nmosHV` and `pmosHV` PCells) share the bands of their type and need
L of 0.45 um or more. They are placed 0.54 um from thin-oxide actives because of their
ThickGateOx (TGO.a and TGO.b).

The array's bias tile can be drawn on its own, with the bands that it has in the array and
reference tiles and a VCAS replica that copy the unit tile of the same options. It needs the
thick-oxide source, because it filters the gate line through tens of GΩ:

    tanlay cell bias --name bias_tile --out build/bias_tile

The array is built the same way:

    tanlay array dac --segment B:16x4 --segment C:8x1 --place centroid --dummies 1 --ring ptap --out build/dacarray
    tanlay check build/dacarray

The second command runs our layout rule check, then `signoff run --only drc,lvs` on the folder.

In Python:

    from tanlay import RtzCell
    cell = RtzCell(weight=4, name="rtz_b")
    print(cell.netlist())

## Layout

| Path | Contents |
|---|---|
| `tanlay/tech/` | rule values, the template generator run in `klayout -zz`, committed templates and grids |
| `tanlay/layout.py` | the row-and-channel placer and router on laygo2 |
| `tanlay/gds.py` | the GDS writer in `klayout.db` |
| `tanlay/primitives/` | `CascodeMirror`, `SteeringPair`, `RetimingLatch`, `ClockDelay`, `PhaseGenerator`, `SwitchDriver`, `RtzCell`, `BiasTile` |
| `tanlay/placement.py`, `tanlay/array.py` | `CentroidArray` and the `dacarray` |
| `tanlay/guardring.py`, `tanlay/check.py` | the ptap ring and the NWell ring over nBuLay, and our own layout checks (LU.a, the array's rules) |
| `model/`, `rtl/` | the reference model of the digital side and the study, and its Verilog with the Icarus testbench |
| `benches/` | the cell benches, their post scripts, the folded-noise bench of the units, the VSS mesh bench, the array benches and their trimmer, the SNR script and the study decks (the unit's sizing study, the tone-transfer check of the noise folding) |
| `signoff/` | `dacarray.toml`, the locked limits and the open items |
| `tests/` | pytest tests, `cases/` (our inputs), `faults/` (planted bugs as patches) |
| `doc/` | design notes (cells, array, generators, noise budget, modulator study) and the review table |

`make templates` rewrites `build/tech/templates.yaml` and `grids.yaml`; the committed copies in
`tanlay/tech/` must equal them, which `signoff run` checks.
