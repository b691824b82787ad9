"""Own layout checks that signoff does not make.

    python -m tanlay.check latchup GDS [GDS ...]
    python -m tanlay.check rules GDS

latchup: every P+ active in NWell lies within 20 um of an NWell tie inside the
same NWell (the kit's LU.a). signoff's DRC runs the kit's deck, which checks
LU.b but not LU.a, so this check stands in for it. A layout without Activ,
NWell or pSD fails, because there would be nothing to check.

rules: the array's own layout rules. A closed ptap ring encloses every device,
a closed NWell ring with its tie encloses that ring, nBuLay covers the inside of
the NWell ring but for openings around NWell islands and ends under it, a second
ptap ring encloses the NWell ring, and every active unit tile has dummy tiles
on all four sides within its own band of tiles.
"""
import math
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


# sides of the polygon that stands in for the circle of the rule's reach
REACH_SIDES = 32


def reach_polygon(radius):
    """A polygon of REACH_SIDES corners on a circle of radius (database units), rounded inwards.

    Its reach is the full radius along the axes and diagonals and no less than
    cos(pi / 32) of it in between, 0.096 um short of 20 um.
    """
    points = []
    for index in range(REACH_SIDES):
        angle = 2 * math.pi * index / REACH_SIDES
        points.append(kdb.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return kdb.Polygon(points)


def nwell_latchup(path, limit_nm=tech.LATCHUP_MAX):
    """Returns a line per P+ active in NWell farther than limit_nm from an NWell tie."""
    layout, top = _read_top(path)
    scale = 1.0 / (layout.dbu * 1000)
    active = _region(layout, top, "Activ")
    psd = _region(layout, top, "pSD")
    nwell = _region(layout, top, "NWell")
    for name, region in (("Activ", active), ("NWell", nwell), ("pSD", psd)):
        if region.is_empty():
            raise CheckError("%s has no %s %s, so there is nothing to check for LU.a" % (
                os.path.basename(path), name, tech.LAYERS[name]))
    p_active = (active & psd) & nwell
    ties = (active - psd) & nwell
    findings = []
    if p_active.is_empty():
        return findings

    # reach of the ties, grown inside their own well; sized() would keep square corners and reach 28 um
    circle = reach_polygon(limit_nm * scale)
    reach = kdb.Region()
    for well in nwell.each():
        own = kdb.Region(well)
        reach += (ties & own).minkowski_sum(circle) & own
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


ACTIVE_TILE = re.compile(r"[A-Z]+\d+_T\d+(_S\d+)?")
DUMMY_PREFIX = "DT"
# The bias tile's reference and leg devices share the unit's size but stand in the bias tile's
# own band with no dummies around them. Their mismatch and any edge effect move every unit alike,
# a gain error that the gain_error row counts, and not the mismatch between elements that the
# dummies protect.
BIAS_PREFIX = "BIAS_"


def _nearest(box, tiles, side):
    """The nearest tile on one side of box, in its row or column, and the gap to it (nm)."""
    if side in ("left", "right"):
        line = [tile for tile in tiles if tile[1].bottom == box.bottom]
    else:
        line = [tile for tile in tiles if tile[1].left < box.right and box.left < tile[1].right]
    gaps = {"left": lambda other: box.left - other.right, "right": lambda other: other.left - box.right,
            "below": lambda other: box.bottom - other.top, "above": lambda other: other.bottom - box.top}[side]
    beyond = [(gaps(other), label, other) for label, other in line if gaps(other) >= 0]
    return min(beyond, key=lambda entry: entry[0]) if beyond else None


def _dummy_findings(layout, top, name, unit_cell):
    """Every active unit-source segment has dummy segments left, right, below and above it.

    From each active tile the nearest tile on each side is followed through its band until a
    dummy is met. A gap wider than the tile's longer side ends the band, because a dummy past it
    belongs to another band and shields nothing here.
    """
    tiles = []
    for instance in top.each_inst():
        if instance.cell.name != unit_cell:
            continue
        label = instance.property(NAME_PROPERTY)
        if label is None:
            raise CheckError("%s: a %s instance carries no name" % (name, unit_cell))
        label = str(label)
        if not (label.startswith(DUMMY_PREFIX) or label.startswith(BIAS_PREFIX) or ACTIVE_TILE.fullmatch(label)):
            raise CheckError("%s: %s instance %s is neither an active tile, a dummy tile nor a bias tile device" % (
                name, unit_cell, label))
        tiles.append((label, instance.bbox()))
    if not tiles:
        raise CheckError("%s has no %s instances to check" % (name, unit_cell))
    active = [(label, box) for label, box in tiles if ACTIVE_TILE.fullmatch(label)]
    if not active:
        raise CheckError("%s has no active tile among its %d %s instances" % (name, len(tiles), unit_cell))

    findings = []
    for label, box in active:
        band_gap = max(box.width(), box.height())
        for side in ("left", "right", "below", "above"):
            current, shielded = box, False
            while True:
                nearest = _nearest(current, tiles, side)
                if nearest is None or nearest[0] > band_gap:
                    break
                other_label, current = nearest[1], nearest[2]
                if other_label.startswith(DUMMY_PREFIX):
                    shielded = True
                    break
                if not ACTIVE_TILE.fullmatch(other_label):
                    break
            if not shielded:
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
