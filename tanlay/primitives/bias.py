"""Bias tile of the current-cell array: VBN, VCAS and VSWH, all made from IREF."""
import numpy as np
from laygo2.object.physical import Text

from .. import layout as engine
from .. import tech
from .analog import CascodeMirror, tile_bands
from .base import Device, Primitive, PrimitiveError, mos, renamed, resistor

REFERENCE_TILES = 4
REFERENCE_SOURCE = "R0_SRC"
CAP_SIZE = 10000
PMOS_FINGER = 2000


class BiasTile(Primitive):
    """VBN, VCAS and VSWH for the array, with IREF as the only input.

    Four unit tiles sink IREF, and a source follower from their cascode drain
    drives VBN. A PMOS mirror fed by an uncascoded unit source supplies the
    VCAS replica and the VSWH shunt regulator, which holds VSWH one sense-diode
    drop above the reference tiles' cascode source. The replica is a long
    diode on a copy of the unit's resistor, so VCAS follows the resistor's
    corner as well as the process.
    """

    ports = ("IREF", "VBN", "VCAS", "VSWH", "VDD", "VSS")

    def __init__(self, tile=None, follower=(10000, 1000), follower_load=(10000, 1000),
                 shift=(2500, 1000), zero_gate=(10000, 2000), zero=(1400, 2000), zero_caps=8,
                 pmos=(10000, 2000), vcas_diode=(2150, 10000), vcas_feed_w=9150, vcas_caps=8, sense=(330, 10000),
                 pair=(10000, 1000), pair_load=(1000, 1000), shunt=(1000, 1000), shunt_ratio=12,
                 shunt_bias_w=2500, vswh_sources=8, vswh_caps=16, name="bias_tile"):
        self.tile = tile or CascodeMirror()
        if not self.tile.cascode:
            raise PrimitiveError("the reference tiles need their cascode")
        self.unit_source = CascodeMirror(self.tile.unit_w, self.tile.unit_l, self.tile.segments, cascode=False,
                                         fingers=self.tile.fingers, resistor=self.tile.resistor)
        if self.tile.resistor is None:
            raise PrimitiveError("the VCAS replica copies the unit's resistor, and this unit has none")
        tech.check_size(*vcas_diode)
        self.vcas_diode = vcas_diode
        tech.check_size(vcas_feed_w, pmos[1])
        self.vcas_feed_w = vcas_feed_w
        self.follower, self.follower_load = follower, follower_load
        self.shift, self.zero_gate, self.zero = shift, zero_gate, zero
        self.pmos, self.sense, self.pair, self.pair_load, self.shunt = pmos, sense, pair, pair_load, shunt
        self.shunt_bias_w = shunt_bias_w
        for label, count in (("zero_caps", zero_caps), ("vcas_caps", vcas_caps), ("vswh_caps", vswh_caps),
                             ("vswh_sources", vswh_sources)):
            if not isinstance(count, int) or count < 1:
                raise PrimitiveError("%s must be a whole number of 1 or more" % label)
        if not isinstance(shunt_ratio, int) or shunt_ratio < 2 or shunt_ratio % 2:
            raise PrimitiveError("the shunt is drawn in two halves, so its ratio must be even")
        self.zero_caps, self.vcas_caps, self.vswh_caps = zero_caps, vcas_caps, vswh_caps
        self.shunt_ratio, self.vswh_sources = shunt_ratio, vswh_sources
        self.name = name

    @property
    def cell_name(self):
        return self.name

    def parts(self):
        parts = [("R%d" % index, self.tile, {"OUT": "IREF", "VBN": "VBN", "VCAS": "VCAS"})
                 for index in range(REFERENCE_TILES)]
        # Both legs run without a VCAS cascode, so the mirror starts while VCAS is still at 0
        parts.append(("LEG", self.unit_source, {"OUT": "PG", "VBN": "VBN"}))
        parts.append(("SINK", self.unit_source, {"OUT": "SN", "VBN": "VBN"}))
        return parts

    def replica(self):
        """VCAS one unit-resistor drop and one diode VGS above VSS, fed with the unit current."""
        return [mos("VC_D", "nmos", *self.vcas_diode, "VCAS", "VCAS", "VCASDEG"),
                resistor("VC_R", *self.tile.resistor, "VCASDEG", "VSS")]

    def devices(self):
        devices = []
        for prefix, part, mapping in self.parts():
            devices += renamed(part.devices(), prefix, mapping)
        return devices + self.replica() + self.loop() + self.mirror() + self.regulator() + self.capacitors()

    def bands(self, prefix=None):
        """The circuit's NMOS, the MOS capacitors in two bands, then the PMOS drawn as fingers.

        The array draws the tile with these bands under the prefix BIAS, so
        the cell on its own is the layout that the array holds.
        """
        devices = self.devices()
        if prefix:
            devices = renamed(devices, prefix, {port: port for port in self.ports})
        capacitors = [device for device in devices
                      if device.kind == "nmos" and device.d == device.s == device.b == "VSS" != device.g]
        circuit = [device for device in devices if device.kind != "pmos" and device not in capacitors]
        pmos = split_fingers([device for device in devices if device.kind == "pmos"])
        half = (len(capacitors) + 1) // 2
        bands = tile_bands(circuit)
        for chunk in (capacitors[:half], capacitors[half:]):
            if chunk:
                bands.append(engine.Band("nmos", chunk, "VSS"))
        bands.append(engine.Band("pmos", pmos, "VDD"))
        return bands

    def layout(self, templates):
        """The bands with VSS strapped on Metal5 and TopMetal1, as the array's mesh holds it."""
        labelled = [port for port in self.ports if port != "VSS"]
        drawn = engine.draw(self.cell_name, self.bands(), labelled, templates, straps=("VSS",))
        reach = tech.TOP_VIA // 2 + tech.TOP_METAL_VIA_ENCLOSURE
        centres = [(low + high) // 2 // 10 * 10 for low, high in drawn.straps]
        bottom, top = min(centres) - reach, max(centres) + reach
        drawn.top_straps = engine.top_straps(drawn.design, -(-drawn.width // 10) * 10, drawn.straps, bottom, top)
        x = drawn.top_straps[len(drawn.top_straps) // 2]
        drawn.design.append(Text(xy=np.array([x, bottom + engine.TOP_STRAP_WIDTH // 2]),
                                 layer=["TopMetal1", "text"], text="VSS"))
        return drawn

    def loop(self):
        """Follower from the reference drain to VBN and the zero that keeps the loop stable."""
        return [
            mos("F", "nmos", *self.follower, "VDD", "IREF", "VBN"),
            mos("FL", "nmos", *self.follower_load, "VBN", "VBN", "VSS"),
            # ZS copies the follower's VGS, so ZQ sits at the IREF pin and Z sees
            # ZG's drive whatever the corner and supply. With its gate on VDD, Z
            # was nearly off at ss and 1.08 V and the loop rang.
            mos("ZS", "nmos", *self.shift, "ZQ", "ZQ", "VBN"),
            mos("ZG", "nmos", *self.zero_gate, "ZB", "ZB", "ZQ"),
            mos("Z", "nmos", *self.zero, "IREF", "ZB", "ZC"),
        ]

    def mirror(self):
        width, length = self.pmos
        devices = [
            mos("PD", "pmos", width, length, "PG", "PG", "VDD"),
            mos("PC", "pmos", self.vcas_feed_w, length, "VCAS", "PG", "VDD"),
            mos("PZ", "pmos", width, length, "ZB", "PG", "VDD"),
            mos("PT", "pmos", width, length, "TT", "PG", "VDD"),
            # standing current of the shunt diode, so the pair balances at the nominal load
            mos("PB", "pmos", self.shunt_bias_w, length, "SO", "PG", "VDD"),
        ]
        devices += [mos("PS%d" % index, "pmos", width, length, "VSWH", "PG", "VDD")
                    for index in range(self.vswh_sources)]
        return devices

    def regulator(self):
        """VSWH shunt regulator, its sense diode, PMOS pair and mirrored shunt."""
        shunt_w, shunt_l = self.shunt
        half = self.shunt_ratio * shunt_w // 2
        return [
            mos("SA", "nmos", *self.sense, "VSWH", "VSWH", "SN"),
            mos("SP", "pmos", *self.pair, "SD", "SN", "TT"),
            mos("SR", "pmos", *self.pair, "SO", REFERENCE_SOURCE, "TT"),
            mos("SL", "nmos", *self.pair_load, "SD", "SD", "VSS"),
            mos("SM", "nmos", *self.pair_load, "SO", "SD", "VSS"),
            mos("SO", "nmos", shunt_w, shunt_l, "SO", "SO", "VSS"),
            mos("SH0", "nmos", half, shunt_l, "VSWH", "SO", "VSS"),
            mos("SH1", "nmos", half, shunt_l, "VSWH", "SO", "VSS"),
        ]

    def capacitors(self):
        devices = []
        for prefix, node, count in (("CZ", "ZC", self.zero_caps), ("CC", "VCAS", self.vcas_caps),
                                    ("CS", "VSWH", self.vswh_caps)):
            devices += [mos("%s%d" % (prefix, index), "nmos", CAP_SIZE, CAP_SIZE, "VSS", node, "VSS")
                        for index in range(count)]
        return devices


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
