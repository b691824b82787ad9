import re

import pytest

from tanlay import cli
from tanlay.array import DacArray
from tanlay.primitives import PrimitiveError
from tanlay.primitives.bias import split_fingers


@pytest.fixture(scope="module")
def array():
    return DacArray()


def instances(text, subckt):
    body = text.split(".subckt %s " % subckt, 1)[1].split(".ends %s" % subckt, 1)[0]
    return [line.split() for line in body.splitlines()[1:] if line.startswith("X")]


def test_default_array_holds_every_cell(array):
    lines = instances(array.netlist(), "dacarray")
    kinds = [line[-1] for line in lines]
    assert kinds.count("rtz_w4") == 16
    assert kinds.count("rtz_w1") == 8
    assert kinds.count("clock_buffer") == 4
    assert kinds.count(array.dummy_tile.cell_name) == array.dummy_count()


def test_each_cell_takes_its_own_bit(array):
    bits = [line[1] for line in instances(array.netlist(), "dacarray") if line[-1].startswith("rtz_")]
    assert sorted(bits) == sorted(["DB%d" % index for index in range(16)] + ["DC%d" % index for index in range(8)])
    assert array.ports[:24] == tuple("DB%d" % index for index in range(16)) + tuple("DC%d" % index for index in range(8))


def test_cells_of_a_row_share_its_clock(array):
    for line in instances(array.netlist(), "dacarray"):
        if line[-1].startswith("rtz_"):
            assert re.fullmatch(r"CLK[0-3]", line[2])


def test_dummy_tiles_sit_on_vss(array):
    text = array.netlist()
    body = text.split(".subckt %s " % array.dummy_tile.cell_name, 1)[1].split(".ends", 1)[0]
    for line in body.splitlines()[1:]:
        # a resistor has three terminals, a MOS four
        terminals = 3 if line.startswith("XR") else 4
        assert line.split()[1:terminals + 1] == ["VSS"] * terminals


def test_every_tile_row_starts_and_ends_with_dummies(array):
    for band in array.bands():
        names = [device.name for device in band.devices]
        if any("_T" in name or name.startswith("DT") for name in names) and band.kind == "nmos":
            tiles = [name for name in names if name.startswith("DT") or re.match(r"[BC]\d+_T", name)]
            if tiles and not all(name.startswith("DT") for name in tiles):
                assert tiles[0].startswith("DT") and tiles[-1].startswith("DT")


def test_tile_rows_are_framed_by_dummy_rows(array):
    bands = array.bands()
    kinds = ["dummy" if all(device.name.startswith("DT") for device in band.devices)
             else "tile" if any(re.match(r"[BC]\d+_T", device.name) for device in band.devices)
             else "other" for band in bands]
    for index, kind in enumerate(kinds):
        if kind == "tile":
            below = kinds[index - 1]
            above = kinds[index + 1]
            assert below in ("tile", "dummy") and above in ("tile", "dummy")


def test_device_count(array):
    count = sum(len(band.devices) for band in array.bands())
    cells = 16 * 112 + 8 * 94
    # the bias tile's PMOS wider than 2 um are drawn as fingers of 2 um or less
    bias = sum(len(split_fingers([device])) if device.kind in ("pmos", "pmoshv") else 1
               for device in array.bias.devices())
    assert count == cells + 4 * 4 + 3 * array.dummy_count() + bias


def test_bias_tile_sits_in_the_middle(array):
    bands = array.bands()
    rows = [index for index, band in enumerate(bands) if any(device.name.startswith("BIAS") for device in band.devices)]
    # the resistors, the rest of the NMOS circuit, two capacitor bands around the filter's well, and the PMOS
    assert rows == list(range(rows[0], rows[0] + 6))
    assert abs((rows[0] + rows[-1]) / 2 - (len(bands) - 1) / 2) < 2


def test_bias_bands_are_the_tile_on_its_own(array):
    drawn = [band for band in array.bands() if any(device.name.startswith("BIAS_") for device in band.devices)]
    assert drawn == array.bias.bands(prefix="BIAS")


