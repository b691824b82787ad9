import math

import klayout.db as kdb
import pytest

from tanlay import tech
from tanlay.check import CheckError, main, nwell_latchup


def _layout_with(path, p_actives, tie=(0, 0, 1000, 1000), top_cells=1, drop=None):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    # a dropped layer is drawn on a layer of no meaning, as a layer-map slip would
    layer = lambda name: layout.layer(*((200, 0) if name == drop else tech.LAYERS[name]))
    right = max([tie[2]] + [box[2] for box in p_actives]) + 1000
    height = max([tie[3]] + [box[3] for box in p_actives]) + 1000
    top.shapes(layer("NWell")).insert(kdb.Box(-1000, -1000, right, max(5000, height)))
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


# reach off the axes: the rule's 20 um hold in every direction

def test_diagonal_past_limit_is_found(tmp_path):
    # 25.5 um from the tie's corner on the diagonal
    path = _layout_with(tmp_path / "diagonal.gds", [(19000, 19000, 19500, 19500)], tie=(0, 0, 1000, 1000))
    findings = nwell_latchup(path)
    assert len(findings) == 1 and "(19.00, 19.00)" in findings[0]


def test_diagonal_inside_limit_is_clean(tmp_path):
    # 18.4 um from the tie's corner, 19.1 um to the active's far corner
    path = _layout_with(tmp_path / "near.gds", [(14000, 14000, 14500, 14500)], tie=(0, 0, 1000, 1000))
    assert nwell_latchup(path) == []


@pytest.mark.parametrize("degrees", [0, 5.625, 22.5, 30, 45, 67.5])
def test_reach_between_the_limit_and_its_shortfall(tmp_path, degrees):
    # a 0.1 um active whose near corner sits at a distance from the tie's corner, in one direction
    def active_at(distance):
        x = 1000 + round(distance * math.cos(math.radians(degrees)))
        y = 1000 + round(distance * math.sin(math.radians(degrees)))
        return (x, y, x + 100, y + 100)

    inside = _layout_with(tmp_path / "inside.gds", [active_at(19700)], tie=(0, 0, 1000, 1000))
    assert nwell_latchup(inside) == []
    # just past 20 um at the active's far corner
    far = 20010 - 100 * (abs(math.cos(math.radians(degrees))) + abs(math.sin(math.radians(degrees))))
    outside = _layout_with(tmp_path / "outside.gds", [active_at(far)], tie=(0, 0, 1000, 1000))
    assert len(nwell_latchup(outside)) == 1


def test_two_wells_each_with_its_own_tie(tmp_path):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    layer = lambda name: layout.layer(*tech.LAYERS[name])
    for left in (0, 60000):
        top.shapes(layer("NWell")).insert(kdb.Box(left - 1000, -1000, left + 30000, 5000))
        top.shapes(layer("Activ")).insert(kdb.Box(left, 0, left + 1000, 1000))
        top.shapes(layer("Activ")).insert(kdb.Box(left + 18000, 0, left + 18500, 1000))
        top.shapes(layer("pSD")).insert(kdb.Box(left + 17820, -180, left + 18680, 1180))
    path = str(tmp_path / "wells.gds")
    layout.write(path)
    assert nwell_latchup(path) == []


def test_tie_in_another_well_does_not_count(tmp_path):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    layer = lambda name: layout.layer(*tech.LAYERS[name])
    top.shapes(layer("NWell")).insert(kdb.Box(-1000, -1000, 4000, 5000))
    top.shapes(layer("Activ")).insert(kdb.Box(0, 0, 1000, 1000))
    top.shapes(layer("NWell")).insert(kdb.Box(6000, -1000, 12000, 5000))
    top.shapes(layer("Activ")).insert(kdb.Box(8000, 0, 8500, 1000))
    top.shapes(layer("pSD")).insert(kdb.Box(7820, -180, 8680, 1180))
    path = str(tmp_path / "apart.gds")
    layout.write(path)
    findings = nwell_latchup(path)
    assert len(findings) == 1 and "(8.00, 0.00)" in findings[0]


