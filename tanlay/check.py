"""Own layout checks that signoff does not make.

    python -m tanlay.check latchup GDS [GDS ...]
    python -m tanlay.check rules GDS

latchup: every P+ active in NWell lies within 20 um of an NWell tie inside the
same NWell (the kit's LU.a). signoff's DRC runs the kit's deck, which checks
LU.b but not LU.a, so this check stands in for it.

rules: the array's own layout rules. A closed ptap ring encloses every device,
a closed NWell ring with its tie encloses that ring, nBuLay covers the inside of
the NWell ring but for openings around NWell islands and ends under it, a second
ptap ring encloses the NWell ring, and every active unit tile has dummy tiles
beyond it on all four sides.
"""
import os
import re
import sys

import klayout.db as kdb

from . import tech
from .gds import NAME_PROPERTY
from .guardring import HOLE_MARGIN
from .primitives.analog import CascodeMirror


class CheckError(Exception):
    pass


def _read_top(path):
    if not os.path.isfile(path):
        raise CheckError("no GDS %s" % path)
    layout = kdb.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError("unreadable GDS %s: %s" % (path, str(error).splitlines()[0]))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError("%s has %d top cells, not one" % (path, len(tops)))
    return layout, tops[0]


def _region(layout, cell, name):
    index = layout.find_layer(*tech.LAYERS[name])
    if index is None:
        return kdb.Region()
    region = kdb.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def nwell_latchup(path, limit_nm=tech.LATCHUP_MAX):
    """Returns a line per P+ active in NWell farther than limit_nm from an NWell tie."""
    layout, top = _read_top(path)
    scale = 1.0 / (layout.dbu * 1000)
    active = _region(layout, top, "Activ")
    psd = _region(layout, top, "pSD")
    nwell = _region(layout, top, "NWell")
    p_active = (active & psd) & nwell
    ties = (active - psd) & nwell
    findings = []
    if p_active.is_empty():
        return findings

    # reach of the ties, grown inside their own well
    reach = kdb.Region()
    for well in nwell.each():
        own = kdb.Region(well)
        reach += (ties & own).sized(int(round(limit_nm * scale))) & own
    reach.merge()
    for polygon in (p_active - reach).each():
        box = polygon.bbox()
        findings.append("%s: P+ active at (%.2f, %.2f) um is more than %.1f um from an NWell tie (LU.a)" % (
            os.path.basename(path), box.left * layout.dbu, box.bottom * layout.dbu, limit_nm / 1000.0))
    return findings


def _top_region(layout, top, name):
    index = layout.find_layer(*tech.LAYERS[name])
    region = kdb.Region() if index is None else kdb.Region(top.shapes(index))
    region.merge()
    return region


def _closed(region):
    """Closed rings of a region as (outer box, hole box), smallest first."""
    rings = []
    for polygon in region.each():
        if polygon.holes() > 0:
            hole = kdb.Polygon(list(polygon.each_point_hole(0))).bbox()
            rings.append((polygon.bbox(), hole))
    return sorted(rings, key=lambda ring: ring[0].area())


def _inside(box, hole):
    return hole.contains(box.p1) and hole.contains(box.p2)


