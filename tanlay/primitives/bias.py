"""Bias tile of the current-cell array: VBN, VCAS and VSWH, all made from IREF."""
import numpy as np
from laygo2.object.physical import Text

from .. import layout as engine
from .. import tech
from .analog import CascodeMirror, split_width, tile_bands
from .base import Device, Primitive, PrimitiveError, mos, renamed, resistor

REFERENCE_TILES = 4
# The filter's well at IREF stands in an opening of the array's nBuLay, 3.5 um wider than the well,
# and every active over the nBuLay needs 1.24 um more (nmosi.b), so its band keeps this much room
# from its neighbours and from the inner ptap ring on its left.
WELL_CLEARANCE = 3000
WELL_INDENT = 5000
REFERENCE_SOURCE = "R0_SRC"
CAP_SIZE = 10000
PMOS_FINGER = 2000


class BiasTile(Primitive):
    """VBN, VCAS and VSWH for the array, with IREF as the only input.

    Four unit tiles, diode-connected at their cascode drain, sink IREF, so
    their gate sits at the IREF pin. The array's gate line VBN hangs on that
    node through a thick-oxide pseudo-resistor of tens to hundreds of GOhm,
    which with the gate capacitance of the array filters the reference's noise
    out of the band. A thick-oxide bypass shorts the filter for about 100 to
    180 us after power-up, until a slow timer on the PMOS mirror flips. Every
    device on VBN has thick oxide and a zero-biased junction, so the line
    draws almost no current through the filter.

    A PMOS mirror fed by an uncascoded unit source supplies the VSWH shunt
    regulator, which holds VSWH one sense-diode drop above the reference
    tiles' cascode source, and the timer. A quiet mirror of its own feeds the
    VCAS replica, two long diodes on a copy of the unit's resistor, so VCAS
    follows the resistor's corner as well as the process.
    """

    ports = ("IREF", "VBN", "VCAS", "VSWH", "VDD", "VSS")

    def __init__(self, tile=None, pmos=(10000, 2000), quiet_pmos=(20000, 8000), quiet_resistor=(500, 4790, 43),
                 vcas_diode=(4000, 10000), vcas_feed_w=20000, vcas_caps=8, sense=(330, 10000), pair=(10000, 1000),
                 pair_load=(1000, 1000), shunt=(1000, 1000), shunt_ratio=12, shunt_bias_w=2500, vswh_sources=7,
                 vswh_caps=16, line_filter=(10000, 450), bypass=(20000, 450), timer=(300, 10000), timer_stages=1,
                 timer_caps=16, name="bias_tile"):
        self.tile = tile or CascodeMirror()
        if not self.tile.cascode:
            raise PrimitiveError("the reference tiles need their cascode")
        if self.tile.oxide != "thick":
            raise PrimitiveError("the filtered gate line needs thick-oxide unit sources, whose gates do not leak")
        self.unit_source = CascodeMirror(self.tile.unit_w, self.tile.unit_l, self.tile.segments, cascode=False,
                                         fingers=self.tile.fingers, resistor=self.tile.resistor,
                                         oxide=self.tile.oxide)
        if self.tile.resistor is None:
            raise PrimitiveError("the VCAS replica copies the unit's resistor, and this unit has none")
        tech.check_size(*vcas_diode)
        self.vcas_diode = vcas_diode
        tech.check_resistor(*quiet_resistor)
        self.quiet_resistor = quiet_resistor
        self.vcas_feed_w = vcas_feed_w
        self.pmos, self.quiet_pmos = pmos, quiet_pmos
        self.sense, self.pair, self.pair_load, self.shunt = sense, pair, pair_load, shunt
        self.shunt_bias_w = shunt_bias_w
        self.line_filter, self.bypass, self.timer = line_filter, bypass, timer
        for label, count in (("vcas_caps", vcas_caps), ("vswh_caps", vswh_caps), ("vswh_sources", vswh_sources),
                             ("timer_caps", timer_caps), ("timer_stages", timer_stages)):
            if not isinstance(count, int) or count < 1:
                raise PrimitiveError("%s must be a whole number of 1 or more" % label)
        if not isinstance(shunt_ratio, int) or shunt_ratio < 2 or shunt_ratio % 2:
            raise PrimitiveError("the shunt is drawn in two halves, so its ratio must be even")
        self.vcas_caps, self.vswh_caps = vcas_caps, vswh_caps
        self.timer_caps, self.timer_stages = timer_caps, timer_stages
        self.shunt_ratio, self.vswh_sources = shunt_ratio, vswh_sources
        self.name = name

    @property
    def cell_name(self):
        return self.name

    def parts(self):
        parts = [("R%d" % index, self.tile, {"OUT": "IREF", "VBN": "IREF", "VCAS": "VCAS"})
                 for index in range(REFERENCE_TILES)]
        # Both legs run without a VCAS cascode, so the mirror starts while VCAS is still at 0
        parts.append(("LEG", self.unit_source, {"OUT": "PG", "VBN": "IREF"}))
        parts.append(("SINK", self.unit_source, {"OUT": "SN", "VBN": "IREF"}))
        parts.append(("QLEG", self.unit_source, {"OUT": "PQ", "VBN": "IREF"}))
        return parts

    def replica(self):
        """VCAS one unit-resistor drop and one diode VGS above VSS, fed with the unit current.

        The diode is two long devices in series, because its flicker noise is
        the largest part of the gate line's noise once the feed is quiet.
        """
        width, length = self.vcas_diode
        return [mos("VC_D0", "nmos", width, length, "VCAS", "VCAS", "VCM"),
                mos("VC_D1", "nmos", width, length, "VCM", "VCAS", "VCASDEG"),
                resistor("VC_R", *self.tile.resistor, "VCASDEG", "VSS")]

    def devices(self):
        devices = []
        for prefix, part, mapping in self.parts():
            devices += renamed(part.devices(), prefix, mapping)
        return (devices + self.replica() + self.line() + self.timer_devices() + self.mirror() + self.regulator()
                + self.capacitors())

    def bands(self, prefix=None):
        """The circuit's NMOS, the MOS capacitors in two bands, the filter's well at IREF, then the PMOS.

        The array draws the tile with these bands under the prefix BIAS, so
        the cell on its own is the layout that the array holds.
        """
        devices = self.devices()
        if prefix:
            devices = renamed(devices, prefix, {port: port for port in self.ports})
        capacitors = [device for device in devices
                      if device.kind in ("nmos", "nmoshv") and device.d == device.s == device.b == "VSS" != device.g]
        circuit = [device for device in devices if device.kind in engine.BAND_KINDS["nmos"]
                   and device not in capacitors]
        line = split_fingers([device for device in devices if device.kind == "pmoshv"])
        pmos = split_fingers([device for device in devices if device.kind == "pmos"])
        half = (len(capacitors) + 1) // 2
        bands = tile_bands(circuit)
        bands.append(engine.Band("nmos", capacitors[:half], "VSS"))
        bands.append(engine.Band("pmos", line, "IREF", clearance=WELL_CLEARANCE, indent=WELL_INDENT))
        bands.append(engine.Band("nmos", capacitors[half:], "VSS"))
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

    def line(self):
        """The gate-line filter and its bypass, thick-oxide PMOS in a well at IREF.

        The well and both sources sit at IREF, so the drains on VBN have no
        junction bias once the line has settled.
        """
        return [mos("LF", "pmoshv", *self.line_filter, "VBN", "IREF", "IREF", "IREF",
                    fingers=split_width(self.line_filter[0], "pmoshv")),
                mos("LB", "pmoshv", *self.bypass, "VBN", "BYG", "IREF", "IREF",
                    fingers=split_width(self.bypass[0], "pmoshv"))]

    def timer_devices(self):
        """Power-up timer: a few nA from the PMOS mirror into thick-oxide capacitors, then two inverters.

        The bypass gate BYG stays low until the capacitors pass the first
        inverter's threshold. Thick oxide keeps their gate current from
        stalling the few nA that charge them.
        """
        width, length = self.timer
        devices = []
        above = "VDD"
        for index in range(self.timer_stages):
            below = "TM" if index == self.timer_stages - 1 else "TQ%d" % index
            devices.append(mos("TP%d" % index, "pmos", width, length, below, "PG", above))
            above = below
        devices += [mos("TI1P", "pmos", 600, 130, "TMB", "TM", "VDD"),
                    mos("TI1N", "nmos", 300, 130, "TMB", "TM", "VSS"),
                    mos("TI2P", "pmos", 600, 130, "BYG", "TMB", "VDD"),
                    mos("TI2N", "nmos", 300, 130, "BYG", "TMB", "VSS")]
        return devices

    def mirror(self):
        """The PMOS mirror of the regulator and timer, and the quiet one that feeds the VCAS replica.

        VCAS noise reaches the filtered line through the sources' drain
        overlap, so the replica's feed has a mirror of its own, long and
        degenerated by rppd resistors to VDD, fed by a third leg.
        """
        width, length = self.pmos
        quiet_w, quiet_l = self.quiet_pmos
        devices = [
            mos("QD", "pmos", quiet_w, quiet_l, "PQ", "PQ", "QDS", fingers=split_width(quiet_w, "pmos")),
            resistor("QD_R", *self.quiet_resistor, "QDS", "VDD"),
            mos("PC", "pmos", self.vcas_feed_w, quiet_l, "VCAS", "PQ", "PCS",
                fingers=split_width(self.vcas_feed_w, "pmos")),
            resistor("PC_R", *self.quiet_resistor, "PCS", "VDD"),
            mos("PD", "pmos", width, length, "PG", "PG", "VDD"),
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
        for prefix, node, count in (("CC", "VCAS", self.vcas_caps), ("CS", "VSWH", self.vswh_caps)):
            devices += [mos("%s%d" % (prefix, index), "nmos", CAP_SIZE, CAP_SIZE, "VSS", node, "VSS")
                        for index in range(count)]
        devices += [mos("CT%d" % index, "nmoshv", CAP_SIZE, CAP_SIZE, "VSS", "TM", "VSS")
                    for index in range(self.timer_caps)]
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
        try:
            count = split_width(device.w, device.kind, limit)
        except tech.TechError as error:
            raise PrimitiveError("%s: %s" % (device.name, error))
        width = device.w // count
        for index in range(count):
            result.append(Device("%s_F%d" % (device.name, index), device.kind, width, device.l,
                                 device.d, device.g, device.s, device.b))
    return result
