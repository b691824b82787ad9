"""The extracted array trimmed to its current path, with every net collapsed to one node."""
import collections
import os
import re
import sys

# the shared modules sit beside this script, and the tests load the script by its path
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from extracted import RESISTOR_MODELS, base, current_path, other_end, stacks, tail_of  # noqa: E402
from readings import WEIGHTS, BenchError, supply  # noqa: E402

SUBCELLS = 48
OUTPUTS = ("outa", "outb", "dump")
ON_SUBCELL = "1"
# the bias tile's own nets, the rails and the gate lines: the part that the nodeset run solves
BIAS_NETS = ("vbn", "vcas", "vswh", "iref", "vdd", "vss")
AREA_KEYS = ("w", "ad", "as", "pd", "ps")
NUMBER = re.compile(r"^([0-9.eE+-]+)([munpf]?)$")
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def switches(netlist, subcells=SUBCELLS):
    """The output switches of every subcell: {tail net: {output: [devices]}}."""
    found = {}
    for device in netlist.devices:
        ends = [base(net) for net in device.channel()]
        outputs = [net for net in ends if net in OUTPUTS]
        tails = [net for net in ends if tail_of(net)]
        if len(outputs) == 1 and len(tails) == 1:
            found.setdefault(tails[0], {}).setdefault(outputs[0], []).append(device)
    for tail, sides in sorted(found.items()):
        missing = [output for output in OUTPUTS if output not in sides]
        if missing:
            raise BenchError("subcell %s has no switch to %s" % (tail, ", ".join(missing)))
    if len(found) != subcells:
        raise BenchError("found switches of %d subcells, not %d" % (len(found), subcells))
    return found


def cells_by_kind(tails):
    cells = {}
    for tail in tails:
        cell, _ = tail_of(tail)
        kind, index = re.match(r"^x(\D+)(\d*)$", cell).groups()
        cells.setdefault(kind, set()).add((int(index or 0), cell))
    return cells


def mid_scale(tails):
    """Subcell 1 of every cell on an output and subcell 2 dumped, each kind of cell split evenly
    between OUTA and OUTB in the order of its index."""
    side = {}
    for kind, members in cells_by_kind(tails).items():
        if len(members) % 2:
            raise BenchError("%d cells of kind %s cannot split evenly at mid-scale" % (len(members), kind))
        for order, (_, cell) in enumerate(sorted(members)):
            side[cell] = OUTPUTS[order % 2]
    result = {}
    for tail in tails:
        cell, subcell = tail_of(tail)
        result[tail] = side[cell] if subcell == ON_SUBCELL else "dump"
    return result


def full_scale(tails):
    """Every bit 1 in the half period with subcell 1 on: subcell 1 to OUTA, subcell 2 dumped."""
    return {tail: "outa" if tail_of(tail)[1] == ON_SUBCELL else "dump" for tail in tails}


def number(text, line):
    match = NUMBER.match(text)
    if not match:
        raise BenchError("unreadable size %r in: %s" % (text, line))
    return float(match.group(1)) * SCALE[match.group(2)]


def words_of(device):
    """Pins and parameters of a device's line."""
    words = device.line.split()
    pins = [word for word in words[1:] if "=" not in word][:-1]
    params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    return pins, params


def stack_nets(stack):
    """The net between a stack's resistor and its source, and the one between its source and cascode."""
    degeneration = base(other_end(stack.resistor, stack.vss)) if stack.resistor else None
    inner = [base(net) for net in stack.cascode[0].channel() if base(net) != stack.end]
    return degeneration, inner[0] if inner else None


def tile_counts(kept, found):
    """Unit tiles that end on each subcell's tail; a subcell without its full weight fails."""
    counts = collections.Counter(stack.end for stack in stacks(kept) if stack.cascode and stack.end in found)
    for tail in sorted(found):
        kind = tail_of(tail)[0][1:].rstrip("0123456789")
        expected = WEIGHTS.get(kind)
        if expected is None:
            raise BenchError("subcell %s belongs to no known kind of cell" % tail)
        if counts[tail] != expected:
            raise BenchError("subcell %s has %d unit tiles, not %d" % (tail, counts[tail], expected))
    return dict(counts)