@pytest.mark.parametrize("width, fingers", [(2000, 1), (2020, 2), (10000, 5), (2500, 2)])
def test_pmos_fingers(width, fingers):
    from tanlay.primitives.bias import split_fingers
    from tanlay.primitives.base import Device

    drawn = split_fingers([Device("P", "pmos", width, 1000, "D", "G", "S", "VDD")])
    assert len(drawn) == fingers
    assert sum(device.w for device in drawn) == width
    assert all(device.w <= 2000 for device in drawn)


@pytest.mark.parametrize("segments", [
    ("B:16x4", "A:8x1"),
    ("B:16x2", "C:8x1"),
    ("B:16x4", "C:8x4"),
])
def test_refuses_segments_it_cannot_draw(segments):
    with pytest.raises(PrimitiveError):
        DacArray(segments)


@pytest.mark.parametrize("dummies", [-1, True, 1.5])
def test_refuses_bad_dummy_counts(dummies):
    with pytest.raises(PrimitiveError):
        DacArray(dummies=dummies)


def test_no_dummies_leaves_tiles_at_the_edge():
    bare = DacArray(dummies=0)
    bands = bare.bands()
    assert not any(all(device.name.startswith("DT") for device in band.devices) for band in bands)
    assert re.match(r"[BC]\d+_T", bands[0].devices[0].name)
    # the C cells still fill the tile rows that they have no tiles for
    assert bare.dummy_count() == 4 * 3 * 2 * 2


# command line

ARRAY = ["array", "dac", "--segment", "B:16x4", "--segment", "C:8x1", "--place", "centroid", "--dummies", "1",
         "--ring", "ptap"]


@pytest.mark.parametrize("extra, message", [
    (["--kit", "nokit"], "unknown kit"),
    (["--place", "random"], "unknown placement"),
    (["--ring", "nwell"], "unknown ring"),
    (["--dummies", "-1"], "0 or more"),
    (["--dummies", "one"], "whole number"),
    (["--name", "dac/array"], "letters, digits"),
])
def test_array_command_refuses(tmp_path, capsys, extra, message):
    out = tmp_path / "out"
    assert cli.main(ARRAY + extra + ["--out", str(out)]) == 2
    error = capsys.readouterr().err.strip()
    assert error.startswith("tanlay: error:") and message in error and "\n" not in error
    assert not out.exists()


@pytest.mark.parametrize("segments, message", [
    (["--segment", "B16x4"], "B16x4"),
    (["--segment", "B:16x4", "--segment", "B:8x1"], "B"),
    ([], "--segment"),
])
def test_array_command_refuses_segments(tmp_path, capsys, segments, message):
    out = tmp_path / "out"
    command = ["array", "dac"] + segments + ["--out", str(out)]
    assert cli.main(command) == 2
    error = capsys.readouterr().err.strip()
    assert error.startswith("tanlay: error:") and message in error
    assert not out.exists()


def test_array_command_without_out(capsys):
    assert cli.main(ARRAY) == 2
    assert "--out" in capsys.readouterr().err


def test_check_command_needs_one_configuration(tmp_path, capsys):
    assert cli.main(["check", str(tmp_path / "missing")]) == 2
    assert "no folder" in capsys.readouterr().err
    assert cli.main(["check", str(tmp_path)]) == 2
    assert "0 signoff configurations" in capsys.readouterr().err


def test_check_command_stops_at_a_rule_finding(tmp_path, capsys):
    # a folder whose layout has no ring and no tiles fails before signoff runs
    import klayout.db as kdb

    layout = kdb.Layout()
    layout.create_cell("lone")
    layout.write(str(tmp_path / "lone.gds"))
    (tmp_path / "lone.toml").write_text("")
    assert cli.main(["check", str(tmp_path)]) == 2
    assert "no nmoshv_w" in capsys.readouterr().err


def test_pmos_that_splits_off_grid_fails():
    from tanlay.primitives.bias import split_fingers
    from tanlay.primitives.base import Device

    # 4.01 um splits only into 401 fingers of 10 nm, below the kit's least width
    with pytest.raises(PrimitiveError):
        split_fingers([Device("P", "pmos", 4010, 1000, "D", "G", "S", "VDD")])
