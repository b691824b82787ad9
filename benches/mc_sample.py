"""Times one Monte Carlo sample, operating point and noise pair, on a trimmed copy of the extracted array."""
import argparse
import math
import os
import pathlib
import re
import sys
import time

# the shared modules sit beside this script, and the tests load the script by its path
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from extracted import NetlistError, base, current_path, read, stacks, tail_of  # noqa: E402
from readings import UNIT_CURRENT, BenchError, simulate  # noqa: E402
from write_netlists import spiceinit  # noqa: E402

CELL = "dacarray"
IREF = 6e-6
OUTPUT_VOLTAGE = 0.6
OUTPUTS = ("outa", "outb", "dump")
SUBCELLS = 48
ON_SUBCELL = "1"
CURRENT_WINDOW = 0.2
CLOCK = 6.144e6
HARMONICS = (1, 3, 5, 7, 9)
BAND = (47.0, 20e3)
BAND_PER_DECADE = 2
CURRENT = re.compile(r"^i\((vsw\d+)\)\s*=\s*(\S+)", re.IGNORECASE)
ELAPSED = re.compile(r"^Total elapsed time \(seconds\)\s*=\s*(\S+)")
STEPS = {"Netlist loading time": "load_s", "Subckt and Param expansion time": "expand_s",
         "Netlist parsing time": "instance_s"}
MARKS = ("control", "op", "noise")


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


def pattern(tails):
    """The output each subcell is steered to at mid-scale.

    Subcell 1 of every cell is on and subcell 2 dumps. Within each kind of
    cell (xb, xc) the cells alternate between OUTA and OUTB in the order of
    their index, so that each output gets half of every weight.
    """
    cells = {}
    for tail in tails:
        cell, _ = tail_of(tail)
        kind, index = re.match(r"^(\D+)(\d*)$", cell).groups()
        cells.setdefault(kind, set()).add((int(index or 0), cell))
    side = {}
    for kind, members in cells.items():
        if len(members) % 2:
            raise BenchError("%d cells of kind %s cannot split evenly at mid-scale" % (len(members), kind))
        for order, (_, cell) in enumerate(sorted(members)):
            side[cell] = OUTPUTS[order % 2]
    result = {}
    for tail in tails:
        cell, subcell = tail_of(tail)
        result[tail] = side[cell] if subcell == ON_SUBCELL else "dump"
    return result


def node_named(netlist, name):
    """The node of net name as the netlist spells it, the bare net before its pieces."""
    nodes = [net for device in netlist.devices + netlist.rppds for net in device.terminals()]
    nodes += [node for _, first, second, _ in netlist.resistors for node in (first, second)]
    matches = sorted({node for node in nodes if base(node) == name})
    if not matches:
        raise BenchError("the netlist has no net %s" % name.upper())
    bare = [node for node in matches if "__" not in node]
    return (bare or matches)[0]


def merge(resistors, pinned):
    """Exact series and parallel merging of wire resistors.

    A node may go only when nothing but resistors touches it: no device, no
    source and no capacitor, which would make the series merge inexact for
    the noise analysis. A node with one resistor carries no current and
    goes with its resistor.
    """
    edges = {}
    at = {}
    count = 0

    def add(first, second, value):
        nonlocal count
        if first == second:
            return
        key = count
        count += 1
        edges[key] = (first, second, value)
        at.setdefault(first, set()).add(key)
        at.setdefault(second, set()).add(key)

    def remove(key):
        first, second, _ = edges.pop(key)
        at[first].discard(key)
        at[second].discard(key)

    for _, first, second, value in resistors:
        add(first, second, value)

    # parallel first, then series and dangling ends until nothing changes
    pending = set(at)
    while pending:
        node = pending.pop()
        keys = at.get(node, set())
        by_far = {}
        for key in list(keys):
            first, second, value = edges[key]
            far = second if first == node else first
            by_far.setdefault(far, []).append(key)
        for far, group in by_far.items():
            if len(group) > 1:
                conductance = sum(1.0 / edges[key][2] for key in group)
                for key in group:
                    remove(key)
                add(node, far, 1.0 / conductance)
                pending.add(far)
        if node in pinned:
            continue
        keys = list(at.get(node, set()))
        if len(keys) == 1:
            first, second, _ = edges[keys[0]]
            remove(keys[0])
            pending.add(second if first == node else first)
        elif len(keys) == 2:
            ends = []
            total = 0.0
            for key in keys:
                first, second, value = edges[key]
                ends.append(second if first == node else first)
                total += value
                remove(key)
            add(ends[0], ends[1], total)
            pending.update(ends)
    return [("Rm%d" % index, first, second, value) for index, (first, second, value) in enumerate(edges.values())]


