"""Reads the flat extracted netlist of a cell and keeps the parts of it that carry DC current."""
import re

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
NMOS_MODELS = ("sg13_lv_nmos", "sg13_hv_nmos")
RESISTOR_MODELS = ("rppd",)
BIAS_NETS = ("vbn", "vcas", "vswh", "iref")
# the gate lines of unit sources: the array's filtered VBN, and IREF in the bias tile's reference and legs
SOURCE_GATES = ("vbn", "iref")
BIAS_PREFIX = "xbias_"
TAIL = re.compile(r"^(x\w+?)_tail(\d+)$")
SIZE = re.compile(r"^([0-9.eE+-]+)([munp]?)$")
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


class NetlistError(Exception):
    pass


class Mos:
    # word positions of the channel ends and the bulk
    CHANNEL = (1, 3)
    BULK = 4

    def __init__(self, name, drain, gate, source, bulk, model, w, l, line=""):
        self.name, self.model, self.w, self.l = name, model, w, l
        self.d, self.g, self.s, self.b = drain, gate, source, bulk
        self.line = line

    def terminals(self):
        return (self.d, self.g, self.s, self.b)

    def channel(self):
        return (self.d, self.s)


class Rppd:
    """A kit resistor that Magic writes as a subcircuit call: two ends and the bulk."""
    CHANNEL = (1, 2)
    BULK = 3

    def __init__(self, name, first, second, bulk, model, w, l, bends, line=""):
        self.name, self.model, self.w, self.l, self.bends = name, model, w, l, bends
        self.first, self.second, self.b = first, second, bulk
        self.line = line

    def terminals(self):
        return (self.first, self.second, self.b)

    def channel(self):
        return (self.first, self.second)


class Netlist:
    def __init__(self, name, ports, devices, resistors, rppds=(), capacitors=()):
        self.name, self.ports, self.devices, self.resistors = name, ports, devices, resistors
        self.rppds, self.capacitors = list(rppds), list(capacitors)


class Stack:
    """One unit tile or bias leg from VSS up: its resistor, source fingers and cascode fingers, the
    piece of VSS it starts on and the net it ends on."""

    def __init__(self, resistor, sources, cascode, end, vss):
        self.resistor, self.sources, self.cascode = resistor, sources, cascode
        self.end, self.vss = end, vss

    def label(self):
        return (self.resistor or self.sources[0]).name


def base(node):
    """The net a piece of wire belongs to: VSS__label30xt12 and VSS are both VSS."""
    return node.split("__", 1)[0].lower()


def size(text, line):
    match = SIZE.match(text)
    if not match:
        raise NetlistError("unreadable size %r in: %s" % (text, line))
    return float(match.group(1)) * SCALE[match.group(2)]


def instance(words, number, line):
    """A MOS or an rppd from an X line; any other subcircuit call is refused."""
    params = {}
    position = len(words)
    for index, word in enumerate(words[1:], 1):
        if "=" in word:
            position = min(position, index)
            key, value = word.split("=", 1)
            params[key.lower()] = value
    model = words[position - 1] if position > 1 else ""
    pins = words[1:position - 1]
    if model in MOS_MODELS:
        expected = 4
    elif model in RESISTOR_MODELS:
        expected = 3
    else:
        raise NetlistError("line %d: a device this bench does not know: %s" % (number, line))
    if len(pins) != expected:
        raise NetlistError("line %d: %s with %d pins, not %d: %s" % (number, model, len(pins), expected, line))
    if "w" not in params or "l" not in params:
        raise NetlistError("line %d: a %s without w or l: %s" % (number, model, line))
    w, l = size(params["w"], line), size(params["l"], line)
    if model in MOS_MODELS:
        return Mos(words[0], *pins, model, w, l, line)
    try:
        bends = int(params.get("b", "0"))
    except ValueError:
        raise NetlistError("line %d: unreadable bend count in: %s" % (number, line))
    return Rppd(words[0], *pins, model, w, l, bends, line)


