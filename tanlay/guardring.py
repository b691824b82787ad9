"""Guard rings: a ptap ring that ties the p-well or substrate, drawn as boxes into a laygo2 Design."""
from dataclasses import dataclass

import numpy as np
from laygo2.object.physical import Rect

from . import tech

ACTIVE_WIDTH = 780
METAL_WIDTH = 600
CONT_PITCH = 340
PSD_ENCLOSURE = 30
GRID = 10


class RingError(Exception):
    pass


@dataclass
class GuardRing:
    """A closed ptap ring of width ACTIVE_WIDTH around a region, clearance nm outside it."""

    region: tuple
    clearance: int = 1000
    kind: str = "ptap"

    def __post_init__(self):
        if self.kind != "ptap":
            raise RingError("only the ptap ring is drawn so far, not %r" % self.kind)
        x0, y0, x1, y1 = self.region
        if x1 <= x0 or y1 <= y0:
            raise RingError("empty region %s" % (self.region,))
        if any(value % GRID for value in tuple(self.region) + (self.clearance,)):
            raise RingError("region and clearance must lie on the %d nm grid" % GRID)
        if self.clearance < 0:
            raise RingError("negative clearance")

    @property
    def inner(self):
        x0, y0, x1, y1 = self.region
        c = self.clearance
        return (x0 - c, y0 - c, x1 + c, y1 + c)

    @property
    def outer(self):
        x0, y0, x1, y1 = self.inner
        a = ACTIVE_WIDTH
        return (x0 - a, y0 - a, x1 + a, y1 + a)

    def sides(self, grow=0, width=ACTIVE_WIDTH):
        """The four sides as boxes, centred on the active ring, width wide."""
        ix0, iy0, ix1, iy1 = self.inner
        inset = (ACTIVE_WIDTH - width) // 2
        x0, y0 = ix0 - ACTIVE_WIDTH + inset - grow, iy0 - ACTIVE_WIDTH + inset - grow
        x1, y1 = ix1 + ACTIVE_WIDTH - inset + grow, iy1 + ACTIVE_WIDTH - inset + grow
        w = width + 2 * grow
        return [
            (x0, y0, x1, y0 + w),
            (x0, y1 - w, x1, y1),
            (x0, y0 + w, x0 + w, y1 - w),
            (x1 - w, y0 + w, x1, y1 - w),
        ]

    def contacts(self):
        """Contact boxes along the middle of each side, one pitch apart, none doubled at corners."""
        half = tech.CONT // 2
        boxes = []
        bottom, top, left, right = self.sides(width=tech.CONT)
        for x0, y0, x1, y1 in (bottom, top):
            count = (x1 - x0 - tech.CONT) // CONT_PITCH + 1
            start = ((x0 + x1) // 2 - (count - 1) * CONT_PITCH // 2) // GRID * GRID
            for index in range(count):
                x = start + index * CONT_PITCH
                boxes.append((x - half, y0, x + half, y1))
        for x0, y0, x1, y1 in (left, right):
            length = y1 - y0 - 2 * (ACTIVE_WIDTH - tech.CONT) // 2 - 2 * CONT_PITCH
            count = max(length // CONT_PITCH, 0) + 1
            start = ((y0 + y1) // 2 - (count - 1) * CONT_PITCH // 2) // GRID * GRID
            for index in range(count):
                y = start + index * CONT_PITCH
                boxes.append((x0, y - half, x1, y + half))
        return boxes

    def draw(self, design):
        """Adds the ring's boxes to a laygo2 Design."""
        def add(layer, box):
            design.append(Rect(xy=np.array([[box[0], box[1]], [box[2], box[3]]]), layer=[layer, "drawing"]))

        for box in self.sides():
            add("Activ", box)
        for box in self.sides(grow=PSD_ENCLOSURE):
            add("pSD", box)
        for box in self.sides(width=METAL_WIDTH):
            add("Metal1", box)
        for box in self.contacts():
            add("Cont", box)
        return self.outer
