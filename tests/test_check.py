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