def trim(netlist, steering_of=mid_scale, subcells=SUBCELLS):
    """Collapsed elements of the current path, the switches tied by the pattern and a probe at each
    switch drain.

    Every net becomes one node, so the wiring resistance goes and each
    device's parallel fingers become one device of as many fingers. The
    capacitors are summed between nets, and a capacitor to a net that is
    not kept (the logic) goes to ground, which the logic is for small signals.
    """
    kept = current_path(netlist)
    found = switches(netlist, subcells)
    counts = tile_counts(kept, found)
    tiles = [stack for stack in stacks(kept) if stack.cascode]
    units = [stack_nets(stack) for stack in tiles if stack.end in found]
    references = [stack_nets(stack) for stack in tiles if stack.end == "iref"]
    steering = steering_of(sorted(found))

    groups = collections.OrderedDict()
    members = collections.Counter()

    def add(device, pins, key_extra=()):
        _, params = words_of(device)
        if device.model in RESISTOR_MODELS:
            key = (device.name,)
        else:
            drain, gate, source, bulk = pins
            key = (device.model, params.get("l"), gate, bulk, frozenset((drain, source))) + key_extra
        if key not in groups:
            groups[key] = (device, pins, params, collections.Counter())
        total = groups[key][3]
        for name in AREA_KEYS:
            total[name] += number(params.get(name, "0"), device.line)
        total["ng"] += int(params.get("ng", "1"))
        members[key] += 1

    for device in kept:
        add(device, [base(net) for net in device.terminals()])

    probes = []
    for tail in sorted(found):
        for output in OUTPUTS:
            for device in found[tail][output]:
                pins = [base(net) for net in device.terminals()]
                pins[1] = "vswh" if steering[tail] == output else "vss"
                position = [index for index in (0, 2) if pins[index] == output][0]
                probe = "sw_%s_%s" % (tail, output)
                pins[position] = probe
                if probe not in probes:
                    probes.append(probe)
                add(device, pins, (probe,))

    lines = []
    for key, (device, pins, params, total) in groups.items():
        if device.model in RESISTOR_MODELS:
            lines.append(" ".join([device.name] + pins + [device.model] +
                                  ["%s=%s" % item for item in params.items()]))
            continue
        sizes = " ".join("%s=%.6g" % (name, total[name]) for name in AREA_KEYS)
        lines.append("%s %s %s l=%s ng=%d %s" % (device.name, " ".join(pins), device.model, params["l"],
                                                   total["ng"], sizes))
    for probe in probes:
        lines.append("V%s %s %s 0" % (probe, probe.rsplit("_", 1)[1], probe))

    nets = {word for line in lines for word in line.split()[1:] if "=" not in word} - {"vss"}
    capacitance = collections.Counter()
    node_of = {}
    for _, first, second, value in netlist.capacitors:
        ends = []
        for node in (first, second):
            if node not in node_of:
                net = base(node)
                node_of[node] = net if net in nets else "0"
            ends.append(node_of[node])
        if ends[0] != ends[1]:
            capacitance[(ends[0], ends[1]) if ends[0] < ends[1] else (ends[1], ends[0])] += value
    capacitors = ["C%d %s %s %.6g" % (index, first, second, value)
                  for index, ((first, second), value) in enumerate(sorted(capacitance.items()))]

    return {"lines": lines, "capacitors": capacitors, "probes": probes, "tiles": counts,
            "steering": steering, "devices": sum(members.values()), "units": units, "references": references}


def bias_part(trimmed):
    """The lines of the trimmed deck that make up the bias tile: every device joined by its channel,
    not counting the rails, to IREF, VBN, VCAS, VSWH or a net of the tile's own."""
    devices = []
    for line in trimmed["lines"]:
        words = line.split()
        if words[0].upper().startswith("V"):
            continue
        pins = [word for word in words[1:] if "=" not in word][:-1]
        channel = pins[:2] if len(pins) == 3 else [pins[0], pins[2]]
        devices.append((line, set(channel) - {"vdd", "vss"}))
    reached = {net for _, channel in devices for net in channel
               if net.startswith("xbias_") or net in BIAS_NETS}
    result = []
    while True:
        grown = [(line, channel) for line, channel in devices if channel & reached and line not in result]
        if not grown:
            break
        for line, channel in grown:
            result.append(line)
            reached |= channel
    if not result:
        raise BenchError("the trimmed deck holds no bias tile")
    return [line for line, _ in devices if line in result]


IREF = 6e-6
OUTPUT_VOLTAGE = 0.6
INPUTS = ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR")


