"""Per-layer digests of a built cell's flattened geometry, for the geometry regression test."""
import hashlib

import klayout.db as kdb

from tanlay import cli

# the commands of the Makefile
CELLS = {
    "rtz_c": ["cell", "rtz", "--weight", "1", "--unit-w", "80", "--unit-l", "4", "--fingers", "8",
              "--resistor", "1,4.79,29", "--cascode", "--name", "rtz_c"],
    "rtz_b": ["cell", "rtz", "--weight", "4", "--unit-w", "80", "--unit-l", "4", "--fingers", "8",
              "--resistor", "1,4.79,29", "--cascode", "--name", "rtz_b"],
    "dacarray": ["array", "dac", "--segment", "B:16x4", "--segment", "C:8x1", "--place", "centroid",
                 "--dummies", "1", "--ring", "ptap"],
}
DEVICE_PREFIXES = ("nmos_", "pmos_", "rppd_")


def build(name, folder):
    """Builds one of CELLS into folder as the command line does, and returns its GDS path."""
    out = folder / name
    if cli.main(CELLS[name] + ["--out", str(out)]) != 0:
        raise RuntimeError("building %s failed" % name)
    return out / (name + ".gds")


def digest(path):
    """Size, device count and a SHA-256 of every layer's merged geometry and labels."""
    layout = kdb.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError("%s has %d top cells, not one" % (path, len(tops)))
    top = tops[0]
    box = top.bbox()
    devices = sum(1 for instance in top.each_inst() if instance.cell.name.startswith(DEVICE_PREFIXES))
    result = {"width": box.width(), "height": box.height(), "devices": devices}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        region = kdb.Region(top.begin_shapes_rec(index))
        region.merge()
        texts = sorted("%s %d %d" % (shape.text.string, shape.text.x, shape.text.y)
                       for shape in top.shapes(index).each(kdb.Shapes.STexts))
        if region.is_empty() and not texts:
            continue
        polygons = sorted(str(polygon) for polygon in region.each())
        text = "\n".join(polygons + texts)
        result["%d/%d" % (info.layer, info.datatype)] = hashlib.sha256(text.encode()).hexdigest()[:16]
    return result


def read_reference(path):
    """cell -> {key: value} from the committed reference; a garbled line fails."""
    reference = {}
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            line = line.strip()
            if not line or line.startswith("#"):
                continue
            words = line.split()
            if len(words) != 3:
                raise ValueError("line %d of %s is garbled: %s" % (number, path, line))
            cell, key, value = words
            reference.setdefault(cell, {})[key] = int(value) if key in ("width", "height", "devices") else value
    return reference