def read(text, cell, wiring=True):
    """The devices, rppd resistors, wire resistors and capacitors of subcircuit cell.

    Without wiring the wire resistors are only counted as words, not kept,
    which is what a bench that collapses every net needs.
    """
    if not text.strip():
        raise NetlistError("the netlist is empty")
    ports = None
    devices, rppds, resistors, capacitors = [], [], [], []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if not wiring and line[0] in "rR":
            if line.count(" ") != 3:
                raise NetlistError("line %d: garbled resistor: %s" % (number, line))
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
        if head[0] in "cr":
            kind = "capacitor" if head[0] == "c" else "resistor"
            if len(words) != 4:
                raise NetlistError("line %d: garbled %s: %s" % (number, kind, line))
            try:
                value = float(words[3])
            except ValueError:
                raise NetlistError("line %d: garbled %s value: %s" % (number, kind, line))
            if kind == "resistor" and value <= 0:
                raise NetlistError("line %d: resistor of %g ohm: %s" % (number, value, line))
            (capacitors if kind == "capacitor" else resistors).append((words[0], words[1], words[2], value))
            continue
        if head[0] == "x":
            device = instance(words, number, line)
            (devices if device.model in MOS_MODELS else rppds).append(device)
            continue
        raise NetlistError("line %d: an element this bench does not know: %s" % (number, line))
    if ports is None:
        raise NetlistError("no subcircuit %s in the netlist" % cell)
    if not devices:
        raise NetlistError("subcircuit %s holds no devices" % cell)
    return Netlist(cell, ports, devices, resistors, rppds, capacitors)


def tail_of(net):
    """(cell, subcell) of a cell tail net such as xb3_tail2, or None."""
    match = TAIL.match(base(net))
    if not match or base(net).startswith(BIAS_PREFIX):
        return None
    return match.group(1), match.group(2)


def is_bias(net):
    name = base(net)
    return name in BIAS_NETS or name.startswith(BIAS_PREFIX)


def vss_end(resistor):
    """The piece of the resistor's end on VSS, or None when neither or both ends are on VSS."""
    first, second = resistor.channel()
    if (base(first) == "vss") == (base(second) == "vss"):
        return None
    return first if base(first) == "vss" else second


def other_end(device, piece):
    first, second = device.channel()
    return second if first == piece else first


def current_path(netlist):
    """The unit stacks, cascodes and the bias tile: every MOS whose gate is a bias net, and the
    rppd between VSS or VDD and any of their channel nets.

    Logic, latches, drivers and switches carry no DC current to VSS and are
    left out, and so are the dummy tiles, whose gates and resistors sit on VSS.
    The bias tile's quiet mirror hangs its PMOS sources on rppd to VDD.
    """
    kept = [device for device in netlist.devices if is_bias(device.g)]
    nets = {base(net) for device in kept for net in device.channel()} - {"vss", "vdd"}
    for resistor in netlist.rppds:
        ends = [base(net) for net in resistor.channel()]
        rails = [end for end in ends if end in ("vss", "vdd")]
        if len(rails) != 1:
            continue
        if ends[1 - ends.index(rails[0])] in nets:
            kept.append(resistor)
    return kept


def group_key(device):
    return (base(device.g), frozenset(base(net) for net in device.channel()))


def stacks(devices):
    """Every stack that starts on VSS: an rppd, or a MOS whose channel has one end on VSS.

    From the start the walk takes, node by node, the devices whose channel
    touches the node. They must form one group of parallel fingers (same gate,
    same nets at both ends), and Magic writes one drawn device of several
    fingers as such a group. Groups with the first source group's gate are
    source segments, a group gated by VCAS above VBN sources is the cascode,
    and the walk ends after the cascode or at a node that branches.
    """
    by_net = {}
    for device in devices:
        for net in device.channel():
            by_net.setdefault(base(net), []).append(device)

    starts, groups = [], {}
    for device in devices:
        if device.model in RESISTOR_MODELS:
            end = vss_end(device)
            if end is not None:
                starts.append((None, device, end))
        elif device.model in NMOS_MODELS and base(device.g) in SOURCE_GATES + ("vcas",):
            ends = [base(net) for net in device.channel()]
            if ends.count("vss") == 1:
                key = group_key(device)
                if key not in groups:
                    groups[key] = []
                    starts.append((key, device, device.channel()[ends.index("vss")]))
                groups[key].append(device)

    result = []
    for key, first, vss in starts:
        if key is None:
            resistor, sources, gate = first, [], None
            node = base(other_end(first, vss))
        else:
            resistor, sources, gate = None, groups[key], key[0]
            node = next(iter(key[1] - {"vss"}))
        seen = {device.name for device in ([first] + sources)}
        cascode = []
        while not cascode:
            touching = [device for device in by_net.get(node, []) if device.name not in seen]
            if not touching or any(device.model in RESISTOR_MODELS for device in touching):
                break
            keys = {group_key(device) for device in touching}
            if len(keys) != 1:
                break
            gate_net, ends = keys.pop()
            if gate is None and gate_net in SOURCE_GATES + ("vcas",):
                gate = gate_net
            if gate_net == gate:
                sources += touching
            elif gate_net == "vcas" and gate in SOURCE_GATES:
                cascode = touching
            else:
                break
            seen.update(device.name for device in touching)
            far = ends - {node}
            if len(far) != 1:
                break
            node = next(iter(far))
        if sources:
            result.append(Stack(resistor, sources, cascode, node, vss))
    return result
