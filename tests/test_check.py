import klayout.db as kdb
import pytest

from tanlay import tech
from tanlay.check import CheckError, main, nwell_latchup


def _layout_with(path, p_actives, tie=(0, 0, 1000, 1000), top_cells=1):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    layer = lambda name: layout.layer(*tech.LAYERS[name])
    right = max([tie[2]] + [box[2] for box in p_actives]) + 1000
    top.shapes(layer("NWell")).insert(kdb.Box(-1000, -1000, right, 5000))
    top.shapes(layer("Activ")).insert(kdb.Box(*tie))
    for box in p_actives:
        top.shapes(layer("Activ")).insert(kdb.Box(*box))
        top.shapes(layer("pSD")).insert(kdb.Box(box[0] - 180, box[1] - 180, box[2] + 180, box[3] + 180))
    for index in range(top_cells - 1):
        layout.create_cell("EXTRA%d" % index)
    layout.write(str(path))
    return str(path)


def _p_active(far_edge_from_tie):
    # 0.5 um wide P+ active whose far edge lies far_edge_from_tie nm right of the tie
    right = 1000 + far_edge_from_tie
    return (right - 500, 0, right, 1000)


def test_inside_limit_is_clean(tmp_path):
    path = _layout_with(tmp_path / "in.gds", [_p_active(19990)])
    assert nwell_latchup(path) == []


def test_just_past_limit_is_found(tmp_path):
    path = _layout_with(tmp_path / "out.gds", [_p_active(20010)])
    findings = nwell_latchup(path)
    assert len(findings) == 1 and "LU.a" in findings[0]


@pytest.mark.parametrize("order", [(19000, 25000), (25000, 19000)])
def test_unequal_distances_in_both_orders(tmp_path, order):
    boxes = [_p_active(distance) for distance in order]
    boxes = [(box[0], box[1] + 2000 * index, box[2], box[3] + 2000 * index) for index, box in enumerate(boxes)]
    path = _layout_with(tmp_path / "two.gds", boxes)
    findings = nwell_latchup(path)
    assert len(findings) == 1
    assert "(25.50," in findings[0]


def test_missing_gds_fails(tmp_path):
    with pytest.raises(CheckError):
        nwell_latchup(str(tmp_path / "missing.gds"))
    assert main(["latchup", str(tmp_path / "missing.gds")]) == 2


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is not a stream file\n")
    with pytest.raises(CheckError):
        nwell_latchup(str(path))


def test_two_top_cells_fail(tmp_path):
    path = _layout_with(tmp_path / "tops.gds", [_p_active(1000)], top_cells=2)
    with pytest.raises(CheckError):
        nwell_latchup(path)


def test_command_exit_codes(tmp_path, capsys):
    clean = _layout_with(tmp_path / "clean.gds", [_p_active(5000)])
    dirty = _layout_with(tmp_path / "dirty.gds", [_p_active(30000)])
    assert main(["latchup", clean]) == 0
    assert main(["latchup", clean, dirty]) == 1
    assert main(["latchup"]) == 2


# the array's own layout rules

from tanlay.check import layout_rules  # noqa: E402
from tanlay.gds import NAME_PROPERTY  # noqa: E402
from tanlay.guardring import HOLE_MARGIN  # noqa: E402

UNIT = "unit_cell"


def _frame(box, width):
    """A closed rectangular ring of the given width just outside box."""
    outer = kdb.Box(box.left - width, box.bottom - width, box.right + width, box.top + width)
    return kdb.Region(outer) - kdb.Region(box)


