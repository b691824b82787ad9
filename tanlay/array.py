"""The current-cell array: RtzCells placed by CentroidArray and drawn flat by the band engine."""
import numpy as np
from laygo2.object.physical import Text

from . import layout as engine
from . import tech
from .guardring import GuardRing
from .placement import CentroidArray, parse_segments
from .primitives import RtzCell
from .primitives.analog import tile_bands
from .primitives.base import Primitive, PrimitiveError, renamed
from .primitives.bias import BiasTile
from .primitives.gates import Inverter

SHARED = ("CLK", "IREF", "OUTA", "OUTB", "DUMP", "VDD", "VSS")
DATA_NAMES = {"B": "DB", "C": "DC"}
WEIGHTS = {"B": 4, "C": 1}

# tiles to the inner ptap ring, and between the rings
RING_CLEARANCE = 1000
ISOLATION_CLEARANCE = 1000

# outputs, bias and supply leave at the bottom edge, data and clock at the top
OUTPUT_BUS = ("OUTA", "OUTB", "DUMP")
BOTTOM_PINS = OUTPUT_BUS + ("IREF", "VDD")

# VSS mesh: the engine's Metal5 and TopMetal1 straps, the TopMetal1 straps run down to the ptap rings
DROP_PAD = 480
DROP_TOP_PAD = 700
DROP_CLEARANCE = 1000


class DummyTile(Primitive):
    """A unit tile whose devices all sit on VSS, for the edges of the tile rows."""

    ports = ("VSS",)

    def __init__(self, tile):
        self.tile = tile

    @property
    def cell_name(self):
        return "dummy_" + self.tile.cell_name

    def devices(self):
        mapping = {net: "VSS" for device in self.tile.devices() for net in (device.d, device.g, device.s)}
        return renamed(self.tile.devices(), "D", mapping)


class ClockBuffer(Primitive):
    """Two inverters that give one cell row its own copy of CLK."""

    ports = ("A", "Y", "VDD", "VSS")
    cell_name = "clock_buffer"

    def parts(self):
        # PMOS of 2 um at most, because a taller NWell row makes the deck grow nBuLay under it
        return [("I0", Inverter(n_w=500, p_w=1000), {"A": "A", "Y": "MID", "VHI": "VDD"}),
                ("I1", Inverter(n_w=1000, p_w=2000), {"A": "MID", "Y": "Y", "VHI": "VDD"})]


