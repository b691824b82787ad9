"""Current-source tile and steering switches of a dual return-to-zero subcell."""
import math

from .. import layout as engine
from .. import tech
from .base import Primitive, PrimitiveError, mos, resistor


# The unit: an rppd of 46 kOhm under a thick-oxide source of eight 10 um fingers in weak inversion,
# under the cascode. Thick oxide keeps the gate line free of gate current, so it can be filtered.
UNIT_W = 80000
UNIT_L = 4000
UNIT_FINGERS = 8
UNIT_OXIDE = "thick"
SOURCE_KINDS = {"thin": "nmos", "thick": "nmoshv"}
UNIT_RESISTOR = (1000, 4790, 29)
CASCODE_W = 10000
CASCODE_L = 4000


def split_length(total, segments=None):
    """Segment count and length of a series stack of total length (nm)."""
    if total <= 0:
        raise PrimitiveError("unit length must be positive")
    if total % tech.SIZE_GRID:
        raise PrimitiveError("unit length %g um is not on the 10 nm grid" % (total / 1000))
    if segments is None:
        # fewest equal segments of 10 um or less that stay on the 10 nm grid
        fitting = [count for count in range(math.ceil(total / tech.MAX_SIZE), total // tech.MIN_LENGTH + 1)
                   if total % (count * tech.SIZE_GRID) == 0]
        if not fitting:
            raise PrimitiveError("%g um does not split into equal segments of 0.13 to 10 um on the 10 nm grid"
                                 % (total / 1000))
        segments = fitting[0]
    if segments < 1:
        raise PrimitiveError("a stack needs at least one segment")
    if total % (segments * tech.SIZE_GRID):
        raise PrimitiveError("%g um does not split into %d equal segments on the 10 nm grid" % (total / 1000, segments))
    length = total // segments
    if length > tech.MAX_SIZE:
        raise PrimitiveError("segment of %g um is longer than the kit's 10 um" % (length / 1000))
    if length < tech.MIN_LENGTH:
        raise PrimitiveError("segment of %g um is shorter than the kit's 0.13 um" % (length / 1000))
    return segments, length


def split_width(total, kind="nmos", largest=None):
    """Fewest equal fingers of largest (the kit's largest width by default) or less, on the 10 nm grid,
    for total width (nm)."""
    least_width, _, kit_largest = tech.size_limits(kind)
    largest = largest or kit_largest
    if total <= 0:
        raise tech.TechError("%s W must be positive" % kind)
    if total % tech.SIZE_GRID:
        raise tech.TechError("%s W = %g um is not on the 10 nm grid" % (kind, total / 1000))
    for count in range(math.ceil(total / largest), min(total // least_width, tech.MAX_FINGERS) + 1):
        if total % (count * tech.SIZE_GRID) == 0:
            return count
    raise tech.TechError("%s W = %g um does not split into at most %d equal fingers of %g to %g um on the 10 nm grid"
                         % (kind, total / 1000, tech.MAX_FINGERS, least_width / 1000, largest / 1000))


class CascodeMirror(Primitive):
    """One unit tile: an optional rppd to VSS, the source (a series stack of segments, each drawn with
    fingers) and an optional cascode.

    The resistor is (w, l, bends) of the kit's PCell, l being one segment of
    bends + 1. Its top is DEG, the source's drain SRC.
    """

    ports = ("OUT", "VBN", "VCAS", "VSS")

    def __init__(self, unit_w=UNIT_W, unit_l=UNIT_L, segments=None, cascode=True, cascode_w=CASCODE_W,
                 cascode_l=CASCODE_L, fingers=UNIT_FINGERS, resistor=UNIT_RESISTOR, oxide=UNIT_OXIDE):
        if oxide not in SOURCE_KINDS:
            raise PrimitiveError("the source oxide is thin or thick, not %r" % (oxide,))
        self.oxide = oxide
        self.source_kind = SOURCE_KINDS[oxide]
        self.unit_w, self.unit_l = unit_w, unit_l
        self.segments, self.segment_l = split_length(unit_l, segments)
        if fingers is None:
            fingers = split_width(unit_w, self.source_kind)
        tech.check_fingers(unit_w, self.segment_l, fingers, self.source_kind)
        self.fingers = fingers
        self.cascode = cascode
        self.cascode_w, self.cascode_l = cascode_w, cascode_l
        if cascode:
            tech.check_size(cascode_w, cascode_l)
        if resistor is not None:
            if len(resistor) != 3:
                raise PrimitiveError("the resistor is (w, l, bends), not %r" % (resistor,))
            tech.check_resistor(*resistor)
            resistor = tuple(resistor)
        self.resistor = resistor

    @property
    def cell_name(self):
        name = "cascode_mirror_w%d_l%d_s%d" % (self.unit_w, self.unit_l, self.segments)
        if self.fingers > 1:
            name += "_f%d" % self.fingers
        if self.resistor:
            name += "_r%d_%d_%d" % self.resistor
        if self.cascode:
            name += "_c%d_%d" % (self.cascode_w, self.cascode_l)
        if self.oxide == "thick":
            name += "_hv"
        return name

    @property
    def source_variant(self):
        """Template of a source segment, by which the layout rule check finds the unit tiles."""
        return tech.variant_name(self.source_kind, self.unit_w, self.segment_l, self.fingers)

    @property
    def ports_used(self):
        return self.ports if self.cascode else ("OUT", "VBN", "VSS")

    def bands(self):
        return tile_bands(self.devices())

    def devices(self):
        top = "SRC" if self.cascode else "OUT"
        devices = []
        below = "VSS"
        if self.resistor:
            devices.append(resistor("R", *self.resistor, "DEG", "VSS"))
            below = "DEG"
        for index in range(self.segments):
            above = top if index == self.segments - 1 else "N%d" % (index + 1)
            devices.append(mos("S%d" % index, self.source_kind, self.unit_w, self.segment_l, above, "VBN", below,
                               fingers=self.fingers))
            below = above
        if self.cascode:
            devices.append(mos("C", "nmos", self.cascode_w, self.cascode_l, "OUT", "VCAS", "SRC"))
        return devices


def tile_bands(devices):
    """A row of unit tiles as bands: their resistors, if they have any, in a band below the MOS."""
    resistors = [device for device in devices if device.kind == "rppd"]
    others = [device for device in devices if device.kind != "rppd"]
    return ([engine.Band("nmos", resistors, "VSS")] if resistors else []) + [engine.Band("nmos", others, "VSS")]


class SteeringPair(Primitive):
    """Three switches on a common tail: to OUTA, OUTB and the throwaway node."""

    ports = ("TAIL", "SA", "SB", "SD", "OUTA", "OUTB", "DUMP", "VSS")

    def __init__(self, weight=1, unit_switch_w=1000, length=130):
        if weight < 1:
            raise PrimitiveError("weight must be 1 or more")
        self.weight = weight
        self.width = unit_switch_w * weight
        self.length = length
        tech.check_size(self.width, length)

    @property
    def cell_name(self):
        return "steering_w%d_l%d" % (self.width, self.length)

    def devices(self):
        return [mos("A", "nmos", self.width, self.length, "OUTA", "SA", "TAIL"),
                mos("B", "nmos", self.width, self.length, "OUTB", "SB", "TAIL"),
                mos("D", "nmos", self.width, self.length, "DUMP", "SD", "TAIL")]
