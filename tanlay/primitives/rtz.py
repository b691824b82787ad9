"""One dual return-to-zero DAC cell: two subcells, two retiming latches and their drivers."""
from .. import layout as engine
from .analog import (CASCODE_L, CASCODE_W, UNIT_FINGERS, UNIT_L, UNIT_OXIDE, UNIT_RESISTOR, UNIT_W, CascodeMirror,
                     SteeringPair, tile_bands)
from .base import Primitive, PrimitiveError, renamed
from .digital import ClockDelay, PhaseGenerator, RetimingLatch, SwitchDriver
from .gates import Inverter

# subcell 1 steers while CLK is high, subcell 2 while CLK is low
SUBCELLS = (
    ("1", {"EN": "ON1", "DMP": "DMP1", "BIT": "Q1", "BITB": "QB1"}),
    ("2", {"EN": "ON2", "DMP": "DMP2", "BIT": "Q2", "BITB": "QB2"}),
)


class RtzCell(Primitive):
    """A DAC cell of a given weight: 2 x weight unit tiles, two steering pairs, latches and drivers."""

    ports = ("D", "CLK", "VBN", "VCAS", "VSWH", "OUTA", "OUTB", "DUMP", "VDD", "VSS")

    def __init__(self, weight=1, unit_w=UNIT_W, unit_l=UNIT_L, segments=None, cascode=True,
                 cascode_w=CASCODE_W, cascode_l=CASCODE_L, unit_switch_w=1000, delay_l=2000, name=None,
                 fingers=UNIT_FINGERS, resistor=UNIT_RESISTOR, oxide=UNIT_OXIDE):
        if not isinstance(weight, int) or weight < 1:
            raise PrimitiveError("weight must be a whole number of 1 or more")
        self.weight = weight
        self.tile = CascodeMirror(unit_w, unit_l, segments, cascode, cascode_w, cascode_l, fingers, resistor, oxide)
        self.steering = SteeringPair(weight, unit_switch_w)
        self.latch = RetimingLatch()
        self.delay = ClockDelay(delay_l=delay_l)
        self.clock_inverter = Inverter()
        self.phases = PhaseGenerator()
        self.driver = SwitchDriver(weight)
        self.name = name
        self.ports = tuple(port for port in RtzCell.ports if cascode or port != "VCAS")

    @property
    def cell_name(self):
        return self.name or "rtz_w%d" % self.weight

    def tile_order(self):
        """Subcell of each unit tile, interleaved ABBA so both subcells share a centroid."""
        pattern = "1221"
        return [pattern[index % 4] for index in range(2 * self.weight)]

    def parts(self):
        parts = []
        counts = {"1": 0, "2": 0}
        for subcell in self.tile_order():
            parts.append(("T%s%d" % (subcell, counts[subcell]), self.tile,
                          {"OUT": "TAIL" + subcell, "VBN": "VBN", "VCAS": "VCAS"}))
            counts[subcell] += 1
        for subcell, _ in SUBCELLS:
            parts.append(("SW" + subcell, self.steering,
                          {"TAIL": "TAIL" + subcell, "SA": "SA" + subcell, "SB": "SB" + subcell,
                           "SD": "SD" + subcell, "OUTA": "OUTA", "OUTB": "OUTB", "DUMP": "DUMP"}))
        parts.append(("CI", self.clock_inverter, {"A": "CLK", "Y": "CLKB", "VHI": "VDD"}))
        parts.append(("PG", self.phases, {"CLK": "CLK", "CLKB": "CLKB", "ON1": "ON1", "DMP1": "DMP1",
                                           "ON2": "ON2", "DMP2": "DMP2"}))
        parts.append(("DL", self.delay, {"CLK": "CLK", "CKD": "CKD", "CKDB": "CKDB"}))
        # L1 is open while the delayed clock is low, L2 while it is high
        parts.append(("L1", self.latch, {"D": "D", "Q": "Q1", "QB": "QB1", "CKO": "CKDB", "CKC": "CKD"}))
        parts.append(("L2", self.latch, {"D": "Q1", "Q": "Q2", "QB": "QB2", "CKO": "CKD", "CKC": "CKDB"}))
        for subcell, inputs in SUBCELLS:
            mapping = dict(inputs, SA="SA" + subcell, SB="SB" + subcell, SD="SD" + subcell, VSWH="VSWH")
            parts.append(("DR" + subcell, self.driver, mapping))
        return parts

    def bands(self):
        """Tile rows of two tiles each, then the switches, then the logic."""
        bands = []
        tiles = [(prefix, part, mapping) for prefix, part, mapping in self.parts() if part is self.tile]
        for start in range(0, len(tiles), 2):
            devices = []
            for prefix, part, mapping in tiles[start:start + 2]:
                devices += renamed(part.devices(), prefix, mapping)
            bands += tile_bands(devices)
        switches = []
        logic = []
        for prefix, part, mapping in self.parts():
            if part is self.tile:
                continue
            target = switches if part is self.steering else logic
            target += renamed(part.devices(), prefix, mapping)
        bands.append(engine.Band("nmos", switches, "VSS"))
        bands.append(engine.Band("nmos", [d for d in logic if d.kind in engine.BAND_KINDS["nmos"]], "VSS"))
        bands.append(engine.Band("pmos", [d for d in logic if d.kind in engine.BAND_KINDS["pmos"]], "VDD"))
        return bands

    def probes(self):
        """Inner nets of the first tile of each subcell, labelled for the benches."""
        labels = {}
        for prefix, part, _ in self.parts():
            if part is self.tile and prefix.endswith("0"):
                for device in part.devices():
                    for net in (device.d, device.s):
                        if net not in part.ports and net not in ("VDD", "VSS"):
                            labels["%s_%s" % (prefix, net)] = "X%s_%s" % (prefix, net)
        return labels

    def layout(self, templates):
        return engine.draw(self.cell_name, self.bands(), list(self.ports), templates, probes=self.probes())

    def subckts(self):
        return self.hierarchical_subckts()