class DacArray(Primitive):
    """Segments of RtzCells in a common-centroid arrangement, with dummy tiles around every tile row."""

    def __init__(self, segments=("B:16x4", "C:8x1"), rows=None, dummies=1, name="dacarray", **cell_options):
        if isinstance(dummies, bool) or not isinstance(dummies, int) or dummies < 0:
            raise PrimitiveError("dummies must be a whole number of 0 or more")
        self.segments = parse_segments(list(segments))
        for segment in self.segments:
            if segment.name not in DATA_NAMES:
                raise PrimitiveError("segment %s is not one of %s" % (segment.name, ", ".join(sorted(DATA_NAMES))))
            if segment.weight != WEIGHTS[segment.name]:
                raise PrimitiveError("segment %s has weight %d, the cells are drawn for %d" % (
                    segment.name, segment.weight, WEIGHTS[segment.name]))
        self.placement = CentroidArray(self.segments, rows=rows, dummies=0).place()
        self.dummies = dummies
        self.name = name
        self.cell_types = {group: RtzCell(WEIGHTS[group], **cell_options) for group in DATA_NAMES}
        self.tile = self.cell_types["C"].tile
        self.dummy_tile = DummyTile(self.tile)
        self.buffer = ClockBuffer()
        self.bias = BiasTile(tile=self.tile)

        # cells by row, numbered per segment from the bottom left
        counters = {group: 0 for group in DATA_NAMES}
        self.rows = []
        for row in self.placement.slots:
            cells = []
            for group in row:
                index = counters[group]
                counters[group] += 1
                cells.append(("X%s%d" % (group, index), group, "%s%d" % (DATA_NAMES[group], index)))
            self.rows.append(cells)
        self.data_ports = ["%s%d" % (DATA_NAMES[segment.name], index)
                           for segment in self.segments for index in range(segment.count)]
        self.ports = tuple(self.data_ports) + SHARED

    @property
    def cell_name(self):
        return self.name

    def cell(self, group):
        return self.cell_types[group]

    def cell_mapping(self, group, data, number):
        """The nets of a cell's ports in row number: its own data bit and the row's clock."""
        mapping = {port: port for port in self.cell(group).ports}
        mapping.update(D=data, CLK="CLK%d" % number)
        return mapping

    def parts(self):
        parts = []
        for number, cells in enumerate(self.rows):
            parts.append(("CB%d" % number, self.buffer, {"A": "CLK", "Y": "CLK%d" % number}))
            for instance, group, data in cells:
                parts.append((instance[1:], self.cell(group), self.cell_mapping(group, data, number)))
        for index in range(self.dummy_count()):
            parts.append(("DT%d" % index, self.dummy_tile, {}))
        parts.append(("BIAS", self.bias, {port: port for port in self.bias.ports}))
        return parts

    def bias_bands(self):
        """The bias tile in the middle of the array, with the bands of the cell on its own."""
        return self.bias.bands(prefix="BIAS")

    def tile_columns(self, cells):
        """Tiles of a row of cells in each of its tile bands, as (prefix or None for a dummy) lists."""
        depth = max(len(self.cell(group).tile_order()) // 2 for _, group, _ in cells)
        columns = []
        for band in range(depth):
            entries = []
            for instance, group, _ in cells:
                cell = self.cell(group)
                tiles = [prefix for prefix, part, _ in cell.parts() if part is cell.tile]
                chunk = tiles[2 * band:2 * band + 2]
                entries += [(instance, prefix) for prefix in chunk] + [None] * (2 - len(chunk))
            columns.append(entries)
        return columns

    def dummy_count(self):
        count = 0
        for cells in self.rows:
            columns = self.tile_columns(cells)
            width = len(columns[0]) + 2 * self.dummies
            count += 2 * self.dummies * width
            for entries in columns:
                count += 2 * self.dummies + entries.count(None)
        return count

    def bands(self):
        bands = []
        dummy_index = 0

        def dummy():
            nonlocal dummy_index
            devices = renamed(self.dummy_tile.devices(), "DT%d" % dummy_index, {})
            dummy_index += 1
            return devices

        for number, cells in enumerate(self.rows):
            columns = self.tile_columns(cells)
            width = len(columns[0]) + 2 * self.dummies
            by_cell = {instance: (self.cell(group), self.cell_mapping(group, data, number))
                       for instance, group, data in cells}

            # tile rows with a dummy row below and above and dummy columns at both ends
            for _ in range(self.dummies):
                bands += tile_bands(sum((dummy() for _ in range(width)), []))
            for entries in columns:
                devices = sum((dummy() for _ in range(self.dummies)), [])
                for entry in entries:
                    if entry is None:
                        devices += dummy()
                        continue
                    instance, prefix = entry
                    cell, mapping = by_cell[instance]
                    tile_mapping = next(m for p, part, m in cell.parts() if p == prefix)
                    devices += part_devices(instance, mapping, prefix, cell.tile, tile_mapping)
                devices += sum((dummy() for _ in range(self.dummies)), [])
                bands += tile_bands(devices)
            for _ in range(self.dummies):
                bands += tile_bands(sum((dummy() for _ in range(width)), []))

            # switches, then the logic of every cell, with the row's clock buffer first
            switches, nlogic, plogic = [], [], []
            buffer = renamed(self.buffer.devices(), "CB%d" % number, {"A": "CLK", "Y": "CLK%d" % number})
            nlogic += [device for device in buffer if device.kind in engine.BAND_KINDS["nmos"]]
            plogic += [device for device in buffer if device.kind in engine.BAND_KINDS["pmos"]]
            for instance, group, data in cells:
                cell, mapping = by_cell[instance]
                for part_prefix, part, part_mapping in cell.parts():
                    if part is cell.tile:
                        continue
                    devices = part_devices(instance, mapping, part_prefix, part, part_mapping)
                    if part is cell.steering:
                        switches += devices
                    else:
                        nlogic += [device for device in devices if device.kind in engine.BAND_KINDS["nmos"]]
                        plogic += [device for device in devices if device.kind in engine.BAND_KINDS["pmos"]]
            # Each cell's switches go under its own drivers. Packed at the left end of the row, their
            # gate tracks ran side by side for up to 290 um and coupled 50 to 60 fF into each other.
            bands.append(engine.Band("nmos", switches, "VSS", align_gates=True))
            bands.append(engine.Band("nmos", nlogic, "VSS"))
            bands.append(engine.Band("pmos", plogic, "VDD"))
            if number == len(self.rows) // 2 - 1:
                bands += self.bias_bands()
        if dummy_index != self.dummy_count():
            raise PrimitiveError("drew %d dummy tiles, counted %d" % (dummy_index, self.dummy_count()))
        return bands

    def subckts(self):
        return self.hierarchical_subckts()

    def rings(self, width, height, holes=()):
        """The inner ptap ring, the NWell ring over nBuLay and the outer ptap ring around a drawing.

        holes are the wells that sit at another net than VDD, which the nBuLay
        leaves out.
        """
        inner = GuardRing((-RING_CLEARANCE, -RING_CLEARANCE, round_up(width) + RING_CLEARANCE,
                           round_up(height) + RING_CLEARANCE), clearance=0)
        isolation = GuardRing(inner.outer, clearance=ISOLATION_CLEARANCE, kind="nwell", holes=tuple(holes))
        outer = GuardRing(isolation.outer, clearance=ISOLATION_CLEARANCE)
        return inner, isolation, outer

    def edges(self):
        edges = {net: "bottom" for net in BOTTOM_PINS}
        edges.update({net: "top" for net in self.data_ports + ["CLK"]})
        return edges

    def layout(self, templates):
        reach = -self.rings(GRID, GRID)[-1].outer[1]
        labelled = [port for port in self.ports if port != "VSS"]
        drawn = engine.draw(self.cell_name, self.bands(), labelled, templates, edges=self.edges(),
                            edge_reach=reach, buses=[OUTPUT_BUS], straps=("VSS",))
        design = drawn.design
        holes = [box for net, box in drawn.wells if net != "VDD"]
        inner, isolation, outer = self.rings(drawn.width, drawn.height, holes)
        for ring in (inner, isolation, outer):
            ring.draw(design)
        drawn.ring = outer
        drawn.rings = (inner, isolation, outer)

        # TopMetal1 straps over the Metal5 straps, from the bottom edge to the top band
        bottom = ring_y(outer) - tech.TOP_VIA // 2 - tech.TOP_METAL_VIA_ENCLOSURE
        drawn.top_straps = engine.top_straps(design, round_up(drawn.width), drawn.straps, bottom,
                                             round_up(drawn.height))
        bottom_spines = [x for net, (x, span) in drawn.spines.items() if span[0] < 0]
        for x in drawn.top_straps:
            reach = engine.TOP_STRAP_WIDTH // 2 - tech.TOP_METAL_VIA_ENCLOSURE - DROP_TOP_PAD
            drop = free_spot(x, reach, bottom_spines)
            for ring in (inner, outer):
                drop_to_ring(design, drop, ring_y(ring), top=True)
        centre = drawn.top_straps[len(drawn.top_straps) // 2]
        design.append(Text(xy=np.array([centre, outer.outer[1] + engine.TOP_STRAP_WIDTH // 2]),
                           layer=["TopMetal1", "text"], text="VSS"))

        # the NWell ring on VDD through the VDD spine
        drop_to_ring(design, drawn.spines["VDD"][0], ring_y(isolation), top=False)
        return drawn


def part_devices(instance, mapping, part_prefix, part, part_mapping):
    """A part of a cell instance as flat devices: the cell's ports on their array nets, its inner
    nets under the instance's name."""
    prefix = instance[1:]
    inner = {net: mapping.get(net, "%s_%s" % (prefix, net)) for net in part_mapping.values()}
    return renamed(part.devices(), "%s_%s" % (prefix, part_prefix),
                   {port: inner[net] for port, net in part_mapping.items()})


def cut(design, layer, x, y, size):
    engine.box(design, layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)


def ring_y(ring):
    """The middle of a ring's bottom side."""
    return ring.centre[1]


def free_spot(x, reach, spines):
    """The point nearest x, within reach of it, at least DROP_CLEARANCE from every spine."""
    for offset in sorted(range(-reach, reach + 1, GRID), key=abs):
        if all(abs(x + offset - spine) >= DROP_CLEARANCE for spine in spines):
            return x + offset
    raise PrimitiveError("no room for a via stack near x = %d nm" % x)


def drop_to_ring(design, x, y, top):
    """A via stack down to a ring's Metal1, from TopMetal1 or from Metal4."""
    if top:
        cut(design, "TopVia1", x, y, tech.TOP_VIA)
        cut(design, "Metal5", x, y, DROP_TOP_PAD)
        cut(design, "Via4", x, y, tech.VIA)
        cut(design, "Metal4", x, y, DROP_PAD)
    for layer in ("Via3", "Metal3", "Via2", "Metal2", "Via1"):
        cut(design, layer, x, y, tech.VIA if layer.startswith("Via") else DROP_PAD)


GRID = 10


def round_up(value, grid=GRID):
    return -(-value // grid) * grid
