"""Guard rings drawn as boxes into a laygo2 Design: a ptap ring, and an NWell ring over an nBuLay box."""
from dataclasses import dataclass

import klayout.db as kdb
import numpy as np
from laygo2.object.physical import Rect

from . import tech

ACTIVE_WIDTH = 780
NTAP_WIDTH = 1000
METAL_WIDTH = 600
CONT_PITCH = 340
PSD_ENCLOSURE = 30
GRID = 10

# NWell beyond the ntap on both sides, and how far inside the NWell's outer edge the nBuLay box ends
NWELL_ENCLOSURE = 500
NBULAY_INSET = 400
# nBuLay kept this far from a well that sits at another net. NBL.d asks 2.2 um of p-well between them,
# and NBL.c 3.2 um to the nBuLay under the well, which the ntap PCell draws; at 2.5 um the DRC found
# NBL.c errors about 0.26 um beyond the well's edge, at 3.5 um none.
HOLE_MARGIN = 3500

KINDS = ("ptap", "nwell")


class RingError(Exception):
    pass


@dataclass
class GuardRing:
    """A closed tie ring around a region, clearance nm outside it.

    A ptap ring is P+ active in pSD. An nwell ring is an N+ tie 1 um wide (the
    kit's NBL.a) in an NWell ring, over an nBuLay box that covers the whole
    region, so that the region becomes an isolated p-well.
    """

    region: tuple
    clearance: int = 1000
    kind: str = "ptap"
    holes: tuple = ()

    def __post_init__(self):
        if self.kind not in KINDS:
            raise RingError("unknown ring kind %r (known: %s)" % (self.kind, ", ".join(KINDS)))
        x0, y0, x1, y1 = self.region
        if x1 <= x0 or y1 <= y0:
            raise RingError("empty region %s" % (self.region,))
        if any(value % GRID for value in tuple(self.region) + (self.clearance,)):
            raise RingError("region and clearance must lie on the %d nm grid" % GRID)
        if self.clearance < 0:
            raise RingError("negative clearance")

    @property
    def active_width(self):
        return ACTIVE_WIDTH if self.kind == "ptap" else NTAP_WIDTH

    @property
    def well_enclosure(self):
        return NWELL_ENCLOSURE if self.kind == "nwell" else 0

    @property
    def inner(self):
        """The inner edge of the ring's active."""
        x0, y0, x1, y1 = self.region
        c = self.clearance + self.well_enclosure
        return (x0 - c, y0 - c, x1 + c, y1 + c)

    @property
    def outer(self):
        """The outer edge of everything the ring draws."""
        x0, y0, x1, y1 = self.inner
        a = self.active_width + self.well_enclosure
        return (x0 - a, y0 - a, x1 + a, y1 + a)

    @property
    def centre(self):
        """The rectangle along the middle of the ring's active, where vias can land."""
        x0, y0, x1, y1 = self.inner
        half = self.active_width // 2
        return (x0 - half, y0 - half, x1 + half, y1 + half)

    def sides(self, grow=0, width=None):
        """The four sides as boxes, centred on the active ring, width wide."""
        active = self.active_width
        width = active if width is None else width
        ix0, iy0, ix1, iy1 = self.inner
        inset = (active - width) // 2
        x0, y0 = ix0 - active + inset - grow, iy0 - active + inset - grow
        x1, y1 = ix1 + active - inset + grow, iy1 + active - inset + grow
        w = width + 2 * grow
        return [
            (x0, y0, x1, y0 + w),
            (x0, y1 - w, x1, y1),
            (x0, y0 + w, x0 + w, y1 - w),
            (x1 - w, y0 + w, x1, y1 - w),
        ]

    def buried(self):
        """The nBuLay box of an nwell ring, or None."""
        if self.kind != "nwell":
            return None
        x0, y0, x1, y1 = self.outer
        return (x0 + NBULAY_INSET, y0 + NBULAY_INSET, x1 - NBULAY_INSET, y1 - NBULAY_INSET)

    def buried_boxes(self):
        """The nBuLay as boxes, with an opening HOLE_MARGIN around each box in holes.

        An NWell over nBuLay joins it, so a well that sits at another net than
        the ring's must stand in an opening of its own.
        """
        whole = self.buried()
        if whole is None:
            return []
        region = kdb.Region(kdb.Box(*whole))
        for hole in self.holes:
            x0, y0, x1, y1 = hole
            opening = kdb.Box(x0 - HOLE_MARGIN, y0 - HOLE_MARGIN, x1 + HOLE_MARGIN, y1 + HOLE_MARGIN)
            if not kdb.Box(*whole).contains(opening.p1) or not kdb.Box(*whole).contains(opening.p2):
                raise RingError("the opening around %s does not fit inside the nBuLay" % (hole,))
            region -= kdb.Region(opening)
        boxes = []
        for polygon in region.decompose_trapezoids_to_region(kdb.TrapezoidDecompositionMode.TD_htrapezoids.to_i()).each():
            if not polygon.is_box():
                raise RingError("the nBuLay around the openings is not made of boxes")
            box = polygon.bbox()
            boxes.append((box.left, box.bottom, box.right, box.top))
        return sorted(boxes)

    def contacts(self):
        """Contact boxes along the middle of each side, one pitch apart, none doubled at corners."""
        half = tech.CONT // 2
        active = self.active_width
        boxes = []
        bottom, top, left, right = self.sides(width=tech.CONT)
        for x0, y0, x1, y1 in (bottom, top):
            count = (x1 - x0 - tech.CONT) // CONT_PITCH + 1
            start = ((x0 + x1) // 2 - (count - 1) * CONT_PITCH // 2) // GRID * GRID
            for index in range(count):
                x = start + index * CONT_PITCH
                boxes.append((x - half, y0, x + half, y1))
        for x0, y0, x1, y1 in (left, right):
            length = y1 - y0 - 2 * (active - tech.CONT) // 2 - 2 * CONT_PITCH
            count = max(length // CONT_PITCH, 0) + 1
            start = ((y0 + y1) // 2 - (count - 1) * CONT_PITCH // 2) // GRID * GRID
            for index in range(count):
                y = start + index * CONT_PITCH
                boxes.append((x0, y - half, x1, y + half))
        return boxes

    def draw(self, design):
        """Adds the ring's boxes to a laygo2 Design and returns its outer edge."""
        def add(layer, box):
            design.append(Rect(xy=np.array([[box[0], box[1]], [box[2], box[3]]]), layer=[layer, "drawing"]))

        for box in self.sides():
            add("Activ", box)
        if self.kind == "ptap":
            for box in self.sides(grow=PSD_ENCLOSURE):
                add("pSD", box)
        else:
            for box in self.sides(grow=self.well_enclosure):
                add("NWell", box)
            for box in self.buried_boxes():
                add("nBuLay", box)
        for box in self.sides(width=METAL_WIDTH):
            add("Metal1", box)
        for box in self.contacts():
            add("Cont", box)
        return self.outer