def trim(netlist, subcells=SUBCELLS, merged=False):
    """The trimmed deck's elements and what the log must be read against."""
    kept = current_path(netlist)
    found = switches(netlist, subcells)
    steering = pattern(sorted(found))
    weights = {}
    for stack in stacks(kept):
        if stack.cascode and stack.end in found:
            weights[stack.end] = weights.get(stack.end, 0) + 1
    missing = sorted(set(found) - set(weights))
    if missing:
        raise BenchError("no unit tile ends on %s" % ", ".join(missing))
    vswh, vss = node_named(netlist, "vswh"), node_named(netlist, "vss")

    lines = [device.line for device in kept]
    probes = []
    for tail in sorted(found):
        for output in OUTPUTS:
            for device in found[tail][output]:
                words = device.line.split()
                words[2] = vswh if steering[tail] == output else vss
                position = [index for index in device.CHANNEL if base(words[index]) == output][0]
                piece = words[position]
                words[position] = "sw%d" % len(probes)
                lines.append(" ".join(words))
                lines.append("VSW%d %s sw%d 0" % (len(probes), piece, len(probes)))
                probes.append(tail)

    nodes = {word for line in lines for word in line.split()[1:] if "=" not in word}
    nets = {base(node) for node in nodes} | {"vss", "vdd", "iref"} | set(OUTPUTS)
    resistors = [resistor for resistor in netlist.resistors
                 if base(resistor[1]) in nets and base(resistor[2]) in nets]
    nodes |= {node for _, first, second, _ in resistors for node in (first, second)}
    capacitors = []
    for name, first, second, value in netlist.capacitors:
        first, second = (node if node in nodes else "0" for node in (first, second))
        if first != second:
            capacitors.append((name, first, second, value))
    if merged:
        pinned = {word for line in lines for word in line.split()[1:]}
        pinned |= {node for _, first, second, _ in capacitors for node in (first, second)}
        pinned |= set(netlist.ports)
        resistors = merge(resistors, pinned)
    return {"lines": lines, "resistors": resistors, "capacitors": capacitors, "probes": probes,
            "weights": weights, "steering": steering}


def noise_points(band_per_decade=BAND_PER_DECADE, harmonics=HARMONICS):
    """The noise sweeps: the band by decades, and the odd harmonics as one linear sweep."""
    sweeps = [("band", "dec %d %g %g" % (band_per_decade, BAND[0], BAND[1]))]
    steps = {b - a for a, b in zip(harmonics, harmonics[1:])}
    if len(steps) > 1:
        raise BenchError("harmonics %s are not evenly spaced" % (harmonics,))
    sweeps.append(("clock", "lin %d %g %g" % (len(harmonics), harmonics[0] * CLOCK, harmonics[-1] * CLOCK)))
    return sweeps


def deck(netlist, trimmed, header, vdd, sweeps):
    lines = ["Trimmed %s: unit stacks, switches and bias tile, one mismatch sample" % netlist.name,
             ".include %s" % header]
    lines += trimmed["lines"]
    lines += ["%s %s %s %.6g" % element for element in trimmed["resistors"]]
    lines += ["%s %s %s %.6g" % element for element in trimmed["capacitors"]]
    lines += ["VVSS VSS 0 0", "VVDD VDD 0 %g" % vdd, "IIREF VDD IREF dc %g ac 1" % IREF]
    lines += ["V%s %s 0 %g" % (output.upper(), output.upper(), OUTPUT_VOLTAGE) for output in OUTPUTS]

    # .noise takes a voltage, so each output current is copied into a noiseless 1 ohm
    lines += ["FDIFFA 0 ndiff VOUTA 1", "FDIFFB ndiff 0 VOUTB 1", "RDIFF ndiff 0 1 noisy=0",
              "FSUMA 0 nsum VOUTA 1", "FSUMB 0 nsum VOUTB 1", "RSUM nsum 0 1 noisy=0"]

    lines += [".control", "set num_threads=1", "set wr_singlescale", "echo mark control", "rusage totalcputime",
              "op", "echo mark op", "rusage totalcputime"]
    lines += ["print i(vsw%d)" % index for index in range(len(trimmed["probes"]))]
    plot = 0
    for output in ("diff", "sum"):
        for name, sweep in sweeps:
            plot += 1
            lines += ["noise v(n%s) IIREF %s" % (output, sweep), "setplot noise%d" % (2 * plot - 1),
                      "wrdata noise_%s_%s.dat onoise_spectrum" % (output, name)]
    lines += ["echo mark noise", "rusage totalcputime", "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise BenchError("garbled %s: %r" % (what, text))
    if not math.isfinite(value):
        raise BenchError("%s is not finite" % what)
    return value


def phases(log):
    """Seconds of ngspice's steps, from its own clock.

    deck_s runs from the start to the control block: loading the deck and
    the model files, expanding subcircuits and parameters (where the mismatch
    is drawn) and making the instances. The kit's models are set up on the
    first analysis, so that cost falls into op_s.
    """
    marks, steps, last = {}, {}, None
    for raw in log.splitlines():
        line = raw.strip()
        if line.startswith("mark "):
            last = line.split()[1]
            continue
        match = ELAPSED.match(line)
        if match and last in MARKS and last not in marks:
            marks[last] = number(match.group(1), "elapsed time")
        for step in STEPS:
            if line.startswith(step + " ="):
                steps[STEPS[step]] = number(line.split("=", 1)[1], step)
    for mark in MARKS:
        if mark not in marks:
            raise BenchError("the log has no elapsed time after mark %s" % mark)
    for step, name in STEPS.items():
        if name not in steps:
            raise BenchError("the log has no %s" % step)
    steps.update({"deck_s": marks["control"], "op_s": marks["op"] - marks["control"],
                  "noise_s": marks["noise"] - marks["op"]})
    return steps


def subcell_currents(log, probes, weights):
    """Current of each subcell per unit tile; one far from the unit current voids the run."""
    found = {}
    for line in log.splitlines():
        match = CURRENT.match(line.strip())
        if match:
            found[match.group(1).lower()] = number(match.group(2), "current of %s" % match.group(1))
    currents = {}
    for index, tail in enumerate(probes):
        name = "vsw%d" % index
        if name not in found:
            raise BenchError("the log has no i(%s)" % name)
        currents[tail] = currents.get(tail, 0.0) + found[name]
    units = {}
    for tail, current in currents.items():
        unit = current / weights[tail]
        if abs(unit / UNIT_CURRENT - 1) > CURRENT_WINDOW:
            raise BenchError("subcell %s carries %.4g A per unit, not within %.0f%% of %.4g A" % (
                tail, unit, 100 * CURRENT_WINDOW, UNIT_CURRENT))
        units[tail] = unit
    return units


def spread(units):
    values = list(units.values())
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / len(values))
    return {"subcells": len(values), "unit_mean_ua": 1e6 * mean, "unit_min_ua": 1e6 * min(values),
            "unit_max_ua": 1e6 * max(values), "unit_spread_pct": 100 * (max(values) - min(values)) / mean,
            "unit_sigma_pct": 100 * sigma / mean}


