import os
import pathlib
import shutil
import sys

import klayout.db as kdb
import pytest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from geometry import CELLS, build, digest, read_reference  # noqa: E402

REFERENCE = pathlib.Path(__file__).resolve().parent / "cases" / "geometry_reference.txt"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("geometry")
    return {name: build(name, folder) for name in CELLS}


@pytest.mark.parametrize("name", list(CELLS))
def test_cell_matches_its_reference(built, name):
    reference = read_reference(REFERENCE)
    assert digest(built[name]) == reference[name]


def moved(source, target, layer, distance):
    """A copy of source with the first top-cell shape of layer moved right by distance."""
    layout = kdb.Layout()
    layout.read(str(source))
    top = layout.top_cells()[0]
    shapes = top.shapes(layout.layer(*layer))
    shape = next(shapes.each(kdb.Shapes.SBoxes))
    shape.box = shape.box.moved(distance, 0)
    layout.write(str(target))
    return target


def test_one_moved_shape_fails(built, tmp_path):
    reference = read_reference(REFERENCE)["rtz_c"]
    copy = digest(moved(built["rtz_c"], tmp_path / "moved.gds", (50, 0), 1000))
    assert copy != reference
    changed = [key for key in reference if copy.get(key) != reference[key]]
    assert changed == ["50/0"]


def test_two_builds_are_byte_identical(tmp_path):
    first = build("rtz_c", tmp_path / "first")
    second = build("rtz_c", tmp_path / "second")
    assert first.read_bytes() == second.read_bytes()


def test_garbled_reference_fails(tmp_path):
    path = tmp_path / "reference.txt"
    path.write_text("# header\nrtz_c width\n")
    with pytest.raises(ValueError, match="garbled"):
        read_reference(path)


def test_digest_of_two_top_cells_fails(tmp_path):
    layout = kdb.Layout()
    layout.create_cell("A")
    layout.create_cell("B")
    layout.write(str(tmp_path / "two.gds"))
    with pytest.raises(ValueError, match="top cells"):
        digest(tmp_path / "two.gds")
