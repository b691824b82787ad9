import os
from types import SimpleNamespace

import klayout.db as kdb
import pytest

from tanlay import cli
from tanlay.primitives import RtzCell
from tanlay.primitives.bias import BiasTile

RTZ_C = ["cell", "rtz", "--weight", "1", "--unit-w", "80", "--unit-l", "4", "--fingers", "8",
         "--resistor", "1,4.79,29", "--cascode", "--name", "rtz_c"]


def refused(code, capsys):
    """True for a non-zero return with exactly one 'tanlay: error:' line on stderr."""
    lines = capsys.readouterr().err.strip().splitlines()
    return code != 0 and len(lines) == 1 and lines[0].startswith("tanlay: error:")


@pytest.fixture
def stub_build(monkeypatch):
    """Stands in for build_cell so a just-inside value is checked without a klayout run."""
    built = []

    def build(cell, out_dir):
        built.append(cell)
        return SimpleNamespace(devices=len(cell.devices()), width=0, height=0)

    monkeypatch.setattr(cli, "build_cell", build)
    return built


# a real build

def test_build_rtz_c(tmp_path, capsys):
    out = tmp_path / "rtz_c"
    assert cli.main(RTZ_C + ["--out", str(out)]) == 0
    assert "rtz_c: 94 devices" in capsys.readouterr().out

    # outputs, and no staging folder left beside them
    assert sorted(os.listdir(out)) == ["rtz_c.gds", "rtz_c.spice", "rtz_c.toml", "tech"]
    assert {"devices.gds", "grids.yaml", "templates.yaml"} <= set(os.listdir(out / "tech"))
    assert os.listdir(tmp_path) == ["rtz_c"]

    layout = kdb.Layout()
    layout.read(str(out / "rtz_c.gds"))
    top = layout.top_cell()
    assert top.name == "rtz_c"
    labels = {shape.text.string for layer in layout.layer_indexes() for shape in top.shapes(layer).each()
              if shape.is_text()}
    assert labels == set(RtzCell.ports) | set(RtzCell(1).probes().values())

    spice = (out / "rtz_c.spice").read_text()
    assert ".subckt rtz_c %s\n" % " ".join(RtzCell.ports) in spice
    assert spice == RtzCell(1, name="rtz_c").netlist()
    assert 'layout = "%s"' % (out / "rtz_c.gds") in (out / "rtz_c.toml").read_text()


# the first command of the examples, whose width alone sets the fingers

FIRST_EXAMPLE = ["cell", "rtz", "--unit-w", "2.0", "--unit-l", "4.0", "--cascode"]


def test_first_example_command(tmp_path, capsys):
    out = tmp_path / "rtz4x"
    assert cli.main(FIRST_EXAMPLE + ["--out", str(out)]) == 0
    spice = (out / "rtz_w1.spice").read_text()
    assert "XMS0 SRC VBN DEG VSS sg13_hv_nmos w=2u l=4u ng=1 m=1\n" in spice
    assert spice == RtzCell(1, unit_w=2000, unit_l=4000, fingers=1, name="rtz_w1").netlist()


def test_first_example_with_eight_fingers_fails(tmp_path, capsys):
    out = tmp_path / "rtz4x"
    assert cli.main(FIRST_EXAMPLE + ["--fingers", "8", "--out", str(out)]) == 2
    assert capsys.readouterr().err == "tanlay: error: nmoshv W = 0.25 um is outside 0.3 to 10 um\n"
    assert os.listdir(tmp_path) == []


# values just inside the limits

@pytest.mark.parametrize("extra, check", [
    (["--weight", "1"], lambda cell: cell.weight == 1),
    (["--unit-l", "20", "--segments", "2"], lambda cell: (cell.tile.segments, cell.tile.segment_l) == (2, 10000)),
    (["--unit-w", "10"], lambda cell: cell.tile.unit_w == 10000),
    (["--unit-l", "10.01"], lambda cell: cell.tile.segment_l <= 10000),
    (["--resistor", "0.5,0.5,1"], lambda cell: cell.tile.resistor == (500, 500, 1)),
    (["--resistor", "none"], lambda cell: cell.tile.resistor is None),
    (["--unit-w", "10", "--fingers", "1"], lambda cell: (cell.tile.unit_w, cell.tile.fingers) == (10000, 1)),
    (["--unit-w", "40", "--fingers", "4"], lambda cell: cell.tile.source_variant == "nmoshv_w40000_l4000_ng4"),
    (["--oxide", "thin"], lambda cell: cell.tile.source_variant == "nmos_w80000_l4000_ng8"),
    (["--unit-w", "10.01"], lambda cell: cell.tile.fingers == 7),
    (["--unit-w", "10.02"], lambda cell: cell.tile.fingers == 2),
    (["--unit-w", "0.3"], lambda cell: cell.tile.fingers == 1),
    ([], lambda cell: cell.tile.fingers == 8),
])
def test_accepts_just_inside(stub_build, tmp_path, extra, check):
    assert cli.main(["cell", "rtz", "--out", str(tmp_path / "out")] + extra) == 0
    assert check(stub_build[0])