def noise_table(path):
    """(frequency, density) rows of one wrdata file."""
    if not path.exists():
        raise BenchError("ngspice wrote no %s" % path.name)
    # the deck leaves wr_vecnames unset, so there is no header line to skip
    rows = []
    for index, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise BenchError("garbled line in %s: %s" % (path.name, line))
        where = "at line %d of %s" % (index, path.name)
        rows.append((number(words[0], "frequency " + where), number(words[1], "noise " + where)))
    if not rows:
        raise BenchError("%s holds no noise points" % path.name)
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="one Monte Carlo sample on the trimmed extracted array")
    parser.add_argument("netlist")
    parser.add_argument("header")
    parser.add_argument("folder")
    parser.add_argument("--vdd", type=float, default=1.08)
    parser.add_argument("--merge", action="store_true", help="merge series and parallel wire resistors")
    parser.add_argument("--band-per-decade", type=int, default=BAND_PER_DECADE)
    parser.add_argument("--harmonics", default=",".join(str(k) for k in HARMONICS))
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.folder)
    try:
        harmonics = tuple(int(word) for word in args.harmonics.split(","))
        start = time.perf_counter()
        netlist = read(pathlib.Path(args.netlist).read_text(), CELL)
        read_s = time.perf_counter() - start
        trimmed = trim(netlist, merged=args.merge)
        trim_s = time.perf_counter() - start - read_s
        sweeps = noise_points(args.band_per_decade, harmonics)
        folder.mkdir(parents=True, exist_ok=True)
        # the seed must be set before ngspice reads the deck, so it goes into .spiceinit
        (folder / ".spiceinit").write_text(spiceinit() + "set rndseed=1\n")
        text = deck(netlist, trimmed, os.path.abspath(args.header), args.vdd, sweeps)
        start = time.perf_counter()
        log = simulate(folder, "mc_sample", text)
        wall_s = time.perf_counter() - start
        times = phases(log)
        units = subcell_currents(log, trimmed["probes"], trimmed["weights"])
        tables = {(output, name): noise_table(folder / ("noise_%s_%s.dat" % (output, name)))
                  for output in ("diff", "sum") for name, _ in sweeps}
    except (OSError, ValueError, NetlistError, BenchError) as error:
        print("mc_sample: %s" % error, file=sys.stderr)
        return 1

    before = {"mos": len(netlist.devices), "rppd": len(netlist.rppds), "r": len(netlist.resistors),
              "c": len(netlist.capacitors)}
    after = {"mos": sum(1 for line in trimmed["lines"] if " sg13_lv_" in line or " sg13_hv_" in line),
             "rppd": sum(1 for line in trimmed["lines"] if " rppd " in line),
             "r": len(trimmed["resistors"]), "c": len(trimmed["capacitors"])}
    for kind in before:
        print("%s_before = %d" % (kind, before[kind]))
        print("%s_after = %d" % (kind, after[kind]))
    for name, value in spread(units).items():
        print("%s = %.6g" % (name, value))
    for (output, name), rows in tables.items():
        for frequency, density in rows:
            print("noise of the %s at %.6g Hz = %.4g A/sqrt(Hz)" % (output, frequency, density))
    results = dict(read_s=read_s, trim_s=trim_s, **times, ngspice_s=wall_s, sample_s=wall_s + read_s + trim_s)
    for name, value in results.items():
        print("%s = %.3f" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
