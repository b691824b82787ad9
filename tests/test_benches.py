import pathlib
import re

from tanlay import CascodeMirror, RtzCell
from tanlay.netlist import um

BENCHES = pathlib.Path(__file__).resolve().parent.parent / "benches"
DEVICE = re.compile(r"^(X\w+)\s+\S+\s+\S+\s+\S+\s+\S+\s+sg13_[lh]v_nmos\s+w=(\S+)\s+l=(\S+)\s+ng=(\d+)", re.M)
RESISTOR = re.compile(r"^(X\w+)\s+\S+\s+\S+\s+\S+\s+rppd\s+w=(\S+)\s+l=(\S+)\s+b=(\d+)", re.M)


def devices(deck):
    text = (BENCHES / deck).read_text()
    found = {name.upper(): (width, length, int(count)) for name, width, length, count in DEVICE.findall(text)}
    found.update({name.upper(): (width, length, int(bends)) for name, width, length, bends in RESISTOR.findall(text)})
    return found


def unit_source(tile):
    return (um(tile.unit_w), um(tile.segment_l), tile.fingers)


def unit_resistor(tile):
    width, length, bends = tile.resistor
    return (um(width), um(length), bends)


def test_reference_tiles_match_the_unit():
    tile = CascodeMirror()
    found = devices("bias_standin.sp")
    for index in range(4):
        assert found["XR%dR" % index] == unit_resistor(tile)
        for segment in range(tile.segments):
            assert found["XR%dS%d" % (index, segment)] == unit_source(tile)
        assert found["XR%dC" % index] == (um(tile.cascode_w), um(tile.cascode_l), 1)


def test_vcas_replica_matches_the_bias_tile():
    from tanlay.primitives.bias import BiasTile
    bias = BiasTile()
    found = devices("bias_standin.sp")
    for index in range(2):
        assert found["XVCD%d" % index] == (um(bias.vcas_diode[0]), um(bias.vcas_diode[1]), 1)
    assert found["XVCR"] == unit_resistor(bias.tile)


def test_replicas_match_the_cells():
    found = devices("cell_dc.sp")
    tile = CascodeMirror()
    for prefix, weight in (("C", 1), ("B", 4)):
        cell = RtzCell(weight)
        for subcell in (1, 2):
            assert found["X%sRS%d" % (prefix, subcell)] == unit_source(tile)
            assert found["X%sRC%d" % (prefix, subcell)] == (um(tile.cascode_w), um(tile.cascode_l), 1)
            assert found["X%sRW%d" % (prefix, subcell)] == (um(cell.steering.width), um(cell.steering.length), 1)
