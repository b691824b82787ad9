"""The current-cell array: RtzCells placed by CentroidArray and drawn flat by the band engine."""
from . import layout as engine
from .guardring import GuardRing
from .placement import CentroidArray, parse_segments
from .primitives import RtzCell
from .primitives.base import Device, Primitive, PrimitiveError, renamed
from .primitives.bias import BiasTile
from .primitives.gates import Inverter

SHARED = ("CLK", "IREF", "OUTA", "OUTB", "DUMP", "VDD", "VSS")
PMOS_FINGER = 2000
DATA_NAMES = {"B": "DB", "C": "DC"}
WEIGHTS = {"B": 4, "C": 1}
RING_CLEARANCE = 1000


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

    def parts(self):
        parts = []
        for number, cells in enumerate(self.rows):
            parts.append(("CB%d" % number, self.buffer, {"A": "CLK", "Y": "CLK%d" % number}))
            for instance, group, data in cells:
                cell = self.cell(group)
                mapping = {port: port for port in cell.ports}
                mapping.update(D=data, CLK="CLK%d" % number)
                parts.append((instance[1:], cell, mapping))
        for index in range(self.dummy_count()):
            parts.append(("DT%d" % index, self.dummy_tile, {}))
        parts.append(("BIAS", self.bias, {port: port for port in self.bias.ports}))
        return parts

    def bias_bands(self):
        """The bias tile in the middle of the array: its circuit, its MOS capacitors, its PMOS."""
        devices = renamed(self.bias.devices(), "BIAS", {port: port for port in self.bias.ports})
        capacitors = [device for device in devices
                      if device.kind == "nmos" and device.d == device.s == device.b == "VSS" != device.g]
        circuit = [device for device in devices if device.kind == "nmos" and device not in capacitors]
        pmos = split_fingers([device for device in devices if device.kind == "pmos"])
        half = (len(capacitors) + 1) // 2
        bands = [engine.Band("nmos", circuit, "VSS")]
        for chunk in (capacitors[:half], capacitors[half:]):
            if chunk:
                bands.append(engine.Band("nmos", chunk, "VSS"))
        bands.append(engine.Band("pmos", pmos, "VDD"))
        return bands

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
            by_cell = {}
            for instance, group, data in cells:
                cell = self.cell(group)
                mapping = {port: port for port in cell.ports}
                mapping.update(D=data, CLK="CLK%d" % number)
                by_cell[instance] = (cell, mapping)

            # tile rows with a dummy row below and above and dummy columns at both ends
            for _ in range(self.dummies):
                bands.append(engine.Band("nmos", sum((dummy() for _ in range(width)), []), "VSS"))
            for entries in columns:
                devices = sum((dummy() for _ in range(self.dummies)), [])
                for entry in entries:
                    if entry is None:
                        devices += dummy()
                        continue
                    instance, prefix = entry
                    cell, mapping = by_cell[instance]
                    tile_mapping = dict(next(m for p, part, m in cell.parts() if p == prefix))
                    inner = {net: mapping.get(net, "%s_%s" % (instance[1:], net)) for net in tile_mapping.values()}
                    tile_mapping = {port: inner[net] for port, net in tile_mapping.items()}
                    devices += renamed(cell.tile.devices(), "%s_%s" % (instance[1:], prefix), tile_mapping)
                devices += sum((dummy() for _ in range(self.dummies)), [])
                bands.append(engine.Band("nmos", devices, "VSS"))
            for _ in range(self.dummies):
                bands.append(engine.Band("nmos", sum((dummy() for _ in range(width)), []), "VSS"))

            # switches, then the logic of every cell, with the row's clock buffer first
            switches, nlogic, plogic = [], [], []
            buffer = renamed(self.buffer.devices(), "CB%d" % number, {"A": "CLK", "Y": "CLK%d" % number})
            nlogic += [device for device in buffer if device.kind == "nmos"]
            plogic += [device for device in buffer if device.kind == "pmos"]
            for instance, group, data in cells:
                cell, mapping = by_cell[instance]
                prefix = instance[1:]
                for part_prefix, part, part_mapping in cell.parts():
                    if part is cell.tile:
                        continue
                    inner = {net: mapping.get(net, "%s_%s" % (prefix, net)) for net in part_mapping.values()}
                    devices = renamed(part.devices(), "%s_%s" % (prefix, part_prefix),
                                      {port: inner[net] for port, net in part_mapping.items()})
                    if part is cell.steering:
                        switches += devices
                    else:
                        nlogic += [device for device in devices if device.kind == "nmos"]
                        plogic += [device for device in devices if device.kind == "pmos"]
            bands.append(engine.Band("nmos", switches, "VSS"))
            bands.append(engine.Band("nmos", nlogic, "VSS"))
            bands.append(engine.Band("pmos", plogic, "VDD"))
            if number == len(self.rows) // 2 - 1:
                bands += self.bias_bands()
        if dummy_index != self.dummy_count():
            raise PrimitiveError("drew %d dummy tiles, counted %d" % (dummy_index, self.dummy_count()))
        return bands

    def subckts(self):
        return self.hierarchical_subckts()

    def layout(self, templates):
        drawn = engine.draw(self.cell_name, self.bands(), list(self.ports), templates)
        ring = GuardRing((-RING_CLEARANCE, -RING_CLEARANCE, round_up(drawn.width) + RING_CLEARANCE,
                          round_up(drawn.height) + RING_CLEARANCE), clearance=0)
        ring.draw(drawn.design)
        drawn.ring = ring
        return drawn


def split_fingers(devices, limit=PMOS_FINGER):
    """Draws a PMOS wider than limit as equal parallel fingers, which LVS merges again.

    A PMOS row taller than about 3 um makes the DRC deck grow nBuLay under its
    NWell, which meets the ntaps' own nBuLay in slivers under 1 um (NBL.a).
    """
    result = []
    for device in devices:
        if device.w <= limit:
            result.append(device)
            continue
        count = -(-device.w // limit)
        width = -(-device.w // count // 10) * 10
        if width * count != device.w:
            raise PrimitiveError("%s of %d nm does not split into %d equal fingers on the 10 nm grid" % (
                device.name, device.w, count))
        for index in range(count):
            result.append(Device("%s_F%d" % (device.name, index), device.kind, width, device.l,
                                 device.d, device.g, device.s, device.b))
    return result


def round_up(value, grid=10):
    return -(-value // grid) * grid
