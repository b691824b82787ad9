from collections import Counter

import klayout.db as kdb

from tanlay import gds, tech
from tanlay.primitives import CascodeMirror


def read(path):
    layout = kdb.Layout()
    layout.read(str(path))
    return layout


def contents(layout, cell):
    """(layer, datatype, text or None for a shape) of every shape of cell, counted."""
    found = Counter()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in cell.shapes(index).each():
            what = shape.text_string if shape.is_text() else None
            found[(info.layer, info.datatype, what)] += 1
    return found


def test_stream_drops_annotations_and_keeps_labels(tmp_path):
    tile = CascodeMirror()
    templates = tech.generate_templates(tile.variants(), str(tmp_path / "tech"))
    drawn = tile.layout(templates)
    gds.write(drawn.design, str(tmp_path / "unit.gds"), str(tmp_path / "tech" / "devices.gds"))
    kit, streamed = read(tmp_path / "tech" / "devices.gds"), read(tmp_path / "unit.gds")

    # the kit's cells carry annotations, so the check below means something
    annotation = gds.ANNOTATION_LAYER
    assert any(key[:2] == annotation and key[2] is not None for cell in kit.each_cell()
               for key in contents(kit, cell))

    # device cells lose their annotation texts and nothing else
    top = streamed.top_cell()
    devices = [cell for cell in streamed.each_cell() if kit.cell(cell.name) is not None]
    assert devices
    for cell in devices:
        expected = Counter({key: count for key, count in contents(kit, kit.cell(cell.name)).items()
                            if key[:2] != annotation or key[2] is None})
        assert contents(streamed, cell) == expected, cell.name

    # the design's port labels stay in the top cell
    labels = Counter((*tech.LAYERS["%s.%s" % tuple(text.layer)], text.text) for text in drawn.design.texts.values())
    assert labels
    assert Counter(key for key in contents(streamed, top).elements() if key[2] is not None) == labels