def _array_gds(path, grid, ring="closed"):
    """Unit cells on a grid of (row, column) -> name, 3 x 2 um each, inside the array's three rings."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    unit = layout.create_cell(UNIT)
    unit.shapes(layout.layer(*tech.LAYERS["Activ"])).insert(kdb.Box(0, 0, 3000, 2000))
    for (row, column), name in grid.items():
        placed = top.insert(kdb.CellInstArray(unit.cell_index(), kdb.Trans(kdb.Point(4000 * column, 3000 * row))))
        placed.set_property(NAME_PROPERTY, name)
    rows = max(row for row, _ in grid) + 1
    columns = max(column for _, column in grid) + 1
    right, top_y = 4000 * columns, 3000 * rows
    shapes = lambda layer: top.shapes(layout.layer(*tech.LAYERS[layer]))

    # inner ptap ring
    inner = _frame(kdb.Box(-1000, -1000, right, top_y), 1000)
    if ring == "gap":
        inner -= kdb.Region(kdb.Box(-2000, 500, -500, 1500))
    if ring == "small":
        inner = _frame(kdb.Box(-1000, -1000, 4000, 4000), 1000)
    if ring != "none":
        for layer in ("Activ", "pSD"):
            shapes(layer).insert(inner)

    # NWell ring with its tie, and nBuLay ending under it
    well = _frame(kdb.Box(-4000, -4000, right + 3000, top_y + 3000), 2000)
    if ring == "well_gap":
        well -= kdb.Region(kdb.Box(-7000, 500, -3000, 1500))
    tie = _frame(kdb.Box(-4500, -4500, right + 3500, top_y + 3500), 1000)
    if ring != "no_well":
        shapes("NWell").insert(well)
        if ring != "no_tie":
            shapes("Activ").insert(tie)
    buried = {"closed": kdb.Box(-5600, -5600, right + 4600, top_y + 4600),
              "buried_at_edge": kdb.Box(-6000, -5600, right + 4600, top_y + 4600),
              "buried_just_past": kdb.Box(-6005, -5600, right + 4600, top_y + 4600),
              "buried_just_short": kdb.Box(-3995, -5600, right + 4600, top_y + 4600),
              "short_buried": kdb.Box(-3000, -3000, right + 4600, top_y + 4600),
              "wide_buried": kdb.Box(-6500, -5600, right + 4600, top_y + 4600)}
    # an NWell island at another net, in an opening of the nBuLay
    island = kdb.Box(1000, 1000, 2000, 1500)
    openings = {"island": HOLE_MARGIN, "bare_opening": HOLE_MARGIN, "wide_opening": HOLE_MARGIN + 10}
    if ring != "no_buried":
        nbl = kdb.Region(buried.get(ring, buried["closed"]))
        if ring in openings:
            nbl -= kdb.Region(island.enlarged(openings[ring], openings[ring]))
        shapes("nBuLay").insert(nbl)
    if ring in ("island", "wide_opening"):
        shapes("NWell").insert(island)

    # outer ptap ring
    if ring != "no_outer":
        outer = _frame(kdb.Box(-7000, -7000, right + 6000, top_y + 6000), 1000)
        for layer in ("Activ", "pSD"):
            shapes(layer).insert(outer)
    layout.write(str(path))
    return str(path)


def _framed(rows, columns):
    """Active tiles inside a frame of dummies one tile thick."""
    grid = {}
    for row in range(rows + 2):
        for column in range(columns + 2):
            edge = row in (0, rows + 1) or column in (0, columns + 1)
            grid[(row, column)] = ("DT%d_%d" % (row, column)) if edge else ("B%d_T%d" % (row, column))
    return grid


@pytest.mark.parametrize("ring", ["closed", "buried_at_edge", "island"])
def test_framed_array_is_clean(tmp_path, ring):
    assert layout_rules(_array_gds(tmp_path / "a.gds", _framed(2, 3), ring=ring), UNIT) == []


@pytest.mark.parametrize("ring, message", [
    ("gap", "ptap ring around the tiles is open"),
    ("none", "no ptap ring"),
    ("small", "does not enclose every device"),
    ("no_well", "no closed NWell ring"),
    ("well_gap", "no closed NWell ring"),
    ("no_tie", "no closed N+ tie"),
    ("no_buried", "no nBuLay"),
    ("short_buried", "nBuLay does not cover"),
    ("buried_just_short", "nBuLay does not cover"),
    ("bare_opening", "nBuLay does not cover"),
    ("wide_opening", "nBuLay does not cover"),
    ("buried_just_past", "nBuLay reaches past"),
    ("wide_buried", "nBuLay reaches past"),
    ("no_outer", "no outer ptap ring"),
])
def test_ring_faults(tmp_path, ring, message):
    findings = layout_rules(_array_gds(tmp_path / "a.gds", _framed(2, 3), ring=ring), UNIT)
    assert len(findings) == 1
    assert message in findings[0]


@pytest.mark.parametrize("side, cells", [
    ("below", [(0, column) for column in range(5)]),
    ("above", [(3, column) for column in range(5)]),
    ("to its left", [(row, 0) for row in range(4)]),
    ("to its right", [(row, 4) for row in range(4)]),
])
def test_missing_dummy_row_or_column(tmp_path, side, cells):
    grid = _framed(2, 3)
    for cell in cells:
        del grid[cell]
    findings = layout_rules(_array_gds(tmp_path / "a.gds", grid), UNIT)
    assert findings and all(side in line for line in findings if "tile" in line)


def test_unnamed_or_absent_tiles_fail(tmp_path):
    with pytest.raises(CheckError):
        layout_rules(_array_gds(tmp_path / "a.gds", _framed(1, 1)), "other_cell")
    layout = kdb.Layout()
    top = layout.create_cell("TOP")
    unit = layout.create_cell(UNIT)
    top.insert(kdb.CellInstArray(unit.cell_index(), kdb.Trans()))
    layout.write(str(tmp_path / "b.gds"))
    with pytest.raises(CheckError, match="no name"):
        layout_rules(str(tmp_path / "b.gds"), UNIT)


def test_rules_on_missing_or_garbled_gds(tmp_path):
    with pytest.raises(CheckError):
        layout_rules(str(tmp_path / "missing.gds"), UNIT)
    (tmp_path / "garbled.gds").write_bytes(b"not a stream\n")
    with pytest.raises(CheckError):
        layout_rules(str(tmp_path / "garbled.gds"), UNIT)
    assert main(["rules", str(tmp_path / "missing.gds")]) == 2


def test_other_devices_of_the_tile_size_are_not_tiles(tmp_path):
    grid = _framed(1, 2)
    grid[(3, 0)] = "BIAS_R0_S0"
    assert layout_rules(_array_gds(tmp_path / "a.gds", grid), UNIT) == []
