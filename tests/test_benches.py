import pathlib
import re

from tanlay import CascodeMirror, RtzCell
from tanlay.netlist import um

BENCHES = pathlib.Path(__file__).resolve().parent.parent / "benches"
DEVICE = re.compile(r"^(X\w+)\s+\S+\s+\S+\s+\S+\s+\S+\s+sg13_lv_nmos\s+w=(\S+)\s+l=(\S+)", re.M)


def devices(deck):
    return {name.upper(): (width, length) for name, width, length in DEVICE.findall((BENCHES / deck).read_text())}


def test_reference_tiles_match_the_unit():
    tile = CascodeMirror()
    found = devices("bias_standin.sp")
    for index in range(4):
        for segment in range(tile.segments):
            assert found["XR%dS%d" % (index, segment)] == (um(tile.unit_w), um(tile.segment_l))
        assert found["XR%dC" % index] == (um(tile.cascode_w), um(tile.cascode_l))


def test_replicas_match_the_cells():
    found = devices("cell_dc.sp")
    tile = CascodeMirror()
    for prefix, weight in (("C", 1), ("B", 4)):
        cell = RtzCell(weight)
        for subcell in (1, 2):
            assert found["X%sRS%d" % (prefix, subcell)] == (um(tile.unit_w), um(tile.segment_l))
            assert found["X%sRC%d" % (prefix, subcell)] == (um(tile.cascode_w), um(tile.cascode_l))
            assert found["X%sRW%d" % (prefix, subcell)] == (um(cell.steering.width), um(cell.steering.length))
