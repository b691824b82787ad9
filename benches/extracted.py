"""Reads the flat extracted netlist of a cell and keeps the parts of it that carry DC current."""
import re

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
BIAS_NETS = ("vbn", "vcas", "vswh", "iref")
BIAS_PREFIX = "xbias_"
SIZE = re.compile(r"^([0-9.eE+-]+)([munp]?)$")
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


class NetlistError(Exception):
    pass


class Mos:
    def __init__(self, name, drain, gate, source, bulk, model, w, l, line=""):
        self.name, self.model, self.w, self.l = name, model, w, l
        self.d, self.g, self.s, self.b = drain, gate, source, bulk
        self.line = line

    def terminals(self):
        return (self.d, self.g, self.s, self.b)


class Netlist:
    def __init__(self, name, ports, devices, resistors):
        self.name, self.ports, self.devices, self.resistors = name, ports, devices, resistors


def base(node):
    """The net a piece of wire belongs to: VSS__label30xt12 and VSS are both VSS."""
    return node.split("__", 1)[0].lower()


def size(text, line):
    match = SIZE.match(text)
    if not match:
        raise NetlistError("unreadable size %r in: %s" % (text, line))
    return float(match.group(1)) * SCALE[match.group(2)]


def read(text, cell):
    """The devices and resistors of subcircuit cell; capacitors are left out."""
    if not text.strip():
        raise NetlistError("the netlist is empty")
    ports = None
    devices, resistors = [], []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise NetlistError("line %d: a .subckt without a name" % number)
            if words[1] == cell:
                ports = words[2:]
            continue
        if head.startswith(".ends") or head in (".end",):
            continue
        if head.startswith("."):
            raise NetlistError("line %d: unexpected control line: %s" % (number, line))
        if head[0] == "c":
            if len(words) != 4:
                raise NetlistError("line %d: garbled capacitor: %s" % (number, line))
            continue
        if head[0] == "r":
            if len(words) != 4:
                raise NetlistError("line %d: garbled resistor: %s" % (number, line))
            try:
                value = float(words[3])
            except ValueError:
                raise NetlistError("line %d: garbled resistor value: %s" % (number, line))
            if value <= 0:
                raise NetlistError("line %d: resistor of %g ohm: %s" % (number, value, line))
            resistors.append((words[0], words[1], words[2], value))
            continue
        if head[0] == "x":
            if len(words) < 6 or words[5] not in MOS_MODELS:
                raise NetlistError("line %d: a device this bench does not know: %s" % (number, line))
            params = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            if "w" not in params or "l" not in params:
                raise NetlistError("line %d: a MOS without w or l: %s" % (number, line))
            devices.append(Mos(words[0], words[1], words[2], words[3], words[4], words[5],
                               size(params["w"], line), size(params["l"], line), line))
            continue
        raise NetlistError("line %d: an element this bench does not know: %s" % (number, line))
    if ports is None:
        raise NetlistError("no subcircuit %s in the netlist" % cell)
    if not devices:
        raise NetlistError("subcircuit %s holds no devices" % cell)
    return Netlist(cell, ports, devices, resistors)


def is_bias(net):
    name = base(net)
    return name in BIAS_NETS or name.startswith(BIAS_PREFIX)


def current_path(netlist):
    """The unit stacks, cascodes and the bias tile: every device whose gate is a bias net.

    Logic, latches, drivers and switches carry no DC current to VSS and are
    left out, and so are the dummy tiles, whose gates sit on VSS.
    """
    return [device for device in netlist.devices if is_bias(device.g)]


def stacks(devices):
    """The unit stacks as (first segment, cascode or None, far end net).

    A stack starts at an NMOS whose source is on VSS and whose gate is VBN or
    VCAS, runs through the segments that share its gate, and ends at the
    cascode (gate VCAS) or, for an uncascoded leg, at the last segment.
    """
    by_net = {}
    for device in devices:
        for net in (device.d, device.s):
            by_net.setdefault(base(net), []).append(device)
    result = []
    for first in devices:
        if first.model != "sg13_lv_nmos" or base(first.g) not in ("vbn", "vcas"):
            continue
        if base(first.s) != "vss" or base(first.d) == "vss":
            continue
        current, node, seen = first, base(first.d), {first.name}
        cascode = None
        while True:
            nxt = [device for device in by_net.get(node, []) if device.name not in seen]
            if len(nxt) != 1:
                break
            device = nxt[0]
            seen.add(device.name)
            far = base(device.d) if base(device.s) == node else base(device.s)
            if base(device.g) == base(first.g):
                current, node = device, far
                continue
            if base(device.g) == "vcas" and base(first.g) == "vbn":
                cascode, node = device, far
            break
        result.append((first, cascode, node))
    return result
