"""VSS offset of every unit tile against the reference tiles, on the extracted array.

The devices that carry DC current run first on an ideal VSS, and their
currents then drive the extracted VSS wiring alone, which is linear and so
solves in one step.

Run by signoff as a command bench on dacarray, or from the shell:
    SIGNOFF_VDD=1.08 .venv/bin/python benches/vss_mesh.py NETLIST HEADER FOLDER
"""
import math
import os
import pathlib
import re
import sys

# the shared modules sit beside this script, and the tests load the script by its path
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from extracted import NetlistError, base, current_path, read, stacks, tail_of  # noqa: E402
from readings import BenchError, simulate, supply, spiceinit  # noqa: E402

CELL = "dacarray"
IREF = 6e-6
REFERENCE_TILES = 4
TAIL_VOLTAGE = 0.6
# tiles of the cells: 16 cells of weight 4 and 8 of weight 1, two subcells each
CELL_TILES = 2 * (16 * 4 + 8 * 1)
# A tile current this far from IREF / 4 means a broken operating point, not a weak mesh.
CURRENT_WINDOW = 0.2
VALUE = re.compile(r"^(v|i)\((\w+)\)\s*=\s*(\S+)", re.IGNORECASE)


def classify(netlist, cell_tiles=CELL_TILES, reference_tiles=REFERENCE_TILES):
    """The kept devices and the stacks sorted by their far end: cell tiles, reference tiles, bias legs.

    A tile must have its cascode. Any other stack, such as the replica for
    VCAS or the legs of the PMOS mirror, is a bias leg: it stays in the
    device run but is neither a cell tile nor a reference.
    """
    kept = current_path(netlist)
    tiles, references, legs = [], [], []
    for stack in stacks(kept):
        if stack.cascode and tail_of(stack.end):
            tiles.append(stack)
        elif stack.cascode and stack.end == "iref":
            references.append(stack)
        else:
            legs.append(stack)
    if len(references) != reference_tiles:
        raise BenchError("found %d reference tiles on IREF, not %d" % (len(references), reference_tiles))
    if len(tiles) != cell_tiles:
        raise BenchError("found %d cascoded unit tiles in the cells, not %d" % (len(tiles), cell_tiles))
    return kept, tiles, references, legs


def drains(stack):
    """The pieces of the stack's far end net that its cascode fingers touch."""
    found = []
    for device in stack.cascode:
        for piece in device.channel():
            if base(piece) == stack.end and piece not in found:
                found.append(piece)
    return found


def device_deck(netlist, header, vdd, **counts):
    """The current path with VSS as one node and every cell cascode's drain held at the tail voltage.

    Each device end on VSS gets its own 0 V source, so that the run gives
    the current that each device sends into the VSS mesh.
    """
    kept, tiles, references, _ = classify(netlist, **counts)
    pieces = []
    for stack in tiles:
        pieces += [piece for piece in drains(stack) if piece not in pieces]
    tails = {base(piece) for piece in pieces}
    nets = {base(net) for device in kept for net in device.terminals()} | {"vdd", "iref"}
    lines = ["Extracted %s: unit sources and the bias tile on an ideal VSS" % netlist.name,
             ".include %s" % header]
    taps = []
    for device in kept:
        words = device.line.split()
        first, second = device.CHANNEL
        if base(words[first]) == base(words[second]) == "vss":
            words[first] = words[second] = "VSS"
        for position in (first, second):
            if base(words[position]) == "vss" and words[position] != "VSS":
                taps.append(words[position])
                words[position] = "tap%d" % (len(taps) - 1)
        if base(words[device.BULK]) == "vss":
            words[device.BULK] = "VSS"
        lines.append(" ".join(words))
    for index in range(len(taps)):
        lines.append("VTAP%d tap%d VSS 0" % (index, index))

    # wiring of the kept nets but VSS, and not of the tails, so that each tile's current is its own
    for name, first, second, value in netlist.resistors:
        if base(first) == base(second) and base(first) in nets and base(first) not in tails | {"vss"}:
            lines.append("%s %s %s %.6g" % (name, first, second, value))

    lines += ["VVSS VSS 0 0", "VVDD VDD 0 %g" % vdd, "IIREF VDD IREF %g" % IREF,
              "VTAIL tail 0 %g" % TAIL_VOLTAGE]
    for index, piece in enumerate(pieces):
        lines.append("VT%d %s tail 0" % (index, piece))
    lines += [".control", "set num_threads=1", "op"]
    lines += ["print i(vtap%d)" % index for index in range(len(taps))]
    lines += ["print i(vt%d)" % index for index in range(len(pieces))]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", taps, tiles, references