# nothing to check

@pytest.mark.parametrize("layer", ["Activ", "NWell", "pSD"])
def test_layout_without_a_layer_fails(tmp_path, layer):
    path = _layout_with(tmp_path / "bare.gds", [_p_active(5000)], drop=layer)
    with pytest.raises(CheckError, match="no %s" % layer):
        nwell_latchup(path)
    assert main(["latchup", path]) == 2


def test_empty_top_cell_fails(tmp_path):
    layout = kdb.Layout()
    layout.create_cell("TOP")
    layout.write(str(tmp_path / "empty.gds"))
    with pytest.raises(CheckError, match="no Activ"):
        nwell_latchup(str(tmp_path / "empty.gds"))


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


def _array_gds(path, grid, ring="closed", gap=None):
    """Unit cells on a grid of (row, column) -> name, 3 x 2 um each, inside the array's three rings.

    gap = (row, nm) lifts that row and those above it by nm more.
    """
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    unit = layout.create_cell(UNIT)
    unit.shapes(layout.layer(*tech.LAYERS["Activ"])).insert(kdb.Box(0, 0, 3000, 2000))
    lift = lambda row: 3000 * row + (gap[1] if gap and row >= gap[0] else 0)
    for (row, column), name in grid.items():
        placed = top.insert(kdb.CellInstArray(unit.cell_index(), kdb.Trans(kdb.Point(4000 * column, lift(row)))))
        placed.set_property(NAME_PROPERTY, name)
    rows = max(row for row, _ in grid) + 1
    columns = max(column for _, column in grid) + 1
    right, top_y = 4000 * columns, lift(rows)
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


def _stacked(bands=2, rows=2, columns=3):
    """Bands of active tiles, each inside its own frame of dummies, stacked one above the other."""
    grid = {}
    for band in range(bands):
        for (row, column), name in _framed(rows, columns).items():
            name = name.replace("B", "B%d" % band, 1) if name.startswith("B") else "DT%d_%s" % (band, name[2:])
            grid[(band * (rows + 2) + row, column)] = name
    return grid


@pytest.mark.parametrize("gap", [0, 500, 10000])
def test_stacked_bands_are_clean(tmp_path, gap):
    assert layout_rules(_array_gds(tmp_path / "a.gds", _stacked(), gap=(4, gap)), UNIT) == []


@pytest.mark.parametrize("gap", [0, 10000])
def test_deleted_inner_dummy_band_is_found(tmp_path, gap):
    # the upper band's bottom dummies gone; the lower band's top dummies still stand an empty row or more below
    grid = _stacked()
    for column in range(5):
        del grid[(4, column)]
    findings = layout_rules(_array_gds(tmp_path / "a.gds", grid, gap=(4, gap)), UNIT)
    assert sorted(line.split()[2] for line in findings) == ["B1%d_T%d" % (row, column)
                                                            for row in (1, 2) for column in (1, 2, 3)]
    assert all("below it" in line for line in findings)


def test_dummy_beyond_a_wide_gap_does_not_count(tmp_path):
    grid = _framed(2, 3)
    for row in range(4):
        del grid[(row, 4)]
    grid[(0, 6)] = "DT_far0"
    for row in range(1, 3):
        grid[(row, 6)] = "DT_far%d" % row
    findings = layout_rules(_array_gds(tmp_path / "a.gds", grid), UNIT)
    assert findings and all("to its right" in line for line in findings)


def test_no_active_tile_fails(tmp_path):
    grid = {(row, column): "DT%d_%d" % (row, column) for row in range(3) for column in range(3)}
    with pytest.raises(CheckError, match="no active tile"):
        layout_rules(_array_gds(tmp_path / "a.gds", grid), UNIT)


def test_unrecognised_tile_name_fails(tmp_path):
    grid = _framed(1, 2)
    grid[(1, 1)] = "unit7"
    with pytest.raises(CheckError, match="unit7"):
        layout_rules(_array_gds(tmp_path / "a.gds", grid), UNIT)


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
