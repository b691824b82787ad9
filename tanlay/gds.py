"""Streams a laygo2 Design to GDS with klayout.db, merging in the device cells."""
import klayout.db as kdb

from . import tech


# GDS property attribute that carries a device instance's name, read by the layout rule check
NAME_PROPERTY = 1
# the kit's TEXT layer, where the PCells put their annotations
ANNOTATION_LAYER = (63, 0)


class GdsError(Exception):
    pass


def _layer(layout, name, purpose):
    key = name if purpose == "drawing" else "%s.%s" % (name, purpose)
    if key not in tech.LAYERS:
        raise GdsError("no GDS layer for %s %s" % (name, purpose))
    return layout.layer(*tech.LAYERS[key])


def _via_cell(layout, level):
    cell = layout.create_cell("tl_via%d" % level)
    half = tech.VIA // 2
    cut = layout.layer(*tech.LAYERS["Via%d" % level])
    cell.shapes(cut).insert(kdb.Box(-half, -half, half, half))
    return cell


def _drop_annotations(layout):
    """Removes the PCells' texts on TEXT ("nmos", "sub!", "rppd r=..."); shapes on that layer stay.

    Magic reads each one as a label, and its resistance extraction scans the whole label list for
    every tile that it adds to a net, so these texts made the array's extraction half as long again.
    The kit's DRC finds npn13G2s, varicaps and ESD cells by their texts on this layer, so a cell
    that places those must keep them.
    """
    index = layout.find_layer(*ANNOTATION_LAYER)
    if index is None:
        return
    for cell in layout.each_cell():
        cell.shapes(index).clear(kdb.Shapes.STexts)


def write(design, path, device_gds):
    """Writes design as the one top cell of path; device cells come from device_gds."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    layout.read(device_gds)
    _drop_annotations(layout)
    vias = {"tl_via%d" % level: _via_cell(layout, level) for level in (1, 2, 3)}
    top = layout.create_cell(design.name)

    # instances
    used = set()
    for instance in design.instances.values():
        cell = vias.get(instance.cellname) or layout.cell(instance.cellname)
        if cell is None:
            raise GdsError("no cell %s in %s" % (instance.cellname, device_gds))
        if instance.transform != "R0":
            raise GdsError("instance %s is %s; only R0 is drawn" % (instance.name, instance.transform))
        x, y = (int(value) for value in instance.xy)
        placed = top.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(kdb.Point(x, y))))
        if instance.name and not instance.cellname.startswith("tl_via"):
            placed.set_property(NAME_PROPERTY, instance.name)
        used.add(cell.cell_index())

    # wires and boxes, extensions included
    for rect in design.rects.values():
        (x0, y0), (x1, y1) = rect.xy
        left, right = min(x0, x1) - rect.hextension, max(x0, x1) + rect.hextension
        bottom, top_y = min(y0, y1) - rect.vextension, max(y0, y1) + rect.vextension
        if left >= right or bottom >= top_y:
            raise GdsError("empty %s rectangle at (%d, %d)" % (rect.layer[0], x0, y0))
        top.shapes(_layer(layout, *rect.layer)).insert(kdb.Box(int(left), int(bottom), int(right), int(top_y)))

    # labels
    for text in design.texts.values():
        x, y = (int(value) for value in text.xy)
        top.shapes(_layer(layout, *text.layer)).insert(kdb.Text(text.text, kdb.Trans(kdb.Point(x, y))))

    # drop device variants that the cell does not use
    for cell in list(layout.top_cells()):
        if cell.cell_index() != top.cell_index():
            layout.delete_cell_rec(cell.cell_index())
    # no header dates, so that the same input writes the same bytes
    options = kdb.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(path, options)
    return top.bbox()