def _ring_findings(layout, top, name):
    """The rings drawn in the top cell: a ptap ring around every device, an NWell ring
    with its N+ tie around that, nBuLay that covers the inside of the NWell ring and
    ends under it, and an outer ptap ring around the NWell ring."""
    devices = kdb.Box()
    for instance in top.each_inst():
        devices += instance.bbox()
    active = _top_region(layout, top, "Activ")
    psd = _top_region(layout, top, "pSD")
    nwell = _top_region(layout, top, "NWell")
    buried = _top_region(layout, top, "nBuLay")
    findings = []

    # NWell ring and its tie
    wells = [ring for ring in _closed(nwell) if _inside(devices, ring[1])]
    ties = [ring for ring in _closed((active - psd) & nwell) if _inside(devices, ring[1])]
    well = wells[0] if wells else None
    if well is None:
        findings.append("%s: no closed NWell ring around the array" % name)
    elif not ties:
        findings.append("%s: the NWell ring has no closed N+ tie" % name)

    # ptap ring around the tiles, inside the NWell ring
    ptap = active & psd
    ptap_rings = _closed(ptap)
    inner = [ring for ring in ptap_rings
             if _inside(devices, ring[1]) and (well is None or _inside(ring[0], well[1]))]
    if not inner:
        near = ptap if well is None else ptap & kdb.Region(well[1])
        if near.is_empty():
            findings.append("%s: no ptap ring around the tiles" % name)
        elif not _closed(near):
            findings.append("%s: the ptap ring around the tiles is open" % name)
        else:
            findings.append("%s: the ptap ring around the tiles does not enclose every device" % name)

    # nBuLay under the inside of the NWell ring, ending under the ring
    if buried.is_empty():
        findings.append("%s: no nBuLay under the array" % name)
    elif well is not None:
        # an NWell island may stand in an opening of its own, as the bias tile's filter well does
        islands = kdb.Region([polygon for polygon in nwell.each() if _inside(polygon.bbox(), well[1])])
        if not (kdb.Region(well[1]) - buried - islands.sized(HOLE_MARGIN)).is_empty():
            findings.append("%s: nBuLay does not cover everything inside the NWell ring but the openings "
                            "around NWell islands" % name)
        if not (buried - kdb.Region(well[0])).is_empty():
            findings.append("%s: nBuLay reaches past the NWell ring" % name)

    # outer ptap ring
    if well is not None and not [ring for ring in ptap_rings if _inside(well[0], ring[1])]:
        findings.append("%s: no outer ptap ring around the NWell ring" % name)
    return findings


def _dummy_findings(layout, top, name, unit_cell):
    """Every active unit-source segment has dummy segments left, right, below and above it."""
    tiles = []
    for instance in top.each_inst():
        if instance.cell.name != unit_cell:
            continue
        label = instance.property(NAME_PROPERTY)
        if label is None:
            raise CheckError("%s: a %s instance carries no name" % (name, unit_cell))
        tiles.append((str(label), instance.bbox()))
    if not tiles:
        raise CheckError("%s has no %s instances to check" % (name, unit_cell))
    findings = []
    for label, box in tiles:
        # the cells' own tiles only; the bias tile's devices of the same size are not unit tiles
        if label.startswith("DT") or not re.match(r"[A-Z]+\d+_T\d+", label):
            continue
        row = [(other, other_box) for other, other_box in tiles if other_box.bottom == box.bottom]
        column = [(other, other_box) for other, other_box in tiles
                  if other_box.left < box.right and box.left < other_box.right]
        sides = {
            "left": [other for other, other_box in row if other_box.right <= box.left],
            "right": [other for other, other_box in row if other_box.left >= box.right],
            "below": [other for other, other_box in column if other_box.top <= box.bottom],
            "above": [other for other, other_box in column if other_box.bottom >= box.top],
        }
        for side, others in sides.items():
            if not any(other.startswith("DT") for other in others):
                where = "to its %s" % side if side in ("left", "right") else "%s it" % side
                findings.append("%s: tile %s at (%.2f, %.2f) um has no dummy tile %s" % (
                    name, label, box.left * layout.dbu, box.bottom * layout.dbu, where))
    return findings


def layout_rules(path, unit_cell=None):
    """The array's own rules; returns a line per finding."""
    if unit_cell is None:
        unit_cell = CascodeMirror().source_variant
    layout, top = _read_top(path)
    name = os.path.basename(path)
    return _ring_findings(layout, top, name) + _dummy_findings(layout, top, name, unit_cell)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    checks = {"latchup": nwell_latchup, "rules": layout_rules}
    if len(argv) < 2 or argv[0] not in checks:
        print("usage: python -m tanlay.check latchup|rules GDS [GDS ...]", file=sys.stderr)
        return 2
    findings = []
    for path in argv[1:]:
        try:
            findings += checks[argv[0]](path)
        except CheckError as error:
            print("check: %s" % error, file=sys.stderr)
            return 2
    for line in findings:
        print(line)
    print("%s: %d finding(s) in %d layout(s)" % (argv[0], len(findings), len(argv) - 1))
    return 1 if findings else 0


if __name__ == "__main__":
    sys.exit(main())