def command_inputs(tool, argv):
    """Netlist, header, run folder and VDD of a command bench, from its arguments or from signoff's
    environment; None after a one-line message when they are unusable."""
    if len(argv) == 3:
        netlist, header, folder = argv
    elif not argv:
        netlist, header, folder = (os.environ.get(name, "") for name in INPUTS)
    else:
        print("usage: %s.py [NETLIST HEADER FOLDER]" % tool, file=sys.stderr)
        return None
    vdd = supply()
    if vdd is None:
        print("%s: SIGNOFF_VDD is not set to a number" % tool, file=sys.stderr)
        return None
    for path, what in ((netlist, "netlist"), (header, "header")):
        if not path or not os.path.isfile(path):
            print("%s: no %s %r" % (tool, what, path), file=sys.stderr)
            return None
    return netlist, os.path.abspath(header), folder or ".", vdd
VOLTAGE = re.compile(r"^v\((\w+)\)\s*=\s*(\S+)", re.IGNORECASE)


def supplies(vdd, iref_ac=False):
    """Rails, IREF, the outputs at their common mode, and VBN held at the reference for DC only.

    VBN hangs on the reference through a pseudo-resistor of tens of GΩ once
    the bypass has opened, which leaves its DC level to the junction leakage
    and stalls Newton. A 1e12 H choke from a copy of the reference holds it
    there in DC, as just after the bypass opens, and is open in band (3e14 Ω
    at 47 Hz), so the filter and its noise stay as drawn.
    """
    lines = ["VVSS vss 0 0", "VVDD vdd 0 %g" % vdd,
             "IIREF vdd iref dc %g%s" % (IREF, " ac 1" if iref_ac else ""),
             "EHOLD vbnhold 0 iref 0 1", "LHOLD vbnhold vbn 1e12"]
    lines += ["V%s %s 0 %g" % (output.upper(), output, OUTPUT_VOLTAGE) for output in OUTPUTS]
    return lines


def nodeset_deck(trimmed, header, vdd):
    """The bias tile alone, whose operating point seeds the array's: Newton from zero fails on it."""
    part = bias_part(trimmed)
    nets = set()
    for line in part:
        nets.update([word for word in line.split()[1:] if "=" not in word][:-1])
    nets = sorted(nets - {"vss", "vdd"})
    lines = ["Bias tile of the trimmed array, for the nodeset", ".include %s" % header] + part
    lines += ["VVSS vss 0 0", "VVDD vdd 0 %g" % vdd, "IIREF vdd iref dc %g" % IREF,
              "EHOLD vbnhold 0 iref 0 1", "LHOLD vbnhold vbn 1e12"]
    lines += [".control", "set num_threads=1", "option noopiter", "op"]
    lines += ["print v(%s)" % net for net in nets]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", nets


def unit_nodeset(trimmed, nodeset):
    """Starting voltages of the units' two inner nets, copied from a reference tile of the bias run.

    The units are copies of the reference tiles, so Newton starts next to
    their solution. From zero it took three times the iterations at ss. The
    tails are left free, because a guess there sent ngspice to gmin stepping.
    """
    known = [pair for pair in trimmed["references"] if all(net in nodeset for net in pair)]
    if not known:
        raise BenchError("the bias run holds no reference tile on IREF")
    result = {}
    for pair in trimmed["units"]:
        for net, model in zip(pair, known[0]):
            if net:
                result[net] = nodeset[model]
    return result


def read_nodeset(log, nets):
    found = {}
    for line in log.splitlines():
        match = VOLTAGE.match(line.strip())
        if match:
            found[match.group(1).lower()] = match.group(2)
    result = {}
    for net in nets:
        if net not in found:
            raise BenchError("the bias run printed no v(%s)" % net)
        try:
            result[net] = float(found[net])
        except ValueError:
            raise BenchError("the bias run printed v(%s) = %r" % (net, found[net]))
    return result


def subcell_currents(values, trimmed, window=0.2, unit=1.5e-6):
    """Current of every subcell from the probe currents; one far from its weight voids the run."""
    currents = {}
    for probe in trimmed["probes"]:
        if probe not in values:
            raise BenchError("the log has no current of %s" % probe)
        tail = probe[3:].rsplit("_", 1)[0]
        currents[tail] = currents.get(tail, 0.0) + values[probe]
    for tail, current in currents.items():
        expected = trimmed["tiles"][tail] * unit
        if abs(current / expected - 1) > window:
            raise BenchError("subcell %s carries %.4g A, not within %.0f%% of %.4g A" % (
                tail, current, 100 * window, expected))
    return currents


def current_name(tail):
    """i_b3_1 for xb3_tail1."""
    cell, subcell = tail_of(tail)
    return "i_%s_%s" % (cell[1:], subcell)