# refused inputs

@pytest.mark.parametrize("extra", [
    ["--unit-w"],
    ["--unit-w", "abc"],
    ["--weight", "0"],
    ["--weight", "two"],
    ["--unit-l", "20.02", "--segments", "2"],
    ["--segments", "0"],
    ["--unit-w", "10.01", "--fingers", "8"],
    ["--unit-w", "10.09"],
    ["--unit-w", "0.29"],
    ["--unit-w", "nan"],
    ["--kit", "nokit"],
    ["--resistor", "0.49,12,27"],
    ["--resistor", "1,12,26"],
    ["--resistor", "1,12"],
    ["--resistor", "a,b,c"],
    ["--fingers", "0"],
    ["--fingers", "3"],
    ["--fingers", "x"],
    ["--unit-w", "40.04", "--fingers", "4"],
    ["--oxide", "medium"],
    ["--oxide"],
], ids=" ".join)
def test_refuses_bad_value(tmp_path, capsys, extra):
    out = tmp_path / "out"
    assert refused(cli.main(["cell", "rtz", "--out", str(out)] + extra), capsys)
    assert os.listdir(tmp_path) == []


def test_refuses_without_pdk_root(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    assert refused(cli.main(RTZ_C + ["--out", str(tmp_path / "out")]), capsys)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "empty"))
    assert refused(cli.main(RTZ_C + ["--out", str(tmp_path / "out")]), capsys)
    assert os.listdir(tmp_path) == []


def test_refuses_without_out(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert refused(cli.main(RTZ_C), capsys)
    assert os.listdir(tmp_path) == []


def test_refuses_without_command(capsys):
    assert refused(cli.main([]), capsys)
    assert refused(cli.main(["cell", "sar", "--out", "unused"]), capsys)


def test_refuses_name_with_slash(tmp_path, capsys):
    out = tmp_path / "out"
    assert refused(cli.main(["cell", "rtz", "--name", "rtz/c", "--out", str(out)]), capsys)
    assert os.listdir(tmp_path) == []


def test_refuses_out_that_is_a_file(tmp_path, capsys):
    out = tmp_path / "out"
    out.write_text("")
    assert refused(cli.main(["cell", "rtz", "--out", str(out)]), capsys)
    assert os.listdir(tmp_path) == ["out"] and out.read_text() == ""


# the bias tile

def test_build_bias_tile(tmp_path, capsys):
    out = tmp_path / "bias_tile"
    assert cli.main(["cell", "bias", "--name", "bias_tile", "--out", str(out)]) == 0
    drawn = sum(len(band.devices) for band in BiasTile().bands())
    assert "bias_tile: %d devices" % drawn in capsys.readouterr().out
    assert sorted(os.listdir(out)) == ["bias_tile.gds", "bias_tile.spice", "bias_tile.toml", "tech"]

    layout = kdb.Layout()
    layout.read(str(out / "bias_tile.gds"))
    top = layout.top_cell()
    assert top.name == "bias_tile"
    labels = {shape.text.string for layer in layout.layer_indexes() for shape in top.shapes(layer).each()
              if shape.is_text()}
    assert labels == set(BiasTile.ports)
    assert (out / "bias_tile.spice").read_text() == BiasTile().netlist()


def test_bias_tile_copies_the_unit_tile(stub_build, tmp_path):
    assert cli.main(["cell", "bias", "--unit-w", "8", "--unit-l", "30", "--out", str(tmp_path / "out")]) == 0
    bias = stub_build[0]
    assert bias.cell_name == "bias_tile"
    assert (bias.tile.unit_w, bias.tile.unit_l, bias.tile.segments) == (8000, 30000, 3)


@pytest.mark.parametrize("argv", [
    ["cell", "biass"],
    ["cell", "bias", "--name", "bias/tile"],
    ["cell", "bias", "--name", "1bias"],
    ["cell", "bias", "--weight", "1"],
    ["cell", "bias", "--no-cascode"],
    ["cell", "bias", "--unit-l", "20.02", "--segments", "2"],
], ids=" ".join)
def test_bias_tile_refuses_bad_input(tmp_path, capsys, argv):
    assert refused(cli.main(argv + ["--out", str(tmp_path / "out")]), capsys)
    assert os.listdir(tmp_path) == []