def mesh_deck(netlist, injected, probes):
    """The VSS wiring alone, each device's current injected where it lands."""
    lines = ["Extracted %s: the VSS mesh with the devices' currents" % netlist.name]
    for name, first, second, value in netlist.resistors:
        if base(first) == base(second) == "vss":
            lines.append("%s %s %s %.6g" % (name, first, second, value))
    for index, (node, current) in enumerate(sorted(injected.items())):
        lines.append("IDEV%d 0 %s %.9g" % (index, node, current))
    # KLU orders this resistor-only net in seconds where the default solver took half a minute,
    # and gave the same voltages on the extracted array
    lines += ["VVSS VSS 0 0", ".option klu", ".control", "set num_threads=1", "op"]
    lines += ["print v(%s)" % node for node in probes]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def values(log):
    found = {}
    for line in log.splitlines():
        match = VALUE.match(line.strip())
        if match:
            try:
                value = float(match.group(3))
            except ValueError:
                raise BenchError("garbled value in the log: %s" % line.strip())
            if not math.isfinite(value):
                raise BenchError("a value in the log is not finite: %s" % line.strip())
            found[(match.group(1).lower(), match.group(2).lower())] = value
    return found


def lookup(found, kind, name):
    key = (kind, name.lower())
    if key not in found:
        raise BenchError("the log has no %s(%s)" % key)
    return found[key]


def injections(log, taps, tiles):
    """Current into each VSS node from the device run; a tile far from IREF / 4 voids the run.

    A drain piece that several cascodes share gives each of them an equal part.
    """
    found = values(log)
    unit = IREF / REFERENCE_TILES
    pieces, sharing = [], {}
    for stack in tiles:
        for piece in drains(stack):
            if piece not in sharing:
                pieces.append(piece)
                sharing[piece] = 0
            sharing[piece] += 1
    currents = {piece: -lookup(found, "i", "vt%d" % index) for index, piece in enumerate(pieces)}
    for stack in tiles:
        current = sum(currents[piece] / sharing[piece] for piece in drains(stack))
        if abs(current / unit - 1) > CURRENT_WINDOW:
            raise BenchError("the tile of %s carries %.4g A, not within %.0f%% of %.4g A" % (
                stack.label(), current, 100 * CURRENT_WINDOW, unit))
    injected = {}
    for index, node in enumerate(taps):
        injected[node] = injected.get(node, 0.0) + lookup(found, "i", "vtap%d" % index)
    return injected


def figures(log, tiles, references, injected):
    """vss_offset_uv, the worst VSS offset of a cell tile against a reference tile, and more."""
    found = values(log)
    reference = [lookup(found, "v", stack.vss) for stack in references]
    sources = [lookup(found, "v", stack.vss) for stack in tiles]
    return {
        "vss_offset_uv": 1e6 * max(abs(source - ref) for source in sources for ref in reference),
        "vss_reference_uv": 1e6 * max(reference),
        "vss_highest_uv": 1e6 * max(sources),
        "vss_current_ua": 1e6 * sum(injected.values()),
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) == 3:
        netlist_path, header, folder = argv
    elif not argv:
        try:
            netlist_path = os.environ["SIGNOFF_NETLIST"]
            header = os.environ["SIGNOFF_HEADER"]
            folder = os.environ["SIGNOFF_DIR"]
        except KeyError as missing:
            print("vss_mesh: %s is not set" % missing, file=sys.stderr)
            return 2
    else:
        print("usage: vss_mesh.py [NETLIST HEADER FOLDER]", file=sys.stderr)
        return 2
    vdd = supply()
    if vdd is None:
        print("vss_mesh: SIGNOFF_VDD is not set to a number", file=sys.stderr)
        return 2
    folder = pathlib.Path(folder)
    try:
        netlist = read(pathlib.Path(netlist_path).read_text(), CELL)
        (folder / ".spiceinit").write_text(spiceinit())
        text, taps, tiles, references = device_deck(netlist, os.path.abspath(header), vdd)
        injected = injections(simulate(folder, "vss_devices", text), taps, tiles)
        probes = [stack.vss for stack in tiles + references]
        log = simulate(folder, "vss_mesh", mesh_deck(netlist, injected, probes))
        results = figures(log, tiles, references, injected)
    except (OSError, KeyError, NetlistError, BenchError) as error:
        print("vss_mesh: %s" % error, file=sys.stderr)
        return 1
    for name, value in results.items():
        print("%s = %.6g" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
