"""Common ground of the primitives: devices, a netlist and a layout from one set of parameters."""
from .. import layout as engine
from .. import netlist, tech

Device = engine.Device


class PrimitiveError(Exception):
    pass


class Primitive:
    """A circuit with named ports whose netlist and layout read the same devices."""

    ports = ()

    @property
    def cell_name(self):
        raise NotImplementedError

    @property
    def ports_used(self):
        """The ports that this variant has; some leave out a port that they do not use."""
        return self.ports

    def parts(self):
        """(prefix, primitive, net mapping) of each sub-primitive; none for a leaf."""
        return []

    def devices(self):
        """The flat devices of the parts, inner nets prefixed."""
        devices = []
        for prefix, part, mapping in self.parts():
            devices += renamed(part.devices(), prefix, mapping)
        if not devices:
            raise NotImplementedError("%s has neither devices nor parts" % type(self).__name__)
        return devices

    def bands(self):
        """Default layout: NMOS in one band, PMOS in the band above."""
        devices = self.devices()
        bands = []
        for kind, tie in (("nmos", "VSS"), ("pmos", "VDD")):
            chosen = [device for device in devices if device.kind in engine.BAND_KINDS[kind]]
            if chosen:
                bands.append(engine.Band(kind, chosen, tie))
        return bands

    def subckts(self):
        """Subcircuit definitions this one needs, in order, keyed by name."""
        lines = [netlist.device_line(device) for device in self.devices()]
        return {self.cell_name: netlist.subckt(self.cell_name, list(self.ports_used), lines)}

    def hierarchical_subckts(self):
        """Subcircuits of the parts, then this one as an instance of each part."""
        definitions = {}
        lines = []
        for prefix, part, mapping in self.parts():
            definitions.update(part.subckts())
            lines.append("X%s %s %s" % (prefix, " ".join(mapping.get(port, port) for port in part.ports_used),
                                         part.cell_name))
        definitions[self.cell_name] = netlist.subckt(self.cell_name, list(self.ports), lines)
        return definitions

    def netlist(self):
        header = "* %s, written by tanlay from the same parameters as its layout\n" % self.cell_name
        return header + "\n".join(self.subckts().values())

    def variants(self):
        return engine.variants_of(self.bands())

    def layout(self, templates):
        return engine.draw(self.cell_name, self.bands(), list(self.ports_used), templates)


def mos(name, kind, width, length, drain, gate, source, bulk=None, fingers=1):
    """A MOS of total width W, drawn as one device with that many fingers."""
    if bulk is None:
        bulk = "VDD" if kind in ("pmos", "pmoshv") else "VSS"
    tech.check_fingers(width, length, fingers, kind)
    return Device(name, kind, width, length, drain, gate, source, bulk, fingers)


def resistor(name, width, length, bends, plus, minus, bulk="VSS"):
    """An rppd of bends + 1 segments, each length long; its gate field stays empty."""
    tech.check_resistor(width, length, bends)
    return Device(name, "rppd", width, length, plus, "", minus, bulk, bends)


def renamed(devices, prefix, mapping):
    """Copies devices into a parent: ports follow mapping, inner nets get the prefix."""
    def net(name):
        if name in mapping:
            return mapping[name]
        if name in ("VDD", "VSS"):
            return name
        return "%s_%s" % (prefix, name)

    return [Device("%s_%s" % (prefix, device.name), device.kind, device.w, device.l,
                   net(device.d), net(device.g) if device.g else "", net(device.s), net(device.b), device.count)
            for device in devices]
